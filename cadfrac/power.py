"""The power bench: the whole PLL on transistors at channel 16.0, started in lock, with a supply ammeter a block."""

import dataclasses
import os
import sys
import time
from pathlib import Path

import numpy as np

from cadfrac import lock, logic_build, loop, loop_decks, loop_fit, phase
from cadfrac.edges import WaveformError, edges, read_wrdata
from cadfrac.model import calibration
from cadfrac.model import loop as model_loop

CHANNEL = (16, 0)
BLOCKS = ("vco", "divbuf", "outbuf", "mmd", "pfd", "cp", "filter", "dtc", "refbuf", "bias")
SHARES = BLOCKS + ("buffers",)
KIT_CELL = "sky130_fd_sc_"
CORE_NAME = "cadfrac_core_metered"
SUPPLY = "i(vsupply)"
FABRIC = "i(vfabric)"
FABRIC_VDD = "vdd_fabric"

# Every share comes from a zero-volt source on the one supply, so the shares and the supply differ only
# by the solver's current tolerance. A block left on vdd without an ammeter shows as a gap of its size.
SHARE_TOLERANCE = 0.005

WINDOW_CYCLES = 10
FREQUENCY_TOLERANCE = 1e-3

# transistor run
CLOSE_LATE = 2
ALIGN_EDGES = 1
STOP_CYCLES = WINDOW_CYCLES


class PowerError(RuntimeError):
    pass


# metered netlists

def metered(text, subckt, renamed):
    """subckt with each instance on vdd moved to a supply net of its group, behind a zero-volt source
    vmeter_GROUP. Kit cells form the group buffers; a block's group is its instance name less the x.
    Returns the text and the groups in order."""
    lines, groups, inside, found = [], [], False, False
    for line in loop_decks._blocks(text):
        words = line.split()
        key = words[0].lower() if words else ""
        if key == ".subckt" and len(words) > 1 and words[1] == subckt:
            inside = found = True
            line = " ".join([words[0], renamed] + words[2:])
        elif inside and key == ".ends":
            lines += ["", "* supply ammeters"] + [f"vmeter_{group} vdd vdd_{group} 0" for group in groups]
            line = f".ends {renamed}"
            inside = False
        elif inside and key and key[0] not in "*." and "vdd" in words[1:]:
            if key[0] != "x":
                raise PowerError(f"{subckt}: {words[0]} sits on vdd but is not an instance, so it has no ammeter")
            group = "buffers" if words[-1].startswith(KIT_CELL) else key[1:]
            nodes = [f"vdd_{group}" if word == "vdd" else word for word in words[1:-1]]
            line = " ".join([words[0]] + nodes + [words[-1]])
            if group not in groups:
                groups.append(group)
        lines.append(line)
    if not found:
        raise PowerError(f"the netlist has no subcircuit {subckt}")
    if inside:
        raise PowerError(f"{subckt} has no .ends")
    return "\n".join(lines) + "\n", groups


def share_columns():
    """The written current columns of each share."""
    columns = {block: [f"i(v.xcore.vmeter_{block})"] for block in BLOCKS}
    columns["buffers"] = ["i(v.xcore.vmeter_buffers)", "i(v.xlogic.vmeter_buffers)"]
    return columns


def write_metered(folder):
    """The bench's copies of the core and the logic's wrapper, each block on its own ammeter."""
    core, core_groups = metered(loop_decks.CORE.read_text(), "cadfrac_core", CORE_NAME)
    logic, logic_groups = metered(loop_decks.LOGIC.read_text(), "logic", "logic")
    wanted = set(SHARES)
    if set(core_groups) != wanted:
        raise PowerError(f"the core's supply groups are {sorted(core_groups)}, not {sorted(wanted)}")
    if logic_groups != ["buffers"]:
        raise PowerError(f"the logic's supply groups are {logic_groups}, not only its kit buffers")
    core_file, logic_file = Path(folder) / "core_metered.spice", Path(folder) / "logic_metered.sp"
    core_file.write_text(core)
    logic_file.write_text(logic)
    return core_file, logic_file


# measurement

def mean_current(time, current, start, stop):
    """Mean of a sampled current over start to stop, by the trapezoid rule with the ends interpolated."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if time.shape != current.shape or time.size < 2:
        raise PowerError("time and current must be equal arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise PowerError("a time or current value is not finite")
    if np.any(np.diff(time) < 0):
        raise PowerError("time goes backwards")
    if not time[0] <= start < stop <= time[-1]:
        raise PowerError(f"the window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([[np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]])
    return float(np.trapezoid(values, points) / (stop - start))


def shares(waves, vdd, start, stop):
    """(supply power, power of each share, fabric load's power) in mW over start to stop.

    Ammeters carry a block's current as positive; the supplies deliver theirs as negative. The shares must
    add up to the supply within SHARE_TOLERANCE, and none may be negative.
    """
    columns = share_columns()
    needed = [SUPPLY, FABRIC] + [name for names in columns.values() for name in names]
    missing = [name for name in needed if name not in waves]
    if missing:
        raise PowerError(f"no column {', '.join(missing)}")
    at = waves["time"]
    found = {share: vdd * 1e3 * sum(mean_current(at, waves[name], start, stop) for name in names)
             for share, names in columns.items()}
    negative = [share for share, value in found.items() if value < 0]
    if negative:
        raise PowerError(f"{', '.join(negative)} draw negative power: an ammeter is reversed or a block feeds vdd")
    total = -vdd * 1e3 * mean_current(at, waves[SUPPLY], start, stop)
    if not total > 0:
        raise PowerError(f"the supply delivers {total:.4g} mW")
    gap = sum(found.values()) - total
    if abs(gap) > SHARE_TOLERANCE * total:
        raise PowerError(f"the shares add up to {sum(found.values()):.4f} mW against {total:.4f} mW from the supply")
    fabric = -vdd * 1e3 * mean_current(at, waves[FABRIC], start, stop)
    return total, found, fabric


def window(end, cycles=WINDOW_CYCLES):
    """The last cycles reference periods of a run, and the time that splits them in halves."""
    start = end - cycles * loop_decks.PERIOD
    return start, (start + end) / 2, end


def lock_figures(waves, vdd, start, stop, f_vco):
    """Phase error and the ring's mean frequency over the window.

    Raises PowerError when a ref_dtc edge has no fb edge within half a period (a slipped cycle) or the
    ring runs more than FREQUENCY_TOLERANCE off the channel. The phase error itself is only printed: the
    ring's start-up leaves vctrl a few mV above C1 as the loop closes, and the loop takes that out as an
    excursion of about 100 ps during the window.
    """
    ref = edges(waves, "xcore.ref_dtc", vdd / 2)
    fb = edges(waves, "xcore.fb", vdd / 2)
    clock = edges(waves, "xcore.mmd_clk", vdd / 2)
    ref = ref[(ref >= start) & (ref <= stop)]
    clock = clock[(clock >= start) & (clock <= stop)]
    if ref.size < WINDOW_CYCLES - 1 or clock.size < 2:
        raise PowerError(f"the window holds {ref.size} ref_dtc edges and {clock.size} divider clock edges")
    try:
        errors, _ = phase.matched(ref, fb, loop_decks.PERIOD)
    except phase.PhaseError as error:
        raise PowerError(f"a cycle slips in the window: {error}") from None
    frequency = (clock.size - 1) / (clock[-1] - clock[0])
    if abs(frequency / f_vco - 1) > FREQUENCY_TOLERANCE:
        raise PowerError(f"the ring runs at {frequency / 1e6:.3f} MHz, not {f_vco / 1e6:.3f} MHz")
    return {"window_phase_error_pp_ps": float(np.ptp(errors) * 1e12),
            "window_phase_error_mean_ps": float(np.mean(errors) * 1e12),
            "window_phase_error_worst_ps": float(errors[np.argmax(np.abs(errors))] * 1e12),
            "window_vco_mhz": float(frequency / 1e6)}


# the bench

def codes(setup):
    """Block fits and calibration at the channel, and the lock voltage on the chosen band's curve.

    The loop bench's lock-point deck is left out. It moved the start voltage by 0.035 % of frequency at
    16.0 (tt), and its start-up kick adds under 20 ps by the fine alignment, while it costs the bench
    about two minutes.
    """
    started = time.monotonic()
    target = calibration.frequency_of(*CHANNEL)
    params, band, table, walls, _ = loop_fit.first_fits(setup, lambda band, curve: None, CHANNEL)
    cal, vlock = loop.calibrate(params, band, CHANNEL)
    _, dense, dense_hz = loop.smooth_curve(params.tuning_vctrl[band], params.tuning_hz[band])
    vstart = float(np.interp(-target, -dense_hz, dense))
    return dict(params=params, table=table, cal=cal, vlock=vlock, vstart=vstart, walls=walls,
                wall=time.monotonic() - started)


def code_figures(found):
    cal, params, table = found["cal"], found["params"], found["table"]
    return [("cal_band", cal.band), ("cal_tap", cal.tap), ("cal_cptrim", cal.trim), ("cal_dtcspan", cal.span),
            ("cal_g", cal.gain / calibration.GAIN_ONE), ("cal_ok", int(cal.ok)), ("cal_vlock_v", found["vlock"]),
            ("start_vctrl_v", found["vstart"]), ("fit_dtc_lsb_ps", table[cal.span][1] * 1e12),
            ("fit_r1_kohm", params.r1 / 1e3), ("fit_c1_pf", params.c1 * 1e12)]


def run(setup):
    started = time.monotonic()
    found = codes(setup)
    cal = found["cal"]
    report = code_figures(found)
    no_kick = {"kick_amplitude": 0.0, "kick_tau": 1.0}
    plan = dataclasses.replace(loop.schedule(cal, found["table"], no_kick), close_late=CLOSE_LATE,
                               align_edges=ALIGN_EDGES, step=0.0, step_cycles=STOP_CYCLES - 1,
                               stop_cycles=STOP_CYCLES)

    folder = setup.folder / "power"
    folder.mkdir(parents=True, exist_ok=True)
    core_file, logic_file = write_metered(folder)
    written = [SUPPLY, FABRIC] + [name for names in share_columns().values() for name in names]
    options = dict(title="power run, whole PLL at 16.0", core_file=core_file, core_name=CORE_NAME,
                   logic_file=logic_file, fabric_vdd=FABRIC_VDD, written=written)
    # The logic would enable the output only after 64 locked cycles, so the run enables it with the ring.
    run_wall, steered = loop.transistor(folder, setup, cal, found["vstart"], plan, "power.txt", CHANNEL, options,
                                        dict(out_at_release=1))

    waves = read_wrdata(folder / "power.txt")
    start, middle, end = window(waves["time"][-1])
    if start < steered["closed_at_s"]:
        raise PowerError(f"the window starts at {start * 1e9:.1f} ns, before the loop closes")
    f_vco = calibration.frequency_of(*CHANNEL)
    locked = lock_figures(waves, setup.vdd, start, end, f_vco)
    total, parts, fabric = shares(waves, setup.vdd, start, end)
    halves = [shares(waves, setup.vdd, low, high)[0] for low, high in ((start, middle), (middle, end))]

    report += [("transistor_first_fb_after_release_ns", (steered["first_fb_s"] - steered["released_at_s"]) * 1e9),
               ("transistor_fine_error_ps", steered["fine_error_s"] * 1e12),
               ("transistor_closed_us", steered["closed_at_s"] * 1e6),
               ("window_start_us", start * 1e6)]
    report += list(locked.items())
    report += [(f"power_{share}_mw", parts[share]) for share in SHARES]
    report += [("power_first_half_mw", halves[0]), ("power_second_half_mw", halves[1]),
               ("fabric_load_mw", fabric),
               ("fit_wall_min", found["wall"] / 60), ("power_run_wall_min", run_wall / 60),
               ("power_mw", total), ("wall_time_min", (time.monotonic() - started) / 60)]
    return report


def main():
    try:
        setup = loop_fit.Setup(folder=Path(os.environ["SIGNOFF_DIR"]), vdd=float(os.environ["SIGNOFF_VDD"]),
                               temperature=float(os.environ["SIGNOFF_TEMP"]), corner=os.environ["SIGNOFF_CORNER"],
                               header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"])
    except (KeyError, ValueError) as missing:
        sys.exit(f"power bench: {missing} is not set; run it through signoff")
    try:
        report = run(setup)
    except (PowerError, loop.BenchError, loop_fit.FitError, lock.LockError, phase.PhaseError, WaveformError,
            logic_build.BuildError, calibration.CalibrationError, model_loop.LoopError, ValueError) as error:
        sys.exit(f"power bench: {error}")
    for name, value in report:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
