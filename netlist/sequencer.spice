* channel logic (wake-up sequencer and trim decoder), co-simulated in Icarus through d_cosim

.subckt sequencer vddd vss clk rst_n en trim4 trim3 trim2 trim1 trim0 bias_en_d boost_d hold_pre_d hold_shp_d
+ hold_cpl_d ready sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16
+ sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30

* inputs
ainputs [clk rst_n en trim4 trim3 trim2 trim1 trim0] [clk_dig rst_n_dig en_dig trim4_dig trim3_dig trim2_dig trim1_dig trim0_dig] input_bridge
.model input_bridge adc_bridge(in_low={vddd/2} in_high={vddd/2})

* logic, unit_on30 first
alogic [clk_dig rst_n_dig en_dig trim4_dig trim3_dig trim2_dig trim1_dig trim0_dig]
+ [bias_en_dig boost_dig hold_pre_dig hold_shp_dig hold_cpl_dig ready_dig unit_on30_dig unit_on29_dig
+ unit_on28_dig unit_on27_dig unit_on26_dig unit_on25_dig unit_on24_dig unit_on23_dig unit_on22_dig
+ unit_on21_dig unit_on20_dig unit_on19_dig unit_on18_dig unit_on17_dig unit_on16_dig unit_on15_dig
+ unit_on14_dig unit_on13_dig unit_on12_dig unit_on11_dig unit_on10_dig unit_on9_dig unit_on8_dig unit_on7_dig
+ unit_on6_dig unit_on5_dig unit_on4_dig unit_on3_dig unit_on2_dig unit_on1_dig unit_on0_dig] channel_logic
.model channel_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/channel_logic.vvp"]

* outputs
aoutputs [bias_en_dig boost_dig hold_pre_dig hold_shp_dig hold_cpl_dig ready_dig unit_on30_dig unit_on29_dig
+ unit_on28_dig unit_on27_dig unit_on26_dig unit_on25_dig unit_on24_dig unit_on23_dig unit_on22_dig
+ unit_on21_dig unit_on20_dig unit_on19_dig unit_on18_dig unit_on17_dig unit_on16_dig unit_on15_dig
+ unit_on14_dig unit_on13_dig unit_on12_dig unit_on11_dig unit_on10_dig unit_on9_dig unit_on8_dig unit_on7_dig
+ unit_on6_dig unit_on5_dig unit_on4_dig unit_on3_dig unit_on2_dig unit_on1_dig unit_on0_dig]
+ [bias_en_d boost_d hold_pre_d hold_shp_d hold_cpl_d ready sel30 sel29 sel28 sel27 sel26 sel25 sel24 sel23
+ sel22 sel21 sel20 sel19 sel18 sel17 sel16 sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4
+ sel3 sel2 sel1 sel0] output_bridge
.model output_bridge dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=1n t_fall=1n)

.ends
