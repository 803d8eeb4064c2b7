* bsrep_1 with a device on a net that the deck does not write out
.subckt bsrep_1 A VGND VPWR X
XMND g A vbn VGND sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.5
X9 a_120_33# g VPWR VPWR sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.52
.ends bsrep_1
