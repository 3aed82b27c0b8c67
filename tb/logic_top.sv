// Testbench top of the logic, with a stoppable clock and packed vectors for the cocotb bench

`timescale 1ns/1ps

module logic_top (
    input  logic        clock_run,
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [5:0]  paddr,
    input  logic [15:0] pwdata,
    input  logic [2:0]  sense,
    output logic [15:0] prdata,
    output logic        pready,
    output logic        pslverr,
    output logic        clk_logic,
    output logic [37:0] outputs,
    output logic [48:0] state
);

    logic [3:0] p, trim, span;
    logic       ext, cp_en, preset, ladder_en, vco_en, div_en, pfd_en, out_en, locked, gear;
    logic [7:0] code;
    logic [2:0] band;
    logic [4:0] vtap;

    // clk_logic is the inverted reference: rising 10 ns after each reference edge
    initial clk_logic = 1'b1;
    always begin
        #10;
        if (clock_run)
            clk_logic = !clk_logic;
    end

    cadfrac_logic dut (
        .clk_logic, .rst_n,
        .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
        .early(sense[2]), .inwin(sense[1]), .div_toggle(sense[0]),
        .p, .ext, .code, .span, .band, .trim, .cp_en, .preset, .ladder_en, .vtap,
        .vco_en, .div_en, .pfd_en, .out_en, .locked, .gear
    );

    assign outputs = {p, ext, code, span, band, trim, cp_en, preset, ladder_en, vtap,
                      vco_en, div_en, pfd_en, out_en, locked, gear};

    assign state = {dut.sequencer.state, dut.counter.done, dut.counter.count, dut.gain,
                    dut.scale.done, dut.scale.result, dut.registers.done, dut.registers.cfg_error,
                    dut.registers.cal_fail, dut.registers.lost};

endmodule
