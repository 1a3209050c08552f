// Pipelined 8-bit add and subtract accumulator built on the Uvmon row cells.
`default_nettype none

module uvmon_block (
    input  wire       clk,
    input  wire       clear,     // synchronous, clears the accumulator
    input  wire       subtract,
    input  wire [7:0] operand,
    output wire [7:0] result
);
    // INPUT STAGE
    wire [7:0] operand_q;
    wire       subtract_q;
    wire       clear_q;

    pipeline_reg #(.WIDTH(10)) input_stage (
        .clk(clk),
        .d({clear, subtract, operand}),
        .q({clear_q, subtract_q, operand_q})
    );

    // OPERAND INVERSION
    wire [7:0] operand_n;

    genvar i;
    generate
        for (i = 0; i < 8; i = i + 1) begin : invert
            uvmon_inv_1 operand_inverter (.A(operand_q[i]), .Y(operand_n[i]));
        end
    endgenerate

    // ACCUMULATOR
    // Subtraction adds the inverted operand with a carry in of one.
    wire [7:0] addend = subtract_q ? operand_n : operand_q;
    wire [7:0] total;
    wire [7:0] sum = total + addend + {7'd0, subtract_q};

    pipeline_reg #(.WIDTH(8)) accumulator (
        .clk(clk),
        .d(clear_q ? 8'd0 : sum),
        .q(total)
    );

    // OUTPUT STAGE
    // The register holds the complement, so each port driver inverts it back.
    wire [7:0] result_n;

    pipeline_reg #(.WIDTH(8)) output_stage (
        .clk(clk),
        .d(~total),
        .q(result_n)
    );

    generate
        for (i = 0; i < 8; i = i + 1) begin : drive
            uvmon_inv_4 port_driver (.A(result_n[i]), .Y(result[i]));
        end
    endgenerate
endmodule

// A bank of positive-edge flops, one cell per bit, so that a monitor flop can take the
// place of the kit's flop in one line.
module pipeline_reg #(
    parameter WIDTH = 8
) (
    input  wire             clk,
    input  wire [WIDTH-1:0] d,
    output wire [WIDTH-1:0] q
);
    genvar i;
    generate
        for (i = 0; i < WIDTH; i = i + 1) begin : bit_
            sky130_fd_sc_hd__dfxtp_1 flop (.CLK(clk), .D(d[i]), .Q(q[i]));
        end
    endgenerate
endmodule

`default_nettype wire
