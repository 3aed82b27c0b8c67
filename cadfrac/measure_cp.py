"""Charge-pump figures from the cp bench's operating points and pulse runs."""

import math
from pathlib import Path

import numpy as np

# Lock-like pulses of the cp bench: up and dn together, 250 ps, every 20 ns from 5 ns
PERIOD = 20e-9
FIRST_PULSE = 5e-9
PULSES = 2

POINT_COLUMNS = ("kind", "trim", "level", "ivctrl", "ivc1", "isupply", "ibias")
POINT_KINDS = ("up", "dn", "both", "idle", "off")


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


def pulse_charge(time, current, cycle=PULSES - 1):
    """Signed net charge of one lock-like pulse, against the current before the first pulse.

    current is the current into the sources that hold the filter, positive when the pump sources, so a
    positive charge means that up outweighs dn. The cycle runs from 5 ns before its pulse to 5 ns
    before the next one, so it takes in the whole recovery after the pulse.
    """
    baseline = mean(time, current, 0.1 * FIRST_PULSE, 0.9 * FIRST_PULSE)
    start = cycle * PERIOD
    return integral(time, current, start, start + PERIOD) - baseline * PERIOD


def read_points(path):
    """Operating points written by the cp bench, keyed by (kind, trim, level)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(lines[0]) != POINT_COLUMNS:
        raise MeasureError(f"{path}: the first line must name the columns {' '.join(POINT_COLUMNS)}")
    points = {}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(POINT_COLUMNS) or words[0] not in POINT_KINDS:
            raise MeasureError(f"{path}, line {number}: cannot read {' '.join(words)!r}")
        try:
            trim, level = float(words[1]), float(words[2])
            values = [float(word) for word in words[3:]]
        except ValueError:
            raise MeasureError(f"{path}, line {number}: cannot read {' '.join(words)!r}") from None
        if abs(trim - round(trim)) > 1e-3 or abs(level - round(level)) > 1e-3:
            raise MeasureError(f"{path}, line {number}: trim and level must be whole numbers")
        key = (words[0], int(round(trim)), int(round(level)))
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}, line {number}: a value is not finite")
        if key in points:
            raise MeasureError(f"{path}, line {number}: {key} is given twice")
        points[key] = dict(zip(POINT_COLUMNS[3:], values))
    return points


def _filter_current(point):
    return point["ivctrl"] + point["ivc1"]


def _point(points, kind, trim, level):
    try:
        return points[kind, trim, level]
    except KeyError:
        raise MeasureError(f"no operating point {kind} at trim {trim} and {level} % of VDD") from None


def pump_currents(points, trim, level):
    """Iup and Idn, both positive, from the points with up alone and dn alone held.

    A point's current into the filter is the sum of the currents into the sources holding vctrl and vc1.
    """
    iup = _filter_current(_point(points, "up", trim, level))
    idn = -_filter_current(_point(points, "dn", trim, level))
    if iup <= 0 or idn <= 0:
        raise MeasureError(f"pump currents have the wrong sign at trim {trim}, {level} % (up {iup:.3g} A, dn {idn:.3g} A)")
    return iup, idn


def icp(points, trim, level):
    iup, idn = pump_currents(points, trim, level)
    return (iup + idn) / 2


def mismatch_pct(points, trim, level):
    """Iup - Idn with both held, as a share of Icp."""
    return 100 * abs(_filter_current(_point(points, "both", trim, level))) / icp(points, trim, level)


def worst(values):
    values = list(values)
    if not values:
        raise MeasureError("nothing to compare")
    return max(values)


def largest_magnitude(values):
    return worst(abs(value) for value in values)
