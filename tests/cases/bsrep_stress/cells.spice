* bsrep_1 as extracted by Magic in a signoff sim run of bsrep_skew (cells.spice of its run folder)
* bsrep_1, extracted by Magic
.subckt bsrep_1 A VGND VPWR X
X0 va vbn va va sky130_fd_pr__pfet_01v8_lvt ad=0.0896 pd=0.92 as=10.9101 ps=111.93 w=0.64 l=2
X1 va vbn va va sky130_fd_pr__pfet_01v8_lvt ad=0.0896 pd=0.92 as=0 ps=0 w=0.64 l=2
X2 va A VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.182 pd=1.58 as=0.182 ps=1.58 w=1.3 l=0.35
X3 va vbp va va sky130_fd_pr__pfet_01v8_lvt ad=0.0896 pd=0.92 as=0 ps=0 w=0.64 l=2
X4 va vbn va va sky130_fd_pr__pfet_01v8_lvt ad=0.0896 pd=0.92 as=0 ps=0 w=0.64 l=2
X5 va vbn va va sky130_fd_pr__pfet_01v8_lvt ad=0.1824 pd=1.85 as=0 ps=0 w=0.64 l=2
X6 va A VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.182 pd=1.58 as=0.182 ps=1.58 w=1.3 l=0.35
X7 va vbn va va sky130_fd_pr__pfet_01v8_lvt ad=0.0896 pd=0.92 as=0 ps=0 w=0.64 l=2
X8 VPWR g vbp vbp sky130_fd_pr__pfet_01v8_lvt ad=0.1425 pd=1.57 as=0.07 ps=0.78 w=0.5 l=0.5
X9 VGND A va VGND sky130_fd_pr__nfet_01v8_lvt ad=0.3705 pd=3.17 as=0.182 ps=1.58 w=1.3 l=0.35
X10 va A VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.182 pd=1.58 as=0.182 ps=1.58 w=1.3 l=0.35
X11 va vbn va va sky130_fd_pr__pfet_01v8_lvt ad=0.0896 pd=0.92 as=0 ps=0 w=0.64 l=2
X12 va vbp va va sky130_fd_pr__pfet_01v8_lvt ad=0.0896 pd=0.92 as=0 ps=0 w=0.64 l=2
X13 va vbn va va sky130_fd_pr__pfet_01v8_lvt ad=0.0896 pd=0.92 as=0 ps=0 w=0.64 l=2
X14 VGND A va VGND sky130_fd_pr__nfet_01v8_lvt ad=0.182 pd=1.58 as=0.182 ps=1.58 w=1.3 l=0.35
X15 va vbp va va sky130_fd_pr__pfet_01v8_lvt ad=0.0896 pd=0.92 as=0 ps=0 w=0.64 l=2
X16 va vbp va va sky130_fd_pr__pfet_01v8_lvt ad=0.0896 pd=0.92 as=0 ps=0 w=0.64 l=2
X17 va vbn va va sky130_fd_pr__pfet_01v8_lvt ad=0.0896 pd=0.92 as=0 ps=0 w=0.64 l=2
X18 X g VPWR VPWR sky130_fd_pr__pfet_01v8_lvt ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.52
X19 va vbn va va sky130_fd_pr__pfet_01v8_lvt ad=0.0896 pd=0.92 as=0 ps=0 w=0.64 l=2
X20 va vbp va va sky130_fd_pr__pfet_01v8_lvt ad=0.1824 pd=1.85 as=0 ps=0 w=0.64 l=2
X21 va A VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.182 pd=1.58 as=0.3705 ps=3.17 w=1.3 l=0.35
X22 va vbn va va sky130_fd_pr__pfet_01v8_lvt ad=0.0896 pd=0.92 as=0 ps=0 w=0.64 l=2
X23 va A VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.182 pd=1.58 as=0.182 ps=1.58 w=1.3 l=0.35
X24 VGND A va VGND sky130_fd_pr__nfet_01v8_lvt ad=0.182 pd=1.58 as=0.182 ps=1.58 w=1.3 l=0.35
X25 va A VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.182 pd=1.58 as=0.182 ps=1.58 w=1.3 l=0.35
X26 va vbn va va sky130_fd_pr__pfet_01v8_lvt ad=0.1824 pd=1.85 as=0 ps=0 w=0.64 l=2
X27 g A vbn VGND sky130_fd_pr__nfet_01v8_lvt ad=0.182 pd=1.58 as=0.182 ps=1.58 w=1.3 l=0.5
X28 va vbp va va sky130_fd_pr__pfet_01v8_lvt ad=0.0896 pd=0.92 as=0 ps=0 w=0.64 l=2
X29 va vbn va va sky130_fd_pr__pfet_01v8_lvt ad=0.0896 pd=0.92 as=0 ps=0 w=0.64 l=2
X30 va vbp va va sky130_fd_pr__pfet_01v8_lvt ad=0.0896 pd=0.92 as=0 ps=0 w=0.64 l=2
X31 va vbn va va sky130_fd_pr__pfet_01v8_lvt ad=0.0896 pd=0.92 as=0 ps=0 w=0.64 l=2
X32 VGND A va VGND sky130_fd_pr__nfet_01v8_lvt ad=0.182 pd=1.58 as=0.182 ps=1.58 w=1.3 l=0.35
X33 va vbp va va sky130_fd_pr__pfet_01v8_lvt ad=0.0896 pd=0.92 as=0 ps=0 w=0.64 l=2
X34 va vbp va va sky130_fd_pr__pfet_01v8_lvt ad=0.1824 pd=1.85 as=0 ps=0 w=0.64 l=2
X35 va vbn va va sky130_fd_pr__pfet_01v8_lvt ad=0.0896 pd=0.92 as=0 ps=0 w=0.64 l=2
X36 va vbp va va sky130_fd_pr__pfet_01v8_lvt ad=0.1824 pd=1.85 as=0 ps=0 w=0.64 l=2
X37 va A VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.182 pd=1.58 as=0.182 ps=1.58 w=1.3 l=0.35
X38 VGND A va VGND sky130_fd_pr__nfet_01v8_lvt ad=0.182 pd=1.58 as=0.182 ps=1.58 w=1.3 l=0.35
X39 va vbp va va sky130_fd_pr__pfet_01v8_lvt ad=0.0896 pd=0.92 as=0 ps=0 w=0.64 l=2
X40 g A vbn VGND sky130_fd_pr__nfet_01v8_lvt ad=0.182 pd=1.58 as=0.182 ps=1.58 w=1.3 l=0.5
X41 va vbn va va sky130_fd_pr__pfet_01v8_lvt ad=0.0896 pd=0.92 as=0 ps=0 w=0.64 l=2
X42 va A VPWR VPWR sky130_fd_pr__pfet_01v8_lvt ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.35
X43 va vbn va va sky130_fd_pr__pfet_01v8_lvt ad=0.0896 pd=0.92 as=0 ps=0 w=0.64 l=2
X44 va vbp va va sky130_fd_pr__pfet_01v8_lvt ad=0.0896 pd=0.92 as=0 ps=0 w=0.64 l=2
X45 va vbn va va sky130_fd_pr__pfet_01v8_lvt ad=0.0896 pd=0.92 as=0 ps=0 w=0.64 l=2
X46 va A VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.182 pd=1.58 as=0.182 ps=1.58 w=1.3 l=0.35
X47 va vbp va va sky130_fd_pr__pfet_01v8_lvt ad=0.0896 pd=0.92 as=0 ps=0 w=0.64 l=2
X48 vbn A g VGND sky130_fd_pr__nfet_01v8_lvt ad=0.182 pd=1.58 as=0.182 ps=1.58 w=1.3 l=0.5
X49 VGND A va VGND sky130_fd_pr__nfet_01v8_lvt ad=0.182 pd=1.58 as=0.182 ps=1.58 w=1.3 l=0.35
X50 va A VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.182 pd=1.58 as=0.182 ps=1.58 w=1.3 l=0.35
X51 vbp g VPWR vbp sky130_fd_pr__pfet_01v8_lvt ad=0.07 pd=0.78 as=0.1425 ps=1.57 w=0.5 l=0.5
X52 va vbp va va sky130_fd_pr__pfet_01v8_lvt ad=0.0896 pd=0.92 as=0 ps=0 w=0.64 l=2
X53 va vbn va va sky130_fd_pr__pfet_01v8_lvt ad=0.0896 pd=0.92 as=0 ps=0 w=0.64 l=2
X54 va vbn va va sky130_fd_pr__pfet_01v8_lvt ad=0.1824 pd=1.85 as=0 ps=0 w=0.64 l=2
X55 VGND A va VGND sky130_fd_pr__nfet_01v8_lvt ad=0.182 pd=1.58 as=0.182 ps=1.58 w=1.3 l=0.35
X56 VGND g vbn VGND sky130_fd_pr__nfet_01v8_lvt ad=0.3705 pd=3.17 as=0.3705 ps=3.17 w=1.3 l=0.5
X57 va vbn va va sky130_fd_pr__pfet_01v8_lvt ad=0.0896 pd=0.92 as=0 ps=0 w=0.64 l=2
X58 VGND A va VGND sky130_fd_pr__nfet_01v8_lvt ad=0.182 pd=1.58 as=0.182 ps=1.58 w=1.3 l=0.35
X59 VGND A va VGND sky130_fd_pr__nfet_01v8_lvt ad=0.182 pd=1.58 as=0.182 ps=1.58 w=1.3 l=0.35
X60 vbp A g vbp sky130_fd_pr__pfet_01v8_lvt ad=0.1425 pd=1.57 as=0.1425 ps=1.57 w=0.5 l=0.5
X61 va vbn va va sky130_fd_pr__pfet_01v8_lvt ad=0.0896 pd=0.92 as=0 ps=0 w=0.64 l=2
X62 va vbn va va sky130_fd_pr__pfet_01v8_lvt ad=0.0896 pd=0.92 as=0 ps=0 w=0.64 l=2
X63 va vbp va va sky130_fd_pr__pfet_01v8_lvt ad=0.0896 pd=0.92 as=0 ps=0 w=0.64 l=2
X64 va vbn va va sky130_fd_pr__pfet_01v8_lvt ad=0.0896 pd=0.92 as=0 ps=0 w=0.64 l=2
X65 va vbp va va sky130_fd_pr__pfet_01v8_lvt ad=0.0896 pd=0.92 as=0 ps=0 w=0.64 l=2
X66 VGND A va VGND sky130_fd_pr__nfet_01v8_lvt ad=0.182 pd=1.58 as=0.182 ps=1.58 w=1.3 l=0.35
X67 va vbp va va sky130_fd_pr__pfet_01v8_lvt ad=0.0896 pd=0.92 as=0 ps=0 w=0.64 l=2
X68 X g VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.3705 pd=3.17 as=0.3705 ps=3.17 w=1.3 l=0.35
X69 va vbn va va sky130_fd_pr__pfet_01v8_lvt ad=0.0896 pd=0.92 as=0 ps=0 w=0.64 l=2
X70 VGND A va VGND sky130_fd_pr__nfet_01v8_lvt ad=0.182 pd=1.58 as=0.182 ps=1.58 w=1.3 l=0.35
X71 va A VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.182 pd=1.58 as=0.182 ps=1.58 w=1.3 l=0.35
X72 g A vbn VGND sky130_fd_pr__nfet_01v8_lvt ad=0.3705 pd=3.17 as=0.182 ps=1.58 w=1.3 l=0.5
X73 va vbn va va sky130_fd_pr__pfet_01v8_lvt ad=0.0896 pd=0.92 as=0 ps=0 w=0.64 l=2
X74 va vbp va va sky130_fd_pr__pfet_01v8_lvt ad=0.0896 pd=0.92 as=0 ps=0 w=0.64 l=2
X75 VGND A va VGND sky130_fd_pr__nfet_01v8_lvt ad=0.182 pd=1.58 as=0.182 ps=1.58 w=1.3 l=0.35
X76 va vbp va va sky130_fd_pr__pfet_01v8_lvt ad=0.0896 pd=0.92 as=0 ps=0 w=0.64 l=2
X77 va vbp va va sky130_fd_pr__pfet_01v8_lvt ad=0.0896 pd=0.92 as=0 ps=0 w=0.64 l=2
X78 va A VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.182 pd=1.58 as=0.182 ps=1.58 w=1.3 l=0.35
X79 va vbp va va sky130_fd_pr__pfet_01v8_lvt ad=0.0896 pd=0.92 as=0 ps=0 w=0.64 l=2
X80 va vbp va va sky130_fd_pr__pfet_01v8_lvt ad=0.0896 pd=0.92 as=0 ps=0 w=0.64 l=2
X81 va A VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.182 pd=1.58 as=0.182 ps=1.58 w=1.3 l=0.35
X82 va vbp va va sky130_fd_pr__pfet_01v8_lvt ad=0.0896 pd=0.92 as=0 ps=0 w=0.64 l=2
X83 vbn A g VGND sky130_fd_pr__nfet_01v8_lvt ad=0.182 pd=1.58 as=0.182 ps=1.58 w=1.3 l=0.5
X84 VGND A va VGND sky130_fd_pr__nfet_01v8_lvt ad=0.182 pd=1.58 as=0.182 ps=1.58 w=1.3 l=0.35
X85 va A VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.182 pd=1.58 as=0.182 ps=1.58 w=1.3 l=0.35
X86 va vbn va va sky130_fd_pr__pfet_01v8_lvt ad=0.0896 pd=0.92 as=0 ps=0 w=0.64 l=2
X87 vbn A g VGND sky130_fd_pr__nfet_01v8_lvt ad=0.182 pd=1.58 as=0.3705 ps=3.17 w=1.3 l=0.5
X88 va vbp va va sky130_fd_pr__pfet_01v8_lvt ad=0.0896 pd=0.92 as=0 ps=0 w=0.64 l=2
X89 VGND A va VGND sky130_fd_pr__nfet_01v8_lvt ad=0.182 pd=1.58 as=0.182 ps=1.58 w=1.3 l=0.35
X90 VGND A va VGND sky130_fd_pr__nfet_01v8_lvt ad=0.182 pd=1.58 as=0.182 ps=1.58 w=1.3 l=0.35
X91 va A VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.182 pd=1.58 as=0.182 ps=1.58 w=1.3 l=0.35
X92 va vbp va va sky130_fd_pr__pfet_01v8_lvt ad=0.0896 pd=0.92 as=0 ps=0 w=0.64 l=2
X93 va vbn va va sky130_fd_pr__pfet_01v8_lvt ad=0.0896 pd=0.92 as=0 ps=0 w=0.64 l=2
X94 va vbp va va sky130_fd_pr__pfet_01v8_lvt ad=0.0896 pd=0.92 as=0 ps=0 w=0.64 l=2
X95 va A VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.182 pd=1.58 as=0.182 ps=1.58 w=1.3 l=0.35
X96 va vbp va va sky130_fd_pr__pfet_01v8_lvt ad=0.0896 pd=0.92 as=0 ps=0 w=0.64 l=2
Cw0 A VGND 6.32544e-15
Cw1 A VPWR 1.00043e-14
Cw2 A X 1.025e-17
Cw3 A g 1.79557e-15
Cw4 A va 1.40825e-15
Cw5 A vbn 2.38949e-15
Cw6 A vbp 9.156e-17
Cw7 VGND VPWR 3.79598e-14
Cw8 VGND X 1.5818e-16
Cw9 VGND g 1.08775e-15
Cw10 VGND va 2.62828e-14
Cw11 VGND vbn 9.49167e-15
Cw12 VGND vbp 1.0121e-14
Cw13 VPWR X 5.009e-17
Cw14 VPWR g 6.589e-16
Cw15 VPWR va 1.03745e-15
Cw16 VPWR vbn 8.2666e-16
Cw17 VPWR vbp 2.71209e-15
Cw18 X g 2.1009e-16
Cw19 X va 1.045e-16
Cw20 X vbn 1.05e-18
Cw21 X vbp 1.293e-17
Cw22 g va 2.5199e-16
Cw23 g vbn 6.117e-16
Cw24 g vbp 2.9557e-16
Cw25 va vbn 1.24548e-14
Cw26 va vbp 1.24188e-14
Cw27 vbn vbp 2.08e-18
.ends bsrep_1
