* stray line after the subcircuit is closed
.subckt pair A Y VPWR VGND VPB VNB
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends
R1 Y VGND 10k
