// Functional model of the sync2_1 two-flop synchroniser.
`timescale 1ns / 1ps
`default_nettype none

module sync2_1 (
    input  wire CLK,
    input  wire D,
`ifdef USE_POWER_PINS
    inout  wire VPWR,
    inout  wire VGND,
`endif
    output wire Q
);

    reg first;
    reg second;

    always @(posedge CLK) begin
        first <= D;
        second <= first;
    end

    assign Q = second;

endmodule

`default_nettype wire
