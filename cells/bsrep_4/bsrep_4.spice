* bsrep_4 bootstrapped repeater, X = A, with four times the output drive of bsrep_1
* The cell carries its own well taps, so the wells are tied to the rails inside it and the
* bodies connect to VPWR and VGND.

.subckt bsrep_4 A VGND VPWR X

* INPUT INVERTER
XMPI VA A VPWR VPWR sky130_fd_pr__pfet_01v8_lvt W=0.47 L=0.35 m=5
XMNI VA A VGND VGND sky130_fd_pr__nfet_01v8_lvt W=1.3 L=0.35 m=130

* BOOTSTRAP CAPACITORS
* Both are pfets whose source, drain and well sit on VA, so the well junction loads the
* driven plate. CB1 works in accumulation (gate VBP), CB2 in inversion (gate VBN). The met2
* fingers drawn over both islands add to CB1 and CB2 in the extraction, as wiring.
XCB1 VA VBP VA VA sky130_fd_pr__pfet_01v8_lvt W=0.64 L=2 m=57
XCB2 VA VBN VA VA sky130_fd_pr__pfet_01v8_lvt W=0.64 L=2 m=108

* PRE-DRIVERS
XMPD G A VBP VBP sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.5 m=10
XMND G A VBN VGND sky130_fd_pr__nfet_01v8_lvt W=1.3 L=0.5 m=10

* PRECHARGE
XMPC VBP G VPWR VBP sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.5 m=2
XMNC VBN G VGND VGND sky130_fd_pr__nfet_01v8_lvt W=1.3 L=0.5 m=3

* OUTPUT DRIVER
XMPO X G VPWR VPWR sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.52 m=4
XMNO X G VGND VGND sky130_fd_pr__nfet_01v8_lvt W=1.3 L=0.35 m=4

.ends
