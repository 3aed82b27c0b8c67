"""PFD figures from the pfd testbench's waveforms."""

from dataclasses import dataclass

import numpy as np

from cadfrac.edges import WaveformError, edges, logic_levels

SIGNALS = ("ref_src", "fb_src", "en", "up", "dn", "early", "inwin", "vdd_pfd", "i(vpfd)")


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
    up_peak: float
    dn_peak: float


def cycles(waveforms):
    """One record for each reference edge.

    delta is fb - ref in seconds, or None when no fb edge comes within 2 ns of the reference edge. early and
    inwin are read as the logic reads them, 10 ns after the edge, or 0.5 ns before the next edge when that
    comes sooner. The peaks of up and dn are taken from 0.5 ns before the edge to that sampling time.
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
        found.append(Cycle(edge, period, delta, enabled, early, inwin,
                           float(waveforms["up"][window].max()), float(waveforms["dn"][window].max())))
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


def dead_zone(deltas, up_peak, dn_peak, vdd, resolution=1e-12):
    """Largest |fb - ref| at which up or dn fails to reach 90 % of vdd at the pump, 0 if none does.

    A sweep with no trial within resolution of equal arrival can't show that there is no dead zone.
    """
    deltas = np.abs(np.asarray(deltas, float))
    up_peak, dn_peak = np.asarray(up_peak, float), np.asarray(dn_peak, float)
    if not deltas.size == up_peak.size == dn_peak.size:
        raise MeasureError("need a peak of up and of dn for every arrival difference")
    if deltas.size == 0 or deltas.min() > resolution:
        raise MeasureError("no trial at equal arrival")
    short = (up_peak < 0.9 * vdd) | (dn_peak < 0.9 * vdd)
    return float(deltas[short].max()) if short.any() else 0.0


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
