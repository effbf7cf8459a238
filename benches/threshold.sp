* threshold: firing charge near 1 fC at mid code, by a search that starts from the DC estimate

.include $ROOT/netlist/channel.spice
.include $ROOT/benches/fixture.spice

.param vddd=1.8
.param qtest=2

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbench vbench 0 {vdd}

xdut vdda vddd 0 in hit ibias ith itrim vddd 0 0 0 0 channel_coded code=16
chit hit 0 10f
ibias vbench ibias 10u
ith vbench ith {ith_ua*1u}
itrim vbench itrim {itrim_ua*1u}
xdet in 0 detector leak=100n
xq in 0 mon charge q={qtest} t=50n

.control
save v(hit) v(xdut.xloops.dp) v(xdut.xloops.dn) v(vddd)

* DC estimate from the pulse height of 2 fC
tran 0.1n 250n 0 0.5n
let dpdn = v(xdut.xloops.dp) - v(xdut.xloops.dn)
meas tran base find dpdn at=49n
meas tran peak max dpdn from=50n to=200n
let half = v(vddd)[0] / 2
let estimate = -base / (peak - base) * 2
let bottom = estimate - 0.25
let top = estimate + 0.25
set level = $&half
set low = $&bottom
set high = $&top
print estimate

* the bracket must hold the firing charge, or no figure is printed
alterparam qtest = $low
reset
tran 0.1n 250n 0 0.5n
meas tran fired max v(hit) from=50n to=250n
set fired_low = $&fired
alterparam qtest = $high
reset
tran 0.1n 250n 0 0.5n
meas tran fired max v(hit) from=50n to=250n
set fired_high = $&fired

* bisection, 4 halvings of 0.5 fC, which leave 0.031 fC against a sigma near 0.07 fC
repeat 4
  let middle = ($low + $high) / 2
  set mid = $&middle
  alterparam qtest = $mid
  reset
  tran 0.1n 250n 0 0.5n
  meas tran fired max v(hit) from=50n to=250n
  if fired > $level
    set high = $mid
  else
    set low = $mid
  end
end

let thr_fc = ($low + $high) / 2
let bracketed = ($fired_low lt $level) * ($fired_high gt $level)
if bracketed > 0.5
  print thr_fc
end
.endc
.end
