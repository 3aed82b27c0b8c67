// Control logic of cadfrac
//
// The register block takes the channel and the preset codes over APB. In automatic mode the sequencer
// searches the band, tap and pump trim, calibrates the DTC and keeps lock, writing what it finds back
// into the registers; in manual mode the registers drive the codes directly and LMS stays frozen.
// rst_n is asserted asynchronously and released through a two-flop synchroniser, and every output that
// reaches an analog block comes from a flop with a constant reset value.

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
    output logic [3:0]  span,
    output logic [2:0]  band,
    output logic [3:0]  trim,
    output logic        cp_en,
    output logic        preset,
    output logic        ladder_en,
    output logic [4:0]  vtap,
    output logic        vco_en,
    output logic        div_en,
    output logic        pfd_en,
    output logic        out_en,
    output logic        locked,
    output logic        gear
);

    localparam logic [15:0] CAL_FRAC_LOW  = 16'd24248;
    localparam logic [15:0] CAL_FRAC_HIGH = 16'd41288;

    logic        enable, standby, frac_en, manual;
    logic [4:0]  nint;
    logic [15:0] frac_reg, frac;
    logic [2:0]  band_reg;
    logic [3:0]  trim_reg;
    logic [4:0]  vtap_reg;
    logic [13:0] gain;
    logic [2:0]  lms_mu;

    logic        band_write, tap_write, trim_write, span_write, gain_load;
    logic [2:0]  band_value;
    logic [4:0]  tap_value;
    logic [3:0]  trim_value, span_value;
    logic [13:0] gain_value;
    logic        cal_start, cal_fail_set, done_set, lost_set;

    logic        run, count_mode, cal_channel, lms_on, lms_coarse;
    logic        count_start, count_long, count_done;
    logic [10:0] count;
    logic        scale_start, scale_done;
    logic [13:0] scale_result;
    logic        in_lock, lost;
    logic [13:0] gain_next;
    logic        gain_update;

    // reset release on the clock
    logic [1:0] rst_pipe;
    logic       rst_sync_n;

    always_ff @(posedge clk_logic or negedge rst_n) begin
        if (!rst_n)
            rst_pipe <= 2'b00;
        else
            rst_pipe <= {rst_pipe[0], 1'b1};
    end

    assign rst_sync_n = rst_pipe[1];

    // Detector flags settle 3 ns after the reference edge and are sampled 10 ns later. The lock
    // detector takes inwin straight from its pin; early is registered once more for the LMS, whose
    // residue pipe counts that stage.
    logic early_q, pfd_valid;

    always_ff @(posedge clk_logic or negedge rst_sync_n) begin
        if (!rst_sync_n)
            {early_q, pfd_valid} <= 2'b00;
        else
            {early_q, pfd_valid} <= {early, pfd_en};
    end

    cadfrac_registers registers (
        .clk(clk_logic), .rst_n(rst_sync_n),
        .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
        .enable, .standby, .frac_en, .manual,
        .nint, .frac(frac_reg), .band(band_reg), .cp_trim(trim_reg), .dtc_span(span), .vtap(vtap_reg),
        .dtc_gain(gain), .lms_mu,
        .band_write, .band_value, .trim_write, .trim_value, .span_write, .span_value,
        .tap_write, .tap_value,
        .gain_write(gain_load || gain_update), .gain_value(gain_load ? gain_value : gain_next),
        .locked, .lost_set, .cal_fail_set, .done_set, .cal_start
    );

    // user channel, and the one the DTC is calibrated at
    logic [20:0] user_word, cal_word;
    logic        internal;
    logic [4:0]  cal_nint, run_nint;
    logic [15:0] cal_frac, run_frac;

    assign frac = frac_en ? frac_reg : 16'd0;
    assign user_word = {nint, frac};
    assign internal = frac < 16'd2048 || frac > 16'd63488;
    assign cal_nint = internal && nint == 5'd16 ? 5'd15 : nint;
    assign cal_frac = !internal ? frac : (nint == 5'd16 || frac[15]) ? CAL_FRAC_HIGH : CAL_FRAC_LOW;
    assign cal_word = {cal_nint, cal_frac};
    assign run_nint = cal_channel ? cal_nint : nint;
    assign run_frac = cal_channel ? cal_frac : frac;

    cadfrac_sequencer sequencer (
        .clk(clk_logic), .rst_n(rst_sync_n),
        .enable, .standby, .manual, .user_word, .cal_word,
        .band_reg, .trim_reg, .vtap_reg, .span_reg(span), .gain_reg(gain),
        .count_done, .count, .in_lock, .lost, .scale_done, .scale_result,
        .vco_en, .div_en, .cp_en, .pfd_en, .preset, .ladder_en, .out_en, .locked,
        .run, .count_mode, .cal_channel, .lms_on, .lms_coarse, .band_out(band), .tap_out(vtap),
        .trim_out(trim), .gear,
        .count_start, .count_long, .scale_start,
        .band_write, .band_value, .tap_write, .tap_value, .trim_write, .trim_value,
        .span_write, .span_value, .gain_write(gain_load), .gain_value,
        .cal_start, .cal_fail_set, .done_set, .lost_set
    );

    cadfrac_accumulator accumulator (
        .clk(clk_logic), .rst_n(rst_sync_n), .run, .count_mode,
        .nint(run_nint), .frac(run_frac), .gain,
        .lms_on(lms_on && pfd_valid), .mu(lms_coarse ? 3'd0 : lms_mu), .early_q,
        .mmd_p(p), .mmd_ext(ext), .dtc_code(code), .gain_next, .gain_update
    );

    cadfrac_counter counter (
        .clk(clk_logic), .rst_n(rst_sync_n), .div_toggle,
        .start(count_start), .long_window(count_long), .done(count_done), .count
    );

    // The PFD clears inwin at every reference edge, so the first sample after pfd_en rises is fresh.
    cadfrac_lock lock (
        .clk(clk_logic), .rst_n(rst_sync_n), .watch(pfd_en), .inwin, .in_lock, .lost
    );

    cadfrac_scale scale (
        .clk(clk_logic), .rst_n(rst_sync_n), .start(scale_start),
        .gain, .word_from(cal_word), .word_to(user_word), .done(scale_done), .result(scale_result)
    );

endmodule
