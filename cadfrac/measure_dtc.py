"""Delay, linearity and span-trim figures of the DTC from its testbench waveforms."""

import numpy as np

from cadfrac.edges import WaveformError, edges

CODES = 256
GAIN_LOW, GAIN_HIGH = 200, 255


def cycle_delays(waveforms, level):
    """Delay from each rising in edge to the next rising out edge, with the code and span word applied.

    waveforms holds time, ref_clk, dtc_out, code and span (read_wrdata's result). An in edge with no out edge
    before the next in edge raises, as does an out edge that comes before every in edge ends.
    """
    for name in ("ref_clk", "dtc_out", "code", "span"):
        if name not in waveforms:
            raise WaveformError(f"no vector {name} in the waveform file")
    starts = edges(waveforms, "ref_clk", level)
    stops = edges(waveforms, "dtc_out", level)
    if starts.size < 2:
        raise WaveformError("fewer than two rising edges at the DTC's input")
    delays = np.empty(starts.size)
    for index, start in enumerate(starts):
        limit = starts[index + 1] if index + 1 < starts.size else np.inf
        after = stops[(stops > start) & (stops < limit)]
        if after.size == 0:
            raise WaveformError(f"no output edge after the input edge at {start * 1e9:.3f} ns")
        delays[index] = after[0] - start
    time = waveforms["time"]
    code = np.rint(np.interp(starts, time, waveforms["code"])).astype(int)
    span = np.rint(np.interp(starts, time, waveforms["span"])).astype(int)
    return starts, delays, code, span


def sweep_delays(code, span, delays, trim):
    """The 256 delays of one sweep, indexed by code, from its last pass through every code at trim."""
    code, span, delays = np.asarray(code), np.asarray(span), np.asarray(delays, float)
    if np.any(span != trim):
        raise WaveformError(f"the sweep ran at span trim {sorted(set(span.tolist()))}, not {trim}")
    table = np.full(CODES, np.nan)
    for value, delay in zip(code, delays):
        if not 0 <= value < CODES:
            raise WaveformError(f"code {value} out of range")
        table[value] = delay
    missing = np.flatnonzero(np.isnan(table))
    if missing.size:
        raise WaveformError(f"{missing.size} codes never measured, the first {missing[0]}")
    return table


def trim_spans(code, span, delays):
    """255-code span of each trim from the scan, using the last code 0 and code 255 of each trim."""
    spans = {}
    code, span, delays = np.asarray(code), np.asarray(span), np.asarray(delays, float)
    for trim in range(8):
        zero = delays[(span == trim) & (code == 0)]
        full = delays[(span == trim) & (code == CODES - 1)]
        if zero.size == 0 or full.size == 0:
            raise WaveformError(f"span trim {trim} lacks code 0 or code 255")
        spans[trim] = full[-1] - zero[-1]
    return spans


def linearity(table):
    """Span, LSB, INL against the end-point line and DNL (in LSB) of 256 delays indexed by code."""
    table = np.asarray(table, float)
    if table.shape != (CODES,) or not np.all(np.isfinite(table)):
        raise WaveformError(f"expected {CODES} finite delays")
    span = table[-1] - table[0]
    if span <= 0:
        raise WaveformError("delay does not grow from code 0 to code 255")
    lsb = span / (CODES - 1)
    line = table[0] + lsb * np.arange(CODES)
    inl = np.max(np.abs(table - line))
    dnl = np.max(np.abs(np.diff(table) / lsb - 1))
    return {"span": span, "lsb": lsb, "inl": inl, "dnl": dnl}


def gain(span, period):
    """Codes a period, G = period / LSB."""
    if span <= 0:
        raise WaveformError("a span trim gives no delay span")
    return period * (CODES - 1) / span


def pick_trim(spans, period):
    """The first trim, widest span first, whose gain lies in 200 to 255, or None."""
    for trim in sorted(spans):
        if GAIN_LOW <= gain(spans[trim], period) <= GAIN_HIGH:
            return trim
    return None


def mean_power(time, current, supply, start, stop):
    """Mean of current x supply over start to stop, by the trapezoid rule."""
    time = np.asarray(time, float)
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2 or stop <= start:
        raise WaveformError("no samples in the power window")
    power = np.asarray(current, float)[keep] * np.asarray(supply, float)[keep]
    return np.trapezoid(power, time[keep]) / (time[keep][-1] - time[keep][0])
