* nelvet__tap_1: well taps, VPB tied to VPWR and VNB to VGND in the layout
.subckt nelvet__tap_1 VGND VNB VPB VPWR
.ends
