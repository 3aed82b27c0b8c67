import math

import numpy as np
import pytest

from cadfrac import spur
from cadfrac.model.spice import SimulationError
from cadfrac.measure_spur import (
    FREF,
    SpurError,
    cycle_charges,
    kvco,
    lock_offset,
    pair_offsets,
    ripple,
    sideband_dbc,
    step_capacitance,
    worst_sideband,
)

PERIOD = 1 / FREF


def sine_ripple(amplitude, harmonic=1, drift=0.0, periods=4, step=20e-12, level=0.8):
    time = np.arange(0, periods * PERIOD + step / 2, step)
    value = level + amplitude * np.sin(2 * np.pi * harmonic * FREF * time + 0.3) + drift * time / PERIOD
    return time, value


# sideband

def test_sideband_of_a_known_ripple():
    # 8.9 mV at 200 MHz/V is the plan's -35 dBc
    assert sideband_dbc(200e6, 8.9e-3, 1) == pytest.approx(20 * math.log10(200e6 * 8.9e-3 / 1e8), abs=1e-9)
    assert sideband_dbc(200e6, 8.9e-3, 1) == pytest.approx(-35.0, abs=0.05)


def test_sideband_moves_6_db_for_twice_the_amplitude_and_falls_with_the_harmonic():
    base = sideband_dbc(-250e6, 1e-3, 1)
    assert sideband_dbc(-250e6, 2e-3, 1) - base == pytest.approx(6.02, abs=0.01)
    assert base - sideband_dbc(-250e6, 1e-3, 2) == pytest.approx(6.02, abs=0.01)
    # the sign of Kvco does not matter
    assert sideband_dbc(250e6, 1e-3, 1) == pytest.approx(base)


@pytest.mark.parametrize("arguments", [(0.0, 1e-3, 1), (1e8, -1e-3, 1), (1e8, 1e-3, 0), (math.nan, 1e-3, 1)])
def test_sideband_refuses_bad_inputs(arguments):
    with pytest.raises(SpurError):
        sideband_dbc(*arguments)


# ripple

def test_ripple_of_a_sine_gives_its_amplitude_and_harmonic():
    time, value = sine_ripple(2e-3)
    amplitudes, drift = ripple(time, value, 0.0, 4)
    assert amplitudes[0] == pytest.approx(2e-3, rel=1e-3)
    assert max(amplitudes[1:]) < 1e-6
    assert drift == pytest.approx(0.0, abs=1e-9)

    time, value = sine_ripple(1e-3, harmonic=3)
    amplitudes, _ = ripple(time, value, 0.0, 4)
    assert amplitudes[2] == pytest.approx(1e-3, rel=1e-3)
    assert amplitudes[0] < 1e-6


def test_ripple_removes_a_drift():
    time, value = sine_ripple(1e-3, drift=50e-6)
    amplitudes, drift = ripple(time, value, 0.0, 3)
    assert drift == pytest.approx(50e-6, rel=1e-3)
    assert amplitudes[0] == pytest.approx(1e-3, rel=1e-3)


def test_ripple_doubles_with_the_waveform():
    time, value = sine_ripple(1e-3)
    single, _ = ripple(time, value, 0.0, 2)
    double, _ = ripple(time, 2 * value, 0.0, 2)
    assert double[0] / single[0] == pytest.approx(2.0, rel=1e-6)


def test_ripple_fails_on_a_short_or_garbled_waveform():
    time, value = sine_ripple(1e-3, periods=2)
    with pytest.raises(SpurError):
        ripple(time, value, 0.0, 3)
    with pytest.raises(SpurError):
        ripple(time, value, 0.0, 1)
    broken = value.copy()
    broken[10] = np.nan
    with pytest.raises(SpurError):
        ripple(time, broken, 0.0, 2)
    with pytest.raises(SpurError):
        ripple(time[::-1], value, 0.0, 2)
    with pytest.raises(SpurError):
        ripple(time, value[:-1], 0.0, 2)


def test_worst_sideband_in_both_orders():
    assert worst_sideband(-250e6, [1e-3, 4e-3]) == (pytest.approx(sideband_dbc(250e6, 4e-3, 2)), 2)
    assert worst_sideband(-250e6, [4e-3, 1e-3]) == (pytest.approx(sideband_dbc(250e6, 4e-3, 1)), 1)
    # equal amplitudes: the fundamental, which the harmonic number divides least
    assert worst_sideband(-250e6, [1e-3, 1e-3])[1] == 1
    with pytest.raises(SpurError):
        worst_sideband(-250e6, [])


# lock search

def test_cycle_charges_follow_the_total_filter_charge():
    time = np.linspace(0, 3 * PERIOD, 601)
    c1, c2 = 60e-12, 2.4e-12
    # vc1 rises by 1 uV a period; vctrl carries a ripple that repeats each period
    vc1 = 0.8 + 1e-6 * time / PERIOD
    vctrl = vc1 + 50e-6 * np.exp(-(time % PERIOD) / 26e-9)
    samples = np.array([0.5, 1.5, 2.5]) * PERIOD
    charges = cycle_charges(time, vctrl, vc1, samples, c1, c2)
    assert charges == pytest.approx([(c1 + c2) * 1e-6] * 2, rel=1e-3)


def test_cycle_charges_fail_outside_the_run():
    time = np.linspace(0, PERIOD, 11)
    flat = np.full(11, 0.8)
    with pytest.raises(SpurError):
        cycle_charges(time, flat, flat, np.array([0.5 * PERIOD, 1.5 * PERIOD]), 60e-12, 2.4e-12)
    with pytest.raises(SpurError):
        cycle_charges(time, flat, flat, np.array([0.5 * PERIOD]), 60e-12, 2.4e-12)


def test_lock_offset_of_a_pump_line():
    icp = 45e-6
    offsets = np.array([-25e-12, -25e-12, 25e-12, 25e-12]) + 3e-12
    charges = -icp * (offsets - 7e-12)
    offset, slope = lock_offset(offsets, charges)
    assert offset == pytest.approx(7e-12, abs=1e-15)
    assert slope == pytest.approx(-icp)
    # the same points in the other order
    assert lock_offset(offsets[::-1], charges[::-1])[0] == pytest.approx(7e-12, abs=1e-15)


def test_lock_offset_fails_on_a_rising_line_or_one_offset():
    offsets = np.array([-25e-12, 25e-12])
    with pytest.raises(SpurError):
        lock_offset(offsets, 45e-6 * offsets)
    with pytest.raises(SpurError):
        lock_offset(np.array([5e-12, 5e-12]), np.array([1e-16, 2e-16]))
    with pytest.raises(SpurError):
        lock_offset(offsets, np.array([1e-16]))


def test_pair_offsets_sign_and_missing_edges():
    ref = np.array([20e-9, 40e-9, 60e-9])
    fb = np.array([20.01e-9, 39.98e-9])
    found = pair_offsets(ref, fb, PERIOD)
    assert found[0] == pytest.approx(10e-12)
    assert found[1] == pytest.approx(-20e-12)
    assert math.isnan(found[2])


# ring

def test_kvco_is_the_secant_with_its_sign():
    assert kvco([0.6, 0.7], [820e6, 795e6]) == pytest.approx(-250e6)
    assert kvco([0.7, 0.6], [795e6, 820e6]) == pytest.approx(-250e6)
    with pytest.raises(SpurError):
        kvco([0.6, 0.6], [820e6, 795e6])
    with pytest.raises(SpurError):
        kvco([0.6], [820e6])


def test_step_capacitance_of_a_known_charge():
    time = np.linspace(0, 10e-9, 1001)
    # 0.3 pF charged by 45 mV in an exponential of 0.1 ns after 4 ns
    current = np.where(time > 4e-9, 0.3e-12 * 45e-3 / 0.1e-9 * np.exp(-(time - 4e-9) / 0.1e-9), 0.0)
    assert step_capacitance(time, current, 2e-9, 8e-9, 45e-3) == pytest.approx(0.3e-12, rel=1e-3)
    with pytest.raises(SpurError):
        step_capacitance(time, -current, 2e-9, 8e-9, 45e-3)
    with pytest.raises(SpurError):
        step_capacitance(time, current, 2e-9, 12e-9, 45e-3)


# bench arithmetic

def test_span_search_steps_up_from_eight_until_g_is_in_range():
    # LSBs that give G near 199.6 at trim 8 and 204.7 at trim 9 on 16.0
    table = {8: (2.13e-9, 6.263e-12), 9: (2.08e-9, 6.106e-12), 10: (2.04e-9, 5.94e-12)}
    span, gain = spur.span_search(table)
    assert span == 9
    assert gain / 64 == pytest.approx(204.7, abs=0.2)


def test_span_search_fails_beyond_the_scan():
    with pytest.raises(spur.BenchError):
        spur.span_search({8: (2.1e-9, 7.0e-12)})


def test_detector_deck_wires_the_blocks_and_fails_on_a_missing_port(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(_STUB)
    setup = spur.loop_fit.Setup(tmp_path, 1.8, 27.0, "tt", str(tmp_path / "header.spice"), str(netlist))
    deck = spur.detector_deck(setup, "test", [(205, 9)] * 3, [20e-9, 40e-9, 60e-9], 10.3e-9, 7, 0.3e-12, 0.62,
                              "out.txt")
    assert deck.startswith("* cadfrac spur bench")
    assert "xcp dn dnb up upb" in deck
    assert "cring vctrl 0 3.000000e-13" in deck
    assert ".ic v(vctrl)=0.620000 v(vc1)=0.620000" in deck
    without = spur.detector_deck(setup, "test", [(205, 9)] * 3, [20e-9, 40e-9, 60e-9], None, 7, 0.3e-12, 0.62,
                                 "out.txt", pump=False)
    assert "xcp " not in without and "v(vctrl)" not in without
    netlist.write_text(_STUB.replace("vpre vctrl", "vpre vboost vctrl", 1))
    setup = spur.loop_fit.Setup(tmp_path, 1.8, 27.0, "tt", str(tmp_path / "header.spice"), str(netlist))
    with pytest.raises(SimulationError, match="vboost"):
        spur.detector_deck(setup, "test", [(205, 9)], [20e-9], None, 7, 0.3e-12, 0.62, "out.txt")


_STUB = """.subckt cp up upb dn dnb trim0 trim1 trim2 trim3 cp_en preset vpre vctrl vc1 nbias vdd vss
.ends
.subckt refbuf ref_in ref_clk vdd vss
.ends
.subckt dtc in code0 code1 code2 code3 code4 code5 code6 code7 span0 span1 span2 span3 out nbias vdd vss
.ends
.subckt pfd ref fb en up upb dn dnb early inwin nbias vdd vss
.ends
.subckt loop_filter vctrl vc1 vss
.ends
.subckt bias ladder_en vtap0 vtap1 vtap2 vtap3 vtap4 vpre nbias vdd vss
.ends
.subckt mmd_inv4 a y vdd vss
.ends
"""


def test_waveform_files_that_are_missing_garbled_or_short_of_a_column_fail(tmp_path):
    with pytest.raises(spur.BenchError):
        spur.waves_of(tmp_path / "spur.txt", ("vctrl",))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(vctrl)\n0 0.6\n1e-9 oops\n")
    with pytest.raises(spur.BenchError):
        spur.waves_of(garbled, ("vctrl",))
    short = tmp_path / "short.txt"
    short.write_text("time v(vctrl)\n0 0.6\n1e-9 0.61\n")
    assert spur.waves_of(short, ("vctrl",))["vctrl"][1] == pytest.approx(0.61)
    with pytest.raises(spur.BenchError, match="vc1"):
        spur.waves_of(short, ("vctrl", "vc1"))


def test_ring_figures_from_a_synthetic_kvco_run(tmp_path):
    low, high, load = 0.60, 0.69, 0.3e-12
    before, after = 820e6, 795e6
    step = 1e-12
    time = np.arange(0, spur.KVCO_FIRST + spur.KVCO_LEVEL + step / 2, step)
    level = np.interp(time, [spur.KVCO_FIRST, spur.KVCO_FIRST + spur.EDGE], [low, high])
    # vctrl follows through 10 ohm into the ring's capacitance
    vctrl = np.empty_like(level)
    vctrl[0] = low
    for index in range(1, time.size):
        vctrl[index] = vctrl[index - 1] + (level[index] - vctrl[index - 1]) * step / (10 * load)
    phase = np.where(time < spur.KVCO_FIRST, before * time,
                     before * spur.KVCO_FIRST + after * (time - spur.KVCO_FIRST))
    clock = np.where((phase % 1.0) < 0.5, 1.8, 0.0)
    path = tmp_path / "kvco.txt"
    rows = "\n".join(f"{t:.6e} {a:.6f} {b:.6f} {c:.3f}" for t, a, b, c in zip(time, level, vctrl, clock))
    path.write_text("time v(level) v(vctrl) v(div_clk)\n" + rows + "\n")

    frequencies, measured = spur.kvco_figures(path, 1.8, (low, high))
    assert frequencies[0] == pytest.approx(before, rel=1e-3)
    assert frequencies[1] == pytest.approx(after, rel=1e-3)
    assert measured == pytest.approx(load, rel=0.05)
    assert kvco((low, high), frequencies) == pytest.approx((after - before) / (high - low), rel=0.05)

    path.write_text("time v(level) v(vctrl)\n" + "\n".join(f"{t:.6e} 0.6 0.6" for t in time[:10]) + "\n")
    with pytest.raises(spur.BenchError, match="div_clk"):
        spur.kvco_figures(path, 1.8, (low, high))


def test_tap_and_trim_keep_the_scanned_band():
    # tuning curve and search-tap frequencies of a tt mismatch sample, whose band 5 reads 849.6 MHz in
    # the scan but about 854 MHz on its curve, where band 4 would win
    taps = list(np.linspace(0.359, 1.258, 32))
    volts = [0.36, 0.45, 0.54, 0.63, 0.72, 0.81, 0.9, 0.99, 1.08, 1.17, 1.26]
    hertz = [e * 1e6 for e in (968.4, 946.8, 923.9, 899.9, 875.0, 849.5, 823.8, 797.9, 771.8, 744.7, 717.0)]
    scan = [e * 1e6 for e in (449.6, 515.4, 583.8, 661.5, 749.5, 849.6, 962.5, 1089.7)]
    setup = type("Corner", (), {"vdd": 1.8, "temperature": 27.0, "corner": "tt"})
    params = spur.corner_loop(setup, scan, 5, (volts, hertz), taps)
    tap, trim, ok = spur.tap_and_trim(params, 5)
    assert ok
    # 800 MHz lies near 0.98 V on this curve, between taps 21 and 22
    assert tap in (21, 22)
    assert 0 <= trim <= 15
    with pytest.raises(spur.BenchError):
        spur.tap_and_trim(params, 4)
