"""Block figures of the model bench, from synthetic run files."""

import numpy as np
import pytest

from cadfrac.model import decks, fit
from cadfrac.model.fit import FitError

VDD = 1.8


def write_wrdata(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")
    return path


def square(time, frequency):
    return np.where(np.sin(2 * np.pi * np.cumsum(frequency) * (time[1] - time[0])) > 0, VDD, 0.0)


def tuning_run(tmp_path, law):
    time = np.arange(0, decks.tuning_stop_ns() * 1e-9, 5e-12)
    control = np.full(time.shape, decks.levels()[0] * VDD)
    for index, share in enumerate(decks.levels()[1:]):
        control[time >= (decks.FIRST_LEVEL_NS + index * decks.LEVEL_NS) * 1e-9] = share * VDD
    frequency = law(control)
    return write_wrdata(tmp_path / "tuning.txt", {"time": time, "vctrl": control, "div_clk": square(time, frequency)})


def test_tuning_curve_of_a_known_law(tmp_path):
    law = lambda v: 800e6 - 300e6 * v
    volts, hertz = fit.tuning_curve(tuning_run(tmp_path, law), VDD)
    assert volts == pytest.approx(list(decks.levels() * VDD), abs=1e-9)
    assert hertz == pytest.approx([law(v) for v in volts], rel=2e-3)


def test_a_slow_band_still_gives_periods(tmp_path):
    volts, hertz = fit.tuning_curve(tuning_run(tmp_path, lambda v: 300e6 + 0 * v), VDD)
    assert hertz == pytest.approx([300e6] * len(volts), rel=3e-3)


def test_a_stopped_ring_fails(tmp_path):
    law = lambda v: np.where(v > 0.5 * VDD, 1.0, 700e6)
    with pytest.raises(FitError):
        fit.tuning_curve(tuning_run(tmp_path, law), VDD)
    with pytest.raises(FitError):
        fit.tuning_curve(tmp_path / "missing.txt", VDD)


def test_pump_line_and_threshold():
    deltas = np.array([-200, -100, 0, 100, 200]) * 1e-12
    icp, zero = fit.pump_line(deltas, 1e-15 - 50e-6 * deltas)
    assert icp == pytest.approx(50e-6)
    assert zero == pytest.approx(1e-15)
    with pytest.raises(FitError):
        fit.pump_line(deltas, 50e-6 * deltas)


def test_threshold_in_either_order():
    deltas = np.array([-6, -4, -2, 0, 2, 4, 6]) * 1e-12
    signs = [0, 0, 0, 0, 1, 1, 1]
    assert fit.threshold(deltas, signs) == pytest.approx(1e-12)
    assert fit.threshold(deltas[::-1], signs[::-1]) == pytest.approx(1e-12)
    with pytest.raises(FitError):
        fit.threshold(deltas, [0, 1, 0, 0, 1, 1, 1])
    with pytest.raises(FitError):
        fit.threshold(deltas, [1] * 7)


def detector_run(tmp_path, currents, balance, leakage, threshold_s=0.0):
    """Pump current pulses of a detector schedule with known lines, early and leakage.

    currents maps each trim to its Icp; the first trim is the fine one.
    """
    trims = list(currents)
    schedule = decks.detector_schedule(trims[0], trims)
    step = 5e-12
    time = np.arange(0, (len(schedule) + 1) * 20e-9, step)
    current = np.zeros(time.shape)
    early = np.zeros(time.shape)
    for cycle, (delta, on, trim, _) in enumerate(schedule):
        edge = (cycle + 1) * 20e-9
        if on:
            charge = -currents[trim] * (delta * 1e-12 - balance)
            pulse = (time >= edge) & (time < edge + 0.5e-9)
            current[pulse] += charge / 0.5e-9
            early[(time >= edge + 2e-9) & (time < edge + 19e-9)] = VDD if delta * 1e-12 > threshold_s else 0.0
        else:
            window = (time >= edge - 5e-9) & (time < edge + 15e-9)
            current[window] = -leakage
    path = write_wrdata(tmp_path / "detector.txt", {"time": time, "i(vhold)": current, "early_logic": early})
    return path, schedule


def test_detector_fit_of_a_known_pump(tmp_path):
    path, schedule = detector_run(tmp_path, {8: 50e-6, 0: 25e-6, 15: 72e-6}, 20e-12, 1e-9, 3e-12)
    found = fit.detector_fit(path, schedule)
    assert found["icp"] == pytest.approx(50e-6, rel=1e-2)
    assert found["trims"][0] == pytest.approx(25e-6, rel=1e-2)
    assert found["trims"][15] == pytest.approx(72e-6, rel=1e-2)
    assert found["balance"] == pytest.approx(20e-12, abs=0.5e-12)
    assert found["threshold"] == pytest.approx(3e-12)
    assert found["leakage"] == pytest.approx(1e-9, rel=1e-2)


def test_detector_threshold_far_from_balance(tmp_path):
    for far in (-28e-12, 33e-12):
        path, schedule = detector_run(tmp_path, {8: 50e-6}, 0.0, 0.0, far)
        found = fit.detector_fit(path, schedule)
        deltas = sorted({delta for delta, _, _, role in schedule if role in ("line", "arbiter")})
        below = max(delta for delta in deltas if delta * 1e-12 <= far)
        above = min(delta for delta in deltas if delta * 1e-12 > far)
        assert found["threshold"] == pytest.approx((below + above) / 2 * 1e-12)
        assert below * 1e-12 <= found["threshold"] <= above * 1e-12


def test_a_short_detector_run_fails(tmp_path):
    path, schedule = detector_run(tmp_path, {8: 50e-6}, 0.0, 0.0)
    with pytest.raises(FitError):
        fit.detector_fit(path, schedule + [(0, True, 8, "line")] * 3)


def test_dtc_tables():
    codes, spans = decks.dtc_words(decks.dtc_scan_sequence(2))
    delays = np.array([1e-9 + code * (4e-12 + span * 1e-12) for code, span in zip(codes, spans)])
    table = fit.span_table(delays, codes, spans)
    assert sorted(table) == [0, 1, 2, 3]
    assert table[2] == pytest.approx((1e-9, 6e-12))
    sweep = decks.dtc_sweep_sequence(1)
    codes, spans = decks.dtc_words(sweep)
    delays = np.array([1e-9 + code * 5e-12 + 2e-12 * np.sin(2 * np.pi * code / 256) for code in codes])
    table = fit.code_table(delays, codes, spans, 1)
    assert np.max(np.abs(fit.inl(table))) == pytest.approx(2e-12, rel=1e-3)
    delays[len(delays) // 2] = np.nan
    with pytest.raises(FitError):
        fit.code_table(delays, codes, spans, 1)


def test_pump_trims_scale_the_pulsed_line(tmp_path):
    path = tmp_path / "pump_trims.txt"
    rows = {0: (25e-6, 26e-6), 8: (49e-6, 51e-6), 15: (71e-6, 73e-6)}
    text = "trim up current\n" + "".join(f"{trim} 1 {source:.6e}\n{trim} 0 {-sink:.6e}\n"
                                         for trim, (source, sink) in rows.items())
    path.write_text(text)
    currents = fit.pump_trims(path)
    assert currents[15] == pytest.approx((71e-6, 73e-6))
    icp = fit.scaled_trims(currents, 8, 45e-6)
    assert icp[8] == pytest.approx(45e-6)
    assert icp[0] == pytest.approx(45e-6 * 25.5 / 50)
    assert icp[15] == pytest.approx(45e-6 * 72 / 50)
    with pytest.raises(FitError):
        fit.scaled_trims(currents, 7, 45e-6)
    path.write_text(text.replace("0 0 -2.6", "0 0 2.6"))
    with pytest.raises(FitError):
        fit.pump_trims(path)
    path.write_text(text + "15 1 garbled\n")
    with pytest.raises(FitError):
        fit.pump_trims(path)
    path.write_text("\n".join(text.splitlines()[:-1]) + "\n")
    with pytest.raises(FitError):
        fit.pump_trims(path)


def test_dtc_curve_from_a_few_codes():
    weights = 6e-12 * 2.0 ** np.arange(8) * (1 + np.array([0.01, -0.02, 0.0, 0.03, -0.01, 0.0, 0.005, -0.004]))
    bow = 3e-12

    def delay(code):
        bits = np.array([code >> bit & 1 for bit in range(8)])
        u = code / 255
        return 0.4e-9 + bits @ weights + bow * u * u - 0.5 * bow * u ** 3

    codes = decks.dtc_codes()
    assert len(codes) == len(set(codes)) and {0, 255} <= set(codes) and len(codes) < 40
    sequence = decks.dtc_sweep_sequence(5, codes)
    words, spans = decks.dtc_words(sequence)
    delays = np.array([delay(code) for code in words])
    delays[decks.DTC_SETTLE_CYCLES] += 20e-12
    measured = fit.measured_codes(delays, words, spans, 5)
    assert sorted(measured) == sorted(codes)
    table = fit.curve_table(measured)
    truth = np.array([delay(code) for code in range(256)])
    assert np.max(np.abs(table - truth)) < 0.01e-12
    assert np.max(np.abs(fit.inl(table) - fit.inl(truth))) < 0.01e-12
    with pytest.raises(FitError):
        fit.curve_table({code: measured[code] for code in codes[:12]})
    with pytest.raises(FitError):
        fit.curve_table({code: value for code, value in measured.items() if code != 255})
    with pytest.raises(FitError):
        fit.curve_table({code: -value for code, value in measured.items()})


def test_filter_values(tmp_path):
    omega = 2 * np.pi * decks.FILTER_HZ
    path = tmp_path / "filter.txt"
    path.write_text(f"real(ya) = {1 / 11.5e3:.10e}\nimag(ya) = {omega * 2.4e-12:.10e}\n"
                    f"real(yb) = {1 / 11.5e3:.10e}\nimag(yb) = {omega * 60e-12:.10e}\n")
    assert fit.filter_values(path) == pytest.approx((11.5e3, 60e-12, 2.4e-12))
    path.write_text("real(ya) = 1e-4\n")
    with pytest.raises(FitError):
        fit.filter_values(path)


def test_taps(tmp_path):
    path = tmp_path / "taps.txt"
    lines = [f"v(xbias.tap{index}) = {0.36 + 0.029 * index:.6e}\n" for index in range(32)]
    path.write_text("".join(reversed(lines)))
    assert fit.tap_voltages(path)[31] == pytest.approx(0.36 + 0.029 * 31)
    assert fit.tap_voltages(path)[0] == pytest.approx(0.36)
    path.write_text("".join(lines[:31]))
    with pytest.raises(FitError):
        fit.tap_voltages(path)


def test_refbuf_jitter_is_noise_over_slew(tmp_path):
    (tmp_path / "noise.txt").write_text("onoise_total = 2.0e-03\n")
    (tmp_path / "trip.txt").write_text("trip = 0.9\n")
    time = np.arange(0, 40e-9, 1e-12)
    ramp = np.clip((np.abs(((time % 20e-9) - 10e-9)) - 5e-9) * 18e9 + 0.9, 0, VDD)
    write_wrdata(tmp_path / "edges.txt", {"time": time, "xrefbuf.first": ramp})
    assert fit.refbuf_jitter(tmp_path / "noise.txt", tmp_path / "trip.txt", tmp_path / "edges.txt") == \
        pytest.approx(2e-3 / 18e9, rel=0.01)


def test_a_ring_running_over_part_of_the_window(tmp_path):
    law = lambda v: np.where((v > 0.3 * VDD) & (v < 0.55 * VDD), 700e6 - 100e6 * v, 1.0)
    path = tuning_run(tmp_path, law)
    volts, hertz = fit.tuning_curve(path, VDD, partial=True)
    assert volts[0] == pytest.approx(0.35 * VDD) and volts[-1] == pytest.approx(0.5 * VDD)
    with pytest.raises(FitError):
        fit.tuning_curve(path, VDD)
    dead = tuning_run(tmp_path, lambda v: 1.0 + 0 * v)
    assert fit.tuning_curve(dead, VDD, partial=True) == ([], [])


def gear_file(path, conductances, on, off):
    lines = [f"real(yg{index}) = {value:.10e}\n" for index, value in enumerate(conductances)]
    for index in range(len(conductances)):
        for edge, pairs in (("on", on), ("off", off)):
            lines += [f"q{edge}_vctrl{index} = {pairs[index][0]:.6e}\n", f"q{edge}_vc1{index} = {pairs[index][1]:.6e}\n"]
    path.write_text("".join(lines))
    return path


def test_gear_values(tmp_path):
    on = [(-0.5e-15, 18e-15), (-1e-15, 4e-15), (-5e-15, -27e-15)]
    off = [(-2.5e-15, -17e-15), (-3e-15, 0.0), (0.6e-15, 32e-15)]
    path = gear_file(tmp_path / "filter.txt", [1 / 5800, 1 / 5900, 1 / 6100], on, off)
    found = fit.gear_values(path, VDD)
    assert found["levels"] == pytest.approx([0.2 * VDD, 0.45 * VDD, 0.7 * VDD])
    assert found["r1"] == pytest.approx([5800, 5900, 6100])
    assert found["on"] == [pytest.approx(pair) for pair in on]
    assert found["off"] == [pytest.approx(pair) for pair in off]


def test_gear_values_fail_on_missing_or_garbled_output(tmp_path):
    path = gear_file(tmp_path / "filter.txt", [1 / 5800, 1 / 5900, 1 / 6100], [(0, 0)] * 3, [(0, 0)] * 3)
    text = path.read_text()
    path.write_text(text.replace("qoff_vc12", "qoff_vc1_2"))
    with pytest.raises(FitError):
        fit.gear_values(path, VDD)
    path.write_text(text.replace("real(yg1) = ", "real(yg1) = failed "))
    with pytest.raises(FitError):
        fit.gear_values(path, VDD)
    path.write_text(text.replace(f"real(yg2) = {1 / 6100:.10e}", "real(yg2) = -1e-4"))
    with pytest.raises(FitError):
        fit.gear_values(path, VDD)
    with pytest.raises(FitError):
        fit.gear_values(tmp_path / "none.txt", VDD)


def test_switch_resistance_known_answer():
    half = 5750.0
    for switch in (50.0, 300.0, 2000.0):
        geared = half + half * switch / (half + switch)
        assert fit.switch_resistance(2 * half, geared) == pytest.approx(switch, rel=1e-9)
    # an open switch or a short across the whole of R1 is no gear
    for geared in (2 * half, half, 0.9 * half):
        with pytest.raises(FitError):
            fit.switch_resistance(2 * half, geared)


def kick_file(path, charge, tau, start=0.9, c1=60e-12, c2=2.4e-12, stop_ns=None):
    """vctrl and vc1 of a kick q put onto C2 at the ring's start, spreading into C1 with tau."""
    stop_ns = decks.KICK_START_NS + decks.KICK_RUN_NS if stop_ns is None else stop_ns
    time = np.linspace(0, stop_ns * 1e-9, 4001)
    after = np.clip(time - decks.KICK_START_NS * 1e-9, 0, None)
    on = time >= decks.KICK_START_NS * 1e-9
    total = c1 + c2
    spread = charge / total
    difference = charge / c2 * np.exp(-after / tau)
    vctrl = start + on * (spread + difference * c1 / total)
    vc1 = start + on * (spread - difference * c2 / total)
    return write_wrdata(path, {"time": time, "v(vctrl)": vctrl, "v(vc1)": vc1})


def test_kick_charge_known_answer_both_signs(tmp_path):
    for charge, tau in ((80e-15, 27e-9), (-150e-15, 20e-9)):
        path = kick_file(tmp_path / "kick_0.txt", charge, tau)
        found, fitted_tau = fit.kick_charge(path, 0.9, 60e-12, 2.4e-12)
        assert found == pytest.approx(charge, rel=1e-3)
        assert fitted_tau == pytest.approx(tau, rel=1e-3)


def test_kick_charge_fails_on_a_short_or_broken_run(tmp_path):
    path = kick_file(tmp_path / "kick_0.txt", 80e-15, 27e-9, stop_ns=40.0)
    with pytest.raises(FitError):
        fit.kick_charge(path, 0.9, 60e-12, 2.4e-12)
    path = kick_file(tmp_path / "kick_0.txt", 80e-15, 27e-9)
    path.write_text(path.read_text().replace("v(vc1)", "v(vcx)"))
    with pytest.raises(FitError):
        fit.kick_charge(path, 0.9, 60e-12, 2.4e-12)
    path.write_text("time v(vctrl) v(vc1)\n0 0.9\n")
    with pytest.raises(FitError):
        fit.kick_charge(path, 0.9, 60e-12, 2.4e-12)
    with pytest.raises(FitError):
        fit.kick_charge(tmp_path / "none.txt", 0.9, 60e-12, 2.4e-12)
