* model parameters: trip points of the comparator under a slow ramp of dp - dn around its run levels

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/fixture.spice

* common level of dp and dn, from the awake deck of the same corner
.param level_cm=1.4

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbench vbench 0 {vdd}

* the comparator with its own drivers and bias lines, in the run state
xctrl vdda vddd 0 vddd 0 0 0 0
+ bias_en boost hold_pre hold_shp hold_cpl start compare
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ unit0 unit1 unit2 unit3 unit4 unit5 unit6 unit7 unit8 unit9 unit10 unit11 unit12 unit13 unit14 unit15
+ unit16 unit17 unit18 unit19 unit20 unit21 unit22 unit23 unit24 unit25 unit26 unit27 unit28 unit29 unit30
+ unit_b0 unit_b1 unit_b2 unit_b3 unit_b4 unit_b5 unit_b6 unit_b7 unit_b8 unit_b9 unit_b10 unit_b11 unit_b12 unit_b13 unit_b14 unit_b15
+ unit_b16 unit_b17 unit_b18 unit_b19 unit_b20 unit_b21 unit_b22 unit_b23 unit_b24 unit_b25 unit_b26 unit_b27 unit_b28 unit_b29 unit_b30 ctrl
xbias vdda 0 ibias bias_en start hold_pre vbp vbl vcasn vsink vsinkb vfeed vfeedb vbf vbs vbt vbc vcm quiet bias
xcomp vdda vddd 0 dp dn hit vbc compare comparator
ibias vbench ibias 10u
chit hit 0 10f

* dp - dn from -15 to +15 mV and back, through the discri's load resistance
vramp ramp 0 pwl(0 -15m 200n -15m 1.2u 15m 2.2u -15m)
bp drive_p 0 v={level_cm + v(ramp) / 2}
bn drive_n 0 v={level_cm - v(ramp) / 2}
rp drive_p dp 22k
rn drive_n dn 22k

.control
save v(dp) v(dn) v(hit) v(vddd)
tran 0.2n 2.2u 0 0.5n
let dpdn = v(dp) - v(dn)
let half = v(vddd)[0] / 2
set level = $&half
meas tran trip_up find dpdn when v(hit)=$level rise=1
meas tran trip_down find dpdn when v(hit)=$level fall=1
print trip_up trip_down
.endc
.end
