"""Division checks for the mmd bench, and the stimulus plan its deck was written from."""

from typing import NamedTuple

import numpy as np

from cadfrac.edges import WaveformError, crossings, logic_levels, read_wrdata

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


def candidate_words(edge, aperture, change_times, word_at):
    """Words the register may hold after its clock edge at time edge.

    aperture is (start, end) relative to the edge. With no word change inside it, only the word on the pins
    through the aperture is allowed, so a change after the aperture's end waits for the next edge even when
    it comes before this one. With one or more changes inside, the words just before and just after the
    aperture both are, and any mix of the two is not.
    """
    start, end = edge + aperture[0], edge + aperture[1]
    change_times = np.asarray(change_times, float)
    before = tuple(word_at(start - 1e-12))
    if not np.any((change_times >= start) & (change_times <= end)):
        return [before]
    after = tuple(word_at(end + 1e-12))
    return [before] if before == after else [before, after]


def check_divisions(clock_edges, fb_edges, register_edges, aperture, change_times, word_at):
    """Compare every division between fb rising edges with the words its register edge allows.

    register_edges holds, for each fb edge but the last, the register clock edge that loads the word of the
    division starting there. word_at(t) gives the bits p0, p1, p2, p3, ext on the pins at time t.
    Returns a list of (start time, counted ratio, allowed ratios, clock frequency, change inside aperture).
    """
    clock_edges = np.asarray(clock_edges, float)
    fb_edges = np.asarray(fb_edges, float)
    register_edges = np.asarray(register_edges, float)
    if fb_edges.size < 2:
        raise WaveformError("fewer than two fb edges, so no division can be checked")
    if clock_edges.size < 2:
        raise WaveformError("no clock edges")
    if register_edges.size != fb_edges.size - 1:
        raise WaveformError("every division needs the register edge that loads its word")
    if not aperture[0] < aperture[1]:
        raise WaveformError(f"the aperture {aperture} is empty or reversed")
    divisions = []
    for index in range(fb_edges.size - 1):
        start, stop = fb_edges[index], fb_edges[index + 1]
        inside = clock_edges[(clock_edges >= start) & (clock_edges < stop)]
        period = np.median(np.diff(inside)) if inside.size > 1 else np.nan
        words = candidate_words(register_edges[index], aperture, change_times, word_at)
        divisions.append((start, inside.size, [ratio_of(*word) for word in words], 1 / period, len(words) > 1))
    return divisions


def summarize(divisions):
    """Error count, number checked and the fastest clock among the divisions checked."""
    if not divisions:
        raise WaveformError("no division was checked")
    errors = sum(1 for division in divisions if division[1] not in division[2])
    fastest = max(division[3] for division in divisions if np.isfinite(division[3]))
    return errors, len(divisions), fastest


def register_edges_for(fb_edges, register_clock, period):
    """The register edge from a quarter period before each fb edge to three periods after it, one for each."""
    register_clock = np.asarray(register_clock, float)
    found = []
    for edge in fb_edges:
        near = register_clock[(register_clock > edge - 0.25 * period) & (register_clock < edge + 3 * period)]
        if near.size != 1:
            raise WaveformError(f"{near.size} register clock edges near the fb edge at {edge * 1e9:.3f} ns, not one")
        found.append(near[0])
    return np.array(found)


class Checked(NamedTuple):
    divisions: list
    held: int
    delay: float
    after_fb: float
    fb: list
    toggles: list


def enabled_spans(time, enable, vdd):
    """(rise, fall) of every pulse of div_en; the last may run to the end of the run (fall = inf)."""
    level, hysteresis = vdd / 2, vdd / 10
    rises = crossings(time, enable, level, "rise", hysteresis)
    falls = crossings(time, enable, level, "fall", hysteresis)
    if rises.size == 0:
        raise WaveformError("div_en never rose")
    spans = []
    for rise in rises:
        later = falls[falls > rise]
        spans.append((float(rise), float(later[0]) if later.size else np.inf))
    return spans


def check_run(waves, vdd, aperture):
    """Divisions of a written bench run: vectors clk, fb, div_en, div_toggle, m0 (the register's reference
    edge) and the word pins. div_en may pulse several times, and each pulse is checked as a run of its own.

    Returns the divisions, the number of fb edges while div_en was low, the median delay from a clock edge to
    fb, the median delay from fb to the register edge, the fb edges of each pulse, and (count, toggle state,
    delay) for the fb edge that ends each division.
    """
    for name in ("clk", "fb", "div_en", "div_toggle", "m0") + WORD_BITS:
        if name not in waves:
            raise WaveformError(f"no vector {name} in the waveform file")
    time = waves["time"]
    level, hysteresis = vdd / 2, vdd / 10
    clock_edges = crossings(time, waves["clk"], level, "rise", hysteresis)
    fb_edges = crossings(time, waves["fb"], level, "rise", hysteresis)
    if clock_edges.size < 2:
        raise WaveformError("no clock edges")
    spans = enabled_spans(time, waves["div_en"], vdd)
    period = float(np.median(np.diff(clock_edges)))
    register_clock = crossings(time, waves["m0"], level, "rise", hysteresis)
    changes = np.concatenate([crossings(time, waves[name], level, edge, hysteresis)
                              for name in WORD_BITS for edge in ("rise", "fall")])

    def word_at(moment):
        return [int(logic_levels(time, waves[name], [moment], level)[0]) for name in WORD_BITS]

    divisions, delays, after_fb, toggles, pulses = [], [], [], [], []
    inside = np.zeros(fb_edges.size, bool)
    for rise, fall in spans:
        edges = fb_edges[(fb_edges >= rise) & (fb_edges < fall)]
        inside |= (fb_edges >= rise) & (fb_edges < fall)
        if edges.size < 2:
            raise WaveformError(f"fewer than two fb edges after div_en rose at {rise * 1e9:.3f} ns")
        register = register_edges_for(edges[:-1], register_clock, period)
        found = check_divisions(clock_edges, edges, register, aperture, changes, word_at)
        divisions += found
        after_fb += list(register - edges[:-1])
        last = [clock_edges[clock_edges < edge].max() for edge in edges]
        delays += list(edges - np.array(last))
        states = logic_levels(time, waves["div_toggle"], last, level)
        toggles += [(division[1], int(state), float(edge - clock))
                    for division, state, edge, clock in zip(found, states[1:], edges[1:], last[1:])]
        pulses.append(edges)
    return Checked(divisions, int(np.count_nonzero(~inside)), float(np.median(delays)), float(np.median(after_fb)),
                   pulses, toggles)


def toggle_split(samples):
    """fb's delay with the toggle flop low and high, and high less low, from (count, state, delay) samples.

    Both states are compared within each count, because fb's delay also depends on the division's own word,
    and the results are means over the counts that show both states.
    """
    by_count = {}
    for count, state, delay in samples:
        if state not in (0, 1):
            raise WaveformError(f"toggle state {state} is not 0 or 1")
        by_count.setdefault(count, ([], []))[state].append(delay)
    pairs = [(np.mean(low), np.mean(high)) for low, high in by_count.values() if low and high]
    if not pairs:
        raise WaveformError("no division count was seen with the toggle flop both low and high")
    low, high = (float(np.mean(column)) for column in zip(*pairs))
    return low, high, high - low


def fb_toggle_split(path, vdd):
    """toggle_split of a run of one held word: vectors clk, fb, div_en and div_toggle, div_en rising once."""
    waves = read_wrdata(path)
    for name in ("clk", "fb", "div_en", "div_toggle"):
        if name not in waves:
            raise WaveformError(f"{path}: no vector {name}")
    time = waves["time"]
    level, hysteresis = vdd / 2, vdd / 10
    spans = enabled_spans(time, waves["div_en"], vdd)
    if len(spans) != 1:
        raise WaveformError(f"{path}: div_en must rise once, it rose {len(spans)} times")
    clock_edges = crossings(time, waves["clk"], level, "rise", hysteresis)
    fb_edges = crossings(time, waves["fb"], level, "rise", hysteresis)
    fb_edges = fb_edges[fb_edges > spans[0][0]]
    if fb_edges.size < 3 or clock_edges.size < 2 or clock_edges[0] >= fb_edges[0]:
        raise WaveformError(f"{path}: too few clock or fb edges after div_en")
    last = np.array([clock_edges[clock_edges < edge].max() for edge in fb_edges])
    counts = [int(np.count_nonzero((clock_edges >= start) & (clock_edges < stop)))
              for start, stop in zip(fb_edges, fb_edges[1:])]
    states = logic_levels(time, waves["div_toggle"], last[1:], level)
    return toggle_split(list(zip(counts, states.tolist(), fb_edges[1:] - last[1:])))


def aperture_trials(time, clock, data, outputs, vdd):
    """Trials of a run of word changes near the register's reference edge, by change of word.

    clock is the reference edge's signal, and data and outputs are lists of the word pins and the register's
    true outputs. Every rising clock edge with a word change within 1 ns of it is a trial, with offset = the
    mean of the bits' change times less the edge. Returns {(old, new): [(offset, outcome, settle, moved)]}
    in the order of the edges. outcome is 1 for the new word, 0 for the old one and -1 for a mix, settle is
    the time from the edge to the last crossing of an output that changes, and moved is the furthest that
    such an output went towards the new word.
    """
    time, clock = np.asarray(time, float), np.asarray(clock, float)
    if len(data) != len(outputs) or not data:
        raise WaveformError("need an output for every data bit")
    data = [np.asarray(bit, float) for bit in data]
    outputs = [np.asarray(output, float) for output in outputs]
    level, hysteresis = vdd / 2, vdd / 10
    edges = crossings(time, clock, level, "rise", hysteresis)
    if edges.size < 3:
        raise WaveformError("fewer than three register edges")
    spacing = np.median(np.diff(edges))
    changes = [np.concatenate([crossings(time, bit, level, edge, hysteresis) for edge in ("rise", "fall")])
               for bit in data]
    nearest = [edges[np.argmin(np.abs(edges[None, :] - bit_changes[:, None]), axis=1)] if bit_changes.size
               else bit_changes for bit_changes in changes]
    trials = {}
    for edge in edges:
        moments = np.concatenate([bit_changes[(owner == edge) & (np.abs(bit_changes - edge) < 1e-9)]
                                  for bit_changes, owner in zip(changes, nearest)])
        if moments.size == 0:
            continue
        before, after = moments.min() - 0.1e-9, moments.max() + 0.1e-9
        old = tuple(int(np.interp(before, time, bit) > level) for bit in data)
        new = tuple(int(np.interp(after, time, bit) > level) for bit in data)
        window = (time > edge) & (time < edge + 0.9 * spacing)
        if window.sum() < 2:
            raise WaveformError("too few points after a register edge")
        final = tuple(int(output[window][-1] > level) for output in outputs)
        outcome = 1 if final == new else 0 if final == old else -1
        settle, moved = 0.0, 0.0
        for output, was, will in zip(outputs, old, new):
            if was == will:
                continue
            seen = output[window] if will else vdd - output[window]
            moved = max(moved, seen.max() - seen[0])
            moves = crossings(time[window], output[window], level, "rise" if will else "fall", hysteresis)
            settle = max(settle, moves[-1] - edge if moves.size else np.inf)
        trials.setdefault((old, new), []).append((float(np.mean(moments)) - edge, outcome, settle, moved))
    return trials


def _unclean(offsets, outcome, delays, moved, vdd, push_out, disturbance):
    """Indices of the first trial that is not clean new and the last that is not clean old, of trials sorted
    by offset."""
    early = offsets <= offsets[0] + 50e-12
    if not np.all(outcome[early] == 1) or outcome[-1] != 0:
        raise WaveformError("the offsets do not bracket the register edge (earliest must load, latest must not)")
    nominal = np.median(delays[early])
    clean_new = (outcome == 1) & (delays <= nominal * (1 + push_out))
    clean_old = (outcome == 0) & (moved < disturbance * vdd)
    first_bad = np.flatnonzero(~clean_new)[0]
    last_bad = np.flatnonzero(~clean_old)[-1]
    if first_bad == 0 or last_bad == offsets.size - 1:
        raise WaveformError("the aperture runs past the offsets tried")
    return first_bad, last_bad


def register_aperture(trials, vdd, push_out=0.1, disturbance=0.1):
    """Aperture (start, end) of the word register, relative to its reference edge, and the number of trials
    that left a mixed word, from aperture_trials' result.

    A trial is clean new when the outputs end at the new word and the last of them settles within push_out
    of the delay at the earliest offsets (those within 50 ps of the first), and clean old when they end at
    the old word and none moves more than disturbance times vdd towards the new one. For each change of
    word, the aperture runs from the latest offset before which every trial is clean new to the earliest
    offset after which every trial is clean old, and the register's aperture spans them all, because the
    pins are compared with the register through gates whose delay depends on which bits change.
    """
    if len(trials) < 2 or min(len(side) for side in trials.values()) < 10:
        raise WaveformError("need ten or more aperture trials for each of two or more word changes")
    found = []
    for side in trials.values():
        columns = [np.array(column) for column in zip(*sorted(side))]
        first_bad, last_bad = _unclean(*columns, vdd, push_out, disturbance)
        found.append((columns[0][first_bad - 1], columns[0][last_bad + 1]))
    mixed = sum(trial[1] == -1 for side in trials.values() for trial in side)
    return float(min(side[0] for side in found)), float(max(side[1] for side in found)), mixed


def aperture_probes(planned, side, vdd, push_out=0.1, disturbance=0.1):
    """The next two offsets of a bisection on one change of word.

    planned holds the offsets placed at the sources and side the trials they gave, in the same order. The
    first probe halves the step from the last clean new trial to the first that is not, and the second the
    step from the last trial that is not clean old to the first clean old one after it.
    """
    if len(planned) != len(side) or len(side) < 3:
        raise WaveformError("need a trial for every planned offset, three or more")
    order = np.argsort(planned, kind="stable")
    planned = np.asarray(planned, float)[order]
    columns = [np.array(column)[order] for column in zip(*side)]
    first_bad, last_bad = _unclean(planned, *columns[1:], vdd, push_out, disturbance)
    return (float(planned[first_bad - 1] + planned[first_bad]) / 2,
            float(planned[last_bad] + planned[last_bad + 1]) / 2)


def plan(divisions, release_cycle, first_ratio):
    """fb edges, word changes and clock frequency steps, in clock cycles, for the bench deck.

    divisions: (ratio, offset, frequency) for each division after the first. Its word change is placed
    offset cycles after the fb edge that starts the division before it, so 0.5 puts the change half a
    cycle after that edge and the previous ratio less 0.5 puts it half a cycle before the next one. An
    offset down to -1 puts it in the last cycle before that edge, which is where a change lands that the
    register must leave for the edge after. Changes must come in order. The clock frequency steps a
    quarter cycle before the fb edge of the division it belongs to.
    """
    edges = [release_cycle + first_ratio]
    changes, steps = [], []
    previous = first_ratio
    for ratio, offset, frequency in divisions:
        if not -1 < offset < previous:
            raise ValueError(f"offset {offset} is outside the {previous}-cycle division")
        if ratio != previous:
            cycle = edges[-1] - previous + offset
            if changes and cycle <= changes[-1][0]:
                raise ValueError(f"the change at cycle {cycle:g} comes before the one it follows")
            changes.append((cycle, ratio))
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


# Cycles after a segment's last planned fb edge at which div_en falls, the word moves to the next
# segment's first word, and the next segment is released
HOLD_FALL = 2.5
HOLD_WORD = 4.5
HOLD_CYCLES = 7


def deck_sources(segments, release_cycle, lead, edge, vdd_name="vdd", tail=2):
    """ngspice source lines for the plans of one or more segments, each (first ratio, divisions): phase and
    edge-fraction nodes, div_en and the word bits. The divider is held between segments, so each starts
    from its release as a run of its own would. The run stops tail cycles after the last planned fb edge.

    lead is the time by which a source change leads its place in the plan, either one time or (rising,
    falling) for bits that rise and fall, because the pin buffers take the two edges at different speeds.
    Returns the lines, the stop time, (fb edges, word changes) of each segment and the cycle-to-time map.
    """
    rising, falling = lead if isinstance(lead, tuple) else (lead, lead)
    plans, steps, moves, releases, holds = [], [], [], [], []
    release = release_cycle
    for index, (first, divisions) in enumerate(segments):
        edges, changes, segment_steps = plan(divisions, release, first)
        plans.append((edges, changes))
        for step in segment_steps:
            if not steps or steps[-1][1] != step[1]:
                steps.append(step)
        releases.append(release)
        moves += changes
        if index + 1 < len(segments):
            holds.append(edges[-1] + HOLD_FALL)
            moves.append((edges[-1] + HOLD_WORD, segments[index + 1][0]))
            release = edges[-1] + HOLD_CYCLES
    steps = [(0.0, steps[0][1])] + steps[1:]
    time_of, corners = _times(steps)
    stop_cycle = plans[-1][0][-1] + tail
    phase = [(0.0, 0.0)] + [(time_of(cycle), cycle) for cycle, _, _ in corners[1:]] + [(time_of(stop_cycle), stop_cycle)]
    fraction = []
    for cycle, _, frequency in corners:
        fraction.append((time_of(cycle), edge * frequency))
    lines = ["vph phase 0 pwl(" + " ".join(f"{t:.6e} {p:.4f}" for t, p in phase) + ")"]
    points = [(0.0, fraction[0][1])]
    for time, value in fraction[1:]:
        points += [(time, points[-1][1]), (time + 1e-12, value)]
    lines.append("vfr fraction 0 pwl(" + " ".join(f"{t:.6e} {v:.5f}" for t, v in points) + ")")

    enable = [(0.0, 0)]
    for index, release in enumerate(releases):
        at = time_of(release - 0.6) + rising
        enable += [(at, 0), (at + edge, 1)]
        if index < len(holds):
            at = time_of(holds[index]) + falling
            enable += [(at, 1), (at + edge, 0)]
    lines.append("ven en_src 0 pwl(" + " ".join(f"{t:.6e} {{{value}*{vdd_name}}}" for t, value in enable) + ")")

    bits = {name: [(0.0, value)] for name, value in zip(WORD_BITS, word_of(segments[0][0]))}
    for cycle, ratio in moves:
        for name, value in zip(WORD_BITS, word_of(ratio)):
            if value != bits[name][-1][1]:
                at = time_of(cycle) + (rising if value else falling)
                bits[name] += [(at, bits[name][-1][1]), (at + edge, value)]
    for name, points in bits.items():
        text = " ".join(f"{t:.6e} {{{value}*{vdd_name}}}" for t, value in points)
        lines.append(f"v{name} {name}_src 0 pwl({text})")
    return lines, time_of(stop_cycle), plans, time_of


PAIRS = (12, 13, 14, 15)


def bench_runs(fast, aperture):
    """The divider segments of the mmd bench, as (first ratio, divisions) for plan.

    There is a segment for each pair 12/13 to 15/16 and each direction of its last change, which falls
    inside the aperture of its register edge, at a quarter or three quarters of the aperture's width.
    Because the register may take either word there, nothing may follow that change until the divider has
    been held and released again. Before it the segment changes the word just before the aperture, just
    after the aperture's end (which the register must leave for the next edge), half a cycle after the
    register edge and at a point in the middle of a division, each in both directions over the two
    segments of a pair. The middle points step across the division from segment to segment.

    The register edge before a change after the aperture's end loads nothing. With a change pending there,
    the staging flops would take the newer word, which the loop never asks of them, so that edge follows a
    division with no change.
    """
    start, end = aperture
    if not start < end < 0:
        raise ValueError(f"the aperture ({start * 1e12:.0f}, {end * 1e12:.0f}) ps must end before the register edge")
    runs = []
    for index, (low, up) in enumerate((low, up) for low in PAIRS for up in (True, False)):
        old, new = (low, low + 1) if up else (low + 1, low)
        share = 0.25 if (index // 2 + index) % 2 == 0 else 0.75
        middle = 1.5 + index * (new - 5) / 7
        divisions = [(new, old + start * fast - 0.25, fast),
                     (new, new / 2, fast),
                     (old, end * fast / 2, fast),
                     (new, 0.5, fast),
                     (old, middle, fast),
                     (new, old + (start + share * (end - start)) * fast, fast)]
        runs.append((old, divisions))
    return runs


def timing_divisions(fast):
    """The timing run after a first division of 12: 13 and 12, each change in the middle of a division."""
    return [(13, 6.5, fast), (12, 6.5, fast)]


def missing_aperture_changes(divisions):
    """Pairs and directions (such as 13 to 14) for which no checked division had its word change inside the
    aperture, of the pairs 12/13 to 15/16 both ways."""
    seen = {tuple(division[2]) for division in divisions if division[4]}
    wanted = [(low, low + 1) for low in PAIRS] + [(low + 1, low) for low in PAIRS]
    return [f"{old} to {new}" for old, new in wanted if (old, new) not in seen]


def placement_errors(planned_changes, crossing_times, planned_edges, register_edges, window):
    """Measured less planned offset of each word change from its nearest register edge.

    planned_changes and planned_edges are the times at which the plan puts the changes on the pins and the
    register edges, and crossing_times and register_edges are the measured ones, the latter one for each
    planned edge in order. A change is measured as the mean of the pin crossings within window of its
    planned time.
    """
    crossing_times = np.asarray(crossing_times, float)
    planned_edges, register_edges = np.asarray(planned_edges, float), np.asarray(register_edges, float)
    if register_edges.size != planned_edges.size:
        raise WaveformError(f"{register_edges.size} register edges where the plan has {planned_edges.size}")
    errors = []
    for planned in planned_changes:
        near = crossing_times[np.abs(crossing_times - planned) < window]
        if near.size == 0:
            raise WaveformError(f"no word change on the pins near {planned * 1e9:.3f} ns")
        nearest = int(np.argmin(np.abs(planned_edges - planned)))
        errors.append((near.mean() - register_edges[nearest]) - (planned - planned_edges[nearest]))
    return np.array(errors)


def register_delays(fb_edges, register_edges, pin_change, fb_sources, change_source, period):
    """Delays from the sources to the register edge and to a word pin, from the bench's timing run.

    fb_sources are the times at which the clock source starts the edges that give fb, and change_source the
    time at which a word source starts its change, and period is the clock's. Returns (median delay of the register edge, delay of the
    pin), so the word sources must lead the clock by their difference for a change to reach the pins when
    the plan places it relative to the register edge.
    """
    fb_edges, fb_sources = np.asarray(fb_edges, float), np.asarray(fb_sources, float)
    if fb_edges.size < 2 or fb_sources.size < fb_edges.size:
        raise WaveformError("the timing run needs two or more fb edges and the source edge of each")
    register = register_edges_for(fb_edges, register_edges, period)
    delays = register - fb_sources[:fb_edges.size]
    if np.ptp(delays) > 0.25 * period or not np.all(delays > 0):
        raise WaveformError("the register edges do not follow the clock source by one steady delay")
    pin = float(pin_change - change_source)
    if not 0 < pin < 1e-9:
        raise WaveformError(f"the word pin changed {pin * 1e12:.0f} ps after its source")
    return float(np.median(delays)), pin
