# cadfrac

cadfrac is a fractional-N clock PLL for the fabric of a network-on-chip die, in SKY130 at 1.8 V. It
makes 600 to 800 MHz from a 50 MHz reference, over -40 to 125 C. A four-stage differential ring of
dual-delay-path cells, with a 3-bit MIM band bank, is locked by a charge-pump loop of about 2 MHz
bandwidth. The divider alternates between N and N+1 under a first-order accumulator, and an 8-bit
DTC delays the reference by the accumulator's residue, so the detector sees almost none of the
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
| divbuf, outbuf | spice/divbuf.spice, spice/outbuf.spice | differential-to-CMOS buffers; outbuf's enable is retimed by its own clock |
| mmd | spice/mmd.spice | four TSPC 2/3 cells with range extension, and a register that loads the whole word or none of it |
| bias | spice/bias.spice | constant-gm generator with start-up, 32-tap preset ladder |
| logic | rtl/*.sv | sequencer (band search, preset tap, pump trim, DTC span and gain), accumulator, LMS, lock detector, standby controller with the wake gear, reset synchroniser, APB register block |

The analog top is `spice/cadfrac_core.spice`. In the loop bench the logic runs in Icarus through
ngspice's d_cosim, behind kit buffer cells on every crossing (`benches/include/logic.sp`).

## Results

The figures below come from one whole CI run (`.ci/run` on a clean clone of commit 084b94e, on 8
cores, 3,000 s in all), which ran `signoff run signoff/cadfrac.toml` at the three corners of the
specification: tt (1.8 V, 27 C), ss (1.71 V, 125 C, high R and C) and ff (1.89 V, -40 C, low R and C),
and beside it `signoff run signoff/cadfrac_dtc.toml` on the drawn DTC. Block figures are from the
schematic, except the DTC's own configuration, which runs on Magic's extraction of the drawing. Model
figures come from the sampled z-domain model fitted to the schematic blocks at that corner; jitter is
an estimate from the impulse sensitivity function and .noise. Loop figures come from the loop bench:
calibration from the block fits, a settling run with a phase-domain ring and divider, and about 0.9 us
of the whole PLL on transistors with the logic in Icarus, started in lock at channel 12.37, with a
0.5 ns step. The spur bench runs refbuf, DTC, detector, pump and filter on transistors in lock at
16.0 with the ring's measured gain, and the power bench the whole PLL on transistors at 16.0, started
in lock with the logic acting.

| Figure | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| loop locked (settling run and transistor run) | 1 | 1 | 1 | 1 | loop, schematic |
| phase error at the PFD, p-p (ps) | at most 60 | 5.1 | 25.5 | 22.6 | loop, schematic |
| step response against the model (%) | at most 20 | 9.4 | 5.4 | 7.2 | loop |
| calibrated band, pump trim, DTC span, G | | 2, 6, 7, 249.5 | 4, 10, 8, 231.8 | 0, 4, 2, 250.3 | loop |
| -3 dB bandwidth over 12 to 16 (MHz) | 1.5 to 2.5 | 1.93 to 2.08 | 1.92 to 2.12 | 1.96 to 2.09 | model |
| phase margin (deg) | at least 55 | 66.8 | 65.2 | 66.8 | model |
| random jitter, 10 kHz to 25 MHz (ps rms, estimate) | at most 15 | 1.98 | 2.34 | 3.34 | model |
| fractional spur, worst channel (dBc) | at most -30 | -45.4 | -46.6 | -48.2 | model |
| fractional spur, three mismatch samples at tt (dBc) | at most -30 | -32.0, -31.6, -31.6 | | | model |
| reference spur at 16.0 (dBc) | at most -35 | -92.0 | -86.4 | -91.2 | spur, schematic |
| reference spur, five mismatch samples at tt (dBc) | at most -35 | -80.1, -78.8, -81.3, -89.8, -81.3 | | | spur, schematic |
| supply power at 800 MHz (mW) | at most 22 | 12.03 | | | power, schematic |
| relock after a wake (us) | at most 4 | **4.10** | **6.30** | 2.62 | model |
| channels where calibration fails | 0 | 0 | 0 | 0 | model |
| lowest frequency, lowest band (MHz) | at most 600 | 380.3 | 293.4 | 518.8 | vco |
| highest frequency, highest band (MHz) | at least 800 | 1233.6 | 994.2 | 1554.1 | vco |
| least band overlap (%) | at least 10 | 61.0 | 49.8 | 66.0 | vco |
| failed starts from the header | 0 | 0 | 0 | 0 | vco |
| supply pushing (MHz/V, printed) | | 858.6 | 804.7 | 894.0 | vco |
| frequency drift from -40 to 125 C (%, printed) | | 6.2 | 15.2 | -0.6 | vco |
| DTC span at the widest trim (ns) | at least 1.67 | 2.107 | 2.328 | 1.781 | dtc |
| DTC LSB at the calibrated trim (ps) | at most 8.3 | 8.26 | 8.17 | 6.98 | dtc_codes |
| DTC INL (ps) | at most 5 | 1.92 | 3.74 | 2.12 | dtc_codes |
| DTC span at trim 0, drawn DTC (ns) | at least 1.67 | 2.182 | 2.401 | 1.873 | static deck, extracted |
| DTC INL at trim 0, 14 codes, drawn DTC (ps, printed) | | 3.09 | 1.47 | 4.65 | static deck, extracted |
| arbiter offset (ps) | at most 3 | 0.5 | 0.5 | 0.0 | pfd |
| inwin window (ps) | 120 to 180 | 145 | 135 | 145 | pfd |
| dead zone (ps) | at most 1 | 0 | 0 | 0 | pfd |
| Icp at trim 8 (uA) | | 50.2 | 39.9 | 63.1 | cp |
| up and down mismatch (%) | at most 2 | 0.005 | 0.018 | 0.004 | cp |
| static offset from the pump (ps) | at most 7 | 2.92 | 5.14 | 2.88 | cp |
| MMD ratio errors at 1.25 times the band top | 0 | 0 | 0 | 0 | mmd |
| logic bench failures, unknowns after reset | 0, 0 | 0, 0 | | | logic (RTL) |

Relock misses at tt and ss. The ring drifts by +418 ppm/K at tt and +1027 ppm/K at ss, so after a
wake at the other end of the temperature range the kept tap is 0.29 V and 0.44 V from the lock
point. The plan's wake gear (pump at full trim and half of R1 for 150 cycles) gives 1.82 and 3.30 us
in the model, but it is not built. The logic's flow rows have no bench yet. The planted faults (LMS
residue paired a cycle early, C1 entered as 6 pF, the DTC's bit-7 switch copied from bit 6, and in the
drawn DTC's configuration a unit drawn without its via) each fail their check. Every open item, with
its best figure, is in `signoff/pending`, so the verdict of the main configuration is SIGNOFF OPEN,
and the drawn DTC's configuration ends SIGNOFF PASS.

The reference spur is far below its limit because the ripple that the pump leaves on vctrl is a
glitch of under 1 ns whose parts nearly cancel. Of the 12.03 mW, the ring takes 7.87 mW and the DTC
2.67 mW, since its starve current runs all the time to keep the legs' bias still; the plan's budget
for the DTC was 0.3 mW. The drawn DTC and its open cases are described in `doc/dtc_layout.rst`, the
spur bench in `doc/spur.rst` and the power bench in `doc/power.rst`.

The run took 3,000 s (50.0 minutes; spec check 2,379 s, planted faults 592 s, the drawn DTC's
configuration 576 s beside them). That is over CI's 45-minute aim on this machine, and CI has since
grown slower and has failed twice on another machine by a time-out (`doc/failures.rst`): first with
every run started at once, which filled the machine's memory, and then with a model sample past 60
minutes in a run that is bound by the machine's CPU. `make check` now lets signoff start 12 runs at
once, keeps the command benches' ngspice runs to 12 slots with the loop and power benches first
(`cadfrac/slots.py`), and keeps the result of every block deck by the content of what it simulates
(`cadfrac/deck_cache.py`), so that the DTC's span scan runs once a corner for the model, dtc, loop and
power benches, and the planted faults rerun only the decks that their patch reaches (faults 305 s
against 1,434 s). The configuration keeps `patience = 2`, a 60-minute time-out for the loop and model
benches: in the last CI run here the loop bench at ff took 50.2 minutes, and in an earlier one the
model bench at ff 46.5 minutes, two to three times their own time, so a slower machine may still pass
that time-out; the margin is open with the CPU time. `.ci/run` on a clean clone of 1d6b3a6 with an
empty HOME passed (exit 0) in 5,524 s (92.1 minutes; spec check 5,204 s, planted faults 268 s, 3 of 3
caught; the drawn DTC's configuration SIGNOFF PASS in 736 s beside them), with 29 of 33 items met and
the four misses in `signoff/pending`. The figures of that run are those of the table above within the
last digit (loop 5.05, 25.49 and 22.62 ps p-p; model error 9.4, 5.4 and 7.2 %; power 12.03 mW; DTC
span 2.108, 2.327 and 1.781 ns). A process monitor counted 665 CPU-minutes for the whole run (722 in
the run before, of 61dccc1); the detector deck's KLU solver took it from 3.7 to 2.5 CPU-minutes a
run on average. CI is far over its 45-minute aim: the spec check alone needs over 600 CPU-minutes of this
machine, of which the loop bench takes a third and the model bench another third, and cutting that
is open. Attempts to shorten the loop bench's transistor run (a looser step limit, device bypass)
moved its figures and were not kept (`doc/failures.rst`, and the transistor run in `doc/loop.rst`).

A reading of the blocks at temperatures and supplies between the sign-off corners (design review,
cases V-1 to V-4) found that the DTC's span and the PFD's window follow the constant-gm current,
which moves 1.6 times from -40 to 125 C, that the pump's offset grows when cold, and that the ring's
top band does not start at ss, -40 C and 1.71 V. These are open.

The whole PLL on transistors at ss (`make loop CORNER=ss`, 2.5 us with a 1 ns step at 0.88 us, 43
minutes, run on the loop bench's code before the model's cheaper decks were merged) locked, with 65.2
ps p-p over the last 40 cycles, a mean of -61.1 ps and a worst cycle of -97.4 ps. Its judged window
ends 1.6 us after the step, and the cause of its mean offset has not been looked into yet. The failures met on the way, and the reasons for each miss, are in
`doc/failures.rst`, and attempts at missed rows are in `doc/attempts/`.

The tuning curves at tt come from the vco bench of the CI run above, the phase noise by source from
the model bench's fitted parameters at tt of the same run (an estimate, at channel 13.37), and the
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
