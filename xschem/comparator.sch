v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -720 0 1 {name=p1 lab=vdda}
C {devices/iopin.sym} 1000 -670 0 1 {name=p2 lab=vddd}
C {devices/iopin.sym} -200 300 0 1 {name=p3 lab=vss}
C {devices/ipin.sym} 0 -300 0 0 {name=p4 lab=dp}
C {devices/ipin.sym} 450 -300 0 0 {name=p5 lab=dn}
C {devices/opin.sym} 3900 -350 0 0 {name=p6 lab=hit}
C {devices/ipin.sym} 150 -150 0 0 {name=p7 lab=vbc}
C {devices/ipin.sym} 3400 100 0 0 {name=p8 lab=bias_en}
C {sky130_fd_pr/nfet3_01v8.sym} 100 -300 0 0 {name=M1 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
T {8 um2 for 3 mV offset} 215 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 550 -300 0 0 {name=M2 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 330 -150 0 0 {name=M3 L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
T {20 uA from vbc} 445 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 120 -480 0 0 {name=R1 W=0.35 L=58 model=res_high_po spiceprefix=X mult=1}
T {60k, drop 0.6 V} 220 -505 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 570 -480 0 0 {name=R2 W=0.35 L=58 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet3_01v8.sym} 780 -480 0 0 {name=M4 L=0.3 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vdda model=pfet_01v8 spiceprefix=X}
T {swing limiters} 895 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 780 -300 0 0 {name=M5 L=0.3 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vdda model=pfet_01v8 spiceprefix=X}
C {devices/capa.sym} 200 200 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="wire load"}
C {devices/capa.sym} 640 200 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="wire load"}
C {sky130_fd_pr/nfet3_01v8.sym} 1400 -300 0 0 {name=M6 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
T {short, light load on stage 1} 1515 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1900 -300 0 0 {name=M7 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1650 -150 0 0 {name=M8 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
T {10 uA from vbc} 1765 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1300 -520 0 0 {name=M9 L=0.3 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vddd model=pfet_01v8 spiceprefix=X}
T {diode loads} 1415 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2000 -520 0 0 {name=M10 L=0.3 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vddd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1500 -520 0 0 {name=M11 L=0.3 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vddd model=pfet_01v8 spiceprefix=X}
T {cross 0.8 of diode, gain
without latch} 1615 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1800 -520 0 0 {name=M12 L=0.3 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vddd model=pfet_01v8 spiceprefix=X}
C {devices/capa.sym} 1520 200 0 0 {name=Cw3 m=1 value=3f footprint=1206 device="wire load"}
C {devices/capa.sym} 2020 200 0 0 {name=Cw4 m=1 value=3f footprint=1206 device="wire load"}
C {sky130_fd_pr/pfet3_01v8.sym} 2550 -500 0 0 {name=M13 L=0.3 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vddd model=pfet_01v8 spiceprefix=X}
T {mirror 1:1} 2665 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2550 -200 0 0 {name=M14 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2800 -500 0 0 {name=M15 L=0.3 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vddd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2800 -200 0 0 {name=M16 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 3000 -200 0 0 {name=M17 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
T {holds hit low with no current
while the tails are off} 2920 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 3250 -500 0 0 {name=M18 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vddd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 3250 -200 0 0 {name=M19 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 3500 -500 0 0 {name=M20 L=0.25 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vddd model=pfet_01v8 spiceprefix=X}
T {drives 50 fF, long for low
leakage} 3615 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3500 -200 0 0 {name=M21 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/capa.sym} 2950 200 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="wire load"}
C {devices/capa.sym} 3200 200 0 0 {name=Cw6 m=1 value=2f footprint=1206 device="wire load"}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 0 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 160 0 0 {name=M25 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
T {0.5 uA, release 3 mV below the
trip} 1115 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 3500 20 0 0 {name=M22 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vdda model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 3500 170 0 0 {name=M23 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
T {first stage} 0 -620 0 0 0.3 0.3 {layer=4}
T {second stage} 1150 -620 0 0 0.3 0.3 {layer=4}
T {output stage} 2440 -620 0 0 0.3 0.3 {layer=4}
T {hysteresis} 850 -100 0 0 0.3 0.3 {layer=4}
T {power-down} 3400 -60 0 0 0.3 0.3 {layer=4}
C {devices/lab_pin.sym} 310 -150 0 0 {name=l1 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 100 -480 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 550 -480 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1630 -150 0 0 {name=l4 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 2980 -200 0 0 {name=l5 sig_type=std_logic lab=sleep}
C {devices/lab_pin.sym} 1020 -50 0 1 {name=l6 sig_type=std_logic lab=first_n}
C {devices/lab_pin.sym} 980 0 0 0 {name=l7 sig_type=std_logic lab=decision}
C {devices/lab_pin.sym} 980 160 0 0 {name=l8 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 3520 -30 0 1 {name=l9 sig_type=std_logic lab=vdda}
C {devices/lab_wire.sym} 950 -350 0 0 {name=l10 sig_type=std_logic lab=first_n}
C {devices/lab_wire.sym} 1050 -300 0 0 {name=l11 sig_type=std_logic lab=first_p}
C {devices/lab_wire.sym} 1920 -570 0 0 {name=l12 sig_type=std_logic lab=fold_p}
C {devices/lab_wire.sym} 2270 -500 0 0 {name=l13 sig_type=std_logic lab=fold_n}
C {devices/lab_wire.sym} 2770 -200 0 0 {name=l14 sig_type=std_logic lab=mirror}
C {devices/lab_wire.sym} 2940 -250 0 0 {name=l15 sig_type=std_logic lab=decision}
C {devices/lab_wire.sym} 3470 -500 0 0 {name=l16 sig_type=std_logic lab=decision_b}
C {devices/lab_pin.sym} 1020 80 0 1 {name=l17 sig_type=std_logic lab=hyst}
C {devices/lab_pin.sym} 3520 90 0 1 {name=l18 sig_type=std_logic lab=sleep}
C {devices/lab_wire.sym} 260 -270 0 0 {name=l19 sig_type=std_logic lab=tail1}
C {devices/lab_wire.sym} 1810 -260 0 0 {name=l20 sig_type=std_logic lab=tail2}
N 3410 20 3410 100 {}
N 3410 100 3400 100 {}
N 3410 170 3410 100 {}
N 3480 20 3410 20 {}
N 3480 170 3410 170 {}
N 2820 -250 2820 -470 {}
N 2820 -230 2820 -250 {}
N 2940 -250 2820 -250 {}
N 2950 -250 2940 -250 {}
N 2950 170 2950 -250 {}
N 3020 -250 2950 -250 {}
N 3020 -230 3020 -250 {}
N 3120 -250 3020 -250 {}
N 3120 -200 3120 -250 {}
N 3190 -500 3190 -200 {}
N 3190 -200 3120 -200 {}
N 3230 -500 3190 -500 {}
N 3230 -200 3190 -200 {}
N 3200 -240 3270 -240 {}
N 3200 170 3200 -240 {}
N 3270 -250 3270 -470 {}
N 3270 -240 3270 -250 {}
N 3270 -230 3270 -240 {}
N 3370 -500 3370 -470 {}
N 3370 -470 3270 -470 {}
N 3370 -250 3270 -250 {}
N 3370 -200 3370 -250 {}
N 3470 -500 3370 -500 {}
N 3480 -500 3470 -500 {}
N 3480 -200 3370 -200 {}
N 530 -300 450 -300 {}
N 80 -300 0 -300 {}
N 120 -450 120 -350 {}
N 120 -350 120 -330 {}
N 200 -360 200 -350 {}
N 200 -350 120 -350 {}
N 200 170 200 -350 {}
N 740 -480 740 -360 {}
N 740 -360 200 -360 {}
N 760 -480 740 -480 {}
N 800 -450 800 -360 {}
N 800 -360 740 -360 {}
N 800 -350 800 -360 {}
N 800 -330 800 -350 {}
N 950 -350 800 -350 {}
N 1020 -50 1020 -30 {}
N 1670 -350 950 -350 {}
N 1670 -300 1670 -350 {}
N 1880 -300 1670 -300 {}
N 570 -450 570 -350 {}
N 570 -350 570 -330 {}
N 640 -350 570 -350 {}
N 640 170 640 -350 {}
N 670 -350 640 -350 {}
N 670 -300 670 -350 {}
N 750 -520 750 -300 {}
N 750 -300 670 -300 {}
N 750 -260 750 -300 {}
N 760 -300 750 -300 {}
N 800 -520 750 -520 {}
N 800 -510 800 -520 {}
N 800 -270 800 -260 {}
N 800 -260 750 -260 {}
N 900 -300 900 -270 {}
N 900 -270 800 -270 {}
N 1050 -300 900 -300 {}
N 1380 -300 1050 -300 {}
N 1470 -520 1470 -480 {}
N 1470 -480 1820 -480 {}
N 1480 -520 1470 -520 {}
N 1820 -490 1920 -490 {}
N 1820 -480 1820 -490 {}
N 1920 -520 1920 -490 {}
N 1920 -490 1920 -480 {}
N 1920 -480 1920 -330 {}
N 1980 -520 1920 -520 {}
N 2020 -490 2020 -480 {}
N 2020 -480 1920 -480 {}
N 2020 170 2020 -480 {}
N 2120 -500 2120 -490 {}
N 2120 -490 2020 -490 {}
N 2270 -500 2120 -500 {}
N 2530 -500 2270 -500 {}
N 1270 -520 1270 -480 {}
N 1270 -480 1320 -480 {}
N 1280 -520 1270 -520 {}
N 1320 -490 1420 -490 {}
N 1320 -480 1320 -490 {}
N 1420 -490 1420 -470 {}
N 1420 -470 1420 -330 {}
N 1520 -490 1520 -470 {}
N 1520 -470 1420 -470 {}
N 1520 170 1520 -470 {}
N 1620 -520 1620 -490 {}
N 1620 -490 1520 -490 {}
N 1770 -570 1770 -520 {}
N 1770 -520 1620 -520 {}
N 1780 -520 1770 -520 {}
N 1920 -570 1770 -570 {}
N 2730 -570 1920 -570 {}
N 2730 -500 2730 -570 {}
N 2780 -500 2730 -500 {}
N 3520 -470 3520 -350 {}
N 3520 -350 3900 -350 {}
N 3520 -230 3520 -350 {}
N 1020 80 1020 30 {}
N 1020 130 1020 80 {}
N 2520 -240 2570 -240 {}
N 2520 -200 2520 -240 {}
N 2530 -200 2520 -200 {}
N 2570 -250 2570 -470 {}
N 2570 -240 2570 -250 {}
N 2570 -230 2570 -240 {}
N 2670 -250 2570 -250 {}
N 2670 -200 2670 -250 {}
N 2770 -200 2670 -200 {}
N 2780 -200 2770 -200 {}
N 3520 90 3520 50 {}
N 3520 140 3520 90 {}
N 260 -270 120 -270 {}
N 350 -270 260 -270 {}
N 350 -260 350 -270 {}
N 350 -180 350 -260 {}
N 570 -270 570 -260 {}
N 570 -260 350 -260 {}
N 1670 -270 1420 -270 {}
N 1670 -260 1670 -270 {}
N 1670 -180 1670 -260 {}
N 1810 -260 1670 -260 {}
N 1920 -270 1920 -260 {}
N 1920 -260 1810 -260 {}
N -200 -720 -190 -720 {}
N -190 -720 120 -720 {}
N 120 -720 570 -720 {}
N 120 -510 120 -720 {}
N 570 -720 3800 -720 {}
N 570 -510 570 -720 {}
N 3520 -30 3520 -10 {}
N 1000 -670 1010 -670 {}
N 1010 -670 1320 -670 {}
N 1320 -670 1520 -670 {}
N 1320 -550 1320 -670 {}
N 1520 -670 1820 -670 {}
N 1520 -550 1520 -670 {}
N 1820 -670 2020 -670 {}
N 1820 -550 1820 -670 {}
N 2020 -670 2570 -670 {}
N 2020 -550 2020 -670 {}
N 2570 -670 2820 -670 {}
N 2570 -530 2570 -670 {}
N 2820 -670 3270 -670 {}
N 2820 -530 2820 -670 {}
N 3270 -670 3520 -670 {}
N 3270 -530 3270 -670 {}
N 3520 -670 3800 -670 {}
N 3520 -530 3520 -670 {}
N -200 300 -190 300 {}
N -190 300 200 300 {}
N 200 230 200 300 {}
N 200 300 350 300 {}
N 350 -120 350 300 {}
N 350 300 640 300 {}
N 640 230 640 300 {}
N 640 300 1020 300 {}
N 1020 190 1020 300 {}
N 1020 300 1520 300 {}
N 1520 230 1520 300 {}
N 1520 300 1670 300 {}
N 1670 -120 1670 300 {}
N 1670 300 2020 300 {}
N 2020 230 2020 300 {}
N 2020 300 2950 300 {}
N 2570 -170 2570 -160 {}
N 2570 -160 2820 -160 {}
N 2820 -170 2820 -160 {}
N 2820 -160 2820 -130 {}
N 2820 -130 3020 -130 {}
N 2950 230 2950 300 {}
N 2950 300 3200 300 {}
N 3020 -170 3220 -170 {}
N 3020 -130 3020 -170 {}
N 3200 230 3200 300 {}
N 3200 300 3520 300 {}
N 3220 -170 3220 -160 {}
N 3220 -160 3270 -160 {}
N 3270 -170 3270 -160 {}
N 3270 -160 3530 -160 {}
N 3520 -170 3530 -170 {}
N 3520 200 3520 300 {}
N 3520 300 3800 300 {}
N 3530 -170 3530 -160 {}
N 3530 -160 3530 200 {}
N 3530 200 3520 200 {}
