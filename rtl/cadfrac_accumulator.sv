// Fractional accumulator, divider word and DTC code
//
// A 16-bit first-order accumulator adds the fraction once a reference cycle and its carry selects
// N+1 for the divider. The DTC code is round(G (1 - r)) limited to 255, where r is the residue left
// in the accumulator. The MMD registers its word at the fb edge that starts a division, so a word
// written at logic edge k ends its division at detector edge k+2, and the code is delayed one cycle
// to arrive at that same edge.

`timescale 1ns/1ps

module cadfrac_accumulator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic [4:0]  nint,
    input  logic [15:0] frac,
    input  logic [13:0] gain,
    output logic [3:0]  mmd_p,
    output logic        mmd_ext,
    output logic [7:0]  dtc_code
);

    logic [15:0] residue;
    logic [16:0] sum;
    logic [4:0]  ratio;

    assign sum = {1'b0, residue} + {1'b0, frac};
    assign ratio = nint + {4'd0, sum[16]};

    // MMD word: ext selects 8 + p[2:0], otherwise 16 + p[3:0]
    function automatic logic [4:0] mmd_word(input logic [4:0] divide);
        if (divide < 5'd16)
            mmd_word = {1'b0, 3'(divide - 5'd8), 1'b1};
        else
            mmd_word = {divide[3:0], 1'b0};
    endfunction

    // round(G (1 - r)): 6 + 16 fraction bits in the product
    logic [16:0] complement;
    logic [30:0] product;
    logic [8:0]  rounded;

    assign complement = 17'h10000 - {1'b0, residue};
    assign product = gain * complement;
    assign rounded = 9'((product + 31'h200000) >> 22);

    always_ff @(posedge clk) begin
        if (!rst_n || !run) begin
            residue  <= '0;
            {mmd_p, mmd_ext} <= mmd_word(nint);
            dtc_code <= '0;
        end else begin
            residue  <= sum[15:0];
            {mmd_p, mmd_ext} <= mmd_word(ratio);
            // code from the residue before this edge, one cycle behind the word
            dtc_code <= rounded[8] ? 8'd255 : rounded[7:0];
        end
    end

endmodule
