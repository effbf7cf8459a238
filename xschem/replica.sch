v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -250 -500 0 1 {name=p1 lab=vdda}
C {devices/iopin.sym} -250 420 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -100 80 0 0 {name=p3 lab=bias_en}
C {devices/ipin.sym} -100 -200 0 0 {name=p4 lab=hold_shp}
C {devices/ipin.sym} -100 200 0 0 {name=p5 lab=vbp}
C {devices/ipin.sym} -100 240 0 0 {name=p6 lab=vcasn}
C {devices/ipin.sym} -100 280 0 0 {name=p7 lab=vsink}
C {devices/ipin.sym} -100 320 0 0 {name=p8 lab=vfeed}
C {devices/ipin.sym} 900 120 0 0 {name=p9 lab=vbf}
C {devices/ipin.sym} -100 360 0 0 {name=p10 lab=vbs}
C {devices/opin.sym} 3200 -60 0 0 {name=p11 lab=rep_pre}
C {devices/opin.sym} 3200 -20 0 0 {name=p12 lab=rep_s1}
C {devices/opin.sym} 3200 20 0 0 {name=p13 lab=rep_s2}
C {sky130_fd_pr/pfet3_01v8.sym} 100 -300 0 0 {name=Mnandp1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vdda model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 380 -300 0 0 {name=Mnandp2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vdda model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 240 -80 0 0 {name=Mnandn1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 240 80 0 0 {name=Mnandn2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 120 0 0 {name=Mlocalsink L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 -80 0 0 {name=Mlocalon L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1000 -300 0 0 {name=Mlocal L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vdda model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1250 -300 0 0 {name=Mlocaloff L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vdda model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 650 -300 0 0 {name=Minvp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vdda model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 650 -80 0 0 {name=Minvn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1650 -300 0 0 {name=Mpre L=2 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vdda model=pfet_01v8 spiceprefix=X}
T {rep_pre, 20 times the current
of the vfeed stack} 1765 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1650 -150 0 0 {name=Mpreon L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vdda model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1650 50 0 0 {name=Mpretop L=0.5 W=40 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8_lvt spiceprefix=X}
T {follower density, in the 2 um
units of the vfeed stack} 1765 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1650 200 0 0 {name=Mprebottom L=0.5 W=20 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8_lvt spiceprefix=X}
T {s1 density} 1765 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2150 -300 0 0 {name=Ms1 L=2 W=24 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vdda model=pfet_01v8 spiceprefix=X}
T {rep_s1, 30 uA} 2265 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2150 -150 0 0 {name=Ms1on L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vdda model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2150 50 0 0 {name=Ms1diode L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8_lvt spiceprefix=X}
T {as s1} 2265 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2650 -300 0 0 {name=Ms2 L=2 W=24 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vdda model=pfet_01v8 spiceprefix=X}
T {rep_s2, 30 uA} 2765 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2650 -150 0 0 {name=Ms2on L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vdda model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2650 50 0 0 {name=Ms2diode L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8_lvt spiceprefix=X}
T {as s2} 2765 25 0 0 0.2 0.2 {}
C {devices/capa.sym} 2950 250 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="wire load"}
C {devices/capa.sym} 3050 250 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="wire load"}
C {devices/capa.sym} 3150 250 0 0 {name=Cw3 m=1 value=5f footprint=1206 device="wire load"}
T {enable} 0 -460 0 0 0.3 0.3 {layer=4}
T {local gate line, 10 uA} 1030 -460 0 0 0.3 0.3 {layer=4}
T {wire loads} 2960 120 0 0 0.2 0.2 {}
T {not used here} -200 170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1630 -150 0 0 {name=l1 sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} 2130 -150 0 0 {name=l2 sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} 2630 -150 0 0 {name=l3 sig_type=std_logic lab=enable_b}
C {devices/lab_wire.sym} 820 -110 0 0 {name=l4 sig_type=std_logic lab=enable}
C {devices/lab_wire.sym} 250 -260 0 0 {name=l5 sig_type=std_logic lab=enable_b}
C {devices/lab_wire.sym} 2450 -300 0 0 {name=l6 sig_type=std_logic lab=local_gate}
N 210 -300 210 80 {}
N 210 80 -100 80 {}
N 220 80 210 80 {}
N 360 -300 210 -300 {}
N 670 -270 670 -110 {}
N 670 -110 820 -110 {}
N 820 -110 970 -110 {}
N 970 -130 970 -110 {}
N 970 -110 970 -80 {}
N 970 -80 980 -80 {}
N 1120 -300 1120 -130 {}
N 1120 -130 970 -130 {}
N 1230 -300 1120 -300 {}
N 120 -260 120 -270 {}
N 250 -260 120 -260 {}
N 260 -260 250 -260 {}
N 260 -110 260 -260 {}
N 400 -270 400 -260 {}
N 400 -260 260 -260 {}
N 500 -300 500 -270 {}
N 500 -270 400 -270 {}
N 620 -300 500 -300 {}
N 620 -80 620 -300 {}
N 630 -300 620 -300 {}
N 630 -80 620 -80 {}
N -90 -300 -90 -200 {}
N -90 -200 -100 -200 {}
N 70 -300 -90 -300 {}
N 70 -80 70 -300 {}
N 80 -300 70 -300 {}
N 220 -80 70 -80 {}
N 1020 -50 1020 90 {}
N 970 -300 970 -260 {}
N 970 -260 1020 -260 {}
N 980 -300 970 -300 {}
N 1020 -270 1020 -260 {}
N 1020 -260 1020 -110 {}
N 1270 -270 1270 -260 {}
N 1270 -260 1020 -260 {}
N 1370 -300 1370 -270 {}
N 1370 -270 1270 -270 {}
N 1620 -300 1370 -300 {}
N 1620 -260 1620 -300 {}
N 1630 -300 1620 -300 {}
N 1770 -300 1770 -260 {}
N 1770 -260 1620 -260 {}
N 2120 -300 1770 -300 {}
N 2120 -260 2120 -300 {}
N 2130 -300 2120 -300 {}
N 2270 -300 2270 -260 {}
N 2270 -260 2120 -260 {}
N 2450 -300 2270 -300 {}
N 2630 -300 2450 -300 {}
N 260 50 260 -50 {}
N 1620 160 1670 160 {}
N 1620 200 1620 160 {}
N 1630 200 1620 200 {}
N 1670 160 1670 80 {}
N 1670 170 1670 160 {}
N 1670 -180 1670 -270 {}
N 1620 10 1670 10 {}
N 1620 50 1620 10 {}
N 1630 50 1620 50 {}
N 1670 -120 1670 -10 {}
N 1670 -10 2950 -10 {}
N 1670 10 1670 -10 {}
N 1670 20 1670 10 {}
N 2950 -60 3200 -60 {}
N 2950 -10 2950 -60 {}
N 2950 220 2950 -10 {}
N 2120 10 2170 10 {}
N 2120 50 2120 10 {}
N 2130 50 2120 50 {}
N 2170 -120 2170 0 {}
N 2170 0 3050 0 {}
N 2170 10 2170 0 {}
N 2170 20 2170 10 {}
N 3050 -20 3200 -20 {}
N 3050 0 3050 -20 {}
N 3050 220 3050 0 {}
N 2620 10 2670 10 {}
N 2620 50 2620 10 {}
N 2630 50 2620 50 {}
N 2670 -120 2670 10 {}
N 2670 10 2670 20 {}
N 2670 20 3150 20 {}
N 3150 20 3200 20 {}
N 3150 220 3150 20 {}
N 2170 -180 2170 -270 {}
N 2670 -180 2670 -270 {}
N 980 120 900 120 {}
N -250 -500 -240 -500 {}
N -240 -500 120 -500 {}
N 120 -500 400 -500 {}
N 120 -330 120 -500 {}
N 400 -500 670 -500 {}
N 400 -330 400 -500 {}
N 670 -500 1020 -500 {}
N 670 -330 670 -500 {}
N 1020 -500 1270 -500 {}
N 1020 -330 1020 -500 {}
N 1270 -500 1670 -500 {}
N 1270 -330 1270 -500 {}
N 1670 -500 2170 -500 {}
N 1670 -330 1670 -500 {}
N 2170 -500 2670 -500 {}
N 2170 -330 2170 -500 {}
N 2670 -500 3100 -500 {}
N 2670 -330 2670 -500 {}
N -250 420 -240 420 {}
N -240 420 260 420 {}
N 260 110 260 420 {}
N 260 420 670 420 {}
N 670 -50 670 420 {}
N 670 420 1020 420 {}
N 1020 150 1020 420 {}
N 1020 420 1670 420 {}
N 1670 230 1670 420 {}
N 1670 420 2170 420 {}
N 2170 80 2170 420 {}
N 2170 420 2670 420 {}
N 2670 80 2670 420 {}
N 2670 420 2950 420 {}
N 2950 280 2950 420 {}
N 2950 420 3050 420 {}
N 3050 280 3050 290 {}
N 3050 290 3050 420 {}
N 3050 420 3100 420 {}
N 3150 280 3150 290 {}
N 3150 290 3050 290 {}
