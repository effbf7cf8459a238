* trim: range search of itrim, the DC baseline of dp - dn at every code, and firing searches at codes 0, 15, 16 and 31

.include $ROOT/netlist/channel.spice
.include $ROOT/benches/fixture.spice

.param vddd=1.8
.param qtest=1
.param itrim_amps={itrim_ua*1u}
.param level4=0 level3=0 level2=0 level1=0 level0=0

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbench vbench 0 {vdd}

xdut vdda vddd 0 in hit ibias ith itrim trim4 trim3 trim2 trim1 trim0 vddd 0 0 0 0 channel_core
chit hit 0 10f
ibias vbench ibias 10u
ith vbench ith {ith_ua*1u}
itrim vbench itrim dc {itrim_amps}
vt4 trim4 0 {level4}
vt3 trim3 0 {level3}
vt2 trim2 0 {level2}
vt1 trim1 0 {level1}
vt0 trim0 0 {level0}
xdet in 0 detector leak=100n
xq in 0 mon charge q={qtest} t=50n

* the fixture's itrim as a voltage, so that the control block can restore it
vfixed fixed 0 {itrim_ua*1u}

.control
save v(xdut.xloops.dp) v(xdut.xloops.dn) v(vddd) v(hit) v(fixed)

* pulse height against charge around the threshold
echo "charge peak" > trim_curve.txt
foreach charge 0.1 0.25 0.4 0.55 0.7 0.85 1.0 1.15 1.3 1.45 1.6 1.75 1.9 2.05
  alterparam qtest = $charge
  reset
  tran 0.1n 200n 0 0.5n
  let dpdn = v(xdut.xloops.dp) - v(xdut.xloops.dn)
  meas tran base find dpdn at=49n
  meas tran peak max dpdn from=50n to=180n
  let height = peak - base
  echo "$charge $&height" >> trim_curve.txt
  if $charge = 1.0
    let slope = height
    set slope = $&slope
  end
end
let half = v(vddd)[0] / 2
set level = $&half
let fixed = v(fixed)[0]
set fixed = $&fixed

option reltol=1e-6 vntol=1e-9 abstol=1e-15

* untrimmed threshold
alter itrim dc = 0
op
let dpdn = v(xdut.xloops.dp) - v(xdut.xloops.dn)
echo "baseline" > trim_untrimmed.txt
echo "$&dpdn" >> trim_untrimmed.txt
let high = v(vddd)
set high = $&high

* range: itrim for 0.039 fC steps from codes 0 and 31 at 2 uA
alter itrim dc = 2u
op
let zero = v(xdut.xloops.dp) - v(xdut.xloops.dn)
set zero = $&zero
alter vt0 dc = $high
alter vt1 dc = $high
alter vt2 dc = $high
alter vt3 dc = $high
alter vt4 dc = $high
op
let full = v(xdut.xloops.dp) - v(xdut.xloops.dn)
let itrim_ua = 2 * 0.039 * 31 * $slope / abs(full - $zero)
print itrim_ua
let range = itrim_ua * 1u
set range = $&range

* every code, at the range reference and at the fixture's own itrim
foreach pass 1 2
  if $pass = 1
    set table = trim_codes.txt
    alter itrim dc = $range
  else
    set table = trim_codes_fixed.txt
    alter itrim dc = $fixed
  end
  echo "code baseline" > $table
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    let number = $code
    let bit4 = floor(number / 16)
    let bit3 = floor((number - 16 * bit4) / 8)
    let bit2 = floor((number - 16 * bit4 - 8 * bit3) / 4)
    let bit1 = floor((number - 16 * bit4 - 8 * bit3 - 4 * bit2) / 2)
    let bit0 = number - 16 * bit4 - 8 * bit3 - 4 * bit2 - 2 * bit1
    let level4 = bit4 * $high
    let level3 = bit3 * $high
    let level2 = bit2 * $high
    let level1 = bit1 * $high
    let level0 = bit0 * $high
    alter vt4 dc = $&level4
    alter vt3 dc = $&level3
    alter vt2 dc = $&level2
    alter vt1 dc = $&level1
    alter vt0 dc = $&level0
    op
    let dpdn = v(xdut.xloops.dp) - v(xdut.xloops.dn)
    echo "$code $&dpdn" >> $table
  end
end

* firing charge at four codes, at the range reference; a bracket that misses writes nan
* reset drops every alter, so the code and itrim go in as parameters here
option reltol=1e-3 vntol=1e-6 abstol=1e-12
alterparam itrim_amps = $range
echo "code charge" > trim_firing.txt
foreach code 0 15 16 31
  let number = $code
  let bit4 = floor(number / 16)
  let bit3 = floor((number - 16 * bit4) / 8)
  let bit2 = floor((number - 16 * bit4 - 8 * bit3) / 4)
  let bit1 = floor((number - 16 * bit4 - 8 * bit3 - 4 * bit2) / 2)
  let bit0 = number - 16 * bit4 - 8 * bit3 - 4 * bit2 - 2 * bit1
  let level4 = bit4 * $high
  let level3 = bit3 * $high
  let level2 = bit2 * $high
  let level1 = bit1 * $high
  let level0 = bit0 * $high
  alterparam level4 = $&level4
  alterparam level3 = $&level3
  alterparam level2 = $&level2
  alterparam level1 = $&level1
  alterparam level0 = $&level0
  alterparam qtest = 0
  reset
  op
  let estimate = -(v(xdut.xloops.dp) - v(xdut.xloops.dn)) / $slope
  let bottom = estimate - 0.2
  let top = estimate + 0.2
  set low = $&bottom
  set high_charge = $&top

  alterparam qtest = $low
  reset
  tran 0.1n 200n 0 0.5n
  meas tran fired max v(hit) from=50n to=200n
  set fired_low = $&fired
  alterparam qtest = $high_charge
  reset
  tran 0.1n 200n 0 0.5n
  meas tran fired max v(hit) from=50n to=200n
  set fired_high = $&fired

  repeat 7
    let middle = ($low + $high_charge) / 2
    set mid = $&middle
    alterparam qtest = $mid
    reset
    tran 0.1n 200n 0 0.5n
    meas tran fired max v(hit) from=50n to=200n
    if fired gt $level
      set high_charge = $mid
    else
      set low = $mid
    end
  end

  let bracketed = ($fired_low lt $level) * ($fired_high gt $level)
  if bracketed gt 0.5
    let firing = ($low + $high_charge) / 2
    echo "$code $&firing" >> trim_firing.txt
  else
    echo "$code nan" >> trim_firing.txt
  end
end
.endc
.end
