* hold: the shaper and discri holds through release 2 and release 3, against a channel that never held

.include $ROOT/netlist/channel.spice
.include $ROOT/benches/fixture.spice

.param vddd=1.8
.param release2=100n
* release 2 lasts 8 cycles in wake_seq
.param release3=300n

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbench vbench 0 {vdd}

* preamplifier already settled: the run starts at the end of release 1, with hold_shp and hold_cpl asserted
vhold_shp hold_shp 0 pwl(0 {vddd} {release2} {vddd} {release2+1n} 0)
vhold_cpl hold_cpl 0 pwl(0 {vddd} {release3} {vddd} {release3+1n} 0)

xwake vdda vddd 0 in_wake hit_wake ib_wake it_wake ir_wake vddd 0 0 hold_shp hold_cpl channel_coded code=16
xref vdda vddd 0 in_ref hit_ref ib_ref it_ref ir_ref vddd 0 0 0 0 channel_coded code=16
chit_wake hit_wake 0 10f
chit_ref hit_ref 0 10f
ib_wake vbench ib_wake 10u
ib_ref vbench ib_ref 10u
it_wake vbench it_wake {ith_ua*1u}
it_ref vbench it_ref {ith_ua*1u}
ir_wake vbench ir_wake {itrim_ua*1u}
ir_ref vbench ir_ref {itrim_ua*1u}
xdet_wake in_wake 0 detector leak=100n
xdet_ref in_ref 0 detector leak=100n

* 2 fC on both channels after release 3, for the gain
xq_wake in_wake 0 mon charge q=2 t=700n
gq_ref in_ref 0 mon 0 1u

.control
save v(xwake.xloops.s2) v(xref.xloops.s2) v(xwake.xloops.vcm) v(xref.xloops.vcm)
+ v(xwake.xloops.xdiscri.signal) v(xwake.xloops.xdiscri.reference) v(xref.xloops.xdiscri.signal)
+ v(xwake.xloops.dp) v(xwake.xloops.dn) v(xref.xloops.dp) v(xref.xloops.dn) v(hold_shp) v(hold_cpl)
tran 0.2n 900n 0 0.5n
let gates = v(xwake.xloops.xdiscri.signal) - v(xwake.xloops.xdiscri.reference)
let signal_offset = v(xwake.xloops.xdiscri.signal) - v(xref.xloops.xdiscri.signal)
let vcm_offset = v(xwake.xloops.vcm) - v(xref.xloops.vcm)
let s2_residue = v(xwake.xloops.s2) - v(xref.xloops.s2)
let frozen = (v(xwake.xloops.dp) - v(xwake.xloops.dn)) - (v(xref.xloops.dp) - v(xref.xloops.dn))
let dpdn_ref = v(xref.xloops.dp) - v(xref.xloops.dn)

* release times from the hold lines
meas tran edge2 when v(hold_shp)=0.8 fall=1
meas tran edge3 when v(hold_cpl)=0.8 fall=1
let after = edge3 + 150n
set edge2 = $&edge2
set edge3 = $&edge3
set after = $&after

* S2 at release 2 and at release 3
meas tran s2_step find s2_residue at=$edge2
meas tran s2_held find s2_residue at=$edge3

* gates during the hold, and the step across release 3
meas tran gates_worst max_at gates from=$edge2 to=$edge3
meas tran gates_peak max gates from=$edge2 to=$edge3
meas tran gates_low min gates from=$edge2 to=$edge3
meas tran gates_held find gates at=$edge3
meas tran gates_released find gates at=$after
meas tran signal_offset_held find signal_offset at=$edge3
meas tran vcm_offset_held find vcm_offset at=$edge3

* error frozen onto the coupling, in fC through the gain of the awake channel
meas tran base find dpdn_ref at=699n
meas tran peak max dpdn_ref from=700n to=850n
meas tran frozen_end find frozen at=699n
let volts_per_fc = (peak - base) / 2
let gain_mv_fc = volts_per_fc * 1000
let frozen_fc = frozen_end / volts_per_fc
let s2_step_mv = s2_step * 1000
let s2_residue_mv = s2_held * 1000
let gates_peak_mv = gates_peak * 1000
let gates_low_mv = gates_low * 1000
let gates_held_mv = gates_held * 1000
let signal_offset_mv = signal_offset_held * 1000
let vcm_offset_mv = vcm_offset_held * 1000
let injection_mv = (gates_released - gates_held) * 1000
print s2_step_mv s2_residue_mv
print gates_peak_mv gates_low_mv gates_held_mv signal_offset_mv vcm_offset_mv injection_mv
print frozen_fc gain_mv_fc
.endc
.end
