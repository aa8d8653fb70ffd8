* made-up cells in the form of the kit's netlist
.subckt kit__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt kit__dff_1 CLK D VGND VNB VPB VPWR
+ Q
X0 a_1# CLK VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 a_1# CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X2 Q D a_1# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
.subckt kit__conb_1 VGND VNB VPB VPWR HI LO
XR0 VGND LO sky130_fd_pr__res_generic_po w=480000u l=45000u
XR1 HI VPWR sky130_fd_pr__res_generic_po w=480000u l=45000u
.ends
.subckt kit__fill_1 VGND VNB VPB VPWR
.ends
.subckt kit__tap_1 VGND VPWR
.ends
.subckt kit__decap_3 VGND VNB VPB VPWR
X0 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=870000u l=590000u
.ends
