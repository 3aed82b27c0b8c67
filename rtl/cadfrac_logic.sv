// Control logic of cadfrac
//
// The register block feeds the accumulator and, in manual mode, drives the band, pump trim, DTC span
// and gain, and the preset tap straight from its registers. Setting CTRL.enable with CTRL.manual
// starts the oscillator and divider, and two cycles later the pump and detector, when the vctrl
// preset is released. The sequencer,
// band search, LMS, lock detection and standby are not part of this cut, so early, inwin and
// div_toggle are not used yet and the STATUS flags other than cfg_error read zero.

`timescale 1ns/1ps

module cadfrac_logic (
    input  logic        clk_logic,
    input  logic        rst_n,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [5:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    output logic        pready,
    output logic        pslverr,

    input  logic        early,
    input  logic        inwin,
    input  logic        div_toggle,

    output logic [3:0]  p,
    output logic        ext,
    output logic [7:0]  code,
    output logic [2:0]  span,
    output logic [2:0]  band,
    output logic [3:0]  trim,
    output logic        cp_en,
    output logic        preset,
    output logic        ladder_en,
    output logic [4:0]  vtap,
    output logic        vco_en,
    output logic        div_en,
    output logic        pfd_en
);

    logic        enable, standby, frac_en, manual;
    logic [4:0]  nint;
    logic [15:0] frac;
    logic [13:0] gain;
    logic [2:0]  lms_mu;
    logic        run;
    logic [1:0]  closing;
    logic        closed;

    cadfrac_registers registers (
        .clk(clk_logic), .rst_n,
        .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
        .enable, .standby, .frac_en, .manual,
        .nint, .frac, .band, .cp_trim(trim), .dtc_span(span), .vtap, .dtc_gain(gain), .lms_mu,
        .locked(1'b0), .lost(1'b0), .cal_fail(1'b0), .done(1'b0)
    );

    // manual mode only
    always_ff @(posedge clk_logic) begin
        if (!rst_n)
            run <= 1'b0;
        else
            run <= enable && manual;
    end

    // The ring and divider start first, while the preset still holds vctrl against the header's turn-on
    // kick. The pump and detector join two cycles later, once fb is running, so the detector's first
    // decision pairs a reference edge with a divider edge instead of pumping for the whole first wait.
    always_ff @(posedge clk_logic) begin
        if (!rst_n)
            closing <= 2'd0;
        else
            closing <= {closing[0], run};
    end

    assign closed = closing[1] && run;

    assign vco_en = run;
    assign div_en = run;
    assign cp_en = closed;
    assign pfd_en = closed;

    // Once manual mode is set, the kept tap holds vctrl and C1 until the loop closes, so the loop starts
    // near its lock point. Before that the ladder stays off, because tap 0 would pull vctrl to 0.2 VDD.
    assign preset = manual && !closed;
    assign ladder_en = manual && !closed;

    cadfrac_accumulator accumulator (
        .clk(clk_logic), .rst_n, .run,
        .nint, .frac(frac_en ? frac : 16'd0), .gain,
        .mmd_p(p), .mmd_ext(ext), .dtc_code(code)
    );

endmodule
