* bsrep_1 junctions on VBN written over continuation lines, one device with m=2
.subckt bsrep_1 A VGND VPWR X
X27 g A vbn VGND sky130_fd_pr__nfet_01v8_lvt
+ ad=0.182 pd=1.58 as=0.2 ps=1.6 w=1.3 l=0.5
X48 vbn A g VGND sky130_fd_pr__nfet_01v8_lvt ad = 0.3 pd = 2.0
+ as=0.182 ps=1.58 w=1.3 l=0.5 m=2
X0 va vbn va va sky130_fd_pr__pfet_01v8_lvt ad=0.0896 pd=0.92 as=10.9101 ps=111.93 w=0.64 l=2
.ends bsrep_1
