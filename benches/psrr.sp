* psrr: digital supply to dp - dn at 1 MHz

.include $ROOT/netlist/channel.spice
.include $ROOT/benches/fixture.spice

.param vddd=1.8

vdda vdda 0 {vdd}
vddd vddd 0 dc {vddd} ac 1
vbench vbench 0 {vdd}

* both supplies return through one vss pin: a 1.5 mm bond wire (about 1 nH/mm) and its pad
rpackage vss wire 0.2
lpackage wire 0 1.5n

xdut vdda vddd vss in hit ibias ith itrim vddd vss vss vss vss channel_coded code=16
chit hit vss 10f
ibias vbench ibias 10u
ith vbench ith {ith_ua*1u}
itrim vbench itrim {itrim_ua*1u}

* the detector is referred to the board, so the ground bounce reaches in
xdet in 0 detector leak=100n

.control
save v(xdut.xloops.dp) v(xdut.xloops.dn)
ac dec 10 10k 100meg
let rejection = -db(v(xdut.xloops.dp) - v(xdut.xloops.dn))
meas ac psrr_db find rejection at=1meg
.endc
.end
