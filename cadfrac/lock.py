"""Lock of the whole transistor loop, judged from its waveforms.

    python3 -m cadfrac.lock loop.txt --vdd 1.8 --nint 12 --frac 24248 --settled-after-us 2.2
"""

import argparse
import sys

import numpy as np

from cadfrac import phase
from cadfrac.edges import WaveformError, edges, logic_levels, read_wrdata

COLUMNS = ("ref_dtc", "fb", "mmd_clk", "clk_logic", "p0", "p1", "p2", "p3", "ext", "vctrl")
CYCLES = 40
LIMIT_PS = 150.0
SETTLED_PS = 5.0
END_PERIODS = 1.5
ACCUMULATOR_BITS = 16


class LockError(WaveformError):
    pass


def word_ratio(p0, p1, p2, p3, ext):
    """Division ratio of an MMD word (bits as 0 or 1, scalars or arrays)."""
    p0, p1, p2, p3, ext = (np.asarray(bit, int) for bit in (p0, p1, p2, p3, ext))
    return np.where(ext == 1, 8 + 4 * p2 + 2 * p1 + p0, 16 + 8 * p3 + 4 * p2 + 2 * p1 + p0)


def divisions(fb, clock):
    """Clock rising edges in each interval (fb[k], fb[k + 1]]."""
    counted = np.searchsorted(np.asarray(clock, float), np.asarray(fb, float), side="right")
    return np.diff(counted)


def expected_ratios(time, pins, at, threshold):
    """Ratio of the word on the MMD's pins at each time in at (its fb rising edges)."""
    bits = [logic_levels(time, pins[name], at, threshold) for name in ("p0", "p1", "p2", "p3", "ext")]
    return word_ratio(*bits)


def accumulator_mismatches(ratios, nint, frac):
    """For every starting residue, the ratios that a first-order accumulator would not have made."""
    size = 1 << ACCUMULATOR_BITS
    residue = np.arange(size, dtype=np.int64)
    mismatches = np.zeros(size, dtype=np.int64)
    for ratio in np.asarray(ratios, int):
        total = residue + frac
        mismatches += (nint + (total >> ACCUMULATOR_BITS)) != ratio
        residue = total & (size - 1)
    return mismatches


def _matched(ref, fb, period):
    try:
        return phase.matched(ref, fb, period)
    except phase.PhaseError as error:
        raise LockError(error) from None


def half_difference(errors):
    """Mean of the window's second half less the mean of its first half; an odd middle edge is in neither."""
    errors = np.asarray(errors, float)
    half = errors.size // 2
    if half < 1 or not np.all(np.isfinite(errors)):
        raise LockError("a window needs two finite phase errors or more")
    return float(errors[-half:].mean() - errors[:half].mean())


def judge(ref, fb, clock, ratios, nint, frac, end, settled_after, cycles=CYCLES, limit_ps=LIMIT_PS):
    """Lock figures over the last cycles reference cycles of a run that ends at end.

    ratios holds the registered word's ratio at each fb edge, and clock the divider's input edges; with clock None
    (a phase-domain divider, which divides by its latched word by construction) only the words are checked against
    the accumulator. The cycles + 1 reference edges that bound the window
    are judged, and a ref edge in the last half period is left out because its fb edge may fall after the run.
    The window must start at or after settled_after (the step plus its settling margin) and end at the run's end.
    A window whose two halves differ in mean by more than SETTLED_PS is still settling and is not locked.
    """
    ref, fb = np.asarray(ref, float), np.asarray(fb, float)
    ratios = np.asarray(ratios, int)
    if ratios.shape != fb.shape:
        raise LockError("one ratio is needed for every fb edge")
    if ref.size < 2 or fb.size < 2:
        raise LockError("fewer than two ref_dtc or fb edges")

    # judged window
    period = np.median(np.diff(ref))
    counted = ref[ref + period / 2 <= end]
    if counted.size < cycles + 1:
        raise LockError(f"only {max(counted.size - 1, 0)} reference cycles to judge, {cycles} are needed")
    window = counted[-(cycles + 1):]
    steps = np.diff(window)
    if np.any((steps < period / 2) | (steps > 1.5 * period)):
        raise LockError("ref_dtc edges are missing or doubled in the judged window")

    # A window that stops short of the run's end, or starts inside the settling margin, says nothing about lock.
    for name, last in (("ref_dtc", window[-1]), ("fb", fb[-1])):
        if end - last > END_PERIODS * period:
            raise LockError(f"the last {name} edge is {(end - last) * 1e9:.1f} ns before the end of the run")
    if window[0] < settled_after:
        raise LockError(f"the judged window starts at {window[0] * 1e6:.3f} us, before the step has settled "
                        f"({settled_after * 1e6:.3f} us)")

    # phase error at every bounding edge
    offsets, index = _matched(window, fb, period)
    errors = offsets * 1e12

    # divisions against the registered words
    words = ratios[index[:-1]]
    wrong = np.diff(index) != 1
    if clock is not None:
        wrong |= divisions(fb[index], np.asarray(clock, float)) != words
    division_errors = int(np.sum(wrong))
    sequence_errors = int(accumulator_mismatches(words, nint, frac).min())

    worst = errors[np.argmax(np.abs(errors))]
    settling = half_difference(errors)
    locked = (division_errors == 0 and sequence_errors == 0 and bool(np.all(np.abs(errors) <= limit_ps))
              and abs(settling) <= SETTLED_PS)
    return {
        "locked": int(locked),
        "phase_error_pp_ps": float(errors.max() - errors.min()),
        "phase_error_mean_ps": float(errors.mean()),
        "phase_error_worst_ps": float(worst),
        "half_difference_ps": settling,
        "division_errors": division_errors,
        "sequence_errors": sequence_errors,
        "cycles": cycles,
    }


def read_loop(path):
    """Waveforms of a loop run, with every column that the lock measurement reads."""
    try:
        waves = read_wrdata(path)
    except WaveformError as error:
        raise LockError(error) from None
    missing = [name for name in COLUMNS if name not in waves]
    if missing:
        raise LockError(f"{path}: no column {', '.join(missing)}")
    return waves


def measure(path, vdd, nint, frac, settled_after):
    """Lock figures of a loop run's wrdata file, judged after settled_after (s)."""
    if not 12 <= nint <= 16 or not 0 <= frac < 1 << ACCUMULATOR_BITS or (nint == 16 and frac):
        raise LockError(f"channel {nint} + {frac}/65536 is outside the loop's range")
    if not vdd > 0:
        raise LockError(f"vdd must be positive, not {vdd}")

    waves = read_loop(path)
    level = vdd / 2
    ref = edges(waves, "ref_dtc", level)
    fb = edges(waves, "fb", level)
    clock = edges(waves, "mmd_clk", level)
    ratios = expected_ratios(waves["time"], waves, fb, level)
    return judge(ref, fb, clock, ratios, nint, frac, waves["time"][-1], settled_after)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m cadfrac.lock")
    parser.add_argument("waveforms", help="loop.txt written by the loop bench")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--nint", type=int, required=True)
    parser.add_argument("--frac", type=int, required=True)
    parser.add_argument("--settled-after-us", type=float, required=True, help="step time plus settling margin")
    options = parser.parse_args(arguments)
    try:
        figures = measure(options.waveforms, options.vdd, options.nint, options.frac, options.settled_after_us * 1e-6)
    except LockError as error:
        print(f"lock: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
