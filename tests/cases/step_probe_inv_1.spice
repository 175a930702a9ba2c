* nelvet__inv_1 with its ports in another order
.subckt nelvet__inv_1 VPWR Y VGND A VPB
+ VNB
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
.ends nelvet__inv_1
