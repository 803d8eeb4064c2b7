* rep_inv_4 plain lvt repeater, Y = !A, with the sites of bsrep_4
* The cell carries its own well taps, so the bodies connect to VPWR and VGND. One device
* stands for the fingers of every segment between taps.

.subckt rep_inv_4 A VGND VPWR Y
XMP Y A VPWR VPWR sky130_fd_pr__pfet_01v8_lvt W=0.52 L=0.35 m=7
XMN Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt W=1.33 L=0.35 m=768
.ends
