* agreement: the transistor wake-up of a woken channel, a quiet woken channel and an awake channel, 100 nA

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/netlist/channel.spice
.include $ROOT/benches/fixture.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbench vbench 0 {vdd}

xclk clk 0 logic_source high={vddd} delay=0 period=25n width=11.5n
xrst rst_n 0 logic_source high={vddd} delay=0 period=1 width=1
xen en 0 logic_source high={vddd} delay=100n period=1 width=1
xseq vddd 0 clk rst_n en vddd 0 0 0 0 bias_en_d boost_d hold_pre_d hold_shp_d hold_cpl_d ready
+ unused0 unused1 unused2 unused3 unused4 unused5 unused6 unused7 unused8 unused9 unused10 unused11 unused12 unused13 unused14 unused15
+ unused16 unused17 unused18 unused19 unused20 unused21 unused22 unused23 unused24 unused25 unused26 unused27 unused28 unused29 unused30 sequencer
cready ready 0 10f

xwake vdda vddd 0 in_wake hit_wake ib_wake it_wake ir_wake bias_en_d boost_d hold_pre_d hold_shp_d hold_cpl_d channel_coded code=16
xquiet vdda vddd 0 in_quiet hit_quiet ib_quiet it_quiet ir_quiet bias_en_d boost_d hold_pre_d hold_shp_d hold_cpl_d channel_coded code=16
xref vdda vddd 0 in_ref hit_ref ib_ref it_ref ir_ref vddd 0 0 0 0 channel_coded code=16
xdet_wake in_wake 0 detector leak=100n
xdet_quiet in_quiet 0 detector leak=100n
xdet_ref in_ref 0 detector leak=100n

xfeed_wake ib_wake it_wake ir_wake hit_wake vbench bench_feed
xfeed_quiet ib_quiet it_quiet ir_quiet hit_quiet vbench bench_feed
xfeed_ref ib_ref it_ref ir_ref hit_ref vbench bench_feed

* 2 fC every 200 ns, none in the 150 ns before release 3, on the woken and the awake channel
vq mon 0 pwl(0 0 0.3u 0 0.301u 0.4 0.31u 0 0.5u 0 0.501u 0.4 0.51u 0 0.7u 0 0.701u 0.4 0.71u 0
+ 1.1u 0 1.101u 0.4 1.11u 0 1.3u 0 1.301u 0.4 1.31u 0 1.5u 0 1.501u 0.4 1.51u 0 1.7u 0 1.701u 0.4 1.71u 0
+ 1.9u 0 1.901u 0.4 1.91u 0 2.1u 0 2.101u 0.4 2.11u 0 2.3u 0 2.301u 0.4 2.31u 0 2.5u 0 2.501u 0.4 2.51u 0
+ 2.7u 0 2.701u 0.4 2.71u 0 2.9u 0 2.901u 0.4 2.91u 0 3.1u 0 3.101u 0.4 3.11u 0 3.3u 0 3.301u 0.4 3.31u 0)
gq_wake in_wake 0 mon 0 1u
gq_ref in_ref 0 mon 0 1u

.control
save v(vddd) v(en) v(hold_cpl_d) v(mon)
+ v(xwake.xloops.dp) v(xwake.xloops.dn) v(xquiet.xloops.dp) v(xquiet.xloops.dn) v(xref.xloops.dp) v(xref.xloops.dn)
* 2 ns steps between the pulses, as in the wake bench
tran 0.2n 3.5u 0 2n
let half = v(vddd)[0] / 2
set level = $&half
meas tran release3_s when v(hold_cpl_d)=$level fall=1
print release3_s
let dpdn_ref = v(xref.xloops.dp) - v(xref.xloops.dn)
let dpdn_wake = v(xwake.xloops.dp) - v(xwake.xloops.dn)
let dpdn_quiet = v(xquiet.xloops.dp) - v(xquiet.xloops.dn)
let mon = v(mon)
let en = v(en)
let hold_cpl = v(hold_cpl_d)
set wr_singlescale
set wr_vecnames
wrdata wake_channel.txt dpdn_ref dpdn_wake dpdn_quiet mon en hold_cpl
.endc
.end
