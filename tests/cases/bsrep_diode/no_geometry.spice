* bsrep_1 with an nfet on VBN but no drawn junction on the extracted device
.subckt bsrep_1 A VGND VPWR X
X27 g A vbn VGND sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.5
.ends bsrep_1
