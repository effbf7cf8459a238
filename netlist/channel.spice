* kawaki-front channel, the levels above the leaf cells

* loops open, for the loops bench
.subckt channel_loops vdda vddd vss in fb s1g s1f s2g s2f hit ibias ith itrim
+ trim4 trim3 trim2 trim1 trim0 bias_en_d boost_d hold_pre_d hold_shp_d hold_cpl_d
xctrl vdda vddd vss bias_en_d boost_d hold_pre_d hold_shp_d hold_cpl_d trim0 trim1 trim2 trim3 trim4
+ bias_en boost hold_pre hold_shp hold_cpl start compare t0 t1 t2 t3 t4 ctrl
xbias vdda vss ibias bias_en start hold_pre vbp vbl vcasn vsink vsinkb vfeed vfeedb vbf vbs vbt vbc vcm quiet bias
xreplica vdda vss bias_en hold_shp vbp vcasn vsink vfeed vbf vbs rep_pre rep_s1 rep_s2 replica
xpre vdda vss in fb out vfeed vfeedb vbp vbl vcasn vsink vsinkb boost hold_pre rep_pre preamp
xshaper vdda vss out s2 s1g s1f s2g s2f vbf vbs hold_shp rep_s1 rep_s2 shaper
xdiscri vdda vss s2 quiet dp dn vcm vbt ith trimp trimn hold_cpl discri
xtrim vdda vss itrim t0 t1 t2 t3 t4 trimp trimn trimdac
xcomp vdda vddd vss dp dn hit vbc compare comparator
.ends channel_loops

* analog channel driven by the sequencer's outputs
.subckt channel_core vdda vddd vss in hit ibias ith itrim trim4 trim3 trim2 trim1 trim0
+ bias_en_d boost_d hold_pre_d hold_shp_d hold_cpl_d
xloops vdda vddd vss in in gate1 gate1 gate2 gate2 hit ibias ith itrim trim4 trim3 trim2 trim1 trim0
+ bias_en_d boost_d hold_pre_d hold_shp_d hold_cpl_d channel_loops
.ends channel_core

* whole channel with its wake-up sequencer
.subckt channel vdda vddd vss in hit ibias ith itrim trim4 trim3 trim2 trim1 trim0 clk rst_n en ready
xseq vddd vss clk rst_n en bias_en_d boost_d hold_pre_d hold_shp_d hold_cpl_d ready sequencer
xcore vdda vddd vss in hit ibias ith itrim trim4 trim3 trim2 trim1 trim0
+ bias_en_d boost_d hold_pre_d hold_shp_d hold_cpl_d channel_core
.ends channel

.include sequencer.spice
