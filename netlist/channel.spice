* kawaki-front channel, the levels above the leaf cells

* loops open, for the loops bench; sel0 to sel30 are the decoder's unit selects on vddd
.subckt channel_loops vdda vddd vss in fb s1g s1f s2g s2f hit ibias ith itrim bias_en_d boost_d hold_pre_d
+ hold_shp_d hold_cpl_d sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30
xctrl vdda vddd vss bias_en_d boost_d hold_pre_d hold_shp_d hold_cpl_d bias_en boost hold_pre hold_shp
+ hold_cpl start compare sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 unit0 unit1 unit2
+ unit3 unit4 unit5 unit6 unit7 unit8 unit9 unit10 unit11 unit12 unit13 unit14 unit15 unit16 unit17 unit18
+ unit19 unit20 unit21 unit22 unit23 unit24 unit25 unit26 unit27 unit28 unit29 unit30 unit_b0 unit_b1 unit_b2
+ unit_b3 unit_b4 unit_b5 unit_b6 unit_b7 unit_b8 unit_b9 unit_b10 unit_b11 unit_b12 unit_b13 unit_b14
+ unit_b15 unit_b16 unit_b17 unit_b18 unit_b19 unit_b20 unit_b21 unit_b22 unit_b23 unit_b24 unit_b25 unit_b26
+ unit_b27 unit_b28 unit_b29 unit_b30 ctrl
xbias vdda vss ibias bias_en start hold_pre vbp vbl vcasn vsink vsinkb vfeed vfeedb vbf vbs vbt vbc vcm quiet bias
xreplica vdda vss bias_en hold_shp vbp vcasn vsink vfeed vbf vbs rep_pre rep_s1 rep_s2 replica
xpre vdda vss in fb out vfeed vfeedb vbp vbl vcasn vsink vsinkb boost hold_pre rep_pre preamp
xshaper vdda vss out s2 s1g s1f s2g s2f vbf vbs hold_shp rep_s1 rep_s2 shaper
xdiscri vdda vss s2 quiet dp dn vcm vbt ith trimp trimn hold_cpl discri
xtrim vdda vss itrim vbt unit0 unit1 unit2 unit3 unit4 unit5 unit6 unit7 unit8 unit9 unit10 unit11 unit12
+ unit13 unit14 unit15 unit16 unit17 unit18 unit19 unit20 unit21 unit22 unit23 unit24 unit25 unit26 unit27
+ unit28 unit29 unit30 unit_b0 unit_b1 unit_b2 unit_b3 unit_b4 unit_b5 unit_b6 unit_b7 unit_b8 unit_b9
+ unit_b10 unit_b11 unit_b12 unit_b13 unit_b14 unit_b15 unit_b16 unit_b17 unit_b18 unit_b19 unit_b20 unit_b21
+ unit_b22 unit_b23 unit_b24 unit_b25 unit_b26 unit_b27 unit_b28 unit_b29 unit_b30 trimp trimn trimdac
xcomp vdda vddd vss dp dn hit vbc compare comparator
.ends channel_loops

* analog channel driven by the logic's outputs
.subckt channel_core vdda vddd vss in hit ibias ith itrim bias_en_d boost_d hold_pre_d hold_shp_d hold_cpl_d
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18
+ sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30
xloops vdda vddd vss in in gate1 gate1 gate2 gate2 hit ibias ith itrim bias_en_d boost_d hold_pre_d hold_shp_d
+ hold_cpl_d sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17
+ sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 channel_loops
.ends channel_core

* whole channel with its wake-up sequencer and trim decoder
.subckt channel vdda vddd vss in hit ibias ith itrim trim4 trim3 trim2 trim1 trim0 clk rst_n en ready
xseq vddd vss clk rst_n en trim4 trim3 trim2 trim1 trim0 bias_en_d boost_d hold_pre_d hold_shp_d hold_cpl_d
+ ready sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17
+ sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sequencer
xcore vdda vddd vss in hit ibias ith itrim bias_en_d boost_d hold_pre_d hold_shp_d hold_cpl_d sel0 sel1 sel2
+ sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21
+ sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 channel_core
.ends channel

.include sequencer.spice
