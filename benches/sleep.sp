* sleep: supply current with en low and the clock running at the pin; detector leakage and bench bias excluded

.include $ROOT/netlist/channel_gates.spice
.include $ROOT/benches/fixture.spice

.param vddd=1.8

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbench vbench 0 {vdd}

ibias vbench ibias 10u
ith vbench ith {ith_ua*1u}
itrim vbench itrim {itrim_ua*1u}
vt4 trim4 0 {vddd}

xclk clk 0 logic_source high={vddd} delay=0 period=25n width=11.5n
xrst rst_n 0 logic_source high={vddd} delay=0 period=1 width=1
ven en 0 0

xdet in 0 detector leak=0
xdut vdda vddd 0 in hit ibias ith itrim trim4 0 0 0 0 clk rst_n en ready channel_gates
chit hit 0 10f
cready ready 0 10f

.control
save i(vdda) i(vddd) v(clk) v(ready) v(xdut.xseq.xchannel_logic.sequencer.gated_clk) v(xdut.xseq.xchannel_logic.clknet_1_0__leaf_sequencer.gated_clk) v(xdut.xseq.xchannel_logic.clknet_1_1__leaf_sequencer.gated_clk)

* gear, as in the power deck; the sequencer's current is almost all in the clock edges at the clock gate, and at
* ff_hot it read 0.628, 0.605 and 0.601 uA at 0.05, 0.025 and 0.0125 ns, so the step is 0.025 ns; the average runs
* over 8 whole periods
option method=gear
tran 0.025n 0.35u 0 0.025n

* the current is taken by the post script, and only while ready stays low and the gated clock still
meas tran ia avg i(vdda) from=0.15u to=0.35u
meas tran id avg i(vddd) from=0.15u to=0.35u
echo "ia id" > sleep_supply.txt
echo "$&ia $&id" >> sleep_supply.txt
set wr_singlescale
set wr_vecnames
wrdata sleep_clock.txt v(clk) v(ready) v(xdut.xseq.xchannel_logic.sequencer.gated_clk) v(xdut.xseq.xchannel_logic.clknet_1_0__leaf_sequencer.gated_clk) v(xdut.xseq.xchannel_logic.clknet_1_1__leaf_sequencer.gated_clk)
.endc
.end
