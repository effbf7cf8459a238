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
C {sky130_fd_pr/res_high_po.sym} 700 -500 0 0 {name=R3 W=1.41 L=105 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -530 0 1 {name=l11 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 700 -470 0 1 {name=l12 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 680 -500 0 0 {name=l13 sig_type=std_logic lab=vss}
T {24.5k, gain 4.4} 750 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -500 0 0 {name=R4 W=1.41 L=105 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -530 0 1 {name=l14 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1000 -470 0 1 {name=l15 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 980 -500 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -250 0 0 {name=M1 L=0.8 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -280 0 1 {name=l17 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 680 -250 0 0 {name=l18 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 720 -220 0 1 {name=l19 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 720 -250 0 1 {name=l20 sig_type=std_logic lab=vss}
T {lvt for tail headroom, area for 1.4 mV offset} 770 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -250 0 0 {name=M2 L=0.8 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -280 0 1 {name=l21 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 980 -250 0 0 {name=l22 sig_type=std_logic lab=signal}
C {devices/lab_pin.sym} 1020 -220 0 1 {name=l23 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1020 -250 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 850 -50 0 0 {name=M3 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 870 -80 0 1 {name=l25 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 830 -50 0 0 {name=l26 sig_type=std_logic lab=vbt}
C {devices/lab_pin.sym} 870 -20 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 870 -50 0 1 {name=l28 sig_type=std_logic lab=vss}
T {20 uA} 920 -70 0 0 0.2 0.2 {}
T {threshold} 1400 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -500 0 0 {name=M4 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -530 0 1 {name=l29 sig_type=std_logic lab=ith}
C {devices/lab_pin.sym} 1380 -500 0 0 {name=l30 sig_type=std_logic lab=ith}
C {devices/lab_pin.sym} 1420 -470 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -500 0 1 {name=l32 sig_type=std_logic lab=vss}
T {long for mirror matching} 1470 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -500 0 0 {name=M5 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -530 0 1 {name=l33 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1680 -500 0 0 {name=l34 sig_type=std_logic lab=ith}
C {devices/lab_pin.sym} 1720 -470 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 -500 0 1 {name=l36 sig_type=std_logic lab=vss}
T {trim cascodes} 1400 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -250 0 0 {name=M6 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -280 0 1 {name=l37 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1380 -250 0 0 {name=l38 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1420 -220 0 1 {name=l39 sig_type=std_logic lab=trimp}
C {devices/lab_pin.sym} 1420 -250 0 1 {name=l40 sig_type=std_logic lab=vss}
T {holds the dac outputs near 0.45 V} 1470 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -250 0 0 {name=M7 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 -280 0 1 {name=l41 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1680 -250 0 0 {name=l42 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1720 -220 0 1 {name=l43 sig_type=std_logic lab=trimn}
C {devices/lab_pin.sym} 1720 -250 0 1 {name=l44 sig_type=std_logic lab=vss}
T {hold switches, about 0.5 kOhm so that an S2 step at release 2 cannot reach the pair} 0 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=M8 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 1 {name=l45 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -20 150 0 0 {name=l46 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 20 180 0 1 {name=l47 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 20 150 0 1 {name=l48 sig_type=std_logic lab=vdda}
T {long to cut leakage in sleep} 70 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 350 0 0 {name=M9 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 320 0 1 {name=l49 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} -20 350 0 0 {name=l50 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 20 380 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 350 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=M10 L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 120 0 1 {name=l53 sig_type=std_logic lab=signal}
C {devices/lab_pin.sym} 280 150 0 0 {name=l54 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 320 180 0 1 {name=l55 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 320 150 0 1 {name=l56 sig_type=std_logic lab=vss}
T {same on both gates} 370 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 350 0 0 {name=M11 L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 320 0 1 {name=l57 sig_type=std_logic lab=signal}
C {devices/lab_pin.sym} 280 350 0 0 {name=l58 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 320 380 0 1 {name=l59 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 320 350 0 1 {name=l60 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=M12 L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 120 0 1 {name=l61 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 580 150 0 0 {name=l62 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 620 180 0 1 {name=l63 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 620 150 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 350 0 0 {name=M13 L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 320 0 1 {name=l65 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 580 350 0 0 {name=l66 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 620 380 0 1 {name=l67 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 620 350 0 1 {name=l68 sig_type=std_logic lab=vdda}
T {wire loads} 1000 40 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 150 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1000 120 0 1 {name=l69 sig_type=std_logic lab=signal}
C {devices/lab_pin.sym} 1000 180 0 1 {name=l70 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1150 150 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1150 120 0 1 {name=l71 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 1150 180 0 1 {name=l72 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1300 150 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1300 120 0 1 {name=l73 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1300 180 0 1 {name=l74 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1450 150 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1450 120 0 1 {name=l75 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1450 180 0 1 {name=l76 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1600 150 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1600 120 0 1 {name=l77 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1600 180 0 1 {name=l78 sig_type=std_logic lab=vss}
