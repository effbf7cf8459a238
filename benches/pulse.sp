* pulse: dp - dn for 1, 2, 4 and 10 fC on four awake channels, 100 nA, trim at mid code

.include $ROOT/netlist/channel.spice
.include $ROOT/benches/fixture.spice

.param vddd=1.8

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbench vbench 0 {vdd}

.subckt pulse_channel vdda vddd vbench mon q=1
xdut vdda vddd 0 in hit ib it ir vddd 0 0 0 0 channel_coded code=16
chit hit 0 10f
ib vbench ib 10u
it vbench it {ith_ua*1u}
ir vbench ir {itrim_ua*1u}
xdet in 0 detector leak=100n
gq in 0 mon 0 {q*1u}
.ends pulse_channel

* one unit pulse of 1 fC drives all four, scaled in each channel
vq mon 0 pwl(0 0 100n 0 101n 0.2 110n 0)
x1fc vdda vddd vbench mon pulse_channel q=1
x2fc vdda vddd vbench mon pulse_channel q=2
x4fc vdda vddd vbench mon pulse_channel q=4
x10fc vdda vddd vbench mon pulse_channel q=10

.control
save v(mon) v(x1fc.xdut.xloops.dp) v(x1fc.xdut.xloops.dn) v(x2fc.xdut.xloops.dp) v(x2fc.xdut.xloops.dn)
+ v(x4fc.xdut.xloops.dp) v(x4fc.xdut.xloops.dn) v(x10fc.xdut.xloops.dp) v(x10fc.xdut.xloops.dn)
+ v(x1fc.hit) v(x2fc.hit) v(x4fc.hit) v(x10fc.hit)
tran 0.1n 400n 0 0.5n
let pulse_1fc = v(x1fc.xdut.xloops.dp) - v(x1fc.xdut.xloops.dn)
let pulse_2fc = v(x2fc.xdut.xloops.dp) - v(x2fc.xdut.xloops.dn)
let pulse_4fc = v(x4fc.xdut.xloops.dp) - v(x4fc.xdut.xloops.dn)
let pulse_10fc = v(x10fc.xdut.xloops.dp) - v(x10fc.xdut.xloops.dn)
let hit_1fc = v(x1fc.hit)
let hit_2fc = v(x2fc.hit)
let hit_4fc = v(x4fc.hit)
let hit_10fc = v(x10fc.hit)

* peak over the baseline just before the charge
meas tran base_1fc find pulse_1fc at=99n
meas tran peak_1fc max pulse_1fc from=100n to=300n
meas tran base_10fc find pulse_10fc at=99n
meas tran peak_10fc max pulse_10fc from=100n to=300n
meas tran at_2fc max_at pulse_2fc from=100n to=300n
let height_1fc_mv = (peak_1fc - base_1fc) * 1000
let height_10fc_mv = (peak_10fc - base_10fc) * 1000
let peaking_2fc_ns = (at_2fc - 100n) * 1e9
print height_1fc_mv height_10fc_mv peaking_2fc_ns

set wr_singlescale
set wr_vecnames
wrdata pulse.txt pulse_1fc pulse_2fc pulse_4fc pulse_10fc hit_1fc hit_2fc hit_4fc hit_10fc
.endc
.end
