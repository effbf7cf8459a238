* kawaki-front channel with its logic as placed and routed standard cells

* the same channel as channel, for the benches that count the logic's supply current
.subckt channel_gates vdda vddd vss in hit ibias ith itrim trim4 trim3 trim2 trim1 trim0 clk rst_n en ready
xseq vddd vss clk rst_n en trim4 trim3 trim2 trim1 trim0 bias_en_d boost_d hold_pre_d hold_shp_d hold_cpl_d
+ ready sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17
+ sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sequencer_gates
xcore vdda vddd vss in hit ibias ith itrim bias_en_d boost_d hold_pre_d hold_shp_d hold_cpl_d sel0 sel1 sel2
+ sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21
+ sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 channel_core
.ends channel_gates

.include channel.spice
.include ../build/gate/channel_logic.spice
