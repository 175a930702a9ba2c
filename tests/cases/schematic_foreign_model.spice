* standard-threshold nfet, which the library does not use
.subckt pair A Y VPWR VGND VPB VNB
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
