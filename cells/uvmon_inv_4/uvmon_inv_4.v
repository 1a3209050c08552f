// Symmetric inverter, four unit stages in parallel.
// Written by python3 -m uvmon.verilog from uvmon__tt_025C_1v80.lib (typical and minimum) and uvmon__ss_100C_1v60.lib (maximum).
// Each delay is the Liberty table at a grid point of its corner near FO4: the load index
// nearest four times the input's capacitance, and the slew index nearest the output
// transition there.
`timescale 1ns / 1ps
`default_nettype none

module uvmon_inv_4 (
    output wire Y,
    input  wire A
`ifdef USE_POWER_PINS
    ,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
`endif
);
    assign Y = ~A;

    specify
        // A to Y at 0.053 ns and 0.038 pF (typical), 0.12 ns and 0.038 pF (maximum)
        (A => Y) = (0.074:0.074:0.121, 0.080:0.080:0.152);
    endspecify
endmodule

`default_nettype wire
