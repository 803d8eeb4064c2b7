* fingers with a junction perimeter shorter than W, as on a shared diffusion
.subckt shared A VGND Y
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=2.0 as=0.2 ps=2.0 w=1.3 l=0.35
X1 Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=2.0 as=0 ps=0 w=1.3 l=0.35
X2 Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=2.0 as=0 ps=0 w=1.3 l=0.35
X3 Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=2.0 as=0.1 ps=1.29 w=1.3 l=0.35
.ends shared
