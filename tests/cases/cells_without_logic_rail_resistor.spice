* 1 Gohm from VPWR to VGND
.subckt rail_resistor VGND VNB VPB VPWR
R1 VPWR VGND 1e9
.ends rail_resistor
