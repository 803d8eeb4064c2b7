* bsrep_1 bootstrapped repeater, X = A
* The cell carries its own well taps, so the wells are tied to the rails inside it and the
* bodies connect to VPWR and VGND.

.subckt bsrep_1 A VGND VPWR X

* INPUT INVERTER
XMPI VA A VPWR VPWR sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 m=1
XMNI VA A VGND VGND sky130_fd_pr__nfet_01v8_lvt W=1.3 L=0.35 m=30

* BOOTSTRAP CAPACITORS
* Both are pfets whose source, drain and well sit on VA, so the well junction loads the
* driven plate. CB1 works in accumulation (gate VBP), CB2 in inversion (gate VBN).
XCB1 VA VBP VA VA sky130_fd_pr__pfet_01v8_lvt W=0.64 L=2 m=27
XCB2 VA VBN VA VA sky130_fd_pr__pfet_01v8_lvt W=0.64 L=2 m=27

* PRE-DRIVERS
XMPD G A VBP VBP sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.5 m=1
XMND G A VBN VGND sky130_fd_pr__nfet_01v8_lvt W=1.3 L=0.5 m=6

* PRECHARGE
XMPC VBP G VPWR VBP sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.5 m=2
XMNC VBN G VGND VGND sky130_fd_pr__nfet_01v8_lvt W=1.3 L=0.5 m=1

* OUTPUT DRIVER
* MPO's long channel weights the rising edge towards the p-devices as much as the falling
* edge, which keeps the two delays together from tt to ss.
XMPO X G VPWR VPWR sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.52 m=1
XMNO X G VGND VGND sky130_fd_pr__nfet_01v8_lvt W=1.3 L=0.35 m=1

.ends
