* enc_cdet: ENC of dp - dn against the detector capacitance, 100 nA, estimate from .noise

.include $ROOT/netlist/channel.spice
.include $ROOT/benches/fixture.spice

.param vddd=1.8
.param cdet=5p

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbench vbench 0 {vdd}

xdut vdda vddd 0 in hit ibias ith itrim vddd 0 0 0 0 channel_coded code=16
chit hit 0 10f
ibias vbench ibias 10u
ith vbench ith {ith_ua*1u}
itrim vbench itrim {itrim_ua*1u}
cdet in 0 {cdet}
ileak in 0 100n
xq in 0 mon charge q=2 t=100n

* shot noise of the leakage, as in the enc bench
rshot shot 0 517.2k tc1=3.3317e-3
vshot shot 0 0
fshot in 0 vshot 1

iac in 0 dc 0 ac 1

.control
echo "cdet_pf enc_e" > enc_cdet.txt
foreach capacitance 1 2 5 10 20
  alterparam cdet = {$capacitance}p
  reset
  noise v(xdut.xloops.dp, xdut.xloops.dn) iac dec 20 1k 1g 1
  let vnoise = onoise_total
  set noise_volts = "$&vnoise"
  tran 0.1n 400n 0 0.5n
  let dpdn = v(xdut.xloops.dp) - v(xdut.xloops.dn)
  meas tran base find dpdn at=99n
  meas tran peak max dpdn from=100n to=300n
  let volts_per_electron = (peak - base) / 2 / 6241.509
  let enc = $noise_volts / volts_per_electron
  echo "$capacitance $&enc" >> enc_cdet.txt
  print enc
  destroy all
end
.endc
.end
