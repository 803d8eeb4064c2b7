* two fingers, drain and source swapped
.subckt pair A VGND Y
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1.5 as=0.3 ps=3.0 w=1.3 l=0.35
X1 VGND A Y VGND sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=5.0 as=0.2 ps=2.0 w=1.3 l=0.35
Cw0 A Y 1e-15
.ends pair
