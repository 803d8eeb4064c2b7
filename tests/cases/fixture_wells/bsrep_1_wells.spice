* n-well island sidewalls of bsrep_1, a written case with the perimeters of the drawn cell
.subckt bsrep_1_wells VGND VA VBP
Xsidewall_va VGND VA sky130_fd_pr__model__parasitic__diode_pd2nw area=0.001 perim=264.540
Xsidewall_vbp VGND VBP sky130_fd_pr__model__parasitic__diode_pd2nw area=0.001 perim=10.910
.ends
