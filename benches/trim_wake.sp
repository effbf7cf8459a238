* trim wake: threshold of a channel woken from sleep at codes 0 and 31, against an awake channel at the same code

.include $ROOT/netlist/channel.spice
.include $ROOT/benches/fixture.spice

.param vddd=1.8

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbench vbench 0 {vdd}

* en at 100 ns
xseq vddd 0 bias_en_d boost_d hold_pre_d hold_shp_d hold_cpl_d ready wake_sequence
cready ready 0 10f

* woken without charges, and awake from its operating point, at 100 nA
xwake0 vdda vddd 0 in_wake0 hit_wake0 ib_wake0 it_wake0 ir_wake0 bias_en_d boost_d hold_pre_d hold_shp_d hold_cpl_d channel_coded code=0
xref0 vdda vddd 0 in_ref0 hit_ref0 ib_ref0 it_ref0 ir_ref0 vddd 0 0 0 0 channel_coded code=0
xwake31 vdda vddd 0 in_wake31 hit_wake31 ib_wake31 it_wake31 ir_wake31 bias_en_d boost_d hold_pre_d hold_shp_d hold_cpl_d channel_coded code=31
xref31 vdda vddd 0 in_ref31 hit_ref31 ib_ref31 it_ref31 ir_ref31 vddd 0 0 0 0 channel_coded code=31
xdet_wake0 in_wake0 0 detector leak=100n
xdet_ref0 in_ref0 0 detector leak=100n
xdet_wake31 in_wake31 0 detector leak=100n
xdet_ref31 in_ref31 0 detector leak=100n
xfeed_wake0 ib_wake0 it_wake0 ir_wake0 hit_wake0 vbench bench_feed
xfeed_ref0 ib_ref0 it_ref0 ir_ref0 hit_ref0 vbench bench_feed
xfeed_wake31 ib_wake31 it_wake31 ir_wake31 hit_wake31 vbench bench_feed
xfeed_ref31 ib_ref31 it_ref31 ir_ref31 hit_ref31 vbench bench_feed

* 2 fC on the awake channels at 2 us, for the gain at dp - dn
xq0 in_ref0 0 mon charge q=2 t=2u
gq31 in_ref31 0 mon 0 1u

.control
save v(en) v(hold_cpl_d) v(ready)
+ v(xwake0.xloops.dp) v(xwake0.xloops.dn) v(xref0.xloops.dp) v(xref0.xloops.dn)
+ v(xwake31.xloops.dp) v(xwake31.xloops.dn) v(xref31.xloops.dp) v(xref31.xloops.dn)
+ v(xwake0.xloops.xtrim.gate) v(xref0.xloops.xtrim.gate) v(xwake31.xloops.xtrim.gate) v(xref31.xloops.xtrim.gate)
tran 0.2n 3.2u 0 2n

let wake0 = v(xwake0.xloops.dp) - v(xwake0.xloops.dn)
let ref0 = v(xref0.xloops.dp) - v(xref0.xloops.dn)
let wake31 = v(xwake31.xloops.dp) - v(xwake31.xloops.dn)
let ref31 = v(xref31.xloops.dp) - v(xref31.xloops.dn)
let line0 = v(xwake0.xloops.xtrim.gate) - v(xref0.xloops.xtrim.gate)
let line31 = v(xwake31.xloops.xtrim.gate) - v(xref31.xloops.xtrim.gate)

* gain at dp - dn from the 2 fC pulses
meas tran base0 find ref0 at=1.99u
meas tran peak0 max ref0 from=2u to=2.2u
meas tran base31 find ref31 at=1.99u
meas tran peak31 max ref31 from=2u to=2.2u
let gain0_mv_fc = 1e3 * (peak0 - base0) / 2
let gain31_mv_fc = 1e3 * (peak31 - base31) / 2

* 3 us after en: threshold error in fC, positive when the woken channel needs more charge
meas tran wake0_3us find wake0 at=3.1u
meas tran ref0_3us find ref0 at=3.1u
meas tran wake31_3us find wake31 at=3.1u
meas tran ref31_3us find ref31 at=3.1u
meas tran line0_3us find line0 at=3.1u
meas tran line31_3us find line31 at=3.1u
meas tran line0_high max line0 from=0.1u to=3.1u
meas tran line0_low min line0 from=0.1u to=3.1u
let error_code0_fc = 1e3 * (ref0_3us - wake0_3us) / gain0_mv_fc
let error_code31_fc = 1e3 * (ref31_3us - wake31_3us) / gain31_mv_fc
let trim_wake_fc = max(abs(error_code0_fc), abs(error_code31_fc))
print gain0_mv_fc gain31_mv_fc error_code0_fc error_code31_fc trim_wake_fc

* unit gate line of the woken channel against the awake one
let line_code0_mv = 1e3 * line0_3us
let line_code31_mv = 1e3 * line31_3us
let line_high_mv = 1e3 * line0_high
let line_low_mv = 1e3 * line0_low
print line_code0_mv line_code31_mv line_high_mv line_low_mv
.endc

.end
