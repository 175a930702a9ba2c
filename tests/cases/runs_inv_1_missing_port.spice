* nelvet__inv_1 without its n-well port
.subckt nelvet__inv_1 A VGND VNB VPWR Y
.ends nelvet__inv_1
