* psrr: digital supply to dp - dn at 1 MHz

.include $ROOT/netlist/channel.spice
.include $ROOT/benches/fixture.spice

.param vddd=1.8

vdda vdda 0 {vdd}
vddd vddd 0 dc {vddd} ac 1
vbench vbench 0 {vdd}

xdut vdda vddd 0 in hit ibias ith itrim vddd 0 0 0 0 vddd 0 0 0 0 channel_core
chit hit 0 10f
ibias vbench ibias 10u
ith vbench ith {ith_ua*1u}
itrim vbench itrim {itrim_ua*1u}
xdet in 0 detector leak=100n

.control
save v(xdut.xloops.dp) v(xdut.xloops.dn)
ac dec 10 10k 100meg
let rejection = -db(v(xdut.xloops.dp) - v(xdut.xloops.dn))
meas ac psrr_db find rejection at=1meg
.endc
.end
