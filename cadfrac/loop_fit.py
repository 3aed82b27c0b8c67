"""Block fits of the loop bench, on the model's decks and fitting functions."""

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from cadfrac.edges import WaveformError, crossings, edges, read_wrdata
from cadfrac.model import calibration, decks, fit, spice
from cadfrac.model.fitted import FittedLoop, detector_offset_for
from cadfrac.model.params import SPANS, LoopParams

CHANNEL = (12, 24248)
BANDS = 8
BAND_START_S = 8e-9
BAND_SLOT_S = 12e-9
BAND_SETTLE_S = 3e-9
PARALLEL = 2

# lock-point deck
START_RELEASE_S = 2e-9
START_WORD_S = 1e-9
KICK_FLOOR_S = 4e-12
START_EDGES = 11
START_FIT_FROM = 4
START_MARGIN_S = 3e-9


class FitError(RuntimeError):
    pass


@dataclass
class Setup:
    """Where and at which corner the fit decks run."""

    folder: Path
    vdd: float
    temperature: float
    corner: str
    header: str
    netlist: str
    text: str = field(init=False, repr=False)

    def __post_init__(self):
        self.folder = Path(self.folder)
        self.text = Path(self.netlist).read_text()

    def deck(self, function, *arguments, **options):
        return function(self.header, self.netlist, self.text, self.vdd, *arguments, **options)

    def run(self, work, workers=PARALLEL):
        """Run named decks (name.sp -> text) in the run folder; returns wall seconds by name."""
        self.folder.mkdir(parents=True, exist_ok=True)
        try:
            return spice.run_all(self.folder, work, workers)
        except spice.SimulationError as error:
            raise FitError(str(error)) from None


def _pwl(points):
    return " ".join(f"{at:.6e} {level:.6g}" for at, level in points)


def _driven(name, node, points):
    """A logic pin from a bench source through 50 ohm and a kit buffer, as the logic drives it."""
    return (f"v{name} {name}_src 0 pwl({_pwl(points)})\nr{name} {name}_src {name}_in 50\n"
            f"x{name} {name}_in 0 0 vdd vdd {node} sky130_fd_sc_hd__buf_2\n")


def _held(name, node, level):
    return _driven(name, node, [(0.0, level)])


# band frequencies at the search tap

def band_deck(setup, level):
    """The ring at one control voltage through every band in turn, loaded as in the model's tuning decks."""
    vdd = setup.vdd
    points = {bit: [(0.0, 0.0)] for bit in range(3)}
    for band in range(1, BANDS):
        at = BAND_START_S + band * BAND_SLOT_S
        for bit in range(3):
            old, new = ((band - 1) >> bit) & 1, (band >> bit) & 1
            points[bit] += [(at, vdd * old), (at + 100e-12, vdd * new)]
    stop = BAND_START_S + BANDS * BAND_SLOT_S
    band_nets = {f"band{bit}": f"band{bit}" for bit in range(3)}
    lines = [f"* cadfrac loop bench: band frequencies at {level:.4f} V", f'.include "{setup.header}"',
             f'.include "{setup.netlist}"', f"vsupply vdd 0 {vdd}",
             "* control level through 10 ohm, so the varactors' kick does not move it",
             f"vlevel level 0 {level:.6f}", "rlevel level vctrl 10",
             _driven("vco_en", "vco_en", [(0.0, 0.0), (2e-9, 0.0), (2.1e-9, vdd)])]
    lines += [_driven(f"band{bit}", f"band{bit}", points[bit]) for bit in range(3)]
    lines += [decks.ring(setup.text, "", "vctrl", band_nets, "vco_en"), decks.ring_loads(setup.text),
              ".control", "set wr_singlescale", "set wr_vecnames", "save div_clk",
              f"tran 10p {stop:.4g} 0 10p", "wrdata band_scan.txt v(div_clk)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def slot_frequencies(time, clock, vdd, start, slot, count, settle):
    """Frequency of a clock in each of count slots from start, after settle, from both edges' periods."""
    found = [crossings(time, clock, vdd / 2, kind, 0.1 * vdd) for kind in ("rise", "fall")]
    frequencies = []
    for index in range(count):
        low, high = start + index * slot + settle, start + (index + 1) * slot
        periods = []
        for times in found:
            inside = times[(times >= low) & (times <= high)]
            periods += list(np.diff(inside))
        if len(periods) < 2:
            raise FitError(f"fewer than two ring periods between {low * 1e9:.1f} and {high * 1e9:.1f} ns")
        if max(periods) > 1.2 * min(periods):
            raise FitError(f"the ring's period is not steady between {low * 1e9:.1f} and {high * 1e9:.1f} ns")
        frequencies.append(1 / float(np.mean(periods)))
    return np.array(frequencies)


def band_frequencies(path, vdd):
    try:
        waves = read_wrdata(path)
    except WaveformError as error:
        raise FitError(str(error)) from None
    if "div_clk" not in waves:
        raise FitError(f"{path}: no column div_clk")
    return slot_frequencies(waves["time"], waves["div_clk"], vdd, BAND_START_S, BAND_SLOT_S, BANDS, BAND_SETTLE_S)


# the corner's parameters

def corner_params(setup, bands, band, curve, table, filter_values, taps):
    """FittedLoop of this corner from the fits, as the model bench assembles it.

    Only the chosen band has its tuning curve; the others were measured at the search tap alone, which is
    all that the band search reads, so each gets a flat curve through that frequency.
    """
    low, high = taps[0], taps[-1]
    volts, hertz = [], []
    for index in range(BANDS):
        if index == band:
            volts.append(list(curve[0]))
            hertz.append(list(curve[1]))
        else:
            volts.append([low, high])
            hertz.append([float(bands[index])] * 2)
    lsb = [table[span % len(table)][1] for span in range(SPANS)]
    nominal = LoopParams.nominal(setup.vdd, setup.temperature)
    r1, c1, c2 = filter_values
    return FittedLoop(vdd=setup.vdd, temperature=setup.temperature, tuning_temperature=setup.temperature,
                      tuning_vctrl=volts, tuning_hz=hertz, drift_per_kelvin=nominal.drift_per_kelvin,
                      icp_unit=nominal.icp_unit, icp_mismatch=0.0, r1=r1, c1=c1, c2=c2, dtc_lsb=lsb,
                      dtc_delay0=table[0][0], taps=list(taps), corner=setup.corner)


def first_fits(setup, after_curve, channel=CHANNEL):
    """Bands, the chosen band's curve, DTC spans, filter and ladder, which calibration reads at channel.

    The DTC scan is the longest deck, so it runs on its own while the ring decks run one after another:
    taps, bands at the measured search tap, the chosen band's curve, and then after_curve(band, (volts,
    hertz)), whose result is returned too. Returns (params, band, DTC table, wall seconds by deck, result).
    """
    walls = {}
    folder = setup.folder

    def ring_chain():
        walls.update(setup.run({"taps.sp": setup.deck(decks.taps), "filter.sp": setup.deck(decks.loop_filter)}, 1))
        taps = fit.tap_voltages(folder / "taps.txt")
        walls.update(setup.run({"band_scan.sp": band_deck(setup, taps[calibration.SEARCH_TAP])}, 1))
        bands = band_frequencies(folder / "band_scan.txt", setup.vdd)
        counts = [calibration.expected_count(frequency, calibration.BAND_CYCLES) for frequency in bands]
        band = calibration.choose_band(counts, calibration.channel_word(*channel))
        walls.update(setup.run({"tuning.sp": setup.deck(decks.vco_tuning, [band])}, 1))
        curve = fit.tuning_curve(folder / decks.tuning_file(band), setup.vdd)
        return taps, bands, band, curve, after_curve(band, curve)

    # the model bench's span scan deck, which a sign-off runs once a corner (the deck cache)
    scan_deck, scan_parts = setup.deck(decks.dtc_span_scan)
    try:
        with ThreadPoolExecutor(2) as pool:
            dtc = pool.submit(setup.run, {"dtc_scan.sp": scan_deck}, 1)
            chain = pool.submit(ring_chain)
            taps, bands, band, curve, result = chain.result()
            walls.update(dtc.result())
        table = fit.span_scan_table(folder / "dtc_scan.txt", setup.vdd, scan_parts)
        filter_values = fit.filter_values(folder / "filter.txt")
    except fit.FitError as error:
        raise FitError(str(error)) from None
    params = corner_params(setup, bands, band, curve, table, filter_values, taps)
    return params, band, table, walls, result


# pump current at the calibrated trim, at the lock voltage

def detector_fit(setup, params, trim, vlock):
    """Adds the pump's current at trim (and its balance, threshold and leakage) to params, measured with
    vctrl held at the lock voltage. Returns the deck's wall seconds."""
    schedule = decks.detector_schedule(trim)
    walls = setup.run({"detector.sp": setup.deck(decks.detector, schedule, vlock / setup.vdd, "detector")}, 1)
    try:
        found = fit.detector_fit(setup.folder / "detector.txt", schedule)
    except fit.FitError as error:
        raise FitError(str(error)) from None
    params.icp_trims = sorted([[trim, icp] for trim, icp in found["trims"].items()])
    params.icp_unit = found["icp"] / (trim + 8)
    params.icp_mismatch = (found["sink"] - found["source"]) / found["icp"]
    params.balance, params.threshold = found["balance"], found["threshold"]
    params.detector_offset = detector_offset_for(found["threshold"], found["balance"], params.icp_mismatch,
                                                 params.reset_pulse)
    params.leakage = found["leakage"]
    return walls


# the ring and divider at the lock voltage, started as in the core

def start_deck(setup, band, vctrl, ratio, max_step, frequency, output="start.txt"):
    """Ring, buffers, MMD and loop filter as they sit in the core, from vctrl on both filter nodes.

    vco_en and div_en rise together at START_RELEASE_S, each through its own kit buffer, and the MMD
    holds one word. The pump is left out: it is off for the first cycles of a run, and its drain adds
    little to C2. The run uses the transistor run's step limit, because the ring's simulated frequency
    moves with the time step.
    """
    vdd = setup.vdd
    text = setup.text
    p, ext = calibration.mmd_word(ratio)
    release = [(0.0, 0.0), (START_RELEASE_S, 0.0), (START_RELEASE_S + 100e-12, vdd)]
    stop = START_RELEASE_S + (START_EDGES + 1) * ratio / frequency + START_MARGIN_S
    band_nets = {f"band{bit}": f"band{bit}" for bit in range(3)}
    lines = [f"* cadfrac loop bench: ring and divider started at {vctrl:.5f} V", f'.include "{setup.header}"',
             f'.include "{setup.netlist}"', f"vsupply vdd 0 {vdd}", "",
             "* enables and codes through kit buffers",
             _driven("vco_en", "vco_en", release), _driven("div_en", "div_en", release),
             _held("out_en", "out_en", 0.0)]
    lines += [_held(f"band{bit}", f"band{bit}", vdd * ((band >> bit) & 1)) for bit in range(3)]
    # The word pins start low, as the logic's do, so the MMD's word register comes out of the operating
    # point as it does in the core, and the divider's first count after release is the same.
    word = lambda level: [(0.0, 0.0), (START_WORD_S, 0.0), (START_WORD_S + 100e-12, level)]
    lines += [_driven(f"p{bit}", f"p{bit}", word(vdd * ((p >> bit) & 1))) for bit in range(4)]
    lines += [_driven("ext", "ext", word(vdd * ext)), "",
              spice.instance("xfilter", "loop_filter", text, {"vctrl": "vctrl", "vc1": "vc1", "vss": "0"}),
              decks.ring(text, "", "vctrl", band_nets, "vco_en"),
              spice.instance("xdivbuf", "divbuf", text, {"in": "ph0", "inb": "ph0b", "en": "div_en",
                                                        "out": "mmd_clk", "vdd": "vdd", "vss": "0"}),
              spice.instance("xoutbuf", "outbuf", text, {"in": "ph0", "inb": "ph0b", "en": "out_en",
                                                        "out": "clk_out", "vdd": "vdd", "vss": "0"}),
              spice.instance("xmmd", "mmd", text, {"clk": "mmd_clk", "p0": "p0", "p1": "p1", "p2": "p2", "p3": "p3",
                                                  "ext": "ext", "div_en": "div_en", "fb": "fb",
                                                  "div_toggle": "div_toggle", "vdd": "vdd", "vss": "0"}),
              "xfabric clk_out 0 0 vdd vdd fabric_clk sky130_fd_sc_hd__buf_8", "cfabric clk_out 0 50f",
              "* the detector's flop as fb's load",
              "xload fb vdd vdd 0 0 vdd vdd load_q sky130_fd_sc_hd__dfrtp_1", "",
              f".ic v(vctrl)={vctrl:.6f} v(vc1)={vctrl:.6f}", ".option klu",
              ".control", "set wr_singlescale", "set wr_vecnames", "save mmd_clk fb div_en vctrl vc1",
              f"tran {max_step / 4:.4g} {stop:.6g} 0 {max_step:.4g}",
              f"wrdata {output} v(mmd_clk) v(fb) v(div_en) v(vctrl) v(vc1)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def divider_delay(time, clock, fb, vdd):
    """Median delay from the last divider clock edge before each fb rising edge to that edge."""
    clock_edges = crossings(time, clock, vdd / 2, "rise", 0.1 * vdd)
    fb_edges = crossings(time, fb, vdd / 2, "rise", 0.1 * vdd)
    fb_edges = fb_edges[fb_edges > clock_edges[0]] if clock_edges.size else fb_edges[:0]
    if fb_edges.size < 2:
        raise FitError("the divider made fewer than two fb edges")
    before = np.searchsorted(clock_edges, fb_edges) - 1
    return float(np.median(fb_edges - clock_edges[before]))


def start_figures(path, vdd, ratio):
    """What the lock-point deck shows: delay from div_en to the first fb edge, the ring's frequency once the
    start-up kick has gone into C1, the phase that the kick still adds after the first edge, and the divider's
    delay. The kick is the charge that the ring's gates take from vctrl as it starts."""
    try:
        waves = read_wrdata(path)
        missing = [name for name in ("mmd_clk", "fb", "div_en") if name not in waves]
        if missing:
            raise FitError(f"{path}: no column {', '.join(missing)}")
        time = waves["time"]
        release = edges(waves, "div_en", vdd / 2)
        fb = edges(waves, "fb", vdd / 2)
    except WaveformError as error:
        raise FitError(str(error)) from None
    if release.size != 1:
        raise FitError(f"{path}: div_en rose {release.size} times")
    fb = fb[fb > release[0]]
    if fb.size < START_FIT_FROM + 3:
        raise FitError(f"{path}: only {fb.size} fb edges after release")
    index = np.arange(fb.size)
    later = index >= START_FIT_FROM
    period, line = np.polyfit(index[later], fb[later], 1)
    residual = fb[later] - (line + period * index[later])
    amplitude, tau = kick_decay(fb[~later] - release[0], line + period * index[~later] - fb[~later])
    return {"latency": float(fb[0] - release[0]), "frequency": float(ratio / period),
            "kick_phase": float(line - fb[0]), "kick_amplitude": amplitude, "kick_tau": tau,
            "fit_residual": float(np.max(np.abs(residual))),
            "divider_delay": divider_delay(time, waves["mmd_clk"], waves["fb"], vdd)}


def kick_decay(after, phase):
    """(A, tau) of phase = A exp(-after / tau), from the points that share the first one's sign.

    A kick too small to fit (under KICK_FLOOR_S at the first edge, or not decaying) gives A = 0.
    """
    after, phase = np.asarray(after, float), np.asarray(phase, float)
    if phase.size < 2 or abs(phase[0]) < KICK_FLOOR_S:
        return 0.0, 1.0
    kept = (np.sign(phase) == np.sign(phase[0])) & (np.abs(phase) >= KICK_FLOOR_S / 4)
    if kept.sum() < 2:
        return 0.0, 1.0
    slope, offset = np.polyfit(after[kept], np.log(np.abs(phase[kept])), 1)
    if not slope < 0:
        return 0.0, 1.0
    return float(np.sign(phase[0]) * np.exp(offset)), float(-1 / slope)
