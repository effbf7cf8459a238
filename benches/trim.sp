* trim: range search of itrim, then the DC baseline of dp - dn at every code against itrim = 0

.include $ROOT/netlist/channel.spice
.include $ROOT/benches/fixture.spice

.param vddd=1.8
.param qtest=1

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbench vbench 0 {vdd}

xdut vdda vddd 0 in hit ibias ith itrim trim4 trim3 trim2 trim1 trim0 vddd 0 0 0 0 channel_core
chit hit 0 10f
ibias vbench ibias 10u
ith vbench ith {ith_ua*1u}
itrim vbench itrim dc 2u
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
xdet in 0 detector leak=100n
xq in 0 mon charge q={qtest} t=50n

.control
save v(xdut.xloops.dp) v(xdut.xloops.dn) v(vddd)

* pulse height against charge around the threshold
echo "charge peak" > trim_curve.txt
foreach charge 0.2 0.5 0.8 1.1 1.4 1.7 2.0 2.3
  alterparam qtest = $charge
  reset
  tran 0.1n 200n 0 0.5n
  let dpdn = v(xdut.xloops.dp) - v(xdut.xloops.dn)
  meas tran base find dpdn at=49n
  meas tran peak max dpdn from=50n to=180n
  let height = peak - base
  echo "$charge $&height" >> trim_curve.txt
  if $charge = 1.1
    let slope = height / 1.1
    set slope = $&slope
  end
end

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
let reference = itrim_ua * 1u
alter itrim dc = $&reference

* every code
echo "code baseline" > trim_codes.txt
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
  echo "$code $&dpdn" >> trim_codes.txt
end
.endc
.end
