* two-device schematic with a continued line and unit suffixes
.SUBCKT pair A Y VPWR VGND VPB VNB
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8
+ w=0.84u l=150n
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
.ENDS
