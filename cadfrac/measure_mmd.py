"""Division checks for the mmd bench, and the stimulus plan its deck was written from."""

import numpy as np

from cadfrac.edges import WaveformError, crossings, logic_levels

WORD_BITS = ("p0", "p1", "p2", "p3", "ext")


def ratio_of(p0, p1, p2, p3, ext):
    if ext:
        return 8 + 4 * p2 + 2 * p1 + p0
    return 16 + 8 * p3 + 4 * p2 + 2 * p1 + p0


def word_of(ratio):
    """(p0, p1, p2, p3, ext) for a ratio of 12 to 31; 12 to 15 use ext."""
    if 12 <= ratio <= 15:
        low = ratio - 8
        return (low & 1, low >> 1 & 1, low >> 2 & 1, 0, 1)
    if 16 <= ratio <= 31:
        low = ratio - 16
        return (low & 1, low >> 1 & 1, low >> 2 & 1, low >> 3 & 1, 0)
    raise ValueError(f"the divider has no ratio {ratio}")


def check_divisions(clock_edges, fb_edges, words, change_times, guard):
    """Compare every division between fb rising edges with the word on the pins at its first edge.

    clock_edges and fb_edges are rising-edge times, and words holds the bits p0, p1, p2, p3, ext sampled
    at each fb edge. A word change closer than guard to an fb edge leaves the registered word undefined,
    so it raises.
    Returns a list of (start time, counted ratio, expected ratio, clock frequency).
    """
    clock_edges = np.asarray(clock_edges, float)
    fb_edges = np.asarray(fb_edges, float)
    words = np.asarray(words, int)
    if fb_edges.size < 2:
        raise WaveformError("fewer than two fb edges, so no division can be checked")
    if clock_edges.size < 2:
        raise WaveformError("no clock edges")
    if words.shape != (fb_edges.size, len(WORD_BITS)):
        raise WaveformError("the word must be sampled at every fb edge")
    change_times = np.asarray(change_times, float)
    if change_times.size:
        nearest = np.min(np.abs(change_times[:, None] - fb_edges[None, :]), axis=1)
        close = change_times[nearest < guard]
        if close.size:
            raise WaveformError(f"word changes within {guard * 1e12:.0f} ps of an fb edge at {close[0] * 1e9:.3f} ns")
    divisions = []
    for index in range(fb_edges.size - 1):
        start, stop = fb_edges[index], fb_edges[index + 1]
        inside = clock_edges[(clock_edges >= start) & (clock_edges < stop)]
        counted = inside.size
        period = np.median(np.diff(inside)) if inside.size > 1 else np.nan
        divisions.append((start, counted, ratio_of(*words[index]), 1 / period))
    return divisions


def summarize(divisions):
    """Error count, number checked and the fastest clock among the divisions checked."""
    if not divisions:
        raise WaveformError("no division was checked")
    errors = sum(1 for _, counted, expected, _ in divisions if counted != expected)
    fastest = max(frequency for _, _, _, frequency in divisions if np.isfinite(frequency))
    return errors, len(divisions), fastest


def check_run(waves, vdd, guard=250e-12):
    """Divisions of a written bench run: vectors clk, fb, div_en and the five word pins.

    The word register is clocked through four gates after the fb flop, so it samples up to 200 ps after
    the fb edge at the pins (tt). The default guard covers that window on either side.
    """
    for name in ("clk", "fb", "div_en") + WORD_BITS:
        if name not in waves:
            raise WaveformError(f"no vector {name} in the waveform file")
    time = waves["time"]
    level, hysteresis = vdd / 2, vdd / 10
    clock_edges = crossings(time, waves["clk"], level, "rise", hysteresis)
    fb_edges = crossings(time, waves["fb"], level, "rise", hysteresis)
    enable = crossings(time, waves["div_en"], level, "rise", hysteresis)
    if enable.size != 1:
        raise WaveformError(f"div_en must rise exactly once, it rose {enable.size} times")
    early = fb_edges[fb_edges < enable[0]]
    fb_edges = fb_edges[fb_edges >= enable[0]]
    changes = [crossings(time, waves[name], level, edge, hysteresis) for name in WORD_BITS for edge in ("rise", "fall")]
    words = np.column_stack([logic_levels(time, waves[name], fb_edges, level) for name in WORD_BITS])
    divisions = check_divisions(clock_edges, fb_edges, words, np.concatenate(changes), guard)
    delays = [edge - clock_edges[clock_edges < edge].max() for edge in fb_edges if np.any(clock_edges < edge)]
    return divisions, early.size, float(np.median(delays))


def supply_power(time, current, voltage, start, stop):
    """Mean power drawn between start and stop, from the current into the supply source (negative)."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise WaveformError("no samples in the power window")
    power = -np.asarray(current)[inside] * np.asarray(voltage)[inside]
    return float(np.trapezoid(power, time[inside]) / (time[inside][-1] - time[inside][0]))


def plan(divisions, release_cycle, first_ratio):
    """fb edges, word changes and clock frequency steps, in clock cycles, for the bench deck.

    divisions: (ratio, offset, frequency) for each division after the first. Its word change is placed
    offset cycles after the fb edge that starts the division before it, so 0.5 puts the change half a
    cycle after that edge and the previous ratio less 0.5 puts it half a cycle before the next one.
    The clock frequency steps a quarter cycle before the fb edge of the division it belongs to.
    """
    edges = [release_cycle + first_ratio]
    changes, steps = [], []
    previous = first_ratio
    for ratio, offset, frequency in divisions:
        if not 0 < offset < previous:
            raise ValueError(f"offset {offset} is outside the {previous}-cycle division")
        if ratio != previous:
            changes.append((edges[-1] - previous + offset, ratio))
        if not steps or steps[-1][1] != frequency:
            steps.append((edges[-1] - 0.25, frequency))
        edges.append(edges[-1] + ratio)
        previous = ratio
    return edges, changes, steps


def _times(steps):
    """Cycle-to-time map for a clock whose frequency steps at the given cycles."""
    corners = [(0.0, 0.0, steps[0][1])]
    for cycle, frequency in steps[1:]:
        start, time, old = corners[-1]
        corners.append((cycle, time + (cycle - start) / old, frequency))

    def time_of(cycle):
        start, time, frequency = [corner for corner in corners if corner[0] <= cycle][-1]
        return time + (cycle - start) / frequency

    return time_of, corners


def deck_sources(divisions, release_cycle, first_ratio, lead, edge, vdd_name="vdd"):
    """ngspice source lines for the plan: phase and edge-fraction nodes, div_en and the word bits."""
    edges, changes, steps = plan(divisions, release_cycle, first_ratio)
    steps = [(0.0, steps[0][1])] + steps[1:]
    time_of, corners = _times(steps)
    stop_cycle = edges[-1] + 2
    phase = [(0.0, 0.0)] + [(time_of(cycle), cycle) for cycle, _, _ in corners[1:]] + [(time_of(stop_cycle), stop_cycle)]
    fraction = []
    for cycle, _, frequency in corners:
        fraction.append((time_of(cycle), edge * frequency))
    lines = ["vph phase 0 pwl(" + " ".join(f"{t:.6e} {p:.4f}" for t, p in phase) + ")"]
    points = [(0.0, fraction[0][1])]
    for time, value in fraction[1:]:
        points += [(time, points[-1][1]), (time + 1e-12, value)]
    lines.append("vfr fraction 0 pwl(" + " ".join(f"{t:.6e} {v:.5f}" for t, v in points) + ")")
    release = time_of(release_cycle - 0.6) + lead
    lines.append(f"ven en_src 0 pwl(0 0 {release:.6e} 0 {release + edge:.6e} {{{vdd_name}}})")
    bits = {name: [(0.0, value)] for name, value in zip(WORD_BITS, word_of(first_ratio))}
    for cycle, ratio in changes:
        at = time_of(cycle) + lead
        for name, value in zip(WORD_BITS, word_of(ratio)):
            if value != bits[name][-1][1]:
                bits[name] += [(at, bits[name][-1][1]), (at + edge, value)]
    for name, points in bits.items():
        text = " ".join(f"{t:.6e} {{{value}*{vdd_name}}}" for t, value in points)
        lines.append(f"v{name} {name}_src 0 pwl({text})")
    return lines, time_of(stop_cycle), edges, time_of


def bench_divisions():
    """The mmd bench's run: every pair 12/13 to 15/16 at eight change positions, 31 and 16, at 1.25 GHz
    and again at 1.1 GHz, then 16 at 800 MHz for power."""
    divisions, previous = [], 12

    def add(ratio, offset, frequency):
        nonlocal previous
        divisions.append((ratio, offset, frequency))
        previous = ratio

    for frequency, repeats in ((1.25e9, 2), (1.1e9, 1)):
        for low in (12, 13, 14, 15):
            for position in range(8):
                for _ in range(repeats):
                    offsets = (0.5, 1.5, 3.5, 5.5, 7.5, previous - 3.5, previous - 1.5, previous - 0.5)
                    add(low + 1 if previous == low else low, offsets[position], frequency)
        if frequency == 1.25e9:
            for ratio, share in ((31, 0.5), (16, 0.25), (31, 0.75), (16, 0.5), (31, 0.9)):
                add(ratio, round(share * previous) + 0.5, frequency)
    for _ in range(5):
        add(16, 0.5, 0.8e9)
    return divisions


if __name__ == "__main__":
    # fb rises about 0.55 ns after the source's clock edge (through divbuf) and the word buffers add
    # 0.1 ns, so a lead of 0.46 ns puts each change at the pins half a cycle from the fb edges.
    lines, stop, edges, _ = deck_sources(bench_divisions(), release_cycle=9, first_ratio=12, lead=0.46e-9, edge=100e-12)
    print("\n".join(lines))
    print(f"* stop {stop:.6e}, {len(edges)} fb edges")
