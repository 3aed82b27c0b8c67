import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cadfrac.measure_pfd import (MeasureError, arbiter_offset, cycles, dead_zone, power, trials,
                                 window_edges)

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


# dead zone

def test_no_dead_zone():
    deltas = np.arange(-20, 21) * 1e-12
    full = np.full(deltas.size, 1.85)
    assert dead_zone(deltas, full, full, VDD) == 0.0


def test_dead_zone_takes_the_wider_side():
    deltas = np.arange(-20, 21) * 1e-12
    up = np.where(np.abs(deltas) <= 3e-12, 1.0, 1.85)
    dn = np.where(np.abs(deltas) <= 5e-12, 1.0, 1.85)
    assert dead_zone(deltas, up, dn, VDD) == pytest.approx(5e-12)
    assert dead_zone(deltas, dn, up, VDD) == pytest.approx(5e-12)


def test_dead_zone_needs_a_trial_at_equal_arrival():
    deltas = np.array([-20, -10, 10, 20]) * 1e-12
    full = np.full(deltas.size, 1.85)
    with pytest.raises(MeasureError):
        dead_zone(deltas, full, full, VDD)


# waveforms

def _ramp(time, edges, width=100e-12):
    """0 to VDD and back, with linear edges of the given width at the given (rise, fall) times."""
    value = np.zeros_like(time)
    for rise, fall in edges:
        value = np.maximum(value, VDD * np.clip(np.minimum((time - rise) / width + 0.5, (fall - time) / width + 0.5), 0, 1))
    return value


def _waveforms(deltas, period=20e-9, current=-1e-3):
    """ref every period, fb at ref + delta (None: no fb), early and inwin set from the deltas."""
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
    return {"time": time, "ref_src": ref, "fb_src": fb, "en": np.full_like(time, VDD), "up": pulse, "dn": pulse,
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
