// Calibration, lock and standby sequencer
//
// After the bias wait it counts the divided ring over all 8 bands at the search tap and keeps the band
// nearest the target, finds the ladder tap nearest the lock voltage, counts |Kvco| three taps either side
// and sets the pump trim. It then closes the loop, steps the DTC span until the LMS-trained G lies
// between 200 and 255, and declares lock. Integer and near-integer channels are calibrated at a
// fraction next to the user's, whose G is then scaled to the user's channel. Standby keeps every code
// and wakes through the tap preset, with the pump at full trim and gear set for the first 150 cycles.
// An acquisition that times out starts the calibration again, twice at most, and then stops with cal_fail.

`timescale 1ns/1ps

module cadfrac_sequencer (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        enable,
    input  logic        standby,
    input  logic        manual,
    input  logic [20:0] user_word,
    input  logic [20:0] cal_word,
    input  logic [2:0]  band_reg,
    input  logic [3:0]  trim_reg,
    input  logic [4:0]  vtap_reg,
    input  logic [3:0]  span_reg,
    input  logic [13:0] gain_reg,

    input  logic        count_done,
    input  logic [10:0] count,
    input  logic        in_lock,
    input  logic        lost,
    input  logic        scale_done,
    input  logic [13:0] scale_result,

    output logic        vco_en,
    output logic        div_en,
    output logic        cp_en,
    output logic        pfd_en,
    output logic        preset,
    output logic        ladder_en,
    output logic        out_en,
    output logic        locked,
    output logic        run,
    output logic        count_mode,
    output logic        cal_channel,
    output logic        lms_on,
    output logic        lms_coarse,
    output logic [2:0]  band_out,
    output logic [4:0]  tap_out,
    output logic [3:0]  trim_out,
    output logic        gear,

    output logic        count_start,
    output logic        count_long,
    output logic        scale_start,
    output logic        band_write,
    output logic [2:0]  band_value,
    output logic        tap_write,
    output logic [4:0]  tap_value,
    output logic        trim_write,
    output logic [3:0]  trim_value,
    output logic        span_write,
    output logic [3:0]  span_value,
    output logic        gain_write,
    output logic [13:0] gain_value,
    output logic        cal_start,
    output logic        cal_fail_set,
    output logic        done_set,
    output logic        lost_set
);

    localparam logic [15:0] BIAS_CYCLES    = 16'd64;
    localparam logic [15:0] SETTLE_CYCLES  = 16'd32;
    localparam logic [15:0] PRESET_CYCLES  = 16'd25;
    localparam logic [15:0] CLOSE_CYCLES   = 16'd256;
    localparam logic [15:0] COARSE_CYCLES  = 16'd512;
    localparam logic [15:0] FINE_CYCLES    = 16'd1024;
    localparam logic [15:0] ACQUIRE_CYCLES = 16'd4096;
    localparam logic [7:0]  GEAR_CYCLES    = 8'd150;
    localparam logic [1:0]  RETRIES        = 2'd2;
    localparam logic [4:0]  SEARCH_TAP     = 5'd15;
    localparam logic [4:0]  KVCO_TAPS      = 5'd3;
    localparam logic [11:0] BAND_SCALE     = 12'd3968;
    localparam logic [10:0] TRIM_K         = 11'd1178;
    localparam logic [13:0] GAIN_RAIL      = 14'h3fff;
    localparam logic [13:0] GAIN_LOW       = 14'd12800;
    localparam logic [13:0] GAIN_HIGH      = 14'd16320;

    typedef enum logic [3:0] {
        OFF, BIAS, BAND, TAP, BRACKET, KVCO, TRIM, START, CLOSE, DTC, ACQUIRE, LOCKED, STOP, STANDBY, FAIL
    } state_t;

    state_t      state, start_next;
    logic        auto_mode;
    logic [15:0] timer;
    logic        counting;
    logic [2:0]  index;
    logic        stop_to_standby;

    logic [2:0]  search_band, best_band;
    logic [23:0] best_error;
    logic [4:0]  search_tap, tap_bits, bit_mask, tap_low, tap_high;
    logic [10:0] count_first, count_low;
    logic signed [11:0] difference;
    logic [4:0]  trim_index;
    logic [3:0]  best_trim;
    logic [24:0] best_trim_error;
    logic [4:0]  span_steps;
    logic        fine, scaling;
    logic        failed;
    logic        waking;
    logic [7:0]  gear_count;
    logic [1:0]  retries;

    // count against the target: count x 31 x 65536 / 512
    logic [23:0] scaled_count;
    logic signed [24:0] count_error;
    logic [23:0] band_error;
    logic        reaches;

    assign scaled_count = 24'(count * BAND_SCALE);
    assign count_error = $signed({1'b0, scaled_count}) - $signed({4'd0, user_word});
    assign band_error = count_error[24] ? 24'(-count_error) : count_error[23:0];
    assign reaches = !count_error[24];

    // bracket: nearer of the tap and the next
    logic signed [24:0] above, below;
    logic [4:0]  tap_chosen;

    assign above = $signed({1'b0, 24'(count_first * BAND_SCALE)}) - $signed({4'd0, user_word});
    assign below = $signed({4'd0, user_word}) - $signed({1'b0, scaled_count});
    assign tap_chosen = above <= below ? tap_bits : tap_bits + 5'd1;

    // pump trim: (trim + 8) x D x 256 against TRIM_K x word x taps / 65536
    logic [2:0]  kvco_span;
    logic [35:0] trim_product;
    logic [19:0] trim_target;
    logic [24:0] trim_trial, trim_error;
    logic        trim_ok;

    assign kvco_span = 3'(tap_high - tap_low);
    assign trim_product = 36'(TRIM_K * user_word) * kvco_span;
    assign trim_target = 20'(trim_product >> 16);
    assign trim_trial = 25'((trim_index + 5'd8) * $unsigned(difference[10:0])) << 8;
    assign trim_error = trim_trial > {5'd0, trim_target} ? trim_trial - {5'd0, trim_target}
                                                         : {5'd0, trim_target} - trim_trial;
    assign trim_ok = difference > 0 && 31'(1920 * difference) <= 31'(trim_target)
                     && 31'(trim_target) <= 31'(6016 * difference);

    // DTC span decision on the scaled gain
    logic too_big, too_small;

    assign too_big = gain_reg == GAIN_RAIL || scale_result > GAIN_HIGH;
    assign too_small = scale_result < GAIN_LOW;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= OFF;
            start_next <= ACQUIRE;
            auto_mode <= 1'b0;
            timer <= 16'd0;
            counting <= 1'b0;
            index <= 3'd0;
            stop_to_standby <= 1'b0;
            search_band <= 3'd0;
            best_band <= 3'd0;
            best_error <= 24'd0;
            search_tap <= SEARCH_TAP;
            tap_bits <= 5'd0;
            bit_mask <= 5'd0;
            tap_low <= 5'd0;
            tap_high <= 5'd0;
            count_first <= 11'd0;
            count_low <= 11'd0;
            difference <= 12'sd0;
            trim_index <= 5'd0;
            best_trim <= 4'd8;
            best_trim_error <= 25'd0;
            span_steps <= 5'd0;
            fine <= 1'b0;
            scaling <= 1'b0;
            failed <= 1'b0;
            waking <= 1'b0;
            gear <= 1'b0;
            gear_count <= 8'd0;
            retries <= 2'd0;
            {vco_en, div_en, cp_en, pfd_en, preset, ladder_en, out_en, locked} <= 8'd0;
            {run, count_mode, cal_channel, lms_on, lms_coarse} <= 5'd0;
            band_out <= 3'd0;
            tap_out <= 5'd0;
            trim_out <= 4'd8;
            {count_start, count_long, scale_start} <= 3'd0;
            {band_write, tap_write, trim_write, span_write, gain_write} <= 5'd0;
            band_value <= 3'd0;
            tap_value <= 5'd0;
            trim_value <= 4'd8;
            span_value <= 4'd8;
            gain_value <= 14'd0;
            {cal_start, cal_fail_set, done_set, lost_set} <= 4'd0;
        end else begin
            {count_start, scale_start} <= 2'd0;
            {band_write, tap_write, trim_write, span_write, gain_write} <= 5'd0;
            {cal_start, cal_fail_set, done_set, lost_set} <= 4'd0;

            // codes to the analog blocks
            band_out <= state == BAND ? search_band : band_reg;
            tap_out <= (state == BIAS || state == BAND || state == TAP || state == BRACKET || state == KVCO)
                       ? search_tap : vtap_reg;

            // wake gear
            trim_out <= trim_reg;
            if (gear) begin
                if (gear_count == 8'd0) begin
                    gear <= 1'b0;
                end else begin
                    gear_count <= gear_count - 8'd1;
                    trim_out <= 4'd15;
                end
            end

            // every measurement settles first, then counts
            if (counting && count_done)
                counting <= 1'b0;

            case (state)
                OFF: begin
                    {vco_en, div_en, cp_en, pfd_en, out_en, locked, run, lms_on} <= 8'd0;
                    // A manual preset holds vctrl from the moment manual is set.
                    preset <= manual;
                    ladder_en <= manual;
                    count_mode <= 1'b0;
                    cal_channel <= 1'b0;
                    failed <= 1'b0;
                    waking <= 1'b0;
                    retries <= 2'd0;
                    if (enable) begin
                        auto_mode <= !manual;
                        cal_start <= 1'b1;
                        if (manual) begin
                            {vco_en, div_en, run} <= 3'b111;
                            start_next <= ACQUIRE;
                            timer <= PRESET_CYCLES + 16'd1;
                            state <= START;
                        end else begin
                            {vco_en, div_en, count_mode, preset, ladder_en} <= 5'b11111;
                            cal_channel <= 1'b1;
                            search_tap <= SEARCH_TAP;
                            timer <= BIAS_CYCLES;
                            state <= BIAS;
                        end
                    end
                end

                BIAS: begin
                    timer <= timer - 16'd1;
                    if (timer == 16'd0) begin
                        search_band <= 3'd0;
                        index <= 3'd0;
                        timer <= SETTLE_CYCLES;
                        state <= BAND;
                    end
                end

                BAND: begin
                    if (!counting) begin
                        timer <= timer - 16'd1;
                        if (timer == 16'd0) begin
                            count_start <= 1'b1;
                            count_long <= 1'b0;
                            counting <= 1'b1;
                        end
                    end else if (count_done) begin
                        if (index == 3'd0 || band_error < best_error) begin
                            best_band <= search_band;
                            best_error <= band_error;
                        end
                        timer <= SETTLE_CYCLES;
                        if (index == 3'd7) begin
                            band_write <= 1'b1;
                            band_value <= (band_error < best_error) ? search_band : best_band;
                            tap_bits <= 5'd0;
                            bit_mask <= 5'd16;
                            search_tap <= 5'd16;
                            state <= TAP;
                        end else begin
                            index <= index + 3'd1;
                            search_band <= search_band + 3'd1;
                        end
                    end
                end

                TAP: begin
                    if (!counting) begin
                        timer <= timer - 16'd1;
                        if (timer == 16'd0) begin
                            count_start <= 1'b1;
                            counting <= 1'b1;
                        end
                    end else if (count_done) begin
                        timer <= SETTLE_CYCLES;
                        if (bit_mask == 5'd1) begin
                            if ((reaches ? search_tap : tap_bits) == 5'd31) begin
                                state <= FAIL;
                            end else begin
                                tap_bits <= reaches ? search_tap : tap_bits;
                                search_tap <= reaches ? search_tap : tap_bits;
                                index <= 3'd0;
                                state <= BRACKET;
                            end
                        end else begin
                            tap_bits <= reaches ? search_tap : tap_bits;
                            search_tap <= (reaches ? search_tap : tap_bits) | (bit_mask >> 1);
                            bit_mask <= bit_mask >> 1;
                        end
                    end
                end

                BRACKET: begin
                    if (!counting) begin
                        timer <= timer - 16'd1;
                        if (timer == 16'd0) begin
                            count_start <= 1'b1;
                            counting <= 1'b1;
                        end
                    end else if (count_done) begin
                        timer <= SETTLE_CYCLES;
                        if (index == 3'd0) begin
                            count_first <= count;
                            // Counts move by one with the window's phase, so only tap 0 can prove the
                            // target out of reach here.
                            if (!reaches && tap_bits == 5'd0) begin
                                state <= FAIL;
                            end else begin
                                index <= 3'd1;
                                search_tap <= tap_bits + 5'd1;
                            end
                        end else begin
                            tap_write <= 1'b1;
                            tap_value <= tap_chosen;
                            tap_low <= tap_chosen > KVCO_TAPS ? tap_chosen - KVCO_TAPS : 5'd0;
                            tap_high <= tap_chosen < 5'd31 - KVCO_TAPS ? tap_chosen + KVCO_TAPS : 5'd31;
                            search_tap <= tap_chosen > KVCO_TAPS ? tap_chosen - KVCO_TAPS : 5'd0;
                            index <= 3'd0;
                            state <= KVCO;
                        end
                    end
                end

                KVCO: begin
                    if (!counting) begin
                        timer <= timer - 16'd1;
                        if (timer == 16'd0) begin
                            count_start <= 1'b1;
                            count_long <= 1'b1;
                            counting <= 1'b1;
                        end
                    end else if (count_done) begin
                        timer <= SETTLE_CYCLES;
                        if (index == 3'd0) begin
                            count_low <= count;
                            index <= 3'd1;
                            search_tap <= tap_high;
                        end else begin
                            difference <= $signed({1'b0, count_low}) - $signed({1'b0, count});
                            trim_index <= 5'd0;
                            state <= TRIM;
                        end
                    end
                end

                TRIM: begin
                    if (trim_index < 5'd16) begin
                        if (trim_index == 5'd0 || trim_error < best_trim_error) begin
                            best_trim <= trim_index[3:0];
                            best_trim_error <= trim_error;
                        end
                        trim_index <= trim_index + 5'd1;
                    end else if (!trim_ok) begin
                        state <= FAIL;
                    end else begin
                        trim_write <= 1'b1;
                        trim_value <= best_trim;
                        {div_en, run, count_mode} <= 3'b000;
                        start_next <= CLOSE;
                        timer <= 16'd0;
                        state <= START;
                    end
                end

                // Tap preset for 0.5 us, then ring, divider and accumulator, and two cycles later the
                // pump and detector, so the detector's first edges pair.
                START: begin
                    timer <= timer + 16'd1;
                    if (timer == PRESET_CYCLES)
                        {vco_en, div_en, run} <= 3'b111;
                    if (timer == PRESET_CYCLES + 16'd2) begin
                        {preset, ladder_en, cp_en, pfd_en} <= 4'b0011;
                        lms_on <= auto_mode;
                        lms_coarse <= start_next == CLOSE;
                        timer <= start_next == CLOSE ? CLOSE_CYCLES : 16'd0;
                        state <= start_next;
                        waking <= 1'b0;
                        if (waking) begin
                            gear <= 1'b1;
                            gear_count <= GEAR_CYCLES - 8'd1;
                            trim_out <= 4'd15;
                        end
                    end
                end

                CLOSE: begin
                    timer <= timer - 16'd1;
                    if (timer == 16'd0) begin
                        span_steps <= 5'd0;
                        fine <= 1'b0;
                        scaling <= 1'b0;
                        timer <= COARSE_CYCLES;
                        state <= DTC;
                    end
                end

                DTC: begin
                    if (!scaling) begin
                        timer <= timer - 16'd1;
                        if (timer == 16'd0) begin
                            lms_on <= 1'b0;
                            scale_start <= 1'b1;
                            scaling <= 1'b1;
                        end
                    end else if (scale_done) begin
                        scaling <= 1'b0;
                        if (too_big || too_small) begin
                            if ((too_big && span_reg == 4'd0) || (!too_big && span_reg == 4'd15)
                                || span_steps == 5'd16) begin
                                state <= FAIL;
                            end else begin
                                span_write <= 1'b1;
                                span_value <= too_big ? span_reg - 4'd1 : span_reg + 4'd1;
                                span_steps <= span_steps + 5'd1;
                                fine <= 1'b0;
                                lms_on <= 1'b1;
                                lms_coarse <= 1'b1;
                                timer <= COARSE_CYCLES;
                            end
                        end else if (!fine) begin
                            fine <= 1'b1;
                            lms_on <= 1'b1;
                            lms_coarse <= 1'b0;
                            timer <= FINE_CYCLES;
                        end else if (cal_word != user_word) begin
                            gain_write <= 1'b1;
                            gain_value <= scale_result;
                            {cp_en, pfd_en, div_en, run} <= 4'b0000;
                            {preset, ladder_en} <= 2'b11;
                            cal_channel <= 1'b0;
                            start_next <= ACQUIRE;
                            timer <= 16'd0;
                            state <= START;
                        end else begin
                            lms_on <= 1'b1;
                            lms_coarse <= 1'b0;
                            cal_channel <= 1'b0;
                            timer <= 16'd0;
                            state <= ACQUIRE;
                        end
                    end
                end

                // Entered with the timer at 0, so the time-out comes exactly 4096 cycles later.
                ACQUIRE: begin
                    timer <= timer + 16'd1;
                    if (in_lock) begin
                        {out_en, locked} <= 2'b11;
                        done_set <= auto_mode;
                        retries <= 2'd0;
                        state <= LOCKED;
                    end else if (timer == ACQUIRE_CYCLES - 16'd1) begin
                        lost_set <= 1'b1;
                        timer <= 16'd0;
                        if (auto_mode && retries == RETRIES) begin
                            {cp_en, pfd_en, run, lms_on} <= 4'b0000;
                            state <= FAIL;
                        end else if (auto_mode) begin
                            retries <= retries + 2'd1;
                            cal_start <= 1'b1;
                            {cp_en, pfd_en, run, lms_on} <= 4'b0000;
                            {vco_en, div_en, count_mode, preset, ladder_en, cal_channel} <= 6'b111111;
                            search_band <= 3'd0;
                            search_tap <= SEARCH_TAP;
                            index <= 3'd0;
                            timer <= SETTLE_CYCLES;
                            state <= BAND;
                        end
                    end
                end

                LOCKED: begin
                    if (lost) begin
                        lost_set <= 1'b1;
                        {out_en, locked} <= 2'b00;
                        timer <= 16'd0;
                        if (auto_mode) begin
                            gear <= 1'b0;
                            trim_out <= trim_reg;
                            cal_start <= 1'b1;
                            {cp_en, pfd_en, run, lms_on} <= 4'b0000;
                            {vco_en, div_en, count_mode, preset, ladder_en, cal_channel} <= 6'b111111;
                            search_band <= 3'd0;
                            search_tap <= SEARCH_TAP;
                            index <= 3'd0;
                            timer <= SETTLE_CYCLES;
                            state <= BAND;
                        end else begin
                            state <= ACQUIRE;
                        end
                    end else if (standby) begin
                        {out_en, locked} <= 2'b00;
                        stop_to_standby <= 1'b1;
                        timer <= 16'd0;
                        state <= STOP;
                    end
                end

                // The output gate closes first, then the pump and detector, the divider, the ring.
                STOP: begin
                    timer <= timer + 16'd1;
                    {out_en, locked} <= 2'b00;
                    if (timer == 16'd0) begin
                        {cp_en, pfd_en, lms_on} <= 3'b000;
                        gear <= 1'b0;
                        trim_out <= trim_reg;
                    end
                    if (timer == 16'd1)
                        {div_en, run} <= 2'b00;
                    if (timer == 16'd2) begin
                        {vco_en, preset, ladder_en, count_mode} <= 4'b0000;
                        if (stop_to_standby)
                            state <= STANDBY;
                        else
                            state <= OFF;
                    end
                end

                STANDBY: begin
                    if (!standby) begin
                        {preset, ladder_en} <= 2'b11;
                        cal_channel <= 1'b0;
                        waking <= 1'b1;
                        start_next <= ACQUIRE;
                        timer <= 16'd0;
                        state <= START;
                    end
                end

                FAIL: begin
                    {vco_en, div_en, cp_en, pfd_en, preset, ladder_en, out_en, locked} <= 8'd0;
                    {run, count_mode, lms_on} <= 3'd0;
                    cal_fail_set <= !failed;
                    failed <= 1'b1;
                end

                default: state <= OFF;
            endcase

            // Clearing enable stops everything in the gate-first order from any running state.
            if (!enable && state != OFF && state != STOP) begin
                if (state == STANDBY || state == FAIL) begin
                    state <= OFF;
                end else begin
                    {out_en, locked} <= 2'b00;
                    stop_to_standby <= 1'b0;
                    timer <= 16'd0;
                    state <= STOP;
                end
            end
        end
    end

endmodule
