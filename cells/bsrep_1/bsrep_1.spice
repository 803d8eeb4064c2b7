* bsrep_1 bootstrapped repeater, X = A

.subckt bsrep_1 A VGND VNB VPB VPWR X

* INPUT INVERTER
XMPI VA A VPWR VPB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 m=1
XMNI VA A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=1.3 L=0.35 m=12

* BOOTSTRAP CAPACITORS
* Both are pfet capacitors in n-well islands tied to the higher plate, so the whole gate
* capacitance couples the plates. CB1 shares the VBP island with MPC and MPD.
XCB1 VBP VA VBP VBP sky130_fd_pr__pfet_01v8_lvt W=0.85 L=2 m=14
XCB2 VA VBN VA VA sky130_fd_pr__pfet_01v8_lvt W=0.85 L=2 m=14

* PRE-DRIVERS
XMPD G A VBP VBP sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35 m=3
XMND G A VBN VNB sky130_fd_pr__nfet_01v8_lvt W=1.3 L=0.35 m=12

* PRECHARGE
XMPC VBP G VPWR VBP sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35 m=2
XMNC VBN G VGND VNB sky130_fd_pr__nfet_01v8_lvt W=1.3 L=0.35 m=1

* KEEPER
* MPD leaks into G while A is held high, and G drains only through MNC, whose gate is G.
* A long-channel nfet holds G near ground and bleeds little of a negative boost.
XMNK G A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 m=1

* OUTPUT DRIVER
XMPO X G VPWR VPB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 m=1
XMNO X G VGND VNB sky130_fd_pr__nfet_01v8_lvt W=1.3 L=0.35 m=3

.ends
