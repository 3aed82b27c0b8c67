"""Decks of the model bench. Each includes the corner's header and the blocks' netlist."""

import math

import numpy as np

from cadfrac.model.calibration import mmd_word
from cadfrac.model.spice import bits, instance

WINDOW = (0.2, 0.7)
LEVEL_STEP = 0.05
LEVEL_NS = 7.0
START_NS = 2.0
FIRST_LEVEL_NS = 15.0
SETTLE_NS = 1.5
START_SETTLE_NS = 8.0
EDGE = "100p"


def levels():
    """Control levels of a tuning run, as shares of vdd."""
    count = int(round((WINDOW[1] - WINDOW[0]) / LEVEL_STEP)) + 1
    return np.round(WINDOW[0] + LEVEL_STEP * np.arange(count), 4)


def tuning_stop_ns():
    return FIRST_LEVEL_NS + (len(levels()) - 1) * LEVEL_NS


def level_windows():
    """Measuring window (start, stop) in seconds of each level of a tuning run."""
    windows = []
    for index in range(len(levels())):
        if index == 0:
            start, stop = START_NS + START_SETTLE_NS, FIRST_LEVEL_NS
        else:
            begin = FIRST_LEVEL_NS + (index - 1) * LEVEL_NS
            start, stop = begin + SETTLE_NS, begin + LEVEL_NS - 0.2
        windows.append((start * 1e-9, stop * 1e-9))
    return windows


def _head(title, header, netlist, temp=None, klu=False):
    lines = [f"* {title}", f'.include "{header}"', f'.include "{netlist}"']
    if temp is not None:
        lines.append(f".temp {temp:g}")
    if klu:
        lines.append(".option klu")
    return "\n".join(lines) + "\n"


def _driven(net, value, vdd):
    """A logic input held through 50 ohm and a kit buffer, as the logic would drive it."""
    level = vdd if value else 0
    return (f"v{net}_src {net}_src 0 {level}\nr{net}_src {net}_src {net}_in 50\n"
            f"x{net}_buf {net}_in 0 0 vdd vdd {net} sky130_fd_sc_hd__buf_2\n")


def ring_loads(netlist_text, prefix=""):
    """divbuf and outbuf on ph0, with the MMD's first stage and the fabric clock as their loads."""
    p = prefix
    lines = [
        instance(f"x{p}divbuf", "divbuf", netlist_text,
                 {"in": f"{p}ph0", "inb": f"{p}ph0b", "en": "vdd", "out": f"{p}div_clk", "vdd": "vdd", "vss": "0"}),
        instance(f"x{p}outbuf", "outbuf", netlist_text,
                 {"in": f"{p}ph0", "inb": f"{p}ph0b", "en": "vdd", "out": f"{p}out_clk", "vdd": "vdd", "vss": "0"}),
        f"x{p}load_flop {p}div_clk {p}load_d 0 0 vdd vdd {p}load_q sky130_fd_sc_hd__dfxtp_1",
        f"x{p}load_inv {p}load_q 0 0 vdd vdd {p}load_d sky130_fd_sc_hd__inv_1",
        f"c{p}out {p}out_clk 0 50f",
        f"x{p}fabric {p}out_clk 0 0 vdd vdd {p}fabric_clk sky130_fd_sc_hd__buf_8",
        f"c{p}fabric {p}fabric_clk 0 100f",
    ]
    return "\n".join(lines) + "\n"


def ring(netlist_text, prefix, vctrl, band_nets, enable):
    p = prefix
    nets = {"vctrl": vctrl, "vco_en": enable, "vdd": "vdd", "vss": "0"}
    nets.update(band_nets)
    for phase in range(4):
        nets[f"ph{phase}"] = f"{p}ph{phase}"
        nets[f"ph{phase}b"] = f"{p}ph{phase}b"
    return instance(f"x{p}vco", "vco", netlist_text, nets) + "\n"


TUNING_STEP_PS = 20


def vco_tuning(header, netlist, netlist_text, vdd, bands, temp=None, step_ps=TUNING_STEP_PS):
    """Tuning curve of each band in bands: the ring starts from its header at 0.2 VDD and steps up the window."""
    points = [(0.0, WINDOW[0])]
    for index, level in enumerate(levels()[1:]):
        at = (FIRST_LEVEL_NS + index * LEVEL_NS) * 1e-9
        points.append((at, float(levels()[index])))
        points.append((at + 0.1e-9, float(level)))
    stop = tuning_stop_ns()
    pwl = " ".join(f"{at:.4g} {{{share}*vdd}}" for at, share in points)
    band_nets = {f"band{bit}": f"band{bit}" for bit in range(3)}

    deck = _head("cadfrac model bench: band tuning curves", header, netlist, temp)
    deck += f"""
.param bit0=0 bit1=0 bit2=0
vsupply vdd 0 {vdd}

* control level through 10 ohm, so the varactors' kick does not move it
vlevel level 0 pwl({pwl})
rlevel level vctrl 10

* band word and enable through kit buffers
vb0 b0_src 0 {{bit0*vdd}}
vb1 b1_src 0 {{bit1*vdd}}
vb2 b2_src 0 {{bit2*vdd}}
rb0 b0_src b0_in 50
rb1 b1_src b1_in 50
rb2 b2_src b2_in 50
xb0 b0_in 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
xb1 b1_in 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
xb2 b2_in 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_2
ven en_src 0 pwl(0 0 {START_NS}n 0 {START_NS + 0.1}n {vdd})
ren en_src en_in 50
xen en_in 0 0 vdd vdd vco_en sky130_fd_sc_hd__buf_2

{ring(netlist_text, "", "vctrl", band_nets, "vco_en")}{ring_loads(netlist_text)}
.control
set wr_singlescale
set wr_vecnames
"""
    for band in bands:
        deck += f"""alterparam bit0={band & 1}
alterparam bit1={band >> 1 & 1}
alterparam bit2={band >> 2 & 1}
reset
tran {step_ps}p {stop}n 0 {step_ps}p
wrdata {tuning_file(band, temp)} v(vctrl) v(div_clk)
destroy all
"""
    deck += "quit\n.endc\n.end\n"
    return deck


def tuning_deck(temp):
    return f"tuning_t{int(temp):+d}.sp".replace("+", "p").replace("-", "m")


def tuning_file(band, temp=None):
    return f"tuning_b{band}.txt" if temp is None else f"tuning_b{band}_t{int(temp):+d}.txt".replace("+", "p").replace("-", "m")


GOLDEN = (math.sqrt(5) - 1) / 2


def kick_times(period, kicks=25, spacing=5, settle_cycles=6):
    """Kick k lands settle_cycles + k x spacing cycles in, at a phase that steps by the golden ratio.

    The golden step spreads the kicks over the cycle even when the ring's period differs a little
    from the one assumed here.
    """
    start = (START_NS + START_SETTLE_NS) * 1e-9
    return [start + (settle_cycles + k * spacing + (k * GOLDEN) % 1.0) * period for k in range(kicks)]


def isf(header, netlist, netlist_text, vdd, band, vctrl, period, kicks=25, spacing=5, charge=2e-15,
        steps_per_cycle=200):
    """Two equal rings at one control voltage, one of them kicked at ph0 by small charges.

    Returns the deck and the kick times. The free ring's waveforms also give the bias points of the
    noise deck.
    """
    width = period / 100
    times = kick_times(period, kicks, spacing)
    peak = 2 * charge / width
    points = ["0 0"]
    for at in times:
        points += [f"{at:.6e} 0", f"{at + width / 2:.6e} {peak:.6e}", f"{at + width:.6e} 0"]
    stop = times[-1] + spacing * period
    step = period / steps_per_cycle
    band_nets = bits("band", 3, band)
    deck = _head("cadfrac model bench: impulse sensitivity of the ring", header, netlist)
    deck += f"""
vsupply vdd 0 {vdd}
vcontrol vctrl 0 {vctrl:.6f}
ven en_src 0 pwl(0 0 {START_NS}n 0 {START_NS + 0.1}n {vdd})
ren en_src en_in 50
xen en_in 0 0 vdd vdd vco_en sky130_fd_sc_hd__buf_2

* free ring
{ring(netlist_text, "", "vctrl", band_nets, "vco_en")}{ring_loads(netlist_text)}
* kicked ring
{ring(netlist_text, "k", "vctrl", band_nets, "vco_en")}{ring_loads(netlist_text, "k")}ikick 0 kph0 pwl({' '.join(points)})

.option reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save ph0 ph0b kph0 kph0b ph1 ph1b ph2 ph2b ph3 ph3b xvco.vring
tran {step:.4e} {stop:.6e} 0 {step:.4e}
wrdata isf.txt v(ph0) v(ph0b) v(kph0) v(kph0b)
wrdata cycle.txt v(ph0) v(ph0b) v(ph1) v(ph1b) v(ph2) v(ph2b) v(ph3) v(ph3b) v(xvco.vring)
quit
.endc
.end
"""
    return deck, times


RING_NODES = ("ph0", "ph0b", "ph1", "ph1b", "ph2", "ph2b", "ph3", "ph3b", "xvco.vring")
NOISE_SWEEP = "dec 5 1e3 1e9"


def ring_noise(header, netlist, netlist_text, vdd, band, vctrl, bias_points):
    """Device noise current into ph0 with every ring node held at each bias point of the cycle.

    bias_points is a list of dicts from RING_NODES to volts. The held sources take no part in the
    noise, so the current into ph0's source is what the devices on that node inject.
    """
    band_nets = bits("band", 3, band)
    first = bias_points[0]
    holds = "\n".join(f"vhold{index} {node} 0 {first[node]:.6f}" for index, node in enumerate(RING_NODES))
    deck = _head("cadfrac model bench: ring device noise across the cycle", header, netlist)
    deck += f"""
vsupply vdd 0 dc {vdd} ac 1
vcontrol vctrl 0 {vctrl:.6f}
{ring(netlist_text, "", "vctrl", band_nets, "vdd")}{ring_loads(netlist_text)}
* held nodes; the sense source reads ph0's current as a voltage
{holds}
hsense sense 0 vhold0 1

.control
"""
    for point, values in enumerate(bias_points):
        for index, node in enumerate(RING_NODES):
            deck += f"alter vhold{index} dc = {values[node]:.6f}\n"
        deck += f"""noise v(sense) vsupply {NOISE_SWEEP}
setplot noise1
wrdata ring_noise_{point}.txt onoise_spectrum
setplot const
destroy all
"""
    deck += "quit\n.endc\n.end\n"
    return deck


# DTC

PERIOD_NS = 20.0
DTC_SETTLE_CYCLES = 6
BOW_STEP = 51
CODE_LATE_NS = 0.3


def span_bits(netlist_text):
    """Number of span trim bits the DTC has."""
    from cadfrac.model.spice import subckt_ports
    return sum(1 for port in subckt_ports(netlist_text, "dtc") if port.startswith("span"))


def _word_pwl(values, bit, vdd, late_ns=CODE_LATE_NS):
    """PWL of one bit of a word that takes values[n] for reference cycle n (100 ps edges)."""
    points = [f"0 {vdd if values[0] >> bit & 1 else 0}"]
    for cycle in range(1, len(values)):
        old, new = values[cycle - 1] >> bit & 1, values[cycle] >> bit & 1
        if old != new:
            at = (cycle + 0.5) * PERIOD_NS + late_ns
            points += [f"{at:.4f}n {vdd * old}", f"{at + 0.1:.4f}n {vdd * new}"]
    return " ".join(points)


def dtc_words(sequence):
    """Code and span words of a DTC run: DTC_SETTLE_CYCLES cycles of the first pair, then sequence."""
    pairs = [sequence[0]] * DTC_SETTLE_CYCLES + list(sequence)
    return [code for code, _ in pairs], [span for _, span in pairs]


def _dtc_copy(netlist_text, vdd, sequence, suffix, length):
    """One DTC with its own reference buffer and word sources, padded to length cycles."""
    codes, spans = dtc_words(sequence)
    codes += [codes[-1]] * (length - len(codes))
    spans += [spans[-1]] * (length - len(spans))
    span_count = span_bits(netlist_text)
    if max(spans) >= 1 << span_count:
        raise ValueError(f"span trim {max(spans)} needs more than the DTC's {span_count} bits")
    x = suffix
    nets = {"in": f"ref_clk{x}", "out": f"dtc_out{x}", "vdd": "vdd_dtc", "vss": "0", "nbias": "nbias"}
    nets.update({f"code{bit}": f"code{bit}{x}" for bit in range(8)})
    nets.update({f"span{bit}": f"span{bit}{x}" for bit in range(span_count)})
    text = f"""rref{x} ref_src ref_in{x} 50
{instance(f"xrefbuf{x}", "refbuf", netlist_text, {"ref_in": f"ref_in{x}", "ref_clk": f"ref_clk{x}", "vdd": "vdd", "vss": "0"})}
xclock{x} ref_clk{x} 0 0 vdd vdd clk_logic{x} sky130_fd_sc_hd__inv_2
"""
    for name, count, values in (("code", 8, codes), ("span", span_count, spans)):
        for bit in range(count):
            net = f"{name}{bit}{x}"
            text += (f"v{net} {net}_src 0 pwl({_word_pwl(values, bit, vdd)})\nr{net} {net}_src {net}_in 50\n"
                     f"x{net} {net}_in 0 0 vdd vdd {net} sky130_fd_sc_hd__buf_2\n")
    text += f"""{instance(f"xdut{x}", "dtc", netlist_text, nets)}
xload{x} dtc_out{x} vdd vdd 0 0 vdd vdd load_q{x} sky130_fd_sc_hd__dfrtp_1
cw_out{x} dtc_out{x} 0 3f
"""
    return text


def dtc(header, netlist, netlist_text, vdd, sequence, name, second=None):
    """The DTC, driven by refbuf and loaded by the detector's flip-flop, through a list of (code, span).

    ref_clk rises once a reference period (cycle n at about (n + 1) x 20 ns) and each word changes
    0.3 ns after ref_clk falls, where the logic changes it. With second, a copy b runs a second list
    beside it on the same bias generator, which costs more than a DTC at every step. Writes name.txt
    with ref_clk and dtc_out (and ref_clk_b and dtc_out_b).
    """
    sequences = [sequence] + ([second] if second else [])
    length = max(len(dtc_words(entry)[0]) for entry in sequences)
    stop = (length + 0.75) * PERIOD_NS
    copies = "".join(_dtc_copy(netlist_text, vdd, entry, suffix, length)
                     for entry, suffix in zip(sequences, ("", "_b")))
    vectors = " ".join(f"ref_clk{x} dtc_out{x}" for x in ("", "_b")[:len(sequences)])
    deck = _head("cadfrac model bench: DTC delays", header, netlist)
    deck += f"""
vsupply vdd 0 {vdd}
vdtc vdd_dtc 0 {vdd}

* 50 MHz reference; ref_clk is ref_in inverted
vref ref_src 0 pulse(0 {vdd} {PERIOD_NS / 2}n 100p 100p {PERIOD_NS / 2 - 0.1}n {PERIOD_NS}n)

{_bias_for(netlist_text, "dtc")}
* each copy with its reference buffer and its words through kit buffers
{copies}
* A tight truncation error keeps edge times within 0.5 ps of a 5 ps step at a tenth of the cost.
.option trtol=1 reltol=3e-4
.control
set wr_singlescale
set wr_vecnames
save {vectors}
tran 1n {stop:.1f}n
wrdata {name}.txt {" ".join(f"v({vector})" for vector in vectors.split())}
quit
.endc
.end
"""
    return deck


def _bias_for(netlist_text, cell):
    """The bias generator, when the cell takes its mirror gate. It doubles the DTC deck's cost, so it is
    left out for a DTC that sets its own current."""
    from cadfrac.model.spice import subckt_ports
    if "nbias" not in subckt_ports(netlist_text, cell):
        return ""
    nets = dict(bits("vtap", 5, 0), ladder_en="0", vpre="vpre", nbias="nbias", vdd="vdd", vss="0")
    return "* bias generator, for the starve mirror\n" + instance("xbias", "bias", netlist_text, nets) + "\n"


def dtc_scan_sequence(span_count):
    """Codes 255, 0 and 255 at every span trim.

    The first edge after a trim change is 8 to 10 ps early from the legs' gate charge, so each trim's
    code 0 and its second code 255 are the ones measured.
    """
    return [(code, span) for span in range(1 << span_count) for code in (255, 0, 255)]


def dtc_span_scan(header, netlist, netlist_text, vdd):
    """The span scan, its first half on one copy of the DTC and its second on the other.

    Returns the deck and the two halves of the scan, for span_scan_table.
    """
    scan = dtc_scan_sequence(span_bits(netlist_text))
    half = len(scan) // 2
    parts = (scan[:half], scan[half:])
    return dtc(header, netlist, netlist_text, vdd, parts[0], "dtc_scan", parts[1]), parts


def dtc_codes():
    """Codes that fix the DTC's curve at one trim: every single bit, 255 less every bit, and every
    BOW_STEP-th code for the bow."""
    codes = [0] + [1 << bit for bit in range(8)] + [255] + [255 - (1 << bit) for bit in range(8)]
    codes += [code for code in range(BOW_STEP, 255, BOW_STEP) if code not in codes]
    return codes


def dtc_sweep_sequence(span, codes=None):
    """The given codes (all 256 by default) in turn at one span trim, after two cycles at code 0 for
    the trim to settle."""
    codes = range(256) if codes is None else codes
    return [(0, span)] * 2 + [(code, span) for code in codes]


# detector and pump

DETECTOR_SETTLE_CYCLES = 3
TRIM_SETTLE_CYCLES = 2
FINE_TRIM = 8
SLOPE_PS = (-100, -50, 0, 50, 100)
TRIM_PS = (-100, 0, 100)
# mismatch moves early's threshold by tens of ps, so the sweep reaches out to 40 ps
ARBITER_PS = (-40, -25, -15, -10, -6, -4, -2, 2, 4, 6, 10, 15, 25, 40)
TRISTATE_CYCLES = 3


def detector_schedule(fine_trim=FINE_TRIM, trims=()):
    """One entry a reference cycle: (t(fb) - t(ref) in ps, pump enabled, trim, role).

    The fine part at fine_trim gives the pump's line, balance point and early's threshold, then the
    pump is switched off for its leakage. Each further trim gets a few cycles to settle and a short line.
    """
    schedule = [(0, True, fine_trim, "settle")] * DETECTOR_SETTLE_CYCLES
    schedule += [(delta, True, fine_trim, "line") for delta in SLOPE_PS]
    schedule += [(delta, True, fine_trim, "arbiter") for delta in ARBITER_PS]
    schedule += [(0, False, fine_trim, "off")] * TRISTATE_CYCLES
    for trim in trims:
        if trim == fine_trim:
            continue
        schedule += [(0, True, trim, "settle")] * TRIM_SETTLE_CYCLES
        schedule += [(delta, True, trim, "line") for delta in TRIM_PS]
    return schedule


PUMP_TRIMS = (0, FINE_TRIM, 15)


def pump_trims(header, netlist, netlist_text, vdd, level, trims=PUMP_TRIMS):
    """The pump's source and sink currents into a held vctrl at each trim, one operating point each.

    A trim change inside a transient leaves the cascoded pump settling for several cycles, so the
    trims are stepped between operating points instead. Writes pump_trims.txt.
    """
    deck = _head("cadfrac model bench: pump current at each trim", header, netlist)
    deck += f"""
.param trim={trims[0]} upon=1
vsupply vdd 0 {vdd}
vdig vdig 0 {vdd}
vhold vctrl 0 {level * vdd:.6f}
vhold1 vc1 0 {level * vdd:.6f}
"""
    for bit in range(4):
        deck += (f"vtrim{bit} trim{bit}_src 0 {{{vdd}*(floor(trim/{1 << bit})-2*floor(trim/{2 << bit}))}}\n"
                 f"rtrim{bit} trim{bit}_src trim{bit}_in 50\n"
                 f"xtrim{bit} trim{bit}_in 0 0 vdig vdig trim{bit} sky130_fd_sc_hd__buf_2\n")
    deck += f"""vup up_src 0 {{{vdd}*upon}}
vdn dn_src 0 {{{vdd}*(1-upon)}}
rup up_src up_in 50
rdn dn_src dn_in 50
xup up_in 0 0 vdig vdig up sky130_fd_sc_hd__buf_2
xupb up_in 0 0 vdig vdig upb sky130_fd_sc_hd__inv_2
xdn dn_in 0 0 vdig vdig dn sky130_fd_sc_hd__buf_2
xdnb dn_in 0 0 vdig vdig dnb sky130_fd_sc_hd__inv_2
xcpen vdig 0 0 vdig vdig cpen sky130_fd_sc_hd__buf_2
xquiet 0 0 0 vdig vdig quiet sky130_fd_sc_hd__buf_2
{instance("xcp", "cp", netlist_text, dict(up="up", upb="upb", dn="dn", dnb="dnb", trim0="trim0", trim1="trim1", trim2="trim2", trim3="trim3", cp_en="cpen", preset="quiet", vpre="vpre", vctrl="vctrl", vc1="vc1", nbias="nbias", vdd="vdd", vss="0"))}
{instance("xbias", "bias", netlist_text, dict(bits("vtap", 5, 0), ladder_en="0", vpre="vpre", nbias="nbias", vdd="vdd", vss="0"))}
.control
echo "trim up current" > pump_trims.txt
"""
    for trim in trims:
        for up in (1, 0):
            deck += f"""alterparam trim={trim}
alterparam upon={up}
reset
op
let current = i(vhold)
echo "{trim} {up} $&current" >> pump_trims.txt
"""
    deck += "quit\n.endc\n.end\n"
    return deck


def _edges_pwl(times_ns, vdd, width_ns=PERIOD_NS / 2):
    points = ["0 0"]
    for at in times_ns:
        points += [f"{at:.4f}n 0", f"{at + 0.1:.4f}n {vdd}", f"{at + width_ns:.4f}n {vdd}", f"{at + width_ns + 0.1:.4f}n 0"]
    return " ".join(points)


def detector(header, netlist, netlist_text, vdd, schedule, level, name):
    """PFD, pump, filter and bias, with vctrl and C1 held, stepped through a detector schedule.

    Writes name.txt with the current that the held vctrl takes and early as the logic's buffer passes
    it. The pump's up is driven by the detector's dn and the reverse, as in the core, because Kvco is
    negative. level is vctrl as a share of vdd. Trim and cp_en change halfway between edges.
    """
    ref_ns = [(cycle + 1) * PERIOD_NS for cycle in range(len(schedule))]
    fb_ns = [at + delta / 1000 for at, (delta, *_) in zip(ref_ns, schedule)]
    stop = (len(schedule) + 1) * PERIOD_NS
    enables = [int(on) for _, on, _, _ in schedule]
    trim_words = [trim for _, _, trim, _ in schedule]
    # KLU: the same fit to eight digits in 29 % less time than the default solver (tt). Elsewhere it did
    # not pay: on the DTC decks it saved 7 % and moved edges by up to 0.9 ps, on the vco bench's deck 2 %,
    # and on the cp bench's deck it ran slower, so the other decks keep the default.
    deck = _head("cadfrac model bench: detector and pump charge against arrival difference", header, netlist, klu=True)
    deck += f"""
vsupply vdd 0 {vdd}
vdig vdig 0 {vdd}

* held control voltage and C1 plate; 10 ohm damps the holding sources' trapezoidal ringing
vhold hold 0 {level * vdd:.6f}
rhold hold vctrl 10
vhold1 hold1 0 {level * vdd:.6f}
rhold1 hold1 vc1 10

* enables and trim through kit buffers
vcpen cpen_src 0 pwl({_word_pwl(enables, 0, vdd, late_ns=0)})
"""
    for bit in range(4):
        deck += (f"vtrim{bit} trim{bit}_src 0 pwl({_word_pwl(trim_words, bit, vdd, late_ns=0)})\n"
                 f"rtrim{bit} trim{bit}_src trim{bit}_in 50\n"
                 f"xtrim{bit} trim{bit}_in 0 0 vdig vdig trim{bit} sky130_fd_sc_hd__buf_2\n")
    deck += f"""rcpen cpen_src cpen_in 50
xcpen cpen_in 0 0 vdig vdig cpen sky130_fd_sc_hd__buf_2
xpfden vdig 0 0 vdig vdig pfd_en sky130_fd_sc_hd__buf_2
xquiet 0 0 0 vdig vdig quiet sky130_fd_sc_hd__buf_2

* reference and feedback edges through 50 ohm and equal kit buffers
vref ref_src 0 pwl({_edges_pwl(ref_ns, vdd)})
vfb fb_src 0 pwl({_edges_pwl(fb_ns, vdd)})
rref ref_src ref_in 50
rfb fb_src fb_in 50
xbref ref_in 0 0 vdig vdig ref sky130_fd_sc_hd__buf_2
xbfb fb_in 0 0 vdig vdig fb sky130_fd_sc_hd__buf_2

{instance("xpfd", "pfd", netlist_text, dict(ref="ref", fb="fb", en="pfd_en", up="up", upb="upb", dn="dn", dnb="dnb", early="early", inwin="inwin", nbias="nbias", vdd="vdd", vss="0"))}
xbearly early 0 0 vdig vdig early_logic sky130_fd_sc_hd__buf_2
xbinwin inwin 0 0 vdig vdig inwin_logic sky130_fd_sc_hd__buf_2
{instance("xcp", "cp", netlist_text, dict(up="dn", upb="dnb", dn="up", dnb="upb", trim0="trim0", trim1="trim1", trim2="trim2", trim3="trim3", cp_en="cpen", preset="quiet", vpre="vpre", vctrl="vctrl", vc1="vc1", nbias="nbias", vdd="vdd", vss="0"))}
{instance("xfilter", "loop_filter", netlist_text, dict(vctrl="vctrl", vc1="vc1", gear="0", vdd="vdd", vss="0"))}
{instance("xbias", "bias", netlist_text, dict(bits("vtap", 5, 0), ladder_en="0", vpre="vpre", nbias="nbias", vdd="vdd", vss="0"))}

* The pump's charge is resolved only with steps of a few ps through each pulse, which a tight
* truncation error gives without a small step limit.
.option trtol=1
.control
set wr_singlescale
set wr_vecnames
save i(vhold) early_logic cpen
tran 5p {stop:.1f}n 0 200p
wrdata {name}.txt i(vhold) v(early_logic) v(cpen)
quit
.endc
.end
"""
    return deck


# loop filter

FILTER_HZ = 1e6
GEAR_LEVELS = (0.2, 0.45, 0.7)
GEAR_ON_NS = 5.0
GEAR_OFF_NS = 105.0
GEAR_STOP_NS = 250.0


def loop_filter(header, netlist, netlist_text, vdd):
    """Copies of the filter at 1 MHz, and the gear switch's charge as it closes and opens.

    With the gear open, copy a is driven at vctrl with vc1 held (1/R1 + j w C2) and copy b at vc1 with
    vctrl held (1/R1 + j w C1). Copies g0 to g2 are driven at vctrl with the gear closed, one at each
    of GEAR_LEVELS. Copies q0 to q2 hold both nodes at those levels while the gear closes and opens
    through a kit buffer, and the charge into each holding source is the switch's. Writes filter.txt.
    """
    middle = 0.45 * vdd

    def copy(name, drive, hold, level, gear):
        nets = {"vctrl": f"vctrl_{name}", "vc1": f"vc1_{name}", "gear": gear, "vdd": "vdd", "vss": "0"}
        ac = " ac 1" if drive else ""
        lines = [f"vdrive_{name} {nets[drive]} 0 dc {level:.4f}{ac}" if drive else "",
                 f"vhold_{name} {nets[hold[0]]} 0 dc {level:.4f}",
                 f"vhold1_{name} {nets[hold[1]]} 0 dc {level:.4f}" if len(hold) > 1 else "",
                 instance(f"xfilter_{name}", "loop_filter", netlist_text, nets)]
        return "\n".join(line for line in lines if line) + "\n"

    deck = _head("cadfrac model bench: loop filter admittances and gear switch", header, netlist)
    deck += f"""
vsupply vdd 0 {vdd}
vgear_high gear_high 0 {vdd}
vgear gear_src 0 pwl(0 0 {GEAR_ON_NS}n 0 {GEAR_ON_NS + 0.1}n {vdd} {GEAR_OFF_NS}n {vdd} {GEAR_OFF_NS + 0.1}n 0)
rgear gear_src gear_in 50
xgear gear_in 0 0 vdd vdd gear sky130_fd_sc_hd__buf_2

* gear open
{copy("a", "vctrl", ["vc1"], middle, "0")}{copy("b", "vc1", ["vctrl"], middle, "0")}
* gear closed
"""
    for index, share in enumerate(GEAR_LEVELS):
        deck += copy(f"g{index}", "vctrl", ["vc1"], share * vdd, "gear_high")
    deck += "\n* gear switched\n"
    for index, share in enumerate(GEAR_LEVELS):
        deck += copy(f"q{index}", None, ["vctrl", "vc1"], share * vdd, "gear")
    admittances = " ".join(f"real(y{name}) imag(y{name})" for name in ("a", "b", "g0", "g1", "g2"))
    deck += f"""
.control
ac lin 1 {FILTER_HZ:g} {FILTER_HZ:g}
"""
    for name in ("a", "b", "g0", "g1", "g2"):
        deck += f"let y{name} = -i(vdrive_{name})\n"
    deck += f"print {admittances} > filter.txt\n"
    deck += f"tran 20p {GEAR_STOP_NS:g}n 0 1n\n"
    charges = []
    for index in range(len(GEAR_LEVELS)):
        for node, source in (("vctrl", f"vhold_q{index}"), ("vc1", f"vhold1_q{index}")):
            for edge, start, stop in (("on", 0.0, GEAR_OFF_NS - 5), ("off", GEAR_OFF_NS - 5, GEAR_STOP_NS)):
                name = f"q{edge}_{node}{index}"
                deck += f"meas tran {name} integ i({source}) from={start:g}n to={stop:g}n\n"
                charges.append(name)
    deck += f"print {' '.join(charges)} >> filter.txt\nquit\n.endc\n.end\n"
    return deck


# ring start-up kick

KICK_START_NS = 2.0
KICK_RUN_NS = 80.0
KICK_LEVELS = (0.2, 0.7)


def ring_kick(header, netlist, netlist_text, vdd, points):
    """The ring started from its header on the loop filter, both filter nodes at a start voltage.

    points is a list of (band, vctrl, frequency), run one after another. The pump is off in the first
    cycles of a wake, so it is left out. Writes kick_N.txt with vctrl and vc1 for point N.
    """
    band_nets = {f"band{bit}": f"band{bit}" for bit in range(3)}
    deck = _head("cadfrac model bench: ring start-up kick", header, netlist)
    deck += f"""
.param bit0=0 bit1=0 bit2=0 start=0
vsupply vdd 0 {vdd}
vb0 band0 0 {{bit0*vdd}}
vb1 band1 0 {{bit1*vdd}}
vb2 band2 0 {{bit2*vdd}}
ven en_src 0 pwl(0 0 {KICK_START_NS}n 0 {KICK_START_NS + 0.1}n {vdd})
ren en_src en_in 50
xen en_in 0 0 vdd vdd vco_en sky130_fd_sc_hd__buf_2

{instance("xfilter", "loop_filter", netlist_text, dict(vctrl="vctrl", vc1="vc1", gear="0", vdd="vdd", vss="0"))}
{ring(netlist_text, "", "vctrl", band_nets, "vco_en")}{ring_loads(netlist_text)}
.ic v(vctrl)={{start}} v(vc1)={{start}}
.control
set wr_singlescale
set wr_vecnames
save vctrl vc1
"""
    stop = KICK_START_NS + KICK_RUN_NS
    for index, (band, vctrl, frequency) in enumerate(points):
        step = 1 / (50 * frequency)
        deck += f"""alterparam bit0={band & 1}
alterparam bit1={band >> 1 & 1}
alterparam bit2={band >> 2 & 1}
alterparam start={vctrl:.6f}
reset
tran {step / 4:.4g} {stop:g}n 0 {step:.4g}
wrdata kick_{index}.txt v(vctrl) v(vc1)
rusage time
destroy all
"""
    deck += "quit\n.endc\n.end\n"
    return deck


# ladder taps and the wake preset

PRESET_S = 0.5e-6
TAPS_COUNT = 32


def _ladder_circuit(netlist_text, vdd, tap):
    tap_nets = {f"vtap{bit}": f"vtap{bit}" for bit in range(5)}
    text = f"""
vsupply vdd 0 {vdd}
vdig vdig 0 {vdd}
"""
    for bit in range(5):
        text += (f"vtap{bit}_src vtap{bit}_src 0 {{{vdd}*(floor(tap/{1 << bit})-2*floor(tap/{2 << bit}))}}\n"
                 f"rtap{bit} vtap{bit}_src vtap{bit}_in 50\nxtap{bit} vtap{bit}_in 0 0 vdig vdig vtap{bit} sky130_fd_sc_hd__buf_2\n")
    text += f""".param tap={tap}
vladder ladder_src 0 {vdd}
rladder ladder_src ladder_in 50
xladder ladder_in 0 0 vdig vdig ladder_en sky130_fd_sc_hd__buf_2
vpreset preset_src 0 {vdd}
rpreset preset_src preset_in 50
xpreset preset_in 0 0 vdig vdig preset sky130_fd_sc_hd__buf_2
xquiet 0 0 0 vdig vdig quiet sky130_fd_sc_hd__buf_2
xquietb quiet 0 0 vdig vdig quietb sky130_fd_sc_hd__inv_1

{instance("xbias", "bias", netlist_text, dict(tap_nets, ladder_en="ladder_en", vpre="vpre", nbias="nbias", vdd="vdd", vss="0"))}
{instance("xcp", "cp", netlist_text, dict(up="quiet", upb="quietb", dn="quiet", dnb="quietb", trim0="quiet", trim1="quiet", trim2="quiet", trim3="vdig", cp_en="quiet", preset="preset", vpre="vpre", vctrl="vctrl", vc1="vc1", nbias="nbias", vdd="vdd", vss="0"))}
{instance("xfilter", "loop_filter", netlist_text, dict(vctrl="vctrl", vc1="vc1", gear="0", vdd="vdd", vss="0"))}
"""
    return text


def taps(header, netlist, netlist_text, vdd):
    """The ladder's 32 nodes at one operating point, with the preset switches closed onto the filter.

    No DC current flows through the tap selector, so each node is what vpre gives at that tap.
    """
    nodes = " ".join(f"v(xbias.tap{index})" for index in range(TAPS_COUNT))
    deck = _head("cadfrac model bench: ladder taps", header, netlist)
    deck += _ladder_circuit(netlist_text, vdd, 0)
    deck += f"""
.control
op
print {nodes} > taps.txt
quit
.endc
.end
"""
    return deck


def preset(header, netlist, netlist_text, vdd, tap, start, name):
    """The wake preset: the powered ladder drives vctrl and C1 from a stale start voltage for 0.5 us."""
    deck = _head("cadfrac model bench: wake preset", header, netlist)
    deck += _ladder_circuit(netlist_text, vdd, tap)
    deck += f"""
.ic v(vctrl)={start:.4f} v(vc1)={start:.4f}
.control
set wr_singlescale
set wr_vecnames
save vctrl vc1 vpre
tran 1n {PRESET_S * 1.2:.3e} 0 5n
wrdata {name}.txt v(vctrl) v(vc1) v(vpre)
quit
.endc
.end
"""
    return deck


# pump and reference buffer noise

def pump_noise(header, netlist, netlist_text, vdd, trim, level):
    """Current noise into vctrl with up and dn both on, as in lock during the reset pulse.

    The dummy branch is held at vctrl, which is where the replica amplifier keeps it, so the amplifier
    sits at its balance as it does between pulses. Writes pump_noise.txt.
    """
    trims = bits("trim", 4, trim, "vdd", "0")
    deck = _head("cadfrac model bench: pump current noise", header, netlist)
    deck += f"""
vsupply vdd 0 dc {vdd} ac 1
vhold vctrl 0 {level * vdd:.6f}
vhold1 vc1 0 {level * vdd:.6f}
vdummy xcp.dummy 0 {level * vdd:.6f}
hsense sense 0 vhold 1
{instance("xcp", "cp", netlist_text, dict(trims, up="vdd", upb="0", dn="vdd", dnb="0", cp_en="vdd", preset="0", vpre="vpre", vctrl="vctrl", vc1="vc1", nbias="nbias", vdd="vdd", vss="0"))}
{instance("xbias", "bias", netlist_text, dict(bits("vtap", 5, 0), ladder_en="0", vpre="vpre", nbias="nbias", vdd="vdd", vss="0"))}
.control
noise v(sense) vsupply {NOISE_SWEEP}
setplot noise1
wrdata pump_noise.txt onoise_spectrum
quit
.endc
.end
"""
    return deck


REFBUF_NODES = ("xrefbuf.first",)


def refbuf_noise(header, netlist, netlist_text, vdd):
    """Noise of the reference buffer's first stage at its self-biased trip point, and its edge rate.

    Writes refbuf_noise.txt (the total noise at that node) and refbuf_edges.txt (two reference
    cycles, for the slew at the trip point).
    """
    deck = _head("cadfrac model bench: reference buffer noise", header, netlist)
    deck += f"""
vsupply vdd 0 {vdd}
vref ref_src 0 dc 0 ac 1 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rref ref_src ref_in 50
{instance("xrefbuf", "refbuf", netlist_text, {"ref_in": "ref_in", "ref_clk": "ref_clk", "vdd": "vdd", "vss": "0"})}
{instance("xdtc_load", "dtc", netlist_text, _dtc_idle_nets(netlist_text))}
{_bias_for(netlist_text, "dtc")}
xclock ref_clk 0 0 vdd vdd clk_logic sky130_fd_sc_hd__inv_2
.control
op
let trip = v(xrefbuf.first)
print trip > refbuf_trip.txt
noise v(xrefbuf.first) vref dec 10 1e3 1e11
setplot noise2
print onoise_total > refbuf_noise.txt
setplot const
set wr_singlescale
set wr_vecnames
tran 2p 60n 0 20p
wrdata refbuf_edges.txt v(xrefbuf.first)
quit
.endc
.end
"""
    return deck


def _dtc_idle_nets(netlist_text):
    nets = {"in": "ref_clk", "out": "dtc_idle", "vdd": "vdd", "vss": "0", "nbias": "nbias"}
    nets.update(bits("code", 8, 0))
    nets.update(bits("span", span_bits(netlist_text), 0))
    return nets


# fb's delay against the divider's toggle flop

FB_TOGGLE_RELEASE = 5


def fb_toggle(header, netlist, netlist_text, vdd, frequency, ratio=12, divisions=2):
    """The MMD clocked through divbuf at frequency with its word held at ratio, for divisions divisions after
    the first, with fb and div_toggle loaded as in the mmd bench. Writes fb_toggle.txt with clk, fb, div_en
    and div_toggle."""
    period = 1 / frequency
    p, ext = mmd_word(ratio)
    word = dict(bits("p", 4, p), ext="vdd" if ext else "0")
    release = (FB_TOGGLE_RELEASE - 0.6) * period
    stop = (FB_TOGGLE_RELEASE + ratio * (divisions + 1) + 1) * period
    step = period / 50
    deck = _head("cadfrac model bench: fb delay against the toggle flop", header, netlist, klu=True)
    deck += f"""
vsupply vdd 0 {vdd}

* differential clock into divbuf through 50 ohm
vclkp clkp_src 0 pulse(0 {vdd} 0 {EDGE} {EDGE} {period / 2 - 100e-12:.6e} {period:.6e})
vclkn clkn_src 0 pulse({vdd} 0 0 {EDGE} {EDGE} {period / 2 - 100e-12:.6e} {period:.6e})
rclkp clkp_src clkp 50
rclkn clkn_src clkn 50
{instance("xdivbuf", "divbuf", netlist_text, {"in": "clkp", "inb": "clkn", "en": "vdd", "out": "clk", "vdd": "vdd", "vss": "0"})}

ven en_src 0 pwl(0 0 {release:.6e} 0 {release + 100e-12:.6e} {vdd})
ren en_src en_in 50
xen en_in 0 0 vdd vdd div_en sky130_fd_sc_hd__buf_2
{instance("xmmd", "mmd", netlist_text, dict(word, clk="clk", div_en="div_en", fb="fb", div_toggle="div_toggle", vdd="vdd", vss="0"))}

* the detector's input flop and the logic's buffer
xfb_load fb vdd vdd 0 0 vdd vdd fb_q sky130_fd_sc_hd__dfrtp_1
xtoggle_load div_toggle 0 0 vdd vdd toggle_out sky130_fd_sc_hd__buf_2

.control
set wr_singlescale
set wr_vecnames
save clk fb div_en div_toggle
tran {step / 4:.4g} {stop:.6e} 0 {step:.4g}
wrdata fb_toggle.txt v(clk) v(fb) v(div_en) v(div_toggle)
quit
.endc
.end
"""
    return deck
