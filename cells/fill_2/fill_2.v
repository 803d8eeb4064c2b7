// Row fill, 2 sites wide: carries the rails, wells and implants.
`timescale 1ns / 1ps
module fill_2 (
`ifdef USE_POWER_PINS
    inout VPWR,
    inout VGND,
    inout VPB,
    inout VNB
`endif
);
endmodule
