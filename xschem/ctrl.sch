v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -440 0 1 {name=p1 lab=vdda}
C {devices/iopin.sym} -260 -390 0 1 {name=p2 lab=vddd}
C {devices/iopin.sym} -220 1200 0 1 {name=p3 lab=vss}
C {devices/ipin.sym} -20 -30 0 0 {name=p4 lab=bias_en_d}
C {devices/ipin.sym} 1230 -30 0 0 {name=p5 lab=boost_d}
C {devices/ipin.sym} 2480 -30 0 0 {name=p6 lab=hold_pre_d}
C {devices/ipin.sym} 3730 -30 0 0 {name=p7 lab=hold_shp_d}
C {devices/ipin.sym} 4980 -30 0 0 {name=p8 lab=hold_cpl_d}
C {devices/opin.sym} 1050 -30 0 0 {name=p14 lab=bias_en}
C {devices/opin.sym} 2300 -30 0 0 {name=p15 lab=boost}
C {devices/opin.sym} 3550 -30 0 0 {name=p16 lab=hold_pre}
C {devices/opin.sym} 4800 -30 0 0 {name=p17 lab=hold_shp}
C {devices/opin.sym} 6050 -30 0 0 {name=p18 lab=hold_cpl}
C {devices/opin.sym} 6950 -20 0 0 {name=p24 lab=start}
C {devices/opin.sym} 6950 880 0 0 {name=p25 lab=compare}
C {sky130_fd_pr/pfet3_01v8.sym} 100 -150 0 0 {name=M1 L=0.3 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vddd model=pfet_01v8 spiceprefix=X}
T {input complement on vddd} 40 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 100 80 0 0 {name=M2 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 350 150 0 0 {name=M3 L=0.3 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
T {pull-downs win at vddd 1.7,
vdda 1.9} 310 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 600 150 0 0 {name=M4 L=0.3 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 350 -150 0 0 {name=M5 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vdda model=pfet_01v8 spiceprefix=X}
T {weak cross pair} 330 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 600 -150 0 0 {name=M6 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vdda model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 900 -150 0 0 {name=M7 L=0.3 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vdda model=pfet_01v8 spiceprefix=X}
T {1 ns edges into 100 fF, L 0.3
for leakage} 840 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 900 80 0 0 {name=M8 L=0.3 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/capa.sym} 440 20 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="wire load"}
C {devices/capa.sym} 690 20 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="wire load"}
C {sky130_fd_pr/pfet3_01v8.sym} 1350 -150 0 0 {name=M11 L=0.3 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vddd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1350 80 0 0 {name=M12 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1600 150 0 0 {name=M13 L=0.3 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1850 150 0 0 {name=M14 L=0.3 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1600 -150 0 0 {name=M15 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vdda model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1850 -150 0 0 {name=M16 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vdda model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2150 -150 0 0 {name=M17 L=0.3 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vdda model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2150 80 0 0 {name=M18 L=0.3 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/capa.sym} 1690 20 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="wire load"}
C {devices/capa.sym} 1940 20 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="wire load"}
C {sky130_fd_pr/pfet3_01v8.sym} 2600 -150 0 0 {name=M21 L=0.3 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vddd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2600 80 0 0 {name=M22 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2850 150 0 0 {name=M23 L=0.3 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 3100 150 0 0 {name=M24 L=0.3 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2850 -150 0 0 {name=M25 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vdda model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 3100 -150 0 0 {name=M26 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vdda model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 3400 -150 0 0 {name=M27 L=0.3 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vdda model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 3400 80 0 0 {name=M28 L=0.3 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/capa.sym} 2940 20 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="wire load"}
C {devices/capa.sym} 3190 20 0 0 {name=Cw6 m=1 value=2f footprint=1206 device="wire load"}
C {sky130_fd_pr/pfet3_01v8.sym} 3850 -150 0 0 {name=M31 L=0.3 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vddd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 3850 80 0 0 {name=M32 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 4100 150 0 0 {name=M33 L=0.3 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 4350 150 0 0 {name=M34 L=0.3 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 4100 -150 0 0 {name=M35 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vdda model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 4350 -150 0 0 {name=M36 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vdda model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 4650 -150 0 0 {name=M37 L=0.3 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vdda model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 4650 80 0 0 {name=M38 L=0.3 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/capa.sym} 4190 20 0 0 {name=Cw7 m=1 value=2f footprint=1206 device="wire load"}
C {devices/capa.sym} 4440 20 0 0 {name=Cw8 m=1 value=2f footprint=1206 device="wire load"}
C {sky130_fd_pr/pfet3_01v8.sym} 5100 -150 0 0 {name=M41 L=0.3 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vddd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 5100 80 0 0 {name=M42 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 5350 150 0 0 {name=M43 L=0.3 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 5600 150 0 0 {name=M44 L=0.3 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 5350 -150 0 0 {name=M45 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vdda model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 5600 -150 0 0 {name=M46 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vdda model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 5900 -150 0 0 {name=M47 L=0.3 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vdda model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 5900 80 0 0 {name=M48 L=0.3 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/capa.sym} 5440 20 0 0 {name=Cw9 m=1 value=2f footprint=1206 device="wire load"}
C {devices/capa.sym} 5690 20 0 0 {name=Cw10 m=1 value=2f footprint=1206 device="wire load"}
C {sky130_fd_pr/pfet3_01v8.sym} 6450 -230 0 0 {name=M101 L=0.3 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vdda model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 6450 -80 0 0 {name=M102 L=0.3 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vdda model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 6450 120 0 0 {name=M103 L=0.3 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 6700 120 0 0 {name=M104 L=0.3 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/capa.sym} 6850 160 0 0 {name=Cw21 m=1 value=5f footprint=1206 device="wire load"}
C {sky130_fd_pr/pfet3_01v8.sym} 6450 670 0 0 {name=M111 L=0.3 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vdda model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 6450 820 0 0 {name=M112 L=0.3 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vdda model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 6450 1020 0 0 {name=M113 L=0.3 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 6700 1020 0 0 {name=M114 L=0.3 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/capa.sym} 6850 1060 0 0 {name=Cw22 m=1 value=5f footprint=1206 device="wire load"}
T {bias_en shifter} -40 -330 0 0 0.3 0.3 {layer=4}
T {boost shifter} 1230 -330 0 0 0.3 0.3 {layer=4}
T {hold_pre shifter} 2450 -330 0 0 0.3 0.3 {layer=4}
T {hold_shp shifter} 3700 -330 0 0 0.3 0.3 {layer=4}
T {hold_cpl shifter} 4950 -330 0 0 0.3 0.3 {layer=4}
T {start: bias start phase, hold_pre without boost} 6480 -330 0 0 0.3 0.3 {layer=4}
T {glitch-free because boost is released after hold_pre} 6480 -300 0 0 0.2 0.2 {}
T {compare: the comparator output is released with the coupling, so that it stays low through the wake-up} 6480 570 0 0 0.3 0.3 {layer=4}
C {devices/lab_pin.sym} 6430 -230 0 0 {name=l1 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 6430 -80 0 0 {name=l2 sig_type=std_logic lab=hold_pre_x}
C {devices/lab_pin.sym} 6430 120 0 0 {name=l3 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 6680 120 0 0 {name=l4 sig_type=std_logic lab=hold_pre_x}
C {devices/lab_pin.sym} 6430 670 0 0 {name=l5 sig_type=std_logic lab=bias_en_x}
C {devices/lab_pin.sym} 6430 820 0 0 {name=l6 sig_type=std_logic lab=hold_cpl_xb}
C {devices/lab_pin.sym} 6430 1020 0 0 {name=l7 sig_type=std_logic lab=bias_en_x}
C {devices/lab_pin.sym} 6680 1020 0 0 {name=l8 sig_type=std_logic lab=hold_cpl_xb}
C {devices/lab_wire.sym} 3210 -200 0 0 {name=l9 sig_type=std_logic lab=hold_pre_x}
C {devices/lab_wire.sym} 860 -150 0 0 {name=l10 sig_type=std_logic lab=bias_en_x}
C {devices/lab_wire.sym} 5500 -110 0 0 {name=l11 sig_type=std_logic lab=hold_cpl_xb}
C {devices/lab_pin.sym} 6470 -160 0 1 {name=l12 sig_type=std_logic lab=start_p}
C {devices/lab_pin.sym} 6470 740 0 1 {name=l13 sig_type=std_logic lab=compare_p}
N 920 -120 920 -30 {}
N 920 -30 1050 -30 {}
N 920 50 920 -30 {}
N -10 -150 -10 -30 {}
N -10 -30 -20 -30 {}
N -10 80 -10 -30 {}
N 70 80 -10 80 {}
N 70 150 70 80 {}
N 80 -150 -10 -150 {}
N 80 80 70 80 {}
N 330 150 70 150 {}
N 120 -20 120 -120 {}
N 120 50 120 -20 {}
N 510 -20 120 -20 {}
N 510 150 510 -20 {}
N 580 150 510 150 {}
N 370 -120 370 -30 {}
N 370 -30 370 120 {}
N 440 -30 370 -30 {}
N 440 -10 440 -30 {}
N 470 -150 470 -120 {}
N 470 -120 370 -120 {}
N 570 -200 570 -150 {}
N 570 -150 470 -150 {}
N 580 -150 570 -150 {}
N 720 -200 570 -200 {}
N 720 -150 720 -200 {}
N 860 -150 720 -150 {}
N 870 -150 860 -150 {}
N 870 80 870 -150 {}
N 880 -150 870 -150 {}
N 880 80 870 80 {}
N 320 -150 320 -110 {}
N 320 -110 620 -110 {}
N 330 -150 320 -150 {}
N 620 -120 620 -110 {}
N 620 -110 620 -20 {}
N 620 -20 620 120 {}
N 690 -20 620 -20 {}
N 690 -10 690 -20 {}
N 2170 -120 2170 -30 {}
N 2170 -30 2300 -30 {}
N 2170 50 2170 -30 {}
N 1240 -150 1240 -30 {}
N 1240 -30 1230 -30 {}
N 1240 80 1240 -30 {}
N 1320 80 1240 80 {}
N 1320 150 1320 80 {}
N 1330 -150 1240 -150 {}
N 1330 80 1320 80 {}
N 1580 150 1320 150 {}
N 1370 -20 1370 -120 {}
N 1370 50 1370 -20 {}
N 1760 -20 1370 -20 {}
N 1760 150 1760 -20 {}
N 1830 150 1760 150 {}
N 1620 -120 1620 -30 {}
N 1620 -30 1620 120 {}
N 1690 -30 1620 -30 {}
N 1690 -10 1690 -30 {}
N 1720 -150 1720 -120 {}
N 1720 -120 1620 -120 {}
N 1820 -200 1820 -150 {}
N 1820 -150 1720 -150 {}
N 1830 -150 1820 -150 {}
N 1970 -200 1820 -200 {}
N 1970 -150 1970 -200 {}
N 2120 -150 1970 -150 {}
N 2120 80 2120 -150 {}
N 2130 -150 2120 -150 {}
N 2130 80 2120 80 {}
N 1570 -150 1570 -110 {}
N 1570 -110 1870 -110 {}
N 1580 -150 1570 -150 {}
N 1870 -120 1870 -110 {}
N 1870 -110 1870 -20 {}
N 1870 -20 1870 120 {}
N 1940 -20 1870 -20 {}
N 1940 -10 1940 -20 {}
N 6470 850 6470 970 {}
N 6470 970 6720 970 {}
N 6470 990 6470 970 {}
N 6720 970 6720 990 {}
N 6720 990 6850 990 {}
N 6850 880 6950 880 {}
N 6850 990 6850 880 {}
N 6850 1030 6850 990 {}
N 6470 740 6470 700 {}
N 6470 790 6470 740 {}
N 5920 -120 5920 -30 {}
N 5920 -30 6050 -30 {}
N 5920 50 5920 -30 {}
N 4990 -150 4990 -30 {}
N 4990 -30 4980 -30 {}
N 4990 80 4990 -30 {}
N 5070 80 4990 80 {}
N 5070 150 5070 80 {}
N 5080 -150 4990 -150 {}
N 5080 80 5070 80 {}
N 5330 150 5070 150 {}
N 5120 -20 5120 -120 {}
N 5120 50 5120 -20 {}
N 5510 -20 5120 -20 {}
N 5510 150 5510 -20 {}
N 5580 150 5510 150 {}
N 5370 -120 5370 -30 {}
N 5370 -30 5370 120 {}
N 5440 -30 5370 -30 {}
N 5440 -10 5440 -30 {}
N 5470 -150 5470 -120 {}
N 5470 -120 5370 -120 {}
N 5570 -200 5570 -150 {}
N 5570 -150 5470 -150 {}
N 5580 -150 5570 -150 {}
N 5720 -200 5570 -200 {}
N 5720 -150 5720 -200 {}
N 5870 -150 5720 -150 {}
N 5870 80 5870 -150 {}
N 5880 -150 5870 -150 {}
N 5880 80 5870 80 {}
N 5320 -150 5320 -110 {}
N 5320 -110 5500 -110 {}
N 5330 -150 5320 -150 {}
N 5500 -110 5620 -110 {}
N 5620 -120 5620 -110 {}
N 5620 -110 5620 -20 {}
N 5620 -20 5620 120 {}
N 5690 -20 5620 -20 {}
N 5690 -10 5690 -20 {}
N 3420 -120 3420 -30 {}
N 3420 -30 3550 -30 {}
N 3420 50 3420 -30 {}
N 2490 -150 2490 -30 {}
N 2490 -30 2480 -30 {}
N 2490 80 2490 -30 {}
N 2570 80 2490 80 {}
N 2570 150 2570 80 {}
N 2580 -150 2490 -150 {}
N 2580 80 2570 80 {}
N 2830 150 2570 150 {}
N 2620 -20 2620 -120 {}
N 2620 50 2620 -20 {}
N 3010 -20 2620 -20 {}
N 3010 150 3010 -20 {}
N 3080 150 3010 150 {}
N 2870 -120 2870 -30 {}
N 2870 -30 2870 120 {}
N 2940 -30 2870 -30 {}
N 2940 -10 2940 -30 {}
N 2970 -150 2970 -120 {}
N 2970 -120 2870 -120 {}
N 3070 -200 3070 -150 {}
N 3070 -150 2970 -150 {}
N 3080 -150 3070 -150 {}
N 3210 -200 3070 -200 {}
N 3220 -200 3210 -200 {}
N 3220 -150 3220 -200 {}
N 3370 -150 3220 -150 {}
N 3370 80 3370 -150 {}
N 3380 -150 3370 -150 {}
N 3380 80 3370 80 {}
N 2820 -150 2820 -110 {}
N 2820 -110 3120 -110 {}
N 2830 -150 2820 -150 {}
N 3120 -120 3120 -110 {}
N 3120 -110 3120 -20 {}
N 3120 -20 3120 120 {}
N 3190 -20 3120 -20 {}
N 3190 -10 3190 -20 {}
N 4670 -120 4670 -30 {}
N 4670 -30 4800 -30 {}
N 4670 50 4670 -30 {}
N 3740 -150 3740 -30 {}
N 3740 -30 3730 -30 {}
N 3740 80 3740 -30 {}
N 3820 80 3740 80 {}
N 3820 150 3820 80 {}
N 3830 -150 3740 -150 {}
N 3830 80 3820 80 {}
N 4080 150 3820 150 {}
N 3870 -20 3870 -120 {}
N 3870 50 3870 -20 {}
N 4260 -20 3870 -20 {}
N 4260 150 4260 -20 {}
N 4330 150 4260 150 {}
N 4120 -120 4120 -30 {}
N 4120 -30 4120 120 {}
N 4190 -30 4120 -30 {}
N 4190 -10 4190 -30 {}
N 4220 -150 4220 -120 {}
N 4220 -120 4120 -120 {}
N 4320 -200 4320 -150 {}
N 4320 -150 4220 -150 {}
N 4330 -150 4320 -150 {}
N 4470 -200 4320 -200 {}
N 4470 -150 4470 -200 {}
N 4620 -150 4470 -150 {}
N 4620 80 4620 -150 {}
N 4630 -150 4620 -150 {}
N 4630 80 4620 80 {}
N 4070 -150 4070 -110 {}
N 4070 -110 4370 -110 {}
N 4080 -150 4070 -150 {}
N 4370 -120 4370 -110 {}
N 4370 -110 4370 -20 {}
N 4370 -20 4370 120 {}
N 4440 -20 4370 -20 {}
N 4440 -10 4440 -20 {}
N 6470 -50 6470 70 {}
N 6470 70 6720 70 {}
N 6470 90 6470 70 {}
N 6720 70 6720 90 {}
N 6720 90 6850 90 {}
N 6850 -20 6950 -20 {}
N 6850 90 6850 -20 {}
N 6850 130 6850 90 {}
N 6470 -160 6470 -200 {}
N 6470 -110 6470 -160 {}
N -300 -440 -300 460 {}
N -300 -440 -290 -440 {}
N -300 460 370 460 {}
N -290 -440 370 -440 {}
N 370 -440 620 -440 {}
N 370 -180 370 -440 {}
N 370 460 620 460 {}
N 620 -440 920 -440 {}
N 620 -180 620 -440 {}
N 620 460 920 460 {}
N 920 -440 1620 -440 {}
N 920 -180 920 -440 {}
N 920 460 1620 460 {}
N 1620 -440 1870 -440 {}
N 1620 -180 1620 -440 {}
N 1620 460 1870 460 {}
N 1870 -440 2170 -440 {}
N 1870 -180 1870 -440 {}
N 1870 460 2170 460 {}
N 2170 -440 2870 -440 {}
N 2170 -180 2170 -440 {}
N 2170 460 2870 460 {}
N 2870 -440 3120 -440 {}
N 2870 -180 2870 -440 {}
N 2870 460 3120 460 {}
N 3120 -440 3420 -440 {}
N 3120 -180 3120 -440 {}
N 3120 460 3420 460 {}
N 3420 -440 4120 -440 {}
N 3420 -180 3420 -440 {}
N 3420 460 4120 460 {}
N 4120 -440 4370 -440 {}
N 4120 -180 4120 -440 {}
N 4120 460 4370 460 {}
N 4370 -440 4670 -440 {}
N 4370 -180 4370 -440 {}
N 4370 460 4670 460 {}
N 4670 -440 5370 -440 {}
N 4670 -180 4670 -440 {}
N 4670 460 5370 460 {}
N 5370 -440 5620 -440 {}
N 5370 -180 5370 -440 {}
N 5370 460 5620 460 {}
N 5620 -440 5920 -440 {}
N 5620 -180 5620 -440 {}
N 5620 460 5920 460 {}
N 5920 -440 6470 -440 {}
N 5920 -180 5920 -440 {}
N 5920 460 6470 460 {}
N 6470 -440 7100 -440 {}
N 6470 -260 6470 -440 {}
N 6470 460 7100 460 {}
N 6470 640 6470 460 {}
N -260 -390 -260 510 {}
N -260 -390 -250 -390 {}
N -260 510 120 510 {}
N -250 -390 120 -390 {}
N 120 -390 1370 -390 {}
N 120 -180 120 -390 {}
N 120 510 1370 510 {}
N 1370 -390 2620 -390 {}
N 1370 -180 1370 -390 {}
N 1370 510 2620 510 {}
N 2620 -390 3870 -390 {}
N 2620 -180 2620 -390 {}
N 2620 510 3870 510 {}
N 3870 -390 5120 -390 {}
N 3870 -180 3870 -390 {}
N 3870 510 5120 510 {}
N 5120 -390 7100 -390 {}
N 5120 -180 5120 -390 {}
N 5120 510 7100 510 {}
N -220 300 -220 1200 {}
N -220 300 120 300 {}
N -220 1200 -210 1200 {}
N -210 1200 120 1200 {}
N 120 110 120 300 {}
N 120 300 370 300 {}
N 120 1200 370 1200 {}
N 370 180 370 300 {}
N 370 300 620 300 {}
N 370 1200 620 1200 {}
N 440 50 440 180 {}
N 440 180 370 180 {}
N 620 180 620 300 {}
N 620 300 920 300 {}
N 620 1200 920 1200 {}
N 690 50 690 180 {}
N 690 180 620 180 {}
N 920 110 920 300 {}
N 920 300 1370 300 {}
N 920 1200 1370 1200 {}
N 1370 110 1370 300 {}
N 1370 300 1620 300 {}
N 1370 1200 1620 1200 {}
N 1620 180 1620 300 {}
N 1620 300 1870 300 {}
N 1620 1200 1870 1200 {}
N 1690 50 1690 180 {}
N 1690 180 1620 180 {}
N 1870 180 1870 300 {}
N 1870 300 2170 300 {}
N 1870 1200 2170 1200 {}
N 1940 50 1940 180 {}
N 1940 180 1870 180 {}
N 2170 110 2170 300 {}
N 2170 300 2620 300 {}
N 2170 1200 2620 1200 {}
N 2620 110 2620 300 {}
N 2620 300 2870 300 {}
N 2620 1200 2870 1200 {}
N 2870 180 2870 300 {}
N 2870 300 3120 300 {}
N 2870 1200 3120 1200 {}
N 2940 50 2940 180 {}
N 2940 180 2870 180 {}
N 3120 180 3120 300 {}
N 3120 300 3420 300 {}
N 3120 1200 3420 1200 {}
N 3190 50 3190 180 {}
N 3190 180 3120 180 {}
N 3420 110 3420 300 {}
N 3420 300 3870 300 {}
N 3420 1200 3870 1200 {}
N 3870 110 3870 300 {}
N 3870 300 4120 300 {}
N 3870 1200 4120 1200 {}
N 4120 180 4120 300 {}
N 4120 300 4370 300 {}
N 4120 1200 4370 1200 {}
N 4190 50 4190 180 {}
N 4190 180 4120 180 {}
N 4370 180 4370 300 {}
N 4370 300 4670 300 {}
N 4370 1200 4670 1200 {}
N 4440 50 4440 180 {}
N 4440 180 4370 180 {}
N 4670 110 4670 300 {}
N 4670 300 5120 300 {}
N 4670 1200 5120 1200 {}
N 5120 110 5120 300 {}
N 5120 300 5370 300 {}
N 5120 1200 5370 1200 {}
N 5370 180 5370 300 {}
N 5370 300 5620 300 {}
N 5370 1200 5620 1200 {}
N 5440 50 5440 180 {}
N 5440 180 5370 180 {}
N 5620 180 5620 300 {}
N 5620 300 5920 300 {}
N 5620 1200 5920 1200 {}
N 5690 50 5690 180 {}
N 5690 180 5620 180 {}
N 5920 110 5920 300 {}
N 5920 300 6470 300 {}
N 5920 1200 6470 1200 {}
N 6470 150 6470 300 {}
N 6470 300 6720 300 {}
N 6470 1050 6470 1200 {}
N 6470 1200 6720 1200 {}
N 6720 150 6720 300 {}
N 6720 300 6850 300 {}
N 6720 1050 6720 1200 {}
N 6720 1200 6850 1200 {}
N 6850 190 6850 300 {}
N 6850 300 7100 300 {}
N 6850 1090 6850 1200 {}
N 6850 1200 7100 1200 {}
C {devices/ipin.sym} -20 700 0 0 {name=p31 lab=unit_d[0:30]}
C {devices/opin.sym} 1050 700 0 0 {name=p32 lab=unit[0:30]}
C {devices/opin.sym} 1050 740 0 0 {name=p33 lab=unit_b[0:30]}
T {unit select shifters} 0 570 0 0 0.3 0.3 {layer=4}
T {one per unit; both nodes of the cross pair go to the unit's switch pair, so no output stage} 0 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 100 750 0 0 {name=MU1[0:30] L=0.3 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vddd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 720 0 1 {name=l901 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 80 750 0 0 {name=l902 sig_type=std_logic lab=unit_d[0:30]}
C {devices/lab_pin.sym} 120 780 0 1 {name=l903 sig_type=std_logic lab=unit_x[0:30]}
C {sky130_fd_pr/nfet3_01v8.sym} 100 980 0 0 {name=MU2[0:30] L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 950 0 1 {name=l904 sig_type=std_logic lab=unit_x[0:30]}
C {devices/lab_pin.sym} 80 980 0 0 {name=l905 sig_type=std_logic lab=unit_d[0:30]}
C {devices/lab_pin.sym} 120 1010 0 1 {name=l906 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 350 1050 0 0 {name=MU3[0:30] L=0.3 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 1020 0 1 {name=l907 sig_type=std_logic lab=unit_b[0:30]}
C {devices/lab_pin.sym} 330 1050 0 0 {name=l908 sig_type=std_logic lab=unit_d[0:30]}
C {devices/lab_pin.sym} 370 1080 0 1 {name=l909 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 600 1050 0 0 {name=MU4[0:30] L=0.3 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1020 0 1 {name=l910 sig_type=std_logic lab=unit[0:30]}
C {devices/lab_pin.sym} 580 1050 0 0 {name=l911 sig_type=std_logic lab=unit_x[0:30]}
C {devices/lab_pin.sym} 620 1080 0 1 {name=l912 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 350 750 0 0 {name=MU5[0:30] L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vdda model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 720 0 1 {name=l913 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 330 750 0 0 {name=l914 sig_type=std_logic lab=unit[0:30]}
C {devices/lab_pin.sym} 370 780 0 1 {name=l915 sig_type=std_logic lab=unit_b[0:30]}
C {sky130_fd_pr/pfet3_01v8.sym} 600 750 0 0 {name=MU6[0:30] L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=vdda model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 720 0 1 {name=l916 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 580 750 0 0 {name=l917 sig_type=std_logic lab=unit_b[0:30]}
C {devices/lab_pin.sym} 620 780 0 1 {name=l918 sig_type=std_logic lab=unit[0:30]}
C {devices/capa.sym} 440 920 0 0 {name=CwU1[0:30] m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 440 890 0 1 {name=l919 sig_type=std_logic lab=unit_b[0:30]}
C {devices/lab_pin.sym} 440 950 0 1 {name=l920 sig_type=std_logic lab=vss}
C {devices/capa.sym} 690 920 0 0 {name=CwU2[0:30] m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 690 890 0 1 {name=l921 sig_type=std_logic lab=unit[0:30]}
C {devices/lab_pin.sym} 690 950 0 1 {name=l922 sig_type=std_logic lab=vss}
T {the lines run to the trim array} 760 900 0 0 0.2 0.2 {}
