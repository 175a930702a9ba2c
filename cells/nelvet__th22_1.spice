* nelvet__th22_1: C-element (TH22), Al-Sarawi core with set, reset and hold networks
.subckt nelvet__th22_1 A B VGND VNB VPB VPWR Y
* set: A and B in series from yb to vmn
XS1 yb A s1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.53 l=0.15 m=5
XS2 s1 B vmn VNB sky130_fd_pr__nfet_01v8_lvt w=0.53 l=0.15 m=5
* reset: A and B in series from vmp to yb
XR1 vmp A r1 VPB sky130_fd_pr__pfet_01v8 w=0.78 l=0.15 m=4
XR2 r1 B yb VPB sky130_fd_pr__pfet_01v8 w=0.78 l=0.15 m=4
* hold1: any input high, gated by g
XH1G yb g h1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.53 l=0.15
XH1A h1 A vmn VNB sky130_fd_pr__nfet_01v8_lvt w=0.53 l=0.15
XH1B h1 B vmn VNB sky130_fd_pr__nfet_01v8_lvt w=0.53 l=0.15
* hold0: set condition false, gated by g
XH0G vmp g h0 VPB sky130_fd_pr__pfet_01v8 w=0.78 l=0.15
XH0A h0 A yb VPB sky130_fd_pr__pfet_01v8 w=0.78 l=0.15
XH0B h0 B yb VPB sky130_fd_pr__pfet_01v8 w=0.78 l=0.15
* feedback
XM3 g yb vmp VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2
XM4 g yb vmn VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=2
XM5 vmp g VPWR VPB sky130_fd_pr__pfet_01v8 w=0.78 l=0.15 m=2
XM6 vmn g VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.53 l=0.15 m=2
* output
XO1 Y yb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XO2 Y yb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends
