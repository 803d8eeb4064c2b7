* tap_1: ties VPB to VPWR and VNB to VGND; no devices
.subckt tap_1 VGND VPWR
.ends
