* model parameters: preamplifier, shaper and bias woken by the sequencer beside an awake copy, 100 nA

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/netlist/sequencer.spice
.include $ROOT/benches/fixture.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbench vbench 0 {vdd}

* the front of channel_loops with its loops closed; S2 drives a copy of the coupling capacitor,
* whose far side sits at vcm as the held discri gate does
.subckt front vdda vddd vss in ibias bias_en_d boost_d hold_pre_d hold_shp_d hold_cpl_d
xctrl vdda vddd vss bias_en_d boost_d hold_pre_d hold_shp_d hold_cpl_d 0 0 0 0 0
+ bias_en boost hold_pre hold_shp hold_cpl start compare t0 t1 t2 t3 t4 ctrl
xbias vdda vss ibias bias_en start hold_pre vbp vbl vcasn vsink vsinkb vfeed vfeedb vbf vbs vbt vbc vcm quiet bias
xreplica vdda vss bias_en hold_shp vbp vcasn vsink vfeed vbf vbs rep_pre rep_s1 rep_s2 replica
xpre vdda vss in in out vfeed vfeedb vbp vbl vcasn vsink vsinkb boost hold_pre rep_pre preamp
xshaper vdda vss out s2 gate1 gate1 gate2 gate2 vbf vbs hold_shp rep_s1 rep_s2 shaper
xload s2 vcm sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
.ends front

xclk clk 0 logic_source high={vddd} delay=0 period=25n width=11.5n
xrst rst_n 0 logic_source high={vddd} delay=0 period=1 width=1
xen en 0 logic_source high={vddd} delay=100n period=1 width=1
xseq vddd 0 clk rst_n en bias_en_d boost_d hold_pre_d hold_shp_d hold_cpl_d ready sequencer
cready ready 0 10f

xwoken vdda vddd 0 in_woken ib_woken bias_en_d boost_d hold_pre_d hold_shp_d hold_cpl_d front
xawake vdda vddd 0 in_awake ib_awake vddd 0 0 0 0 front
ib_woken vbench ib_woken 10u
ib_awake vbench ib_awake 10u
xdet_woken in_woken 0 detector leak=100n
xdet_awake in_awake 0 detector leak=100n

.control
save v(vddd) v(bias_en_d) v(boost_d) v(hold_shp_d) v(hold_cpl_d) v(in_woken) v(in_awake)
+ v(xwoken.out) v(xawake.out) v(xwoken.s2) v(xawake.s2) v(xwoken.vsink) v(xawake.vsink)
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
meas tran vsink_sleep find v(xwoken.vsink) at=0
meas tran vsink_awake find v(xawake.vsink) at=1.5u
let vsink_mark = vsink_sleep + 0.632 * (vsink_awake - vsink_sleep)
set mark = $&vsink_mark
meas tran vsink_mark_s when v(xwoken.vsink)=$mark cross=1

* residues against the awake copy
let out_gap = v(xwoken.out) - v(xawake.out)
let s2_gap = v(xwoken.s2) - v(xawake.s2)
meas tran out_release2 find out_gap when v(hold_shp_d)=$level fall=1
meas tran out_release3 find out_gap when v(hold_cpl_d)=$level fall=1
meas tran s2_release3 find s2_gap when v(hold_cpl_d)=$level fall=1

print bias_s settle_s release1_s release2_s release3_s in_sleep_gap in_settle_gap in_release1_gap
print vsink_sleep vsink_awake vsink_mark_s out_release2 out_release3 s2_release3
.endc
.end
