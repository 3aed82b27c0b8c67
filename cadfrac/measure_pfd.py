"""PFD figures from the pfd testbench's waveforms."""

from dataclasses import dataclass

import numpy as np

from cadfrac.edges import WaveformError, edges, logic_levels

SIGNALS = ("ref_src", "fb_src", "en", "up", "dn", "early", "inwin", "vdd_pfd", "i(vpfd)", "i(vhold)")

SWEEP_PERIOD = 5e-9
WARM_UP = 2
SLOW_PERIOD = 20e-9
EDGE = 100e-12


class MeasureError(ValueError):
    pass


@dataclass
class Cycle:
    ref: float
    period: float
    delta: float | None
    enabled: bool
    early: int
    inwin: int
    charge: float


def cycles(waveforms):
    """One record for each reference edge.

    delta is fb - ref in seconds, or None when no fb edge comes within 2 ns of the reference edge. early and
    inwin are read as the logic reads them, 10 ns after the edge, or 0.5 ns before the next edge when that
    comes sooner. charge is what the pump delivered into the held vctrl from 0.5 ns before this edge to 0.5 ns
    before the next.
    """
    missing = [name for name in SIGNALS if name not in waveforms]
    if missing:
        raise WaveformError(f"no vector {', '.join(missing)} in the waveform file")
    time = waveforms["time"]
    vdd = float(np.median(waveforms["vdd_pfd"]))
    if not 1.0 < vdd < 2.5:
        raise MeasureError(f"supply of {vdd} V is not a 1.8 V supply")
    half = vdd / 2
    hysteresis = 0.1 * vdd
    ref = edges(waveforms, "ref_src", half, "rise", hysteresis)
    fb = edges(waveforms, "fb_src", half, "rise", hysteresis)
    if ref.size < 3:
        raise MeasureError("fewer than three reference edges")
    periods = np.append(np.diff(ref), np.diff(ref)[-1])
    found = []
    for edge, period in zip(ref, periods):
        nearest = fb[np.argmin(np.abs(fb - edge))] if fb.size else None
        delta = nearest - edge if nearest is not None and abs(nearest - edge) < 2e-9 else None
        sample = min(edge + 10e-9, edge + period - 0.5e-9)
        window = (time >= edge - 0.5e-9) & (time <= sample)
        if window.sum() < 2:
            raise MeasureError(f"too few points after the reference edge at {edge * 1e9:.2f} ns")
        enabled = bool(logic_levels(time, waveforms["en"], [edge], half)[0])
        early = int(logic_levels(time, waveforms["early"], [sample], half)[0])
        inwin = int(logic_levels(time, waveforms["inwin"], [sample], half)[0])
        whole = (time >= edge - 0.5e-9) & (time <= edge + period - 0.5e-9)
        charge = float(np.trapezoid(waveforms["i(vhold)"][whole], time[whole]))
        found.append(Cycle(edge, period, delta, enabled, early, inwin, charge))
    return found, vdd


def trials(records):
    """Cycles that are sweep trials: fb present and en high in that cycle and the one before."""
    def normal(record):
        return record.enabled and record.delta is not None
    return [record for before, record in zip(records, records[1:]) if normal(before) and normal(record)]


def _boundary(values, flags, low_side, tolerance):
    """Arrival difference at which the flag leaves low_side.

    This is the midpoint between the last trial that reads low_side and the first that does not. Where the
    two overlap (the flag flips back and forth near the edge) it is the middle of the overlap, which may be
    no wider than tolerance.
    """
    values, flags = np.asarray(values, float), np.asarray(flags)
    low, high = values[flags == low_side], values[flags != low_side]
    if low.size == 0 or high.size == 0:
        raise MeasureError("the flag never changes across the sweep")
    if low.max() - high.min() > tolerance:
        raise MeasureError(f"the flag flips back and forth over a span of {low.max() - high.min():.3g}")
    return (low.max() + high.min()) / 2


def arbiter_offset(deltas, early, tolerance=2.0):
    """Arrival difference fb - ref (signed) at which early turns from 0 (fb first) to 1 (ref first).

    Units are those of deltas, and tolerance is the widest span over which early may flip back and forth.
    """
    deltas, early = np.asarray(deltas, float), np.asarray(early, int)
    if deltas.size != early.size or deltas.size < 2:
        raise MeasureError("need the same number, two or more, of arrival differences and decisions")
    order = np.argsort(deltas, kind="stable")
    deltas, early = deltas[order], early[order]
    if early[0] == 1 and early[-1] == 0:
        raise MeasureError("early reads 1 when fb leads: the sign is swapped")
    return _boundary(deltas, early, 0, tolerance)


def window_edges(deltas, inwin, tolerance=10.0):
    """Arrival differences at which inwin drops, as (ref first, fb first), both positive."""
    deltas, inwin = np.asarray(deltas, float), np.asarray(inwin, int)
    if deltas.size != inwin.size:
        raise MeasureError("need as many window flags as arrival differences")
    found = []
    for side in (deltas >= 0, deltas <= 0):
        spread = np.abs(deltas[side])
        order = np.argsort(spread, kind="stable")
        spread, flags = spread[order], inwin[side][order]
        if spread.size < 2 or flags[0] != 1:
            raise MeasureError("inwin is not set at the smallest arrival difference on one side")
        found.append(_boundary(spread, flags, 1, tolerance))
    return tuple(found)


def pump_gain(deltas, charges):
    """Pump current seen by the detector, from the chord of the charge curve between its outermost trials.

    Because up (reference first) drives the pump's sink, the charge falls as fb - ref grows, and the gain is
    returned as a positive current. A curve that rises, or a sweep that does not reach 100 ps on both sides,
    raises.
    """
    deltas, charges = np.asarray(deltas, float), np.asarray(charges, float)
    if deltas.size != charges.size or deltas.size < 2:
        raise MeasureError("need a charge for every arrival difference, two or more")
    low, high = np.argmin(deltas), np.argmax(deltas)
    if deltas[low] > -100e-12 or deltas[high] < 100e-12:
        raise MeasureError("the sweep must reach 100 ps on both sides to give the pump's gain")
    gain = (charges[low] - charges[high]) / (deltas[high] - deltas[low])
    if gain <= 0:
        raise MeasureError("the charge does not fall as the reference leads: the pump is off or its sign is swapped")
    return float(gain)


def dead_zone(deltas, charges, gain, span=30e-12, fine=10e-12, step=1e-12):
    """Widest run of arrival differences, within span of equal arrival, over which the pump does not respond.

    Trials at the same arrival difference are averaged, and the rest are sorted by fb - ref. Each interval
    between neighbours is marked dead when the charge falls across it by less than half of gain times its
    width, which takes in flat and reversed pieces of the curve alike. The dead zone is the total width of
    the longest unbroken run of dead intervals. A straight line gives 0, and a curve with a flat region 6 ps
    wide, sampled every 1 ps, gives 6 ps; one dead interval is all that a dead zone narrower than the step can
    show. The sweep must cover the span on both sides, with no gap wider than step within fine of equal
    arrival and none wider than twice step beyond, because a coarser sweep can step over a dead zone.
    """
    deltas, charges = np.asarray(deltas, float), np.asarray(charges, float)
    if deltas.size != charges.size:
        raise MeasureError("need a charge for every arrival difference")
    if not gain > 0:
        raise MeasureError("the pump's gain must be positive")
    inside = np.abs(deltas) <= span * (1 + 1e-6)
    points, where = np.unique(np.round(deltas[inside] / 1e-15) * 1e-15, return_inverse=True)
    charges = np.bincount(where, charges[inside]) / np.bincount(where)
    if points.size < 3 or points[0] > -span * (1 - 1e-6) or points[-1] < span * (1 - 1e-6):
        raise MeasureError(f"the sweep does not cover {span * 1e12:g} ps on both sides of equal arrival")
    widths = np.diff(points)
    middle = np.abs(points[:-1] + points[1:]) / 2
    allowed = np.where(middle < fine, step, 2 * step) * (1 + 1e-6)
    if np.any(widths > allowed):
        raise MeasureError(f"a gap of {widths.max() * 1e12:g} ps in the sweep is wider than its step")
    dead = -np.diff(charges) < 0.5 * gain * widths
    widest = run = 0.0
    for width, flat in zip(widths, dead):
        run = run + width if flat else 0.0
        widest = max(widest, run)
    return float(widest)


def sweep_deltas():
    """fb - ref of the 200 MHz trials in ps, in the order they run.

    Two warm-up trials at equal arrival, then the dead zone's sweep (1 ps steps within 10 ps of equal
    arrival, 2 ps steps out to 30 ps) and the window's edges (10 ps steps over the limits of 120 to 180 ps).
    Each step is taken on both sides in turn, from equal arrival outwards.
    """
    steps = list(range(1, 11)) + list(range(12, 31, 2)) + list(range(120, 181, 10))
    return [0] * WARM_UP + [0] + [delta for step in steps for delta in (-step, step)]


def _pwl(name, points, vdd_name):
    words = [f"{t * 1e9:.4f}n {{{vdd_name}}}" if level else f"{t * 1e9:.4f}n 0" for t, level in points]
    lines = [f"{name} pwl("]
    for start in range(0, len(words), 6):
        lines.append("+ " + " ".join(words[start:start + 6]))
    lines.append("+ )")
    return lines


def deck_sources(vdd_name="vdd"):
    """PWL sources of ref and fb for the pfd bench, and the stop time.

    After the sweep come four 50 MHz cycles: two at equal arrival and two with fb stopped.
    """
    half = EDGE / 2
    ref, fb = [(0.0, 0)], [(0.0, 0)]

    def pulse(points, rise, fall):
        points += [(rise - half, 0), (rise + half, 1), (fall - half, 1), (fall + half, 0)]

    deltas = sweep_deltas()
    edge = SWEEP_PERIOD
    for delta in deltas:
        pulse(ref, edge, edge + SWEEP_PERIOD / 2)
        pulse(fb, edge + delta * 1e-12, edge + SWEEP_PERIOD / 2)
        edge += SWEEP_PERIOD
    slow = [edge + k * SLOW_PERIOD for k in range(4)]
    for index, start in enumerate(slow):
        pulse(ref, start, start + SLOW_PERIOD / 2)
        if index < 2:
            pulse(fb, start, start + SLOW_PERIOD / 2)
    lines = _pwl("vref ref_src vss", ref, vdd_name) + _pwl("vfb fb_src vss", fb, vdd_name)
    return lines, slow[-1] + SLOW_PERIOD


def power(waveforms, records, vdd):
    """Mean supply power over the 50 MHz trial cycles (period 15 ns or longer)."""
    chosen = [record for record in trials(records) if record.period >= 15e-9]
    if not chosen:
        raise MeasureError("no 50 MHz cycle to take the power from")
    time, current = waveforms["time"], waveforms["i(vpfd)"]
    energy, span = 0.0, 0.0
    for record in chosen:
        inside = (time >= record.ref) & (time <= record.ref + record.period)
        if inside.sum() < 2:
            raise MeasureError("too few points in a power cycle")
        energy += -np.trapezoid(current[inside], time[inside]) * vdd
        span += time[inside][-1] - time[inside][0]
    return energy / span


if __name__ == "__main__":
    sources, stop = deck_sources()
    print("\n".join(sources))
    print(f"* stop {stop * 1e9:.1f}n, {len(sweep_deltas())} sweep trials")
