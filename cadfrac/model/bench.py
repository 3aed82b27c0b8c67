"""The model bench: measure every block at the corner, fit the loop, calibrate it and print the model's figures.

signoff runs it as a command bench (make model CORNER=ff). Mismatch samples, which set SIGNOFF_SEED,
skip the noise, drift and preset runs and print only the spur and the calibration failures.
"""

import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from cadfrac import loop_fit
from cadfrac.model import calibration, decks, evaluate, fit, noise, relock, spice
from cadfrac.model import loop as loops
from cadfrac.model.fitted import FittedLoop, detector_offset_for
from cadfrac.model.params import SPANS, LoopParams

# 13 kicks gave the jitter of 25 within 0.07 ps at ff and 0.02 ps at tt; 100 steps a cycle moved it 0.8 ps at ff
ISF_KICKS = 13
ISF_SPACING = 5
ISF_STEPS = 200
KICK_CHARGE = 2e-15
BIAS_POINTS = 16
DETECTOR_LEVEL = 0.45
CURVE_DECKS = 2


class BenchError(RuntimeError):
    pass


class Corner:
    def __init__(self, environment):
        try:
            self.name = environment["SIGNOFF_CORNER"]
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.temperature = float(environment["SIGNOFF_TEMP"])
            self.header = environment["SIGNOFF_HEADER"]
            self.netlist = environment["SIGNOFF_NETLIST"]
            self.folder = Path(environment["SIGNOFF_DIR"])
        except (KeyError, ValueError) as error:
            raise BenchError(f"{error} is not set or not a number; run the bench through signoff (make model CORNER=tt)")
        self.sample = bool(environment.get("SIGNOFF_SEED", "").strip())
        self.text = Path(self.netlist).read_text()

    def deck(self, function, *arguments, **options):
        return function(self.header, self.netlist, self.text, self.vdd, *arguments, **options)


def run(pool, names):
    for name, wall in pool.wait(names).items():
        print(f"  {name}: {wall:.0f} s", file=sys.stderr)


# The ladder, the detector and the DTC's span scan start at once. The ring is scanned through every band
# at the search tap, which is all the band search reads, and only the bands that calibration picks at
# the model's channels get a tuning curve.

def model_channels():
    """Every channel that the second stage calibrates."""
    channels = set(evaluate.DYNAMICS_CHANNELS) | set(evaluate.SPUR_CHANNELS) | {evaluate.JITTER_CHANNEL}
    return channels | {(nint, 0) for nint in relock.CHANNELS}


def picked_bands(params, channels):
    """Bands that the band search picks at the channels, from each band's frequency at the search tap."""
    level = params.taps[calibration.SEARCH_TAP]
    counts = [calibration.expected_count(params.frequency(level, band), calibration.BAND_CYCLES) for band in range(8)]
    return {calibration.choose_band(counts, calibration.channel_word(nint, frac)) for nint, frac in channels}


def ring_params(corner, pool, channels):
    """The corner's loop with the ladder's taps, the band scan, a measured tuning curve in every band that
    calibration picks at channels, and the plan's values elsewhere.

    A band without a curve holds its scanned frequency across the window. A measured curve can move its
    band's frequency at the search tap a little from the scan's, so the picks are taken again once the
    curves are in, until no new band is picked.
    """
    folder = corner.folder
    run(pool, ["taps.sp"])
    taps = fit.tap_voltages(folder / "taps.txt")
    # the tuning decks' time step, which the band search's picks need and no more
    step = decks.TUNING_STEP_PS * 1e-12
    pool.submit({"band_scan.sp": loop_fit.band_deck(corner, taps[calibration.SEARCH_TAP], step)})
    run(pool, ["band_scan.sp"])
    scanned = loop_fit.band_frequencies(folder / "band_scan.txt", corner.vdd)
    volts = [[taps[0], taps[-1]] for _ in range(8)]
    hertz = [[float(frequency)] * 2 for frequency in scanned]
    nominal = LoopParams.nominal(corner.vdd, corner.temperature)
    params = FittedLoop(
        vdd=corner.vdd, temperature=corner.temperature, tuning_temperature=corner.temperature,
        tuning_vctrl=volts, tuning_hz=hertz, drift_per_kelvin=nominal.drift_per_kelvin,
        icp_unit=nominal.icp_unit, icp_mismatch=0.0, r1=nominal.r1, c1=nominal.c1, c2=nominal.c2,
        dtc_lsb=nominal.dtc_lsb, dtc_delay0=nominal.dtc_delay0, taps=taps, corner=corner.name)
    tuned = set()
    while new := sorted(picked_bands(params, channels) - tuned):
        names = {f"tuning_b{band}.sp": band for band in new}
        pool.submit({name: corner.deck(decks.vco_tuning, [band]) for name, band in names.items()})
        run(pool, names)
        for band in new:
            params.tuning_vctrl[band], params.tuning_hz[band] = fit.tuning_curve(folder / decks.tuning_file(band),
                                                                                corner.vdd)
        tuned.update(new)
    print(f"  tuned bands {', '.join(map(str, sorted(tuned)))}; the others from the scan at tap "
          f"{calibration.SEARCH_TAP}", file=sys.stderr)
    params.check()
    return params


def relock_bands(params):
    bands = set()
    for nint in relock.CHANNELS:
        found = loops.calibrate(params, nint, 0)
        if loops.usable(found):
            bands.add(found.band)
    return sorted(bands)


def first_stage(corner, pool):
    """Ladder, ring and block decks; returns the fitted loop and the ring runs still going."""
    scan_deck, scan_parts = corner.deck(decks.dtc_span_scan)
    schedule = decks.detector_schedule()
    pool.submit({"taps.sp": corner.deck(decks.taps)})
    pool.submit({"detector.sp": corner.deck(decks.detector, schedule, DETECTOR_LEVEL, "detector"),
                 "dtc_scan.sp": scan_deck})
    params = ring_params(corner, pool, model_channels())

    late = {}
    isf_times, bands = None, []
    if not corner.sample:
        nint, frac = evaluate.JITTER_CHANNEL
        found, vctrl, frequency = loops.lock_point(params, nint, frac)
        deck, isf_times = corner.deck(decks.isf, found.band, vctrl, 1 / frequency, kicks=ISF_KICKS,
                                      spacing=ISF_SPACING, charge=KICK_CHARGE, steps_per_cycle=ISF_STEPS)
        late["isf.sp"] = deck
        bands = relock_bands(params)
        for temperature in relock.EXTREMES:
            late[decks.tuning_deck(temperature)] = corner.deck(decks.vco_tuning, bands, temp=temperature)
        points = [(band, vctrl, params.frequency(vctrl, band)) for band, vctrl in kick_points(bands, corner.vdd)]
        late["kick.sp"] = corner.deck(decks.ring_kick, points)
    blocks = {"pump_trims.sp": corner.deck(decks.pump_trims, DETECTOR_LEVEL),
              "filter.sp": corner.deck(decks.loop_filter)}
    if not corner.sample:
        blocks["preset_high.sp"] = corner.deck(decks.preset, 31, 0.0, "preset_high")
        blocks["preset_low.sp"] = corner.deck(decks.preset, 0, corner.vdd, "preset_low")
        blocks["pump_noise.sp"] = corner.deck(decks.pump_noise, decks.FINE_TRIM, DETECTOR_LEVEL)
        blocks["refbuf.sp"] = corner.deck(decks.refbuf_noise)
    if "isf.sp" in late:
        pool.submit({"isf.sp": late.pop("isf.sp")})
    pool.submit(blocks)
    pool.submit(late)
    run(pool, ["detector.sp", "dtc_scan.sp", *blocks])

    folder = corner.folder
    table = fit.span_scan_table(folder / "dtc_scan.txt", corner.vdd, scan_parts)
    if sorted(table) != list(range(SPANS)):
        raise BenchError(f"the DTC scan measured span trims {sorted(table)}, not 0 to {SPANS - 1}")
    params.dtc_lsb = [table[span][1] for span in range(SPANS)]
    params.dtc_delay0 = table[0][0]
    params.r1, params.c1, params.c2 = fit.filter_values(folder / "filter.txt")
    params.check()

    fine = fit.detector_fit(folder / "detector.txt", schedule)
    currents = fit.pump_trims(folder / "pump_trims.txt")
    params.icp_trims = sorted([trim, icp] for trim, icp in fit.scaled_trims(currents, decks.FINE_TRIM, fine["icp"]).items())
    params.icp_unit = fine["icp"] / (decks.FINE_TRIM + 8)
    params.icp_mismatch = (fine["sink"] - fine["source"]) / fine["icp"]
    params.balance, params.threshold = fine["balance"], fine["threshold"]
    params.detector_offset = detector_offset_for(fine["threshold"], fine["balance"], params.icp_mismatch,
                                                 params.reset_pulse)
    params.leakage = fine["leakage"]
    if not corner.sample:
        params.refbuf_rms = fit.refbuf_jitter(folder / "refbuf_noise.txt", folder / "refbuf_trip.txt",
                                              folder / "refbuf_edges.txt")
        params.preset_error = max(fit.preset_error(folder / f"{name}.txt", decks.PRESET_S)
                                  for name in ("preset_high", "preset_low"))
        frequency, density = fit.noise_sweep(folder / "pump_noise.txt")
        params.pump_white, params.pump_flicker = noise.fit_density(frequency, density)
    return params, isf_times, bands


# DTC curves at the spans in use, then the drift runs

def calibrated_codes(params, channels):
    """Codes of the channels whose loop is defined, and the reason for each that fails calibration.

    A channel whose pump trim or DTC gain ends at a rail is in both: it counts as a failure, and the
    model runs it with that code held at the rail.
    """
    found, failures = {}, {}
    for nint, frac in channels:
        calibrated = loops.calibrate(params, nint, frac)
        if loops.usable(calibrated):
            found[nint, frac] = calibrated
        if not calibrated.ok:
            failures[nint, frac] = calibrated.reason
    return found, failures


def span_groups(spans, decks_at_most):
    """Spans split into at most decks_at_most runs of nearly equal length."""
    count = max(1, min(decks_at_most, len(spans)))
    return [spans[index::count] for index in range(count)]


def second_stage(corner, params, bands, pool):
    codes, failures = calibrated_codes(params, model_channels())
    for needed in (evaluate.JITTER_CHANNEL, (12, 0)):
        if needed not in codes:
            raise BenchError(f"calibration finds no loop at {evaluate.name(*needed)}: {failures[needed]}")
    jitter_codes = codes[evaluate.JITTER_CHANNEL]
    spans = sorted({found.span for key, found in codes.items()
                    if key in evaluate.SPUR_CHANNELS or key == evaluate.JITTER_CHANNEL})

    # The INL of a trim moves by up to 1 ps with the deck it runs in, so the split of the trims into
    # decks (two copies each) is fixed rather than set by the number of workers.
    copies = [[part for part in (group[0::2], group[1::2]) if part] for group in span_groups(spans, CURVE_DECKS)]
    sequences = [[[entry for span in part for entry in decks.dtc_sweep_sequence(span, decks.dtc_codes())]
                  for part in parts] for parts in copies]
    curves = {f"dtc_codes{index}.sp": corner.deck(decks.dtc, pair[0], f"dtc_codes{index}", *pair[1:])
              for index, pair in enumerate(sequences)}
    pool.submit(curves)
    run(pool, curves)

    folder = corner.folder
    for index, (pair, parts) in enumerate(zip(sequences, copies)):
        for sequence, part, copy in zip(pair, parts, ("", "_b")):
            words, span_words = decks.dtc_words(sequence)
            delays = fit.cycle_delays(folder / f"dtc_codes{index}.txt", corner.vdd, len(words), copy)
            for span in part:
                table = fit.curve_table(fit.measured_codes(delays, words, span_words, span))
                params.dtc_tables.append([span, [float(value) for value in table]])
    params.dtc_inl = [float(value) for value in fit.inl(params.dtc_table(jitter_codes.span))]

    if not corner.sample:
        run(pool, [decks.tuning_deck(temperature) for temperature in relock.EXTREMES])
        for temperature in relock.EXTREMES:
            for band in bands:
                volts, hertz = fit.tuning_curve(folder / decks.tuning_file(band, temperature), corner.vdd, partial=True)
                if not volts:
                    print(f"  band {band} does not start at {temperature:g} C", file=sys.stderr)
                elif len(volts) < len(decks.levels()):
                    print(f"  band {band} runs only from {volts[0]:.3f} to {volts[-1]:.3f} V at {temperature:g} C",
                          file=sys.stderr)
                params.curves.append([temperature, band, volts, hertz])
        measured_drift = drift(params, bands)
        if measured_drift is None:
            print("  no band runs at mid-window at both extremes; the plan's drift is kept", file=sys.stderr)
        else:
            params.drift_per_kelvin = measured_drift
    return params, jitter_codes, failures


def drift(params, bands):
    """Relative frequency change per kelvin at mid-window, over the bands that run there at both
    temperature extremes; None when none does."""
    middle = 0.45 * params.vdd
    found = []
    for band in bands:
        cold, hot = (params.curve(band, temperature) for temperature in relock.EXTREMES)
        if cold and hot and len(cold[0]) >= 2 and len(hot[0]) >= 2 and middle <= min(cold[0][-1], hot[0][-1]):
            ratio = np.interp(middle, *hot) / np.interp(middle, *cold)
            found.append((ratio - 1) / (relock.EXTREMES[1] - relock.EXTREMES[0]))
    return float(np.mean(found)) if found else None


# stage 3: device noise at the ring's bias points

def third_stage(corner, params, isf_times, jitter_codes, pool):
    folder = corner.folder
    run(pool, ["isf.sp"])
    waves = fit._read(folder / "isf.txt")
    phases, sensitivity, period = noise.impulse_sensitivity(
        waves["time"], waves["ph0"] - waves["ph0b"], waves["kph0"] - waves["kph0b"], isf_times, KICK_CHARGE)
    params.isf_phase, params.isf, params.ring_period = list(map(float, phases)), list(map(float, sensitivity)), period
    params.ring_frequency = 1 / period
    bias_phase, points = fit.bias_points(folder / "cycle.txt", period, BIAS_POINTS)
    nint, frac = evaluate.JITTER_CHANNEL
    _, vctrl, _ = loops.lock_point(params, nint, frac)
    pool.submit({"ring_noise.sp": corner.deck(decks.ring_noise, jitter_codes.band, vctrl, points)})
    run(pool, ["ring_noise.sp"])
    white, flicker = [], []
    for point in range(len(points)):
        frequency, density = fit.noise_sweep(folder / f"ring_noise_{point}.txt")
        fitted = noise.fit_density(frequency, density)
        white.append(fitted[0])
        flicker.append(fitted[1])
    params.bias_phase, params.noise_white, params.noise_flicker = list(map(float, bias_phase)), white, flicker
    return params


# wake gear and ring kick

def kick_points(bands, vdd):
    return [(band, share * vdd) for band in bands for share in decks.KICK_LEVELS]


def analysis_seconds(log):
    """Sum of ngspice's 'Total analysis time' lines in a log, which count CPU seconds and restart at each reset."""
    found = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", Path(log).read_text(errors="replace"))
    if not found:
        raise BenchError(f"{log}: no analysis time")
    return sum(map(float, found))


def relock_inputs(corner, params, bands, pool):
    """The gear as the filter deck measured it, and the ring's kick (C) for each relock band by start voltage."""
    folder = corner.folder
    gear = relock.Gear.measured(fit.gear_values(folder / "filter.txt", corner.vdd), params.r1)
    shares = ", ".join(f"{share:.3f} at {level:.2f} V" for level, share in zip(gear.levels, gear.r1_share))
    switch = ", ".join(f"{fit.switch_resistance(params.r1, share * params.r1):.0f}" for share in gear.r1_share)
    print(f"  gear: R1 closed is {shares} of the whole, switch {switch} ohm", file=sys.stderr)
    for edge in ("on", "off"):
        charges = ", ".join(f"{onto_vctrl * 1e15:+.1f}/{onto_vc1 * 1e15:+.1f}"
                            for onto_vctrl, onto_vc1 in (gear.on if edge == "on" else gear.off))
        print(f"  gear switch turning {edge}: {charges} fC onto vctrl/vc1", file=sys.stderr)

    run(pool, ["kick.sp"])
    kicks = {}
    for index, (band, vctrl) in enumerate(kick_points(bands, corner.vdd)):
        charge, tau = fit.kick_charge(folder / f"kick_{index}.txt", vctrl, params.c1, params.c2)
        kicks.setdefault(band, []).append((vctrl, charge))
        # phase that the kick takes from the ring, to set beside the loop bench's start_kick_ps
        volts = params.tuning_vctrl[band]
        inside = min(max(vctrl, volts[0]), volts[-1])
        phase = -params.slope(inside, band) / params.frequency(inside, band) * charge * params.r1 \
            * (params.c1 / (params.c1 + params.c2)) ** 2
        print(f"  ring kick, band {band} from {vctrl:.3f} V: {charge * 1e15:.1f} fC, {phase * 1e12:.0f} ps, "
              f"tau {tau * 1e9:.1f} ns", file=sys.stderr)
    print(f"  kick deck: {analysis_seconds(folder / 'kick.log'):.1f} CPU s", file=sys.stderr)

    def kick(band, vctrl):
        if band not in kicks:
            raise BenchError(f"the kick deck did not run band {band}")
        levels, charges = zip(*kicks[band])
        return float(np.interp(vctrl, levels, charges))

    return gear, kick


# figures

def report(params, sample, failures, gear=None, kick=None):
    """Figures over the channels that calibrate; the others are counted in calibration_failures."""
    for (nint, frac), reason in sorted(failures.items()):
        held = " (held at the rail from here on)" if reason in loops.HELD else ""
        print(f"  calibration fails at {evaluate.name(nint, frac)}: {reason}{held}", file=sys.stderr)
    figures = [("calibration_failures", len(failures))]
    lost = {channel for channel in failures if failures[channel] not in loops.HELD}
    if not sample:
        channels = [channel for channel in evaluate.DYNAMICS_CHANNELS if channel not in lost]
        for found in evaluate.dynamics(params, channels):
            figures += [("dynamics_channel", float(evaluate.name(found.nint, found.frac))),
                        ("bandwidth_mhz", found.bandwidth / 1e6), ("phase_margin_deg", found.phase_margin),
                        ("peaking_db", found.peaking), ("kvco_mhz_per_v", found.kvco / 1e6),
                        ("icp_ua", found.icp * 1e6)]
    sweep = evaluate.spur_sweep(params, [channel for channel in evaluate.SPUR_CHANNELS if channel not in lost])
    worst = evaluate.worst_spur(sweep)
    for spur in sweep:
        level = spur.level if math.isfinite(spur.level) else float("nan")
        print(f"  spur at {evaluate.name(spur.nint, spur.frac)}: {level:.1f} dBc at {spur.offset / 1e3:.1f} kHz, "
              f"G {spur.gain_start / 64:.2f} to {spur.gain_end / 64:.2f}, span {spur.span}", file=sys.stderr)
    figures += [("frac_spur_dbc", worst.level), ("frac_spur_channel", float(evaluate.name(worst.nint, worst.frac))),
                ("frac_spur_offset_khz", worst.offset / 1e3)]
    if sample:
        return figures

    nint, frac = evaluate.JITTER_CHANNEL
    budget = evaluate.jitter(params, nint, frac)
    if budget.missing:
        raise BenchError(f"the jitter budget lacks {', '.join(budget.missing)}")
    figures.append(("jitter_ps", budget.total * 1e12))
    for source in evaluate.SOURCES:
        figures.append((f"jitter_{source}_ps", budget.rms[source] * 1e12))

    relock_channels = [nint for nint in relock.CHANNELS if (nint, 0) not in lost]
    if gear is None or kick is None:
        raise BenchError("the relock needs the measured gear and ring kick")
    worst_wake, cases = relock.worst(params, relock_channels, gear=gear, kick=kick)
    for case in cases:
        if not math.isfinite(case.lock_v):
            shown = "no relock, the lock point leaves the window or the ring's range"
        elif math.isinf(case.time):
            shown = "no relock within the run"
        else:
            shown = f"{case.time * 1e6:.2f} us"
        print(f"  wake at {case.nint}.0, {case.edge} edge, calibrated at {case.calibrated_at:g} C, woken at "
              f"{case.woken_at:g} C, first error {case.sign:+d} period: {shown} (tap {case.tap}, trim {case.trim}, "
              f"{case.start_v:.3f} V to {case.lock_v:.3f} V)", file=sys.stderr)
    if math.isinf(worst_wake.time):
        print("model: a wake cannot relock or did not settle within the run; relock_us gives the run's length",
              file=sys.stderr)
    figures.append(("relock_us", min(worst_wake.time, relock.RUN_CYCLES * relock.TREF) * 1e6))
    figures.append(("relock_channel", float(worst_wake.nint)))

    ungeared, _ = relock.worst(params, relock_channels, kick=kick)
    print(f"  without the wake gear: worst wake {ungeared.time * 1e6:.2f} us at {ungeared.nint}.0, {ungeared.edge} edge",
          file=sys.stderr)
    return figures


def block_figures(params, sample):
    figures = [("r1_kohm", params.r1 / 1e3), ("c1_pf", params.c1 * 1e12), ("c2_pf", params.c2 * 1e12),
               ("pump_balance_ps", params.balance * 1e12), ("early_threshold_ps", params.threshold * 1e12),
               ("leakage_na", params.leakage * 1e9)]
    if params.dtc_inl:
        figures.append(("dtc_inl_ps", max(abs(value) for value in params.dtc_inl) * 1e12))
    if not sample:
        # samples skip the preset and drift runs
        figures += [("preset_error_mv", params.preset_error * 1e3), ("drift_ppm_per_k", params.drift_per_kelvin * 1e6)]
    return figures


def main():
    started = time.monotonic()
    try:
        corner = Corner(os.environ)
        workers = spice.workers()
        print(f"model bench at {corner.name}{' (mismatch sample)' if corner.sample else ''}", file=sys.stderr)
        with spice.Pool(corner.folder, workers) as pool:
            params, isf_times, bands = first_stage(corner, pool)
            params, jitter_codes, failures = second_stage(corner, params, bands, pool)
            gear = kick = None
            if not corner.sample:
                params = third_stage(corner, params, isf_times, jitter_codes, pool)
                gear, kick = relock_inputs(corner, params, bands, pool)
        (corner.folder / "model_params.json").write_text(params.to_json())
        figures = block_figures(params, corner.sample) + report(params, corner.sample, failures, gear, kick)
    except (BenchError, spice.SimulationError, fit.FitError, noise.NoiseError, loops.LoopError,
            relock.RelockError, evaluate.spurs.SpurError, calibration.CalibrationError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.8g}" if name.endswith("channel") else f"{name} = {value:.6g}")
    print(f"wall_time_min = {(time.monotonic() - started) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
