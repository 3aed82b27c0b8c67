"""The mmd bench: the ring's fastest band at this corner, the word register's aperture, then the divider.

signoff runs it as a command bench, with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD set.
By hand: `make mmd CORNER=ss`.
"""

import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from cadfrac.edges import WaveformError, crossings, read_wrdata
from cadfrac.measure_mmd import (WORD_BITS, aperture_probes, aperture_trials, bench_runs, check_run, deck_sources,
                                 missing_aperture_changes, placement_errors, register_aperture, register_delays,
                                 register_edges_for, summarize, timing_divisions, toggle_split)

MARGIN = 1.25
EDGE = 100e-12
RING_STOP = 14e-9
RING_START_EDGES = 2
STEPS_PER_CYCLE = 50
RELEASE = 9

# The eight divider segments run as two decks of four, one ngspice each.
DIVIDER_DECKS = 2

# Lead of the word sources in the timing run only. The divider runs take the leads that the timing run
# measures for rising and falling bits, so their changes reach the pins where the plan places them
# relative to m0.
LEAD = 0.46e-9


class BenchError(RuntimeError):
    pass


def ring_deck(header, netlist):
    return f"""* cadfrac mmd bench: the ring's band 7 at 0.2 VDD
.include "{header}"
.include "{netlist}"

vsupply vdd 0 {{vdd}}
vctrl_src ctrl_src 0 {{0.2 * vdd}}
rctrl ctrl_src vctrl 1k
ven en_src 0 pwl(0 0 1n 0 1.1n {{vdd}})
ren en_src en_in 50
xen_buf en_in 0 0 vdd vdd vco_en sky130_fd_sc_hd__buf_2

xvco vctrl vdd vdd vdd vco_en ph0 ph0b ph1 ph1b ph2 ph2b ph3 ph3b vdd 0 vco
xdivbuf ph0 ph0b vdd div_clk vdd 0 divbuf
xoutbuf ph0 ph0b vdd out_clk vdd 0 outbuf
cload_div div_clk 0 30f
cload_out out_clk 0 50f

* 10 ps keeps 50 steps a cycle up to 2 GHz
.control
tran 10p {RING_STOP * 1e9:g}n 0 10p
rusage time
set wr_singlescale
set wr_vecnames
wrdata ring.txt v(div_clk)
quit
.endc
.end
"""


def ring_frequency(waves, vdd):
    """Mean frequency of div_clk's rising edges after the start from the header."""
    if "div_clk" not in waves:
        raise WaveformError("no vector div_clk in the ring's waveform file")
    rises = crossings(waves["time"], waves["div_clk"], vdd / 2, "rise", vdd / 10)[RING_START_EDGES:]
    if rises.size < 5:
        raise WaveformError(f"only {rises.size} ring edges after the first {RING_START_EDGES}")
    return (rises.size - 1) / (rises[-1] - rises[0])


# Words of the aperture runs: every bit flipping (half of them each way), and p0 alone (13 and 12), the
# slowest way through the comparison with the register. Each round takes the changes in this order, so every
# trial starts from the word that the one before it left.
WORD_A = (1, 0, 1, 0, 1)
WORD_B = (0, 1, 0, 1, 0)
WORD_C = (0, 0, 1, 0, 1)
CHANGES = ((WORD_A, WORD_B), (WORD_B, WORD_A), (WORD_A, WORD_C), (WORD_C, WORD_A))

# Offsets from m0 in clock periods. The bracket is halved once in the first round and once in each of the
# others, so six rounds end with 0.013 of a period (6 to 11 ps over the corners).
EARLIEST = -0.75
LATEST = 0.1
ROUNDS = 6


def aperture_deck(header, netlist, clock, offsets, output):
    """The MMD's word register on its own, with m0 driven as cell 0 drives it, and the word changed at the
    given offsets from m0's rising edge, one trial each, through CHANGES in turn. Each trial edge follows an
    edge at which the word is steady, so every trial starts from the old word."""
    if not offsets or len(offsets) % len(CHANGES):
        raise ValueError(f"{len(offsets)} offsets do not fill whole turns of the {len(CHANGES)} changes")
    spacing = 2 / clock
    high = 1 / clock
    clock_points, word_points = [(0.0, 0)], [[(0.0, bit)] for bit in WORD_A]
    edge = 2 * spacing
    word = WORD_A
    for index, offset in enumerate(offsets):
        for at in (edge, edge + spacing):
            clock_points += [(at - EDGE / 2, 0), (at + EDGE / 2, 1), (at + high - EDGE / 2, 1), (at + high + EDGE / 2, 0)]
        old, word = word, CHANGES[index % len(CHANGES)][1]
        change = edge + spacing + offset
        for points, was, bit in zip(word_points, old, word):
            if bit != was:
                points += [(change - EDGE / 2, was), (change + EDGE / 2, bit)]
        edge += 2 * spacing

    def pwl(points):
        return " ".join(f"{t:.6e} {{{level}*vdd}}" for t, level in points)

    pins = []
    for name, points in zip(WORD_BITS, word_points):
        pins += [f"v{name} {name}_src 0 pwl({pwl(points)})", f"r{name} {name}_src {name}_in 50",
                 f"xb{name} {name}_in 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2"]
    stop = edge + spacing
    step = 1 / (STEPS_PER_CYCLE * clock)
    return f"""* cadfrac mmd bench: the word register's aperture
.include "{header}"
.include "{netlist}"

vsupply vdd 0 {{vdd}}

* m0 through a kit buffer and the 2x inverter that drives it in cell 0, loaded by the toggle flop
vm0 m0_src 0 pwl({pwl(clock_points)})
rm0 m0_src m0_in 50
xbm0 m0_in 0 0 vdd vdd m0_b sky130_fd_sc_hd__buf_2
xim0 m0_b m0b_drive vdd 0 mmd_inv
xdm0 m0b_drive m0 vdd 0 mmd_inv2
cw_m0 m0 0 8f

{chr(10).join(pins)}

* the divider running, not held
xword p0 p1 p2 p3 ext m0 0 0 vdd p0r p0b p1r p1b p2r p2b p3r p3b extb vdd 0 mmd_word
xextr extb extr vdd 0 mmd_inv

* loads of the cells that read the word, about 5 fF of gates on each output
cl_p0r p0r 0 4f
cl_p1r p1r 0 4f
cl_p2r p2r 0 4f
cl_p3r p3r 0 4f
cl_p0b p0b 0 5f
cl_p1b p1b 0 5f
cl_p2b p2b 0 5f
cl_p3b p3b 0 5f
cl_extb extb 0 5f

.save v(m0) {' '.join(f'v({name})' for name in WORD_BITS)} v(p0r) v(p1r) v(p2r) v(p3r) v(extr)
.control
tran {step / 4:.4g} {stop * 1e9:.3f}n 0 {step:.4g}
rusage time
set wr_singlescale
set wr_vecnames
wrdata {output} v(m0) {' '.join(f'v({name})' for name in WORD_BITS)} v(p0r) v(p1r) v(p2r) v(p3r) v(extr)
quit
.endc
.end
"""


def measure_aperture(folder, header, netlist, clock, vdd):
    """Bisect the start and the end of the aperture for every change of word, all of them in each round.

    Returns the aperture (start, end) from m0, the number of mixed words and the number of trials.
    """
    outputs = ("p0r", "p1r", "p2r", "p3r", "extr")
    folder.mkdir(exist_ok=True)
    earliest, latest = EARLIEST / clock, LATEST / clock
    probes = [[earliest, latest, (earliest + latest) / 2] for _ in CHANGES]
    planned = [[] for _ in CHANGES]
    trials = {change: [] for change in CHANGES}
    for round_index in range(ROUNDS):
        offsets = [side[index] for index in range(len(probes[0])) for side in probes]
        name = f"aperture{round_index}"
        waves = simulate(folder, name, aperture_deck(header, netlist, clock, offsets, f"{name}.txt"), f"{name}.txt")
        missing = [signal for signal in ("m0",) + WORD_BITS + outputs if signal not in waves]
        if missing:
            raise WaveformError(f"no vector {', '.join(missing)} in the aperture run")
        found = aperture_trials(waves["time"], waves["m0"], [waves[signal] for signal in WORD_BITS],
                                [waves[signal] for signal in outputs], vdd)
        for index, change in enumerate(CHANGES):
            side = found.get(change, [])
            if len(side) != len(probes[index]) or len(found) != len(CHANGES):
                raise WaveformError(f"{name}: the trials found do not match the offsets placed")
            planned[index] += probes[index]
            trials[change] += side
        probes = [list(aperture_probes(planned[index], trials[change], vdd)) for index, change in enumerate(CHANGES)]
    start, end, mixed = register_aperture(trials, vdd)
    return (start, end), mixed, sum(len(side) for side in trials.values())


def divider_deck(header, netlist, title, sources, stop, fast, output):
    step = 1 / (STEPS_PER_CYCLE * fast)
    word_buffers = "\n".join(f"r{name} {name}_src {name}_in 50\nxb{name} {name}_in 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2"
                             for name in WORD_BITS)
    saved = f"v(clk) v(fb) v(div_en) v(div_toggle) v(xdut.m0) {' '.join(f'v({name})' for name in WORD_BITS)}"
    return f"""* cadfrac mmd bench: {title}
.include "{header}"
.include "{netlist}"

vsupply vdd 0 {{vdd}}

* clock: a differential 50 ohm source with 100 ps edges into divbuf, as the ring drives it
* Phase (in cycles) and edge time over period are voltages, so one source steps between clock rates
* without a break.
{sources[0]}
{sources[1]}
.func clockwave(x, r) {{min(1, max(0, min(x / r, (0.5 + r - x) / r)))}}
bclkp clkp_src 0 v = {{vdd}} * clockwave(v(phase) - floor(v(phase)), v(fraction))
bclkn clkn_src 0 v = {{vdd}} * (1 - clockwave(v(phase) - floor(v(phase)), v(fraction)))
rclkp clkp_src clkp 50
rclkn clkn_src clkn 50
* divbuf stays enabled, so the clock runs while div_en is low between segments and the retiming flop
* can raise the reset. In the core divbuf's enable is div_en (design review C-1).
xbufen vdd 0 0 vdd vdd buf_en sky130_fd_sc_hd__buf_2
xdivbuf clkp clkn buf_en clk vdd 0 divbuf

* enable and word, each through 50 ohm and a kit buffer
{chr(10).join(sources[2:])}
ren en_src en_in 50
xben en_in 0 0 vdd vdd div_en sky130_fd_sc_hd__buf_2
{word_buffers}

xdut clk p0 p1 p2 p3 ext div_en fb div_toggle vdd 0 mmd

* loads: the PFD's input flop and the logic's buffer
xpfd fb vdd vdd 0 0 vdd vdd fbq sky130_fd_sc_hd__dfrtp_1
xtog div_toggle 0 0 vdd vdd toggle_out sky130_fd_sc_hd__buf_2

.option klu
.save {saved}
.control
tran {step / 4:.4g} {stop:.6e} 0 {step:.4g}
rusage time
set wr_singlescale
set wr_vecnames
wrdata {output} {saved}
quit
.endc
.end
"""


def edges_of(waves, name, vdd):
    if name not in waves:
        raise WaveformError(f"no vector {name} in the waveform file")
    return crossings(waves["time"], waves[name], vdd / 2, "rise", vdd / 10)


def timing_run(folder, header, netlist, fast, vdd):
    """Delays from the sources to the register edge and to the pins at the fast clock, from divisions of 13
    and 12.

    Returns the leads (rising and falling bits) that put a change on the pins where the plan places it
    relative to the register edge, the delay from the clock source to the register edge and the waveforms,
    for their divisions to be checked once the aperture is known.
    """
    sources, stop, plans, time_of = deck_sources([(12, timing_divisions(fast))], release_cycle=RELEASE, lead=LEAD,
                                                 edge=EDGE)
    edges, changes = plans[0]
    folder.mkdir(exist_ok=True)
    waves = simulate(folder, "timing", divider_deck(header, netlist, "delays to m0 and the pins, 13 and 12", sources,
                                                    stop, fast, "timing.txt"), "timing.txt")
    release = edges_of(waves, "div_en", vdd)
    fb = edges_of(waves, "fb", vdd)
    pin = edges_of(waves, "p0", vdd)
    pin_falls = crossings(waves["time"], waves["p0"], vdd / 2, "fall", vdd / 10)
    if release.size != 1 or pin.size == 0 or pin_falls.size == 0:
        raise WaveformError("the timing run must release the divider once, and raise and drop p0")
    fb = fb[fb > release[0]]
    if fb.size != len(edges):
        raise WaveformError(f"the timing run gave {fb.size} fb edges where the plan has {len(edges)}")
    if "xdut.m0" not in waves:
        raise WaveformError("no vector xdut.m0 in the timing run")
    register, rise = register_delays(fb[:2], edges_of(waves, "xdut.m0", vdd), pin[0],
                                     [time_of(edge) for edge in edges[:2]], time_of(changes[0][0]) + LEAD, 1 / fast)
    _, fall = register_delays(fb[:2], edges_of(waves, "xdut.m0", vdd), pin_falls[0],
                              [time_of(edge) for edge in edges[:2]], time_of(changes[1][0]) + LEAD, 1 / fast)
    waves["m0"] = waves["xdut.m0"]
    return (register - rise, register - fall), register, waves


def divider_run(folder, header, netlist, name, segments, fast, lead, register, aperture, vdd):
    """One divider deck of several segments, the divider held between them: its divisions checked against
    the aperture, and the placement error of each change."""
    sources, stop, plans, time_of = deck_sources(segments, release_cycle=RELEASE, lead=lead, edge=EDGE, tail=4)
    folder.mkdir(exist_ok=True)
    title = "; ".join(f"divisions {first} {' '.join(str(ratio) for ratio, _, _ in divisions)}"
                      for first, divisions in segments)
    waves = simulate(folder, name, divider_deck(header, netlist, title, sources, stop, fast, f"{name}.txt"),
                     f"{name}.txt")
    for signal in ("xdut.m0",) + WORD_BITS:
        if signal not in waves:
            raise WaveformError(f"no vector {signal} in {name}'s waveform file")
    waves["m0"] = waves["xdut.m0"]
    checked = check_run(waves, vdd, aperture)
    if len(checked.fb) != len(segments):
        raise WaveformError(f"{name}: div_en rose {len(checked.fb)} times for {len(segments)} segments")
    pins = np.concatenate([crossings(waves["time"], waves[bit], vdd / 2, edge, vdd / 10)
                           for bit in WORD_BITS for edge in ("rise", "fall")])
    register_clock = edges_of(waves, "m0", vdd)
    errors = []
    for fb, (edges, changes) in zip(checked.fb, plans):
        measured = register_edges_for(fb[:-1], register_clock, 1 / fast)
        errors.append(placement_errors([time_of(cycle) + register for cycle, _ in changes], pins,
                                       [time_of(edge) + register for edge in edges[:fb.size - 1]], measured,
                                       0.2 / fast))
    return checked, np.concatenate(errors)


def simulate(folder, name, text, output):
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    with log.open("w") as stream:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0 or not (folder / output).is_file():
        tail = "\n".join(log.read_text(errors="replace").strip().split("\n")[-15:])
        raise BenchError(f"ngspice failed on {name}.sp (exit {done.returncode}); see {log}\n{tail}")
    return read_wrdata(folder / output)


def main():
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        sys.exit(f"mmd bench: {missing} is not set; run it through signoff (make mmd CORNER=tt)")
    folder = Path(folder)
    started = time.monotonic()
    try:
        ring = ring_frequency(simulate(folder, "ring", ring_deck(header, netlist), "ring.txt"), vdd)
        fast = MARGIN * ring

        # the aperture's rounds and the timing run side by side, one ngspice each
        with ThreadPoolExecutor(2) as pool:
            timing = pool.submit(timing_run, folder / "timing", header, netlist, fast, vdd)
            found = pool.submit(measure_aperture, folder / "aperture", header, netlist, fast, vdd)
            lead, register, timing_waves = timing.result()
            aperture, mixed, tried = found.result()
        timed = check_run(timing_waves, vdd, aperture)

        segments = bench_runs(fast, aperture)
        decks = [segments[index::DIVIDER_DECKS] for index in range(DIVIDER_DECKS)]
        with ThreadPoolExecutor(DIVIDER_DECKS) as pool:
            results = list(pool.map(lambda item: divider_run(folder / f"divider{item[0]}", header, netlist,
                                                             f"divider{item[0]}", item[1], fast, lead, register,
                                                             aperture, vdd), enumerate(decks)))
        runs = [timed] + [checked for checked, _ in results]
        divisions = [division for checked in runs for division in checked.divisions]
        missing = missing_aperture_changes(divisions)
        if missing:
            raise WaveformError(f"no word change fell inside the aperture for {', '.join(missing)}")
        placement = max(float(np.max(np.abs(errors))) for _, errors in results)
        if placement > 0.25 * (aperture[1] - aperture[0]):
            raise WaveformError(f"a word change landed {placement * 1e12:.0f} ps from where the plan placed it, "
                                "more than a quarter of the aperture")
        toggle_low, toggle_high, split = toggle_split([sample for checked in runs for sample in checked.toggles])
    except (BenchError, WaveformError, ValueError) as error:
        sys.exit(f"mmd bench: {error}")

    for start, count, allowed, clock, _ in divisions:
        if count not in allowed:
            print(f"division at {start * 1e9:.3f} ns: {count} clocks, allowed {allowed}, {clock / 1e9:.3f} GHz",
                  file=sys.stderr)

    by_count = {}
    for division_count, _, delay in (sample for checked in runs for sample in checked.toggles):
        by_count.setdefault(division_count, []).append(delay)
    print("fb delay by count: " + ", ".join(f"{division_count}: {np.mean(delays) * 1e12:.1f} ps"
                                            for division_count, delays in sorted(by_count.items())), file=sys.stderr)

    errors, count, fastest = summarize(divisions)
    print(f"ring_top_ghz = {ring / 1e9:.4f}")
    print(f"clock_ghz = {fast / 1e9:.4f}")
    print(f"aperture_ps = {(aperture[1] - aperture[0]) * 1e12:.1f}")
    print(f"aperture_start_ps = {aperture[0] * 1e12:.1f}")
    print(f"aperture_end_ps = {aperture[1] * 1e12:.1f}")
    print(f"aperture_trials = {tried}")
    print(f"register_mixed_words = {mixed}")
    print(f"register_lead_rise_ps = {lead[0] * 1e12:.1f}")
    print(f"register_lead_fall_ps = {lead[1] * 1e12:.1f}")
    print(f"register_after_fb_ps = {np.median([checked.after_fb for checked, _ in results]) * 1e12:.1f}")
    print(f"ratio_errors = {errors}")
    print(f"divisions_checked = {count}")
    print(f"changes_in_aperture = {sum(division[4] for division in divisions)}")
    print(f"placement_error_ps = {placement * 1e12:.1f}")
    print(f"fmax_checked_ghz = {fastest / 1e9:.4f}")
    print(f"fb_edges_held = {sum(checked.held for checked in runs)}")
    print(f"fb_delay_ps = {np.median([checked.delay for checked, _ in results]) * 1e12:.1f}")
    print(f"fb_delay_toggle0_ps = {toggle_low * 1e12:.1f}")
    print(f"fb_delay_toggle1_ps = {toggle_high * 1e12:.1f}")
    print(f"fb_delay_split_ps = {split * 1e12:.1f}")
    print(f"wall_time_min = {(time.monotonic() - started) / 60:.2f}")


if __name__ == "__main__":
    main()
