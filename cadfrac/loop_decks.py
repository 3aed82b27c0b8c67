"""Decks of the loop bench's settling run (phase-domain ring and divider) and transistor run."""

import re
from dataclasses import dataclass
from pathlib import Path

from cadfrac.model.spice import subckt_ports

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "spice" / "cadfrac_core.spice"
LOGIC = ROOT / "benches" / "include" / "logic.sp"

REFERENCE_HZ = 50e6
PERIOD = 1 / REFERENCE_HZ
EDGE_S = 100e-12
PHASE_EDGE_S = 100e-12
REPLACED = ("xvco", "xdivbuf", "xoutbuf", "xmmd")
SAVED = ("clk_logic", "p0", "p1", "p2", "p3", "ext", "pfd_en", "div_en")


def reference_pulse(vdd, delay=PERIOD / 4):
    """The pulse() words of the reference with its rising edges starting at delay plus whole periods."""
    return [0, vdd, delay, EDGE_S, EDGE_S, PERIOD / 2 - EDGE_S, PERIOD]


def pulse_text(words):
    return " ".join(f"{word:.6g}" for word in words)


def detector_edge(index, delay=PERIOD / 4):
    """Start of ref_in's falling edge number index (0 at 15 ns), a detector edge before the DTC."""
    return delay + PERIOD / 2 + index * PERIOD


def _blocks(text):
    """Lines of a netlist with continuation lines joined to the line they continue."""
    joined = []
    for line in text.split("\n"):
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def phase_core(core_text):
    """cadfrac_core with the ring, its buffers and the MMD replaced by the phase-domain ring and divider."""
    lines, replaced = [], set()
    for line in _blocks(core_text):
        word = line.split()[0].lower() if line.split() else ""
        if word in REPLACED:
            replaced.add(word)
            continue
        if word == ".subckt":
            line = re.sub(r"^\.subckt\s+cadfrac_core\b", ".subckt cadfrac_core_phase", line)
        if word == ".ends":
            lines += ["* phase-domain ring and divider, fitted at this corner",
                      "xphase vctrl p0 p1 p2 p3 ext div_en fb div_toggle vdd vss phase_ring_divider",
                      "rclk_out clk_out vss 1meg"]
            line = ".ends cadfrac_core_phase"
        lines.append(line)
    if replaced != set(REPLACED):
        raise ValueError(f"cadfrac_core lacks {sorted(set(REPLACED) - replaced)}")
    return "\n".join(lines) + "\n"


def phase_ring_divider(vdd, volts, hertz, divider_delay, first_ratio):
    """Ring and divider in the phase domain: no node runs at the ring's rate.

    psi integrates the divided frequency less the reference while div_en is high, and tau counts the
    nanoseconds spent with div_en low, so theta = fref (t - tau) + psi is the divider's phase in
    reference cycles, zero at release. fb rises where theta passes a whole number, the divider's
    delay later, and the word on the pins is latched at each such crossing and at release.
    """
    table = ", ".join(f"{volt:.5f}, {hz / 1e6:.4f}" for volt, hz in zip(volts, hertz))
    width = PHASE_EDGE_S * REFERENCE_HZ
    ramp = (lambda x: f"(min(max(({x}) / {width:.6g}, 0), 1) - min(max((({x}) - 0.5) / {width:.6g}, 0), 1))")
    theta = f"({REFERENCE_HZ:.6g} * (time - v(tau) * 1e-9) + v(psi))"
    rate = f"(1e6 * pwl(v(vctrl), {table}) / v(ratio))"
    delayed = f"({theta} - v(en) * {divider_delay:.6e} * {rate})"
    word = [(first_ratio - 8) if first_ratio < 16 else (first_ratio - 16), int(first_ratio < 16)]
    bits = [(word[0] >> bit) & 1 for bit in range(4)] + [word[1]]
    lines = [
        ".subckt phase_ring_divider vctrl p0 p1 p2 p3 ext div_en fb div_toggle vdd vss",
        "* release, 0 to 1 across the middle of the swing",
        f"ben en vss v = min(max((v(div_en) - {0.3 * vdd:.4f}) / {0.4 * vdd:.4f}, 0), 1)",
        "",
        "* phase integrators",
        "* Each has 1 Tohm for a DC path, and tau's current is held off at the operating point, which would",
        "* otherwise put 1 A through that resistor.",
        f"bpsi vss psi i = 1e-9 * v(en) * ({rate} - {REFERENCE_HZ:.6g})",
        "cpsi psi vss 1n", "rpsi psi vss 1e12",
        "btau vss tau i = (1 - v(en)) * min(time * 1e15, 1)",
        "ctau tau vss 1n", "rtau tau vss 1e12",
        "",
        "* ratio of the latched word, continuous across the latch's 10 ps edges",
        f"bratio ratio vss v = (v(rx) / {vdd}) * (8 + 4 * v(r2) / {vdd} + 2 * v(r1) / {vdd} + v(r0) / {vdd})"
        f" + (1 - v(rx) / {vdd}) * (16 + 8 * v(r3) / {vdd} + 4 * v(r2) / {vdd} + 2 * v(r1) / {vdd} + v(r0) / {vdd})",
        "",
        "* count crossings, undelayed, and fb one divider delay later",
        "* Release itself is no crossing, so both stay low until theta passes 0.75, where the ramps are low.",
        f"bcount count_src vss v = {vdd} * {ramp(f'{theta} - floor({theta})')} * ({theta} > 0.75)",
        "rcount count_src count 1k", "ccount count vss 20f",
        f"bfb fb_src vss v = {vdd} * {ramp(f'{delayed} - floor({delayed})')} * ({theta} > 0.75)",
        "rfb fb_src fb 50",
        "",
        "* word latch and toggle flop",
        "aread [count div_en p0 p1 p2 p3 ext vdd] [count_d en_d w0 w1 w2 w3 wx one] phase_adc",
        "adelay en_d en_late phase_delay",
        "anot en_late en_late_b phase_not",
        "arelease [en_d en_late_b] release phase_and",
        "aclock [count_d release] latch phase_or",
    ]
    for index, (name, bit) in enumerate(zip(("0", "1", "2", "3", "x"), bits)):
        lines.append(f"alatch{name} w{name} latch NULL NULL q{name} q{name}_b phase_flop{bit}")
    lines += [
        "atoggle one count_d NULL NULL toggle toggle_b phase_toggle",
        "awrite [q0 q1 q2 q3 qx toggle] [r0 r1 r2 r3 rx div_toggle] phase_dac",
        "",
        f".model phase_adc adc_bridge in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=1p fall_delay=1p",
        f".model phase_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2:.4f} t_rise=10p t_fall=10p",
        ".model phase_delay d_buffer rise_delay=50p fall_delay=50p",
        ".model phase_not d_inverter rise_delay=1p fall_delay=1p",
        ".model phase_and d_and rise_delay=1p fall_delay=1p",
        ".model phase_or d_or rise_delay=1p fall_delay=1p",
        ".model phase_flop0 d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0",
        ".model phase_flop1 d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=1",
        ".model phase_toggle d_tff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0",
        ".ends phase_ring_divider",
    ]
    return "\n".join(lines) + "\n"


def _instance(name, ports, subckt):
    nets = ["0" if port == "vss" else port for port in ports]
    words, lines, line = nets + [subckt], [], name
    for word in words:
        if len(line) + len(word) > 110:
            lines.append(line)
            line = "+"
        line += " " + word
    return "\n".join(lines + [line])


def top(title, header, netlist, core_file, core_name, vdd, reference, vctrl, vc1, klu, logic_file=LOGIC,
        fabric_vdd="vdd"):
    """The bench's top level. A fabric_vdd other than vdd gives the fabric's clock buffer its own supply."""
    core_ports = subckt_ports(Path(core_file).read_text(), core_name)
    logic_ports = subckt_ports(Path(logic_file).read_text(), "logic")
    lines = [f"* cadfrac loop bench: {title}", f'.include "{header}"', f'.include "{netlist}"',
             f'.include "{core_file}"', f'.include "{logic_file}"', "",
             "* supply and reference", f"vsupply vdd 0 {vdd}"] + reference + [
             "", "* the PLL and its logic",
             _instance("xcore", core_ports, core_name),
             _instance("xlogic", logic_ports, "logic"), "",
             "* fabric clock load"]
    if fabric_vdd != "vdd":
        lines.append(f"vfabric {fabric_vdd} 0 {vdd}")
    lines += [f"xfabric clk_out 0 0 {fabric_vdd} {fabric_vdd} fabric_clk sky130_fd_sc_hd__buf_8",
              "cfabric clk_out 0 50f", ""]
    if klu:
        lines += ["* KLU cuts the transient's time by about a sixth on the whole loop.", ".option klu", ""]
    lines += [f".ic v(xcore.vctrl)={vctrl:.6f} v(xcore.vc1)={vc1:.6f}", ""]
    return lines


def save_line(extra=()):
    names = list(SAVED) + ["xcore.ref_dtc", "xcore.fb", "xcore.vctrl", "xcore.vc1"] + list(extra)
    return "save " + " ".join(names)


def write_line(output, extra=()):
    vectors = ["v(xcore.ref_dtc)", "v(xcore.fb)", "v(xcore.vctrl)", "v(xcore.vc1)"] + [f"v({name})" for name in SAVED]
    return f"wrdata {output} " + " ".join(vectors + list(extra))


# With an XSPICE device present ngspice tightens trtol from 7 to 1 for the whole circuit, which costs a
# quarter more time points here. The logic's events sit halfway between detector edges, so the analog
# default is kept.
XTRTOL = "set xtrtol=7"


def settling_deck(folder, header, netlist, vdd, fit, vctrl, vc1, schedule, max_step=0.5e-9):
    """The settling run: the transistor run's deck and control script on the phase-domain core."""
    folder = Path(folder)
    core = folder / "core_phase.spice"
    core.write_text(phase_core(CORE.read_text()) + "\n" +
                    phase_ring_divider(vdd, fit["volts"], fit["hertz"], fit["divider_delay"], fit["first_ratio"]))
    # The settling run keeps the tight trtol that XSPICE sets: with nothing at the ring's rate to hold the
    # step down, trtol=7 let a step cross a detector edge, and the pump stayed on for a whole cycle.
    return transistor_deck(folder, header, netlist, vdd, None, vctrl, vc1, schedule, "settle.txt",
                           title="settling run, phase-domain ring and divider", core_file=core,
                           core_name="cadfrac_core_phase", max_step=max_step, loose_trtol=False, clock=False)


@dataclass
class Schedule:
    """When the transistor run's control script acts.

    close_late: logic cycles that the pump and detector start after the logic enables them.
    ref_delay: s from a detector edge (ref_in falling) to its ref_dtc edge at the first code.
    check: s after a detector edge at which its ref_dtc and fb edges have both come.
    kick, kick_tau: the phase (s) that the ring's start-up kick still adds to the fb edges after one
        that comes t after release is kick exp(-t / kick_tau).
    align_edges: fb edges after the first that must pass before the fine alignment, which is made on the
        detector edge before the loop closes; 0 for no alignment.
    step_cycles: detector edges after the loop closes, at whose check time the step is switched in.
    step: s the reference moves late at the step.
    stop_cycles: detector edges after the loop closes, at whose check time the run ends.
    """

    close_late: int
    ref_delay: float
    check: float
    kick: float
    kick_tau: float
    align_edges: int
    step_cycles: int
    step: float
    stop_cycles: int


ALIGN_MARGIN_S = 0.3e-9
# The divider loads its word a few clock periods before fb and the logic changes it halfway between
# detector edges, so fb may stand this far off its ref_dtc edge before the two pair differently.
PAIRING_S = 7e-9


def alignment_range(check):
    """Shifts of the reference that keep both copies low at the check time (s)."""
    return check - PERIOD / 2 + ALIGN_MARGIN_S, check - EDGE_S - ALIGN_MARGIN_S


def coarse_limit():
    """Largest coarse shift (s) that leaves a time at which both copies of the reference are low."""
    return PERIOD / 2 - EDGE_S - 2 * ALIGN_MARGIN_S


def transistor_deck(folder, header, netlist, vdd, f_vco, vctrl, vc1, schedule, output, title="transistor run",
                    core_file=CORE, core_name="cadfrac_core", logic_file=LOGIC, fabric_vdd="vdd", written=(),
                    max_step=None, loose_trtol=True, clock=True):
    """The whole PLL on transistors. Its control script moves the reference by altering the pulse's delay
    while ref_in is low: once after the first fb edge so that later fb edges fall near their ref_dtc edges
    (coarse), once on the edge before the loop closes onto the measured error (fine), and once by the
    step. written names more vectors to save and write, such as supply currents. The step limit is a
    fiftieth of a VCO period unless max_step is given."""
    max_step = max_step or 1 / (50 * f_vco)
    written = (["xcore.mmd_clk"] if clock else []) + list(written)
    half = vdd / 2
    words = reference_pulse(vdd)
    delay = words[2]
    base = detector_edge(0)
    low, high = alignment_range(schedule.check)
    aligned = schedule.align_edges > 0
    stop = base + (schedule.close_late + schedule.stop_cycles + 12) * PERIOD + 0.5e-6
    reference = [f"vref ref_src 0 pulse({pulse_text(words)})", "rref ref_src ref_in 50"]
    lines = top(title, header, netlist, core_file, core_name, vdd, reference, vctrl, vc1, klu=True,
                logic_file=logic_file, fabric_vdd=fabric_vdd)
    pulse = lambda name: "alter @vref[pulse] = [ " + pulse_text(words[:2]) + f" $&{name} " + pulse_text(words[3:]) + " ]"
    # the pump and detector start at the detector edge 2 + close_late periods after the one that
    # latched the release
    lines += [".control"] + ([XTRTOL] if loose_trtol else []) + [
              "set wr_singlescale", "set wr_vecnames", save_line(written), "",
              "* release",
              f"stop when v(div_en) > {half}",
              f"tran {max_step / 4:.4g} {stop:.6g} 0 {max_step:.4g}",
              "let released = time[length(time) - 1]",
              "echo released_at_s = $&released",
              f"let latched = {base:.6e} + {PERIOD:.6e} * floor((released - {base:.6e}) / {PERIOD:.6e})",
              f"let closing = latched + {(2 + schedule.close_late) * PERIOD:.6e}",
              f"let delay = {delay:.6e}"]
    if aligned:
        lines += ["",
                  "* coarse alignment, after the first fb edge",
                  "delete all",
                  f"stop when v(xcore.fb) > {half}",
                  "resume",
                  "let fb_one = time[length(time) - 1]",
                  "echo first_fb_s = $&fb_one",
                  f"let target = fb_one + {schedule.kick:.6e} * exp(-(fb_one - released) / {schedule.kick_tau:.6e})"
                  f" - {schedule.ref_delay:.6e} - {base:.6e}",
                  f"let coarse = target - {PERIOD:.6e} * floor(target / {PERIOD:.6e} + 0.5)",
                  f"let coarse = min(max(coarse, {-coarse_limit():.6e}), {coarse_limit():.6e})",
                  "let later = (coarse + abs(coarse)) / 2",
                  f"let cycle = ceil((fb_one + {ALIGN_MARGIN_S:.6e} - {base:.6e} - later) / {PERIOD:.6e})",
                  f"let moving = {base:.6e} + cycle * {PERIOD:.6e} + later + {ALIGN_MARGIN_S:.6e}",
                  "stop when time > $&moving",
                  "resume",
                  "let delay = delay + coarse",
                  pulse("delay"),
                  "echo coarse_shift_s = $&coarse",
                  "",
                  "* fine alignment, on the edge before the loop closes, once the words pair as in lock",
                  f"let checking = closing + coarse - {PERIOD - schedule.check:.6e}",
                  f"if checking < fb_one + {schedule.align_edges * PERIOD:.6e}",
                  "  echo the loop closes before the fine alignment",
                  "  quit",
                  "end",
                  "delete all",
                  "stop when time > $&checking",
                  "resume",
                  f"meas tran ref_last when v(xcore.ref_dtc)={half} rise=last",
                  f"meas tran fb_last when v(xcore.fb)={half} rise=last",
                  "let error = fb_last - ref_last",
                  "echo fine_error_s = $&error",
                  f"let shift = error + {schedule.kick:.6e} * exp(-(fb_last - released) / {schedule.kick_tau:.6e})",
                  f"if shift < {low:.6e}",
                  "  echo the fb edge is too early to align",
                  "  quit",
                  "end",
                  f"if shift > {high:.6e}",
                  "  echo the fb edge is too late to align",
                  "  quit",
                  "end",
                  "let delay = delay + shift",
                  "let closing = closing + coarse + shift",
                  pulse("delay"),
                  "echo align_shift_s = $&shift"]
    lines += ["",
              "* step",
              "delete all",
              f"let stepping = closing + {schedule.step_cycles * PERIOD + schedule.check:.6e}",
              "stop when time > $&stepping",
              "resume",
              f"let delay = delay + {schedule.step:.6e}",
              pulse("delay"),
              "echo closed_at_s = $&closing",
              "echo step_at_s = $&stepping",
              "",
              "* end",
              "delete all",
              f"let ending = closing + {schedule.stop_cycles * PERIOD + schedule.check:.6e}",
              "stop when time > $&ending",
              "resume",
              "rusage time totiter tranpoints traniter",
              write_line(output, [f"v({name})" if name.startswith("xcore.") else name for name in written]),
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"
