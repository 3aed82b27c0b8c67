import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cadfrac.measure_cp import (
    BOTH,
    DELAY,
    DOWN,
    PERIOD,
    RESET_DELAY,
    UP,
    WIDTH,
    MeasureError,
    integral,
    pump_point,
    settle_time,
    start_up_time,
    worst,
)

ROOT = Path(__file__).resolve().parents[1]


def pulse_train(iup, idn, edge_charge=0.0, step=10e-12):
    """Holding-source current for one pump run: both, then up alone, then dn alone."""
    time = np.arange(0, 6 * PERIOD + step / 2, step)
    current = np.zeros_like(time)
    for cycle, value in ((BOTH, iup - idn), (UP, iup), (DOWN, -idn)):
        start = cycle * PERIOD + DELAY
        current[(time >= start) & (time < start + WIDTH)] += value
    # a 100 ps spike after the leading edge of the overlapping pulse
    start = BOTH * PERIOD + DELAY
    spike = (time >= start) & (time < start + 100e-12)
    current[spike] += edge_charge / 100e-12
    return time, current


def test_integral_of_a_ramp():
    time = np.linspace(0, 1, 11)
    assert integral(time, time, 0.25, 0.75) == pytest.approx(0.25)


def test_pump_currents_and_mismatch():
    time, current = pulse_train(51e-6, 49e-6)
    point = pump_point(time, current)
    assert point["iup"] == pytest.approx(51e-6, rel=5e-3)
    assert point["idn"] == pytest.approx(49e-6, rel=5e-3)
    assert point["icp"] == pytest.approx(50e-6, rel=5e-3)
    assert point["mismatch_pct"] == pytest.approx(4.0, rel=0.02)
    assert point["offset_s"] == pytest.approx(2e-6 * RESET_DELAY / 50e-6, rel=0.05)


def test_edge_charge_sets_the_offset():
    time, current = pulse_train(50e-6, 50e-6, edge_charge=1e-15)
    point = pump_point(time, current)
    assert point["mismatch_pct"] == pytest.approx(0, abs=1e-6)
    assert point["offset_s"] == pytest.approx(1e-15 / 50e-6, rel=0.02)


def test_swapped_pump_polarity_fails():
    time, current = pulse_train(50e-6, 50e-6)
    with pytest.raises(MeasureError):
        pump_point(time, -current)


def test_short_record_fails():
    time, current = pulse_train(50e-6, 50e-6)
    keep = time < 4 * PERIOD
    with pytest.raises(MeasureError):
        pump_point(time[keep], current[keep])


def test_worst_either_order():
    assert worst([0.3, 1.2]) == 1.2
    assert worst([1.2, 0.3]) == 1.2
    with pytest.raises(MeasureError):
        worst([])


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 1e-6, 20001)
    tau = 60e-9
    fast = 0.36 + 0.9 * np.exp(-time / tau)
    slow = 0.36 + 0.9 * np.exp(-time / (2 * tau))
    expected = tau * np.log(0.9 / 5e-3)
    assert settle_time(time, [fast], 0.36, 5e-3, 0, 1e-6) == pytest.approx(expected, rel=1e-3)
    assert settle_time(time, [fast, slow], 0.36, 5e-3, 0, 1e-6) == pytest.approx(2 * expected, rel=1e-3)
    assert settle_time(time, [slow, fast], 0.36, 5e-3, 0, 1e-6) == pytest.approx(2 * expected, rel=1e-3)


def test_settle_time_fails_when_never_settled():
    time = np.linspace(0, 1e-6, 1001)
    value = 0.36 + 0.9 * np.exp(-time / 1e-6)
    with pytest.raises(MeasureError):
        settle_time(time, [value], 0.36, 5e-3, 0, 1e-6)


def test_start_up_time():
    time = np.linspace(0, 4e-6, 40001)
    value = 0.78 * (1 - np.exp(-time / 50e-9))
    assert start_up_time(time, value) == pytest.approx(50e-9 * np.log(100), rel=2e-3)


def test_start_up_fails_when_dead():
    time = np.linspace(0, 4e-6, 4001)
    with pytest.raises(MeasureError):
        start_up_time(time, np.zeros_like(time))


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "cadfrac.post.cp"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_post_fails_on_an_empty_folder(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert " = " not in done.stdout


def test_post_fails_on_a_garbled_file(tmp_path):
    (tmp_path / "preset.txt").write_text("time v(vdd_b)\n0 0\n1e-9 nonsense\n")
    done = run_post(tmp_path)
    assert done.returncode != 0
