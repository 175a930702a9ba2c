* A netlist without nelvet__inv_1
.subckt nelvet__buf_1 A VGND VNB VPB VPWR Y
.ends nelvet__buf_1
