* sync2_1 two-flop synchroniser, Q = D two rising edges of CLK later

.include ../syncff_1/syncff_1.spice

.subckt sync2_1 CLK D VGND VPWR Q
XFIRST CLK D VGND VPWR MID syncff_1
XSECOND CLK MID VGND VPWR Q syncff_1
.ends
