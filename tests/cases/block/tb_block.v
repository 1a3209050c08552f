// Drives uvmon_block from vectors.txt and prints the result port once a cycle.
`timescale 1ns / 1ps
`default_nettype none

module tb_block;
    localparam CYCLES = 400;
    localparam PERIOD = 10.0;

    reg        clk = 1'b0;
    reg        clear = 1'b1;
    reg        subtract = 1'b0;
    reg  [7:0] operand = 8'd0;
    wire [7:0] result;
    reg  [9:0] stimulus [0:CYCLES-1];
    integer    cycle;
    integer    trace;

    uvmon_block dut (
        .clk(clk),
        .clear(clear),
        .subtract(subtract),
        .operand(operand),
        .result(result)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Inputs change on the falling edge and the result is read just before it.
    initial begin
        $readmemh("vectors.txt", stimulus);
        trace = $fopen("result.txt", "w");
        for (cycle = 0; cycle < CYCLES; cycle = cycle + 1) begin
            @(negedge clk);
            $fdisplay(trace, "%0d %b", cycle, result);
            {clear, subtract, operand} = stimulus[cycle];
        end
        $fclose(trace);
        $finish;
    end
endmodule

`default_nettype wire
