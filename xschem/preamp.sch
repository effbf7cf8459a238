v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -450 0 1 {name=p1 lab=vdda}
C {devices/iopin.sym} -200 800 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -150 120 0 0 {name=p3 lab=in}
C {devices/iopin.sym} 3750 160 0 0 {name=p4 lab=fb}
C {devices/opin.sym} 3750 -170 0 0 {name=p5 lab=out}
C {devices/ipin.sym} 700 260 0 0 {name=p6 lab=vfeed}
C {devices/ipin.sym} 2100 -60 0 0 {name=p7 lab=vfeedb}
C {devices/ipin.sym} 400 -280 0 0 {name=p8 lab=vbp}
C {devices/ipin.sym} -150 -280 0 0 {name=p9 lab=vbl}
C {devices/ipin.sym} 400 -60 0 0 {name=p10 lab=vcasn}
C {devices/ipin.sym} 2400 300 0 0 {name=p11 lab=vsink}
C {devices/ipin.sym} 2800 450 0 0 {name=p12 lab=vsinkb}
C {devices/ipin.sym} 2050 230 0 0 {name=p13 lab=boost}
C {devices/ipin.sym} 3150 390 0 0 {name=p14 lab=hold}
C {devices/iopin.sym} 3750 0 0 0 {name=p15 lab=rep_pre}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 500 120 0 0 {name=Min L=0.35 W=300 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8_lvt spiceprefix=X}
T {input, lvt for its low flicker
noise, gm near 5 mS at 210 uA} 615 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 500 -60 0 0 {name=Mcas L=0.5 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8_lvt spiceprefix=X}
T {cascode} 615 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 500 -280 0 0 {name=Mload L=1.5 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vdda model=pfet_01v8 spiceprefix=X}
T {load, 70 uA, low vdsat for
headroom at ss_cold} 615 -305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 0 -280 0 0 {name=Mbleed L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vdda model=pfet_01v8_lvt spiceprefix=X}
T {bleed, 140 uA of the input
current at a large vdsat, so
the load stays small and quiet} 115 -305 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -60 2 0 {name=Cf model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {cf 100 fF} 2000 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1550 -60 0 0 {name=Mf L=1 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=out model=pfet_01v8 spiceprefix=X}
T {feedback, one unit, 0.56 uA
plus leakage, gm/Id near 13
so that its conductance moves
little with the pulse; body on
out in its own well for vfeed
headroom, and W/L 1.5 to make up
the lost body transconductance} 1665 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2500 300 0 0 {name=Msink L=20 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
T {sink, one unit, long for low
gm, wide enough to stay
saturated at 0.56 uA} 2615 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2200 -60 0 0 {name=Mfboost L=1 W=45 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=out model=pfet_01v8 spiceprefix=X}
T {30 units of mf} 2315 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2200 80 2 1 {name=Mfboostsw L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
T {boost feedback switch} 2315 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2900 450 0 0 {name=Msinkboost L=20 W=45 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
T {30 units of the sink} 3015 425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2900 300 0 0 {name=Msinkboostsw L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
T {boost sink switch} 3015 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1400 300 0 0 {name=Mfeed1 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
T {mf gate filter} 1515 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1400 400 0 0 {name=Mfeed2 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1400 500 0 0 {name=Mfeed3 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1400 600 0 0 {name=Mfeed4 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 700 0 0 {name=Cfeed model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
T {0.8 pF, holds the switch
charge at release near 0.1 mV} 1700 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 850 640 0 0 {name=Mfeedbypassn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
T {filter bypass in hold} 965 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1150 640 0 0 {name=Mfeedbypassp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vdda model=pfet_01v8 spiceprefix=X}
T {cancels most of the nmos
charge at release} 1080 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 3450 -60 0 0 {name=Mhold L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vdda model=pfet_01v8 spiceprefix=X}
T {hold switch, about 3 kOhm} 3565 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 3250 320 0 0 {name=Mholdinvp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vdda model=pfet_01v8 spiceprefix=X}
T {hold inverter} 3365 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3250 470 0 0 {name=Mholdinvn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
T {input and cascode} 340 -420 0 0 0.3 0.3 {layer=4}
T {feedback} 1450 -420 0 0 0.3 0.3 {layer=4}
T {boost} 2100 -420 0 0 0.3 0.3 {layer=4}
T {sinks} 2450 200 0 0 0.3 0.3 {layer=4}
T {hold switch} 3280 -420 0 0 0.3 0.3 {layer=4}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l1 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l2 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l3 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l4 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 830 640 0 0 {name=l5 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1130 640 0 0 {name=l6 sig_type=std_logic lab=hold_b}
C {devices/lab_wire.sym} 220 -20 0 0 {name=l7 sig_type=std_logic lab=cascode_source}
C {devices/lab_wire.sym} 1040 680 0 0 {name=l8 sig_type=std_logic lab=feed_gate}
C {devices/lab_pin.sym} 2220 10 0 1 {name=l9 sig_type=std_logic lab=boost_drain}
C {devices/lab_pin.sym} 2920 370 0 1 {name=l10 sig_type=std_logic lab=boost_sink_drain}
C {devices/lab_wire.sym} 3410 350 0 0 {name=l11 sig_type=std_logic lab=hold_b}
N 2060 80 2060 230 {}
N 2060 230 2050 230 {}
N 2180 80 2060 80 {}
N 2770 230 2060 230 {}
N 2770 300 2770 230 {}
N 2880 300 2770 300 {}
N 2220 10 2220 -30 {}
N 2220 50 2220 10 {}
N 2920 330 2920 370 {}
N 2920 370 2920 420 {}
N 20 -250 20 -20 {}
N 20 -20 220 -20 {}
N 220 -20 520 -20 {}
N 520 -30 520 -20 {}
N 520 -20 520 90 {}
N 1570 -30 1570 -20 {}
N 1570 -20 1900 -20 {}
N 1900 -30 1900 -20 {}
N 1900 -20 1900 120 {}
N 1900 120 2220 120 {}
N 2220 110 2220 120 {}
N 2220 120 2220 250 {}
N 2220 250 2520 250 {}
N 2520 250 2920 250 {}
N 2520 270 2520 250 {}
N 2920 160 3750 160 {}
N 2920 250 2920 160 {}
N 2920 270 2920 250 {}
N 1420 370 1420 330 {}
N 1420 470 1420 430 {}
N 1420 570 1420 530 {}
N 870 670 870 680 {}
N 870 680 1040 680 {}
N 1040 680 1170 680 {}
N 1170 670 1420 670 {}
N 1170 680 1170 670 {}
N 1420 630 1520 630 {}
N 1420 670 1420 630 {}
N 1520 -60 1530 -60 {}
N 1520 630 1520 -60 {}
N 1600 630 1520 630 {}
N 1600 670 1600 630 {}
N 3160 320 3160 390 {}
N 3160 390 3150 390 {}
N 3160 470 3160 390 {}
N 3230 320 3160 320 {}
N 3230 470 3160 470 {}
N 3270 350 3410 350 {}
N 3270 440 3270 350 {}
N 3410 350 3420 350 {}
N 3420 -60 3430 -60 {}
N 3420 350 3420 -60 {}
N 480 120 -150 120 {}
N 520 -250 520 -100 {}
N 520 -100 1570 -100 {}
N 520 -90 520 -100 {}
N 1570 -100 1900 -100 {}
N 1570 -90 1570 -100 {}
N 1900 -100 2220 -100 {}
N 1900 -90 1900 -100 {}
N 2220 -110 3470 -110 {}
N 2220 -100 2220 -110 {}
N 2220 -90 2220 -100 {}
N 3470 -170 3750 -170 {}
N 3470 -110 3470 -170 {}
N 3470 -90 3470 -110 {}
N 3470 -30 3470 0 {}
N 3470 0 3750 0 {}
N -20 -280 -150 -280 {}
N 480 -280 400 -280 {}
N 480 -60 400 -60 {}
N -200 -450 -190 -450 {}
N -190 -450 20 -450 {}
N 20 -450 520 -450 {}
N 20 -310 20 -450 {}
N 520 -450 3270 -450 {}
N 520 -310 520 -450 {}
N 3270 -450 3650 -450 {}
N 3270 290 3270 -450 {}
N 870 260 700 260 {}
N 870 590 870 260 {}
N 870 610 870 590 {}
N 1170 590 870 590 {}
N 1170 610 1170 590 {}
N 1420 260 870 260 {}
N 1420 270 1420 260 {}
N 2180 -60 2100 -60 {}
N 2480 300 2400 300 {}
N 2880 450 2800 450 {}
N -200 800 -190 800 {}
N -190 800 520 800 {}
N 520 150 520 800 {}
N 520 800 1600 800 {}
N 1600 730 1600 800 {}
N 1600 800 2520 800 {}
N 2520 330 2520 800 {}
N 2520 800 2920 800 {}
N 2920 480 2920 800 {}
N 2920 800 3270 800 {}
N 3270 500 3270 800 {}
N 3270 800 3650 800 {}
