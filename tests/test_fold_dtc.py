import re

import pytest

from cadfrac import fold_dtc


def unit_netlist(bits=None, extra=()):
    """A netlist shaped like Magic's: every unit with its MIM, switch, reset and plate wiring."""
    bits = bits if bits is not None else [bit for bit in range(8) for _ in range(2 ** bit)]
    lines = ["* dtc, extracted by Magic",
             ".subckt dtc in code0 code1 code2 code3 code4 code5 code6 code7 span0 span1 span2 span3 out nbias vdd vss",
             "X0 vdd vdd sky130_fd_pr__cap_mim_m3_1 l=2 w=2"]
    for number, bit in enumerate(bits):
        plate = f"net_{number}"
        lines += [f"Xc{number} ramp {plate} sky130_fd_pr__cap_mim_m3_1 l=2 w=2",
                  f"Xs{number} {plate} gate{bit} vdd vdd sky130_fd_pr__pfet_01v8 ad=0.216 pd=1.92 as=0.216 ps=1.92 w=0.6 l=0.15",
                  f"Xr{number} vdd pre {plate} vdd sky130_fd_pr__pfet_01v8 ad=0.1512 pd=1.56 as=0.1512 ps=1.56 w=0.42 l=0.15",
                  f"Cp{number} {plate} ramp 0.5f"]
    lines += list(extra) + [".ends"]
    return "\n".join(lines) + "\n"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def capacitance(text, first, second):
    total = 0.0
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("Cw") and {words[1], words[2]} == {first, second}:
            total += float(words[3])
    return total


def test_units_fold_into_one_instance_a_bit():
    text, before, after = fold_dtc.fold(unit_netlist())
    assert before == (1 + 3 * 255, 255)
    switches = {words[1]: words for words in devices(text) if words[2].startswith("gate")}
    assert set(switches) == {f"bot{bit}" for bit in range(8)}
    assert switches["bot7"][-1] == "m=128" and switches["bot1"][-1] == "m=2"
    assert switches["bot0"][-1] == "l=0.15"
    assert switches["bot3"][2] == "gate3"
    assert capacitance(text, "bot6", "ramp") == pytest.approx(64 * 0.5e-15)
    assert capacitance(text, "bot0", "ramp") == pytest.approx(0.5e-15)
    assert after == (1 + 8 + 8 + 8, 8)


def test_plate_coupling_joins_the_bits_and_drops_within_a_bit():
    # units 0 and 1 hold bit 0 and bit 1; units 1 and 2 both hold bit 1
    extra = ["Cx1 net_0 net_1 2f", "Cx2 net_2 net_0 3f", "Cx3 net_1 net_2 7f", "Cx4 net_1 gate0 1e-16"]
    text, _, _ = fold_dtc.fold(unit_netlist(extra=extra))
    assert capacitance(text, "bot0", "bot1") == pytest.approx(5e-15)
    assert capacitance(text, "bot1", "bot1") == 0
    assert capacitance(text, "bot1", "gate0") == pytest.approx(1e-16)


def test_plate_without_a_switch_fails():
    text = unit_netlist().replace("Xs5 net_5 gate2", "Xs5 net_5 pre")
    with pytest.raises(fold_dtc.FoldError, match="without a switch"):
        fold_dtc.fold(text)


def test_weights_that_are_not_binary_fail():
    bits = [bit for bit in range(8) for _ in range(2 ** bit)]
    bits[-1] = 0
    with pytest.raises(fold_dtc.FoldError, match="not binary"):
        fold_dtc.fold(unit_netlist(bits))


def test_garbled_lines_fail():
    with pytest.raises(fold_dtc.FoldError, match="capacitance"):
        fold_dtc.fold(unit_netlist(extra=["Cx1 net_0 net_1 two"]))
    with pytest.raises(fold_dtc.FoldError, match="unexpected"):
        fold_dtc.fold(unit_netlist(extra=["R1 net_0 net_1 10"]))
    with pytest.raises(fold_dtc.FoldError, match="subckt dtc"):
        fold_dtc.fold(unit_netlist().replace(".subckt dtc ", ".subckt other "))


def test_command_fails_on_a_missing_file(tmp_path, capsys):
    assert fold_dtc.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert "fold_dtc" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_command_writes_the_folded_netlist(tmp_path):
    source = tmp_path / "dtc.spice"
    source.write_text(unit_netlist())
    assert fold_dtc.main([str(source), str(tmp_path / "folded" / "dtc.spice")]) == 0
    text = (tmp_path / "folded" / "dtc.spice").read_text()
    assert re.search(r"^\.subckt dtc in ", text, re.M) and text.rstrip().endswith(".ends")
