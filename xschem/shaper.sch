v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -800 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -400 -780 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -760 0 0 {name=p3 lab=in}
C {devices/opin.sym} -400 -740 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -400 -720 0 0 {name=p5 lab=s1g}
C {devices/iopin.sym} -400 -700 0 0 {name=p6 lab=s1f}
C {devices/iopin.sym} -400 -680 0 0 {name=p7 lab=s2g}
C {devices/iopin.sym} -400 -660 0 0 {name=p8 lab=s2f}
C {devices/ipin.sym} -400 -640 0 0 {name=p9 lab=vbf}
C {devices/ipin.sym} -400 -620 0 0 {name=p10 lab=vbs}
C {devices/ipin.sym} -400 -600 0 0 {name=p11 lab=hold}
C {devices/ipin.sym} -400 -580 0 0 {name=p12 lab=rep_s1}
C {devices/ipin.sym} -400 -560 0 0 {name=p13 lab=rep_s2}
T {source follower} 0 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=M9 L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l2 sig_type=std_logic lab=vbs}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l3 sig_type=std_logic lab=supply}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l4 sig_type=std_logic lab=vdda}
T {cuts the follower in sleep, because in may sit high there} 70 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -300 0 0 {name=M1 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l5 sig_type=std_logic lab=supply}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l7 sig_type=std_logic lab=follower}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l8 sig_type=std_logic lab=vss}
T {lvt, same density as S1} 70 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M2 L=2 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l9 sig_type=std_logic lab=follower}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l10 sig_type=std_logic lab=vbf}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l12 sig_type=std_logic lab=vss}
T {15 uA} 70 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -200 0 0 {name=R1 W=0.35 L=29 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -230 0 1 {name=l13 sig_type=std_logic lab=follower}
C {devices/lab_pin.sym} 300 -170 0 1 {name=l14 sig_type=std_logic lab=s1g}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l15 sig_type=std_logic lab=vss}
T {30k, sets S1 noise} 350 -220 0 0 0.2 0.2 {}
T {first stage} 600 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=M3 L=2 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l16 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l17 sig_type=std_logic lab=vbs}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l18 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l19 sig_type=std_logic lab=vdda}
T {30 uA} 670 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -100 0 0 {name=M4 L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l20 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l21 sig_type=std_logic lab=s1g}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l23 sig_type=std_logic lab=vss}
T {3 uA/um} 670 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 -300 0 0 {name=R3 W=0.35 L=129 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -330 0 1 {name=l24 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 900 -270 0 1 {name=l25 sig_type=std_logic lab=s1f}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l26 sig_type=std_logic lab=vss}
T {130k, ratio above 3 to make up the follower gain of 0.8} 950 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -100 0 0 {name=C1 W=4.0 L=4.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -130 0 1 {name=l27 sig_type=std_logic lab=s1f}
C {devices/lab_pin.sym} 900 -70 0 1 {name=l28 sig_type=std_logic lab=s1}
T {about 40 fF, R3 C1 near 9.5 ns for 25 ns peaking} 950 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -200 0 0 {name=R2 W=0.35 L=149 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -230 0 1 {name=l29 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1200 -170 0 1 {name=l30 sig_type=std_logic lab=s2g}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l31 sig_type=std_logic lab=vss}
T {150k, light load on S1} 1250 -220 0 0 0.2 0.2 {}
T {second stage} 1500 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=M5 L=2 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -330 0 1 {name=l32 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l33 sig_type=std_logic lab=vbs}
C {devices/lab_pin.sym} 1520 -270 0 1 {name=l34 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=l35 sig_type=std_logic lab=vdda}
T {30 uA} 1570 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -100 0 0 {name=M6 L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -130 0 1 {name=l36 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l37 sig_type=std_logic lab=s2g}
C {devices/lab_pin.sym} 1520 -70 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 -100 0 1 {name=l39 sig_type=std_logic lab=vss}
T {3 uA/um} 1570 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 -300 0 0 {name=R4 W=0.35 L=549 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -330 0 1 {name=l40 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1800 -270 0 1 {name=l41 sig_type=std_logic lab=s2f}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -100 0 0 {name=C2 W=2.0 L=2.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -130 0 1 {name=l43 sig_type=std_logic lab=s2f}
C {devices/lab_pin.sym} 1800 -70 0 1 {name=l44 sig_type=std_logic lab=out}
T {R4 C2 near 9.5 ns with the drain parasitics} 1850 -120 0 0 0.2 0.2 {}
T {hold switches} 0 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l45 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l46 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 20 230 0 1 {name=l47 sig_type=std_logic lab=rep_s1}
C {devices/lab_pin.sym} 20 200 0 1 {name=l48 sig_type=std_logic lab=vss}
T {about 1.5k} 70 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 1 {name=l49 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 280 200 0 0 {name=l50 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 320 230 0 1 {name=l51 sig_type=std_logic lab=rep_s2}
C {devices/lab_pin.sym} 320 200 0 1 {name=l52 sig_type=std_logic lab=vss}
T {wire loads} 600 100 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 200 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 600 170 0 1 {name=l53 sig_type=std_logic lab=follower}
C {devices/lab_pin.sym} 600 230 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/capa.sym} 750 200 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 750 170 0 1 {name=l55 sig_type=std_logic lab=s1g}
C {devices/lab_pin.sym} 750 230 0 1 {name=l56 sig_type=std_logic lab=vss}
C {devices/capa.sym} 900 200 0 0 {name=Cw3 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 900 170 0 1 {name=l57 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 900 230 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1050 200 0 0 {name=Cw4 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1050 170 0 1 {name=l59 sig_type=std_logic lab=s2g}
C {devices/lab_pin.sym} 1050 230 0 1 {name=l60 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 200 0 0 {name=Cw5 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1200 170 0 1 {name=l61 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1200 230 0 1 {name=l62 sig_type=std_logic lab=vss}
