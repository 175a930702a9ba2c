* nelvet__fill1: row filler, wells, implants and rails only
.subckt nelvet__fill1 VGND VNB VPB VPWR
.ends
