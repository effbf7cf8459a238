* wake: from the sleep operating point, en at 100 ns; gain against an awake channel, threshold from a channel without charges

.include $ROOT/netlist/channel.spice
.include $ROOT/benches/fixture.spice

.param vddd=1.8
.param release3=0.96u

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbench vbench 0 {vdd}

* one sequencer wakes three channels
xclk clk 0 logic_source high={vddd} delay=0 period=25n width=11.5n
xrst rst_n 0 logic_source high={vddd} delay=0 period=1 width=1
xen en 0 logic_source high={vddd} delay=100n period=1 width=1
xseq vddd 0 clk rst_n en bias_en_d boost_d hold_pre_d hold_shp_d hold_cpl_d ready sequencer
cready ready 0 10f

* woken with charges, woken quiet, woken with 10 fC at release 3, and awake from its operating point
xwake vdda vddd 0 in_wake hit_wake ib_wake it_wake ir_wake vddd 0 0 0 0 bias_en_d boost_d hold_pre_d hold_shp_d hold_cpl_d channel_core
xquiet vdda vddd 0 in_quiet hit_quiet ib_quiet it_quiet ir_quiet vddd 0 0 0 0 bias_en_d boost_d hold_pre_d hold_shp_d hold_cpl_d channel_core
xlate vdda vddd 0 in_late hit_late ib_late it_late ir_late vddd 0 0 0 0 bias_en_d boost_d hold_pre_d hold_shp_d hold_cpl_d channel_core
xref vdda vddd 0 in_ref hit_ref ib_ref it_ref ir_ref vddd 0 0 0 0 vddd 0 0 0 0 channel_core
chit_wake hit_wake 0 10f
chit_quiet hit_quiet 0 10f
chit_late hit_late 0 10f
chit_ref hit_ref 0 10f
ib_wake vbench ib_wake 10u
ib_quiet vbench ib_quiet 10u
ib_late vbench ib_late 10u
ib_ref vbench ib_ref 10u
it_wake vbench it_wake {ith_ua*1u}
it_quiet vbench it_quiet {ith_ua*1u}
it_late vbench it_late {ith_ua*1u}
it_ref vbench it_ref {ith_ua*1u}
ir_wake vbench ir_wake {itrim_ua*1u}
ir_quiet vbench ir_quiet {itrim_ua*1u}
ir_late vbench ir_late {itrim_ua*1u}
ir_ref vbench ir_ref {itrim_ua*1u}
xdet_wake in_wake 0 detector leak=100n
xdet_quiet in_quiet 0 detector leak=100n
xdet_late in_late 0 detector leak=100n
xdet_ref in_ref 0 detector leak=100n

* 2 fC every 200 ns, none in the 150 ns before release 3, on the woken and the awake channel
vq mon 0 pwl(0 0 0.3u 0 0.301u 0.4 0.31u 0 0.5u 0 0.501u 0.4 0.51u 0 0.7u 0 0.701u 0.4 0.71u 0
+ 1.1u 0 1.101u 0.4 1.11u 0 1.3u 0 1.301u 0.4 1.31u 0 1.5u 0 1.501u 0.4 1.51u 0 1.7u 0 1.701u 0.4 1.71u 0
+ 1.9u 0 1.901u 0.4 1.91u 0 2.1u 0 2.101u 0.4 2.11u 0 2.3u 0 2.301u 0.4 2.31u 0 2.5u 0 2.501u 0.4 2.51u 0
+ 2.7u 0 2.701u 0.4 2.71u 0 2.9u 0 2.901u 0.4 2.91u 0 3.1u 0 3.101u 0.4 3.11u 0 3.3u 0 3.301u 0.4 3.31u 0
+ 3.5u 0 3.501u 0.4 3.51u 0 3.7u 0 3.701u 0.4 3.71u 0)
gq_wake in_wake 0 mon 0 1u
gq_ref in_ref 0 mon 0 1u

* 10 fC timed to peak at S2 as hold_cpl opens, a recorded case that gates nothing
xq_late in_late 0 mon_late charge q=10 t={release3-25n}

.control
save v(en) v(hold_cpl_d) v(mon) v(ready)
+ v(xwake.xloops.dp) v(xwake.xloops.dn) v(xquiet.xloops.dp) v(xquiet.xloops.dn)
+ v(xlate.xloops.dp) v(xlate.xloops.dn) v(xref.xloops.dp) v(xref.xloops.dn)
tran 0.2n 4u 0 1n
let dpdn_ref = v(xref.xloops.dp) - v(xref.xloops.dn)
let dpdn_wake = v(xwake.xloops.dp) - v(xwake.xloops.dn)
let dpdn_quiet = v(xquiet.xloops.dp) - v(xquiet.xloops.dn)
let dpdn_late = v(xlate.xloops.dp) - v(xlate.xloops.dn)
let en = v(en)
let hold_cpl = v(hold_cpl_d)
let mon = v(mon)
meas tran release3_us when v(hold_cpl_d)=0.9 fall=1
meas tran ready_us when v(ready)=0.9 rise=1
set wr_singlescale
set wr_vecnames
wrdata wake.txt dpdn_ref dpdn_wake dpdn_quiet dpdn_late mon en hold_cpl
.endc
.end
