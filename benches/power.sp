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
save i(vdda) i(vddd) v(clk) v(en) v(ready) v(vdda) v(vddd)

* gear, because the trapezoidal rule on the standard cells' stiff internal nodes made the counter
* skip counts at ff, 1.7 V, 85 C; under gear 0.2 ns read 0.611 mW at ff_cold against 0.725 mW at 0.1 ns, so the step is 0.1 ns
option method=gear
tran 0.05n 2.5u 0 0.1n

* the power is taken by the post script, and only when ready rose at the sequence's own count
meas tran ia avg i(vdda) from=2u to=2.5u
meas tran id avg i(vddd) from=2u to=2.5u
let vdda_v = v(vdda)[0]
let vddd_v = v(vddd)[0]
echo "ia id vdda vddd" > power_supply.txt
echo "$&ia $&id $&vdda_v $&vddd_v" >> power_supply.txt
set wr_singlescale
set wr_vecnames
wrdata power_wake.txt v(clk) v(en) v(ready)
.endc
.end
