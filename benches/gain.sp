* gain: 2 fC at a threshold near 1 fC, with 0 and 100 nA of leakage, and the DC levels

.include $ROOT/netlist/channel.spice
.include $ROOT/benches/fixture.spice

.param vddd=1.8

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbench vbench 0 {vdd}

* run state, trim at mid code
xdark vdda vddd 0 in0 hit0 ib0 it0 ir0 vddd 0 0 0 0 channel_coded code=16
xleak vdda vddd 0 in1 hit1 ib1 it1 ir1 vddd 0 0 0 0 channel_coded code=16
chit0 hit0 0 10f
chit1 hit1 0 10f
ib0 vbench ib0 10u
ib1 vbench ib1 10u
it0 vbench it0 {ith_ua*1u}
it1 vbench it1 {ith_ua*1u}
ir0 vbench ir0 {itrim_ua*1u}
ir1 vbench ir1 {itrim_ua*1u}

xdet0 in0 0 detector leak=0
xdet1 in1 0 detector leak=100n
xq0 in0 0 mon charge q=2 t=100n
gq1 in1 0 mon 0 1u

.control
save v(mon) v(in0) v(in1) v(xdark.xloops.dp) v(xdark.xloops.dn) v(xleak.xloops.dp) v(xleak.xloops.dn)
+ v(xdark.xloops.out) v(xdark.xloops.xshaper.follower) v(xdark.gate1) v(xdark.xloops.xshaper.s1) v(xdark.gate2) v(xdark.xloops.s2)
+ v(xleak.xloops.out) v(xleak.xloops.xshaper.follower) v(xleak.gate1) v(xleak.xloops.xshaper.s1) v(xleak.gate2) v(xleak.xloops.s2)
op
let level_in_0na = v(in0)
let level_out_0na = v(xdark.xloops.out)
let level_follower_0na = v(xdark.xloops.xshaper.follower)
let level_s1_gate_0na = v(xdark.gate1)
let level_s1_0na = v(xdark.xloops.xshaper.s1)
let level_s2_gate_0na = v(xdark.gate2)
let level_s2_0na = v(xdark.xloops.s2)
print level_in_0na level_out_0na level_follower_0na level_s1_gate_0na level_s1_0na level_s2_gate_0na level_s2_0na
let level_in_100na = v(in1)
let level_out_100na = v(xleak.xloops.out)
let level_follower_100na = v(xleak.xloops.xshaper.follower)
let level_s1_gate_100na = v(xleak.gate1)
let level_s1_100na = v(xleak.xloops.xshaper.s1)
let level_s2_gate_100na = v(xleak.gate2)
let level_s2_100na = v(xleak.xloops.s2)
print level_in_100na level_out_100na level_follower_100na level_s1_gate_100na level_s1_100na level_s2_gate_100na level_s2_100na
tran 0.1n 400n 0 0.5n
let dark = v(xdark.xloops.dp) - v(xdark.xloops.dn)
let leak = v(xleak.xloops.dp) - v(xleak.xloops.dn)
meas tran base0 find dark at=99n
meas tran peak0 max dark from=100n to=300n
meas tran base1 find leak at=99n
meas tran peak1 max leak from=100n to=300n
meas tran tpeak1 max_at leak from=100n to=300n
let gain_mv_fc = (peak0 - base0) / 2 * 1000
print gain_mv_fc
let gain_mv_fc = (peak1 - base1) / 2 * 1000
print gain_mv_fc
let threshold_fc = -base1 / (peak1 - base1) * 2
let peaking_ns = (tpeak1 - 100n) * 1e9
print threshold_fc peaking_ns
.endc
.end
