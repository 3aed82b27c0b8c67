"""The spur bench: reference spur of the detector, pump and filter in lock at channel 16.0."""

import math
import os
import sys
import time
from pathlib import Path

import numpy as np

from cadfrac import loop_fit
from cadfrac import measure_spur as measure
from cadfrac.edges import WaveformError, crossings, read_wrdata
from cadfrac.model import calibration, decks, fit
from cadfrac.model.fitted import FittedLoop
from cadfrac.model.params import SPANS, LoopParams
from cadfrac.model.spice import instance

NINT, FRAC = 16, 0
PERIOD = 20e-9
EDGE = 100e-12
CODE_LATE = 0.3e-9

# ring runs
# 20 ps is 50 steps a cycle at 1 GHz, above the bands that compete for 800 MHz at the search tap.
RING_STEP = 20e-12
BAND_START = 8e-9
BAND_SLOT = 9e-9
BAND_SETTLE = 2.5e-9
KVCO_STEP = 0.025
KVCO_START = 2e-9
KVCO_FIRST = 16e-9
KVCO_LEVEL = 8e-9
KVCO_SETTLE = 2e-9

# DTC scan: codes 255, 0, 255 at each span trim from the search's start (8) to the highest that a corner needs (12 at ss)
SCAN_SPANS = (8, 9, 10, 11, 12)
SCAN_SETTLE = 1

# lock search and spur run, in reference cycles
PROBE_SETTLE = 1
PROBE_OFFSETS = (-25e-12, 25e-12)
PROBE_CYCLES = 2
SPUR_SETTLE = 2
SPUR_CYCLES = 2
SAMPLE_BEFORE = 2e-9
RUN_AFTER = 2.5e-9
FB_WIDTH = 1.25e-9


class BenchError(RuntimeError):
    pass


def ngspice(setup, name, text):
    try:
        return setup.run({name: text}, 1)[name]
    except loop_fit.FitError as error:
        raise BenchError(str(error)) from None


def waves_of(path, names):
    try:
        waves = read_wrdata(path)
    except WaveformError as error:
        raise BenchError(str(error)) from None
    missing = [name for name in names if name not in waves]
    if missing:
        raise BenchError(f"{path}: no column {', '.join(missing)}")
    return waves


def rising(waves, name, vdd):
    return crossings(waves["time"], waves[name], vdd / 2, "rise", 0.1 * vdd)


# ring: band, lock voltage, pump trim and Kvco

def corner_loop(setup, band_hz, band, curve, taps):
    """The corner's loop for the calibration arithmetic: the chosen band's curve, the others flat at their
    search-tap frequency, which is all that the band search reads."""
    volts, hertz = [], []
    for index in range(8):
        if index == band:
            volts.append(list(curve[0]))
            hertz.append(list(curve[1]))
        else:
            volts.append([taps[0], taps[-1]])
            hertz.append([float(band_hz[index])] * 2)
    nominal = LoopParams.nominal(setup.vdd, setup.temperature)
    return FittedLoop(vdd=setup.vdd, temperature=setup.temperature, tuning_temperature=setup.temperature,
                      tuning_vctrl=volts, tuning_hz=hertz, drift_per_kelvin=nominal.drift_per_kelvin,
                      icp_unit=nominal.icp_unit, icp_mismatch=0.0, r1=nominal.r1, c1=nominal.c1, c2=nominal.c2,
                      dtc_lsb=nominal.dtc_lsb, dtc_delay0=nominal.dtc_delay0, taps=list(taps), corner=setup.corner)


def band_deck(setup, level):
    """The ring at the search tap through every band in turn, loaded as in the tuning runs."""
    vdd = setup.vdd
    points = {bit: [(0.0, 0.0)] for bit in range(3)}
    for band in range(1, 8):
        at = BAND_START + band * BAND_SLOT
        for bit in range(3):
            old, new = ((band - 1) >> bit) & 1, (band >> bit) & 1
            points[bit] += [(at, vdd * old), (at + EDGE, vdd * new)]
    stop = BAND_START + 8 * BAND_SLOT
    band_nets = {f"band{bit}": f"band{bit}" for bit in range(3)}
    lines = [f"* cadfrac spur bench: band frequencies at {level:.4f} V", f'.include "{setup.header}"',
             f'.include "{setup.netlist}"', f"vsupply vdd 0 {vdd}",
             f"vlevel level 0 {level:.6f}", "rlevel level vctrl 10",
             loop_fit._driven("vco_en", "vco_en", [(0.0, 0.0), (KVCO_START, 0.0), (KVCO_START + EDGE, vdd)])]
    lines += [loop_fit._driven(f"band{bit}", f"band{bit}", points[bit]) for bit in range(3)]
    lines += [decks.ring(setup.text, "", "vctrl", band_nets, "vco_en"), decks.ring_loads(setup.text),
              ".control", "set wr_singlescale", "set wr_vecnames", "save div_clk",
              f"tran {RING_STEP:.3g} {stop:.4g} 0 {RING_STEP:.3g}", "wrdata band_scan.txt v(div_clk)", "quit",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def tap_and_trim(params, band):
    """Tap and pump trim for 16.0 in the band that the scan's counts chose, by the logic's own steps.

    The band is not chosen again from the curves, as calibration.calibrate would: read at the search tap,
    the tuning curve can put a band that lies nearly halfway between two others on the other side.
    Returns (tap, trim, ok), ok False when the trim lies beyond a rail and is held there.
    """
    word = calibration.channel_word(NINT, FRAC)
    taps = params.taps
    count = lambda tap, cycles: calibration.expected_count(params.frequency(taps[tap], band), cycles)
    tap, ok = calibration.tap_search(lambda tap: count(tap, calibration.BAND_CYCLES), word)
    if not ok:
        raise BenchError(f"calibration fails at 16.0: band {band} does not reach 800 MHz at any tap")
    low, high = calibration.kvco_taps(tap)
    trim, ok = calibration.choose_trim(count(low, calibration.KVCO_CYCLES), count(high, calibration.KVCO_CYCLES),
                                       high - low, word)
    return tap, trim, ok


def kvco_deck(setup, band, levels):
    """The ring at two control voltages, loaded as in the tuning runs. vctrl is driven through 10 ohm, so the
    current into the ring's control input shows as the drop across it."""
    vdd = setup.vdd
    low, high = levels
    at = KVCO_FIRST
    stop = KVCO_FIRST + KVCO_LEVEL
    band_nets = {f"band{bit}": f"band{bit}" for bit in range(3)}
    text = setup.text
    lines = [f"* cadfrac spur bench: ring gain at {low:.4f} and {high:.4f} V", f'.include "{setup.header}"',
             f'.include "{setup.netlist}"', f"vsupply vdd 0 {vdd}",
             f"vlevel level 0 pwl(0 {low:.6f} {at:.4e} {low:.6f} {at + EDGE:.4e} {high:.6f})",
             "rlevel level vctrl 10",
             loop_fit._driven("vco_en", "vco_en", [(0.0, 0.0), (KVCO_START, 0.0), (KVCO_START + EDGE, vdd)])]
    lines += [loop_fit._held(f"band{bit}", f"band{bit}", vdd * ((band >> bit) & 1)) for bit in range(3)]
    lines += [decks.ring(text, "", "vctrl", band_nets, "vco_en"), decks.ring_loads(text),
              ".control", "set wr_singlescale", "set wr_vecnames", "save level vctrl div_clk",
              f"tran {RING_STEP:.3g} {stop:.4e} 0 {RING_STEP:.3g}", "wrdata kvco.txt v(level) v(vctrl) v(div_clk)",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def kvco_figures(path, vdd, levels):
    """Frequencies at the two levels, and the capacitance that the running ring puts on vctrl."""
    waves = waves_of(path, ("level", "vctrl", "div_clk"))
    time = waves["time"]
    windows = [(KVCO_START + 8e-9, KVCO_FIRST), (KVCO_FIRST + KVCO_SETTLE, KVCO_FIRST + KVCO_LEVEL)]
    frequencies = []
    edges = rising(waves, "div_clk", vdd)
    for start, stop in windows:
        inside = edges[(edges >= start) & (edges <= stop)]
        if inside.size < 3:
            raise BenchError(f"{path}: fewer than three ring periods between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
        frequencies.append((inside.size - 1) / (inside[-1] - inside[0]))

    # Charge from one ring edge before the step to one a few periods after it, so the ring's own
    # current over a cycle cancels.
    before = edges[edges < KVCO_FIRST][-1]
    after = edges[edges > KVCO_FIRST + KVCO_SETTLE][0]
    current = (waves["level"] - waves["vctrl"]) / 10
    try:
        load = measure.step_capacitance(time, current, before, after, levels[1] - levels[0])
    except measure.SpurError as error:
        raise BenchError(f"{path}: {error}") from None
    return frequencies, load


def ring_stage(setup, report):
    target = calibration.frequency_of(NINT, FRAC)
    word = calibration.channel_word(NINT, FRAC)
    vdd = setup.vdd

    ngspice(setup, "taps.sp", setup.deck(decks.taps))
    ngspice(setup, "filter.sp", setup.deck(decks.loop_filter))
    try:
        taps = fit.tap_voltages(setup.folder / "taps.txt")
        r1, c1, c2 = fit.filter_values(setup.folder / "filter.txt")
    except fit.FitError as error:
        raise BenchError(str(error)) from None

    ngspice(setup, "band_scan.sp", band_deck(setup, taps[calibration.SEARCH_TAP]))
    waves = waves_of(setup.folder / "band_scan.txt", ("div_clk",))
    try:
        band_hz = loop_fit.slot_frequencies(waves["time"], waves["div_clk"], vdd, BAND_START, BAND_SLOT, 8,
                                            BAND_SETTLE)
    except loop_fit.FitError as error:
        raise BenchError(str(error)) from None
    counts = [calibration.expected_count(frequency, calibration.BAND_CYCLES) for frequency in band_hz]
    band = calibration.choose_band(counts, word)

    ngspice(setup, "tuning.sp", setup.deck(decks.vco_tuning, [band]))
    try:
        curve = fit.tuning_curve(setup.folder / decks.tuning_file(band), vdd)
    except fit.FitError as error:
        raise BenchError(str(error)) from None
    params = corner_loop(setup, band_hz, band, curve, taps)
    tap, trim, ok = tap_and_trim(params, band)
    if not ok:
        print(f"spur: the pump trim for 16.0 lies beyond its rail; the bench runs at trim {trim}", file=sys.stderr)
    guess = calibration.lock_voltage(params, band, target)
    if not math.isfinite(guess):
        raise BenchError(f"band {band} does not reach {target / 1e6:.0f} MHz inside the window")

    levels = (guess - KVCO_STEP * vdd, guess + KVCO_STEP * vdd)
    ngspice(setup, "kvco.sp", kvco_deck(setup, band, levels))
    frequencies, load = kvco_figures(setup.folder / "kvco.txt", vdd, levels)
    try:
        gain = measure.kvco(levels, frequencies)
    except measure.SpurError as error:
        raise BenchError(str(error)) from None
    if not gain < 0:
        raise BenchError(f"the ring speeds up as vctrl rises ({gain / 1e6:.1f} MHz/V)")
    vlock = levels[0] + (target - frequencies[0]) / gain
    report += [("band", band), ("tap", tap), ("cp_trim", trim), ("cal_ok", int(ok)), ("vlock_v", vlock),
               ("kvco_mhz_per_v", gain / 1e6), ("ring_load_pf", load * 1e12), ("r1_kohm", r1 / 1e3),
               ("c1_pf", c1 * 1e12), ("c2_pf", c2 * 1e12)]
    return dict(band=band, trim=trim, vlock=vlock, kvco=gain, load=load, c1=c1, c2=c2)


# detector, pump and filter

def _edge_points(times, low, high, width):
    """PWL corners of a signal at low that goes to high at each time for width."""
    points = [f"0 {low:g}"]
    for at in times:
        points += [f"{at:.6e} {low:g}", f"{at + EDGE:.6e} {high:g}", f"{at + width:.6e} {high:g}",
                   f"{at + width + EDGE:.6e} {low:g}"]
    return " ".join(points)


def _static(name, node, level):
    return f"v{name} {name}_src 0 {level:g}\nr{name} {name}_src {name}_in 50\n" \
           f"x{name} {name}_in 0 0 vdd vdd {node} sky130_fd_sc_hd__buf_2\n"


def detector_deck(setup, title, words, fb_starts, pfd_on, trim, load, vstart, output, max_step=1e-9,
                  pump=True):
    """refbuf, DTC, PFD, pump, filter and bias as they sit in the core, one reference cycle for each word.

    words[n] is the (code, span) of the DTC edge that follows ref_in's fall at (n + 1) x 20 ns; each word
    changes 0.3 ns after the fall of ref_clk before it, where the logic changes it. fb_starts are the times
    at which the fb source starts to fall (fb rises one driver later), and pfd_on the time at which the
    detector leaves reset (None keeps it there). load is the ring's capacitance on vctrl. Without pump,
    the pump and filter are left out, for a run that holds the detector in reset.
    """
    vdd = setup.vdd
    text = setup.text
    cycles = len(words)
    stop = (cycles + 1) * PERIOD + RUN_AFTER
    codes = [code for code, _ in words]
    spans = [span for _, span in words]
    span_count = decks.span_bits(text)

    # The reference starts at half swing, so the buffer's coupling capacitor starts at its mean charge
    # and the first edges already come at their settled times. After the last cycle ref_in stays high.
    points = [f"0 {vdd / 2:g}", f"{EDGE / 2:.4e} 0"]
    for cycle in range(cycles):
        rise = (cycle + 0.5) * PERIOD
        points += [f"{rise:.6e} 0", f"{rise + EDGE:.6e} {vdd:g}", f"{rise + PERIOD / 2:.6e} {vdd:g}",
                   f"{rise + PERIOD / 2 + EDGE:.6e} 0"]
    points += [f"{(cycles + 0.5) * PERIOD:.6e} 0", f"{(cycles + 0.5) * PERIOD + EDGE:.6e} {vdd:g}"]
    lines = [f"* cadfrac spur bench: {title}", f'.include "{setup.header}"', f'.include "{setup.netlist}"',
             f"vsupply vdd 0 {vdd}", "",
             "* reference through 50 ohm",
             f"vref ref_src 0 pwl({' '.join(points)})", "rref ref_src ref_in 50", "",
             "* fb from the divider's output inverter, high for one output period as the divider's pulse is",
             f"vfb fb_src 0 pwl({_edge_points(fb_starts, vdd, 0.0, FB_WIDTH)})", "rfb fb_src fb_in 50",
             instance("xfb_driver", "mmd_inv4", text, {"a": "fb_in", "y": "fb", "vdd": "vdd", "vss": "0"}), "",
             "* logic outputs through kit buffers"]
    for name, count, values in (("code", 8, codes), ("span", span_count, spans)):
        for bit in range(count):
            net = f"{name}{bit}"
            lines.append(f"v{net} {net}_src 0 pwl({decks._word_pwl(values, bit, vdd)})\nr{net} {net}_src {net}_in 50\n"
                         f"x{net} {net}_in 0 0 vdd vdd {net} sky130_fd_sc_hd__buf_2")
    for bit in range(4):
        lines.append(_static(f"trim{bit}", f"trim{bit}", vdd * ((trim >> bit) & 1)))
    enable = "0 0" if pfd_on is None else f"0 0 {pfd_on:.6e} 0 {pfd_on + EDGE:.6e} {vdd:g}"
    lines += [f"vpfd_en pfd_en_src 0 pwl({enable})", "rpfd_en pfd_en_src pfd_en_in 50",
              "xpfd_en pfd_en_in 0 0 vdd vdd pfd_en sky130_fd_sc_hd__buf_2",
              _static("cp_en", "cp_en", vdd), _static("preset", "preset", 0.0), _static("ladder_en", "ladder_en", 0.0),
              _static("vtap", "vtap_low", 0.0)]

    dtc_nets = {"in": "ref_clk", "out": "ref_dtc", "nbias": "nbias", "vdd": "vdd", "vss": "0"}
    dtc_nets.update({f"code{bit}": f"code{bit}" for bit in range(8)})
    dtc_nets.update({f"span{bit}": f"span{bit}" for bit in range(span_count)})
    pump_nets = dict(up="dn", upb="dnb", dn="up", dnb="upb", cp_en="cp_en", preset="preset", vpre="vpre",
                     vctrl="vctrl", vc1="vc1", nbias="nbias", vdd="vdd", vss="0")
    pump_nets.update({f"trim{bit}": f"trim{bit}" for bit in range(4)})
    lines += ["", "* reference path",
              instance("xrefbuf", "refbuf", text, {"ref_in": "ref_in", "ref_clk": "ref_clk", "vdd": "vdd", "vss": "0"}),
              "xclkinv ref_clk 0 0 vdd vdd clk_logic sky130_fd_sc_hd__inv_2",
              instance("xdtc", "dtc", text, dtc_nets), "",
              "* detector and bias",
              instance("xpfd", "pfd", text, dict(ref="ref_dtc", fb="fb", en="pfd_en", up="up", upb="upb", dn="dn",
                                                 dnb="dnb", early="early", inwin="inwin", nbias="nbias", vdd="vdd",
                                                 vss="0")),
              "xearly early 0 0 vdd vdd early_logic sky130_fd_sc_hd__buf_2",
              "xinwin inwin 0 0 vdd vdd inwin_logic sky130_fd_sc_hd__buf_2",
              instance("xbias", "bias", text, dict({f"vtap{bit}": "vtap_low" for bit in range(5)},
                                                   ladder_en="ladder_en", vpre="vpre", nbias="nbias", vdd="vdd",
                                                   vss="0"))]
    saved = "ref_clk ref_dtc fb_src fb"
    if pump:
        lines += ["", "* pump and filter; the detector's up (reference leads) drives the pump's sink",
                  instance("xcp", "cp", text, pump_nets),
                  instance("xfilter", "loop_filter", text, {"vctrl": "vctrl", "vc1": "vc1", "gear": "0", "vdd": "vdd",
                                                          "vss": "0"}),
                  "* The running ring's control input, as its measured mean capacitance. The ring itself would",
                  "* hold the whole run to its own time step.",
                  f"cring vctrl 0 {load:.6e}",
                  f".ic v(vctrl)={vstart:.6f} v(vc1)={vstart:.6f}"]
        saved += " vctrl vc1"
    lines += ["", "* The pump's charge is resolved only with steps of a few ps through each pulse, which a tight",
              "* truncation error gives without a small step limit.",
              ".option trtol=1 klu",
              ".control", "set wr_singlescale", "set wr_vecnames", f"save {saved}",
              f"tran 5p {stop:.6e} 0 {max_step:.4g}",
              f"wrdata {output} {' '.join(f'v({name})' for name in saved.split())}",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ref_edges(waves, vdd, cycles):
    """ref_clk and ref_dtc rising edges of cycles 0 to cycles - 1, one each."""
    found = {}
    for name in ("ref_clk", "ref_dtc"):
        edges = rising(waves, name, vdd)
        edges = edges[edges > PERIOD / 2]
        if edges.size < cycles:
            raise BenchError(f"{name} rose {edges.size} times in {cycles} cycles")
        found[name] = edges[:cycles]
    return found["ref_clk"], found["ref_dtc"]


# DTC scan and the span that calibration picks

def scan_words():
    words = [(255, SCAN_SPANS[0])] * SCAN_SETTLE
    for span in SCAN_SPANS:
        words += [(255, span), (0, span), (255, span)]
    return words


def scan_stage(setup, trim, load, vstart, report):
    """DTC delays at each scanned span with the detector held in reset, and the fb driver's delay."""
    vdd = setup.vdd
    words = scan_words()
    # fb toggles with the detector in reset, 2 ns after each reference edge, to time its driver
    fb_starts = [(cycle + 1) * PERIOD + 2e-9 for cycle in range(len(words))]
    ngspice(setup, "scan.sp", detector_deck(setup, "DTC scan", words, fb_starts, None, trim, load, vstart, "scan.txt",
                                            pump=False))
    waves = waves_of(setup.folder / "scan.txt", ("ref_clk", "ref_dtc", "fb_src", "fb"))
    clock, dtc = ref_edges(waves, vdd, len(words))
    delays = dtc - clock
    if np.any(delays <= 0) or np.any(delays >= PERIOD / 2):
        raise BenchError("a DTC edge does not follow its reference edge within half a period")
    table = {}
    for span in SCAN_SPANS:
        first = SCAN_SETTLE + 3 * SCAN_SPANS.index(span)
        zero, full = delays[first + 1], delays[first + 2]
        if not full > zero:
            raise BenchError(f"span trim {span}: the delay does not grow with the code")
        table[span] = (float(zero), float((full - zero) / 255))

    falls = crossings(waves["time"], waves["fb_src"], vdd / 2, "fall", 0.1 * vdd)
    rises = rising(waves, "fb", vdd)
    pairs = [rises[(rises > at) & (rises < at + 1e-9)] for at in falls]
    lead = [pair[0] - at + EDGE / 2 for pair, at in zip(pairs, falls) if pair.size]
    if len(lead) < len(falls) or not lead:
        raise BenchError("the fb driver did not follow its source")
    clock_start = float(np.median(clock[SCAN_SETTLE:] - (np.arange(SCAN_SETTLE, len(words)) + 1) * PERIOD))
    report.append(("fb_driver_ps", (float(np.median(lead)) - EDGE / 2) * 1e12))
    return table, float(np.median(lead)), clock_start


def span_search(table):
    """Span trim and G as the sequencer finds them for 16.0: calibrated at 15.63, then scaled to 16.0."""
    word = calibration.channel_word(NINT, FRAC)
    cal_nint, cal_frac = calibration.calibration_channel(NINT, FRAC)
    cal_word = cal_nint * calibration.FRAC_ONE + cal_frac
    period = calibration.FRAC_ONE / (cal_word * calibration.FREF)
    span = calibration.SPAN_START
    for _ in range(SPANS + 1):
        if span not in table:
            raise BenchError(f"the span search reaches trim {span}, outside the scanned {SCAN_SPANS}")
        gain_cal = calibration.ideal_gain(period, table[span][1])
        gain = calibration.scale_gain(gain_cal, cal_word, word)
        span, settled, ok = calibration.span_step(span, gain_cal, gain)
        if not ok:
            raise BenchError(f"G reaches a rail at span trim {span}")
        if settled:
            return span, gain
    raise BenchError("the span search did not settle")


# lock search

def probe_stage(setup, ring, code, span, dtc_delay, lead, clock_start, report):
    """Net charge a cycle at a few fb offsets around the predicted ref_dtc edge. Returns the lock offset and
    the ref_dtc edges, which the spur run shares because its reference path is the same. lead is the time
    from the start of the fb source's edge to fb's rise."""
    vdd = setup.vdd
    offsets = [0.0] * PROBE_SETTLE + [offset for offset in PROBE_OFFSETS for _ in range(PROBE_CYCLES)]
    cycles = len(offsets)
    predicted = clock_start + dtc_delay + (np.arange(cycles) + 1) * PERIOD
    fb_starts = predicted + np.array(offsets) - lead
    deck = detector_deck(setup, "lock search", [(code, span)] * cycles, fb_starts, PERIOD / 2 + CODE_LATE,
                         ring["trim"], ring["load"], ring["vlock"], "probe.txt")
    ngspice(setup, "probe.sp", deck)
    waves = waves_of(setup.folder / "probe.txt", ("ref_dtc", "fb", "vctrl", "vc1"))
    _, ref = ref_edges(waves, vdd, cycles)
    fb = rising(waves, "fb", vdd)
    measured = measure.pair_offsets(ref, fb, PERIOD)
    if not np.all(np.isfinite(measured)):
        raise BenchError("an fb edge is missing in the lock search")
    samples = np.append(ref - SAMPLE_BEFORE, ref[-1] + PERIOD - SAMPLE_BEFORE)
    charges = measure.cycle_charges(waves["time"], waves["vctrl"], waves["vc1"], samples,
                                    ring["c1"], ring["c2"] + ring["load"])
    used = slice(PROBE_SETTLE, cycles)
    offset, slope = measure.lock_offset(measured[used], charges[used])
    error = measured[used] - np.array(offsets[used])
    report += [("probe_icp_ua", -slope * 1e6), ("probe_prediction_error_ps", float(np.mean(error)) * 1e12)]
    return offset, ref


# spur

def spur_stage(setup, ring, code, span, offset, probe_ref, lead, report):
    vdd = setup.vdd
    cycles = SPUR_SETTLE + SPUR_CYCLES
    # ref_dtc's first edges come a few ps late while the reference buffer settles, so fb follows the
    # lock search's own edges, one for one, and a whole period a cycle beyond them.
    later = probe_ref[-1] + PERIOD * np.arange(1, max(0, cycles - probe_ref.size) + 1)
    fb_starts = np.concatenate((probe_ref, later))[:cycles] + offset - lead
    deck = detector_deck(setup, "spur run in lock", [(code, span)] * cycles, fb_starts, PERIOD / 2 + CODE_LATE,
                         ring["trim"], ring["load"], ring["vlock"], "spur.txt")
    ngspice(setup, "spur.sp", deck)
    waves = waves_of(setup.folder / "spur.txt", ("ref_dtc", "fb", "vctrl", "vc1"))
    _, ref = ref_edges(waves, vdd, cycles)
    fb = rising(waves, "fb", vdd)
    measured = measure.pair_offsets(ref, fb, PERIOD)
    settled = measured[SPUR_SETTLE:]
    if not np.all(np.isfinite(settled)):
        raise BenchError("an fb edge is missing in the spur run")
    start = ref[SPUR_SETTLE] - SAMPLE_BEFORE
    amplitudes, drift = measure.ripple(waves["time"], waves["vctrl"], start, SPUR_CYCLES)
    level, harmonic = measure.worst_sideband(ring["kvco"], amplitudes)
    samples = np.append(ref[SPUR_SETTLE:] - SAMPLE_BEFORE, ref[-1] + PERIOD - SAMPLE_BEFORE)
    charges = measure.cycle_charges(waves["time"], waves["vctrl"], waves["vc1"], samples,
                                    ring["c1"], ring["c2"] + ring["load"])
    window = (waves["time"] >= start) & (waves["time"] <= start + SPUR_CYCLES * PERIOD)
    report += [("lock_offset_ps", float(np.mean(settled)) * 1e12),
               ("residual_charge_fc", float(np.mean(charges)) * 1e15),
               ("ripple_mv", amplitudes[0] * 1e3),
               ("ripple_pp_mv", float(np.ptp(waves["vctrl"][window])) * 1e3),
               ("drift_uv_per_cycle", drift * 1e6)]
    report += [(f"ripple_h{k}_mv", amplitude * 1e3) for k, amplitude in enumerate(amplitudes, start=1)]
    report += [("ref_spur_harmonic", harmonic), ("ref_spur_dbc", level)]


def main():
    started = time.monotonic()
    try:
        setup = loop_fit.Setup(folder=Path(os.environ["SIGNOFF_DIR"]), vdd=float(os.environ["SIGNOFF_VDD"]),
                               temperature=float(os.environ["SIGNOFF_TEMP"]), corner=os.environ["SIGNOFF_CORNER"],
                               header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"])
    except (KeyError, ValueError) as missing:
        print(f"spur: {missing} is not set; run the bench through signoff", file=sys.stderr)
        return 2
    report = []
    try:
        ring = ring_stage(setup, report)
        table, lead, clock_start = scan_stage(setup, ring["trim"], ring["load"], ring["vlock"], report)
        span, gain = span_search(table)
        code = calibration.dtc_code(gain, 0)
        zero, lsb = table[span]
        report += [("dtc_span", span), ("dtc_code", code), ("dtc_lsb_ps", lsb * 1e12)]
        offset, probe_ref = probe_stage(setup, ring, code, span, zero + code * lsb, lead, clock_start, report)
        spur_stage(setup, ring, code, span, offset, probe_ref, lead, report)
    except (BenchError, measure.SpurError, calibration.CalibrationError, ValueError) as error:
        print(f"spur: {error}", file=sys.stderr)
        return 1
    for name, value in report:
        print(f"{name} = {value:.6g}")
    print(f"wall_time_min = {(time.monotonic() - started) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
