* 1 Gohm from VPB to VNB
.subckt well_resistor VGND VNB VPB VPWR
R1 VPB VNB 1e9
.ends well_resistor
