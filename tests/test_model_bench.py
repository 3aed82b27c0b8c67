"""Decks, parameter files, relock and the command line of the model."""

import math

import numpy as np

import pytest

from cadfrac.model import decks, evaluate, fit, relock, spice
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


def _flat_bands(frequencies):
    """Nominal parameters whose bands hold the given frequencies across the window."""
    params = LoopParams.nominal()
    low, high = params.taps[0], params.taps[-1]
    params.tuning_vctrl = [[low, high] for _ in frequencies]
    params.tuning_hz = [[frequency] * 2 for frequency in frequencies]
    return params


def test_picked_bands_are_the_nearest_at_the_search_tap():
    from cadfrac.model.bench import picked_bands

    frequencies = [560e6 * 1.13 ** band for band in range(8)]
    params = _flat_bands(frequencies)
    # 600 MHz lies nearest band 1 (633 MHz), 800 MHz nearest band 3 (808 MHz)
    assert picked_bands(params, [(12, 0)]) == {1}
    assert picked_bands(params, [(16, 0), (12, 0)]) == {1, 3}
    assert picked_bands(params, [(12, 0), (16, 0)]) == {1, 3}
    # bands in the other order move the picks with them
    params = _flat_bands(frequencies[::-1])
    assert picked_bands(params, [(12, 0), (16, 0)]) == {6, 4}


def test_model_channels_hold_every_calibrated_channel():
    from cadfrac.model.bench import model_channels

    channels = model_channels()
    assert set(evaluate.DYNAMICS_CHANNELS) <= channels and set(evaluate.SPUR_CHANNELS) <= channels
    assert evaluate.JITTER_CHANNEL in channels and {(12, 0), (16, 0)} <= channels


def test_measured_gear_share_reaches_the_wake():
    params = LoopParams.nominal()
    plain = relock.wake(params, 12, "high", -40.0, 125.0, 1)
    # the whole R1 at the calibrated trim is no gear at all
    whole = relock.wake(params, 12, "high", -40.0, 125.0, 1, gear=flat_gear(plain.trim, 1.0, 60))
    assert whole.errors == plain.errors
    values = {"levels": [0.36, 0.81, 1.26], "r1": [5750.0, 5750.0, 5750.0], "on": [(0.0, 0.0)] * 3,
              "off": [(0.0, 0.0)] * 3}
    half = relock.Gear.measured(values, 11.5e3, trim=plain.trim, cycles=60)
    assert half.share(0.5) == pytest.approx(0.5) and half.share(2.0) == pytest.approx(0.5)
    halved = relock.wake(params, 12, "high", -40.0, 125.0, 1, gear=half)
    assert halved.errors == relock.wake(params, 12, "high", -40.0, 125.0, 1, gear=flat_gear(plain.trim, 0.5, 60)).errors
    assert halved.errors != plain.errors
    # shares that differ by level are read at vctrl
    values["r1"] = [5750.0, 8625.0, 11.5e3]
    sloped = relock.Gear.measured(values, 11.5e3)
    assert sloped.share(0.585) == pytest.approx(0.625) and sloped.share(1.035) == pytest.approx(0.875)


def test_gear_switch_charge_moves_the_wake_when_the_gear_opens():
    params = LoopParams.nominal()
    quiet = flat_gear(15, 0.5, 60)
    noisy = relock.Gear(levels=quiet.levels, r1_share=quiet.r1_share, on=quiet.on, off=[[0.0, 2e-12]] * 2,
                        cycles=60)
    before = relock.wake(params, 12, "high", -40.0, 125.0, 1, gear=quiet)
    after = relock.wake(params, 12, "high", -40.0, 125.0, 1, gear=noisy)
    opening = relock.PRESET_CYCLES + relock.START_CYCLES + 60
    assert [error for cycle, error in before.errors if cycle <= opening] == \
        [error for cycle, error in after.errors if cycle <= opening]
    assert before.errors != after.errors


def test_ring_kick_in_the_waking_plant():
    params = LoopParams.nominal()
    plain = relock.wake(params, 12, "high", -40.0, 125.0, 1)
    kicked = {charge: relock.wake(params, 12, "high", -40.0, 125.0, 1, kick=lambda band, vctrl, q=charge: q)
              for charge in (0.0, 80e-15, -80e-15, 1e-12, -1e-12, 2e-12)}
    assert kicked[0.0].errors == plain.errors
    # A kick onto C2 raises vctrl and slows the ring, so fb comes later than without it.
    assert kicked[80e-15].errors[1][1] > plain.errors[1][1] > kicked[-80e-15].errors[1][1]
    # At the measured size it stays inside one reference cycle of the relock time, so the sign and size
    # are checked on a larger kick.
    assert kicked[1e-12].time != kicked[-1e-12].time
    assert kicked[2e-12].time != kicked[1e-12].time


def test_relock_inputs_read_the_filter_and_kick_decks(tmp_path, capsys):
    from types import SimpleNamespace

    from cadfrac.model import bench
    params = LoopParams.nominal()
    corner = SimpleNamespace(folder=tmp_path, vdd=1.8)
    pool = SimpleNamespace(wait=lambda names: {name: 1.0 for name in names})
    lines = [f"real(yg{index}) = {1 / value:.10e}\n" for index, value in enumerate((5800.0, 5900.0, 6000.0))]
    lines += [f"q{edge}_{node}{index} = 1e-15\n" for index in range(3) for edge in ("on", "off") for node in ("vctrl", "vc1")]
    (tmp_path / "filter.txt").write_text("".join(lines))
    points = bench.kick_points([3], 1.8)
    for index, (band, start) in enumerate(points):
        time = np.linspace(0, (decks.KICK_START_NS + decks.KICK_RUN_NS) * 1e-9, 2001)
        after = np.clip(time - decks.KICK_START_NS * 1e-9, 0, None)
        charge = (index + 1) * 50e-15
        spread = charge / (params.c1 + params.c2) * (time >= decks.KICK_START_NS * 1e-9)
        decay = charge / params.c2 * np.exp(-after / 27e-9) * (time >= decks.KICK_START_NS * 1e-9)
        vctrl = start + spread + decay * params.c1 / (params.c1 + params.c2)
        vc1 = start + spread - decay * params.c2 / (params.c1 + params.c2)
        text = "time v(vctrl) v(vc1)\n" + "\n".join(f"{a:.12e} {b:.12e} {c:.12e}" for a, b, c in zip(time, vctrl, vc1))
        (tmp_path / f"kick_{index}.txt").write_text(text + "\n")
    (tmp_path / "kick.log").write_text("Total analysis time (seconds) = 4.5\nTotal analysis time (seconds) = 5.0\n")
    gear, kick = bench.relock_inputs(corner, params, [3], pool)
    assert gear.r1_share == pytest.approx([5800 / params.r1, 5900 / params.r1, 6000 / params.r1])
    assert kick(3, 0.2 * 1.8) == pytest.approx(50e-15, rel=1e-3)
    assert kick(3, 0.7 * 1.8) == pytest.approx(100e-15, rel=1e-3)
    assert kick(3, 0.45 * 1.8) == pytest.approx(75e-15, rel=1e-3)
    assert "kick deck: 9.5 CPU s" in capsys.readouterr().err
    with pytest.raises(bench.BenchError):
        kick(4, 0.9)
    (tmp_path / "kick.log").write_text("ngspice-45 done\n")
    with pytest.raises(bench.BenchError):
        bench.relock_inputs(corner, params, [3], pool)
    (tmp_path / "kick_1.txt").unlink()
    with pytest.raises(fit.FitError):
        bench.relock_inputs(corner, params, [3], pool)


def test_filter_deck_wires_the_gear_and_measures_what_the_fit_reads():
    from pathlib import Path
    netlist = (Path(__file__).parents[1] / "spice" / "loop_filter.spice").read_text()
    deck = decks.loop_filter("header.sp", "netlist.sp", netlist, 1.8)
    lines = [line.split() for line in deck.splitlines() if line.startswith("xfilter_")]
    gears = {words[0][len("xfilter_"):]: words[3] for words in lines}
    assert gears == {"a": "0", "b": "0", "g0": "gear_high", "g1": "gear_high", "g2": "gear_high",
                     "q0": "gear", "q1": "gear", "q2": "gear"}
    for name in ("real(yg0)", "real(yg2)", "qon_vctrl0", "qoff_vc12"):
        assert name in deck
    assert "vdrive_g1 vctrl_g1 0 dc 0.8100 ac 1" in deck
