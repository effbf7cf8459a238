* model parameters: the awake channel at 100 and 0 nA with 2 and 20 fC, and its baseline at codes 0, 31 and 16

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/netlist/channel.spice
.include $ROOT/benches/fixture.spice

.param leak_na=100

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbench vbench 0 {vdd}

* run state; the code is a parameter so that alterparam can change it between operating points
.param awake_code=0
xdut vdda vddd 0 in hit ibias ith itrim vddd 0 0 0 0 channel_coded code={awake_code}
chit hit 0 10f
ibias vbench ibias 10u
ith vbench ith {ith_ua*1u}
itrim vbench itrim {itrim_ua*1u}
xdet in 0 detector leak={leak_na*1n}

* 2 fC at 100 ns and 20 fC at 500 ns
vq mon 0 pwl(0 0 100n 0 101n 0.4 110n 0 500n 0 501n 4 510n 0)
gq in 0 mon 0 1u

.control
save v(vddd) v(mon) v(hit) v(xdut.xloops.out) v(xdut.xloops.xshaper.s1) v(xdut.xloops.s2)
+ v(xdut.xloops.xdiscri.signal) v(xdut.xloops.xdiscri.reference) v(xdut.xloops.dp) v(xdut.xloops.dn)

* baselines at the ends of the trim range, then at mid code
op
let baseline_code0 = v(xdut.xloops.dp) - v(xdut.xloops.dn)
print baseline_code0
alterparam awake_code=31
reset
op
let baseline_code31 = v(xdut.xloops.dp) - v(xdut.xloops.dn)
print baseline_code31
alterparam awake_code=16
reset
op
let baseline_code16 = v(xdut.xloops.dp) - v(xdut.xloops.dn)
let level_dp = v(xdut.xloops.dp)
let level_dn = v(xdut.xloops.dn)
print baseline_code16 level_dp level_dn

set wr_singlescale
set wr_vecnames
tran 0.1n 1u 0 0.2n
let signal = v(xdut.xloops.xdiscri.signal) - v(xdut.xloops.xdiscri.reference)
let dpdn = v(xdut.xloops.dp) - v(xdut.xloops.dn)
let out = v(xdut.xloops.out)
let s1 = v(xdut.xloops.xshaper.s1)
let s2 = v(xdut.xloops.s2)
let mon = v(mon)
let hit = v(hit)
wrdata awake_100na.txt mon out s1 s2 signal dpdn hit

* the same 2 fC without leakage
alterparam leak_na=0
reset
tran 0.1n 300n 0 0.2n
let signal = v(xdut.xloops.xdiscri.signal) - v(xdut.xloops.xdiscri.reference)
let dpdn = v(xdut.xloops.dp) - v(xdut.xloops.dn)
let out = v(xdut.xloops.out)
let s1 = v(xdut.xloops.xshaper.s1)
let s2 = v(xdut.xloops.s2)
let mon = v(mon)
let hit = v(hit)
wrdata awake_0na.txt mon out s1 s2 signal dpdn hit
.endc
.end
