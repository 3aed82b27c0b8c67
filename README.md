# cadfrac

cadfrac is a fractional-N clock PLL for the fabric of a network-on-chip die, in SKY130 at 1.8 V. It
makes 600 to 800 MHz from a 50 MHz reference at the sign-off corners. Away from them the DTC's span
follows the bias current, and calibration fails on part of the band at both ends of the temperature
range even on typical silicon (at 1.8 V below 638 MHz at 125 C and above 709 MHz at -40 C), and on
every channel at ff and 125 C and at ss, -40 C and 1.71 V. That is open. A four-stage differential
ring of dual-delay-path cells, with a 3-bit MIM band bank, is locked by a charge-pump loop of about
2 MHz bandwidth. The divider alternates between N and N+1 under a first-order accumulator, and an
8-bit DTC delays the reference by the accumulator's residue, so the detector sees almost none of the
fractional ramp. The logic calibrates the loop by itself: it searches the band, presets the control
voltage, trims the pump for the measured Kvco, sets the DTC's span and gain, and keeps the gain right
with sign-data LMS. A standby keeps every code, so a wake needs no new search. Every circuit is
hand-written SPICE on the kit's devices, and the logic is SystemVerilog.

Every block exists in transistors, and the loop model is fitted to them at each corner. The DTC, whose
capacitance sets the fractional spurs, is drawn (`layout/dtc.py`) and passes its own configuration on
the extracted layout, but the loop's benches still simulate its schematic from before the drawing's
fixes. The standby path is built in the logic but not yet on transistors, and the rows still missed
are listed in `signoff/pending` with their best figures.

## Block diagram

```
ref_in -> refbuf -> ref_clk -+-> dtc -> ref_dtc -> pfd -> up/dn -> cp -> vctrl -> vco ==+==> outbuf -> clk_out
                             |    ^ code            ^ fb    |      filter, preset      |
                             |    |                 |       +-> early, inwin           +==> divbuf -> mmd -> fb
                             +-> clk_logic (inverted) -> logic: accumulator, DTC code, registers
```

| Block | File | What it is |
|---|---|---|
| refbuf | spice/refbuf.spice | AC-coupled self-biased inverter, then two inverters |
| dtc | spice/dtc.spice | starved inverter into 255 switched 2 um MIM units and a restoring inverter; its current is mirrored from the constant-gm generator, with a 4-bit span trim |
| pfd | spice/pfd.spice | two kit dfrtp_1 with a delayed reset, a sign arbiter (early), and a window flag (inwin) whose delay is starved from the bias |
| cp | spice/cp.spice | cascoded current-steering pump, dummy held at vctrl by a unity-gain buffer, replica loop for matching, 4-bit trim, tristate, preset switches |
| loop_filter | spice/loop_filter.spice | R1 11.5 kohm in two halves, C1 60 pF, C2 2.4 pF of res_high_po and cap_mim_m3_1, and the wake gear's transmission gate across the half next to C1 |
| vco | spice/vco.spice | four dual-delay-path cells with degenerated vctrl loads, thermometer-decoded 3-bit MIM band bank, PMOS header |
| divbuf, outbuf | spice/divbuf.spice, spice/outbuf.spice | differential-to-CMOS buffers; outbuf's enable is retimed by its own clock; clk_out is designed for 50 fF and a kit buf_8, so a larger clock load needs its own root buffer |
| mmd | spice/mmd.spice | four TSPC 2/3 cells with range extension, and a register that loads the whole word or none of it |
| bias | spice/bias.spice | constant-gm generator with start-up, 32-tap preset ladder |
| logic | rtl/*.sv | sequencer (band search, preset tap, pump trim, DTC span and gain), accumulator, LMS, lock detector, standby controller with the wake gear, reset synchroniser, APB register block |

The analog top is `spice/cadfrac_core.spice`. In the loop bench the logic runs in Icarus through
ngspice's d_cosim, behind kit buffer cells on every crossing (`benches/include/logic.sp`).

## Results

The figures below come from one whole CI run (`.ci/run` on a clean clone of commit d5dcd5b with an empty
HOME, on 8 cores), which ran `signoff run signoff/cadfrac.toml` at the three corners of the
specification: tt (1.8 V, 27 C), ss (1.71 V, 125 C, high R and C) and ff (1.89 V, -40 C, low R and C),
and beside it `signoff run signoff/cadfrac_dtc.toml` on the drawn DTC. Block figures are from the
schematic, except the DTC's own configuration, which runs on Magic's extraction of the drawing. Model
figures come from the sampled z-domain model fitted to the schematic blocks at that corner; jitter is
an estimate from the impulse sensitivity function and .noise. Loop figures come from the loop bench:
calibration from the block fits, a settling run with a phase-domain ring and divider, aligned and with
no step, and about 1 us of the whole PLL on transistors with the logic in Icarus, started in lock at
channel 12.37, with a 0.5 ns step. The spur bench runs refbuf, DTC, detector, pump and filter on
transistors in lock at 16.0 with the ring's measured gain, and the power bench the whole PLL on
transistors at 16.0, started in lock with the logic acting.

| Figure | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| loop locked (settling run and transistor run) | 1 | 1 | 1 | 1 | loop, schematic |
| phase error at the PFD, p-p (ps) | at most 60 | 25.5 | **60.4** | 32.3 | loop, schematic |
| step response against the model, 26 cycles and zero crossing (%) | at most 20 | **21.4** | 8.0 | 9.1 | loop |
| calibrated band, pump trim, DTC span, G | | 2, 6, 7, 249.5 | 4, 10, 8, 231.9 | 0, 4, 2, 250.2 | loop |
| -3 dB bandwidth over 12 to 16 (MHz) | 1.5 to 2.5 | 1.94 to 2.08 | 1.92 to 2.12 | 1.96 to 2.09 | model |
| phase margin (deg) | at least 55 | 66.8 | 65.2 | 66.8 | model |
| random jitter, 10 kHz to 25 MHz (ps rms, estimate) | at most 15 | 1.96 | 2.33 | 3.41 | model |
| fractional spur, worst channel (dBc) | at most -30 | -45.4 | -46.9 | -48.2 | model |
| fractional spur, three mismatch samples at tt (dBc) | at most -30 | -32.0, -31.6, -31.6 | | | model |
| reference spur at 16.0 (dBc) | at most -35 | -91.9 | -83.7 | -88.7 | spur, schematic |
| reference spur, five mismatch samples at tt (dBc) | at most -35 | -79.9, -77.6, -81.8, -87.7, -81.8 | | | spur, schematic |
| supply power at 800 MHz (mW) | at most 22 | 12.03 | | | power, schematic |
| relock after a wake, with the wake gear (us) | at most 4 | 1.94 | 3.42 | 1.98 | model |
| channels where calibration fails | 0 | 0 | 0 | 0 | model |
| lowest frequency, lowest band (MHz) | at most 600 | 380.2 | 293.4 | 518.8 | vco |
| highest frequency, highest band (MHz) | at least 800 | 1233.6 | 994.2 | 1554.1 | vco |
| least band overlap (%) | at least 10 | 61.0 | 49.8 | 66.0 | vco |
| failed starts from the header | 0 | 0 | 0 | 0 | vco |
| supply pushing (MHz/V, printed) | | 858.6 | 804.7 | 900.6 | vco |
| frequency drift from -40 to 125 C (%, printed) | | 6.2 | 15.2 | -0.6 | vco |
| DTC span at the widest trim (ns) | at least 1.67 | 2.107 | 2.328 | 1.781 | dtc |
| DTC LSB at the calibrated trim (ps) | at most 8.3 | 8.26 | 8.17 | 6.98 | dtc_codes |
| DTC INL (ps) | at most 5 | 1.92 | 3.74 | 2.12 | dtc_codes |
| arbiter offset (ps) | at most 3 | 0.5 | 0.5 | 0.0 | pfd |
| inwin window (ps) | 120 to 180 | 145 | 135 | 145 | pfd |
| dead zone (ps) | at most 1 | 0 | 0 | 0 | pfd |
| up and down mismatch (%) | at most 2 | 0.005 | 0.018 | 0.004 | cp |
| static offset from the pump (ps) | at most 7 | 2.92 | 5.14 | 2.88 | cp |
| MMD ratio errors at 1.25 times the band top | 0 | 0 | 0 | 0 | mmd |
| logic bench failures, unknowns after reset | 0, 0 | 0, 0 | | | logic (RTL) |

Two loop rows miss: the phase error at ss (60.4 ps) and the step response at tt (21.4 %). The
co-simulation wrapper used to let an unknown into the register that holds the pump and detector off
for the first cycles, which gave one spurious cycle of enable before the loop closed (design review
W-5). With that mended, the pump and the detector are enabled together at the close, as the logic
enables them, and the pump's enable transient moves vctrl by about 1.5 mV at the first detector edge
(tt), which the loop takes out over about 15 cycles. The earlier figures of 5.1, 25.5 and 22.6 ps had
rested on the spurious enable. Both misses are in `signoff/pending` with their attempts. The relock
row is now met: the wake gear (a transmission gate across the half of R1 next to C1, and a gear output
of the logic that holds the pump at trim 15 and the gate closed for 150 reference cycles after a wake)
is built, and the relock model runs it with its measured share of R1 and the ring's measured start-up
kick. The logic's flow rows have no bench yet, and the offset loop of design review W-4 is reviewed
but not built. The planted faults (LMS residue paired a cycle early, C1 entered as 6 pF, the DTC's
bit-7 switch copied from bit 6, and in the drawn DTC's configuration a unit drawn without its via)
each fail their check. The verdict of the main configuration is SIGNOFF OPEN, and the drawn DTC's
configuration ends SIGNOFF PASS.

The reference spur is far below its limit because the ripple that the pump leaves on vctrl is a
glitch of under 1 ns whose parts nearly cancel. Of the 12.03 mW, the ring takes 7.87 mW and the DTC
2.67 mW (power bench of the run of 084b94e), since its starve current runs all the time to keep the
legs' bias still; the plan's budget for the DTC was 0.3 mW. The drawn DTC and its open cases are
described in `doc/dtc_layout.rst`, the spur bench in `doc/spur.rst` and the power bench in
`doc/power.rst`.

Benches share no results and keep no cache, and the project runs no scheduler of its own: `make
check` runs `signoff run` on the main configuration with 9 jobs, so that the loop's three runs start
first and each planted fault gets three, and on the drawn DTC's with 2 beside it, each under
`/usr/bin/time`, and `.ci/run` prints each configuration's wall time and core-minutes. The command
benches other than the loop and power benches run under `nice`. In the run above `make check` took
51.9 minutes and 380.9 core-minutes on a quiet 8-core machine (the main configuration 51.2 minutes and
369.0 core-minutes, of which the spec check took 2,686 s and the planted faults 385 s, 3 of 3 caught;
the drawn DTC's 10.8 minutes and 11.0 core-minutes). That is over CI's budget of 40 minutes and 300
core-minutes, and further from its aim of 30 and 240. What stands between: the loop bench (its ff run
took 2,470 s of wall time, and its transistor run closes six cycles late because closing earlier with a
vctrl preset failed), the model bench at three corners, again for the C1 fault, and with its three
mismatch samples (each runs the detector, the span scan and the DTC curve decks in full), and signoff
starting runs in the order of the rows, so that the block benches wait behind the loop and model runs
on a machine that is busy throughout. The cuts made so far (the model's tuning of only the bands that
calibration picks, a sensitivity run of 13 kicks, the dtc bench at the widest trim alone, the mmd
bench in two decks, the cp bench at the trims its rows read, a shorter settling run) and the ones tried
and not kept are in `doc/failures.rst`. The whole CI's own last step, the time summary of `make check`,
failed to parse its label in that run (exit 1); it was mended afterwards in `cadfrac/cpu_time.py`, and
its figures above were read from the run's files with the mended script.

A reading of the blocks at temperatures and supplies between the sign-off corners (design review,
cases V-1 to V-5, short runs of the project's benches and decks on the schematic) found that the
DTC's span and the PFD's window follow the constant-gm current, which moves 1.6 times from -40 to
125 C, that the pump's offset grows when cold, and that the ring's top band does not start at ss,
-40 C and 1.71 V. The span trim does not cover the DTC's move, so the PLL does not lock at ff and
125 C, nor at ss, -40 C and 1.71 V. At ff and 125 C the widest span is 0.934 ns at 1.71 V and
0.989 ns at 1.89 V (dtc bench with `--at temp=125`, run on commit 7c60abb), so Tvco / LSB is above
255 on every channel. At ss, -40 C and 1.71 V the narrowest span is 2.848 ns, so the LSB is at least
11.17 ps and Tvco / LSB is below 200 on every channel. At tt and 1.8 V it does not lock below 638 MHz
at 125 C, where the widest span (1.5675 ns) is shorter than the period, nor above 709 MHz at -40 C,
where the sequencer refuses G below 200 (design review V-1 and V-5). Calibration stops in each of
these with cal_fail and every enable low. These are open.

The whole PLL on transistors at ss (`make loop CORNER=ss`) now starts aligned as the loop bench does,
with no step, and runs 200 reference cycles after closing; it has not been run since that change. Its
last run, from 6.1 ns off with a 1 ns step, locked with 65.2 ps p-p over its last 40 cycles, which the
linear model puts at 52.7 ps from the step's own tail. The failures met on the way, and the reasons for
each miss, are in `doc/failures.rst`, and attempts at missed rows are in `doc/attempts/`.

The tuning curves at tt come from the vco bench of the CI run of 084b94e, the phase noise by source
from the model bench's fitted parameters at tt of the same run (25 kicks of the sensitivity run) (an estimate, at channel 13.37), and the
lock transient from the whole transistor run at ss. `cadfrac/plot_tuning.py`,
`cadfrac/model/plot_phase_noise.py` and `cadfrac/plot_lock.py` drew them, and each picture names its
run:

![Tuning curves at tt](doc/plots/tuning.png)

![Phase noise by source at tt (model estimate)](doc/plots/phase_noise.png)

![Lock transient at ss](doc/plots/lock.png)

## Tools

The project needs these on the machine:

- `signoff`, the sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off.
  SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.
- ngspice 45 with XSPICE and d_cosim, and Icarus Verilog (iverilog, vvp, libvvp).
- The SKY130 kit under `$PDK_ROOT` (sky130A, with sky130_fd_pr and sky130_fd_sc_hd).
- Python 3.11 with the packages in `requirements.txt`.

## Use

Two commands do all the set-up on a fresh machine: each makes a Python venv under `build/venv` with
the packages of `requirements.txt` on first use. The main job runs the whole PLL on transistors at
one corner, from the codes that calibration finds there, and prints its figures (about 45 minutes):

    make loop CORNER=tt

The tests run the measurement and logic tests, and then `signoff run` on every configuration in
`signoff/`, printing each one's wall time:

    make check

One bench at one corner runs as `make vco CORNER=ss` (also dtc, pfd, cp, mmd and model). `make loop-
split CORNER=ff` runs the loop bench as CI runs it, `make logic` the cocotb bench of the logic, `make
dtc-gds` draws the DTC into `build/gds/dtc.gds` and runs its configuration (DRC, LVS, extraction and
the static deck), and `python -m cadfrac.model --n 13.37 --spurs` the model alone, printing the
spectrum and the jitter budget. `make tables` writes the gm/ID and delay tables of the kit's devices
to `build/tables` (they are built, not committed).

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, with the reason for each size beside the device |
| benches/ | ngspice decks of the block benches, the loop presets, the behavioural loop |
| rtl/, tb/ | the logic and its co-simulation wrapper |
| cadfrac/ | bench runners, measurements, plots, the table generator |
| layout/ | the drawing script of the DTC and its unit-by-unit LVS schematic |
| signoff/ | the sign-off configurations (the PLL, the drawn DTC), the locked limits and the pending list |
| tests/ | pytest tests of every measurement and of the logic |
| doc/ | design review, design failures, attempts at missed rows, plots |

## References

- N. Kumar and M. Kumar, "Design of CMOS-based low-power high-frequency differential ring VCO",
  International Journal of Electronics Letters, 2018, section 2.3 and Table 1: the dual-delay-path
  delay cell of the VCO.
