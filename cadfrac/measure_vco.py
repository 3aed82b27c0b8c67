"""Tuning-curve measurements of the ring VCO bench."""

from dataclasses import dataclass

import numpy as np

from cadfrac.edges import WaveformError, crossings

SETTLE_S = 4e-9
START_SETTLE_S = 8e-9
MIN_EDGES = 4
STEP_FRACTION = 0.05
STEP_LOOKBACK_S = 1e-9
WAKE_S = 2e-9


@dataclass
class Segment:
    start: float
    end: float
    from_header: bool

    @property
    def window(self):
        return self.start + (START_SETTLE_S if self.from_header else SETTLE_S), self.end


@dataclass
class Point:
    band: int
    control_v: float
    control_fraction: float
    frequency_hz: float
    from_header: bool
    power_w: float


def segments(time, enable, control, vdd):
    """Intervals of steady control voltage while the ring is enabled.

    An interval begins at a rising enable (the ring starts from its header there) or at a step of the control
    voltage, and ends at the next step, a falling enable or the end of the run. A step is a move of more than
    STEP_FRACTION of vdd within STEP_LOOKBACK_S, which ignores the ripple that the varactors put on the control,
    and a move that begins within WAKE_S of a rising enable is taken as the wake's kick.
    """
    time, enable, control = (np.asarray(x, float) for x in (time, enable, control))
    if not vdd > 0:
        raise WaveformError(f"supply of {vdd} V")
    rises = crossings(time, enable, vdd / 2, "rise", 0.1 * vdd)
    falls = crossings(time, enable, vdd / 2, "fall", 0.1 * vdd)
    if rises.size == 0:
        raise WaveformError("the ring is never enabled")

    earlier = np.interp(time - STEP_LOOKBACK_S, time, control)
    moving = time[(np.abs(control - earlier) > STEP_FRACTION * vdd) & (time - STEP_LOOKBACK_S >= time[0])]
    steps = []
    for moment in moving:
        if not steps or moment - steps[-1][1] > STEP_LOOKBACK_S:
            steps.append([moment, moment])
        else:
            steps[-1][1] = moment

    # the header's turn-on kicks the control through the loads and varactors, which is no step
    steps = [step for step in steps if not np.any((step[0] >= rises) & (step[0] < rises + WAKE_S))]

    found = []
    for rise in rises:
        later_falls = falls[falls > rise]
        end = later_falls[0] if later_falls.size else time[-1]
        start, from_header = rise, True
        for first, last in steps:
            if start < first < end:
                found.append(Segment(start, first - STEP_LOOKBACK_S, from_header))
                start, from_header = last, False
        found.append(Segment(start, end, from_header))
    return [segment for segment in found if segment.window[1] - segment.window[0] > 0]


def frequency(time, clock, vdd, window):
    """Mean frequency of the clock's rising edges inside window, or None if it has fewer than MIN_EDGES."""
    begin, end = window
    rising = crossings(time, clock, vdd / 2, "rise", 0.1 * vdd)
    rising = rising[(rising >= begin) & (rising <= end)]
    if rising.size < MIN_EDGES:
        return None
    periods = np.diff(rising)
    if periods.max() > 1.5 * np.median(periods):
        return None
    return (rising.size - 1) / (rising[-1] - rising[0])


def band_points(band, waveforms, starts=2):
    """The tuning points of one band's run, and the number of header starts that gave no clock.

    A ring that did not start stays still through the later steps of that enable, so those give no point.
    The run must hold exactly starts header starts long enough to be judged.
    """
    needed = ("time", "vco_en", "vctrl", "div_clk", "out_clk", "vdd_vco", "i(vvco)")
    missing = [name for name in needed if name not in waveforms]
    if missing:
        raise WaveformError(f"band {band}: no vector {', '.join(missing)}")
    time = waveforms["time"]
    vdd = float(np.median(waveforms["vdd_vco"]))
    found = segments(time, waveforms["vco_en"], waveforms["vctrl"], vdd)
    judged = sum(segment.from_header for segment in found)
    if judged != starts:
        raise WaveformError(f"band {band}: {judged} header starts to judge, not {starts}")
    points, failures, dead = [], 0, False
    for segment in found:
        if segment.from_header:
            dead = False
        elif dead:
            continue
        begin, end = segment.window
        inside = (time >= begin) & (time <= end)
        divided = frequency(time, waveforms["div_clk"], vdd, segment.window)
        output = frequency(time, waveforms["out_clk"], vdd, segment.window)
        if divided is None:
            if segment.from_header:
                failures += 1
                dead = True
                continue
            raise WaveformError(f"band {band}: the ring stopped at {np.mean(waveforms['vctrl'][inside]):.3f} V")
        if output is None or abs(output / divided - 1) > 0.01:
            raise WaveformError(f"band {band}: outbuf does not follow divbuf at {begin * 1e9:.1f} ns")
        power = -np.trapezoid(waveforms["i(vvco)"][inside] * waveforms["vdd_vco"][inside], time[inside]) / (
            time[inside][-1] - time[inside][0])
        if not power > 0:
            raise WaveformError(f"band {band}: the ring draws no power at {begin * 1e9:.1f} ns")
        control = float(np.mean(waveforms["vctrl"][inside]))
        points.append(Point(band, control, control / vdd, divided, segment.from_header, power))
    return points, failures


def band_limits(points):
    """Lowest and highest frequency of each band, as {band: (low, high)}."""
    limits = {}
    for point in points:
        low, high = limits.get(point.band, (np.inf, -np.inf))
        limits[point.band] = (min(low, point.frequency_hz), max(high, point.frequency_hz))
    return limits


def overlap_pct(limits):
    """Least overlap of adjacent bands as a share of the narrower band's span, %. A gap is negative."""
    bands = sorted(limits)
    if len(bands) < 2 or bands != list(range(bands[0], bands[0] + len(bands))):
        raise WaveformError(f"bands {bands} are not a run of two or more")
    shares = []
    for lower, upper in zip(bands, bands[1:]):
        (low_a, high_a), (low_b, high_b) = limits[lower], limits[upper]
        narrower = min(high_a - low_a, high_b - low_b)
        if not narrower > 0:
            raise WaveformError(f"band {lower} or {upper} does not tune")
        shares.append(100 * (min(high_a, high_b) - max(low_a, low_b)) / narrower)
    return min(shares)


def span_pct(low, high):
    """Tuning span as a share of the band's centre frequency, %."""
    return 100 * (high - low) / ((high + low) / 2)


def kvco(points, target_hz):
    """Gain in Hz/V at the middle of the band whose centre is nearest target_hz.

    The slope is taken between the two swept points on either side of the window's middle.
    """
    limits = band_limits(points)
    band = min(limits, key=lambda b: abs(sum(limits[b]) / 2 - target_hz))
    swept = sorted((p for p in points if p.band == band), key=lambda p: p.control_v)
    levels = np.array([p.control_v for p in swept])
    middle = (levels.min() + levels.max()) / 2
    below = [p for p in swept if p.control_v < middle - 1e-3]
    above = [p for p in swept if p.control_v > middle + 1e-3]
    if not below or not above:
        raise WaveformError(f"band {band}: no points on both sides of {middle:.3f} V")
    low, high = below[-1], above[0]
    return band, (high.frequency_hz - low.frequency_hz) / (high.control_v - low.control_v)
