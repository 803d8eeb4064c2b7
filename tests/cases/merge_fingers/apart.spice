* fingers that differ in one net, in W, in L or in model
.subckt apart A B VGND VPWR Y
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1.0 as=0.1 ps=1.0 w=1.3 l=0.35
X1 Y B VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1.0 as=0.1 ps=1.0 w=1.3 l=0.35
X2 Y A VPWR VGND sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1.0 as=0.1 ps=1.0 w=1.3 l=0.35
X3 Y A VGND VPWR sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1.0 as=0.1 ps=1.0 w=1.3 l=0.35
X4 Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1.0 as=0.1 ps=1.0 w=1.31 l=0.35
X5 Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1.0 as=0.1 ps=1.0 w=1.3 l=0.5
X6 Y A VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.0 as=0.1 ps=1.0 w=1.3 l=0.35
.ends apart
