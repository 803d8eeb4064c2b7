// Functional model of the rep_inv_4 plain repeater.
`timescale 1ns / 1ps
`default_nettype none

module rep_inv_4 (
    input  wire A,
`ifdef USE_POWER_PINS
    inout  wire VPWR,
    inout  wire VGND,
`endif
    output wire Y
);

    not (Y, A);

endmodule

`default_nettype wire
