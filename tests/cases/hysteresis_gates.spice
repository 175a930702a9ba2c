* Threshold gates, ports only, for the sweep tests
.subckt th22 A B VGND VNB VPB VPWR Y
.ends th22

.subckt th23w2 A B C VGND VNB VPB VPWR Y
.ends th23w2
