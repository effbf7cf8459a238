* walk: threshold set to 1 fC at the corner, then 1.5 and 10 fC, with 0 and 100 nA of leakage

.include $ROOT/netlist/channel.spice
.include $ROOT/benches/fixture.spice

.param vddd=1.8
.param qtest=2
.param ith0_ua=7
.param ith1_ua=7

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbench vbench 0 {vdd}

xdark vdda vddd 0 in0 hit0 ib0 it0 ir0 vddd 0 0 0 0 channel_coded code=16
xleak vdda vddd 0 in1 hit1 ib1 it1 ir1 vddd 0 0 0 0 channel_coded code=16
chit0 hit0 0 10f
chit1 hit1 0 10f
ib0 vbench ib0 10u
ib1 vbench ib1 10u
it0 vbench it0 {ith0_ua*1u}
it1 vbench it1 {ith1_ua*1u}
ir0 vbench ir0 {itrim_ua*1u}
ir1 vbench ir1 {itrim_ua*1u}
xdet0 in0 0 detector leak=0
xdet1 in1 0 detector leak=100n
xq0 in0 0 mon charge q={qtest} t=50n
gq1 in1 0 mon 0 1u

.control
save v(hit0) v(hit1) v(xdark.xloops.dp) v(xdark.xloops.dn) v(xleak.xloops.dp) v(xleak.xloops.dn) v(vddd)

* pulse height of 2 fC
tran 0.1n 250n 0 0.5n
let dark = v(xdark.xloops.dp) - v(xdark.xloops.dn)
let leak = v(xleak.xloops.dp) - v(xleak.xloops.dn)
meas tran base0 find dark at=49n
meas tran peak0 max dark from=50n to=200n
meas tran base1 find leak at=49n
meas tran peak1 max leak from=50n to=200n
let half = v(vddd)[0] / 2
let height0 = (peak0 - base0) / 2
let height1 = (peak1 - base1) / 2
set level = $&half
set height0 = $&height0
set height1 = $&height1

* baseline against the threshold current, from two operating points
alterparam ith0_ua = 4
alterparam ith1_ua = 4
reset
op
let low0 = v(xdark.xloops.dp) - v(xdark.xloops.dn)
let low1 = v(xleak.xloops.dp) - v(xleak.xloops.dn)
set low0 = $&low0
set low1 = $&low1
alterparam ith0_ua = 10
alterparam ith1_ua = 10
reset
op
let high0 = v(xdark.xloops.dp) - v(xdark.xloops.dn)
let high1 = v(xleak.xloops.dp) - v(xleak.xloops.dn)

* threshold current for a baseline 1 fC below zero
let set0 = 4 + (-$height0 - $low0) / (high0 - $low0) * 6
let set1 = 4 + (-$height1 - $low1) / (high1 - $low1) * 6
print set0 set1
alterparam ith0_ua = $&set0
alterparam ith1_ua = $&set1

alterparam qtest = 1.5
reset
tran 0.1n 250n 0 0.5n
meas tran small0 when v(hit0)=$level rise=1 from=50n
meas tran small1 when v(hit1)=$level rise=1 from=50n
set small0 = $&small0
set small1 = $&small1
alterparam qtest = 10
reset
tran 0.1n 250n 0 0.5n
meas tran large0 when v(hit0)=$level rise=1 from=50n
meas tran large1 when v(hit1)=$level rise=1 from=50n

let walk_ns = ($small0 - large0) * 1e9
print walk_ns
let walk_ns = ($small1 - large1) * 1e9
print walk_ns
.endc
.end
