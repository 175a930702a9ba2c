* nelvet__inv_1 variant: XM2 gated by Y instead of A
.subckt nelvet__inv_1 A VGND VNB VPB VPWR Y
XM1 Y A vmp VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XM2 Y Y vmn VNB sky130_fd_pr__nfet_01v8_lvt w=0.50 l=0.15
XM3 g Y vmp VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XM4 g Y vmn VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM5 vmp g VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XM6 vmn g VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends
