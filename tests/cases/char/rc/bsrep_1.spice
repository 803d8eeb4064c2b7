* RC stand-in for bsrep_1: 1 kohm into 1 pF, and 0.5 nW from the supply at 0.5 V
.subckt bsrep_1 A VGND VPWR X
rseries A X 1k
cground X VGND 1p
rleak VPWR VGND 500meg
.ends
