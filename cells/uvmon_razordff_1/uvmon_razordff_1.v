// Razor flop: Q takes D at the rising edge, and ERR flags a change of D in the high phase.
`timescale 1ns / 1ps
`default_nettype none

module uvmon_razordff_1 (
    output reg  Q,
    output reg  ERR,
    input  wire CLK,
    input  wire D
`ifdef USE_POWER_PINS
    ,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
`endif
);
    reg shadow;

    // MAIN FLOP
    always @(posedge CLK)
        Q <= D;

    // SHADOW LATCH, TRANSPARENT WHILE CLK IS HIGH
    always @(CLK or D)
        if (CLK)
            shadow = D;

    // ERROR LATCH, TRANSPARENT WHILE CLK IS LOW
    // ERR compares the value taken at the rising edge with the value D held at the falling
    // edge, and keeps that result through the next high phase.
    always @(CLK or Q or shadow)
        if (!CLK)
            ERR = Q ^ shadow;
endmodule

`default_nettype wire
