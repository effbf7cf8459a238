* enc: noise of dp - dn over the pulse height of a test charge, with 5 pF and 100 nA

.include $ROOT/netlist/channel.spice
.include $ROOT/benches/fixture.spice

.param vddd=1.8

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbench vbench 0 {vdd}

xdut vdda vddd 0 in hit ibias ith itrim vddd 0 0 0 0 channel_coded code=16
chit hit 0 10f
ibias vbench ibias 10u
ith vbench ith {ith_ua*1u}
itrim vbench itrim {itrim_ua*1u}
xdet in 0 detector leak=100n
xq in 0 mon charge q=2 t=100n

* shot noise of the leakage, 2qI, copied from a resistor outside the circuit
* 4kT/R equals 2qI at 100 nA for R = 2kT/(qI), and tc1 = 1/300.15 K keeps 4kT/R constant over temperature
rshot shot 0 517.2k tc1=3.3317e-3
vshot shot 0 0
fshot in 0 vshot 1

* ac test source for the noise analysis
iac in 0 dc 0 ac 1

.control
* no save before the noise analysis, which would drop every noise vector
noise v(xdut.xloops.dp, xdut.xloops.dn) iac dec 20 1k 1g 1
setplot noise2
let vnoise = onoise_total
print all > enc_noise.txt
setplot noise1
tran 0.1n 400n 0 0.5n
let dpdn = v(xdut.xloops.dp) - v(xdut.xloops.dn)
meas tran base find dpdn at=99n
meas tran peak max dpdn from=100n to=300n
let volts_per_electron = (peak - base) / 2 / 6241.509
let enc_e = noise2.vnoise / volts_per_electron
print enc_e
echo "volts_per_electron" > enc_gain.txt
echo "$&volts_per_electron" >> enc_gain.txt
.endc
.end
