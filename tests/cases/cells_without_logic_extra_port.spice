* A cell with logic is not for this bench
.subckt extra_port A VGND VNB VPB VPWR
R1 VPWR VGND 1e9
R2 A VGND 1e9
.ends extra_port
