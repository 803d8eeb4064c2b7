* inverter drawn as fingers, unequal junctions
.subckt inv A VGND VPWR Y
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.1862 pd=1.61 as=0.3 ps=2.2 w=1.33 l=0.35
X1 VGND A Y VGND sky130_fd_pr__nfet_01v8_lvt ad=0.1862 pd=1.61 as=0.1862 ps=1.61 w=1.33 l=0.35
X2 Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1.0 as=0.1862 ps=1.61 w=1.33 l=0.35 m=2
X3 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_lvt ad=0.1482 pd=1.61 as=0.1482 ps=1.61 w=0.52 l=0.35
X4 VPWR A Y VPWR sky130_fd_pr__pfet_01v8_lvt ad=0.2 pd=2.0
+ as=0.0741 ps=0.8 w=0.52 l=0.35
Cw0 A Y 5e-16
Cw1 Y VGND 1e-15
.ends inv
