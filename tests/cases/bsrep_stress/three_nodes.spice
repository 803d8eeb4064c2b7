* bsrep_1 with a MOS device that lost its body node
.subckt bsrep_1 A VGND VPWR X
XMND g A vbn sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.5
.ends bsrep_1
