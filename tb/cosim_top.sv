// Logic as seen from ngspice: preset codes written through APB after reset, then enabled in manual mode

`timescale 1ns/1ps

module cosim_top #(
    parameter int NINT        = 12,
    parameter int FRAC        = 0,
    parameter int BAND        = 0,
    parameter int CPTRIM      = 8,
    parameter int DTCSPAN     = 0,
    parameter int G           = 0,
    parameter int VTAP        = 0,
    parameter int RELEASE_PS  = -1,
    parameter int HOLD_PRESET = 0,
    parameter int PRELOAD     = 0,
    parameter int CLOSE_LATE  = 0,
    parameter int OUT_AT_RELEASE = 0
) (
    input  logic       clk_logic,
    input  logic       early,
    input  logic       inwin,
    input  logic       div_toggle,
    output logic [3:0] p,
    output logic       ext,
    output logic [7:0] code,
    output logic [3:0] span,
    output logic [2:0] band,
    output logic [3:0] trim,
    output logic       cp_en,
    output logic       preset,
    output logic       ladder_en,
    output logic [4:0] vtap,
    output logic       vco_en,
    output logic       div_en,
    output logic       pfd_en,
    output logic       out_en,
    output logic       locked,
    output logic       gear
);

    logic        rst_n = 1'b0;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [5:0]  paddr = '0;
    logic [15:0] pwdata = '0;
    logic [15:0] prdata;
    logic        pready, pslverr;
    logic        vco_en_logic, div_en_logic, preset_logic, ladder_en_logic, cp_en_logic, pfd_en_logic, out_en_logic;

    cadfrac_logic dut (
        .clk_logic, .rst_n,
        .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
        .early, .inwin, .div_toggle,
        .p, .ext, .code, .span, .band, .trim, .cp_en(cp_en_logic),
        .preset(preset_logic), .ladder_en(ladder_en_logic), .vtap,
        .vco_en(vco_en_logic), .div_en(div_en_logic), .pfd_en(pfd_en_logic), .out_en(out_en_logic), .locked,
        .gear
    );

    // Release on a reference edge
    // With RELEASE_PS set, the ring and divider start together at the detector's reference edge (the
    // falling clk_logic edge) plus that delay, so a run started in lock can place its first fb edge on a
    // reference edge. The logic itself changes them on rising edges, halfway between detector edges.
    logic vco_en_edge = 1'b0, div_en_edge = 1'b0;
    logic vco_en_late = 1'b0, div_en_late = 1'b0;

    always @(negedge clk_logic) begin
        vco_en_edge <= vco_en_logic;
        div_en_edge <= div_en_logic;
    end

    always @(vco_en_edge) vco_en_late <= #(RELEASE_PS * 1ps) vco_en_edge;
    always @(div_en_edge) div_en_late <= #(RELEASE_PS * 1ps) div_en_edge;

    assign vco_en = RELEASE_PS < 0 ? vco_en_logic : vco_en_late;
    assign div_en = RELEASE_PS < 0 ? div_en_logic : div_en_late;

    // The logic enables the output once it declares lock, 64 cycles in. A run started in lock that is
    // shorter than that can enable it with the ring instead.
    assign out_en = OUT_AT_RELEASE != 0 ? vco_en : out_en_logic;

    // A run started in lock keeps the control voltages of its initial condition, not the ladder tap.
    assign preset = HOLD_PRESET != 0 ? 1'b0 : preset_logic;
    assign ladder_en = HOLD_PRESET != 0 ? 1'b0 : ladder_en_logic;

    // Late close
    // With CLOSE_LATE the pump and detector start that many logic cycles after the logic enables them, so
    // that a divider whose first edge comes more than a reference period after release still makes that
    // edge before the loop closes. They stop as soon as the logic says. The logic's outputs are unknown
    // before its first clock edge, and an unknown let into the pipes came out CLOSE_LATE cycles later as a
    // one-cycle pulse on cp_en and pfd_en in ngspice, so only a known high enters them.
    generate
        if (CLOSE_LATE > 0) begin : late_close
            logic [CLOSE_LATE - 1:0] cp_en_pipe = '0, pfd_en_pipe = '0;
            always @(posedge clk_logic) begin
                cp_en_pipe <= {cp_en_pipe, cp_en_logic === 1'b1};
                pfd_en_pipe <= {pfd_en_pipe, pfd_en_logic === 1'b1};
            end
            assign cp_en = cp_en_logic & cp_en_pipe[CLOSE_LATE - 1];
            assign pfd_en = pfd_en_logic & pfd_en_pipe[CLOSE_LATE - 1];
        end else begin : prompt_close
            assign cp_en = cp_en_logic;
            assign pfd_en = pfd_en_logic;
        end
    endgenerate

    task automatic write_register(input logic [3:0] word, input logic [15:0] value);
        psel    <= 1'b1;
        penable <= 1'b0;
        pwrite  <= 1'b1;
        paddr   <= {word, 2'b00};
        pwdata  <= value;
        @(posedge clk_logic);
        penable <= 1'b1;
        @(posedge clk_logic);
        psel    <= 1'b0;
        penable <= 1'b0;
    endtask

    // The tap and manual mode go first, so the preset settles while the rest is written. With PRELOAD the
    // registers are forced instead, together with the end of reset, which saves the bus writes and two
    // reset cycles in a run that starts in lock.
    initial begin
        @(posedge clk_logic);
        if (PRELOAD == 0)
            repeat (2) @(posedge clk_logic);
        rst_n <= 1'b1;
        if (PRELOAD != 0) begin
            force dut.registers.vtap = 5'(VTAP);
            force dut.registers.manual = 1'b1;
            force dut.registers.frac_en = FRAC != 0;
            force dut.registers.standby = 1'b0;
            force dut.registers.nint = 5'(NINT);
            force dut.registers.frac = 16'(FRAC);
            force dut.registers.band = 3'(BAND);
            force dut.registers.cp_trim = 4'(CPTRIM);
            force dut.registers.dtc_span = 4'(DTCSPAN);
            force dut.registers.dtc_gain = 14'(G);
            @(posedge clk_logic);
            force dut.registers.enable = 1'b1;
        end else begin
            @(posedge clk_logic);
            write_register(4'd6, 16'(VTAP));
            write_register(4'd0, {12'd0, 1'b1, FRAC != 0, 1'b0, 1'b0});
            write_register(4'd1, 16'(NINT));
            write_register(4'd2, 16'(FRAC));
            write_register(4'd3, 16'(BAND));
            write_register(4'd4, 16'(CPTRIM));
            write_register(4'd5, 16'(DTCSPAN));
            write_register(4'd7, 16'(G));
            write_register(4'd0, {12'd0, 1'b1, FRAC != 0, 1'b0, 1'b1});
        end
    end

endmodule
