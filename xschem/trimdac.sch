v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -800 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -400 -780 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -760 0 0 {name=p3 lab=itrim}
C {devices/ipin.sym} -400 -740 0 0 {name=p4 lab=t0}
C {devices/ipin.sym} -400 -720 0 0 {name=p5 lab=t1}
C {devices/ipin.sym} -400 -700 0 0 {name=p6 lab=t2}
C {devices/ipin.sym} -400 -680 0 0 {name=p7 lab=t3}
C {devices/ipin.sym} -400 -660 0 0 {name=p8 lab=t4}
C {devices/opin.sym} -400 -640 0 0 {name=p9 lab=trimp}
C {devices/opin.sym} -400 -620 0 0 {name=p10 lab=trimn}
T {reference} 0 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=M1[31:0] L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=itrim}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=itrim}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=vss}
T {32 units, unit is itrim/32} 70 -320 0 0 0.2 0.2 {}
T {bit 0} 400 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=M2 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l5 sig_type=std_logic lab=sink0}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l6 sig_type=std_logic lab=itrim}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {every bit and the reference are repeated single-finger units, because the models give a multi-finger device a few percent more or less current per finger, which broke the binary weights} 770 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 -300 0 0 {name=M3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 -330 0 1 {name=l9 sig_type=std_logic lab=trimp}
C {devices/lab_pin.sym} 530 -300 0 0 {name=l10 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 570 -270 0 1 {name=l11 sig_type=std_logic lab=sink0}
C {devices/lab_pin.sym} 570 -300 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 850 -300 0 0 {name=M4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 870 -330 0 1 {name=l13 sig_type=std_logic lab=trimn}
C {devices/lab_pin.sym} 830 -300 0 0 {name=l14 sig_type=std_logic lab=t0_n}
C {devices/lab_pin.sym} 870 -270 0 1 {name=l15 sig_type=std_logic lab=sink0}
C {devices/lab_pin.sym} 870 -300 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=M5 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 1 {name=l17 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 380 100 0 0 {name=l18 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 420 130 0 1 {name=l19 sig_type=std_logic lab=t0_n}
C {devices/lab_pin.sym} 420 100 0 1 {name=l20 sig_type=std_logic lab=vdda}
T {long to cut leakage in sleep} 470 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M6 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l21 sig_type=std_logic lab=t0_n}
C {devices/lab_pin.sym} 380 300 0 0 {name=l22 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 420 330 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 300 0 1 {name=l24 sig_type=std_logic lab=vss}
T {bit 1} 1000 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -100 0 0 {name=M7[1:0] L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -130 0 1 {name=l25 sig_type=std_logic lab=sink1}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l26 sig_type=std_logic lab=itrim}
C {devices/lab_pin.sym} 1320 -70 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 -100 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1150 -300 0 0 {name=M8 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1170 -330 0 1 {name=l29 sig_type=std_logic lab=trimp}
C {devices/lab_pin.sym} 1130 -300 0 0 {name=l30 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 1170 -270 0 1 {name=l31 sig_type=std_logic lab=sink1}
C {devices/lab_pin.sym} 1170 -300 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1450 -300 0 0 {name=M9 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1470 -330 0 1 {name=l33 sig_type=std_logic lab=trimn}
C {devices/lab_pin.sym} 1430 -300 0 0 {name=l34 sig_type=std_logic lab=t1_n}
C {devices/lab_pin.sym} 1470 -270 0 1 {name=l35 sig_type=std_logic lab=sink1}
C {devices/lab_pin.sym} 1470 -300 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 100 0 0 {name=M10 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l37 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 980 100 0 0 {name=l38 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l39 sig_type=std_logic lab=t1_n}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l40 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=M11 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l41 sig_type=std_logic lab=t1_n}
C {devices/lab_pin.sym} 980 300 0 0 {name=l42 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l44 sig_type=std_logic lab=vss}
T {bit 2} 1600 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -100 0 0 {name=M12[3:0] L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -130 0 1 {name=l45 sig_type=std_logic lab=sink2}
C {devices/lab_pin.sym} 1880 -100 0 0 {name=l46 sig_type=std_logic lab=itrim}
C {devices/lab_pin.sym} 1920 -70 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 -100 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1750 -300 0 0 {name=M13 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 -330 0 1 {name=l49 sig_type=std_logic lab=trimp}
C {devices/lab_pin.sym} 1730 -300 0 0 {name=l50 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1770 -270 0 1 {name=l51 sig_type=std_logic lab=sink2}
C {devices/lab_pin.sym} 1770 -300 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2050 -300 0 0 {name=M14 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2070 -330 0 1 {name=l53 sig_type=std_logic lab=trimn}
C {devices/lab_pin.sym} 2030 -300 0 0 {name=l54 sig_type=std_logic lab=t2_n}
C {devices/lab_pin.sym} 2070 -270 0 1 {name=l55 sig_type=std_logic lab=sink2}
C {devices/lab_pin.sym} 2070 -300 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 100 0 0 {name=M15 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 70 0 1 {name=l57 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l58 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l59 sig_type=std_logic lab=t2_n}
C {devices/lab_pin.sym} 1620 100 0 1 {name=l60 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=M16 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l61 sig_type=std_logic lab=t2_n}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l62 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l64 sig_type=std_logic lab=vss}
T {bit 3} 2200 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -100 0 0 {name=M17[7:0] L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -130 0 1 {name=l65 sig_type=std_logic lab=sink3}
C {devices/lab_pin.sym} 2480 -100 0 0 {name=l66 sig_type=std_logic lab=itrim}
C {devices/lab_pin.sym} 2520 -70 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2520 -100 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2350 -300 0 0 {name=M18 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2370 -330 0 1 {name=l69 sig_type=std_logic lab=trimp}
C {devices/lab_pin.sym} 2330 -300 0 0 {name=l70 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 2370 -270 0 1 {name=l71 sig_type=std_logic lab=sink3}
C {devices/lab_pin.sym} 2370 -300 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2650 -300 0 0 {name=M19 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2670 -330 0 1 {name=l73 sig_type=std_logic lab=trimn}
C {devices/lab_pin.sym} 2630 -300 0 0 {name=l74 sig_type=std_logic lab=t3_n}
C {devices/lab_pin.sym} 2670 -270 0 1 {name=l75 sig_type=std_logic lab=sink3}
C {devices/lab_pin.sym} 2670 -300 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 100 0 0 {name=M20 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 70 0 1 {name=l77 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l78 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 2220 130 0 1 {name=l79 sig_type=std_logic lab=t3_n}
C {devices/lab_pin.sym} 2220 100 0 1 {name=l80 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2200 300 0 0 {name=M21 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 270 0 1 {name=l81 sig_type=std_logic lab=t3_n}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l82 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 2220 330 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 300 0 1 {name=l84 sig_type=std_logic lab=vss}
T {bit 4} 2800 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -100 0 0 {name=M22[15:0] L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 -130 0 1 {name=l85 sig_type=std_logic lab=sink4}
C {devices/lab_pin.sym} 3080 -100 0 0 {name=l86 sig_type=std_logic lab=itrim}
C {devices/lab_pin.sym} 3120 -70 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3120 -100 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2950 -300 0 0 {name=M23 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2970 -330 0 1 {name=l89 sig_type=std_logic lab=trimp}
C {devices/lab_pin.sym} 2930 -300 0 0 {name=l90 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 2970 -270 0 1 {name=l91 sig_type=std_logic lab=sink4}
C {devices/lab_pin.sym} 2970 -300 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3250 -300 0 0 {name=M24 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3270 -330 0 1 {name=l93 sig_type=std_logic lab=trimn}
C {devices/lab_pin.sym} 3230 -300 0 0 {name=l94 sig_type=std_logic lab=t4_n}
C {devices/lab_pin.sym} 3270 -270 0 1 {name=l95 sig_type=std_logic lab=sink4}
C {devices/lab_pin.sym} 3270 -300 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 100 0 0 {name=M25 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 70 0 1 {name=l97 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2780 100 0 0 {name=l98 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 2820 130 0 1 {name=l99 sig_type=std_logic lab=t4_n}
C {devices/lab_pin.sym} 2820 100 0 1 {name=l100 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2800 300 0 0 {name=M26 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 270 0 1 {name=l101 sig_type=std_logic lab=t4_n}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l102 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 2820 330 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 300 0 1 {name=l104 sig_type=std_logic lab=vss}
T {wire loads} 3400 -440 0 0 0.2 0.2 {}
C {devices/capa.sym} 3400 -300 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3400 -330 0 1 {name=l105 sig_type=std_logic lab=trimp}
C {devices/lab_pin.sym} 3400 -270 0 1 {name=l106 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3550 -300 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3550 -330 0 1 {name=l107 sig_type=std_logic lab=trimn}
C {devices/lab_pin.sym} 3550 -270 0 1 {name=l108 sig_type=std_logic lab=vss}
