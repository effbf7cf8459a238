v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -200 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -360 0 0 {name=p3 lab=in}
C {devices/iopin.sym} -200 -340 0 0 {name=p4 lab=fb}
C {devices/opin.sym} -200 -320 0 0 {name=p5 lab=out}
C {devices/ipin.sym} -200 -300 0 0 {name=p6 lab=vfeed}
C {devices/ipin.sym} -200 -280 0 0 {name=p7 lab=vfeedb}
C {devices/ipin.sym} -200 -260 0 0 {name=p8 lab=vbp}
C {devices/ipin.sym} -200 -240 0 0 {name=p9 lab=vbl}
C {devices/ipin.sym} -200 -220 0 0 {name=p10 lab=vcasn}
C {devices/ipin.sym} -200 -200 0 0 {name=p11 lab=vsink}
C {devices/ipin.sym} -200 -180 0 0 {name=p12 lab=vsinkb}
C {devices/ipin.sym} -200 -160 0 0 {name=p13 lab=boost}
C {devices/ipin.sym} -200 -140 0 0 {name=p14 lab=hold}
C {devices/iopin.sym} -200 -120 0 0 {name=p15 lab=rep_pre}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=Min L=0.35 W=300 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l1 sig_type=std_logic lab=cascode_source}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 220 130 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 100 0 1 {name=l4 sig_type=std_logic lab=vss}
T {input, lvt for its low flicker noise, gm near 5 mS at 210 uA} 140 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 100 0 0 {name=Mcas L=0.5 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 1 {name=l5 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 480 100 0 0 {name=l6 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 520 130 0 1 {name=l7 sig_type=std_logic lab=cascode_source}
C {devices/lab_pin.sym} 520 100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {cascode} 440 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=Mload L=1.5 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 1 {name=l9 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 780 100 0 0 {name=l10 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 820 130 0 1 {name=l11 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 820 100 0 1 {name=l12 sig_type=std_logic lab=vdda}
T {load, 70 uA, low vdsat for headroom at ss_cold} 740 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 100 0 0 {name=Mbleed L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 70 0 1 {name=l13 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l14 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 1120 130 0 1 {name=l15 sig_type=std_logic lab=cascode_source}
C {devices/lab_pin.sym} 1120 100 0 1 {name=l16 sig_type=std_logic lab=vdda}
T {bleed, 140 uA of the input current at a large vdsat, so the load stays small and quiet} 1040 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 100 0 0 {name=Cf model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 70 0 1 {name=l17 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1400 130 0 1 {name=l18 sig_type=std_logic lab=out}
T {cf 100 fF} 1340 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 100 0 0 {name=Mf L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 70 0 1 {name=l19 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l20 sig_type=std_logic lab=feed_gate}
C {devices/lab_pin.sym} 1720 130 0 1 {name=l21 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1720 100 0 1 {name=l22 sig_type=std_logic lab=vdda}
T {feedback, one unit, 500 nA plus leakage} 1640 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 360 0 0 {name=Msink L=20 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 330 0 1 {name=l23 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 180 360 0 0 {name=l24 sig_type=std_logic lab=vsink}
C {devices/lab_pin.sym} 220 390 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 360 0 1 {name=l26 sig_type=std_logic lab=vss}
T {sink, one unit, long for low gm} 140 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 360 0 0 {name=Mfboost L=0.5 W=60 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 330 0 1 {name=l27 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 480 360 0 0 {name=l28 sig_type=std_logic lab=vfeedb}
C {devices/lab_pin.sym} 520 390 0 1 {name=l29 sig_type=std_logic lab=boost_drain}
C {devices/lab_pin.sym} 520 360 0 1 {name=l30 sig_type=std_logic lab=vdda}
T {30 units of mf} 440 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 360 0 0 {name=Mfboostsw L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 330 0 1 {name=l31 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 780 360 0 0 {name=l32 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 820 390 0 1 {name=l33 sig_type=std_logic lab=boost_drain}
C {devices/lab_pin.sym} 820 360 0 1 {name=l34 sig_type=std_logic lab=vss}
T {boost feedback switch} 740 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 360 0 0 {name=Msinkboost L=20 W=25.2 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 330 0 1 {name=l35 sig_type=std_logic lab=boost_sink_drain}
C {devices/lab_pin.sym} 1080 360 0 0 {name=l36 sig_type=std_logic lab=vsinkb}
C {devices/lab_pin.sym} 1120 390 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 360 0 1 {name=l38 sig_type=std_logic lab=vss}
T {30 units of the sink} 1040 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 360 0 0 {name=Msinkboostsw L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l39 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1380 360 0 0 {name=l40 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 1420 390 0 1 {name=l41 sig_type=std_logic lab=boost_sink_drain}
C {devices/lab_pin.sym} 1420 360 0 1 {name=l42 sig_type=std_logic lab=vss}
T {boost sink switch} 1340 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 360 0 0 {name=Mfeed1 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 330 0 1 {name=l43 sig_type=std_logic lab=vfeed}
C {devices/lab_pin.sym} 1680 360 0 0 {name=l44 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1720 390 0 1 {name=l45 sig_type=std_logic lab=feed1}
C {devices/lab_pin.sym} 1720 360 0 1 {name=l46 sig_type=std_logic lab=vss}
T {mf gate filter} 1640 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 620 0 0 {name=Mfeed2 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 590 0 1 {name=l47 sig_type=std_logic lab=feed1}
C {devices/lab_pin.sym} 180 620 0 0 {name=l48 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 220 650 0 1 {name=l49 sig_type=std_logic lab=feed2}
C {devices/lab_pin.sym} 220 620 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 620 0 0 {name=Mfeed3 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 590 0 1 {name=l51 sig_type=std_logic lab=feed2}
C {devices/lab_pin.sym} 480 620 0 0 {name=l52 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 520 650 0 1 {name=l53 sig_type=std_logic lab=feed3}
C {devices/lab_pin.sym} 520 620 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 620 0 0 {name=Mfeed4 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 590 0 1 {name=l55 sig_type=std_logic lab=feed3}
C {devices/lab_pin.sym} 780 620 0 0 {name=l56 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 820 650 0 1 {name=l57 sig_type=std_logic lab=feed_gate}
C {devices/lab_pin.sym} 820 620 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 620 0 0 {name=Cfeed model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 590 0 1 {name=l59 sig_type=std_logic lab=feed_gate}
C {devices/lab_pin.sym} 1100 650 0 1 {name=l60 sig_type=std_logic lab=vss}
T {0.8 pF, holds the switch charge at release near 0.1 mV} 1040 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 620 0 0 {name=Mfeedbypassn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 590 0 1 {name=l61 sig_type=std_logic lab=vfeed}
C {devices/lab_pin.sym} 1380 620 0 0 {name=l62 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1420 650 0 1 {name=l63 sig_type=std_logic lab=feed_gate}
C {devices/lab_pin.sym} 1420 620 0 1 {name=l64 sig_type=std_logic lab=vss}
T {filter bypass in hold} 1340 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 620 0 0 {name=Mfeedbypassp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 590 0 1 {name=l65 sig_type=std_logic lab=vfeed}
C {devices/lab_pin.sym} 1680 620 0 0 {name=l66 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 1720 650 0 1 {name=l67 sig_type=std_logic lab=feed_gate}
C {devices/lab_pin.sym} 1720 620 0 1 {name=l68 sig_type=std_logic lab=vdda}
T {cancels most of the nmos charge at release} 1640 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 880 0 0 {name=Mhold L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 850 0 1 {name=l69 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 180 880 0 0 {name=l70 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 220 910 0 1 {name=l71 sig_type=std_logic lab=rep_pre}
C {devices/lab_pin.sym} 220 880 0 1 {name=l72 sig_type=std_logic lab=vdda}
T {hold switch, about 3 kOhm} 140 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 880 0 0 {name=Mholdinvp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 850 0 1 {name=l73 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 480 880 0 0 {name=l74 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 520 910 0 1 {name=l75 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 520 880 0 1 {name=l76 sig_type=std_logic lab=vdda}
T {hold inverter} 440 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 880 0 0 {name=Mholdinvn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 850 0 1 {name=l77 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 780 880 0 0 {name=l78 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 820 910 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 880 0 1 {name=l80 sig_type=std_logic lab=vss}
