* STINV_1 with four switch fingers and its own M1/M2 widths
.subckt nelvet__stinv_1 A VGND VNB VPB VPWR Y
XM1 Y A vmp VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 m=2
XM2 Y A vmn VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=2
XM3 g Y vmp VPB sky130_fd_pr__pfet_01v8 w=0.78 l=0.15 m=4
XM4 g Y vmn VNB sky130_fd_pr__nfet_01v8_lvt w=0.53 l=0.15 m=4
XM5 vmp g VPWR VPB sky130_fd_pr__pfet_01v8 w=0.78 l=0.15 m=2
XM6 vmn g VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.53 l=0.15 m=2
.ends
