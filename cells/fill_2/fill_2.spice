.subckt fill_2 VGND VNB VPB VPWR
.ends
