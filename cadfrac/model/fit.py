"""Block figures for the model, read from the model bench's own runs."""

import re
from pathlib import Path

import numpy as np

from cadfrac.edges import WaveformError, crossings, read_wrdata
from cadfrac.model import decks

MIN_PERIODS = 1


class FitError(ValueError):
    pass


def _read(path):
    try:
        return read_wrdata(path)
    except WaveformError as error:
        raise FitError(error) from None


def _column(waves, name, path):
    if name not in waves:
        raise FitError(f"{path}: no vector {name}")
    return waves[name]


# ring

def tuning_curve(path, vdd, partial=False):
    """(vctrl, frequency) at every level of a tuning run, ascending in vctrl.

    Rising and falling edges are both used, so a slow band still gives a whole period in a short level.
    With partial, a ring that runs over only part of the window gives the longest run of levels at
    which it oscillates (none when it never does); otherwise a level without oscillation fails.
    """
    waves = _read(path)
    time = waves["time"]
    control = _column(waves, "vctrl", path)
    clock = _column(waves, "div_clk", path)
    edges = [crossings(time, clock, vdd / 2, kind, 0.1 * vdd) for kind in ("rise", "fall")]
    runs, current = [], []
    for (start, stop), share in zip(decks.level_windows(), decks.levels()):
        periods = []
        for found in edges:
            inside = found[(found >= start) & (found <= stop)]
            periods += list(np.diff(inside))
        if len(periods) < MIN_PERIODS:
            if not partial:
                raise FitError(f"{path}: the ring gave {len(periods)} whole periods at {share:.2f} VDD")
            runs.append(current)
            current = []
            continue
        if len(periods) > 1 and max(periods) > 1.2 * min(periods):
            raise FitError(f"{path}: the ring's period is not steady at {share:.2f} VDD")
        window = (time >= start) & (time <= stop)
        current.append((float(np.mean(control[window])), 1 / float(np.mean(periods))))
    runs.append(current)
    longest = max(runs, key=len)
    volts, hertz = [point[0] for point in longest], [point[1] for point in longest]
    if np.any(np.diff(volts) <= 0):
        raise FitError(f"{path}: the control levels do not ascend")
    return volts, hertz


def bias_points(path, period, count=16, after=None):
    """Node voltages of the free ring at count phases of one cycle, from its first rising crossing after."""
    waves = _read(path)
    time = waves["time"]
    differential = _column(waves, "ph0", path) - _column(waves, "ph0b", path)
    rising = crossings(time, differential, 0.0, "rise", 0.1)
    after = time[0] + 10 * period if after is None else after
    later = rising[rising > after]
    if later.size < 2:
        raise FitError(f"{path}: fewer than two cycles of the free ring after {after * 1e9:.1f} ns")
    start, cycle = later[0], later[1] - later[0]
    points = []
    for k in range(count):
        at = start + k * cycle / count
        points.append({node: float(np.interp(at, time, _column(waves, node, path))) for node in decks.RING_NODES})
    return np.arange(count) / count, points


def noise_sweep(path):
    """(frequency, density) of a wrdata noise spectrum, density squared to A^2/Hz."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no noise spectrum")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise FitError(f"{path}: {error}") from None
    if table.shape[0] < 4 or table.shape[1] < 2 or not np.all(np.isfinite(table)):
        raise FitError(f"{path}: a noise spectrum needs four or more finite rows")
    return table[:, 0], table[:, 1] ** 2


# DTC

def cycle_delays(path, vdd, cycles, copy=""):
    """Delay from ref_clk to dtc_out (of copy "" or "_b") for each reference cycle of a DTC run."""
    waves = _read(path)
    time = waves["time"]
    starts = crossings(time, _column(waves, f"ref_clk{copy}", path), vdd / 2, "rise", 0.1 * vdd)
    stops = crossings(time, _column(waves, f"dtc_out{copy}", path), vdd / 2, "rise", 0.1 * vdd)
    delays = np.full(cycles, np.nan)
    for start in starts:
        cycle = int(np.floor((start - 0.75 * decks.PERIOD_NS * 1e-9) / (decks.PERIOD_NS * 1e-9)))
        if not 0 <= cycle < cycles:
            continue
        later = stops[(stops > start) & (stops < start + decks.PERIOD_NS * 1e-9)]
        if later.size == 0:
            raise FitError(f"{path}: no DTC edge after the reference edge at {start * 1e9:.2f} ns")
        delays[cycle] = later[0] - start
    return delays


def span_table(delays, codes, spans):
    """{span: (delay at code 0, LSB)} from a scan, using the last code 0 and code 255 of each span."""
    found = {}
    for span in sorted(set(spans)):
        picked = {}
        for index, (code, trim) in enumerate(zip(codes, spans)):
            if trim == span and index >= decks.DTC_SETTLE_CYCLES and np.isfinite(delays[index]):
                picked[code] = delays[index]
        if 0 not in picked or 255 not in picked:
            raise FitError(f"span trim {span} lacks a code 0 or code 255 delay")
        step = (picked[255] - picked[0]) / 255
        if not step > 0:
            raise FitError(f"span trim {span}: delay does not grow with the code")
        found[span] = (float(picked[0]), float(step))
    return found


def span_scan_table(path, vdd, parts):
    """span_table of the two-copy span scan (decks.dtc_span_scan) written to path."""
    table = {}
    for part, copy in zip(parts, ("", "_b")):
        codes, spans = decks.dtc_words(part)
        found = span_table(cycle_delays(path, vdd, len(codes), copy), codes, spans)
        twice = set(found) & set(table)
        if twice:
            raise FitError(f"{path}: span trims {sorted(twice)} ran on both copies")
        table.update(found)
    return table


def code_table(delays, codes, spans, span):
    """The 256 delays of one span, from the last pass through every code."""
    table = np.full(256, np.nan)
    for index, (code, trim) in enumerate(zip(codes, spans)):
        if index >= decks.DTC_SETTLE_CYCLES and trim == span and np.isfinite(delays[index]):
            table[code] = delays[index]
    if np.any(np.isnan(table)):
        raise FitError(f"span trim {span}: {int(np.isnan(table).sum())} codes were not measured")
    if not table[-1] > table[0]:
        raise FitError(f"span trim {span}: delay does not grow with the code")
    return table


def measured_codes(delays, codes, spans, span):
    """{code: delay} of one span trim, the last pass of each code."""
    found = {}
    for index, (code, trim) in enumerate(zip(codes, spans)):
        if index >= decks.DTC_SETTLE_CYCLES and trim == span and np.isfinite(delays[index]):
            found[code] = float(delays[index])
    return found


BOW_TERMS = 2


def curve_table(measured):
    """All 256 delays from a few codes, as an offset, a weight for each bit and a smooth bow.

    delay = d0 + sum of b_i w_i + a2 u^2 + a3 u^3 with u = code / 255, fitted by least squares. The bit
    weights take the switched units' mismatch and the bow the restoring inverter's curvature.
    """
    if not {0, 255} <= set(measured):
        raise FitError("the DTC curve needs codes 0 and 255")
    every = np.arange(256)

    def basis(code_list):
        code_list = np.asarray(code_list)
        columns = [np.ones(code_list.size)] + [(code_list >> bit & 1).astype(float) for bit in range(8)]
        columns += [(code_list / 255.0) ** power for power in range(2, 2 + BOW_TERMS)]
        return np.stack(columns, axis=1)

    codes = np.array(sorted(measured))
    design = basis(codes)
    if codes.size < design.shape[1] + 4 or np.linalg.matrix_rank(design) < design.shape[1]:
        raise FitError(f"{codes.size} codes do not fix every bit's weight and the bow")
    values = np.array([measured[code] for code in codes])
    solution, *_ = np.linalg.lstsq(design, values, rcond=None)
    table = basis(every) @ solution
    if not table[-1] > table[0]:
        raise FitError("delay does not grow with the code")
    return table


def inl(table):
    """Deviation of each code's delay from the end-point line (s)."""
    table = np.asarray(table, float)
    line = table[0] + (table[-1] - table[0]) * np.arange(table.size) / (table.size - 1)
    return table - line


# detector and pump

def cycle_charges(path, schedule):
    """Charge into vctrl in each 20 ns cycle (C), and early as the logic samples it 10 ns after ref."""
    waves = _read(path)
    time = waves["time"]
    current = _column(waves, "i(vhold)", path)
    early = _column(waves, "early_logic", path)
    period = decks.PERIOD_NS * 1e-9
    charges, signs = [], []
    for cycle in range(len(schedule)):
        edge = (cycle + 1) * period
        start, stop = edge - period / 4, edge + 3 * period / 4
        if stop > time[-1]:
            raise FitError(f"{path}: the run ends before cycle {cycle}")
        inside = (time > start) & (time < stop)
        t = np.concatenate(([start], time[inside], [stop]))
        i = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
        charges.append(float(np.trapezoid(i, t)))
        level = np.interp(edge + period / 2, time, early)
        signs.append(int(level > 0.5 * np.max(np.abs(early))) if np.max(np.abs(early)) > 0 else 0)
    return np.array(charges), np.array(signs)


def pump_line(deltas, charges):
    """(Icp, charge at zero) of Q = Q0 - Icp x delta, fitted over the given arrival differences (s)."""
    deltas, charges = np.asarray(deltas, float), np.asarray(charges, float)
    if deltas.size < 3 or np.ptp(deltas) <= 0:
        raise FitError("the pump line needs three or more distinct arrival differences")
    slope, zero = np.polyfit(deltas, charges, 1)
    if not slope < 0:
        raise FitError("the pump's charge does not fall as fb comes later")
    return float(-slope), float(zero)


def threshold(deltas, signs):
    """Arrival difference at which early turns from 0 to 1 (midpoint of the last 0 and the first 1)."""
    order = np.argsort(deltas)
    deltas, signs = np.asarray(deltas, float)[order], np.asarray(signs, int)[order]
    if not (signs[0] == 0 and signs[-1] == 1):
        raise FitError("early does not turn from 0 to 1 across the arrival sweep")
    first = int(np.argmax(signs == 1))
    if np.any(signs[first:] == 0):
        raise FitError("early flips more than once across the arrival sweep")
    return float((deltas[first - 1] + deltas[first]) / 2)


def detector_fit(path, schedule):
    """Icp at every trim of the schedule, and at the fine trim the pump's two currents, its balance
    point, early's threshold and the pump's leakage."""
    charges, signs = cycle_charges(path, schedule)
    deltas = np.array([entry[0] for entry in schedule]) * 1e-12
    trims = np.array([entry[2] for entry in schedule])
    roles = np.array([entry[3] for entry in schedule])
    fine_trim = schedule[0][2]
    line = (roles == "line") & (trims == fine_trim)
    icp, zero = pump_line(deltas[line], charges[line])
    found = {"icp": icp, "trims": {fine_trim: icp}, "balance": zero / icp}
    # fb late (delta > 0) is reference first, which drives the sink
    found["sink"] = pump_line(deltas[line & (deltas >= 0)], charges[line & (deltas >= 0)])[0]
    found["source"] = pump_line(deltas[line & (deltas <= 0)], charges[line & (deltas <= 0)])[0]
    arbiter = ((roles == "arbiter") | (roles == "line")) & (trims == fine_trim)
    found["threshold"] = threshold(deltas[arbiter], signs[arbiter])
    off = np.flatnonzero(roles == "off")
    if off.size < 2:
        raise FitError(f"{path}: no cycles with the pump off")
    # the first cycle after cp_en falls still holds the switches' turn-off charge
    found["leakage"] = -float(np.mean(charges[off[1:]])) / (decks.PERIOD_NS * 1e-9)
    for trim in sorted(set(trims.tolist()) - {fine_trim}):
        selected = (roles == "line") & (trims == trim)
        found["trims"][trim] = pump_line(deltas[selected], charges[selected])[0]
    return found


def pump_trims(path):
    """{trim: (source, sink)} current magnitudes (A) from the pump's operating points."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: missing")
    found = {}
    for line in path.read_text().splitlines()[1:]:
        words = line.split()
        try:
            trim, up, current = int(words[0]), int(words[1]), float(words[2])
        except (IndexError, ValueError):
            raise FitError(f"{path}: unreadable line {line!r}") from None
        found.setdefault(trim, {})[up] = current
    currents = {}
    for trim, pair in found.items():
        if set(pair) != {0, 1}:
            raise FitError(f"{path}: trim {trim} lacks its source or sink point")
        # i(vhold) is the current into the holding source, so the pump's source shows as positive
        source, sink = pair[1], -pair[0]
        if not (source > 0 and sink > 0):
            raise FitError(f"{path}: trim {trim} does not source and sink current")
        currents[trim] = (source, sink)
    if len(currents) < 2:
        raise FitError(f"{path}: fewer than two trims")
    return currents


def scaled_trims(currents, fine_trim, fine_icp):
    """Icp at each trim: the pulsed line's Icp at fine_trim, scaled by the operating points' mean current."""
    if fine_trim not in currents:
        raise FitError(f"no operating point at the fine trim {fine_trim}")
    reference = sum(currents[fine_trim]) / 2
    return {trim: fine_icp * (source + sink) / 2 / reference for trim, (source, sink) in sorted(currents.items())}


# filter, ladder and preset

def _printed(path, names):
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: missing")
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\s*([\w()]+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match[1]] = float(match[2])
    missing = [name for name in names if name not in values]
    if missing:
        raise FitError(f"{path}: no {', '.join(missing)}")
    return values


def filter_values(path):
    """(R1, C1, C2) from the two admittances at decks.FILTER_HZ."""
    values = _printed(path, ("real(ya)", "imag(ya)", "real(yb)", "imag(yb)"))
    omega = 2 * np.pi * decks.FILTER_HZ
    conductance = (values["real(ya)"] + values["real(yb)"]) / 2
    c2, c1 = values["imag(ya)"] / omega, values["imag(yb)"] / omega
    if not (conductance > 0 and c1 > 0 and c2 > 0):
        raise FitError(f"{path}: the filter's admittances are not those of R1, C1 and C2")
    return 1 / conductance, c1, c2


def tap_voltages(path, count=32):
    """Ladder node voltages printed as v(xbias.tapN) = value, tap 0 first."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: missing")
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\s*v\(xbias\.tap(\d+)\)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            found[int(match[1])] = float(match[2])
    if sorted(found) != list(range(count)):
        raise FitError(f"{path}: expected taps 0 to {count - 1}")
    taps = [found[index] for index in range(count)]
    if np.any(np.diff(taps) <= 0):
        raise FitError(f"{path}: the taps do not ascend")
    return taps


def preset_error(path, at):
    """Largest distance of vctrl and C1 from the tap's settled value at time at (V)."""
    waves = _read(path)
    time = waves["time"]
    if time[-1] < at:
        raise FitError(f"{path}: the run ends before {at * 1e6:.2f} us")
    target = float(_column(waves, "vpre", path)[-1])
    return max(abs(float(np.interp(at, time, _column(waves, node, path))) - target) for node in ("vctrl", "vc1"))


# reference buffer

def refbuf_jitter(noise_path, trip_path, edges_path):
    """rms timing noise (s) of the buffer's first stage: its total noise over its slew at the trip point."""
    rms = _printed(noise_path, ("onoise_total",))["onoise_total"]
    trip = _printed(trip_path, ("trip",))["trip"]
    waves = _read(edges_path)
    time, node = waves["time"], _column(waves, "xrefbuf.first", edges_path)
    slopes = []
    for edge in ("rise", "fall"):
        for at in crossings(time, node, trip, edge, 0.05):
            slopes.append(abs(np.interp(at + 1e-12, time, node) - np.interp(at - 1e-12, time, node)) / 2e-12)
    if len(slopes) < 2 or not rms > 0:
        raise FitError(f"{edges_path}: the buffer's first stage does not switch")
    return rms / float(np.median(slopes))


# wake gear and ring kick

def gear_values(path, vdd):
    """The gear switch at each of decks.GEAR_LEVELS: {"levels": V, "r1": R1 with the gear closed (ohm),
    "on" and "off": charge (C) that closing and opening put onto (vctrl, vc1)}."""
    count = len(decks.GEAR_LEVELS)
    names = [f"real(yg{index})" for index in range(count)]
    names += [f"q{edge}_{node}{index}" for index in range(count) for edge in ("on", "off") for node in ("vctrl", "vc1")]
    values = _printed(path, names)
    conductances = [values[f"real(yg{index})"] for index in range(count)]
    if not min(conductances) > 0:
        raise FitError(f"{path}: the filter with the gear closed has no positive conductance")
    # i() of a holding source is the current the node pushes into it, so its integral is the charge the
    # switch put onto that node
    charges = {edge: [(values[f"q{edge}_vctrl{index}"], values[f"q{edge}_vc1{index}"]) for index in range(count)]
               for edge in ("on", "off")}
    return {"levels": [share * vdd for share in decks.GEAR_LEVELS], "r1": [1 / value for value in conductances],
            **charges}


def switch_resistance(r1, geared):
    """On-resistance of the gear switch across one half of R1, from the whole and the geared R1."""
    half = r1 / 2
    parallel = geared - half
    if not 0 < parallel < half:
        raise FitError(f"a geared R1 of {geared:.1f} ohm is not that of a switch across half of {r1:.1f} ohm")
    return half * parallel / (half - parallel)


KICK_SETTLED_NS = 50.0


def kick_charge(path, start, c1, c2):
    """(charge, time constant) of the ring's start-up kick on the filter from start volts.

    The charge is what the filter holds above start once the kick has spread from C2 into C1, the
    median of C2 (vctrl - start) + C1 (vc1 - start) after KICK_SETTLED_NS. The time constant is that
    of vctrl - vc1 falling from 10 to 50 ns, given for comparison with the loop bench.
    """
    waves = _read(path)
    time = waves["time"] - decks.KICK_START_NS * 1e-9
    vctrl, vc1 = _column(waves, "vctrl", path), _column(waves, "vc1", path)
    if time[-1] < decks.KICK_RUN_NS * 1e-9 * 0.99:
        raise FitError(f"{path}: the run ends at {time[-1] * 1e9:.1f} ns after the start")
    late = time >= KICK_SETTLED_NS * 1e-9
    charge = float(np.median(c2 * (vctrl[late] - start) + c1 * (vc1[late] - start)))
    middle = (time >= 10e-9) & (time <= KICK_SETTLED_NS * 1e-9)
    difference = (vctrl - vc1)[middle]
    tau = float("nan")
    if np.all(difference * np.sign(charge) > 0):
        slope = np.polyfit(time[middle], np.log(np.abs(difference)), 1)[0]
        tau = float(-1 / slope) if slope < 0 else float("nan")
    return charge, tau
