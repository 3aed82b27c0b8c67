"""Accumulator, DTC code pairing, LMS, gain scaling and register checks of the RTL in Icarus."""

import json
import shutil
import subprocess
from pathlib import Path

import pytest

from cadfrac.model import calibration as cal

ROOT = Path(__file__).resolve().parent.parent

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog not installed")

BENCH = r"""
`timescale 1ns/1ps
module bench;
    logic clk = 0, rst_n = 0, psel = 0, penable = 0, pwrite = 0;
    logic [5:0] paddr = 0;
    logic [15:0] pwdata = 0, prdata;
    logic pready, pslverr;
    logic [3:0] p, trim, span;
    logic ext, cp_en, preset, ladder_en, vco_en, div_en, pfd_en, out_en, locked;
    logic [7:0] code;
    logic [2:0] band;
    logic [4:0] vtap;

    cadfrac_logic dut (.clk_logic(clk), .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata,
        .pready, .pslverr, .early(1'b0), .inwin(1'b0), .div_toggle(1'b0), .p, .ext, .code, .span,
        .band, .trim, .cp_en, .preset, .ladder_en, .vtap, .vco_en, .div_en, .pfd_en, .out_en, .locked, .gear());

    always #10 clk = !clk;

    task automatic write(input int word, input int value);
        @(posedge clk);
        psel <= 1; pwrite <= 1; penable <= 0; paddr <= 6'(word * 4); pwdata <= 16'(value);
        @(posedge clk);
        penable <= 1;
        @(posedge clk);
        psel <= 0; penable <= 0;
    endtask

    task automatic read(input int word);
        @(posedge clk);
        psel <= 1; pwrite <= 0; penable <= 0; paddr <= 6'(word * 4);
        @(posedge clk);
        penable <= 1;
        #1 $display("read %0d %0d", word, prdata);
        @(posedge clk);
        psel <= 0; penable <= 0;
    endtask

    initial begin
        repeat (2) @(posedge clk);
        rst_n <= 1;
        SEQUENCE
        $finish;
    end
endmodule
"""


def simulate(tmp_path, sequence, bench=BENCH):
    path = tmp_path / "bench.sv"
    path.write_text(bench.replace("SEQUENCE", sequence))
    binary = tmp_path / "bench.vvp"
    sources = [str(path) for path in sorted((ROOT / "rtl").glob("*.sv"))]
    subprocess.run(["iverilog", "-g2012", "-s", "bench", "-o", str(binary), str(path), *sources],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    return result.stdout.splitlines()


def expected_sequence(nint, frac, gain, cycles):
    """Ratio and DTC code after each logic edge once the loop runs."""
    residue, ratios, codes = 0, [], []
    for _ in range(cycles):
        total = residue + frac
        code = min(255, (gain * (65536 - residue) + (1 << 21)) >> 22)
        residue = total & 0xFFFF
        ratios.append(nint + (total >> 16))
        codes.append(code)
    return ratios, codes


def ratio_of(p, ext):
    return 8 + (p & 7) if ext else 16 + p


MONITOR = """
        write(6, 19); write(1, NINT); write(2, FRAC); write(7, GAIN); write(0, 16'b1101);
        repeat (40) begin @(posedge clk); #1 $display("cycle %0d %0d %0d %0d", p, ext, code, div_en); end
"""


@pytest.mark.parametrize("nint, frac, gain", [(12, 24248, 230 * 64), (14, 16384, 200 * 64 + 37), (13, 49152, 255 * 64 + 63)])
def test_ratio_and_code_pairing(tmp_path, nint, frac, gain):
    sequence = MONITOR.replace("NINT", str(nint)).replace("FRAC", str(frac)).replace("GAIN", str(gain))
    lines = [line.split()[1:] for line in simulate(tmp_path, sequence) if line.startswith("cycle")]
    running = [[int(word) for word in line] for line in lines if line[3] == "1"]
    # div_en rises one edge before the first update, with the word and code of the step before r = 0
    assert ratio_of(running[0][0], running[0][1]) == nint + 1
    assert running[0][2] == cal.dtc_code(gain, 65536 - frac)
    ratios = [ratio_of(p, ext) for p, ext, _, _ in running[1:]]
    codes = [code for _, _, code, _ in running[1:]]
    want_ratios, want_codes = expected_sequence(nint, frac, gain, len(ratios))
    assert ratios == want_ratios
    assert codes == want_codes
    # the code follows its own residue, one edge after the word it is paired with
    assert codes[1] != codes[0]


def test_integer_channel_holds_code_at_gain(tmp_path):
    sequence = MONITOR.replace("NINT", "16").replace("FRAC", "0").replace("GAIN", str(230 * 64 + 40))
    lines = [line.split()[1:] for line in simulate(tmp_path, sequence) if line.startswith("cycle")]
    running = [[int(word) for word in line] for line in lines if line[3] == "1"]
    assert {ratio_of(p, ext) for p, ext, _, _ in running} == {16}
    assert {code for _, _, code, _ in running} == {231}


@pytest.mark.parametrize("nint, frac, refused", [(11, 0, True), (17, 0, True), (12, 0, False), (16, 0, False)])
def test_nint_range(tmp_path, nint, frac, refused):
    sequence = f"write(1, {nint}); read(1); read(9);"
    reads = dict(tuple(int(word) for word in line.split()[1:]) for line in simulate(tmp_path, sequence)
                 if line.startswith("read"))
    assert bool(reads[9] & 8) == refused
    assert reads[1] == (16 if refused else nint)


def test_sixteen_with_fraction_refused(tmp_path):
    sequence = "write(1, 12); write(2, 100); write(1, 16); read(1); read(9); write(9, 8); read(9);"
    lines = [line for line in simulate(tmp_path, sequence) if line.startswith("read")]
    assert lines == ["read 1 12", "read 9 8", "read 9 0"]
    sequence = "write(1, 16); write(2, 100); read(2); read(9);"
    lines = [line for line in simulate(tmp_path, sequence) if line.startswith("read")]
    assert lines == ["read 2 0", "read 9 8"]


UNIT = r"""
`timescale 1ns/1ps
module bench;
    logic clk = 0, rst_n = 0, run = 0, lms_on = 0, early = 0, early_q = 0;
    logic [13:0] gain = GAIN, gain_next;
    logic gain_update;
    logic [3:0] p;
    logic ext;
    logic [7:0] code;
    logic [EDGES-1:0] pattern = PATTERN;

    cadfrac_accumulator dut (.clk, .rst_n, .run, .count_mode(1'b0), .nint(5'd13), .frac(16'dFRAC),
        .gain, .lms_on, .mu(3'dMU), .early_q, .mmd_p(p), .mmd_ext(ext), .dtc_code(code), .gain_next,
        .gain_update);

    always #10 clk = !clk;

    always @(posedge clk) begin
        early_q <= early;
        if (gain_update) gain <= gain_next;
    end

    initial begin
        repeat (2) @(posedge clk);
        rst_n <= 1;
        @(negedge clk);
        run = 1;
        for (int k = 0; k < EDGES; k++) begin
            early = pattern[k];
            lms_on = k >= 2;
            @(posedge clk);
            #1 $display("edge %0d %0d %0d", gain, code, ext ? 8 + (p & 7) : 16 + p);
            @(negedge clk);
        end
        $finish;
    end
endmodule
"""


@pytest.mark.parametrize("frac, mu", [(24248, 0), (16384, 3), (49152, 2), (1000, 0), (65000, 1)])
def test_lms_matches_the_model(tmp_path, frac, mu):
    edges = 200
    pattern = [(k * 7 + k // 3) % 5 < 2 for k in range(edges)]
    bench = (UNIT.replace("EDGES", str(edges)).replace("FRAC", str(frac)).replace("MU", str(mu))
             .replace("GAIN", str(14000))
             .replace("PATTERN", f"{edges}'b" + "".join("1" if bit else "0" for bit in reversed(pattern))))
    lines = [line.split()[1:] for line in simulate(tmp_path, "", bench) if line.startswith("edge")]
    rtl = [tuple(int(word) for word in line) for line in lines]
    model = cal.Accumulator(13, frac, gain=14000, mu=mu)
    expect = []
    for k in range(edges):
        model.lms = k >= 2
        model.edge(pattern[k])
        expect.append((model.gain, model.code, model.ratio))
    assert rtl == expect
    assert len({gain for gain, _, _ in rtl}) > 2


SCALE = r"""
`timescale 1ns/1ps
module bench;
    logic clk = 0, rst_n = 0, start = 0, done;
    logic [13:0] result;

    cadfrac_scale dut (.clk, .rst_n, .start, .gain(14'dGAIN), .word_from(21'dFROM), .word_to(21'dTO),
        .done, .result);

    always #10 clk = !clk;

    initial begin
        repeat (2) @(posedge clk);
        rst_n <= 1;
        @(posedge clk);
        start <= 1;
        @(posedge clk);
        start <= 0;
        @(posedge done);
        @(negedge clk);
        $display("result %0d", result);
        $finish;
    end
endmodule
"""


@pytest.mark.parametrize("gain, word_from, word_to", [
    (15360, 15 * 65536 + 41288, 16 * 65536), (14000, 12 * 65536 + 24248, 12 * 65536),
    (16383, 14 * 65536 + 41288, 14 * 65536 + 65535), (16000, 16 * 65536, 12 * 65536),
    (12345, 13 * 65536 + 5, 13 * 65536 + 5)])
def test_gain_scaling_matches_the_model(tmp_path, gain, word_from, word_to):
    bench = SCALE.replace("GAIN", str(gain)).replace("FROM", str(word_from)).replace("TO", str(word_to))
    lines = [line for line in simulate(tmp_path, "", bench) if line.startswith("result")]
    assert lines == [f"result {cal.scale_gain(gain, word_from, word_to)}"]


def flops(tmp_path):
    """Every flop bit of the flattened logic as Yosys reads it, with its reset net and reset value."""
    netlist = tmp_path / "logic.json"
    sources = " ".join(str(path) for path in sorted((ROOT / "rtl").glob("*.sv")))
    script = (f"read_slang {sources} --top cadfrac_logic; hierarchy -top cadfrac_logic; proc; flatten; "
              f"opt_clean; write_json {netlist}")
    subprocess.run(["yosys", "-q", "-p", script], check=True, capture_output=True, text=True)
    module = json.loads(netlist.read_text())["modules"]["cadfrac_logic"]
    names = {}
    for name, net in module["netnames"].items():
        for bit in net["bits"]:
            names.setdefault(bit, set()).add(name)
    found = []
    for cell in module["cells"].values():
        kind = cell["type"]
        if "ff" not in kind and "latch" not in kind:
            continue
        connections = cell["connections"]
        load = connections.get("ALOAD", [None])[0]
        for bit, value in zip(connections["Q"], connections.get("AD", [None] * len(connections["Q"]))):
            found.append((kind, names.get(load, set()), int(cell["parameters"].get("ALOAD_POLARITY", "1"), 2),
                          value, names.get(bit, set())))
    return found


@pytest.mark.skipif(shutil.which("yosys") is None, reason="yosys not installed")
def test_every_flop_takes_the_synchronised_reset(tmp_path):
    found = flops(tmp_path)
    assert len(found) > 400
    assert {kind for kind, *_ in found} == {"$aldff"}
    assert all(polarity == 0 and value in ("0", "1") for _, _, polarity, value, _ in found)
    raw = [outputs for _, load, _, _, outputs in found if "rst_n" in load]
    synced = [outputs for _, load, _, _, outputs in found if "rst_sync_n" in load]
    # only the two synchroniser flops see rst_n itself
    assert len(raw) == 2 and all("rst_pipe" in outputs for outputs in raw)
    assert len(synced) == len(found) - 2
