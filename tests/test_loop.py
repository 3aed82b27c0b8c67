import dataclasses

import numpy as np
import pytest

import test_lock as synthetic
from cadfrac import loop, loop_decks
from cadfrac.model import loop as model_loop

VDD = 1.8
PERIOD = 20e-9
NAMES = ("xcore.ref_dtc", "xcore.fb", "xcore.vctrl", "xcore.vc1", "pfd_en", "div_en", "p0", "p1", "p2", "p3", "ext",
         "xcore.mmd_clk")


def write_run(path, ratios, errors_ps, vctrl, clock_ratios=None):
    """A transistor run file: words from ratios, fb offset by errors_ps, mmd_clk dividing by clock_ratios."""
    ref, fb, clock = synthetic.loop_edges(ratios if clock_ratios is None else clock_ratios, errors_ps)
    end = ref[-1] + 0.6 * PERIOD
    signals = {
        "xcore.ref_dtc": synthetic.trace(ref, ref + PERIOD / 2),
        "xcore.fb": synthetic.trace(fb, fb + PERIOD / 4),
        "xcore.mmd_clk": synthetic.trace(clock, np.append((clock[:-1] + clock[1:]) / 2, clock[-1] + 0.5e-9)),
        "pfd_en": (np.array([0.0, end]), np.array([VDD, VDD])),
        "div_en": (np.array([0.0, end]), np.array([VDD, VDD])),
        "xcore.vctrl": (np.append(ref, end), np.append(vctrl, vctrl[-1])),
        "xcore.vc1": (np.append(ref, end), np.append(vctrl, vctrl[-1])),
    }
    changes = ref[: len(ratios)] - PERIOD / 2
    bits = np.array([synthetic.word_bits(ratio) for ratio in ratios])
    for column, name in enumerate(("p0", "p1", "p2", "p3", "ext")):
        level = bits[:, column]
        rises = [t for t, now, before in zip(changes[1:], level[1:], level[:-1]) if now and not before]
        falls = [t for t, now, before in zip(changes[1:], level[1:], level[:-1]) if before and not now]
        signals[name] = synthetic.trace(rises, falls, initial=level[0])
    grid = np.unique(np.concatenate([points[0] for points in signals.values()] + [[end]]))
    grid = grid[grid <= end]
    table = np.column_stack([grid] + [np.interp(grid, *signals[name]) for name in NAMES])
    np.savetxt(path, table, header=" ".join(["time"] + [f"v({name})" for name in NAMES]), comments="")
    return path, ref


# the loop bench's fits at tt
LOOP = model_loop.Loop(icp=45.6e-6, kvco=211.9e6, n=12.37, r1=11.49e3, c1=60.06e-12, c2=2.42e-12)
MODEL = LOOP.respond(np.full(loop.AFTER_CYCLES + 1, -loop.STEP_S))


def step_run(tmp_path, response_ps, pattern_ps=0.0, clock_ratios=None, rising=True):
    before = loop.BEFORE_CYCLES + 4
    count = before + loop.AFTER_CYCLES + 2
    ratios = synthetic.accumulate(12, 24248, 777, count)
    errors = np.full(count + 1, 12.0) + pattern_ps * np.sin(np.arange(count + 1))
    errors[before:before + loop.AFTER_CYCLES] += response_ps[:loop.AFTER_CYCLES]
    vctrl = np.full(count + 1, 0.75)
    vctrl[before:] += np.linspace(0, 0.01 if rising else -0.01, count + 1 - before)
    path, ref = write_run(tmp_path / "run.txt", ratios, errors, vctrl, clock_ratios)
    return path, ref[before] - 5e-9


# the model's response as the bench uses it

def test_model_response_starts_at_minus_the_step_and_comes_back():
    assert MODEL[0] == pytest.approx(-loop.STEP_S)
    assert MODEL[1] > MODEL[0]
    assert abs(LOOP.respond(np.full(300, -loop.STEP_S))[-1]) < 5e-12


def test_compared_cycles_hold_the_overshoot_peak():
    assert loop.compared_cycles(MODEL).size == loop.AFTER_CYCLES
    slow = model_loop.Loop(icp=25e-6, kvco=185e6, n=12.37, r1=11.5e3, c1=60e-12, c2=2.4e-12)
    with pytest.raises(loop.BenchError, match="peak"):
        loop.compared_cycles(slow.respond(np.full(loop.AFTER_CYCLES + 1, -loop.STEP_S)))
    with pytest.raises(loop.BenchError):
        loop.compared_cycles(MODEL[:loop.AFTER_CYCLES])


# step figures

def test_matching_response_gives_small_error_and_lock(tmp_path):
    path, step_at = step_run(tmp_path, MODEL * 1e12)
    figures = loop.step_figures(path, VDD, step_at, MODEL)
    assert figures["division_errors"] == 0 and figures["sequence_errors"] == 0
    assert figures["model_error_pct"] < 0.1
    assert figures["right_sign"] == 1
    assert figures["phase_error_pp_ps"] == pytest.approx(0.0, abs=0.05)
    assert figures["phase_error_mean_ps"] == pytest.approx(12.0, abs=0.05)


def test_known_difference_and_pattern(tmp_path):
    shifted = MODEL * 1e12
    shifted[5] += 60.0
    path, step_at = step_run(tmp_path, shifted, pattern_ps=10.0)
    figures = loop.step_figures(path, VDD, step_at, MODEL)
    # 60 ps of 500 plus the pattern's share, and the pattern's p-p over the 11 edges before the step
    assert 10.0 <= figures["model_error_pct"] <= 16.0
    assert 15.0 <= figures["phase_error_pp_ps"] <= 20.0


def test_response_of_the_wrong_sign_is_caught(tmp_path):
    path, step_at = step_run(tmp_path, -MODEL * 1e12, rising=False)
    figures = loop.step_figures(path, VDD, step_at, MODEL)
    assert figures["right_sign"] == 0
    assert figures["model_error_pct"] > 150


def test_falling_control_voltage_is_the_wrong_sign(tmp_path):
    path, step_at = step_run(tmp_path, MODEL * 1e12, rising=False)
    assert loop.step_figures(path, VDD, step_at, MODEL)["right_sign"] == 0


def test_division_slip_before_the_step_is_counted(tmp_path):
    before = loop.BEFORE_CYCLES + 4
    count = before + loop.AFTER_CYCLES + 2
    ratios = synthetic.accumulate(12, 24248, 777, count)
    clock_ratios = list(ratios)
    clock_ratios[before - 3] += 1
    errors = np.full(count + 1, 12.0)
    errors[before:before + loop.AFTER_CYCLES] += MODEL[:loop.AFTER_CYCLES] * 1e12
    path, ref = write_run(tmp_path / "run.txt", ratios, errors, np.full(count + 1, 0.75), clock_ratios)
    figures = loop.step_figures(path, VDD, ref[before] - 5e-9, MODEL)
    assert figures["division_errors"] == 1


def test_run_too_short_after_the_step_raises(tmp_path):
    path, step_at = step_run(tmp_path, MODEL * 1e12)
    with pytest.raises(loop.BenchError, match="after"):
        loop.step_figures(path, VDD, step_at + 10 * PERIOD, MODEL)


def test_missing_column_raises(tmp_path):
    path, step_at = step_run(tmp_path, MODEL * 1e12)
    lines = path.read_text().split("\n")
    names = lines[0].split()
    keep = [index for index, name in enumerate(names) if name != "v(xcore.mmd_clk)"]
    path.write_text("\n".join(" ".join(line.split()[index] for index in keep) for line in lines if line.strip()))
    with pytest.raises(loop.BenchError, match="mmd_clk"):
        loop.step_figures(path, VDD, step_at, MODEL)


# agreement

def test_crossing_is_interpolated_and_bounded():
    assert loop.crossing([-500.0, -100.0, 300.0]) == pytest.approx(1.25)
    assert loop.crossing([-500.0, -100.0, -50.0]) == 3.0
    assert loop.crossing([10.0, -100.0, 50.0]) == 0.0
    with pytest.raises(loop.BenchError):
        loop.crossing([-500.0, np.nan, 50.0])


def test_crossing_error_is_a_share_of_the_model_crossing():
    model = np.array([-500.0, -300.0, -100.0, 100.0, 50.0])
    late = np.array([-500.0, -400.0, -200.0, 0.0, 50.0])
    assert loop.crossing_error_pct(late, model) == pytest.approx(100 * 0.5 / 2.5)
    assert loop.crossing_error_pct(model, model) == 0.0
    with pytest.raises(loop.BenchError):
        loop.crossing_error_pct(model, late[:3])


def scaled(**factors):
    changed = dataclasses.replace(LOOP, **{name: getattr(LOOP, name) * factor for name, factor in factors.items()})
    return changed.respond(np.full(loop.AFTER_CYCLES, -loop.STEP_S)) * 1e12


def worst_pct(response):
    expected = loop.compared_cycles(MODEL * 1e12)
    return max(loop.agreement_pct(response, expected, loop.STEP_S * 1e12), loop.crossing_error_pct(response, expected))


@pytest.mark.parametrize("factors", [dict(icp=0.9), dict(icp=1.1), dict(c1=2.0)])
def test_nearby_loops_agree(factors):
    assert worst_pct(scaled(**factors)) < 20


@pytest.mark.parametrize("factors", [
    dict(icp=0.7), dict(icp=1.47), dict(c1=0.3), dict(c1=20.0),
    pytest.param(dict(c1=0.5), marks=pytest.mark.xfail(
        strict=True, reason="half of C1 moves the crossing by 14 % and the response by 10 % of the step")),
])
def test_wrong_loops_disagree(factors):
    assert worst_pct(scaled(**factors)) > 20


def test_agreement_is_the_largest_difference_in_either_order():
    model = np.array([-500.0, -300.0, -100.0, 0.0])
    measured = np.array([-500.0, -250.0, -110.0, 5.0])
    assert loop.agreement_pct(measured, model, 500.0) == pytest.approx(10.0)
    assert loop.agreement_pct(model, measured, 500.0) == pytest.approx(10.0)
    assert loop.agreement_pct(measured, model, -500.0) == pytest.approx(10.0)


@pytest.mark.parametrize("measured, model, step", [
    ([1.0, 2.0], [1.0], 1.0),
    ([], [], 1.0),
    ([1.0, np.nan], [1.0, 2.0], 1.0),
    ([1.0, 2.0], [1.0, 2.0], 0.0),
])
def test_agreement_rejects_bad_input(measured, model, step):
    with pytest.raises(loop.BenchError):
        loop.agreement_pct(measured, model, step)


# calibration and the start

def test_smooth_curve_holds_a_rising_tail_flat_and_keeps_points():
    volts = np.linspace(0.36, 1.26, 11)
    hertz = np.array([768, 732, 696, 661, 627, 596, 570, 552, 544.7, 543.9, 543.95]) * 1e6
    curve, dense, dense_hz = loop.smooth_curve(volts, hertz)
    assert curve(volts[:9]) == pytest.approx(hertz[:9])
    assert np.all(np.diff(dense_hz) <= 0)
    with pytest.raises(loop.BenchError):
        loop.smooth_curve(volts, np.sort(hertz))


def test_printed_figure_is_read_or_missing():
    text = "noise\nstep_at_s = 1.24e-06\nstep_error_ps = -3.5\n"
    assert loop.printed(text, "step_at_s") == pytest.approx(1.24e-6)
    assert loop.printed(text, "closed_at_s") is None


class Codes:
    band, tap, trim, span, gain = 2, 10, 6, 7, 250 * 64


START = {"kick_amplitude": 550e-12, "kick_tau": 23e-9}


def test_aligned_schedule_closes_late_and_counts_from_the_close():
    plan = loop.schedule(Codes(), {7: (2.0e-9, 6.5e-12)}, START)
    ref_delay = loop.REFBUF_S + 2.0e-9 + loop.first_code(Codes()) * 6.5e-12
    assert plan.ref_delay == pytest.approx(ref_delay)
    assert plan.check == pytest.approx(ref_delay + loop.CHECK_MARGIN_S)
    assert plan.close_late == loop.CLOSE_LATE and plan.align_edges == loop.ALIGN_EDGES
    assert (plan.kick, plan.kick_tau) == (550e-12, 23e-9)
    assert plan.step_cycles == loop.SETTLE_EDGES + loop.BEFORE_CYCLES
    assert plan.stop_cycles - plan.step_cycles == loop.AFTER_CYCLES
    assert plan.step == loop.STEP_S


def test_runs_without_a_step_are_aligned_and_end_where_asked():
    aligned = loop.schedule(Codes(), {7: (2.0e-9, 6.5e-12)}, START)
    plan = loop.schedule(Codes(), {7: (2.0e-9, 6.5e-12)}, START, loop.WHOLE_STOP_CYCLES)
    assert (plan.close_late, plan.align_edges, plan.check) == (aligned.close_late, aligned.align_edges, aligned.check)
    assert (plan.step, plan.stop_cycles) == (0.0, loop.WHOLE_STOP_CYCLES)
    assert plan.step_cycles < plan.stop_cycles
    assert loop.WHOLE_STOP_CYCLES >= 200
    assert loop.SETTLE_STOP_CYCLES >= loop.SETTLE_MARGIN_CYCLES + loop.lock.CYCLES + 1


def test_check_time_stays_inside_the_low_half_period():
    plan = loop.schedule(Codes(), {7: (8.0e-9, 6.5e-12)}, START)
    assert plan.check == pytest.approx(PERIOD / 2 - 1e-9)


# decks

def test_reference_pulse_edges_and_alignment_window():
    assert loop_decks.coarse_limit() == pytest.approx(PERIOD / 2 - loop_decks.EDGE_S - 2 * loop_decks.ALIGN_MARGIN_S)
    words = loop_decks.reference_pulse(VDD)
    assert words[2] == pytest.approx(PERIOD / 4) and words[-1] == pytest.approx(PERIOD)
    assert loop_decks.detector_edge(3) == pytest.approx(15e-9 + 3 * PERIOD)
    low, high = loop_decks.alignment_range(6e-9)
    # the reference must still be low at the check time after either shift
    assert low == pytest.approx(6e-9 - PERIOD / 2 + loop_decks.ALIGN_MARGIN_S)
    assert high == pytest.approx(6e-9 - loop_decks.EDGE_S - loop_decks.ALIGN_MARGIN_S)


def test_phase_core_replaces_the_ring_and_divider():
    core = loop_decks.CORE.read_text()
    text = loop_decks.phase_core(core)
    assert ".subckt cadfrac_core_phase" in text and "xphase vctrl" in text
    for name in loop_decks.REPLACED:
        assert f"\n{name} " not in text
    with pytest.raises(ValueError):
        loop_decks.phase_core(core.replace("xmmd ", "xdiv "))


# lock figures of a run that may have lost its edges

def lock_trains(errors_ps, drop=None):
    ratios = synthetic.accumulate(12, 24248, 1234, 45)
    ref, fb, _ = synthetic.loop_edges(ratios, errors_ps)
    fb_ratios = np.array(ratios + [ratios[-1]])
    if drop is not None:
        fb, fb_ratios = np.delete(fb, drop), np.delete(fb_ratios, drop)
    return ref, fb, fb_ratios, ref[-1] + 0.6 * PERIOD


def test_judged_run_with_every_edge_is_the_lock_measurement():
    ref, fb, ratios, end = lock_trains(20.0 + 15.0 * np.sin(np.arange(46)))
    figures = loop.judged(ref, fb, None, ratios, end, 0.0)
    assert figures["locked"] == 1
    assert figures["phase_error_pp_ps"] == pytest.approx(np.ptp(15.0 * np.sin(np.arange(46))[-41:]), abs=0.1)


def test_judged_run_that_lost_an_edge_is_a_miss_with_its_spread():
    errors = np.full(46, 30.0)
    errors[30] = -90.0
    ref, fb, ratios, end = lock_trains(errors, drop=20)
    figures = loop.judged(ref, fb, None, ratios, end, 0.0)
    assert figures["locked"] == 0 and figures["unpaired_edges"] == 1
    assert figures["phase_error_pp_ps"] == pytest.approx(120.0, abs=0.1)
    assert figures["phase_error_worst_ps"] == pytest.approx(-90.0, abs=0.1)


def test_judged_run_with_no_pairs_fails():
    ref, fb, ratios, end = lock_trains(np.full(46, 0.0))
    with pytest.raises(loop.BenchError):
        loop.judged(ref, fb[:1] - 1e-6, None, ratios[:1], end, 0.0)


def test_transistor_deck_moves_the_reference_three_times_when_aligned(tmp_path):
    aligned = loop.schedule(Codes(), {7: (2.0e-9, 6.5e-12)}, START)
    text = loop_decks.transistor_deck(tmp_path, "header.spice", "cells.spice", VDD, 618.5e6, 0.64, 0.64, aligned,
                                      "run.txt")
    assert text.count("alter @vref[pulse]") == 3
    assert "stop when v(xcore.fb) > 0.9" in text
    assert f"{loop_decks.coarse_limit():.6e}" in text
    assert text.splitlines()[0].startswith("* cadfrac loop bench")
    assert loop_decks.XTRTOL in text and "v(xcore.mmd_clk)" in text


def test_settling_deck_is_aligned_on_the_phase_core(tmp_path):
    plan = loop.schedule(Codes(), {7: (2.0e-9, 6.5e-12)}, START, loop.SETTLE_STOP_CYCLES)
    fit = dict(volts=[0.5, 0.7], hertz=[640e6, 600e6], divider_delay=0.2e-9, first_ratio=12)
    text = loop_decks.settling_deck(tmp_path, "header.spice", "cells.spice", VDD, fit, 0.64, 0.64, plan)
    assert "cadfrac_core_phase" in text and (tmp_path / "core_phase.spice").exists()
    assert text.count("alter @vref[pulse]") == 3 and "stop when v(xcore.fb) > 0.9" in text
    # the tight trtol that XSPICE sets, a 0.5 ns step limit and no divider clock in the phase core
    assert loop_decks.XTRTOL not in text and "mmd_clk" not in text
    assert "tran 0.125n" in text.replace("1.25e-10", "0.125n") and " 5e-10\n" in text


LOG = """Circuit: * cadfrac loop bench: settling run
{lines}
No. of Data Rows : 26136
ngspice-45 done
"""


def settle_log(tmp_path, *lines, done=True):
    text = LOG.format(lines="\n".join(lines))
    path = tmp_path / "settle.log"
    path.write_text(text if done else text.replace("ngspice-45 done", ""))
    return path


REVERSAL = "Error: time reversal ({0}->{1}) in Icarus Shim VPI!"


def test_early_reversals_are_counted(tmp_path):
    path = settle_log(tmp_path, REVERSAL.format("3.7254e-08", "3.7014e-08"), "Message: XSPICE time is behind vtime:",
                      REVERSAL.format("3.7254e-08", "3.7147e-08"))
    assert loop.quiet_reversals(path, 45e-9) == 2


@pytest.mark.parametrize("lines", [
    [REVERSAL.format("3.7254e-08", "3.7014e-08"), REVERSAL.format("9.1e-08", "9.0e-08")],
    [REVERSAL.format("3.7254e-08", "3.7014e-08"), "Error: singular matrix"],
    ["doAnalyses: TRAN: Timestep too small"],
    [],
])
def test_late_reversals_or_other_errors_stand(tmp_path, lines):
    with pytest.raises(loop.BenchError):
        loop.quiet_reversals(settle_log(tmp_path, *lines), 45e-9)


def test_reversal_in_a_run_that_did_not_finish_stands(tmp_path):
    path = settle_log(tmp_path, REVERSAL.format("3.7254e-08", "3.7014e-08"), done=False)
    with pytest.raises(loop.BenchError, match="finish"):
        loop.quiet_reversals(path, 45e-9)
