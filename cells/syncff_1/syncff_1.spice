* syncff_1 metastability-hardened master-slave flop, Q = D at the rising edge of CLK
* The cell's own well tap ties the bodies to VPWR and VGND. Both latches are transparent while
* their input is open: the master while CLK is low, the slave while CLK is high.

.subckt syncff_1 CLK D VGND VPWR Q

* CLOCK INVERTERS
XMPCN CLKN CLK VPWR VPWR sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.55 m=1
XMNCN CLKN CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt W=1 L=0.55 m=1
XMPCP CLKP CLKN VPWR VPWR sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.55 m=1
XMNCP CLKP CLKN VGND VGND sky130_fd_pr__nfet_01v8_lvt W=1 L=0.55 m=1

* MASTER INPUT
* A clocked inverter rather than a gate keeps D's driver off M1 and balances the master's nodes.
XMPI1 PI D VPWR VPWR sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.55 m=1
XMPI2 M1 CLKP PI VPWR sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.55 m=1
XMNI2 M1 CLKN NI VGND sky130_fd_pr__nfet_01v8_lvt W=1 L=0.55 m=1
XMNI1 NI D VGND VGND sky130_fd_pr__nfet_01v8_lvt W=1 L=0.55 m=1

* MASTER LATCH
* The latch p devices keep L 0.35, which gives the least tau. Every other p device is at L 0.55,
* because at ff, 25 C, 0.35 V an lvt p device at L 0.35 leaks about as much as the n device
* beside it conducts. The lvt n device conducts more at L 0.55 than at 0.35 at every corner, so
* every n device takes L 0.55. L 0.5 is avoided because it lies on the boundary of two of the
* kit's model bins, where ngspice's operating point of the master input stack went singular.
XMPM1 M2 M1 VPWR VPWR sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 m=1
XMNM1 M2 M1 VGND VGND sky130_fd_pr__nfet_01v8_lvt W=2 L=0.55 m=1
XMPM2 PM M2 VPWR VPWR sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 m=1
XMPM3 M1 CLKN PM VPWR sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 m=1
XMNM3 M1 CLKP NM VGND sky130_fd_pr__nfet_01v8_lvt W=2 L=0.55 m=1
XMNM2 NM M2 VGND VGND sky130_fd_pr__nfet_01v8_lvt W=2 L=0.55 m=1

* SLAVE INPUT
XMPT S1 CLKN M2 VPWR sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.55 m=1
XMNT S1 CLKP M2 VGND sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.55 m=1

* SLAVE LATCH
* The feedback is a clocked inverter, because its clock devices sit at full gate drive beside
* the data devices and add no node, where a transmission gate passes a mid-rail level at half
* drive and adds one.
XMPS1 S2 S1 VPWR VPWR sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 m=1
XMNS1 S2 S1 VGND VGND sky130_fd_pr__nfet_01v8_lvt W=2 L=0.55 m=1
XMPS2 PS S2 VPWR VPWR sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 m=1
XMPS3 S1 CLKP PS VPWR sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 m=1
XMNS3 S1 CLKN NS VGND sky130_fd_pr__nfet_01v8_lvt W=2 L=0.55 m=1
XMNS2 NS S2 VGND VGND sky130_fd_pr__nfet_01v8_lvt W=2 L=0.55 m=1

* OUTPUT INVERTER
XMPQ Q S2 VPWR VPWR sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.55 m=1
XMNQ Q S2 VGND VGND sky130_fd_pr__nfet_01v8_lvt W=1 L=0.55 m=1

.ends
