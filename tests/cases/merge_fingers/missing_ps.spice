* a device line without ps
.subckt broken A VGND Y
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=2.0 as=0.2 w=1.3 l=0.35
.ends broken
