* nelvet__th23w2_1: TH23W2 (A weight 2), Al-Sarawi core with set, reset and hold networks
.subckt nelvet__th23w2_1 A B C VGND VNB VPB VPWR Y
* set: A, or B and C in series, from yb to vmn
XSA yb A vmn VNB sky130_fd_pr__nfet_01v8_lvt w=0.53 l=0.15 m=4
XSB yb B s1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.53 l=0.15 m=2
XSC s1 C vmn VNB sky130_fd_pr__nfet_01v8_lvt w=0.53 l=0.15 m=2
* reset: A, B and C in series from vmp to yb
XRA vmp A r1 VPB sky130_fd_pr__pfet_01v8 w=0.78 l=0.15 m=4
XRB r1 B r2 VPB sky130_fd_pr__pfet_01v8 w=0.78 l=0.15 m=4
XRC r2 C yb VPB sky130_fd_pr__pfet_01v8 w=0.78 l=0.15 m=4
* hold1: any input high, gated by g
XH1G yb g h1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.53 l=0.15
XH1A h1 A vmn VNB sky130_fd_pr__nfet_01v8_lvt w=0.53 l=0.15
XH1B h1 B vmn VNB sky130_fd_pr__nfet_01v8_lvt w=0.53 l=0.15
XH1C h1 C vmn VNB sky130_fd_pr__nfet_01v8_lvt w=0.53 l=0.15
* hold0: A low, and B or C low, gated by g
XH0G vmp g h0 VPB sky130_fd_pr__pfet_01v8 w=0.78 l=0.15
XH0A h0 A h2 VPB sky130_fd_pr__pfet_01v8 w=0.78 l=0.15
XH0B h2 B yb VPB sky130_fd_pr__pfet_01v8 w=0.78 l=0.15
XH0C h2 C yb VPB sky130_fd_pr__pfet_01v8 w=0.78 l=0.15
* feedback
XM3 g yb vmp VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2
XM4 g yb vmn VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=4
XM5 vmp g VPWR VPB sky130_fd_pr__pfet_01v8 w=0.78 l=0.15 m=2
XM6 vmn g VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.53 l=0.15 m=2
* output
XO1 Y yb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XO2 Y yb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends
