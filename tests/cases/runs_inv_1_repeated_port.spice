* nelvet__inv_1 with its input listed twice
.subckt nelvet__inv_1 A A VGND VNB VPB VPWR Y
.ends nelvet__inv_1
