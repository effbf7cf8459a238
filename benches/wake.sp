* wake: from the sleep operating point, en at 100 ns; gain against an awake channel, threshold from a channel without charges

.include $ROOT/netlist/channel.spice
.include $ROOT/benches/fixture.spice

.param vddd=1.8

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbench vbench 0 {vdd}

* one sequencer wakes three channels
xclk clk 0 logic_source high={vddd} delay=0 period=25n width=11.5n
xrst rst_n 0 logic_source high={vddd} delay=0 period=1 width=1
xen en 0 logic_source high={vddd} delay=100n period=1 width=1
xseq vddd 0 clk rst_n en vddd 0 0 0 0 bias_en_d boost_d hold_pre_d hold_shp_d hold_cpl_d ready
+ unused0 unused1 unused2 unused3 unused4 unused5 unused6 unused7 unused8 unused9 unused10 unused11 unused12 unused13 unused14 unused15
+ unused16 unused17 unused18 unused19 unused20 unused21 unused22 unused23 unused24 unused25 unused26 unused27 unused28 unused29 unused30 sequencer
cready ready 0 10f

* woken with charges, woken quiet, and awake from its operating point, at 100 nA
xwake vdda vddd 0 in_wake hit_wake ib_wake it_wake ir_wake bias_en_d boost_d hold_pre_d hold_shp_d hold_cpl_d channel_coded code=16
xquiet vdda vddd 0 in_quiet hit_quiet ib_quiet it_quiet ir_quiet bias_en_d boost_d hold_pre_d hold_shp_d hold_cpl_d channel_coded code=16
xref vdda vddd 0 in_ref hit_ref ib_ref it_ref ir_ref vddd 0 0 0 0 channel_coded code=16
xdet_wake in_wake 0 detector leak=100n
xdet_quiet in_quiet 0 detector leak=100n
xdet_ref in_ref 0 detector leak=100n

* the same without leakage
xwake_dark vdda vddd 0 in_wake_dark hit_wake_dark ib_wake_dark it_wake_dark ir_wake_dark bias_en_d boost_d hold_pre_d hold_shp_d hold_cpl_d channel_coded code=16
xquiet_dark vdda vddd 0 in_quiet_dark hit_quiet_dark ib_quiet_dark it_quiet_dark ir_quiet_dark bias_en_d boost_d hold_pre_d hold_shp_d hold_cpl_d channel_coded code=16
xref_dark vdda vddd 0 in_ref_dark hit_ref_dark ib_ref_dark it_ref_dark ir_ref_dark vddd 0 0 0 0 channel_coded code=16
xdet_wake_dark in_wake_dark 0 detector leak=0
xdet_quiet_dark in_quiet_dark 0 detector leak=0
xdet_ref_dark in_ref_dark 0 detector leak=0

* bench sources and comparator loads of every channel
xfeed_wake ib_wake it_wake ir_wake hit_wake vbench bench_feed
xfeed_quiet ib_quiet it_quiet ir_quiet hit_quiet vbench bench_feed
xfeed_ref ib_ref it_ref ir_ref hit_ref vbench bench_feed
xfeed_wake_dark ib_wake_dark it_wake_dark ir_wake_dark hit_wake_dark vbench bench_feed
xfeed_quiet_dark ib_quiet_dark it_quiet_dark ir_quiet_dark hit_quiet_dark vbench bench_feed
xfeed_ref_dark ib_ref_dark it_ref_dark ir_ref_dark hit_ref_dark vbench bench_feed

* 2 fC every 200 ns, none in the 150 ns before release 3, on the woken and the awake channel
vq mon 0 pwl(0 0 0.3u 0 0.301u 0.4 0.31u 0 0.5u 0 0.501u 0.4 0.51u 0 0.7u 0 0.701u 0.4 0.71u 0
+ 1.1u 0 1.101u 0.4 1.11u 0 1.3u 0 1.301u 0.4 1.31u 0 1.5u 0 1.501u 0.4 1.51u 0 1.7u 0 1.701u 0.4 1.71u 0
+ 1.9u 0 1.901u 0.4 1.91u 0 2.1u 0 2.101u 0.4 2.11u 0 2.3u 0 2.301u 0.4 2.31u 0 2.5u 0 2.501u 0.4 2.51u 0
+ 2.7u 0 2.701u 0.4 2.71u 0 2.9u 0 2.901u 0.4 2.91u 0 3.1u 0 3.101u 0.4 3.11u 0 3.3u 0 3.301u 0.4 3.31u 0
+ 3.5u 0 3.501u 0.4 3.51u 0 3.7u 0 3.701u 0.4 3.71u 0)
gq_wake in_wake 0 mon 0 1u
gq_ref in_ref 0 mon 0 1u
gq_wake_dark in_wake_dark 0 mon 0 1u
gq_ref_dark in_ref_dark 0 mon 0 1u

.control
save v(en) v(boost_d) v(hold_cpl_d) v(mon) v(ready)
+ v(xwake.xloops.dp) v(xwake.xloops.dn) v(xquiet.xloops.dp) v(xquiet.xloops.dn)
+ v(xref.xloops.dp) v(xref.xloops.dn)
+ v(xwake_dark.xloops.dp) v(xwake_dark.xloops.dn) v(xquiet_dark.xloops.dp) v(xquiet_dark.xloops.dn)
+ v(xref_dark.xloops.dp) v(xref_dark.xloops.dn)
+ v(xquiet.xloops.out) v(xquiet.xloops.s2) v(xref.xloops.out) v(xref.xloops.s2)
+ v(xquiet_dark.xloops.out) v(xquiet_dark.xloops.s2) v(xref_dark.xloops.out) v(xref_dark.xloops.s2)
+ v(in_quiet) v(xquiet.xloops.vsink) v(xquiet.xloops.vsinkb) v(xquiet.xloops.vfeed) v(xquiet.xloops.vfeedb)
+ v(xquiet.xloops.vbp) v(xquiet.xloops.vbl) v(xquiet.xloops.vcasn) v(xquiet.xloops.rep_pre) v(vdda)
* 2 ns steps between the pulses read the same wake time as 1 ns and save a sixth of the run
* the record runs 3 tau_ac of ss_cold (1.4 us) past release 3
tran 0.2n 5.7u 0 2n
let dpdn_ref = v(xref.xloops.dp) - v(xref.xloops.dn)
let dpdn_wake = v(xwake.xloops.dp) - v(xwake.xloops.dn)
let dpdn_quiet = v(xquiet.xloops.dp) - v(xquiet.xloops.dn)
let dpdn_ref_dark = v(xref_dark.xloops.dp) - v(xref_dark.xloops.dn)
let dpdn_wake_dark = v(xwake_dark.xloops.dp) - v(xwake_dark.xloops.dn)
let dpdn_quiet_dark = v(xquiet_dark.xloops.dp) - v(xquiet_dark.xloops.dn)
let en = v(en)
let hold_cpl = v(hold_cpl_d)
let mon = v(mon)
meas tran release3_s when v(hold_cpl_d)=0.9 fall=1
meas tran ready_s when v(ready)=0.9 rise=1

* every preamplifier line of the quiet channel as the boost starts
meas tran settle_s when v(boost_d)=0.9 rise=1
meas tran line_vsink find v(xquiet.xloops.vsink) when v(boost_d)=0.9 rise=1
meas tran line_vsinkb find v(xquiet.xloops.vsinkb) when v(boost_d)=0.9 rise=1
meas tran line_vfeed find v(xquiet.xloops.vfeed) when v(boost_d)=0.9 rise=1
meas tran line_vfeedb find v(xquiet.xloops.vfeedb) when v(boost_d)=0.9 rise=1
meas tran line_vbp find v(xquiet.xloops.vbp) when v(boost_d)=0.9 rise=1
meas tran line_vbl find v(xquiet.xloops.vbl) when v(boost_d)=0.9 rise=1
meas tran line_vcasn find v(xquiet.xloops.vcasn) when v(boost_d)=0.9 rise=1
meas tran line_rep_pre find v(xquiet.xloops.rep_pre) when v(boost_d)=0.9 rise=1
meas tran line_in find v(in_quiet) when v(boost_d)=0.9 rise=1
meas tran settled_vsink find v(xquiet.xloops.vsink) at=5.6u
meas tran settled_vsinkb find v(xquiet.xloops.vsinkb) at=5.6u
meas tran settled_vfeed find v(xquiet.xloops.vfeed) at=5.6u
meas tran settled_vfeedb find v(xquiet.xloops.vfeedb) at=5.6u
meas tran settled_vbp find v(xquiet.xloops.vbp) at=5.6u
meas tran settled_vbl find v(xquiet.xloops.vbl) at=5.6u
meas tran settled_vcasn find v(xquiet.xloops.vcasn) at=5.6u
meas tran settled_in find v(in_quiet) at=5.6u

* margins to the nearer rail at the start of settle, mV; the lag is the distance still to go
meas tran line_vdda find v(vdda) when v(boost_d)=0.9 rise=1
let margin_vsink_mv = 1000 * (line_vsink - (line_vsink gt line_vdda / 2) * (2 * line_vsink - line_vdda))
let margin_vsinkb_mv = 1000 * (line_vsinkb - (line_vsinkb gt line_vdda / 2) * (2 * line_vsinkb - line_vdda))
let margin_vfeed_mv = 1000 * (line_vfeed - (line_vfeed gt line_vdda / 2) * (2 * line_vfeed - line_vdda))
let margin_vfeedb_mv = 1000 * (line_vfeedb - (line_vfeedb gt line_vdda / 2) * (2 * line_vfeedb - line_vdda))
let margin_vbp_mv = 1000 * (line_vbp - (line_vbp gt line_vdda / 2) * (2 * line_vbp - line_vdda))
let margin_vbl_mv = 1000 * (line_vbl - (line_vbl gt line_vdda / 2) * (2 * line_vbl - line_vdda))
let margin_vcasn_mv = 1000 * (line_vcasn - (line_vcasn gt line_vdda / 2) * (2 * line_vcasn - line_vdda))
let margin_rep_pre_mv = 1000 * (line_rep_pre - (line_rep_pre gt line_vdda / 2) * (2 * line_rep_pre - line_vdda))
let least = margin_vsink_mv
let least = least - (least gt margin_vsinkb_mv) * (least - margin_vsinkb_mv)
let least = least - (least gt margin_vfeed_mv) * (least - margin_vfeed_mv)
let least = least - (least gt margin_vbp_mv) * (least - margin_vbp_mv)
let least = least - (least gt margin_vcasn_mv) * (least - margin_vcasn_mv)
let least = least - (least gt margin_rep_pre_mv) * (least - margin_rep_pre_mv)
let margin_least_mv = least
let lag_vsink_mv = 1000 * (settled_vsink - line_vsink)
let lag_vfeed_mv = 1000 * (settled_vfeed - line_vfeed)
let lag_vbp_mv = 1000 * (settled_vbp - line_vbp)
let lag_vcasn_mv = 1000 * (settled_vcasn - line_vcasn)
echo "line margins at the start of settle, mV"
print margin_vsink_mv margin_vsinkb_mv margin_vfeed_mv margin_vbp_mv margin_vcasn_mv margin_rep_pre_mv
print margin_vfeedb_mv margin_vbl_mv margin_least_mv
print lag_vsink_mv lag_vfeed_mv lag_vbp_mv lag_vcasn_mv

* residues at release 3 of the woken quiet channels, against the awake channel (which carries the pulse train)
* and against their own level at the end of the record
meas tran out_release3 find v(xquiet.xloops.out) when v(hold_cpl_d)=0.9 fall=1
meas tran s2_release3 find v(xquiet.xloops.s2) when v(hold_cpl_d)=0.9 fall=1
meas tran out_awake find v(xref.xloops.out) when v(hold_cpl_d)=0.9 fall=1
meas tran s2_awake find v(xref.xloops.s2) when v(hold_cpl_d)=0.9 fall=1
meas tran out_end find v(xquiet.xloops.out) at=5.6u
meas tran s2_end find v(xquiet.xloops.s2) at=5.6u
meas tran out_release3_dark find v(xquiet_dark.xloops.out) when v(hold_cpl_d)=0.9 fall=1
meas tran s2_release3_dark find v(xquiet_dark.xloops.s2) when v(hold_cpl_d)=0.9 fall=1
meas tran out_awake_dark find v(xref_dark.xloops.out) when v(hold_cpl_d)=0.9 fall=1
meas tran s2_awake_dark find v(xref_dark.xloops.s2) when v(hold_cpl_d)=0.9 fall=1
meas tran out_end_dark find v(xquiet_dark.xloops.out) at=5.6u
meas tran s2_end_dark find v(xquiet_dark.xloops.s2) at=5.6u
let out_residue_awake_mv = (out_release3 - out_awake) * 1000
let s2_residue_awake_mv = (s2_release3 - s2_awake) * 1000
let out_residue_end_mv = (out_release3 - out_end) * 1000
let s2_residue_end_mv = (s2_release3 - s2_end) * 1000
let out_residue_awake_dark_mv = (out_release3_dark - out_awake_dark) * 1000
let s2_residue_awake_dark_mv = (s2_release3_dark - s2_awake_dark) * 1000
let out_residue_end_dark_mv = (out_release3_dark - out_end_dark) * 1000
let s2_residue_end_dark_mv = (s2_release3_dark - s2_end_dark) * 1000
echo "residues at release 3, mV"
print out_residue_awake_mv s2_residue_awake_mv out_residue_end_mv s2_residue_end_mv
print out_residue_awake_dark_mv s2_residue_awake_dark_mv out_residue_end_dark_mv s2_residue_end_dark_mv
let release3_us = release3_s * 1e6
let ready_us = ready_s * 1e6
print release3_us ready_us

set wr_singlescale
set wr_vecnames
wrdata wake.txt dpdn_ref dpdn_wake dpdn_quiet dpdn_ref_dark dpdn_wake_dark dpdn_quiet_dark mon en hold_cpl
.endc
.end
