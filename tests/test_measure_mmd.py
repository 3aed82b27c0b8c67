import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cadfrac import mmd_bench
from cadfrac.edges import WaveformError
from cadfrac.measure_mmd import (HOLD_CYCLES, aperture_probes, aperture_trials, bench_runs, candidate_words,
                                 check_divisions, check_run, deck_sources, enabled_spans, fb_toggle_split,
                                 missing_aperture_changes, placement_errors, plan, ratio_of, register_aperture,
                                 register_delays, register_edges_for, summarize, timing_divisions, toggle_split,
                                 word_of)

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
APERTURE = (-100e-12, 20e-12)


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


# divisions against the register's aperture

def stepped_word(changes, first):
    """word_at for a word that starts as ratio first and becomes each ratio at each change time."""
    def word_at(moment):
        ratio = first
        for time, new in changes:
            if moment >= time:
                ratio = new
        return word_of(ratio)
    return word_at


def divisions_for(ratios, period=1e-9, delay=0.2e-9, register=0.25e-9):
    clocks = np.arange(sum(ratios) + 5) * period
    fb = delay + period * np.concatenate([[0], np.cumsum(ratios)])
    return clocks, fb, fb[:-1] + register


def test_candidates_outside_and_inside_the_aperture():
    word_at = stepped_word([(1e-9, 13)], 12)
    assert candidate_words(1.2e-9, APERTURE, [1e-9], word_at) == [word_of(13)]
    assert candidate_words(0.9e-9, APERTURE, [1e-9], word_at) == [word_of(12)]
    assert candidate_words(1.05e-9, APERTURE, [1e-9], word_at) == [word_of(12), word_of(13)]
    assert candidate_words(0.99e-9, APERTURE, [1e-9], word_at) == [word_of(12), word_of(13)]


def test_a_change_after_the_aperture_waits_for_the_next_edge():
    word_at = stepped_word([(1e-9, 13)], 12)
    aperture = (-270e-12, -126e-12)
    assert candidate_words(1.1e-9, aperture, [1e-9], word_at) == [word_of(12)]
    assert candidate_words(1.2e-9, aperture, [1e-9], word_at) == [word_of(12), word_of(13)]
    assert candidate_words(1.3e-9, aperture, [1e-9], word_at) == [word_of(13)]


def test_known_divisions_pass():
    ratios = [12, 13, 12, 13, 31, 16]
    clocks, fb, register = divisions_for(ratios)
    changes = [(register[index] - 0.5e-9, ratio) for index, ratio in enumerate(ratios) if index]
    result = check_divisions(clocks, fb, register, APERTURE, [time for time, _ in changes], stepped_word(changes, 12))
    assert [division[1] for division in result] == ratios
    assert [division[2] for division in result] == [[ratio] for ratio in ratios]
    assert result[0][3] == pytest.approx(1e9)
    assert summarize(result)[0] == 0


def test_one_count_division_is_an_error():
    ratios = [12, 1, 13]
    clocks, fb, register = divisions_for(ratios)
    changes = [(register[2] - 0.5e-9, 13)]
    result = check_divisions(clocks, fb, register, APERTURE, [changes[0][0]], stepped_word(changes, 12))
    assert [(division[1], division[2]) for division in result] == [(12, [12]), (1, [12]), (13, [13])]
    assert summarize(result)[0] == 1


def test_word_taken_a_division_late_is_an_error():
    ratios = [12, 12, 13, 13]
    clocks, fb, register = divisions_for(ratios)
    changes = [(register[1] - 0.5e-9, 13)]
    result = check_divisions(clocks, fb, register, APERTURE, [changes[0][0]], stepped_word(changes, 12))
    assert [division[1] in division[2] for division in result] == [True, False, True, True]


def test_change_inside_the_aperture_takes_either_word_and_never_a_mix():
    clocks, fb, register = divisions_for([15, 16, 15])
    changes = [(register[1] - 30e-12, 16), (register[2] + 5e-12, 15)]
    word_at = stepped_word(changes, 15)
    times = [time for time, _ in changes]
    for counts, errors in (([15, 16, 15], 0), ([15, 15, 16], 0), ([15, 24, 15], 1), ([15, 16, 31], 1)):
        clocks = np.concatenate([[0.0], fb[0] + np.cumsum(np.concatenate([np.full(count, 1e-9) for count in counts])) - 0.5e-9])
        result = check_divisions(clocks, fb[:1].tolist() + (fb[0] + 1e-9 * np.cumsum(counts)).tolist(),
                                 fb[0] + 1e-9 * np.concatenate([[0], np.cumsum(counts)[:-1]]) + 0.25e-9, APERTURE, times,
                                 word_at)
        assert [division[1] for division in result] == counts
        assert summarize(result)[0] == errors


def test_missing_input_raises():
    clocks, fb, register = divisions_for([12])
    word_at = stepped_word([], 12)
    with pytest.raises(WaveformError):
        check_divisions(clocks, fb[:1], register[:0], APERTURE, [], word_at)
    with pytest.raises(WaveformError):
        check_divisions(clocks[:1], fb, register, APERTURE, [], word_at)
    with pytest.raises(WaveformError):
        check_divisions(clocks, fb, register[:0], APERTURE, [], word_at)
    with pytest.raises(WaveformError):
        check_divisions(clocks, fb, register, (20e-12, -100e-12), [], word_at)


def test_register_edges_pair_one_with_each_fb_edge():
    fb = np.array([1e-9, 13e-9, 26e-9])
    assert register_edges_for(fb, fb + 0.3e-9, 1e-9) == pytest.approx(fb + 0.3e-9, abs=1e-15)
    with pytest.raises(WaveformError):
        register_edges_for(fb, fb[:2] + 0.3e-9, 1e-9)
    with pytest.raises(WaveformError):
        register_edges_for(fb, np.sort(np.concatenate([fb + 0.3e-9, fb + 0.9e-9])), 1e-9)


def test_summary_counts_errors_and_takes_the_fastest_clock():
    slow, fast = (0.0, 12, [12], 1.1e9, False), (1.0, 13, [12, 13], 1.25e9, True)
    wrong = (2.0, 1, [12], 1.0e9, False)
    assert summarize([slow, fast, wrong]) == (1, 3, 1.25e9)
    assert summarize([wrong, fast, slow]) == (1, 3, 1.25e9)
    with pytest.raises(WaveformError):
        summarize([])


# whole runs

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


def synthetic_run(ratios, period=0.8e-9, delay=0.2e-9, enable=4.8e-9, change_after=-0.5e-9, register=0.25e-9,
                  split=0.0, hold=None):
    """Clock, fb, register clock, toggle and word pins for divisions of the given ratios starting after enable.
    Each word changes change_after the register edge of the division before it, and fb comes split later
    while div_toggle is high. With hold = (index, cycles), div_en drops after the division before ratios[index]
    for that many cycles, and the divider starts again from its release."""
    pulses = [ratios[:hold[0]], ratios[hold[0]:]] if hold else [ratios]
    releases, starts, states, owners = [enable], [], [], []
    for number, pulse in enumerate(pulses):
        if number:
            releases.append(starts[-1] + (hold[1] + 2) * period)
        edges = releases[-1] + 2 * period + period * np.concatenate([[0], np.cumsum(pulse)])
        starts += list(edges)
        states += [index % 2 for index in range(edges.size)]
        owners += list(pulse) + [None]
    starts, states = np.array(starts), np.array(states)
    fb = starts + delay + split * states
    time = np.arange(0, fb[-1] + 4 * period, 5e-12)
    clocks = np.arange(0, time[-1], period)
    waves = {"time": time, "clk": square(time, clocks, period / 2), "fb": square(time, fb, period),
             "m0": square(time, fb + register, period)}
    toggle = np.zeros_like(time)
    for edge, state in zip(fb, states):
        toggle = np.where(time >= edge + register + 0.1e-9, VDD * (1 - state), toggle)
    enable_wave = np.zeros_like(time)
    for number, release in enumerate(releases):
        stop = fb[len(pulses[0])] + 2 * period if number == 0 and hold else time[-1]
        enable_wave += square(time, [release], stop - release)
        toggle = np.where((time > stop) & (time < stop + (hold[1] if hold else 0) * period), 0, toggle)
    waves["div_toggle"], waves["div_en"] = toggle, enable_wave
    divisions = [(edge, ratio) for edge, ratio in zip(fb, owners) if ratio is not None]
    for bit, name in enumerate(("p0", "p1", "p2", "p3", "ext")):
        changes = [edge + register + change_after for (edge, ratio), (_, before) in zip(divisions[1:], divisions)
                   if word_of(ratio)[bit] != word_of(before)[bit]]
        waves[name] = level(time, changes, word_of(ratios[0])[bit])
    return waves


def test_run_known_answer():
    ratios = [12, 13, 12, 13, 15, 16, 15]
    checked = check_run(synthetic_run(ratios), VDD, APERTURE)
    assert [division[1] for division in checked.divisions] == ratios
    assert all(division[1] in division[2] for division in checked.divisions)
    assert not any(division[4] for division in checked.divisions)
    assert checked.held == 0
    assert checked.delay == pytest.approx(0.2e-9, abs=20e-12)
    assert checked.after_fb == pytest.approx(0.25e-9, abs=5e-12)
    assert checked.divisions[0][3] == pytest.approx(1.25e9, rel=1e-3)
    assert len(checked.fb) == 1 and checked.fb[0].size == len(ratios) + 1


def test_run_catches_a_late_word():
    waves = synthetic_run([12, 13, 12, 13], change_after=0.3e-9)
    checked = check_run(waves, VDD, APERTURE)
    assert sum(division[1] not in division[2] for division in checked.divisions) >= 2


def test_run_accepts_a_change_inside_the_aperture():
    waves = synthetic_run([12, 13, 12, 13], change_after=-50e-12)
    checked = check_run(waves, VDD, APERTURE)
    assert all(division[1] in division[2] for division in checked.divisions)
    assert sum(division[4] for division in checked.divisions) == 3


def test_run_with_a_hold_checks_each_pulse_alone():
    ratios = [12, 13, 13, 12, 12]
    waves = synthetic_run(ratios, hold=(2, 5))
    checked = check_run(waves, VDD, APERTURE)
    assert [edges.size for edges in checked.fb] == [3, 4]
    assert [division[1] for division in checked.divisions] == ratios
    assert checked.held == 0
    assert summarize(checked.divisions)[0] == 0


def test_toggle_samples_follow_the_toggle_flop():
    ratios = [12, 12, 13, 13, 12, 12]
    checked = check_run(synthetic_run(ratios, split=7e-12), VDD, APERTURE)
    assert [state for _, state, _ in checked.toggles] == [1, 0, 1, 0, 1, 0]
    low, high, split = toggle_split(checked.toggles)
    assert split == pytest.approx(7e-12, abs=0.5e-12)
    assert low == pytest.approx(0.2e-9, abs=1e-12)


def test_toggle_split_compares_within_each_count():
    samples = [(12, 0, 200e-12), (12, 1, 207e-12), (13, 0, 210e-12), (13, 1, 217e-12), (13, 1, 217e-12),
               (16, 1, 300e-12)]
    low, high, split = toggle_split(samples)
    assert (low, high, split) == pytest.approx((205e-12, 212e-12, 7e-12))
    swapped = [(count, 1 - state, delay) for count, state, delay in samples]
    assert toggle_split(swapped)[2] == pytest.approx(-7e-12)
    with pytest.raises(WaveformError):
        toggle_split([(12, 0, 200e-12), (13, 1, 207e-12)])
    with pytest.raises(WaveformError):
        toggle_split([(12, 0, 200e-12), (12, 2, 207e-12)])


def write_wrdata(path, waves, names):
    rows = np.column_stack([waves["time"]] + [waves[name] for name in names])
    text = "time " + " ".join(f"v({name})" for name in names) + "\n"
    path.write_text(text + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")


HELD = ("clk", "fb", "div_en", "div_toggle")


def test_fb_toggle_split_from_a_file(tmp_path):
    waves = synthetic_run([12] * 5, split=6e-12)
    write_wrdata(tmp_path / "held.txt", waves, HELD)
    low, high, split = fb_toggle_split(tmp_path / "held.txt", VDD)
    assert split == pytest.approx(6e-12, abs=0.5e-12)
    assert low == pytest.approx(0.2e-9, abs=1e-12)
    waves["div_toggle"] = VDD - waves["div_toggle"]
    write_wrdata(tmp_path / "swapped.txt", waves, HELD)
    assert fb_toggle_split(tmp_path / "swapped.txt", VDD)[2] == pytest.approx(-6e-12, abs=0.5e-12)


def test_fb_toggle_split_fails_on_a_bad_file(tmp_path):
    with pytest.raises(WaveformError):
        fb_toggle_split(tmp_path / "absent.txt", VDD)
    waves = synthetic_run([12] * 5, split=6e-12)
    write_wrdata(tmp_path / "held.txt", waves, HELD)
    text = (tmp_path / "held.txt").read_text().split("\n")
    text[40] = text[40].replace("e", "x", 1)
    (tmp_path / "garbled.txt").write_text("\n".join(text))
    with pytest.raises(WaveformError):
        fb_toggle_split(tmp_path / "garbled.txt", VDD)
    write_wrdata(tmp_path / "short.txt", waves, HELD[:3])
    with pytest.raises(WaveformError, match="div_toggle"):
        fb_toggle_split(tmp_path / "short.txt", VDD)
    waves = synthetic_run([12] * 5, hold=(2, 5))
    write_wrdata(tmp_path / "twice.txt", waves, HELD)
    with pytest.raises(WaveformError, match="once"):
        fb_toggle_split(tmp_path / "twice.txt", VDD)


def test_enable_must_fall_between_rises():
    time = np.arange(0, 10e-9, 5e-12)
    assert enabled_spans(time, square(time, [1e-9], 10e-9), VDD) == [(pytest.approx(1e-9, abs=1e-11), np.inf)]
    with pytest.raises(WaveformError):
        enabled_spans(time, np.zeros_like(time), VDD)


def test_run_without_a_vector_raises():
    for name in ("ext", "m0", "div_toggle"):
        waves = synthetic_run([12, 13])
        del waves[name]
        with pytest.raises(WaveformError):
            check_run(waves, VDD, APERTURE)


# register aperture

WORD_A, WORD_B = (1, 0, 1, 0, 1), (0, 1, 0, 1, 0)
SWEEP = [-380e-12 + 10e-12 * index for index in range(41)]


def register_run(setup, hold=-25e-12, delay=(250e-12, 150e-12), mix_at=None, spacing=2e-9, step=1e-12, sweep=SWEEP):
    """Reference edge, word pins and register outputs for the aperture plan, from a register that loads the
    whole word when it changes setup[direction] before the edge, pushes the load out by half within 20 ps of
    that, and only disturbs its outputs from there to hold after the edge. direction is 1 towards WORD_A.
    At the offset mix_at it leaves the first bit old instead."""
    offsets = [offset for offset in sweep for _ in range(2)]
    edges = np.array([2 * spacing + index * spacing for index in range(2 * len(offsets) + 1)])
    time = np.arange(0, edges[-1] + spacing, step)
    waves = {"time": time, "clk": square(time, edges - 10.5e-12, 0.5e-9)}
    words, changes = [WORD_A], []
    for index, offset in enumerate(offsets):
        words.append(WORD_B if words[-1] == WORD_A else WORD_A)
        changes.append((edges[2 * index + 1] + offset, offset, words[-1]))
    data = [level(time, [change for change, _, _ in changes], WORD_A[bit]) for bit in range(5)]
    outputs = [np.full_like(time, VDD * WORD_A[bit]) for bit in range(5)]
    held = WORD_A
    for edge in edges:
        near = [change for change in changes if abs(change[0] - edge) < 1e-9]
        if near:
            _, offset, new = near[0]
            direction = int(new == WORD_A)
            if offset < -setup[direction] - 20e-12:
                at, loaded = edge + delay[direction], new
            elif offset < -setup[direction]:
                at, loaded = edge + 1.5 * delay[direction], new
            elif offset <= hold:
                bump = (time > edge + 0.1e-9) & (time < edge + 0.2e-9)
                for bit in range(5):
                    outputs[bit][bump] += (0.3 if new[bit] else -0.3) * VDD * (new[bit] != held[bit])
                continue
            else:
                continue
            if mix_at is not None and abs(offset - mix_at) < 1e-13:
                loaded = (held[0],) + tuple(new[1:])
        else:
            steady = [words[0]] + [word for change, _, word in changes if change <= edge]
            loaded, at = steady[-1], edge + delay[int(steady[-1] == WORD_A)]
            if loaded == held:
                continue
        for bit in range(5):
            outputs[bit] = np.where(time >= at, VDD * loaded[bit], outputs[bit])
        held = loaded
    return waves, data, outputs


@pytest.mark.parametrize("setup", [(160e-12, 130e-12), (130e-12, 160e-12)])
def test_aperture_known_answer_for_either_slower_direction(setup):
    waves, data, outputs = register_run(setup)
    start, end, mixed = register_aperture(aperture_trials(waves["time"], waves["clk"], data, outputs, VDD), VDD)
    assert start * 1e12 == pytest.approx(-190, abs=1.5)
    assert end * 1e12 == pytest.approx(-20, abs=1.5)
    assert mixed == 0


def test_aperture_follows_the_hold_time():
    waves, data, outputs = register_run((160e-12, 130e-12), hold=-60e-12)
    assert register_aperture(aperture_trials(waves["time"], waves["clk"], data, outputs, VDD), VDD)[1] * 1e12 == pytest.approx(-50, abs=1.5)


def test_a_mixed_word_is_counted_and_widens_the_aperture():
    waves, data, outputs = register_run((160e-12, 130e-12), hold=-100e-12, mix_at=-250e-12)
    start, end, mixed = register_aperture(aperture_trials(waves["time"], waves["clk"], data, outputs, VDD), VDD)
    assert mixed == 2
    assert start * 1e12 == pytest.approx(-260, abs=1.5)


def test_aperture_needs_bracketing_offsets():
    waves, data, outputs = register_run((160e-12, 130e-12), hold=100e-12)
    with pytest.raises(WaveformError):
        register_aperture(aperture_trials(waves["time"], waves["clk"], data, outputs, VDD), VDD)


def test_aperture_needs_its_inputs():
    waves, data, outputs = register_run((160e-12, 130e-12))
    with pytest.raises(WaveformError):
        aperture_trials(waves["time"], waves["clk"], data, outputs[:4], VDD)
    with pytest.raises(WaveformError):
        aperture_trials(waves["time"], waves["clk"], [], [], VDD)
    trials = aperture_trials(waves["time"], waves["clk"], data, outputs, VDD)
    with pytest.raises(WaveformError):
        register_aperture({change: side[:9] for change, side in trials.items()}, VDD)
    with pytest.raises(WaveformError):
        register_aperture(dict([next(iter(trials.items()))]), VDD)


# bisection of the aperture

def register_trial(offset, start=-190e-12, end=-20e-12, delay=250e-12, vdd=VDD):
    """(offset, outcome, settle, moved) of a register that loads cleanly before start, loads late up to 30 ps
    after it, and is disturbed but keeps the old word from there to end."""
    if offset < start:
        return offset, 1, delay, vdd
    if offset < start + 30e-12:
        return offset, 1, 1.5 * delay, vdd
    if offset < end:
        return offset, 0, 0.0, 0.3 * vdd
    return offset, 0, 0.0, 0.0


def test_probes_halve_the_steps_at_both_ends():
    planned = [-500e-12, 80e-12, -210e-12]
    side = [register_trial(offset) for offset in planned]
    assert aperture_probes(planned, side, VDD) == pytest.approx((-65e-12, -65e-12))
    planned.append(-65e-12)
    side.append(register_trial(-65e-12))
    assert aperture_probes(planned, side, VDD) == pytest.approx((-137.5e-12, 7.5e-12))


def test_a_late_load_is_not_clean():
    planned = [-500e-12, 80e-12, -170e-12]
    side = [register_trial(offset) for offset in planned]
    assert aperture_probes(planned, side, VDD) == pytest.approx((-335e-12, -45e-12))


@pytest.mark.parametrize("start, end", [(-190e-12, -20e-12), (-420e-12, -170e-12)])
def test_bisection_finds_the_aperture(start, end):
    """Six rounds from -0.75 to 0.1 of a 650 ps period, as the bench runs them, for two word changes."""
    earliest, latest = -0.75 * 650e-12, 0.1 * 650e-12
    trials, planned = {}, {}
    for change in ((WORD_A, WORD_B), (WORD_B, WORD_A)):
        probes, planned[change], trials[change] = [earliest, latest, (earliest + latest) / 2], [], []
        for _ in range(6):
            planned[change] += probes
            trials[change] += [register_trial(offset - 7e-12, start, end) for offset in probes]
            probes = list(aperture_probes(planned[change], trials[change], VDD))
    found_start, found_end, mixed = register_aperture(trials, VDD)
    step = 0.85 * 650e-12 / 64
    assert start - step <= found_start < start
    assert end <= found_end <= end + step
    assert mixed == 0


def test_probes_need_a_bracket_and_a_trial_for_each_offset():
    planned = [-500e-12, 80e-12, -210e-12]
    side = [register_trial(offset) for offset in planned]
    with pytest.raises(WaveformError):
        aperture_probes(planned[:2], side, VDD)
    with pytest.raises(WaveformError, match="bracket"):
        aperture_probes(planned, [register_trial(offset, start=-600e-12) for offset in planned], VDD)
    with pytest.raises(WaveformError, match="past the offsets"):
        aperture_probes(planned, [register_trial(offset, end=100e-12) for offset in planned], VDD)


# bench plan and runner

def test_plan_places_changes():
    edges, changes, steps = plan([(13, 0.5, 1e9), (12, 11.5, 1e9), (13, 3.5, 2e9)], release_cycle=9, first_ratio=12)
    assert edges == [21, 34, 46, 59]
    assert changes == [(9.5, 13), (32.5, 12), (37.5, 13)]
    assert steps == [(20.75, 1e9), (45.75, 2e9)]
    with pytest.raises(ValueError):
        plan([(13, 12.5, 1e9)], release_cycle=9, first_ratio=12)
    with pytest.raises(ValueError):
        plan([(13, -1.5, 1e9)], release_cycle=9, first_ratio=12)


def test_plan_takes_a_change_just_before_an_edge_for_the_edge_after():
    edges, changes, _ = plan([(13, 11.5, 1e9), (12, -0.1, 1e9)], release_cycle=9, first_ratio=12)
    assert edges == [21, 34, 46]
    assert changes == [(20.5, 13), (20.9, 12)]
    with pytest.raises(ValueError, match="before the one"):
        plan([(13, 11.95, 1e9), (12, -0.1, 1e9)], release_cycle=9, first_ratio=12)


def source_times(lines, name):
    source = next(line for line in lines if line.startswith(f"v{name} "))
    words = source[source.index("(") + 1:source.rindex(")")].split()
    return [float(word) for word in words[0::2]]


def test_sources_lead_rising_and_falling_bits_by_their_own_times():
    segment = (12, [(13, 6.5, 1e9), (12, 6.5, 1e9)])
    lines, _, _, time_of = deck_sources([segment], release_cycle=9, lead=(0.4e-9, 0.3e-9), edge=100e-12)
    assert source_times(lines, "p0")[1:] == pytest.approx([time_of(15.5) + 0.4e-9, time_of(15.5) + 0.5e-9,
                                                            time_of(27.5) + 0.3e-9, time_of(27.5) + 0.4e-9])
    same = deck_sources([segment], release_cycle=9, lead=0.4e-9, edge=100e-12)[0]
    assert same == deck_sources([segment], release_cycle=9, lead=(0.4e-9, 0.4e-9), edge=100e-12)[0]


def test_segments_are_held_apart_and_each_released_like_a_run():
    first = (12, [(13, 6.5, 1e9), (12, 6.5, 1e9)])
    second = (14, [(15, 7.5, 1e9)])
    lines, stop, plans, time_of = deck_sources([first, second], release_cycle=9, lead=0.2e-9, edge=100e-12)
    assert plans[0] == plan(first[1], release_cycle=9, first_ratio=12)[:2]
    release = plans[0][0][-1] + HOLD_CYCLES
    assert plans[1] == plan(second[1], release_cycle=release, first_ratio=14)[:2]
    assert stop == pytest.approx(time_of(plans[1][0][-1] + 2))
    enable = source_times(lines, "en")
    assert enable[1:] == pytest.approx([time_of(8.4) + 0.2e-9, time_of(8.4) + 0.3e-9,
                                        time_of(48.5) + 0.2e-9, time_of(48.5) + 0.3e-9,
                                        time_of(release - 0.6) + 0.2e-9, time_of(release - 0.6) + 0.3e-9])
    # 12 to 14 flips p1 while the divider is held, then 14 to 15 flips p0 in the second segment
    assert source_times(lines, "p1")[1] == pytest.approx(time_of(50.5) + 0.2e-9)
    assert source_times(lines, "p0")[-2] == pytest.approx(time_of(release + 14 + 7.5 - 14) + 0.2e-9)


FAST, WINDOW = 1.6e9, (-270e-12, -126e-12)


def placed_changes(runs, fast=FAST):
    """(run, old ratio, new ratio, offset in seconds from the nearest register edge) of every change."""
    found = []
    for index, (first, divisions) in enumerate(runs):
        edges, changes, steps = plan(divisions, release_cycle=9, first_ratio=first)
        assert steps == [(edges[0] - 0.25, fast)]
        old = first
        for cycle, ratio in changes:
            nearest = min(edges, key=lambda edge: abs(edge - cycle))
            found.append((index, old, ratio, (cycle - nearest) / fast))
            old = ratio
    return found


def test_runs_place_every_kind_of_change_both_ways_for_every_pair():
    runs = bench_runs(FAST, WINDOW)
    assert len(runs) == 8
    changes = placed_changes(runs)
    start, end = WINDOW
    kinds = {
        "before": lambda offset: start - 0.3 / FAST < offset < start - 0.2 / FAST,
        "inside": lambda offset: start < offset < end,
        "after": lambda offset: end < offset < 0,
        "early": lambda offset: offset == pytest.approx(0.5 / FAST),
        "middle": lambda offset: abs(offset) > 1 / FAST}
    for low in (12, 13, 14, 15):
        for old, new in ((low, low + 1), (low + 1, low)):
            offsets = [offset for _, before, after, offset in changes if (before, after) == (old, new)]
            for kind, test in kinds.items():
                assert sum(map(test, offsets)) >= 1, (old, new, kind)
    inside = sorted(round(offset * 1e12) for *_, offset in changes if start < offset < end)
    assert inside == [-234] * 4 + [-162] * 4


def test_the_change_inside_the_aperture_is_the_last_of_its_run():
    start, end = WINDOW
    for index, (first, divisions) in enumerate(bench_runs(FAST, WINDOW)):
        offsets = [offset for run, *_, offset in placed_changes([(first, divisions)])]
        assert [start < offset < end for offset in offsets] == [False] * (len(offsets) - 1) + [True]
        assert divisions[-1][0] != first and divisions[-2][0] == first


def test_middle_changes_step_across_the_division():
    runs = bench_runs(FAST, WINDOW)
    shares = [(divisions[4][1] - 1.5) / (divisions[3][0] - 5) for _, divisions in runs]
    assert shares == pytest.approx([index / 7 for index in range(8)])


def test_a_change_after_the_aperture_meets_an_edge_with_nothing_to_load():
    start, end = WINDOW
    for first, divisions in bench_runs(FAST, WINDOW):
        edges, changes, _ = plan(divisions, release_cycle=9, first_ratio=first)

        def loaded_at(cycle):
            return min(edge for edge in edges if cycle < edge + start * FAST)

        afters = 0
        for index, (cycle, _) in enumerate(changes):
            nearest = min(edges, key=lambda edge: abs(edge - cycle))
            if end < (cycle - nearest) / FAST < 0:
                afters += 1
                assert loaded_at(cycle) > nearest
                assert index > 0 and loaded_at(changes[index - 1][0]) < nearest
        assert afters == 1


def test_timing_run_changes_p0_both_ways_in_mid_division():
    divisions = timing_divisions(1.6e9)
    assert [ratio for ratio, _, _ in divisions] == [13, 12]
    assert [frequency for _, _, frequency in divisions] == [1.6e9] * 2
    edges, changes, steps = plan(divisions, release_cycle=9, first_ratio=12)
    for cycle, _ in changes:
        assert min(abs(edge - cycle) for edge in edges) > 5


def test_runs_refuse_an_aperture_past_the_register_edge():
    with pytest.raises(ValueError):
        bench_runs(1.6e9, (-100e-12, 20e-12))
    with pytest.raises(ValueError):
        bench_runs(1.6e9, (-100e-12, -200e-12))


def test_placement_errors_known_answer():
    planned_edges = np.array([10e-9, 20e-9, 30e-9])
    measured_edges = planned_edges + np.array([5e-12, -3e-12, 0])
    planned = [9.8e-9, 20.5e-9]
    pins = np.array([9.79e-9, 9.81e-9, 20.52e-9, 25e-9])
    errors = placement_errors(planned, pins, planned_edges, measured_edges, 0.1e-9)
    assert errors * 1e12 == pytest.approx([-5, 23])
    with pytest.raises(WaveformError, match="no word change"):
        placement_errors([15e-9], pins, planned_edges, measured_edges, 0.1e-9)
    with pytest.raises(WaveformError):
        placement_errors(planned, pins, planned_edges, measured_edges[:2], 0.1e-9)


def test_missing_aperture_changes():
    inside = [(0.0, 13, [low, high], 1e9, True) for low, high in ((12, 13), (13, 14), (14, 15), (15, 16))]
    inside += [(0.0, 13, [high, low], 1e9, True) for low, high in ((12, 13), (13, 14), (14, 15))]
    outside = (0.0, 16, [16], 1e9, False)
    assert missing_aperture_changes(inside + [outside]) == ["16 to 15"]
    assert missing_aperture_changes([outside]) == ["12 to 13", "13 to 14", "14 to 15", "15 to 16", "13 to 12",
                                                   "14 to 13", "15 to 14", "16 to 15"]


def test_register_delays_known_answer():
    period = 0.65e-9
    sources = 5e-9 + period * np.array([0, 12, 25])
    fb = sources[:2] + 575e-12
    register = np.sort(np.concatenate([fb + 43e-12, [20e-9]]))
    assert register_delays(fb, register, 9.12e-9, sources, 9e-9, period) == pytest.approx((618e-12, 120e-12))
    with pytest.raises(WaveformError):
        register_delays(fb, register, 8.9e-9, sources, 9e-9, period)
    with pytest.raises(WaveformError):
        register_delays(fb[:1], register, 9.12e-9, sources, 9e-9, period)
    with pytest.raises(WaveformError):
        register_delays(fb, register[1:], 9.12e-9, sources, 9e-9, period)
    with pytest.raises(WaveformError):
        register_delays(fb, register, 9.12e-9, sources - np.array([0, 0.3e-9, 0]), 9e-9, period)


def test_ring_frequency_known_answer():
    time = np.arange(0, 14e-9, 5e-12)
    period = np.where(time < 2.2e-9, 1 / 0.5e9, 1 / 1.3e9)
    phase = np.cumsum(5e-12 / period)
    waves = {"time": time, "div_clk": VDD * ((phase % 1) < 0.5)}
    assert mmd_bench.ring_frequency(waves, VDD) == pytest.approx(1.3e9, rel=2e-3)
    with pytest.raises(WaveformError):
        mmd_bench.ring_frequency({"time": time}, VDD)
    with pytest.raises(WaveformError):
        mmd_bench.ring_frequency({"time": time, "div_clk": np.zeros_like(time)}, VDD)
    short = time < 5.2e-9
    with pytest.raises(WaveformError):
        mmd_bench.ring_frequency({"time": time[short], "div_clk": waves["div_clk"][short]}, VDD)


def test_a_deck_that_writes_nothing_fails(tmp_path):
    with pytest.raises(mmd_bench.BenchError):
        mmd_bench.simulate(tmp_path, "broken", "* broken\nthis is no element\n.end\n", "ring.txt")


def test_bench_fails_outside_signoff(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "cadfrac.mmd_bench"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "ratio_errors" not in result.stdout
