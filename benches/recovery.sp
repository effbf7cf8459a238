* recovery: 10 fC at S2 as hold_cpl opens, against a channel woken without charges; en at 100 ns

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/netlist/channel.spice
.include $ROOT/benches/fixture.spice

* release 3 comes from the sequencer's own run in release3.sp, set here by scripts/recovery.py
.param release3=0

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbench vbench 0 {vdd}

xwake vddd 0 bias_en_d boost_d hold_pre_d hold_shp_d hold_cpl_d ready wake_sequence
cready ready 0 10f

* woken with 10 fC at release 3, woken quiet, and awake from its operating point, at 100 nA
xlate vdda vddd 0 in_late hit_late ib_late it_late ir_late bias_en_d boost_d hold_pre_d hold_shp_d hold_cpl_d channel_coded code=16
xquiet vdda vddd 0 in_quiet hit_quiet ib_quiet it_quiet ir_quiet bias_en_d boost_d hold_pre_d hold_shp_d hold_cpl_d channel_coded code=16
xref vdda vddd 0 in_ref hit_ref ib_ref it_ref ir_ref vddd 0 0 0 0 channel_coded code=16
xdet_late in_late 0 detector leak=100n
xdet_quiet in_quiet 0 detector leak=100n
xdet_ref in_ref 0 detector leak=100n

xfeed_late ib_late it_late ir_late hit_late vbench bench_feed
xfeed_quiet ib_quiet it_quiet ir_quiet hit_quiet vbench bench_feed
xfeed_ref ib_ref it_ref ir_ref hit_ref vbench bench_feed

* 2 fC on the awake channel for its gain, and 10 fC timed to peak at S2 as hold_cpl opens
xq_ref in_ref 0 mon charge q=2 t=0.3u
xq_late in_late 0 mon_late charge q=10 t={release3-25n}

.control
save v(vddd) v(hold_cpl_d) v(mon) v(mon_late) v(xlate.xloops.dp) v(xlate.xloops.dn) v(xquiet.xloops.dp) v(xquiet.xloops.dn)
+ v(xref.xloops.dp) v(xref.xloops.dn)
tran 0.2n 6.0u 0 2n
let dpdn_ref = v(xref.xloops.dp) - v(xref.xloops.dn)
let dpdn_quiet = v(xquiet.xloops.dp) - v(xquiet.xloops.dn)
let dpdn_late = v(xlate.xloops.dp) - v(xlate.xloops.dn)
let mon = v(mon)
let hold_cpl = v(hold_cpl_d)
let half = v(vddd)[0] / 2
meas tran release3_s when v(hold_cpl_d)=$&half fall=1
let release3_us = release3_s * 1e6
print release3_us

* the charge must start 25 ns before release 3 of this record
meas tran charge_s when v(mon_late)=0.1 rise=1
let charge_lead_ns = (release3_s - charge_s) * 1e9
print charge_lead_ns
if abs(charge_lead_ns - 25) > 1
  echo "Error: the 10 fC charge starts $&charge_lead_ns ns before release 3 instead of 25 ns"
end

set wr_singlescale
set wr_vecnames
wrdata recovery.txt dpdn_ref dpdn_quiet dpdn_late mon hold_cpl
.endc
.end
