* two-cell stand-in for the kit's SPICE, in its own pin order and units

.subckt cell_inv A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt cell_ha A B VGND VNB VPB VPWR
+ COUT SUM
X0 VGND A COUT VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 VGND B SUM VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

.subckt cell_tie VGND VNB VPB VPWR HI LO
XR0 VGND LO sky130_fd_pr__res_generic_po w=480000u l=45000u
XR1 HI VPWR sky130_fd_pr__res_generic_po w=480000u l=45000u
.ends

.subckt cell_tap VGND VPWR
.ends
