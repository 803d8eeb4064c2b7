* rep_inv_4 cut off before .ends
.subckt rep_inv_4 A VGND VPWR Y
XMP Y A VPWR VPWR sky130_fd_pr__pfet_01v8_lvt W=0.52 L=0.35 m=6
XMN Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt W=1.33 L=0.35 m=630
