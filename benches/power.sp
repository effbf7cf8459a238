* power: active power after wake-up with no hits, bench bias drawn from vdda

.include $ROOT/netlist/channel_gates.spice
.include $ROOT/benches/fixture.spice

.param vddd=1.8

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

ibias vdda ibias 10u
ith vdda ith {ith_ua*1u}
itrim vdda itrim {itrim_ua*1u}
vt4 trim4 0 {vddd}

xclk clk 0 logic_source high={vddd} delay=0 period=25n width=11.5n
xrst rst_n 0 logic_source high={vddd} delay=0 period=1 width=1
xen en 0 logic_source high={vddd} delay=100n period=1 width=1

xdet in 0 detector leak=100n
xdut vdda vddd 0 in hit ibias ith itrim trim4 0 0 0 0 clk rst_n en ready channel_gates
chit hit 0 10f
cready ready 0 10f

.control
save i(vdda) i(vddd) v(ready) v(vdda) v(vddd)
* the sequencer's standard cells lost counts at steps of 0.5 and 2 ns, so the step is held at 0.2 ns,
* which gave the same ready time and power as 0.1 ns
tran 0.1n 2.5u 0 0.2n
let half = v(vddd)[0] / 2
set level = $&half

* a channel that never asserted ready gets no power figure: the measure fails and voids the run
meas tran ready_s when v(ready)=$level rise=1
let ready_us = ready_s * 1e6
print ready_us

meas tran ia avg i(vdda) from=2u to=2.5u
meas tran id avg i(vddd) from=2u to=2.5u
if ready_us lt 1.9
  let power_mw = -(ia * v(vdda)[0] + id * v(vddd)[0]) * 1000
  print power_mw
else
  echo "ready rose after the power window opened at 2 us, so no power figure"
end
.endc
.end
