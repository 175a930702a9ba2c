* second .subckt opened inside the first
.subckt pair A Y VPWR VGND VPB VNB
.subckt other A Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends
.ends
