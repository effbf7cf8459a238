* loops: loop gain of the preamplifier and both shaper stages by Tian's probe, each loop broken at its port pair

.include $ROOT/netlist/channel.spice
.include $ROOT/benches/fixture.spice

.param vddd=1.8
.param vac=1
.param iac=0

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbench vbench 0 {vdd}

* one channel for each broken loop, the other two loops closed
xpre vdda vddd 0 in0 fb0 ga0 ga0 gb0 gb0 hit0 ib0 it0 ir0 vddd 0 0 0 0 channel_loops_coded code=16
xsh1 vdda vddd 0 in1 in1 g1 f1 gb1 gb1 hit1 ib1 it1 ir1 vddd 0 0 0 0 channel_loops_coded code=16
xsh2 vdda vddd 0 in2 in2 ga2 ga2 g2 f2 hit2 ib2 it2 ir2 vddd 0 0 0 0 channel_loops_coded code=16
chit0 hit0 0 10f
chit1 hit1 0 10f
chit2 hit2 0 10f
ib0 vbench ib0 10u
ib1 vbench ib1 10u
ib2 vbench ib2 10u
it0 vbench it0 {ith_ua*1u}
it1 vbench it1 {ith_ua*1u}
it2 vbench it2 {ith_ua*1u}
ir0 vbench ir0 {itrim_ua*1u}
ir1 vbench ir1 {itrim_ua*1u}
ir2 vbench ir2 {itrim_ua*1u}
xdet0 in0 0 detector leak=100n
xdet1 in1 0 detector leak=100n
xdet2 in2 0 detector leak=100n

* probes: the voltage source from the feedback side to the gate side, the current into the feedback side
vprobe0 fb0 in0 dc 0 ac {vac}
iprobe0 0 fb0 dc 0 ac {iac}
vprobe1 f1 g1 dc 0 ac {vac}
iprobe1 0 f1 dc 0 ac {iac}
vprobe2 f2 g2 dc 0 ac {vac}
iprobe2 0 f2 dc 0 ac {iac}

.control
save v(fb0) v(f1) v(f2) i(vprobe0) i(vprobe1) i(vprobe2)
ac dec 40 1k 10g
alterparam vac=0
alterparam iac=1
reset
ac dec 40 1k 10g
let loop0 = -1 / (1 - 1 / (2 * (ac1.i(vprobe0) * v(fb0) - ac1.v(fb0) * i(vprobe0)) + ac1.v(fb0) + i(vprobe0)))
let loop1 = -1 / (1 - 1 / (2 * (ac1.i(vprobe1) * v(f1) - ac1.v(f1) * i(vprobe1)) + ac1.v(f1) + i(vprobe1)))
let loop2 = -1 / (1 - 1 / (2 * (ac1.i(vprobe2) * v(f2) - ac1.v(f2) * i(vprobe2)) + ac1.v(f2) + i(vprobe2)))
let db0 = db(loop0)
let db1 = db(loop1)
let db2 = db(loop2)
let phase0 = 180 / pi * cph(loop0)
let phase1 = 180 / pi * cph(loop1)
let phase2 = 180 / pi * cph(loop2)
meas ac cross0 when db0=0 fall=1
meas ac cross1 when db1=0 fall=1
meas ac cross2 when db2=0 fall=1
meas ac at0 find phase0 at=cross0
meas ac at1 find phase1 at=cross1
meas ac at2 find phase2 at=cross2
let pm_preamp_deg = 180 + at0
let pm_shaper1_deg = 180 + at1
let pm_shaper2_deg = 180 + at2
let dc0 = db0[0]
let dc1 = db1[0]
let dc2 = db2[0]
print dc0 dc1 dc2
print pm_preamp_deg pm_shaper1_deg pm_shaper2_deg
.endc
.end
