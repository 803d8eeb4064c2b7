// Functional model of the bsrep_4 bootstrapped repeater.
`timescale 1ns / 1ps
`default_nettype none

module bsrep_4 (
    input  wire A,
`ifdef USE_POWER_PINS
    inout  wire VPWR,
    inout  wire VGND,
`endif
    output wire X
);

    buf (X, A);

endmodule

`default_nettype wire
