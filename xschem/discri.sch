v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -800 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -400 -780 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -760 0 0 {name=p3 lab=in}
C {devices/ipin.sym} -400 -740 0 0 {name=p4 lab=quiet}
C {devices/opin.sym} -400 -720 0 0 {name=p5 lab=dp}
C {devices/opin.sym} -400 -700 0 0 {name=p6 lab=dn}
C {devices/ipin.sym} -400 -680 0 0 {name=p7 lab=vcm}
C {devices/ipin.sym} -400 -660 0 0 {name=p8 lab=vbt}
C {devices/ipin.sym} -400 -640 0 0 {name=p9 lab=ith}
C {devices/iopin.sym} -400 -620 0 0 {name=p10 lab=trimp}
C {devices/iopin.sym} -400 -600 0 0 {name=p11 lab=trimn}
C {devices/ipin.sym} -400 -580 0 0 {name=p12 lab=hold}
T {coupling} 0 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -500 0 0 {name=C1 W=22.2 L=22.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -530 0 1 {name=l1 sig_type=std_logic lab=signal}
C {devices/lab_pin.sym} 0 -470 0 1 {name=l2 sig_type=std_logic lab=in}
T {1 pF, bottom plate on the driven side} 50 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -500 0 0 {name=C2 W=22.2 L=22.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -530 0 1 {name=l3 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 300 -470 0 1 {name=l4 sig_type=std_logic lab=quiet}
T {same as C1, so that both gates see equal injection} 350 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -250 0 0 {name=R1 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -280 0 1 {name=l5 sig_type=std_logic lab=signal}
C {devices/lab_pin.sym} 0 -220 0 1 {name=l6 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l7 sig_type=std_logic lab=vss}
T {1 MOhm, tau_ac 1 us} 50 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -250 0 0 {name=R2 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -280 0 1 {name=l8 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 300 -220 0 1 {name=l9 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l10 sig_type=std_logic lab=vss}
T {pair and loads} 700 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 -500 0 0 {name=R3 W=0.69 L=41 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -530 0 1 {name=l11 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 700 -470 0 1 {name=l12 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 680 -500 0 0 {name=l13 sig_type=std_logic lab=vss}
T {19k, absolute, so that it tracks Cf over the passives corners} 750 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -500 0 0 {name=R4 W=0.69 L=41 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -530 0 1 {name=l14 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1000 -470 0 1 {name=l15 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 980 -500 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -250 0 0 {name=M1 L=1.6 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -280 0 1 {name=l17 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 680 -250 0 0 {name=l18 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 720 -220 0 1 {name=l19 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 720 -250 0 1 {name=l20 sig_type=std_logic lab=vss}
T {lvt for tail headroom, W/L 5 keeps 2 fC within 4% of linear} 770 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -250 0 0 {name=M2 L=1.6 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -280 0 1 {name=l21 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 980 -250 0 0 {name=l22 sig_type=std_logic lab=signal}
C {devices/lab_pin.sym} 1020 -220 0 1 {name=l23 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1020 -250 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 850 50 0 0 {name=M3 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 870 20 0 1 {name=l31 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 830 50 0 0 {name=l32 sig_type=std_logic lab=vbt}
C {devices/lab_pin.sym} 870 80 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 870 50 0 1 {name=l34 sig_type=std_logic lab=vss}
T {20 uA} 920 30 0 0 0.2 0.2 {}
T {threshold} 1400 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -500 0 0 {name=M4 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -530 0 1 {name=l35 sig_type=std_logic lab=ith}
C {devices/lab_pin.sym} 1380 -500 0 0 {name=l36 sig_type=std_logic lab=ith}
C {devices/lab_pin.sym} 1420 -470 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -500 0 1 {name=l38 sig_type=std_logic lab=vss}
T {long for mirror matching} 1470 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -500 0 0 {name=M5 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -530 0 1 {name=l39 sig_type=std_logic lab=threshold}
C {devices/lab_pin.sym} 1680 -500 0 0 {name=l40 sig_type=std_logic lab=ith}
C {devices/lab_pin.sym} 1720 -470 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 -500 0 1 {name=l42 sig_type=std_logic lab=vss}
T {1:1} 1770 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -500 0 0 {name=M14 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -530 0 1 {name=l43 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1980 -500 0 0 {name=l44 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2020 -470 0 1 {name=l45 sig_type=std_logic lab=threshold}
C {devices/lab_pin.sym} 2020 -500 0 1 {name=l46 sig_type=std_logic lab=vss}
T {cuts ith in sleep, when vcm is low} 2070 -520 0 0 0.2 0.2 {}
T {trim cascodes} 1400 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -250 0 0 {name=M6 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -280 0 1 {name=l47 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1380 -250 0 0 {name=l48 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1420 -220 0 1 {name=l49 sig_type=std_logic lab=trimp}
C {devices/lab_pin.sym} 1420 -250 0 1 {name=l50 sig_type=std_logic lab=vss}
T {holds the dac outputs low, off in sleep} 1470 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -250 0 0 {name=M7 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 -280 0 1 {name=l51 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1680 -250 0 0 {name=l52 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1720 -220 0 1 {name=l53 sig_type=std_logic lab=trimn}
C {devices/lab_pin.sym} 1720 -250 0 1 {name=l54 sig_type=std_logic lab=vss}
T {hold switches} 0 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=M8 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 1 {name=l55 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -20 150 0 0 {name=l56 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 20 180 0 1 {name=l57 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 20 150 0 1 {name=l58 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 350 0 0 {name=M9 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 320 0 1 {name=l59 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} -20 350 0 0 {name=l60 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 20 380 0 1 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 350 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 150 0 0 {name=M10 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 120 0 1 {name=l63 sig_type=std_logic lab=signal}
C {devices/lab_pin.sym} 280 150 0 0 {name=l64 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 320 180 0 1 {name=l65 sig_type=std_logic lab=hold_level}
C {devices/lab_pin.sym} 320 150 0 1 {name=l66 sig_type=std_logic lab=vss}
T {lvt pair, conducts near mid-rail at 1.7 V and -40 C} 370 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 350 0 0 {name=M11 L=0.35 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 320 0 1 {name=l67 sig_type=std_logic lab=signal}
C {devices/lab_pin.sym} 280 350 0 0 {name=l68 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 320 380 0 1 {name=l69 sig_type=std_logic lab=hold_level}
C {devices/lab_pin.sym} 320 350 0 1 {name=l70 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 150 0 0 {name=M12 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 120 0 1 {name=l71 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 580 150 0 0 {name=l72 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 620 180 0 1 {name=l73 sig_type=std_logic lab=hold_level}
C {devices/lab_pin.sym} 620 150 0 1 {name=l74 sig_type=std_logic lab=vss}
T {same on both gates} 670 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 350 0 0 {name=M13 L=0.35 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 320 0 1 {name=l75 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 580 350 0 0 {name=l76 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 620 380 0 1 {name=l77 sig_type=std_logic lab=hold_level}
C {devices/lab_pin.sym} 620 350 0 1 {name=l78 sig_type=std_logic lab=vdda}
T {equalizer, opens about 25 ns after the hold switches} 900 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 150 0 0 {name=R7 W=0.35 L=500.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 120 0 1 {name=l79 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 900 180 0 1 {name=l80 sig_type=std_logic lab=delayed}
C {devices/lab_pin.sym} 880 150 0 0 {name=l81 sig_type=std_logic lab=vss}
T {with C3, about 25 ns} 950 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 150 0 0 {name=C3 W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 120 0 1 {name=l82 sig_type=std_logic lab=delayed}
C {devices/lab_pin.sym} 1100 180 0 1 {name=l83 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 150 0 0 {name=M22 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 120 0 1 {name=l84 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1280 150 0 0 {name=l85 sig_type=std_logic lab=delayed}
C {devices/lab_pin.sym} 1320 180 0 1 {name=l86 sig_type=std_logic lab=equalize}
C {devices/lab_pin.sym} 1320 150 0 1 {name=l87 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1300 350 0 0 {name=M23 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 320 0 1 {name=l88 sig_type=std_logic lab=equalize}
C {devices/lab_pin.sym} 1280 350 0 0 {name=l89 sig_type=std_logic lab=delayed}
C {devices/lab_pin.sym} 1320 380 0 1 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 350 0 1 {name=l91 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 150 0 0 {name=M24 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 120 0 1 {name=l92 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1580 150 0 0 {name=l93 sig_type=std_logic lab=equalize}
C {devices/lab_pin.sym} 1620 180 0 1 {name=l94 sig_type=std_logic lab=equalize_n}
C {devices/lab_pin.sym} 1620 150 0 1 {name=l95 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1600 350 0 0 {name=M25 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 320 0 1 {name=l96 sig_type=std_logic lab=equalize_n}
C {devices/lab_pin.sym} 1580 350 0 0 {name=l97 sig_type=std_logic lab=equalize}
C {devices/lab_pin.sym} 1620 380 0 1 {name=l98 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 350 0 1 {name=l99 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 150 0 0 {name=M26 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 120 0 1 {name=l100 sig_type=std_logic lab=signal}
C {devices/lab_pin.sym} 1880 150 0 0 {name=l101 sig_type=std_logic lab=equalize}
C {devices/lab_pin.sym} 1920 180 0 1 {name=l102 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 1920 150 0 1 {name=l103 sig_type=std_logic lab=vss}
T {shares whatever the hold switches left unequal, small so that its own injection is small} 1970 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 350 0 0 {name=M27 L=0.35 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 320 0 1 {name=l104 sig_type=std_logic lab=signal}
C {devices/lab_pin.sym} 1880 350 0 0 {name=l105 sig_type=std_logic lab=equalize_n}
C {devices/lab_pin.sym} 1920 380 0 1 {name=l106 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 1920 350 0 1 {name=l107 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 150 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 120 0 1 {name=l108 sig_type=std_logic lab=hold_level}
C {devices/lab_pin.sym} 2180 150 0 0 {name=l109 sig_type=std_logic lab=equalize_n}
C {devices/lab_pin.sym} 2220 180 0 1 {name=l110 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2220 150 0 1 {name=l111 sig_type=std_logic lab=vss}
T {parks the hold level on vcm in run, so the open switches see no voltage} 2270 130 0 0 0.2 0.2 {}
T {hold level buffer} 0 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 700 0 0 {name=M16 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 670 0 1 {name=l112 sig_type=std_logic lab=buffer_mirror}
C {devices/lab_pin.sym} 80 700 0 0 {name=l113 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 120 730 0 1 {name=l114 sig_type=std_logic lab=buffer_tail}
C {devices/lab_pin.sym} 120 700 0 1 {name=l115 sig_type=std_logic lab=vss}
T {follower of vcm that sinks and sources, on only in hold} 170 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 700 0 0 {name=M17 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 1 {name=l116 sig_type=std_logic lab=hold_level}
C {devices/lab_pin.sym} 380 700 0 0 {name=l117 sig_type=std_logic lab=hold_level}
C {devices/lab_pin.sym} 420 730 0 1 {name=l118 sig_type=std_logic lab=buffer_tail}
C {devices/lab_pin.sym} 420 700 0 1 {name=l119 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 550 0 0 {name=M18 L=2.0 W=3.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 520 0 1 {name=l120 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 80 550 0 0 {name=l121 sig_type=std_logic lab=buffer_mirror}
C {devices/lab_pin.sym} 120 580 0 1 {name=l122 sig_type=std_logic lab=buffer_mirror}
C {devices/lab_pin.sym} 120 550 0 1 {name=l123 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 550 0 0 {name=M19 L=2.0 W=3.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 520 0 1 {name=l124 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 380 550 0 0 {name=l125 sig_type=std_logic lab=buffer_mirror}
C {devices/lab_pin.sym} 420 580 0 1 {name=l126 sig_type=std_logic lab=hold_level}
C {devices/lab_pin.sym} 420 550 0 1 {name=l127 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 250 850 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 820 0 1 {name=l128 sig_type=std_logic lab=buffer_tail}
C {devices/lab_pin.sym} 230 850 0 0 {name=l129 sig_type=std_logic lab=equalize}
C {devices/lab_pin.sym} 270 880 0 1 {name=l130 sig_type=std_logic lab=buffer_foot}
C {devices/lab_pin.sym} 270 850 0 1 {name=l131 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 250 1000 0 0 {name=M21 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 970 0 1 {name=l132 sig_type=std_logic lab=buffer_foot}
C {devices/lab_pin.sym} 230 1000 0 0 {name=l133 sig_type=std_logic lab=vbt}
C {devices/lab_pin.sym} 270 1030 0 1 {name=l134 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 270 1000 0 1 {name=l135 sig_type=std_logic lab=vss}
T {8 uA} 320 980 0 0 0.2 0.2 {}
T {wire loads} 1000 540 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 650 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1000 620 0 1 {name=l136 sig_type=std_logic lab=signal}
C {devices/lab_pin.sym} 1000 680 0 1 {name=l137 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1150 650 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1150 620 0 1 {name=l138 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 1150 680 0 1 {name=l139 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1300 650 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1300 620 0 1 {name=l140 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1300 680 0 1 {name=l141 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1450 650 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1450 620 0 1 {name=l142 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1450 680 0 1 {name=l143 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1600 650 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1600 620 0 1 {name=l144 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1600 680 0 1 {name=l145 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1750 650 0 0 {name=Cw6 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1750 620 0 1 {name=l146 sig_type=std_logic lab=hold_level}
C {devices/lab_pin.sym} 1750 680 0 1 {name=l147 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1900 650 0 0 {name=Cw7 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1900 620 0 1 {name=l148 sig_type=std_logic lab=threshold}
C {devices/lab_pin.sym} 1900 680 0 1 {name=l149 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2050 650 0 0 {name=Cw8 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2050 620 0 1 {name=l150 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 2050 680 0 1 {name=l151 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2200 650 0 0 {name=Cw9 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2200 620 0 1 {name=l152 sig_type=std_logic lab=equalize}
C {devices/lab_pin.sym} 2200 680 0 1 {name=l153 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2350 650 0 0 {name=Cw10 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2350 620 0 1 {name=l154 sig_type=std_logic lab=equalize_n}
C {devices/lab_pin.sym} 2350 680 0 1 {name=l155 sig_type=std_logic lab=vss}
