// Well tap: ties the n-well to VPWR and the substrate to VGND.
`timescale 1ns / 1ps
module tap_1 (
`ifdef USE_POWER_PINS
    inout VPWR,
    inout VGND
`endif
);
endmodule
