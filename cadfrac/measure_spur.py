"""Reference spur from the control voltage's ripple, and the lock point of the detector and pump."""

import math

import numpy as np

FREF = 50e6
HARMONICS = 5


class SpurError(ValueError):
    pass


def _finite(name, values):
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise SpurError(f"{name} holds no values or a value that is not finite")
    return values


# ripple and sideband

def sideband_dbc(kvco, amplitude, harmonic, fref=FREF):
    """Narrow-band FM sideband of a ripple of amplitude (V) at harmonic x fref, for a gain kvco (Hz/V)."""
    if not harmonic >= 1:
        raise SpurError(f"harmonic {harmonic} must be 1 or more")
    if not (math.isfinite(kvco) and kvco != 0):
        raise SpurError(f"Kvco {kvco} must be a finite, nonzero gain")
    if not (math.isfinite(amplitude) and amplitude >= 0):
        raise SpurError(f"ripple amplitude {amplitude} must be finite and not negative")
    if amplitude == 0:
        return -math.inf
    return 20 * math.log10(abs(kvco) * amplitude / (2 * harmonic * fref))


def ripple(time, value, start, periods, fref=FREF, harmonics=HARMONICS):
    """Amplitudes (V) of a waveform at 1 to harmonics times fref over periods whole periods from start.

    The drift is taken as the mean change from one period to the next and removed as a line first, so a
    loop that is a little off its lock point does not leak into the harmonics. Returns (amplitudes,
    drift a period in V).
    """
    time, value = _finite("time", time), _finite("value", value)
    if time.shape != value.shape:
        raise SpurError("time and value differ in length")
    if np.any(np.diff(time) < 0):
        raise SpurError("time goes backwards")
    if periods < 2:
        raise SpurError("the ripple needs two or more periods")
    period = 1 / fref
    stop = start + periods * period
    if start < time[0] or stop > time[-1]:
        raise SpurError(f"the waveform does not span {start * 1e9:.1f} to {stop * 1e9:.1f} ns")

    grid = start + np.arange(periods * 400 + 1) * period / 400
    sampled = np.interp(grid, time, value)
    drift = float(np.mean(sampled[400:] - sampled[:-400]))
    flat = sampled - drift * (grid - start) / period

    # trapezoid weights on the uniform grid
    weights = np.full(grid.size, period / 400)
    weights[[0, -1]] /= 2
    total = periods * period
    amplitudes = []
    for k in range(1, harmonics + 1):
        phasor = np.sum(weights * flat * np.exp(-2j * np.pi * k * fref * (grid - start)))
        amplitudes.append(float(2 * abs(phasor) / total))
    return amplitudes, drift


def worst_sideband(kvco, amplitudes, fref=FREF):
    """(dBc, harmonic) of the largest sideband of a list of amplitudes at 1, 2, ... times fref."""
    if not amplitudes:
        raise SpurError("no ripple amplitudes")
    levels = [sideband_dbc(kvco, amplitude, k, fref) for k, amplitude in enumerate(amplitudes, start=1)]
    harmonic = int(np.argmax(levels)) + 1
    return levels[harmonic - 1], harmonic


# lock point

def cycle_charges(time, vctrl, vc1, samples, c1, c2):
    """Charge on the filter at each sample time, C1 v(vc1) + C2 v(vctrl), and its change from one to the next.

    Between pump pulses R1 only moves charge from C2 to C1, so the change from one quiet sample to the next
    is the net charge that the pump gave in that cycle, whatever the ripple's phase.
    """
    time = _finite("time", time)
    samples = _finite("sample times", samples)
    if samples.size < 2 or samples[0] < time[0] or samples[-1] > time[-1]:
        raise SpurError("the sample times need two or more points inside the run")
    if not (c1 > 0 and c2 > 0):
        raise SpurError("C1 and C2 must be positive")
    charge = c1 * np.interp(samples, time, _finite("vc1", vc1)) + c2 * np.interp(samples, time, _finite("vctrl", vctrl))
    return np.diff(charge)


def lock_offset(offsets, charges):
    """Arrival difference at which the net charge a cycle is zero, by a straight line through the points.

    Returns (offset in s, slope in C/s). The slope is the pump's current, negative here because an fb that
    arrives late drives the sink, so a line that rises, or has fewer than two distinct offsets, fails.
    """
    offsets, charges = _finite("offsets", offsets), _finite("charges", charges)
    if offsets.shape != charges.shape:
        raise SpurError("offsets and charges differ in length")
    if np.unique(np.round(offsets * 1e15)).size < 2:
        raise SpurError("the lock search needs two or more distinct offsets")
    slope, intercept = np.polyfit(offsets, charges, 1)
    if not slope < 0:
        raise SpurError(f"the net charge does not fall as fb comes later (slope {slope * 1e6:.2f} uA)")
    return float(-intercept / slope), float(slope)


def pair_offsets(ref, fb, period):
    """t(fb) - t(ref) for each ref edge that has an fb edge within half a period; nan where none."""
    ref, fb = np.asarray(ref, float), np.asarray(fb, float)
    found = np.full(ref.size, np.nan)
    for index, at in enumerate(ref):
        near = fb[np.abs(fb - at) < period / 2]
        if near.size == 1:
            found[index] = near[0] - at
        elif near.size > 1:
            raise SpurError(f"two fb edges within half a period of the ref edge at {at * 1e9:.2f} ns")
    return found


# ring

def kvco(volts, frequencies):
    """Gain (Hz/V) of the secant between two control voltages."""
    volts, frequencies = _finite("volts", volts), _finite("frequencies", frequencies)
    if volts.size != 2 or frequencies.size != 2:
        raise SpurError("Kvco needs exactly two levels")
    if volts[1] == volts[0]:
        raise SpurError("the two control levels are equal")
    if np.any(frequencies <= 0):
        raise SpurError("a frequency is not positive")
    return float((frequencies[1] - frequencies[0]) / (volts[1] - volts[0]))


def step_capacitance(time, current, start, stop, step):
    """Capacitance (F) that takes the charge of current between start and stop for a step of step volts."""
    time, current = _finite("time", time), _finite("current", current)
    if not (time[0] <= start < stop <= time[-1]):
        raise SpurError("the charge window lies outside the run")
    if step == 0:
        raise SpurError("the control step is zero")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    charge = float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)))
    capacitance = charge / step
    if not capacitance > 0:
        raise SpurError(f"the ring takes {charge * 1e15:.2f} fC for a {step * 1e3:.1f} mV step")
    return capacitance
