* th22 ports only, for the probe's deck test
.subckt th22 A B VGND VNB VPB VPWR Y
.ends th22
