// Register block with its APB port
//
// Registers are written and read through a small APB port on clk_logic, one 16-bit register a word.
// An NINT outside 12 to 16, or 16 together with a nonzero FRAC, is refused: the write is dropped and
// the sticky cfg_error is set until STATUS is written with that bit high.

`timescale 1ns/1ps

module cadfrac_registers (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [5:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    output logic        pready,
    output logic        pslverr,

    output logic        enable,
    output logic        standby,
    output logic        frac_en,
    output logic        manual,
    output logic [4:0]  nint,
    output logic [15:0] frac,
    output logic [2:0]  band,
    output logic [3:0]  cp_trim,
    output logic [2:0]  dtc_span,
    output logic [4:0]  vtap,
    output logic [13:0] dtc_gain,
    output logic [2:0]  lms_mu,

    input  logic        locked,
    input  logic        lost,
    input  logic        cal_fail,
    input  logic        done
);

    // word addresses
    localparam logic [3:0] CTRL    = 4'd0;
    localparam logic [3:0] NINT    = 4'd1;
    localparam logic [3:0] FRAC    = 4'd2;
    localparam logic [3:0] BAND    = 4'd3;
    localparam logic [3:0] CPTRIM  = 4'd4;
    localparam logic [3:0] DTCSPAN = 4'd5;
    localparam logic [3:0] VTAP    = 4'd6;
    localparam logic [3:0] DTCGAIN = 4'd7;
    localparam logic [3:0] LMSMU   = 4'd8;
    localparam logic [3:0] STATUS  = 4'd9;

    logic [3:0] word;
    logic       write;
    logic       cfg_error;
    logic       nint_bad;
    logic       frac_bad;

    assign word = paddr[5:2];
    assign write = psel && penable && pwrite;
    assign pready = 1'b1;
    assign pslverr = 1'b0;

    assign nint_bad = pwdata[15:5] != '0 || pwdata[4:0] < 5'd12 || pwdata[4:0] > 5'd16
                      || (pwdata[4:0] == 5'd16 && frac != '0);
    assign frac_bad = nint == 5'd16 && pwdata != '0;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            {enable, standby, frac_en, manual} <= '0;
            nint      <= 5'd16;
            frac      <= '0;
            band      <= '0;
            cp_trim   <= 4'd8;
            dtc_span  <= '0;
            vtap      <= '0;
            dtc_gain  <= '0;
            lms_mu    <= '0;
            cfg_error <= 1'b0;
        end else if (write) begin
            case (word)
                CTRL:    {manual, frac_en, standby, enable} <= pwdata[3:0];
                NINT:    if (nint_bad) cfg_error <= 1'b1; else nint <= pwdata[4:0];
                FRAC:    if (frac_bad) cfg_error <= 1'b1; else frac <= pwdata;
                BAND:    band <= pwdata[2:0];
                CPTRIM:  cp_trim <= pwdata[3:0];
                DTCSPAN: dtc_span <= pwdata[2:0];
                VTAP:    vtap <= pwdata[4:0];
                DTCGAIN: dtc_gain <= pwdata[13:0];
                LMSMU:   lms_mu <= pwdata[2:0];
                STATUS:  if (pwdata[3]) cfg_error <= 1'b0;
                default: ;
            endcase
        end
    end

    always_comb begin
        case (word)
            CTRL:    prdata = {12'd0, manual, frac_en, standby, enable};
            NINT:    prdata = {11'd0, nint};
            FRAC:    prdata = frac;
            BAND:    prdata = {13'd0, band};
            CPTRIM:  prdata = {12'd0, cp_trim};
            DTCSPAN: prdata = {13'd0, dtc_span};
            VTAP:    prdata = {11'd0, vtap};
            DTCGAIN: prdata = {2'd0, dtc_gain};
            LMSMU:   prdata = {13'd0, lms_mu};
            STATUS:  prdata = {11'd0, done, cfg_error, cal_fail, lost, locked};
            default: prdata = '0;
        endcase
    end

endmodule
