* kawaki-front channel with its sequencer as placed and routed standard cells

* the same channel as channel, for the benches that count the sequencer's supply current
.subckt channel_gates vdda vddd vss in hit ibias ith itrim trim4 trim3 trim2 trim1 trim0 clk rst_n en ready
xseq vddd vss clk rst_n en bias_en_d boost_d hold_pre_d hold_shp_d hold_cpl_d ready sequencer_gates
xcore vdda vddd vss in hit ibias ith itrim trim4 trim3 trim2 trim1 trim0
+ bias_en_d boost_d hold_pre_d hold_shp_d hold_cpl_d channel_core
.ends channel_gates

.include channel.spice
.include ../build/gate/wake_seq.spice
