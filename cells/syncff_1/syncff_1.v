// Functional model of the syncff_1 synchroniser flop.
`timescale 1ns / 1ps
`default_nettype none

module syncff_1 (
    input  wire CLK,
    input  wire D,
`ifdef USE_POWER_PINS
    inout  wire VPWR,
    inout  wire VGND,
`endif
    output wire Q
);

    reg state;

    always @(posedge CLK)
        state <= D;

    assign Q = state;

endmodule

`default_nettype wire
