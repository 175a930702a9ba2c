* A diode with a model that the PDK lacks
.subckt unknown_model VGND VNB VPB VPWR
D1 VGND VPWR no_such_diode
.ends unknown_model
