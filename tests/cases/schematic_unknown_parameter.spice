* A device with a parameter the library does not use
.subckt fingers A Y VGND VNB
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=2
.ends
