* bsrep_1 bootstrapped repeater, X = A

.subckt bsrep_1 A VGND VNB VPB VPWR X

* INPUT INVERTER
XMPI VA A VPWR VPB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 m=1
XMNI VA A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=1.3 L=0.35 m=12

* BOOTSTRAP CAPACITORS
* Both sit in the VA island, so its well junction loads the driven plate. CB1 runs in
* accumulation (gate VBP) and CB2 in inversion (gate VBN).
XCB1 VA VBP VA VA sky130_fd_pr__pfet_01v8_lvt W=0.64 L=2 m=18
XCB2 VA VBN VA VA sky130_fd_pr__pfet_01v8_lvt W=0.64 L=2 m=18

* PRE-DRIVERS
XMPD G A VBP VBP sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.5 m=3
XMND G A VBN VNB sky130_fd_pr__nfet_01v8_lvt W=1.3 L=0.5 m=12

* PRECHARGE
XMPC VBP G VPWR VBP sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.5 m=2
XMNC VBN G VGND VNB sky130_fd_pr__nfet_01v8_lvt W=1.3 L=0.5 m=1

* OUTPUT DRIVER
XMPO X G VPWR VPB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 m=1
XMNO X G VGND VNB sky130_fd_pr__nfet_01v8_lvt W=1.3 L=0.35 m=3

.ends
