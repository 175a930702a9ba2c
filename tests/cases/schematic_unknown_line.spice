* resistor line the reader does not know
.subckt pair A Y VPWR VGND VPB VNB
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
R1 Y VGND 10k
.ends
