"""Edge times from ngspice waveform files."""

import re
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read_wrdata(path):
    """Read a file written by wrdata with wr_singlescale and wr_vecnames set."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) < 2 or names[0] != "time":
        raise WaveformError(f"{path}: the first line names no vectors (set wr_singlescale and wr_vecnames)")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise WaveformError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(names):
        raise WaveformError(f"{path}: expected {len(names)} columns in at least two rows")
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: a value is not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise WaveformError(f"{path}: time goes backwards")
    return {_plain(name): table[:, column] for column, name in enumerate(names)}


def _plain(name):
    """v(xdut.out) and xdut.out are both found as xdut.out."""
    match = re.fullmatch(r"v\((.*)\)", name.lower())
    return match[1] if match else name.lower()


def crossings(time, value, level, edge="rise", hysteresis=0.1):
    """Times at which value crosses level, by linear interpolation.

    A crossing counts only after the signal has been beyond level -+ hysteresis on the other side, so ringing
    around the threshold gives one edge. edge is "rise" or "fall".
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise WaveformError("time and value must be equal arrays of two or more points")
    if edge not in ("rise", "fall"):
        raise WaveformError(f"edge must be rise or fall, not {edge!r}")
    if edge == "fall":
        value, level = -value, -level
    low = level - hysteresis
    found, armed = [], False
    for index in range(1, value.size):
        if value[index - 1] < low:
            armed = True
        if armed and value[index - 1] < level <= value[index]:
            share = (level - value[index - 1]) / (value[index] - value[index - 1])
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
            armed = False
    return np.array(found)


def edges(waveforms, name, level, edge="rise", hysteresis=0.1):
    """Crossings of one named vector of read_wrdata's result."""
    key = _plain(name)
    if key not in waveforms:
        raise WaveformError(f"no vector {name} in the waveform file")
    return crossings(waveforms["time"], waveforms[key], level, edge, hysteresis)


def logic_levels(time, value, at, threshold):
    """The logic level (0 or 1) of a signal at each of the times at, by linear interpolation."""
    sampled = np.interp(np.asarray(at, float), np.asarray(time, float), np.asarray(value, float))
    return (sampled > threshold).astype(int)
