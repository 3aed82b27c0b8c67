import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cadfrac.edges import WaveformError
from cadfrac.measure_mmd import check_divisions, check_run, plan, ratio_of, summarize, supply_power, word_of

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8


def test_every_ratio_round_trips():
    for ratio in range(12, 32):
        assert ratio_of(*word_of(ratio)) == ratio
    assert word_of(13) == (1, 0, 1, 0, 1)
    assert word_of(16) == (0, 0, 0, 0, 0)
    assert word_of(31) == (1, 1, 1, 1, 0)
    assert ratio_of(1, 1, 1, 1, 1) == 15
    for ratio in (11, 32):
        with pytest.raises(ValueError):
            word_of(ratio)


def divisions_for(ratios, period=1e-9, delay=0.2e-9):
    clocks = np.arange(sum(ratios) + 5) * period
    fb = delay + period * np.concatenate([[0], np.cumsum(ratios)])
    return clocks, fb


def test_known_divisions_pass():
    ratios = [12, 13, 12, 13, 31, 16]
    clocks, fb = divisions_for(ratios)
    words = np.array([word_of(ratio) for ratio in ratios + [12]])
    result = check_divisions(clocks, fb, words, [], 100e-12)
    assert [division[1] for division in result] == ratios
    assert [division[2] for division in result] == ratios
    assert result[0][3] == pytest.approx(1e9)


def test_one_count_division_is_an_error():
    ratios = [12, 1, 13]
    clocks, fb = divisions_for(ratios)
    words = np.array([word_of(12), word_of(12), word_of(13), word_of(12)])
    result = check_divisions(clocks, fb, words, [], 100e-12)
    assert [(division[1], division[2]) for division in result] == [(12, 12), (1, 12), (13, 13)]


def test_swapped_word_is_an_error():
    ratios = [12, 13, 12, 13]
    clocks, fb = divisions_for(ratios)
    words = np.array([word_of(ratio) for ratio in [13, 12, 12, 13, 12]])
    result = check_divisions(clocks, fb, words, [], 100e-12)
    assert [division[1] != division[2] for division in result] == [True, True, False, False]


def test_change_near_an_edge_raises():
    clocks, fb = divisions_for([12, 13])
    words = np.array([word_of(12), word_of(13), word_of(12)])
    check_divisions(clocks, fb, words, [fb[1] + 150e-12], 100e-12)
    for near in (fb[1] - 50e-12, fb[1] + 50e-12):
        with pytest.raises(WaveformError):
            check_divisions(clocks, fb, words, [near], 100e-12)


def test_missing_input_raises():
    clocks, fb = divisions_for([12])
    with pytest.raises(WaveformError):
        check_divisions(clocks, fb[:1], np.array([word_of(12)]), [], 100e-12)
    with pytest.raises(WaveformError):
        check_divisions(clocks[:1], fb, np.array([word_of(12)] * 2), [], 100e-12)
    with pytest.raises(WaveformError):
        check_divisions(clocks, fb, np.array([word_of(12)]), [], 100e-12)


def square(time, rises, width, edge=20e-12):
    """A 0-to-VDD signal high for width after each rise, with linear edges."""
    value = np.zeros_like(time)
    for rise in rises:
        value += np.clip((time - rise) / edge, 0, 1) - np.clip((time - rise - width) / edge, 0, 1)
    return VDD * value


def level(time, changes, first):
    """A bit that starts at first and flips at each change."""
    state = np.full_like(time, float(first))
    for change in changes:
        state = np.where(time >= change, 1 - state, state)
    return VDD * state


def synthetic_run(ratios, period=0.8e-9, delay=0.2e-9, enable=4.8e-9, change_phase=0.5):
    """Clock, fb and word pins for divisions of the given ratios starting after enable."""
    time = np.arange(0, enable + period * (sum(ratios) + 4), 5e-12)
    clocks = np.arange(0, time[-1], period)
    first = enable + 2 * period
    fb = first + delay + period * np.concatenate([[0], np.cumsum(ratios)])
    waves = {"time": time, "clk": square(time, clocks, period / 2), "fb": square(time, fb, period)}
    waves["div_en"] = square(time, [enable], time[-1])
    words = [word_of(ratio) for ratio in ratios]
    for bit, name in enumerate(("p0", "p1", "p2", "p3", "ext")):
        changes = [fb[index] - change_phase * period for index in range(1, len(words))
                   if words[index][bit] != words[index - 1][bit]]
        waves[name] = level(time, changes, words[0][bit])
    return waves


def test_run_known_answer():
    ratios = [12, 13, 12, 13, 15, 16, 15]
    divisions, early, delay = check_run(synthetic_run(ratios), VDD)
    assert [division[1] for division in divisions] == ratios
    assert all(division[1] == division[2] for division in divisions)
    assert early == 0
    assert delay == pytest.approx(0.2e-9, abs=20e-12)
    assert divisions[0][3] == pytest.approx(1.25e9, rel=1e-3)


def test_run_catches_a_late_word():
    waves = synthetic_run([12, 13, 12, 13], change_phase=-0.5)
    divisions, _, _ = check_run(waves, VDD)
    assert sum(division[1] != division[2] for division in divisions) >= 2


def test_run_without_a_vector_raises():
    waves = synthetic_run([12, 13])
    del waves["ext"]
    with pytest.raises(WaveformError):
        check_run(waves, VDD)


def test_supply_power():
    time = np.linspace(0, 10e-9, 101)
    current = np.where(time < 5e-9, -1e-3, -3e-3)
    assert supply_power(time, current, np.full_like(time, VDD), 0, 4e-9) == pytest.approx(1.8e-3)
    assert supply_power(time, current, np.full_like(time, VDD), 6e-9, 10e-9) == pytest.approx(5.4e-3)
    with pytest.raises(WaveformError):
        supply_power(time, current, np.full_like(time, VDD), 20e-9, 30e-9)


def test_plan_places_changes():
    edges, changes, steps = plan([(13, 0.5, 1e9), (12, 11.5, 1e9), (13, 3.5, 2e9)], release_cycle=9, first_ratio=12)
    assert edges == [21, 34, 46, 59]
    assert changes == [(9.5, 13), (32.5, 12), (37.5, 13)]
    assert steps == [(20.75, 1e9), (45.75, 2e9)]
    with pytest.raises(ValueError):
        plan([(13, 12.5, 1e9)], release_cycle=9, first_ratio=12)


def test_post_fails_without_waveforms(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "cadfrac.post.mmd"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "ratio_errors" not in result.stdout


def test_summary_counts_errors_and_takes_the_fastest_clock():
    slow, fast = (0.0, 12, 12, 1.1e9), (1.0, 13, 13, 1.25e9)
    wrong = (2.0, 1, 12, 1.0e9)
    assert summarize([slow, fast, wrong]) == (1, 3, 1.25e9)
    assert summarize([wrong, fast, slow]) == (1, 3, 1.25e9)
    with pytest.raises(WaveformError):
        summarize([])


def test_post_fails_on_a_garbled_file(tmp_path):
    (tmp_path / "mmd_waves.txt").write_text("time v(clk) v(fb)\n0 0 0\n1e-9 0.9 oops\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "cadfrac.post.mmd"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "ratio_errors" not in result.stdout
