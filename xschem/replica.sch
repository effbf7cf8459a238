v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -200 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -360 0 0 {name=p3 lab=bias_en}
C {devices/ipin.sym} -200 -340 0 0 {name=p4 lab=hold_shp}
C {devices/ipin.sym} -200 -320 0 0 {name=p5 lab=vbp}
C {devices/ipin.sym} -200 -300 0 0 {name=p6 lab=vcasn}
C {devices/ipin.sym} -200 -280 0 0 {name=p7 lab=vsink}
C {devices/ipin.sym} -200 -260 0 0 {name=p8 lab=vfeed}
C {devices/ipin.sym} -200 -240 0 0 {name=p9 lab=vbf}
C {devices/ipin.sym} -200 -220 0 0 {name=p10 lab=vbs}
C {devices/opin.sym} -200 -200 0 0 {name=p11 lab=rep_pre}
C {devices/opin.sym} -200 -180 0 0 {name=p12 lab=rep_s1}
C {devices/opin.sym} -200 -160 0 0 {name=p13 lab=rep_s2}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=Mnandp1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 sig_type=std_logic lab=hold_shp}
C {devices/lab_pin.sym} 220 130 0 1 {name=l3 sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} 220 100 0 1 {name=l4 sig_type=std_logic lab=vdda}
T {enable} 140 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 100 0 0 {name=Mnandp2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 1 {name=l5 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 480 100 0 0 {name=l6 sig_type=std_logic lab=bias_en}
C {devices/lab_pin.sym} 520 130 0 1 {name=l7 sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} 520 100 0 1 {name=l8 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=Mnandn1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 1 {name=l9 sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} 780 100 0 0 {name=l10 sig_type=std_logic lab=hold_shp}
C {devices/lab_pin.sym} 820 130 0 1 {name=l11 sig_type=std_logic lab=nand_middle}
C {devices/lab_pin.sym} 820 100 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=Mnandn2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 70 0 1 {name=l13 sig_type=std_logic lab=nand_middle}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l14 sig_type=std_logic lab=bias_en}
C {devices/lab_pin.sym} 1120 130 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 100 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=Mlocalsink L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 70 0 1 {name=l17 sig_type=std_logic lab=local_drain}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l18 sig_type=std_logic lab=vbf}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 100 0 1 {name=l20 sig_type=std_logic lab=vss}
T {local gate line, 10 uA} 1340 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=Mlocalon L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 70 0 1 {name=l21 sig_type=std_logic lab=local_gate}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l22 sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 1720 130 0 1 {name=l23 sig_type=std_logic lab=local_drain}
C {devices/lab_pin.sym} 1720 100 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 360 0 0 {name=Mlocal L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 330 0 1 {name=l25 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 180 360 0 0 {name=l26 sig_type=std_logic lab=local_gate}
C {devices/lab_pin.sym} 220 390 0 1 {name=l27 sig_type=std_logic lab=local_gate}
C {devices/lab_pin.sym} 220 360 0 1 {name=l28 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 500 360 0 0 {name=Mlocaloff L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 330 0 1 {name=l29 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 480 360 0 0 {name=l30 sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 520 390 0 1 {name=l31 sig_type=std_logic lab=local_gate}
C {devices/lab_pin.sym} 520 360 0 1 {name=l32 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 800 360 0 0 {name=Minvp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 330 0 1 {name=l33 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 780 360 0 0 {name=l34 sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} 820 390 0 1 {name=l35 sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 820 360 0 1 {name=l36 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1100 360 0 0 {name=Minvn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 330 0 1 {name=l37 sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 1080 360 0 0 {name=l38 sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} 1120 390 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 360 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 360 0 0 {name=Mpre L=2 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l41 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1380 360 0 0 {name=l42 sig_type=std_logic lab=local_gate}
C {devices/lab_pin.sym} 1420 390 0 1 {name=l43 sig_type=std_logic lab=pre_source}
C {devices/lab_pin.sym} 1420 360 0 1 {name=l44 sig_type=std_logic lab=vdda}
T {rep_pre, 20 times the current of the vfeed stack} 1340 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 360 0 0 {name=Mpreon L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 330 0 1 {name=l45 sig_type=std_logic lab=pre_source}
C {devices/lab_pin.sym} 1680 360 0 0 {name=l46 sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} 1720 390 0 1 {name=l47 sig_type=std_logic lab=rep_pre}
C {devices/lab_pin.sym} 1720 360 0 1 {name=l48 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 620 0 0 {name=Mpretop L=0.5 W=40 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 590 0 1 {name=l49 sig_type=std_logic lab=rep_pre}
C {devices/lab_pin.sym} 180 620 0 0 {name=l50 sig_type=std_logic lab=rep_pre}
C {devices/lab_pin.sym} 220 650 0 1 {name=l51 sig_type=std_logic lab=pre_middle}
C {devices/lab_pin.sym} 220 620 0 1 {name=l52 sig_type=std_logic lab=vss}
T {follower density, in the 2 um units of the vfeed stack} 140 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 620 0 0 {name=Mprebottom L=0.5 W=20 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 590 0 1 {name=l53 sig_type=std_logic lab=pre_middle}
C {devices/lab_pin.sym} 480 620 0 0 {name=l54 sig_type=std_logic lab=pre_middle}
C {devices/lab_pin.sym} 520 650 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 620 0 1 {name=l56 sig_type=std_logic lab=vss}
T {s1 density} 440 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 620 0 0 {name=Ms1 L=2 W=24 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 590 0 1 {name=l57 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 780 620 0 0 {name=l58 sig_type=std_logic lab=local_gate}
C {devices/lab_pin.sym} 820 650 0 1 {name=l59 sig_type=std_logic lab=s1_source}
C {devices/lab_pin.sym} 820 620 0 1 {name=l60 sig_type=std_logic lab=vdda}
T {rep_s1, 30 uA} 740 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 620 0 0 {name=Ms1on L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 590 0 1 {name=l61 sig_type=std_logic lab=s1_source}
C {devices/lab_pin.sym} 1080 620 0 0 {name=l62 sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} 1120 650 0 1 {name=l63 sig_type=std_logic lab=rep_s1}
C {devices/lab_pin.sym} 1120 620 0 1 {name=l64 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 620 0 0 {name=Ms1diode L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 590 0 1 {name=l65 sig_type=std_logic lab=rep_s1}
C {devices/lab_pin.sym} 1380 620 0 0 {name=l66 sig_type=std_logic lab=rep_s1}
C {devices/lab_pin.sym} 1420 650 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 620 0 1 {name=l68 sig_type=std_logic lab=vss}
T {as s1} 1340 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 620 0 0 {name=Ms2 L=2 W=24 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 590 0 1 {name=l69 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1680 620 0 0 {name=l70 sig_type=std_logic lab=local_gate}
C {devices/lab_pin.sym} 1720 650 0 1 {name=l71 sig_type=std_logic lab=s2_source}
C {devices/lab_pin.sym} 1720 620 0 1 {name=l72 sig_type=std_logic lab=vdda}
T {rep_s2, 30 uA} 1640 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 880 0 0 {name=Ms2on L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 850 0 1 {name=l73 sig_type=std_logic lab=s2_source}
C {devices/lab_pin.sym} 180 880 0 0 {name=l74 sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} 220 910 0 1 {name=l75 sig_type=std_logic lab=rep_s2}
C {devices/lab_pin.sym} 220 880 0 1 {name=l76 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 880 0 0 {name=Ms2diode L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 850 0 1 {name=l77 sig_type=std_logic lab=rep_s2}
C {devices/lab_pin.sym} 480 880 0 0 {name=l78 sig_type=std_logic lab=rep_s2}
C {devices/lab_pin.sym} 520 910 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 880 0 1 {name=l80 sig_type=std_logic lab=vss}
T {as s2} 440 930 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 880 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 800 850 0 1 {name=l81 sig_type=std_logic lab=rep_pre}
C {devices/lab_pin.sym} 800 910 0 1 {name=l82 sig_type=std_logic lab=vss}
T {wire} 740 930 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 880 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1100 850 0 1 {name=l83 sig_type=std_logic lab=rep_s1}
C {devices/lab_pin.sym} 1100 910 0 1 {name=l84 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1400 880 0 0 {name=Cw3 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1400 850 0 1 {name=l85 sig_type=std_logic lab=rep_s2}
C {devices/lab_pin.sym} 1400 910 0 1 {name=l86 sig_type=std_logic lab=vss}
