* model parameters: the channel woken by the sequencer beside an awake copy, 100 nA, for the residues of out and S2

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/netlist/channel.spice
.include $ROOT/benches/fixture.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbench vbench 0 {vdd}

xclk clk 0 logic_source high={vddd} delay=0 period=25n width=11.5n
xrst rst_n 0 logic_source high={vddd} delay=0 period=1 width=1
xen en 0 logic_source high={vddd} delay=100n period=1 width=1
xseq vddd 0 clk rst_n en vddd 0 0 0 0 bias_en_d boost_d hold_pre_d hold_shp_d hold_cpl_d ready
+ unused0 unused1 unused2 unused3 unused4 unused5 unused6 unused7 unused8 unused9 unused10 unused11 unused12 unused13 unused14 unused15
+ unused16 unused17 unused18 unused19 unused20 unused21 unused22 unused23 unused24 unused25 unused26 unused27 unused28 unused29 unused30 sequencer
cready ready 0 10f

xwoken vdda vddd 0 in_woken hit_woken ib_woken it_woken ir_woken bias_en_d boost_d hold_pre_d hold_shp_d hold_cpl_d channel_coded code=16
xawake vdda vddd 0 in_awake hit_awake ib_awake it_awake ir_awake vddd 0 0 0 0 channel_coded code=16
xdet_woken in_woken 0 detector leak=100n
xdet_awake in_awake 0 detector leak=100n

xfeed_woken ib_woken it_woken ir_woken hit_woken vbench bench_feed
xfeed_awake ib_awake it_awake ir_awake hit_awake vbench bench_feed

.control
save v(vddd) v(bias_en_d) v(boost_d) v(hold_shp_d) v(hold_cpl_d) v(in_woken) v(in_awake)
+ v(xwoken.xloops.out) v(xawake.xloops.out) v(xwoken.xloops.s2) v(xawake.xloops.s2) v(xwoken.xloops.vsink) v(xawake.xloops.vsink)
tran 0.2n 1.6u 0 1n
let half = v(vddd)[0] / 2
set level = $&half

* phase edges
meas tran bias_s when v(bias_en_d)=$level rise=1
meas tran settle_s when v(boost_d)=$level rise=1
meas tran release1_s when v(boost_d)=$level fall=1
meas tran release2_s when v(hold_shp_d)=$level fall=1
meas tran release3_s when v(hold_cpl_d)=$level fall=1

* in from its sleep level through the boost
let in_gap = v(in_awake) - v(in_woken)
meas tran in_sleep_gap find in_gap at=0
meas tran in_settle_gap find in_gap when v(boost_d)=$level rise=1
meas tran in_release1_gap find in_gap when v(boost_d)=$level fall=1

* the slowest preamplifier line, vsink, to 63% of its way from sleep
meas tran vsink_sleep find v(xwoken.xloops.vsink) at=0
meas tran vsink_awake find v(xawake.xloops.vsink) at=1.5u
let vsink_mark = vsink_sleep + 0.632 * (vsink_awake - vsink_sleep)
set mark = $&vsink_mark
meas tran vsink_mark_s when v(xwoken.xloops.vsink)=$mark cross=1

* residues against the awake copy
let out_gap = v(xwoken.xloops.out) - v(xawake.xloops.out)
let s2_gap = v(xwoken.xloops.s2) - v(xawake.xloops.s2)
meas tran out_release2 find out_gap when v(hold_shp_d)=$level fall=1
meas tran out_release3 find out_gap when v(hold_cpl_d)=$level fall=1
meas tran s2_release3 find s2_gap when v(hold_cpl_d)=$level fall=1

print bias_s settle_s release1_s release2_s release3_s in_sleep_gap in_settle_gap in_release1_gap
print vsink_sleep vsink_awake vsink_mark_s out_release2 out_release3 s2_release3
.endc
.end
