* nelvet__inv_1 as extracted, with the source of M2 (X4) cut off from vmn
.subckt nelvet__inv_1 A VGND VNB VPB VPWR Y
X0 Y A vmp VPB sky130_fd_pr__pfet_01v8 ad=0.2015 pd=1.92 as=0.13375 ps=1.15 w=0.65 l=0.15
X1 vmp Y g VPB sky130_fd_pr__pfet_01v8 ad=0.1302 pd=1.46 as=0.1302 ps=1.46 w=0.42 l=0.15
X2 vmn g VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=0.115 pd=1 as=0.1302 ps=1.46 w=0.42 l=0.15
X3 vmn Y g VNB sky130_fd_pr__nfet_01v8_lvt ad=0.1302 pd=1.46 as=0.1302 ps=1.46 w=0.42 l=0.15
X4 Y A m2_source VNB sky130_fd_pr__nfet_01v8_lvt ad=0.155 pd=1.62 as=0.115 ps=1 w=0.5 l=0.15
X5 vmp g VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.13375 pd=1.15 as=0.1302 ps=1.46 w=0.42 l=0.15
Cw0 A VGND 1.79e-17
Cw1 A VNB 9.321e-17
Cw2 A VPB 5.594e-17
Cw3 A VPWR 1.331e-17
Cw4 A Y 6.878e-17
Cw5 A g 5.928e-17
Cw6 A vmn 9.34e-18
Cw7 A vmp 3.45e-18
Cw8 VGND VNB 3.5136e-16
Cw9 VGND VPB 8.87e-18
Cw10 VGND VPWR 3.235e-17
Cw11 VGND Y 4.6e-17
Cw12 VGND g 9.013e-17
Cw13 VGND vmn 2.4851e-16
Cw14 VNB VPB 5.5013e-16
Cw15 VNB VPWR 2.8375e-16
Cw16 VNB Y 1.8921e-16
Cw17 VNB g 1.6225e-16
Cw18 VNB vmn 2.642e-17
Cw19 VNB vmp 1.598e-17
Cw20 VPB VPWR 7.916e-17
Cw21 VPB Y 1.2608e-16
Cw22 VPB g 9.408e-17
Cw23 VPB vmn 6.08e-18
Cw24 VPB vmp 1.522e-17
Cw25 VPWR Y 9.834e-17
Cw26 VPWR g 4.453e-17
Cw27 VPWR vmp 2.4862e-16
Cw28 Y g 2.0522e-16
Cw29 Y vmn 3.368e-17
Cw30 Y vmp 1.0081e-16
Cw31 g vmn 6.946e-17
Cw32 g vmp 2.825e-17
Cw33 vmn vmp 4.594e-17
.ends nelvet__inv_1
