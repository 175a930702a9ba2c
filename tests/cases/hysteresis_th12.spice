* th12: Schmitt OR gate, Al-Sarawi core with a two-input set network, then an output inverter
.subckt th12 A B VGND VNB VPB VPWR Y
XM1A yn A reset VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XM1B reset B vmp VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XM2A yn A vmn VNB sky130_fd_pr__nfet_01v8_lvt w=0.50 l=0.15
XM2B yn B vmn VNB sky130_fd_pr__nfet_01v8_lvt w=0.50 l=0.15
XM3 g yn vmp VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XM4 g yn vmn VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM5 vmp g VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XM6 vmn g VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM7 Y yn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XM8 Y yn VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends th12
