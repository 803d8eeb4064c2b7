* rep_inv_4 without its p-channel device
.subckt rep_inv_4 A VGND VPWR Y
XMN Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt W=1.33 L=0.35 m=630
.ends
