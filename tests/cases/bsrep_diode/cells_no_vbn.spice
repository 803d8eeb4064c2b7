* bsrep_1 with MND and MNC drawn off VBN, so no n+ junction lies on it
.subckt bsrep_1 A VGND VPWR X
X0 va vbn va va sky130_fd_pr__pfet_01v8_lvt ad=0.0896 pd=0.92 as=10.9101 ps=111.93 w=0.64 l=2
X2 va A VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.182 pd=1.58 as=0.182 ps=1.58 w=1.3 l=0.35
X27 g A VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.182 pd=1.58 as=0.182 ps=1.58 w=1.3 l=0.5
X56 VGND g VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.3705 pd=3.17 as=0.3705 ps=3.17 w=1.3 l=0.5
Cw5 A vbn 2.38949e-15
.ends bsrep_1
