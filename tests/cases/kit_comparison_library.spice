* Made-up cell library for the kit subcircuit reader
.subckt good_inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt ports_inv_1 A VGND VPWR Y
X0 VGND A Y VGND sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPWR sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt empty_inv_1 A VGND VNB VPB VPWR Y
* no devices
.ends

.subckt unended_inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u

.subckt after_inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

* Stand-ins for the kit's threshold gate cells, in the kit's port order; only the wiring matters
.subckt sky130_fd_sc_hd__maj3_1 A B C VGND VNB VPB VPWR X
X0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 xb B n1 VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X2 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X3 xb B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X4 xb C n2 VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X5 n2 A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X6 X xb VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X7 X xb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt sky130_fd_sc_hd__a21o_1 A1 A2 B1 VGND VNB VPB VPWR X
X0 n1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 xb A1 n1 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 VGND B1 xb VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 p1 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X4 X xb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X5 X xb VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
