import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cadfrac.measure_pfd import (SWEEP_PERIOD, MeasureError, arbiter_offset, cycles, dead_zone, deck_sources,
                                 power, pump_gain, sweep_deltas, trials, window_edges)

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8


# arbiter offset

def test_offset_positive():
    deltas = np.arange(-10, 11)
    assert arbiter_offset(deltas, (deltas > 2).astype(int)) == pytest.approx(2.5)


def test_offset_negative_keeps_its_sign():
    deltas = np.arange(-10, 11)
    assert arbiter_offset(deltas, (deltas > -4).astype(int)) == pytest.approx(-3.5)


def test_offset_unsorted_trials():
    deltas = np.array([3.0, -1.0, 0.5, -2.0, 1.0, 0.0])
    assert arbiter_offset(deltas, (deltas > 0.2).astype(int)) == pytest.approx(0.25)


def test_swapped_sign_is_caught():
    deltas = np.arange(-10, 11)
    with pytest.raises(MeasureError, match="swapped"):
        arbiter_offset(deltas, (deltas < 0).astype(int))


def test_offset_that_flips_far_from_the_edge_is_refused():
    deltas = np.arange(-5, 6)
    early = (deltas > 0).astype(int)
    early[2] = 1
    with pytest.raises(MeasureError, match="back and forth"):
        arbiter_offset(deltas, early)


def test_offset_that_flips_near_the_edge_takes_the_middle():
    deltas = np.arange(-5, 6)
    early = (deltas > 0).astype(int)
    early[deltas == 2] = 0
    assert arbiter_offset(deltas, early) == pytest.approx(1.5)


def test_offset_needs_a_change():
    with pytest.raises(MeasureError):
        arbiter_offset(np.arange(-5, 6), np.ones(11, int))


# window

@pytest.mark.parametrize("ref_side, fb_side", [(160, 140), (140, 160)])
def test_window_sides_in_both_orders(ref_side, fb_side):
    deltas = np.arange(-200, 201)
    inwin = ((deltas < ref_side) & (deltas > -fb_side)).astype(int)
    assert window_edges(deltas, inwin) == pytest.approx((ref_side - 0.5, fb_side - 0.5))


def test_window_that_flips_near_the_edge_takes_the_middle():
    deltas = np.arange(-200, 201)
    inwin = (np.abs(deltas) < 150).astype(int)
    inwin[deltas == 155] = 1
    assert window_edges(deltas, inwin) == pytest.approx((152.5, 149.5))
    inwin[deltas == 175] = 1
    with pytest.raises(MeasureError):
        window_edges(deltas, inwin)


def test_window_never_set_is_refused():
    deltas = np.arange(-200, 201)
    with pytest.raises(MeasureError):
        window_edges(deltas, np.zeros(deltas.size, int))


def test_window_past_the_sweep_is_refused():
    deltas = np.arange(-100, 101)
    with pytest.raises(MeasureError):
        window_edges(deltas, np.ones(deltas.size, int))


# pump gain and dead zone

GAIN = 50e-6


def _sweep():
    """The bench's dead-zone points, in seconds."""
    return np.array([delta for delta in sweep_deltas() if abs(delta) <= 30]) * 1e-12


def _charge(deltas, flat=()):
    """-GAIN * delta, held constant over each (low, high) span in flat."""
    deltas = np.asarray(deltas, float)
    held = sum(np.clip(deltas, low, high) - low for low, high in flat)
    return -GAIN * (deltas - held)


def test_gain_known_answer():
    deltas = np.array([-200, -10, 0, 10, 200]) * 1e-12
    assert pump_gain(deltas, 2e-15 - GAIN * deltas) == pytest.approx(GAIN)
    assert pump_gain(deltas, -2 * GAIN * deltas) == pytest.approx(2 * GAIN)


def test_gain_of_a_rising_curve_is_refused():
    deltas = np.array([-200, 0, 200]) * 1e-12
    with pytest.raises(MeasureError, match="sign"):
        pump_gain(deltas, GAIN * deltas)


def test_gain_needs_the_outer_trials():
    deltas = np.array([-50, 0, 200]) * 1e-12
    with pytest.raises(MeasureError):
        pump_gain(deltas, -GAIN * deltas)


def test_straight_line_has_no_dead_zone():
    deltas = _sweep()
    assert dead_zone(deltas, _charge(deltas), GAIN) == 0.0


def test_flat_region_gives_its_width():
    deltas = _sweep()
    assert dead_zone(deltas, _charge(deltas, [(-3e-12, 3e-12)]), GAIN) * 1e12 == pytest.approx(6)
    assert dead_zone(deltas, _charge(deltas, [(-1.2e-12, 1.2e-12)]), GAIN) * 1e12 == pytest.approx(2)


@pytest.mark.parametrize("first, second", [((-8e-12, -5e-12), (2e-12, 8e-12)), ((-8e-12, -2e-12), (5e-12, 8e-12))])
def test_widest_flat_region_wins_in_either_order(first, second):
    deltas = _sweep()
    assert dead_zone(deltas, _charge(deltas, [first, second]), GAIN) * 1e12 == pytest.approx(6)


def test_a_reversed_piece_counts_as_dead():
    deltas = _sweep()
    charges = _charge(deltas)
    charges[(deltas >= -2e-12) & (deltas <= 2e-12)] *= -1
    assert dead_zone(deltas, charges, GAIN) * 1e12 == pytest.approx(4)


def test_dead_zone_threshold_is_half_the_gain():
    deltas = _sweep()
    shallow = np.where(np.abs(deltas) <= 4e-12, -0.4 * GAIN * deltas, _charge(deltas) + np.sign(deltas) * 0.6 * GAIN * 4e-12)
    steep = np.where(np.abs(deltas) <= 4e-12, -0.6 * GAIN * deltas, _charge(deltas) + np.sign(deltas) * 0.4 * GAIN * 4e-12)
    assert dead_zone(deltas, shallow, GAIN) * 1e12 == pytest.approx(8)
    assert dead_zone(deltas, steep, GAIN) == 0.0


def test_repeated_trials_are_averaged():
    deltas = np.concatenate([[0.0, 0.0], _sweep()])
    charges = _charge(deltas)
    charges[:2] += np.array([1, -1]) * 10 * GAIN * 1e-12
    assert dead_zone(deltas, charges, GAIN) == 0.0


def test_dead_zone_needs_the_whole_span():
    deltas = _sweep()
    inner = np.abs(deltas) <= 20e-12
    with pytest.raises(MeasureError, match="cover"):
        dead_zone(deltas[inner], _charge(deltas[inner]), GAIN)


def test_dead_zone_needs_fine_steps_near_equal_arrival():
    deltas = _sweep()
    coarse = (np.abs(deltas) > 10e-12) | (np.round(deltas * 1e12) % 2 == 0)
    with pytest.raises(MeasureError, match="gap"):
        dead_zone(deltas[coarse], _charge(deltas[coarse]), GAIN)


# bench sources

def _pwl_points(lines, name):
    start = next(index for index, line in enumerate(lines) if line.startswith(name))
    words = []
    for line in lines[start + 1:]:
        if line.strip() == "+ )":
            break
        words += line.lstrip("+ ").split()
    return [(float(words[k][:-1]) * 1e-9, words[k + 1] != "0") for k in range(0, len(words), 2)]


def test_sources_give_the_planned_arrival_differences():
    lines, stop = deck_sources()
    ref = [t for (t, high), (_, before) in zip(_pwl_points(lines, "vref")[1:], _pwl_points(lines, "vref")) if high and not before]
    fb = [t for (t, high), (_, before) in zip(_pwl_points(lines, "vfb")[1:], _pwl_points(lines, "vfb")) if high and not before]
    deltas = sweep_deltas()
    assert len(ref) == len(deltas) + 4
    assert np.diff(ref[:len(deltas)]) == pytest.approx(SWEEP_PERIOD)
    assert (np.array(fb[:len(deltas)]) - np.array(ref[:len(deltas)])) * 1e12 == pytest.approx(deltas, abs=1e-3)
    assert len(fb) == len(deltas) + 2
    assert fb[-1] == pytest.approx(ref[-3])
    assert stop > ref[-1] + 10e-9


def test_sweep_alternates_sides_from_equal_arrival_outwards():
    deltas = sweep_deltas()
    assert deltas[:3] == [0, 0, 0]
    sweep = np.array(deltas[3:])
    assert np.all(sweep[0::2] < 0) and np.all(sweep[1::2] == -sweep[0::2])
    assert np.all(np.diff(np.abs(sweep[0::2])) > 0)
    centre = np.sort(np.concatenate([[0], sweep[np.abs(sweep) <= 30]]))
    expected = list(range(-30, -10, 2)) + list(range(-10, 11)) + list(range(12, 31, 2))
    assert list(centre) == expected
    assert sorted(sweep[sweep >= 100]) == list(range(120, 181, 10))


# waveforms

def _ramp(time, edges, width=100e-12):
    """0 to VDD and back, with linear edges of the given width at the given (rise, fall) times."""
    value = np.zeros_like(time)
    for rise, fall in edges:
        value = np.maximum(value, VDD * np.clip(np.minimum((time - rise) / width + 0.5, (fall - time) / width + 0.5), 0, 1))
    return value


def _waveforms(deltas, period=20e-9, current=-1e-3, charge=-2e-15):
    """ref every period, fb at ref + delta (None: no fb), early and inwin set from the deltas, and a 1 ns
    pump pulse of the given charge 0.1 ns after each reference edge."""
    time = np.arange(0, (len(deltas) + 1) * period, 5e-12)
    refs = [(k + 0.25) * period for k in range(len(deltas))]
    ref = _ramp(time, [(r, r + period / 2) for r in refs])
    fb = _ramp(time, [(r + d, r + period / 2) for r, d in zip(refs, deltas) if d is not None])
    early = np.zeros_like(time)
    inwin = np.zeros_like(time)
    for r, d in zip(refs, deltas):
        after = time > r + 1e-9
        early[after] = VDD * (d is not None and d > 0)
        inwin[after] = VDD * (d is not None and abs(d) < 150e-12)
    pulse = _ramp(time, [(r - 0.2e-9, r + 0.5e-9) for r in refs])
    hold = sum(np.where((time >= r + 0.1e-9) & (time < r + 1.1e-9), charge / 1e-9, 0.0) for r in refs)
    return {"i(vhold)": hold,"time": time, "ref_src": ref, "fb_src": fb, "en": np.full_like(time, VDD), "up": pulse, "dn": pulse,
            "early": early, "inwin": inwin, "vdd_pfd": np.full_like(time, VDD),
            "i(vpfd)": np.full_like(time, current)}


def test_cycles_read_delta_flags_and_stops():
    deltas = [0, 10e-12, -200e-12, None, 30e-12]
    records, vdd = cycles(_waveforms(deltas))
    assert vdd == pytest.approx(VDD)
    assert len(records) == 5
    assert records[1].delta == pytest.approx(10e-12, abs=0.05e-12)
    assert records[2].delta == pytest.approx(-200e-12, abs=0.05e-12)
    assert records[3].delta is None
    assert [r.early for r in records] == [0, 1, 0, 0, 1]
    assert [r.inwin for r in records] == [1, 1, 0, 0, 1]
    assert [r.delta for r in trials(records)] == pytest.approx([10e-12, -200e-12], abs=0.05e-12)
    assert [r.charge * 1e15 for r in records] == pytest.approx([-2] * 5, rel=0.01)


def test_power_known_answer():
    waveforms = _waveforms([0, 0, 0, 0])
    records, vdd = cycles(waveforms)
    assert power(waveforms, records, vdd) == pytest.approx(1.8e-3, rel=1e-3)


def test_missing_vector_is_refused():
    waveforms = _waveforms([0, 0, 0])
    del waveforms["inwin"]
    with pytest.raises(ValueError):
        cycles(waveforms)


# post script

def _post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "cadfrac.post.pfd"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_post_fails_without_waveforms(tmp_path):
    result = _post(tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_post_fails_on_garbled_waveforms(tmp_path):
    (tmp_path / "pfd.txt").write_text("time v(ref_src)\n0 0\n1e-9 oops\n")
    result = _post(tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout
