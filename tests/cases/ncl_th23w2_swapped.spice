* nelvet__th23w2_1 with A and B exchanged in every network, so that B carries the weight
.subckt nelvet__th23w2_1 A B C VGND VNB VPB VPWR Y
* set: A, or B and C in series, from yb to vmn
XSA yb B vmn VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XSB yb A s1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XSC s1 C vmn VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* reset: A, B and C in series from vmp to yb
XRA vmp B r1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XRB r1 A r2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XRC r2 C yb VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* hold1: any input high, gated by g
XH1G yb g h1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XH1A h1 B vmn VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XH1B h1 A vmn VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XH1C h1 C vmn VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* hold0: A low, and B or C low, gated by g
XH0G vmp g h0 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XH0A h0 B h2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XH0B h2 A yb VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XH0C h2 C yb VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* feedback
XM3 g yb vmp VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XM4 g yb vmn VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM5 vmp g VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XM6 vmn g VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* output
XO1 Y yb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XO2 Y yb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends
