* continuation line with nothing before it
+ w=0.42
.subckt pair A Y VPWR VGND VPB VNB
.ends
