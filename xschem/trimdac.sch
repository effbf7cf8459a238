v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -500 -560 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -500 -520 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -500 -480 0 0 {name=p3 lab=itrim}
C {devices/ipin.sym} -500 -440 0 0 {name=p4 lab=vbt}
C {devices/ipin.sym} -500 -400 0 0 {name=p5 lab=unit[0:30]}
C {devices/ipin.sym} -500 -360 0 0 {name=p6 lab=unit_b[0:30]}
C {devices/opin.sym} -500 -320 0 0 {name=p7 lab=trimp}
C {devices/opin.sym} -500 -280 0 0 {name=p8 lab=trimn}
T {unit stacks} 0 -700 0 0 0.3 0.3 {layer=4}
T {instance index = slot along the array; unit k uses slots k, 61 - k, 62 + k and 123 - k,
so that each unit's centroid is the array's centre} 0 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 100 -500 0 0 {name=MU[0:30] L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -530 0 1 {name=l1 sig_type=std_logic lab=drain[0:30]}
C {devices/lab_pin.sym} 80 -500 0 0 {name=l2 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 120 -470 0 1 {name=l3 sig_type=std_logic lab=mid1[0:30]}
T {W 1, L 20, four in series:
strong inversion at 55 nA, about 0.5% a unit} 160 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 100 -350 0 0 {name=MU[31:61] L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -380 0 1 {name=l4 sig_type=std_logic lab=mid1[30:0]}
C {devices/lab_pin.sym} 80 -350 0 0 {name=l5 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 120 -320 0 1 {name=l6 sig_type=std_logic lab=mid2[30:0]}
C {sky130_fd_pr/nfet3_01v8.sym} 100 -200 0 0 {name=MU[62:92] L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l7 sig_type=std_logic lab=mid2[0:30]}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l8 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l9 sig_type=std_logic lab=mid3[0:30]}
C {sky130_fd_pr/nfet3_01v8.sym} 100 -50 0 0 {name=MU[93:123] L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -80 0 1 {name=l10 sig_type=std_logic lab=mid3[30:0]}
C {devices/lab_pin.sym} 80 -50 0 0 {name=l11 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 120 -20 0 1 {name=l12 sig_type=std_logic lab=vss}
T {steering} 700 -700 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet3_01v8.sym} 800 -500 0 0 {name=MP[0:30] L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -530 0 1 {name=l13 sig_type=std_logic lab=trimp}
C {devices/lab_pin.sym} 780 -500 0 0 {name=l14 sig_type=std_logic lab=unit[0:30]}
C {devices/lab_pin.sym} 820 -470 0 1 {name=l15 sig_type=std_logic lab=drain[0:30]}
T {unit k on trimp when selected} 860 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 800 -300 0 0 {name=MN[0:30] L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l16 sig_type=std_logic lab=trimn}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l17 sig_type=std_logic lab=unit_b[0:30]}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l18 sig_type=std_logic lab=drain[0:30]}
T {reference and gate line driver} 1400 -700 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet3_01v8.sym} 1500 -500 0 0 {name=MR[0:7] L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -530 0 1 {name=l19 sig_type=std_logic lab=itrim}
C {devices/lab_pin.sym} 1480 -500 0 0 {name=l20 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1520 -470 0 1 {name=l21 sig_type=std_logic lab=rmid1[0:7]}
T {8 unit stacks: itrim / 8 a unit} 1560 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1500 -350 0 0 {name=MR[8:15] L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -380 0 1 {name=l22 sig_type=std_logic lab=rmid1[0:7]}
C {devices/lab_pin.sym} 1480 -350 0 0 {name=l23 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1520 -320 0 1 {name=l24 sig_type=std_logic lab=rmid2[0:7]}
C {sky130_fd_pr/nfet3_01v8.sym} 1500 -200 0 0 {name=MR[16:23] L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -230 0 1 {name=l25 sig_type=std_logic lab=rmid2[0:7]}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l26 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1520 -170 0 1 {name=l27 sig_type=std_logic lab=rmid3[0:7]}
C {sky130_fd_pr/nfet3_01v8.sym} 1500 -50 0 0 {name=MR[24:31] L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -80 0 1 {name=l28 sig_type=std_logic lab=rmid3[0:7]}
C {devices/lab_pin.sym} 1480 -50 0 0 {name=l29 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1520 -20 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 2100 -500 0 0 {name=MF L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 -530 0 1 {name=l31 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2080 -500 0 0 {name=l32 sig_type=std_logic lab=itrim}
C {devices/lab_pin.sym} 2120 -470 0 1 {name=l33 sig_type=std_logic lab=gate}
T {follower: drives the 30 pF of unit gates,
so that the kick of wake-up leaves the line at once;
lvt to keep ref below vdda at ss} 2160 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2100 -300 0 0 {name=MS L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -330 0 1 {name=l34 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 2080 -300 0 0 {name=l35 sig_type=std_logic lab=vbt}
C {devices/lab_pin.sym} 2120 -270 0 1 {name=l36 sig_type=std_logic lab=vss}
T {follower load, a share of the discri tail; off in sleep} 2160 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 -250 0 0 {name=Rz W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 -280 0 1 {name=l37 sig_type=std_logic lab=itrim}
C {devices/lab_pin.sym} 2400 -220 0 1 {name=l38 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 2380 -250 0 0 {name=l39 sig_type=std_logic lab=vss}
T {with Cc, a zero that holds the loop gain flat
at gm_ref Rz, about 2, past the follower's pole} 2460 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -100 0 0 {name=Cc W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -130 0 1 {name=l40 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 2400 -70 0 1 {name=l41 sig_type=std_logic lab=vss}
T {integrates the reference's error at low frequency} 2460 -110 0 0 0.2 0.2 {}
T {fixed offset} 2700 -700 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet3_01v8.sym} 2800 -500 0 0 {name=MO0 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -530 0 1 {name=l42 sig_type=std_logic lab=trimn}
C {devices/lab_pin.sym} 2780 -500 0 0 {name=l43 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 2820 -470 0 1 {name=l44 sig_type=std_logic lab=off[1]}
T {20 unit devices in series: a fifth of a unit on trimn} 2860 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2800 -350 0 0 {name=MO[1:18] L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -380 0 1 {name=l45 sig_type=std_logic lab=off[1:18]}
C {devices/lab_pin.sym} 2780 -350 0 0 {name=l46 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 2820 -320 0 1 {name=l47 sig_type=std_logic lab=off[2:19]}
C {sky130_fd_pr/nfet3_01v8.sym} 2800 -200 0 0 {name=MO19 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -230 0 1 {name=l48 sig_type=std_logic lab=off[19]}
C {devices/lab_pin.sym} 2780 -200 0 0 {name=l49 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 2820 -170 0 1 {name=l50 sig_type=std_logic lab=vss}
T {wire loads} 3400 -700 0 0 0.3 0.3 {layer=4}
C {devices/capa.sym} 3500 -500 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3500 -530 0 1 {name=l51 sig_type=std_logic lab=trimp}
C {devices/lab_pin.sym} 3500 -470 0 1 {name=l52 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3650 -500 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3650 -530 0 1 {name=l53 sig_type=std_logic lab=trimn}
C {devices/lab_pin.sym} 3650 -470 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3800 -500 0 0 {name=Cw3 m=1 value=40f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3800 -530 0 1 {name=l55 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 3800 -470 0 1 {name=l56 sig_type=std_logic lab=vss}
