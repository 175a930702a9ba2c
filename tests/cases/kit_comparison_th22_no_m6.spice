* nelvet__th22_1: made-up C-element without M6
.subckt nelvet__th22_1 A B VGND VNB VPB VPWR Y
XS1 yb A s1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15 m=2
XS2 s1 B vmn VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15 m=2
XR1 vmp A r1 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XR2 r1 B yb VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XH1G yb g h1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18
XH1A h1 A vmn VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XH1B h1 B vmn VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XH0G vmp g h0 VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.18
XH0A h0 A yb VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XH0B h0 B yb VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XM3 g yb vmp VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XM4 g yb vmn VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM5 vmp g VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=3
XO1 Y yb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.78 l=0.15
XO2 Y yb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
.ends
