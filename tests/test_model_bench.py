"""Decks, parameter files, relock and the command line of the model."""

import math

import pytest

from cadfrac.model import decks, evaluate, relock, spice
from cadfrac.model.__main__ import main
from cadfrac.model.fitted import FittedLoop, detector_offset_for, relative_offset
from cadfrac.model.params import LoopParams
from cadfrac.model.spice import SimulationError

NETLIST = """* cells
.subckt dtc in code0 code1 code2 code3
+ code4 code5 code6 code7 span0 span1 span2 span3 out nbias vdd vss
xa in out vdd vss inv
.ends dtc
.subckt loop_filter vctrl vc1 vss
.ends loop_filter
.subckt refbuf ref_in ref_clk vdd vss
.ends refbuf
.subckt bias ladder_en vtap0 vtap1 vtap2 vtap3 vtap4 vpre nbias vdd vss
.ends bias
"""


def test_ports_follow_the_netlist():
    assert spice.subckt_ports(NETLIST, "dtc")[-6:] == ["span2", "span3", "out", "nbias", "vdd", "vss"]
    assert decks.span_bits(NETLIST) == 4
    line = spice.instance("xf", "loop_filter", NETLIST, {"vctrl": "a", "vc1": "b", "vss": "0", "extra": "c"})
    assert line == "xf a b 0 loop_filter"


def test_an_unwired_port_or_cell_fails():
    with pytest.raises(SimulationError):
        spice.instance("xf", "loop_filter", NETLIST, {"vctrl": "a", "vss": "0"})
    with pytest.raises(SimulationError):
        spice.subckt_ports(NETLIST, "pfd")


def test_two_dtc_copies_share_one_bias_and_run_as_long_as_the_longer_list():
    first = [(0, 2), (255, 2), (0, 3)]
    second = [(255, 12)]
    deck = decks.dtc("header", "cells", NETLIST, 1.8, first, "pair", second)
    lines = deck.splitlines()
    assert sum(line.startswith("xbias ") for line in lines) == 1
    assert any(line.startswith("xdut ") and " dtc_out " in line for line in lines)
    assert any(line.startswith("xdut_b ") and " dtc_out_b " in line for line in lines)
    assert "wrdata pair.txt v(ref_clk) v(dtc_out) v(ref_clk_b) v(dtc_out_b)" in deck
    cycles = decks.DTC_SETTLE_CYCLES + len(first)
    assert f"tran 1n {(cycles + 0.75) * decks.PERIOD_NS:.1f}n" in deck
    # copy b holds span 12 (span2 and span3 high) from the start, and copy a never sets span3
    assert next(line for line in lines if line.startswith("vspan3_b ")).endswith("pwl(0 1.8)")
    assert next(line for line in lines if line.startswith("vspan3 ")).endswith("pwl(0 0)")
    single = decks.dtc("header", "cells", NETLIST, 1.8, first, "one")
    assert "xdut_b" not in single and "wrdata one.txt v(ref_clk) v(dtc_out)\n" in single
    with pytest.raises(ValueError):
        decks.dtc("header", "cells", NETLIST, 1.8, first, "bad", [(0, 16)])


def test_word_changes_after_the_reference_falls():
    # cycle 1's edge is at 40 ns, and ref_clk falls at 30 ns before it
    words = decks._word_pwl([0, 1, 1, 0], 0, 1.8).replace("n", "e-9").split()
    assert [float(word) for word in words[:6]] == pytest.approx([0, 0, 30.3e-9, 0, 30.4e-9, 1.8])


def test_pool_runs_decks_and_raises_a_failure(tmp_path):
    divider = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nprint v(b) > b.txt\nquit\n.endc\n.end\n"
    with spice.Pool(tmp_path, 2) as pool:
        pool.submit({"good.sp": divider})
        pool.submit({"bad.sp": divider.replace("r2 b 0 3k", "r2 b 0 nosuchmodel")})
        assert set(pool.wait(["good.sp"])) == {"good.sp"}
        with pytest.raises(SimulationError):
            pool.wait(["bad.sp"])
        with pytest.raises(SimulationError):
            pool.submit({"good.sp": divider})
    assert "7.5" in (tmp_path / "b.txt").read_text()
    assert set(spice.run_all(tmp_path, {"again.sp": divider.replace("b.txt", "c.txt")})) == {"again.sp"}
    assert "7.5" in (tmp_path / "c.txt").read_text()


def test_detector_schedule():
    schedule = decks.detector_schedule(8, [0, 8, 15])
    fine = [delta for delta, on, trim, role in schedule if trim == 8 and role == "line"]
    assert min(fine) == -100 and max(fine) == 100 and 0 in fine
    assert sum(not on for _, on, _, _ in schedule) == decks.TRISTATE_CYCLES
    assert sorted({trim for _, _, trim, _ in schedule}) == [0, 8, 15]
    assert [trim for _, _, trim, _ in schedule][-1] == 15


def test_parameter_file_round_trip_and_errors():
    params = FittedLoop(**vars(LoopParams.nominal()))
    params.icp_trims = [[0, 26e-6], [8, 52e-6], [15, 74e-6]]
    again = FittedLoop.from_json(params.to_json())
    assert again.icp(8) == pytest.approx(52e-6)
    assert again.icp(4) == pytest.approx(39e-6)
    with pytest.raises(ValueError):
        FittedLoop.from_json("{not json")
    with pytest.raises(ValueError):
        FittedLoop.from_json(params.to_json().replace('"corner"', '"kerner"'))


def test_detector_offset_survives_the_plant_balance():
    params = LoopParams.nominal()
    params.icp_mismatch = 0.02
    params.detector_offset = detector_offset_for(3e-12, -15e-12, params.icp_mismatch, params.reset_pulse)
    assert relative_offset(params) == pytest.approx(18e-12)


def test_settle_time_picks_the_last_excursion():
    errors = [(k, 100e-12 if k in (3, 40) else 10e-12) for k in range(200)]
    assert relock.settle_time(errors) == pytest.approx(41 * relock.TREF)
    assert relock.settle_time(list(reversed(errors))[::-1]) == pytest.approx(41 * relock.TREF)
    assert relock.settle_time([(k, 100e-12) for k in range(200)]) is None
    assert relock.settle_time([(k, 10e-12) for k in range(20)]) is None


def test_nominal_wake_relocks_and_a_dead_pump_does_not():
    params = LoopParams.nominal()
    found = relock.wake(params, 12, "low", 125.0, -40.0, 1)
    assert found is not None and 1e-6 < found.time < 10e-6
    params.icp_unit = 1e-12
    stalled = relock.wake(params, 12, "low", 125.0, -40.0, 1, run_cycles=200)
    assert math.isinf(stalled.time)


def flat_gear(trim, share, cycles):
    return relock.Gear(levels=[0.0, 1.8], r1_share=[share, share], on=[[0.0, 0.0]] * 2, off=[[0.0, 0.0]] * 2,
                       trim=trim, cycles=cycles)


def test_wake_gear_acts_only_while_it_is_held():
    params = LoopParams.nominal()
    plain = relock.wake(params, 12, "high", -40.0, 125.0, 1)
    geared = relock.wake(params, 12, "high", -40.0, 125.0, 1, gear=flat_gear(15, 0.5, 60))
    assert plain is not None and math.isfinite(plain.time) and math.isfinite(geared.time)
    assert geared.time != plain.time
    assert params.r1 == LoopParams.nominal().r1
    # a gear that ends before the pump starts changes nothing
    idle = relock.wake(params, 12, "high", -40.0, 125.0, 1, gear=flat_gear(15, 0.5, 0))
    assert idle.time == plain.time and idle.errors == plain.errors
    # the gear's trim reaches the pump: trim 0 lets the error grow further than the calibrated trim
    weak = relock.wake(params, 12, "high", -40.0, 125.0, 1, gear=flat_gear(0, 1.0, 60))
    assert max(abs(error) for _, error in weak.errors[:60]) > 1.5 * max(abs(error) for _, error in plain.errors[:60])


def test_channel_parsing():
    assert evaluate.parse_channel("13.37") == (13, 24248)
    assert evaluate.parse_channel("16.0") == (16, 0)
    for bad in ("16.5", "11.9", "thirteen", "nan"):
        with pytest.raises(ValueError):
            evaluate.parse_channel(bad)


def test_command_line(capsys, tmp_path):
    assert main(["--n", "13.37", "--spurs", "--lines", "3"]) == 0
    out = capsys.readouterr().out
    assert "bandwidth" in out and "Spurs at the output" in out and "r1" in out
    assert main(["--n", "17"]) == 1
    (tmp_path / "bad.json").write_text("[]")
    assert main(["--n", "13.37", "--params", str(tmp_path / "bad.json")]) == 1
