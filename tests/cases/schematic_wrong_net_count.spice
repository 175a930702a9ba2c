* device without its bulk net
.subckt pair A Y VPWR VGND VPB VNB
XMN Y A VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends
