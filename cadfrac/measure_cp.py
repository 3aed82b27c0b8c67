"""Charge-pump, preset and bias figures from the cp bench's waveforms."""

import numpy as np

# Pulse schedule of one pump run (benches/cp.sp): 20 ns cycles, 4 ns pulses starting 5 ns into a cycle
PERIOD = 20e-9
WIDTH = 4e-9
DELAY = 5e-9
BOTH, UP, DOWN = 1, 3, 5
IDLE = (0, 2, 4)

# Overlap of up and dn in lock, the PFD's reset delay
RESET_DELAY = 250e-12


class MeasureError(ValueError):
    pass


def _arrays(time, value):
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal arrays of two or more points")
    if not np.all(np.isfinite(value)) or np.any(np.diff(time) < 0):
        raise MeasureError("waveform is not finite or time goes backwards")
    return time, value


def integral(time, value, start, stop):
    """Integral of value over [start, stop], with the ends interpolated."""
    time, value = _arrays(time, value)
    slack = 1e-6 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack or stop <= start:
        raise MeasureError(f"window {start:.3g} to {stop:.3g} s lies outside the waveform")
    start, stop = max(start, time[0]), min(stop, time[-1])
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2)


def mean(time, value, start, stop):
    return integral(time, value, start, stop) / (stop - start)


def pump_point(time, current):
    """Iup, Idn, their static difference and the edge charge from one pump run.

    current is the current into the source that holds vctrl, positive when the pump sources. Charges are taken
    against the mean of the idle cycles, so a slow drift of the holding current does not count.
    """
    cycle = lambda k: integral(time, current, k * PERIOD, (k + 1) * PERIOD)
    baseline = np.mean([cycle(k) for k in IDLE])
    up = cycle(UP) - baseline
    down = -(cycle(DOWN) - baseline)
    if up <= 0 or down <= 0:
        raise MeasureError(f"pump charges have the wrong sign (up {up:.3g} C, dn {down:.3g} C)")
    iup, idn = up / WIDTH, down / WIDTH
    both = cycle(BOTH) - baseline
    start = BOTH * PERIOD + DELAY
    flat = mean(time, current, start + 0.25 * WIDTH, start + 0.75 * WIDTH) - baseline / PERIOD
    icp = (iup + idn) / 2
    edge = both - flat * WIDTH
    return {
        "iup": iup,
        "idn": idn,
        "icp": icp,
        "mismatch_pct": 100 * abs(flat) / icp,
        "offset_s": abs(edge + flat * RESET_DELAY) / icp,
    }


def worst(values):
    values = list(values)
    if not values:
        raise MeasureError("nothing to compare")
    return max(values)


def settle_time(time, values, target, tolerance, start, stop):
    """Time from start until every waveform in values stays within tolerance of target, up to stop."""
    inside = None
    for value in values:
        t, v = _arrays(time, value)
        window = (t >= start) & (t <= stop)
        if not np.any(window):
            raise MeasureError("settling window holds no samples")
        far = window & (np.abs(v - target) > tolerance)
        if far[np.flatnonzero(window)[-1]]:
            raise MeasureError(f"waveform is still {abs(v[window][-1] - target):.3g} from target at the window's end")
        last = t[np.flatnonzero(far)[-1]] if np.any(far) else start
        inside = last if inside is None else max(inside, last)
    if inside is None:
        raise MeasureError("no waveform given")
    return inside - start


def start_up_time(time, value, share=0.01, final_span=100e-9):
    """Time from the record's start until value stays within share of its final value (the mean over final_span)."""
    time, value = _arrays(time, value)
    final = mean(time, value, time[-1] - final_span, time[-1])
    if abs(final) < 1e-3:
        raise MeasureError("final value is zero, so the circuit never started")
    far = np.abs(value - final) > share * abs(final)
    if not np.any(far):
        raise MeasureError("waveform starts settled, so the ramp is missing")
    index = np.flatnonzero(far)[-1]
    if index + 1 >= time.size or time[-1] - time[index] < final_span:
        raise MeasureError("waveform does not settle before the final span")
    return float(time[index + 1] - time[0])
