* detector, test charge and bench sources shared by the benches

* bench currents in uA: threshold near 1 fC at typical, trim reference
.param ith_ua=5.0
.param itrim_ua=0.44

* 5 pF diode with its leakage drawn out of in
.subckt detector in vss leak=100n
cdet in vss 5p
ileak in vss dc {leak}
.ends detector

* triangular test charge, 10 ns base and 1 ns rise, drawn out of in; q in fC
* v(mon) follows the current in uA, so that scripts can find each pulse
.subckt charge in vss mon q=1 t=100n
vq mon vss pwl(0 0 {t} 0 {t+1n} {q*0.2} {t+10n} 0)
gq in vss mon vss 1u
.ends charge

* bench currents and comparator load of one channel
.subckt bench_feed ib it ir hit vbench
ib vbench ib 10u
it vbench it {ith_ua*1u}
ir vbench ir {itrim_ua*1u}
chit hit 0 10f
.ends bench_feed

* logic level through a 50 ohm source with 1 ns edges
.subckt logic_source out vss high=1.8 delay=0 period=1 width=1
vsrc drive vss pulse(0 {high} {delay} 1n 1n {width} {period})
rsrc drive out 50
.ends logic_source

* 40 MHz clock, reset released and en rising at 100 ns, into the sequencer; its trim code and selects are left unused
.subckt wake_sequence vddd vss bias_en boost hold_pre hold_shp hold_cpl ready
xclk clk vss logic_source high={vddd} delay=0 period=25n width=11.5n
xrst rst_n vss logic_source high={vddd} delay=0 period=1 width=1
xen en vss logic_source high={vddd} delay=100n period=1 width=1
xseq vddd vss clk rst_n en vddd vss vss vss vss bias_en boost hold_pre hold_shp hold_cpl ready
+ unused0 unused1 unused2 unused3 unused4 unused5 unused6 unused7 unused8 unused9 unused10 unused11 unused12 unused13 unused14 unused15
+ unused16 unused17 unused18 unused19 unused20 unused21 unused22 unused23 unused24 unused25 unused26 unused27 unused28 unused29 unused30 sequencer
.ends wake_sequence

* static trim code through the decoder's own map: unit k is selected when code > trim_rank_k
.include $ROOT/build/rtl/trim_map.spice

.subckt trim_code vddd vss sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14
+ sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 code=16
e0 sel0 vss vddd vss {code > trim_rank_0}
e1 sel1 vss vddd vss {code > trim_rank_1}
e2 sel2 vss vddd vss {code > trim_rank_2}
e3 sel3 vss vddd vss {code > trim_rank_3}
e4 sel4 vss vddd vss {code > trim_rank_4}
e5 sel5 vss vddd vss {code > trim_rank_5}
e6 sel6 vss vddd vss {code > trim_rank_6}
e7 sel7 vss vddd vss {code > trim_rank_7}
e8 sel8 vss vddd vss {code > trim_rank_8}
e9 sel9 vss vddd vss {code > trim_rank_9}
e10 sel10 vss vddd vss {code > trim_rank_10}
e11 sel11 vss vddd vss {code > trim_rank_11}
e12 sel12 vss vddd vss {code > trim_rank_12}
e13 sel13 vss vddd vss {code > trim_rank_13}
e14 sel14 vss vddd vss {code > trim_rank_14}
e15 sel15 vss vddd vss {code > trim_rank_15}
e16 sel16 vss vddd vss {code > trim_rank_16}
e17 sel17 vss vddd vss {code > trim_rank_17}
e18 sel18 vss vddd vss {code > trim_rank_18}
e19 sel19 vss vddd vss {code > trim_rank_19}
e20 sel20 vss vddd vss {code > trim_rank_20}
e21 sel21 vss vddd vss {code > trim_rank_21}
e22 sel22 vss vddd vss {code > trim_rank_22}
e23 sel23 vss vddd vss {code > trim_rank_23}
e24 sel24 vss vddd vss {code > trim_rank_24}
e25 sel25 vss vddd vss {code > trim_rank_25}
e26 sel26 vss vddd vss {code > trim_rank_26}
e27 sel27 vss vddd vss {code > trim_rank_27}
e28 sel28 vss vddd vss {code > trim_rank_28}
e29 sel29 vss vddd vss {code > trim_rank_29}
e30 sel30 vss vddd vss {code > trim_rank_30}
.ends trim_code

* channel_core and channel_loops with a static code; the channel keeps the instance name xloops,
* so that the benches' probes read xdut.xloops.dp as before
.subckt channel_coded vdda vddd vss in hit ibias ith itrim bias_en_d boost_d hold_pre_d hold_shp_d hold_cpl_d
+ code=16
xcode vddd vss sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16
+ sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 trim_code code={code}
xloops vdda vddd vss in in gate1 gate1 gate2 gate2 hit ibias ith itrim bias_en_d boost_d hold_pre_d hold_shp_d
+ hold_cpl_d sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17
+ sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 channel_loops
.ends channel_coded

.subckt channel_loops_coded vdda vddd vss in fb s1g s1f s2g s2f hit ibias ith itrim bias_en_d boost_d
+ hold_pre_d hold_shp_d hold_cpl_d code=16
xcode vddd vss sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16
+ sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 trim_code code={code}
xloops vdda vddd vss in fb s1g s1f s2g s2f hit ibias ith itrim bias_en_d boost_d hold_pre_d hold_shp_d
+ hold_cpl_d sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17
+ sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 channel_loops
.ends channel_loops_coded
