* MND and CB2 of bsrep_4 with their schematic nets
.subckt bsrep_4 A VGND VPWR X
XMND g A vbn VGND sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.5
XCB2 va vbn va va sky130_fd_pr__pfet_01v8_lvt w=0.64 l=2
Cw5 A vbn 2.4e-15
.ends bsrep_4
