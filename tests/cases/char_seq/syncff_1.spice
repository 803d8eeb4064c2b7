* Stand-in syncff_1: static master-slave flop of lvt devices, Q = D at the rising edge of CLK
.subckt syncff_1 CLK D VGND VPWR Q
* clock buffers
XPc0 clkb CLK VPWR VPWR sky130_fd_pr__pfet_01v8_lvt W=0.52 L=0.35
XNc0 clkb CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt W=1.33 L=0.35 m=6
XPc1 clkp clkb VPWR VPWR sky130_fd_pr__pfet_01v8_lvt W=0.52 L=0.35
XNc1 clkp clkb VGND VGND sky130_fd_pr__nfet_01v8_lvt W=1.33 L=0.35 m=6
* input inverter
XPd db D VPWR VPWR sky130_fd_pr__pfet_01v8_lvt W=0.52 L=0.35
XNd db D VGND VGND sky130_fd_pr__nfet_01v8_lvt W=1.33 L=0.35 m=6
* master: transparent while CLK is low
XPm1 db clkp m1 VPWR sky130_fd_pr__pfet_01v8_lvt W=0.52 L=0.35
XNm1 db clkb m1 VGND sky130_fd_pr__nfet_01v8_lvt W=1.33 L=0.35 m=6
XPm2 m2 m1 VPWR VPWR sky130_fd_pr__pfet_01v8_lvt W=0.52 L=0.35
XNm2 m2 m1 VGND VGND sky130_fd_pr__nfet_01v8_lvt W=1.33 L=0.35 m=6
XPm3 mf m2 VPWR VPWR sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XNm3 mf m2 VGND VGND sky130_fd_pr__nfet_01v8_lvt W=1.33 L=0.35 m=2
XPm4 mf clkb m1 VPWR sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XNm4 mf clkp m1 VGND sky130_fd_pr__nfet_01v8_lvt W=1.33 L=0.35 m=2
* slave: transparent while CLK is high
XPs1 m2 clkb s1 VPWR sky130_fd_pr__pfet_01v8_lvt W=0.52 L=0.35
XNs1 m2 clkp s1 VGND sky130_fd_pr__nfet_01v8_lvt W=1.33 L=0.35 m=6
XPs2 s2 s1 VPWR VPWR sky130_fd_pr__pfet_01v8_lvt W=0.52 L=0.35
XNs2 s2 s1 VGND VGND sky130_fd_pr__nfet_01v8_lvt W=1.33 L=0.35 m=6
XPs3 sf s2 VPWR VPWR sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XNs3 sf s2 VGND VGND sky130_fd_pr__nfet_01v8_lvt W=1.33 L=0.35 m=2
XPs4 sf clkp s1 VPWR sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XNs4 sf clkb s1 VGND sky130_fd_pr__nfet_01v8_lvt W=1.33 L=0.35 m=2
* output inverter
XPq Q s2 VPWR VPWR sky130_fd_pr__pfet_01v8_lvt W=0.52 L=0.35 m=2
XNq Q s2 VGND VGND sky130_fd_pr__nfet_01v8_lvt W=1.33 L=0.35 m=12
.ends
