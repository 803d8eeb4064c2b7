* bsrep_4 stand-in for the post script: three nfet junctions on VBN, one device with m=4
.subckt bsrep_4 A VGND VPWR X
X10 g A vbn VGND sky130_fd_pr__nfet_01v8_lvt ad=0.25 pd=2.2 as=0.25 ps=2.2 w=2 l=0.5 m=4
X11 vbn g VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.4 pd=3.0 as=0.4 ps=3.0 w=2 l=0.5
X12 va vbn va va sky130_fd_pr__pfet_01v8_lvt ad=0.0896 pd=0.92 as=10.9101 ps=111.93 w=0.64 l=2
.ends bsrep_4
