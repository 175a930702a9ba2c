* device width that is not a number
.subckt pair A Y VPWR VGND VPB VNB
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=wide l=0.15
.ends
