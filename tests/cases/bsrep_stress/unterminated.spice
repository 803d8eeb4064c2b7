* bsrep_1 cut off before its .ends
.subckt bsrep_1 A VGND VPWR X
XMND g A vbn VGND sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.5
