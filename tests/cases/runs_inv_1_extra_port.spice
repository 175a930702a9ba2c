* nelvet__inv_1 with a port that the cell table does not list
.subckt nelvet__inv_1 A B VGND VNB VPB VPWR Y
.ends nelvet__inv_1
