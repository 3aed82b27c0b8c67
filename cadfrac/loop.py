"""The loop bench: block fits and calibration, a settling run and a run of the whole PLL on transistors.

signoff runs it as a command bench (`make loop-split CORNER=tt`); `make loop CORNER=ss` runs the whole
transistor settling run instead.
"""

import argparse
import dataclasses
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from cadfrac import lock, logic_build, loop_decks, loop_fit, phase
from cadfrac.edges import WaveformError, edges, read_wrdata
from cadfrac.model import calibration
from cadfrac.model import loop as model_loop

NINT, FRAC = loop_fit.CHANNEL
TABLE_POINTS = 41

# settling run, in detector edges from the one at which the loop closes
SETTLE_MARGIN_CYCLES = 20
SETTLE_STOP_CYCLES = SETTLE_MARGIN_CYCLES + lock.CYCLES + 2
SETTLE_RELEASE_PS = 2000
# The phase-domain ring has no start-up kick, so the settling run closes as early as the alignment allows.
SETTLE_CLOSE_LATE = 2
SETTLE_ALIGN_EDGES = 1
# after div_en rises
SETTLE_QUIET_S = 7.5e-9
START_LIMIT_PS = 200.0

# transistor run
STEP_S = 0.5e-9
SETTLE_EDGES = 4
BEFORE_CYCLES = 10
AFTER_CYCLES = 26
RELEASE_PS = 1000
# The divider's first count comes from the word register's power-up state, so the first fb edge may come
# up to three periods after release, and the fine alignment needs three more. The ring's start-up kick
# leaves vctrl a few mV above C1 for about 150 ns, which the loop would have to take out as a phase
# excursion, so the loop closes a little later than that needs.
CLOSE_LATE = 6
ALIGN_EDGES = 3
REFBUF_S = 0.3e-9
CHECK_MARGIN_S = 2e-9

# whole transistor run (make loop)
WHOLE_STOP_CYCLES = 200


class BenchError(RuntimeError):
    pass


def ngspice(folder, deck_name, text):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    try:
        loop_fit.spice.run(folder, deck_name, text)
    except loop_fit.spice.SimulationError as error:
        raise BenchError(str(error)) from None
    log = folder / (Path(deck_name).stem + ".log")
    return time.monotonic() - started, log.read_text(errors="replace")


def printed(log_text, name):
    for line in log_text.splitlines():
        if line.startswith(f"{name} = "):
            return float(line.split("=")[1])
    return None


# calibration

def smooth_curve(volts, hertz, points=TABLE_POINTS):
    """The tuning curve through its measured points (monotone cubic), tabled densely across the same span.

    Near the top of the window the ring barely moves, so a later point can read a few hundred kHz above an
    earlier one; such points are held at the level before them, so the curve never rises.
    """
    volts, hertz = np.asarray(volts, float), np.minimum.accumulate(np.asarray(hertz, float))
    if np.any(np.diff(volts) <= 0) or not hertz[-1] < hertz[0]:
        raise BenchError("the tuning curve does not fall across the window")
    curve = PchipInterpolator(volts, hertz)
    dense = np.linspace(volts[0], volts[-1], points)
    return curve, dense, curve(dense)


def calibrate(params, band, channel=loop_fit.CHANNEL):
    """The logic's codes at channel on this corner's fits, and the lock voltage of the chosen band.

    The sequencer stops with cal_fail when the pump trim or G reaches a rail. The bench then runs on with
    the code held at its rail, as the model does, so that the miss is measured; locked reads 0.
    """
    found = model_loop.calibrate(params, *channel)
    if not model_loop.usable(found):
        raise BenchError(f"calibration fails: {found.reason}")
    if found.band != band:
        raise BenchError(f"calibration picks band {found.band} on the fitted curves, but band {band} was measured")
    vlock = calibration.lock_voltage(params, found.band, calibration.frequency_of(*channel))
    if not math.isfinite(vlock):
        raise BenchError(f"band {found.band} does not reach the channel inside the window")
    return found, vlock


def hold_ratio(channel=loop_fit.CHANNEL):
    """The ratio that the logic holds on the divider while it waits to release it."""
    nint, frac = channel
    return nint + (frac != 0)


def first_code(cal):
    """DTC code at the first detector edge after release, made from a zero residue."""
    return calibration.dtc_code(cal.gain, 0)


def dtc_delay(table, span, code):
    zero, lsb = table[span]
    return zero + code * lsb


def schedule(cal, table, start, stop_cycles=None):
    """When the transistor run's control script acts. With stop_cycles the run has no step and ends that
    many detector edges after the loop closes (the settling and whole runs)."""
    ref_delay = REFBUF_S + dtc_delay(table, cal.span, first_code(cal))
    check = min(ref_delay + CHECK_MARGIN_S, loop_decks.PERIOD / 2 - 1e-9)
    plan = loop_decks.Schedule(close_late=CLOSE_LATE, ref_delay=ref_delay, check=check,
                               kick=start["kick_amplitude"], kick_tau=start["kick_tau"], align_edges=ALIGN_EDGES,
                               step_cycles=SETTLE_EDGES + BEFORE_CYCLES, step=STEP_S,
                               stop_cycles=SETTLE_EDGES + BEFORE_CYCLES + AFTER_CYCLES)
    if stop_cycles is None:
        return plan
    return dataclasses.replace(plan, step=0.0, step_cycles=stop_cycles - 1, stop_cycles=stop_cycles)


# settling run

def settle(folder, setup, curve, divider_delay, cal, vlock, plan):
    """The settling run, aligned as the transistor run is and with no step: lock is judged over the last
    40 cycles, SETTLE_MARGIN_CYCLES after the loop closes."""
    folder = Path(folder)
    logic_build.build(folder, nint=NINT, frac=FRAC, band=cal.band, cptrim=cal.trim, dtcspan=cal.span,
                      g=cal.gain, vtap=cal.tap, release_ps=SETTLE_RELEASE_PS, hold_preset=1, preload=1,
                      close_late=plan.close_late)
    fit = dict(volts=curve[0], hertz=curve[1], divider_delay=divider_delay, first_ratio=NINT)
    deck = loop_decks.settling_deck(folder, setup.header, setup.netlist, setup.vdd, fit, vlock, vlock, plan)
    started = time.monotonic()
    vdd = setup.vdd
    try:
        wall, log_text = ngspice(folder, "settle.sp", deck)
        reversals = 0
        waves = read_loop(folder / "settle.txt", with_clock=False)
    except BenchError as error:
        wall = time.monotonic() - started
        try:
            waves = read_loop(folder / "settle.txt", with_clock=False)
            released = edges(waves, "div_en", vdd / 2)
        except (WaveformError, BenchError):
            raise error from None
        if not released.size:
            raise error from None
        reversals = quiet_reversals(folder / "settle.log", released[0] + SETTLE_QUIET_S)
        log_text = (folder / "settle.log").read_text(errors="replace")
    closed = printed(log_text, "closed_at_s")
    if closed is None or printed(log_text, "step_at_s") is None:
        said = [line for line in log_text.splitlines() if line.strip() in STOPS]
        raise BenchError(f"the settling run stopped before its end ({said[0] if said else 'no message'})")
    ref, fb = edges(waves, "xcore.ref_dtc", vdd / 2), edges(waves, "xcore.fb", vdd / 2)
    ratios = lock.expected_ratios(waves["time"], waves, fb, vdd / 2)
    figures = judged(ref, fb, None, ratios, waves["time"][-1], closed + SETTLE_MARGIN_CYCLES * loop_decks.PERIOD)

    # the first detector decision, which the loop has to take out
    first = ref[ref > closed][:1]
    start_error = phase.offsets(first, fb, loop_decks.PERIOD) * 1e12
    if first.size == 0 or not np.isfinite(start_error[0]):
        raise BenchError("no fb edge pairs with the first ref_dtc edge after the settling run closes")
    figures["start_error_ps"] = float(start_error[0])
    if abs(start_error[0]) > START_LIMIT_PS:
        figures["locked"] = 0
    last = waves["time"] >= ref[-41]
    figures["vctrl_v"] = float(np.mean(waves["xcore.vctrl"][last]))
    figures["vc1_v"] = float(np.mean(waves["xcore.vc1"][last]))
    figures["time_reversals"] = reversals
    return figures, wall


REVERSAL = re.compile(r"time reversal \(([-+.0-9eE]+)->([-+.0-9eE]+)\) in Icarus")


def quiet_reversals(log, quiet):
    """Time reversals of a run whose every error line is one that happened before quiet (s); otherwise
    the run's failure stands.

    Icarus cannot step back, so when ngspice rejects a time step after the logic has moved past it,
    d_cosim reports a time reversal. In the settling run this happens at release, where a phase-domain
    divider's ramp makes ngspice cut its step. Up to quiet the logic's inputs do not change (the first
    fb edge comes a reference period after release, and the detector is off), so the logic sees the
    same inputs at the same times either way.
    """
    text = Path(log).read_text(errors="replace")
    errors = [line for line in text.splitlines()
              if re.search(r"\b(error|fatal|singular matrix|timestep too small|could not find)\b", line, re.I)
              and "no error" not in line.lower()]
    found = [REVERSAL.search(line) for line in errors]
    if not errors or not all(match and float(match.group(1)) < quiet for match in found):
        raise BenchError(f"{log}: " + (errors[0] if errors else "the run failed without an error line"))
    if not re.search(r"ngspice-\d+ done", text):
        raise BenchError(f"{log}: the run did not finish")
    return len(found)


def judged(ref, fb, clock, ratios, end, settled_after):
    """Lock figures of a run; a run whose fb edges no longer pair with ref_dtc is a miss, not a failure."""
    window = ref[(ref >= settled_after) & (ref + loop_decks.PERIOD / 2 <= end)]
    errors = phase.offsets(window, fb, loop_decks.PERIOD) * 1e12
    if np.all(np.isfinite(errors)):
        return lock.judge(ref, fb, clock, ratios, NINT, FRAC, end, settled_after)
    kept = errors[np.isfinite(errors)]
    if kept.size < 2:
        raise BenchError("fewer than two fb edges pair with ref_dtc after the step")
    return {"locked": 0, "phase_error_pp_ps": float(np.ptp(kept)), "phase_error_mean_ps": float(kept.mean()),
            "phase_error_worst_ps": float(kept[np.argmax(np.abs(kept))]),
            "unpaired_edges": int(np.sum(~np.isfinite(errors)))}


def read_loop(path, with_clock):
    names = ["xcore.ref_dtc", "xcore.fb", "xcore.vctrl", "xcore.vc1", "pfd_en", "div_en", "p0", "p1", "p2", "p3",
             "ext"] + (["xcore.mmd_clk"] if with_clock else [])
    waves = read_wrdata(path)
    missing = [name for name in names if name not in waves]
    if missing:
        raise BenchError(f"{path}: no column {', '.join(missing)}")
    return waves


# transistor run

STEERED = ("released_at_s", "first_fb_s", "coarse_shift_s", "fine_error_s", "align_shift_s", "closed_at_s",
           "step_at_s")
STOPS = ("the loop closes before the fine alignment", "the fb edge is too early to align",
         "the fb edge is too late to align")


def transistor(folder, setup, cal, vstart, plan, output, channel=loop_fit.CHANNEL, deck_options=None,
               logic_options=None):
    """The whole PLL on transistors from the calibrated codes; deck_options and logic_options go to the
    deck and the logic's build unchanged."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    nint, frac = channel
    logic_build.build(folder, nint=nint, frac=frac, band=cal.band, cptrim=cal.trim, dtcspan=cal.span,
                      g=cal.gain, vtap=cal.tap, release_ps=RELEASE_PS, hold_preset=1, preload=1,
                      close_late=plan.close_late, **(logic_options or {}))
    deck = loop_decks.transistor_deck(folder, setup.header, setup.netlist, setup.vdd,
                                      calibration.frequency_of(nint, frac), vstart, vstart, plan, output,
                                      **(deck_options or {}))
    wall, log_text = ngspice(folder, output.replace(".txt", ".sp"), deck)
    found = {name: printed(log_text, name) for name in STEERED}
    if found["step_at_s"] is None:
        said = [line for line in log_text.splitlines() if line.strip() in STOPS]
        shown = said[0] if said else "no message"
        raise BenchError(f"the transistor run stopped before its step ({shown}); see {folder / output}")
    return wall, found


def agreement_pct(measured, model, step):
    """Largest difference of two phase-error sequences as a share of the step, in percent."""
    measured, model = np.asarray(measured, float), np.asarray(model, float)
    if measured.shape != model.shape or measured.size == 0:
        raise BenchError("the two sequences must be equal and not empty")
    if not np.all(np.isfinite(measured)) or not np.all(np.isfinite(model)):
        raise BenchError("a sequence holds a value that is not finite")
    if step == 0:
        raise BenchError("the step must not be zero")
    return float(np.max(np.abs(measured - model)) / abs(step) * 100)


def crossing(response):
    """Edge index, interpolated, at which the response first reaches zero: 0 if it starts there or above,
    and its length if it never does, so a response that does not cross reads no nearer than it is."""
    response = np.asarray(response, float)
    if response.size < 2 or not np.all(np.isfinite(response)):
        raise BenchError("a step response needs two finite values or more")
    above = np.flatnonzero(response >= 0)
    if above.size == 0:
        return float(response.size)
    index = above[0]
    if index == 0:
        return 0.0
    return float(index - 1 + -response[index - 1] / (response[index] - response[index - 1]))


def crossing_error_pct(measured, model):
    """Difference of the two responses' zero-crossing times as a share of the model's, in percent."""
    expected = crossing(model)
    if not 0 < expected < len(model):
        raise BenchError("the model's response does not cross zero inside the compared cycles")
    return abs(crossing(measured) - expected) / expected * 100


def compared_cycles(model, cycles=AFTER_CYCLES):
    """The model's response over the compared cycles; its overshoot's peak must lie inside them."""
    model = np.asarray(model, float)
    if model.size < cycles + 1:
        raise BenchError(f"the model's response needs more than {cycles} cycles, not {model.size}")
    peak = int(np.argmax(model[:cycles + 1]))
    if not model[peak] > 0 or peak >= cycles:
        raise BenchError(f"the model's overshoot does not peak within the {cycles} compared cycles")
    return model[:cycles]


def step_figures(path, vdd, step_at, model):
    """Counts before the step, phase error at the calibrated G, and the step response against the model."""
    waves = read_loop(path, with_clock=True)
    ref = edges(waves, "xcore.ref_dtc", vdd / 2)
    fb = edges(waves, "xcore.fb", vdd / 2)
    clock = edges(waves, "xcore.mmd_clk", vdd / 2)
    offsets = phase.offsets(ref, fb, loop_decks.PERIOD) * 1e12
    expected = compared_cycles(np.asarray(model, float) * 1e12)

    before = np.flatnonzero(ref < step_at)[-(BEFORE_CYCLES + 1):]
    after = np.flatnonzero(ref > step_at)[:expected.size]
    if before.size < BEFORE_CYCLES + 1 or after.size < expected.size:
        raise BenchError(f"the transistor run has {before.size - 1} cycles before the step and {after.size} after")
    errors = offsets[before]
    if not np.all(np.isfinite(errors)):
        raise BenchError("an fb edge is missing before the step")

    # divisions from the window's start to the end, against the words and the accumulator
    judged = np.concatenate([before, after])
    _, index = phase.matched(ref[judged], fb, loop_decks.PERIOD)
    ratios = lock.expected_ratios(waves["time"], waves, fb, vdd / 2)
    counts = lock.divisions(fb[index], clock)
    words = ratios[index[:-1]]
    division_errors = int(np.sum((np.diff(index) != 1) | (counts != words)))
    sequence_errors = int(lock.accumulator_mismatches(words, NINT, FRAC).min())

    # step response, each edge less the mean before the step
    response = offsets[after] - errors.mean()
    if not np.all(np.isfinite(response)):
        raise BenchError("an fb edge is missing after the step")
    amplitude = agreement_pct(response, expected, STEP_S * 1e12)
    timing = crossing_error_pct(response, expected)
    vctrl = np.interp(ref[after], waves["time"], waves["xcore.vctrl"])
    # The late reference makes fb early, so the loop must slow the ring: the error rises and, with Kvco
    # negative, vctrl rises too.
    correction = float(np.mean(response[8:16]) - response[0])
    right_sign = correction > 0.25 * STEP_S * 1e12 and vctrl[8] > vctrl[0]
    return dict(division_errors=division_errors, sequence_errors=sequence_errors,
                phase_error_pp_ps=float(errors.max() - errors.min()), phase_error_mean_ps=float(errors.mean()),
                drift_ps=lock.half_difference(errors), correction_ps=correction, right_sign=int(right_sign),
                amplitude_error_pct=amplitude, crossing_error_pct=timing, model_error_pct=max(amplitude, timing),
                response=response, expected=expected)


# the bench

def lock_point(setup, band, curve, target, channel=loop_fit.CHANNEL):
    """Lock voltage on the band's curve, and the lock-point deck's start figures there."""
    _, dense, dense_hz = curve
    vlock = float(np.interp(-target, -dense_hz, dense))
    ratio = hold_ratio(channel)
    deck = loop_fit.start_deck(setup, band, vlock, ratio, 1 / (50 * target), target)
    walls = setup.run({"start.sp": deck}, 1)
    return vlock, loop_fit.start_figures(setup.folder / "start.txt", setup.vdd, ratio), walls


def fits_and_codes(setup, channel=loop_fit.CHANNEL):
    """Block fits, the lock-point deck and calibration at channel: everything the transistor runs start from."""
    target = calibration.frequency_of(*channel)
    started = time.monotonic()
    params, band, table, walls, point = loop_fit.first_fits(
        setup, lambda band, curve: lock_point(setup, band, smooth_curve(*curve), target, channel), channel)
    vguess, start, _ = point
    cal, vlock = calibrate(params, band, channel)
    # The start deck ran at the lock voltage of the smooth curve; the ring's own frequency there moves the
    # start voltage by the local Kvco.
    kvco = params.slope(vguess, cal.band)
    if not kvco < 0:
        raise BenchError(f"band {cal.band} is flat at {vguess:.3f} V")
    vstart = vguess + (target - start["frequency"]) / kvco
    return dict(params=params, table=table, cal=cal, vlock=vlock, vguess=vguess, start=start, vstart=vstart, kvco=kvco,
                walls=walls, wall=time.monotonic() - started)


def code_figures(found):
    cal, params, table, start = found["cal"], found["params"], found["table"], found["start"]
    return [("cal_band", cal.band), ("cal_tap", cal.tap), ("cal_cptrim", cal.trim), ("cal_dtcspan", cal.span),
            ("cal_g", cal.gain / calibration.GAIN_ONE), ("cal_ok", int(cal.ok)), ("cal_vlock_v", found["vlock"]),
            ("fit_dtc_lsb_ps", table[cal.span][1] * 1e12), ("fit_r1_kohm", params.r1 / 1e3),
            ("fit_c1_pf", params.c1 * 1e12), ("fit_c2_pf", params.c2 * 1e12),
            ("start_latency_ns", start["latency"] * 1e9), ("start_frequency_mhz", start["frequency"] / 1e6),
            ("start_kick_ps", start["kick_phase"] * 1e12), ("start_kick_tau_ns", start["kick_tau"] * 1e9),
            ("start_divider_delay_ps", start["divider_delay"] * 1e12),
            ("start_vctrl_v", found["vstart"])]


def split_run(setup):
    """The bench as CI runs it."""
    started = time.monotonic()
    found = fits_and_codes(setup)
    cal, table, start = found["cal"], found["table"], found["start"]
    report = code_figures(found)
    plan = schedule(cal, table, start)
    settle_plan = dataclasses.replace(schedule(cal, table, start, SETTLE_STOP_CYCLES), kick=0.0, kick_tau=1.0,
                                      close_late=SETTLE_CLOSE_LATE, align_edges=SETTLE_ALIGN_EDGES)
    curve = smooth_curve(found["params"].tuning_vctrl[cal.band], found["params"].tuning_hz[cal.band])

    # The settling run and then the pump's current beside the transistor run.
    def settling_then_pump():
        figures, wall = settle(setup.folder / "settle", setup, curve[1:], start["divider_delay"], cal, found["vguess"],
                               settle_plan)
        pump_wall = loop_fit.detector_fit(setup, found["params"], cal.trim, found["vstart"])
        return figures, wall, sum(pump_wall.values())

    with ThreadPoolExecutor(2) as pool:
        side = pool.submit(settling_then_pump)
        run = pool.submit(transistor, setup.folder / "transistor", setup, cal, found["vstart"], plan,
                          "transistor.txt")
        settle_figures, settle_wall, pump_wall = side.result()
        run_wall, printed_values = run.result()

    report += [(f"settle_{name}", value) for name, value in settle_figures.items() if name != "cycles"]

    # model at this corner, with the pump measured at the lock voltage
    params = found["params"]
    model = model_loop.phase_step(params, NINT, FRAC, STEP_S, AFTER_CYCLES + 1)
    linear = model_loop.at_channel(params, NINT, FRAC)
    step = step_figures(setup.folder / "transistor" / "transistor.txt", setup.vdd, printed_values["step_at_s"], model)
    transistor_ok = step["division_errors"] == 0 and step["sequence_errors"] == 0 and step["right_sign"] == 1
    report += [("transistor_first_fb_after_release_ns",
                (printed_values["first_fb_s"] - printed_values["released_at_s"]) * 1e9),
               ("transistor_coarse_shift_ps", printed_values["coarse_shift_s"] * 1e12),
               ("transistor_fine_error_ps", printed_values["fine_error_s"] * 1e12),
               ("transistor_align_shift_ps", printed_values["align_shift_s"] * 1e12),
               ("transistor_closed_us", printed_values["closed_at_s"] * 1e6),
               ("transistor_step_us", printed_values["step_at_s"] * 1e6),
               ("transistor_division_errors", step["division_errors"]),
               ("transistor_sequence_errors", step["sequence_errors"]),
               ("transistor_phase_error_mean_ps", step["phase_error_mean_ps"]),
               ("transistor_drift_before_step_ps", step["drift_ps"]),
               ("model_amplitude_error_pct", step["amplitude_error_pct"]),
               ("model_crossing_error_pct", step["crossing_error_pct"]),
               ("transistor_correction_ps", step["correction_ps"]), ("transistor_right_sign", step["right_sign"]),
               ("model_icp_ua", linear.icp * 1e6), ("model_kvco_mhz_per_v", linear.kvco / 1e6),
               ("fit_wall_min", found["wall"] / 60), ("settle_wall_min", settle_wall / 60),
               ("pump_wall_min", pump_wall / 60), ("transistor_wall_min", run_wall / 60)]

    # rows
    # locked needs calibration, the settling run's lock over its last 40 cycles, and the transistor run's
    # counts and correction. phase_error_pp_ps is the transistor run before the step, model_error_pct its
    # step response against this corner's model.
    report += [("locked", int(cal.ok and settle_figures["locked"] == 1 and transistor_ok)),
               ("phase_error_pp_ps", step["phase_error_pp_ps"]),
               ("model_error_pct", step["model_error_pct"]),
               ("wall_time_min", (time.monotonic() - started) / 60)]
    np.savetxt(setup.folder / "step_response.txt", np.column_stack([step["response"], step["expected"]]),
               header="transistor_ps model_ps")
    return report


def whole_run(setup):
    """The whole PLL on transistors, aligned as the split run is and with no step, for WHOLE_STOP_CYCLES
    after the loop closes (make loop)."""
    started = time.monotonic()
    found = fits_and_codes(setup)
    cal, table, start = found["cal"], found["table"], found["start"]
    plan = schedule(cal, table, start, WHOLE_STOP_CYCLES)
    folder = setup.folder / "whole"
    wall, printed_values = transistor(folder, setup, cal, found["vstart"], plan, "whole.txt")
    vdd = setup.vdd
    waves = read_loop(folder / "whole.txt", with_clock=True)
    ref, fb = edges(waves, "xcore.ref_dtc", vdd / 2), edges(waves, "xcore.fb", vdd / 2)
    clock = edges(waves, "xcore.mmd_clk", vdd / 2)
    ratios = lock.expected_ratios(waves["time"], waves, fb, vdd / 2)
    settled_after = printed_values["closed_at_s"] + (WHOLE_STOP_CYCLES - lock.CYCLES - 2) * loop_decks.PERIOD
    figures = judged(ref, fb, clock, ratios, waves["time"][-1], settled_after)
    # every figure here comes from the one whole transistor run
    return code_figures(found) + [("whole_closed_us", printed_values["closed_at_s"] * 1e6),
                                  ("whole_fine_error_ps", printed_values["fine_error_s"] * 1e12)] + \
        [(f"whole_{name}", value) for name, value in figures.items()] + \
        [("locked", figures["locked"]), ("phase_error_pp_ps", figures["phase_error_pp_ps"]),
         ("fit_wall_min", found["wall"] / 60), ("whole_run_wall_min", wall / 60),
         ("wall_time_min", (time.monotonic() - started) / 60)]


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m cadfrac.loop")
    parser.add_argument("--whole", action="store_true", help="the whole transistor settling run instead")
    options = parser.parse_args(arguments)
    try:
        setup = loop_fit.Setup(folder=Path(os.environ["SIGNOFF_DIR"]), vdd=float(os.environ["SIGNOFF_VDD"]),
                               temperature=float(os.environ["SIGNOFF_TEMP"]), corner=os.environ["SIGNOFF_CORNER"],
                               header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"])
    except (KeyError, ValueError) as missing:
        sys.exit(f"loop bench: {missing} is not set; run it through signoff (make loop CORNER=tt)")
    try:
        report = (whole_run if options.whole else split_run)(setup)
    except (BenchError, loop_fit.FitError, lock.LockError, phase.PhaseError, WaveformError, logic_build.BuildError,
            calibration.CalibrationError, model_loop.LoopError, ValueError) as error:
        sys.exit(f"loop bench: {error}")
    for name, value in report:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
