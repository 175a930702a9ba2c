* Buffer and XOR, ports only, for the supply bench tests
.subckt supply_buf A VGND VNB VPB VPWR Y
.ends supply_buf

.subckt supply_xor2 A B VGND VNB VPB VPWR Y
.ends supply_xor2
