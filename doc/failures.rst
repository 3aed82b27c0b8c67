Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Figures name the bench and
corner that showed them; all are schematic simulations unless they say otherwise.

VCO
---

In-phase oscillation
   With weak cross-coupling (w=0.42, l=0.5) band 7 at 0.325 VDD fell into an oscillation with ph0
   equal to ph0b, even after a differential start. The cells have no tail, and the skewed path
   reinforces the common mode. The cross-coupled NMOS pair is now half the input pair's width.

Common-mode start
   Without cross-coupling the ring oscillated in common mode at 0.7 VDD. While vco_en is low, and for
   about 2 ns after it rises, ph0 is held low and ph0b high, so the ring always starts differentially.

Band bank too large
   The first bank gave band 0 from 128 to 294 MHz against band 7's 1290 MHz. The units were made
   smaller, a fixed 18 fF MIM was added at each output, and the whole ring was scaled by two for
   power and noise.

Range at ff
   Band 0 reached only 587 MHz at ff. The bank units were enlarged by 17 %, and the bench step cut
   to 11 ps so that the fastest band still gets 50 steps a cycle.

Header kick read as a control step
   The header's turn-on moves vctrl by about 95 mV through the 1 kohm source resistor, and the
   measurement took it for a control step. Moves within 2 ns of a rising enable are now ignored.

Tuning curve steep at the bottom and flat at the top
   The first ring's vctrl loads fell into weak inversion above about 0.55 VDD and the skewed pair took
   over, so local Kvco ran from about -450 MHz/V near 0.2 VDD to -20 MHz/V near 0.7 VDD, and Kvco/f
   was about -0.55 /V where the loop locked (vco bench, tt). We split the load. A fixed PMOS with
   its gate on vss carries part of the current, and each vctrl load has 580 ohm of res_high_po in its
   source, so its current falls almost linearly with vctrl across the whole window. The skewed pair
   went to twice the minimum length so that it no longer sets the rising edge. Kvco/f at the lock
   points of 600, 700 and 800 MHz is now -0.31 to -0.35 /V at tt, -0.26 to -0.29 /V at ss and -0.36
   to -0.38 /V at ff (vco bench).

Bench time: the sweep was kept
   The vco bench was not cut. Each band's edge points depend on the whole sweep before them, because
   vctrl is driven through 50 ohm while R1 is still charging C1 (at the end of band 0's sweep at tt vctrl
   sits 3.6 mV below its source). We ran band 0 alone at tt in a trial deck with a 25.4 ps step, once
   with the full sweep and once without the eight inner levels. Dropping them moved the points at
   0.7 VDD from 380.295 and 380.269 MHz to 380.360 and 380.307 MHz, and band 0's pushing from 588.2 to
   588.9 MHz/V. Every band's edges feed the overlap row, the pushing band is 3, 5 and 1 at tt, ss and
   ff, and the lock points of 600 to 800 MHz fall in bands 0 to 6, whose Kvco figures the design review
   reads (L-4), so no band can lose levels without moving a row or a printed figure. The bench takes
   3.71, 3.53 and 4.87 core-minutes at tt, ss and ff (``/usr/bin/time`` on ``signoff sim``).

Varactor wells on vctrl
   With the varactor wells tied to vctrl, the varactors raised the frequency as vctrl rose, which
   bent the top of the curve upward once the loads were linearised (up to +0.11 /V at 0.65 VDD in
   an exploration run at ff). The wells now sit on vdd, so a higher vctrl inverts the channel over
   more of each swing and the varactors add to the falling slope near the top of the window.

Uneven band steps
   The binary bank of 1, 2 and 4 units gave steps from 9 % at the top to 18 % at the bottom, because
   a fixed unit counts for less against a larger load. The band code is now decoded inside the VCO
   to a thermometer of seven units that grow by 12.8 %. At 0.45 VDD the steps are 13.3 to 14.6 % at
   tt, 14.4 to 15.5 % at ss (the MIM plates are large there) and 11.2 to 13.6 % at ff. The last unit
   is 10 % larger again, so that band 0 at ff still locks 600 MHz below 0.5 VDD.

Faster when hot
   The linearised ring ran 16 % faster at 125 C than at -40 C (tt) and 23 % faster at ss, with band 4
   held at 0.45 VDD (vco bench). The loads work close to threshold, and their threshold falls as the
   die heats. A 96 um header made it worse, because it starved the ring. We widened the header to
   400 um, strengthened the skewed pair to w=5, halved the pre-discharge pair and trimmed the fixed
   load. The drift is now 6.2 % at tt and -0.6 % at ff, but 15.2 % at ss, which at Kvco/f of -0.28 /V
   is about 0.3 VDD of vctrl. Not fixed: a lock taken at one end of the temperature range at ss cannot
   be held in the same band at the other end. The weaker cross-coupling and low-threshold input or
   latch devices were tried in exploration runs at ss and gave 10 to 17 %.

Supply pushing
   The ring pushes +859 MHz/V at tt (+805 at ss, +894 at ff) with vctrl held, in the band nearest
   700 MHz, about 3.7 times the magnitude of its Kvco. Returning the loop filter to vdd would move vctrl with the
   supply and cancel only the loads' share: in an exploration run at tt (band 3 at 0.45 VDD, 659 MHz)
   pushing fell from 856 to 626 MHz/V with vctrl moved by the same step as the supply. The rest
   comes from the fixed load, the skewed pair and the input pair, whose drive follows the supply.
   Not fixed: the ring needs its own regulated supply to do much better.

Slowest band measured in a short window
   The bench holds each level for 11 ns to stay within its time, which leaves about 8 ns to measure
   after the step. The lowest band at ss runs near 290 MHz, about 2.3 periods, so the measurement
   uses both the rising and the falling edges of divbuf's clock and needs only one whole period of
   each.

DTC and reference buffer
------------------------

Open legs kicked the reference
   The span switches sat on the source side, so floating sources charged through Cgs at every edge
   and kicked nref by 67 mV. The switches moved to the drain side.

Bow from the tail step
   The tail jumped from 0 to 0.8 V at every edge and kicked nref through Cgd, bending the delay curve
   by 260 ps. A cascode now limits the leg drains' swing to 0.2 V.

Bit weights 8 % apart
   The junction perimeter per unit changed with the finger count. Junction areas are now given per
   unit, with one device per bit.

Memory of earlier codes
   Open plates floated, were pumped above vdd by switch turn-off and then leaked, so a code's delay
   moved by 15 ps with the codes before it. The plates are now reset to vdd while in is low.
   Tying open plates to the ramp instead halved the span and was dropped.

Model fatal in a wide bin
   pfet_01v8 with 0.5 to 0.84 um fingers in a wide width bin stopped ngspice with "Vsat not positive".
   Each bit device is now one finger.

Slow restoring inverter
   The restoring inverter lagged under the slow ramp and bent the curve by 6 ps. It was upsized, and
   INL fell from 6.4 to 2 ps (dtc bench, tt).

Previous code carried into the next edge
   The legs stopped when the ramp ran out, at a time that grows with code, so code 255 after 254 was
   41 ps later than after code 0. A parking path keeps the legs conducting until in falls, and the
   nref capacitance was cut to 0.2 pF so that the recovery is over before the next ramp.

Span trim too narrow for ff
   The span moved by 3.1 times across corners (ff 0.54 of tt, ss 1.67 of tt) and the 3-bit trim
   covered 2.5 times, so at ff no trim put G between 200 and 255 (widest span about 1.23 ns). The
   starve current came from a resistor, and low R comes with low C at ff, so the two spreads added.
   The current is now mirrored from the constant-gm generator (10.16, 10.27 and 10.24 uA at tt, ss
   and ff in DC runs of the bias block), the 1 um MIM unit became 2 um, and the trim has 4 bits on
   24 fixed legs. The span now moves by 1.3 times from ff to ss, and the trim covers 1.6 times, so the
   widest trim spans 2.11, 2.33 and 1.78 ns at tt, ss and ff (dtc bench).

Code memory through nref
   With the legs stopping when in fell, their drains dropped to 0 V every cycle and came back at the
   next edge, kicking nref by some 35 mV. What was left of the kick at the next edge depended on when
   the last ramp ended, so code 128 was 3.8 ps later after code 255 than after code 0, and a run of
   code 255 after alternating codes drifted by 19 ps over four cycles (quick bench, tt). The design
   of the first loop showed the same 4.2 ps. The starve current now never stops: it is steered into
   the ramp while in is high and the ramp is above the threshold, and into vdd through xnpark the
   rest of the cycle. The parking path of the first loop is kept and now also runs while in is low.
   The same code after 0 and after 255 now differs by less than 0.4 ps at tt and ss.

Bow from the restoring inverter
   Once nothing kicked nref, the curve bowed upward by 14 ps at a 2.1 ns span (tt). The restoring
   inverter's delay after the ramp crosses vdd/2 grows with the ramp time to the power of about 2/3,
   from 240 to 430 ps across the codes, so it is concave in the code. In the first loop's design the
   decaying nref kick bent the other way and hid it. A 1.5 pF fixed load on the ramp narrows the
   range of ramp slopes, and plate switches of 0.6 um a unit lag the ramp by about 60 ps, which takes
   a share of the charge that falls as the load grows and bends the curve back. The dtc bench then
   gives INL of 1.5, 3.5 and 2.4 ps at tt, ss and ff (the worse of code order and channel order at the
   calibrated trim). The residue at ss is a 2.7 ps bow the other way, because the switches slow down
   more than the inverter when hot.

Span change settles in two cycles
   After the trim changes, the first edge is 8 to 10 ps early and the second 0.8 ps, from the gate
   charge of the legs that switch on. The bench measures code 0 on the second cycle of a trim and
   code 255 on the third. Against the third and fourth cycles, which an earlier bench used, the spans
   moved by -1.9 to +0.8 ps at tt, about as much as two runs with different solvers differ.

Bench tolerances
   A 10 ps tstep capped the time step and the dtc bench would have run about 16 minutes, while a 1 ns
   tstep with default tolerances put trim spans out of order by up to 300 ps. The bench uses a 1 ns
   tstep with trtol=1 and reltol=5e-4. Edge times then differ from a run with 5 ps steps by about 1 ps,
   almost all of it common to every code, and two sweeps at different tolerances give INL curves that
   differ by 0.5 ps rms.

Bench time with the bias block
   The bias generator's ladder, decoder and tap switches (some 185 transistors) cost more than a whole
   DTC chain at every time step, and a reference cycle takes about 300 steps, so one cycle costs
   about 1.6 s of CPU with two DTCs. Two copies of the DTC therefore share one bias block and one
   transient. More copies did not pay: in the scan at tt, one copy cost 1.0 s of CPU a copy and
   cycle, two copies 0.68 s and four copies 0.9 s, because a model evaluation got slower as the
   circuit grew.

Bench over CI's time-out
   The dtc bench ran 413 reference cycles in about 11 minutes a corner, and CI runs it six times
   (three corners and the planted bit-7 fault), so on a loaded machine it missed its 30-minute
   time-out at tt. The tolerances could not be eased: reltol=1e-3 or trtol=2 moved single trim
   spans by up to 10 ps, chgtol=1e-13 by 17 ps and device bypass by 3 ps, and a 5 ns tmax saved 1 %
   of the steps. The bench now runs 220 cycles. The widest trim's range comes from the scan rather
   than from a sweep of its own, the two copies split the calibrated sweep and the channel, and a
   trim takes three cycles instead of four. The copies run neighbouring codes (even codes on a, odd
   ones on b) and neighbouring trims, so their ramps end together: a sweep cycle took 232 steps,
   against 281 when the copies ran codes half the range apart. KLU halved the matrix time. At tt the
   run took 4 min 38 s on a machine loaded with seven other simulations, where the old bench took
   11 min.

Copy beside a far code
   With b already in the channel, a's code 255 came out 2.6 ps early at ff, and as the end point of
   the sweep it would have tilted the whole INL line. Both copies now run codes 0 and 255 together,
   and the post fails a run whose copies differ there by more than 2 ps.

Plate lines shared across the array (layout)
   The first drawing joined each bit's bottom plates with one met2 line per bit through all 15 rows,
   because the schematic had one switch and one plate net a bit. The extraction gave 128 fF between
   the bot0 and bot1 lines alone. Every bit's plate net then carried about the same wiring, so an
   open bit-0 unit would have followed the ramp through some 200 fF and its step would have shrunk to
   a few percent of 9.2 fF. Now each unit's plate reaches only its own switch and reset beside it, and
   the LVS schematic of the drawn block groups the two PMOS with their unit. Every extracted plate
   carries 1.54 to 1.63 fF.

Capacitor stub on the vdd ring (layout)
   Narrowing the array's collectors moved the ring's vdd bar onto the met3 stub of the fixed ramp
   capacitor's top plate, which shorted ramp to vdd. Magic's DRC could not see it, LVS did. The array
   now starts 3 um further right.

Reference edge coupled into the output (layout)
   The channel's tracks were first ordered by hand with in next to out, and the extraction gave 7.5 fF
   between them and 5.3 fF from out to pgate. The bias nets now lie together behind the vss and vdd
   tracks, the ramp sits between the code and gate tracks, which hold still while it runs, and the
   tracks are 0.6 um apart. That left 0.11 fF from in to out.

Unit switches in the benches (layout)
   With a switch and a reset for every unit the DTC has 562 PMOS instead of 16. The dtc bench on the
   extracted netlist stopped on a time step too small in the PFD flip-flop that out clocks (at 120 ns,
   and at 51 ns after the tracks were reordered), and a copy of that deck without KLU ran past the
   point. On the unit-by-unit schematic the bench's first run of 24 cycles took 5 minutes at tt, about
   ten times the old bench's rate, so the whole bench would have run some 40 minutes a corner. The
   benches therefore keep the schematic with one switch and one reset a bit and its wire loads, and
   only the drawn block's own range deck runs on the extraction (about 35 s a corner).

Open plates coupled to their neighbours (layout)
   With 1.32 um between neighbouring bottom plates, Magic gave up to 0.152 fF between two plates. An
   open plate floats during the ramp, so its load followed its neighbours' codes, and the static deck
   on the extraction gave 55.8 ps of INL at tt, with a 43.5 ps step from code 127 to 128. A met3 fence
   at vdd now stands between every two columns, which left at most 0.0075 fF a pair. The fence must
   keep 1.34 um from every MIM, so the column pitch grew from 3.6 um to 5.1 um.

Bias stubs across switching tracks (layout)
   The bias PMOS sat in the middle of the PMOS row, and their met1 stubs to the pgate, nref and vcas
   tracks crossed the code and gate tracks (5.5 to 8.4 fF from each bias net to switching nets). A
   change of code kicked nref and pgate. The bias devices and capacitors now sit on their own side of
   the channel, which no switching track reaches, and pgate has a 0.2 pF MIM to vdd beside nref's and
   vcas's MIMs to vss.

Plate reset released late (layout)
   pre carried 338 fF of extracted wiring on a 6 um driver and rose 1.0 ns after in, while ramp_en,
   taken from pre_bar, rose after 0.67 ns. The ramp then ran with some plates still held by their
   resets. The reset drivers are now 4x, and the steering reads pre at the far end of its line through
   an inverter, so ramp_en rises after the last reset is off and park_en follows ramp_en.

Overlapping PMOS and NMOS rows (layout)
   The first split floorplan put the switching NMOS row under the PMOS row. A PMOS stub down to a low
   track and an NMOS stub up to a higher one then met on met1 in the same column, which shorted in to
   every code input (LVS), and met3 stubs at the 0.51 um finger pitch would break met3 spacing. The
   switching NMOS row now starts where the PMOS row ends, and the bias PMOS sit only above the legs,
   whose stubs stop below the bias tracks.

Slow restoring chain on long tracks (layout)
   After the fence and the split floorplan the extracted INL was a smooth 9.6 ps bow at tt. rest,
   drive and out_copy crossed the whole switching side and carried 34, 57 and 45 fF, and the
   restoring inverter (4 um) slowed more on slow ramps than on fast ones. The restoring chain and the
   steering logic now end the PMOS row and start the NMOS row, out_copy is 4x, and the restoring
   inverter and its driver are 8x. With both at 4x the extracted INL at trim 0 was 4.64 ps at tt, and
   the dtc bench on the folded extraction gave 5.38 ps at ff.

Calibrated LSB just over the row at ss
   With the 4x restoring chain the dtc bench at ss found trim 2 with G at 200.1, and its LSB of
   8.329 ps missed the 8.3 ps row. Calibration takes the widest trim with G of at least 200, which at
   600 MHz allows an LSB up to 8.33 ps, so a trim can land in that gap. On a per-bit copy of the drawn
   block with the extracted wire loads, ss moved to trim 3 (8.20 ps).

The drawn block's fixes in the other benches
   The per-bit copy of the drawn block (4x reset drivers, far-end inverter on pre, pgate decoupling, 8x
   restoring chain, extracted wire loads) delays every code by about 1 ns more. In the loop bench at tt
   the settling run, whose release is fixed 2 ns after a reference edge, then started with fb about
   1 ns early instead of 165 ps, and was still 161 ps off at the start of its window (lock needs
   150 ps). In the model bench the third mismatch sample at tt gave -24.4 dBc at 12.00002, because
   calibration took the LSB of span 8 from the trim scan's copy of the DTC (G = 244.72) while the
   model ran the curve of another copy in another deck (LSB 7.22 ps, G = 230.8), and under mismatch the
   two copies differ. The benches therefore keep the old schematic until the settling run's release
   follows the DTC's measured delay and the model takes a span's LSB and curve from one copy.

Calibrating again on the curves moved channels to a trim without a curve
   A second try (not landed) released the settling run where a 0.1 us probe of the
   same deck put its first fb edge 200 ps before ref_dtc, and had the model bench calibrate again on
   the LSBs of the DTC curves it runs. In a CI run by hand, stopped before its loop bench ended, the
   settling run started 200 ps off and locked at tt (94.4 ps peak to peak over its last 40 cycles)
   and ss (64.9 ps), by the bench's lock judgement applied by hand to its waveforms; ff had not
   finished. But in two of the three mismatch samples at tt the new LSBs moved channels 13.5, 14.5 and
   15.25 to span trim 10, whose curve the deck had not run, and the bench stopped; the first sample
   held G at its rail from 15.99609 to 16.0 (5 calibration failures, -31.8 dBc); and the model bench
   at ff ended without figures at about 60 minutes, its time-out, with its DTC curve decks still
   running. The calibration's span and its curves must
   come from one deck (or the curves must follow the span), and the model bench at ff must finish
   within its time-out with the copy, before it can go in.

PFD
---

Model fatal at ss
   The kit's dlygate4sd2 and dlygate4sd3 stop ngspice at ss and 125 C with a BSIM4 fatal in a
   pfet_01v8_hvt bin. The reset and window delays use buf and clkdlybuf4s cells only.

Window read short
   The decision flops were clocked from the reset before the enable gate, and sampled the window
   arbiters too early, so the window read 121 to 128 ps. They are now clocked from reset_b, about
   200 ps later.

Noisy sign
   With ngspice's default truncation error, early flipped at random within 10 ps of equal arrival.
   The pfd bench ran with trtol=1, and early was monotonic at 1 ps steps. It now runs with trtol=2,
   which takes a fifth fewer steps, and early still turns once across the sweep at tt, ss and ff, with
   either value at exactly equal arrival.

Lock held with no feedback clock
   With fb stopped or the PFD disabled, the held inwin stayed 1. A guard now forces inwin low when up
   or dn stays high for more than about 0.95 ns (an in-window pulse lasts at most 0.71 ns at tt),
   until the next reset, and en clears the inwin flop.

up and upb skew
   upb led up by 33 ps. up now passes two inverters and upb an inverter and an always-on
   transmission gate, leaving 10 to 14 ps of skew.

Window spread over corners
   Every delay tried in the first loop followed the process corner by +25 % and -21 % (kit gates,
   res_high_po and MIM alike), so the 150 ps window read 188 ps at ss and 115 ps at ff. The window delay
   is now a stage starved by a mirror of the constant-gm current (see below).

Starved stage alone still followed the gates
   A starved inverter and a restoring inverter, compared with the raw flop outputs, gave a window of over
   200 ps in the pfd bench. Fitting delay = F + K / I over three currents in a short deck gave a gate part
   F of 78 ps at tt and 122 ps at ss, against a starved part that shrinks by 16 % at ss with VDD. Each
   arbiter now compares the late path with a reference path of the same stages unstarved, so most of F
   cancels. In the same deck the window then read 126, 130 and 123 ps at tt, ss and ff, and the gate load
   on the starved node sets the value.

Pump charge scattered at the default tolerance
   At the default reltol the net charge of neighbouring 1 ps trials scattered by more than the step
   itself (local slope from -1.2 to 3.9 times Icp at tt), so no dead zone could be judged. A 20 ps
   maximum step did not help. With reltol=1e-4 the local slope stays between 1.0 and 1.6 times Icp
   outside equal arrival, and the bench keeps that setting at the price of run time.

Arbiter kick near equal arrival
   With the sign arbiter's NANDs on qup and qdn, the charge at ss jumped by about 4 ps worth of Icp between
   -1 and 0 ps and then stayed flat to +1 ps, a dead interval of 1 ps (pfd bench, ss, the row's limit). It
   sits where the arbiter resolves, whose outputs kick its inputs through the gate capacitance. The arbiter
   now has its own buffers on qup and qdn, and the local slope at 0 ps came back to 0.9 to 1.4 times Icp.

Warm-up trial in the dead zone
   The second warm-up trial, at equal arrival 10 ns into the run, read 0.04 fC off the later trial at
   the same arrival difference (ss), and averaging the two left one interval below half of Icp. The
   dead zone now uses only the trials after the warm-up.

Dead zone from the dummy's recovery
   With the cascoded pump the pfd bench read a dead zone of 2 ps at tt and ff and 6 ps at ss. The flat
   pieces were not at equal arrival but at -30 to -24 ps and -10 to -5 ps, the first trials after the
   window's fb-first steps. Those steps put one-sided pulses into the pump every 5 ns and pulled the
   dummy 5 mV below vctrl at ss, because the dummy buffer's output resistance is about 1/gm. The dummy
   came back with a time constant of about 45 ns, so a charge that drifted with time was read as a flat
   slope against arrival. The sweep now takes each step on both sides in turn, from equal arrival
   outwards, and the window's steps come last. The dead zone then read 0 ps at tt and ss, with the local
   slope between 0.72 and 1.45 times the pump's gain. In the loop the pulses are one-sided only while it
   acquires, so the pump was left as it is.

Bench time spent on cycles that no row reads
   The pfd bench ends with one cycle with fb back and two with en low, which give only the printed
   ``standby_errors``. Dropping them stopped the run at 370 ns in place of 430 ns with every other
   figure unchanged at tt, ss and ff, but it saved only 4.4 % of the time points (15,593 against
   16,306 at tt), less than the spread of CPU time on the shared machine, and it would have left no
   run in which en low clears inwin. The cycles were kept.

MMD
---

Check refused changes near fb
   The first mmd bench set the register's timing from tt, refused any word change within 250 ps of fb and
   otherwise expected the word on the pins at fb. At ss the register samples more than 300 ps after fb,
   so it counted 10 errors that were the check's. The bench now measures the register's aperture at its
   corner and allows either word for a change inside it.

Mixed word at ss
   With the aperture in the check, 7 divisions at ss still counted 15 where 13 or 14 was allowed. From 13
   to 14 p0 falls while p1 rises, and the TSPC register took a rising bit up to 20 ps after its clock
   edge but needed a falling bit 70 ps before it, so a change in between loaded a mix of the two words.
   The register is now loaded as a whole or not at all: a take flop samples on m0 whether the pins
   differ from the register, and only then is the register clocked.

Second change caught by the gated register
   The first whole-word register clocked itself from the pins, about 250 ps after take. The bench moves
   the word 0.5 cycles before one fb edge and again 0.5 cycles after it, so the second change reached the
   register in that gap and the division took it (1 error at tt, 3 at ss). Staging flops now take the
   pins and the register loads from them. Clocked four gates after m0 (about 320 ps at ss), the staging
   flops still took a change 283 ps after m0 (1 error at ss), so their clock now comes from a 4x NAND two
   gates after m0 (195 ps at ss).

Falling bit late into the register
   With the register fed from the staging flops' true outputs, a falling bit arrived 29 ps before the
   register clock at tt, too late for the register's slow (PMOS) edge, and a whole word loaded as all
   ones. The register now takes the staging flops' inverted outputs, so the slow edge of one meets the
   fast edge of the other, with about 80 ps to spare at tt.

Aperture measured on whole-word changes only
   The first aperture run flipped every bit at once, and gave -112 to -96 ps from m0 at ff. A change of
   p0 alone goes through one NMOS of the comparison's NOR3 and reaches take about 210 ps after the pin,
   so at ff a lone p0 change 149 ps before m0 waited a division (4 errors, mmd bench, ff). The aperture
   run now changes p0 alone as well as the whole word, and the aperture spans both. At ss a lone rising
   p0 must come 400 ps before m0, so the aperture is 232 ps wide there; a faster comparison would narrow
   it, and was not tried.

Bench clock from the ring
   The first bench clocked the divider at a fixed 1.25 GHz. It now runs the ring in band 7 at 0.2 VDD at
   its corner first and clocks the divider at 1.25 times what it measures, and a second pass at 1.1 GHz
   was dropped to keep the run time, leaving a few divisions at 800 MHz for the power figure. With the
   larger register the bench still took 12.5 CPU minutes a corner on a loaded machine, against the
   plan's 2 minutes (see below).

Bench over its time budget
   The mmd bench took 11.6, 13.5 and 10.9 minutes at tt, ss and ff on a loaded machine, most of it in one
   divider run of 74 divisions. The ring now runs for 14 ns, and its first two edges are dropped. The
   aperture is bisected in six short runs of 12 or 8 trials (52 in all, against 164), which leaves it 6
   to 11 ps wider than a full sweep would. A timing run at the fast clock measures the delays from the
   sources to m0 and to the pins, takes 31 and 16, and gives the power at 800 MHz. It runs beside the
   aperture's runs. The divider is then checked in eight runs of six divisions, two at a time, one for
   each pair and each direction of its last change. On a machine loaded with about eight other runs the
   bench took 3.5 to 3.9 minutes a corner, and the old one 10.9 minutes at ff under the same load.

Change after the aperture's end
   The check allowed only the word on the pins at the register edge when no change fell inside the
   aperture, so a change between the aperture's end and m0 would have been counted as due. The old
   bench never placed one there. The check now takes the word on the pins through the aperture.

Second change taken by the staging flops
   The first plan of the shorter bench changed the word just before the aperture and again just after
   its end, at the same edge. Every such division counted the second word (12 where 13 was planned, mmd
   bench, tt). At m0 the take flop sees the first change, and the staging flops, clocked after m0, take
   whatever is on the pins then. The loop changes the word once a division and early in it, so the
   bench now places a change after the aperture's end only at an edge with nothing to load.

Pin edges at two speeds
   With one lead for every word source, changes reached the pins up to 25 ps from where the plan placed
   them (mmd bench, tt), because the kit buffers drive a falling pin about 20 ps later than a rising
   one. That is most of the margin of a change at a quarter of the aperture. The timing run now
   measures both edges and each bit's source leads by its own, which left 11 ps at ss. The bench fails
   when a change lands more than a quarter of the aperture from its place.

Bench too costly for CI
   Almost all of the mmd bench's CPU time is ngspice at its fixed step of a fiftieth of a clock period,
   so the cost follows the simulated time. Two parts of it were read by no row. The timing run went on
   to a division of 31 and to two divisions of 16 at 800 MHz for a power figure, which the power bench
   gives anyway, so the timing run now stops after 13 and 12. The eight divider runs each spent 9 cycles
   before their release and 4 after their last edge, and they now run as four segments in each of two
   decks. Between segments div_en is low for 4.5 cycles with the clock running, the word moves to the next
   segment's first one while the divider is held, and each segment starts from its release as a run of its
   own did. The checked changes, the aperture runs and the step are as before. We ran the old and the new
   bench back to back at each corner (``/usr/bin/time`` over ``signoff sim``, user and system time of the
   children), because the same bench moved by up to 20 % with the machine's load of 15 to 25:

   .. list-table::
      :header-rows: 1

      * - corner
        - time steps, old
        - time steps, new
        - CPU s, old
        - CPU s, new
      * - tt
        - 68,114
        - 60,747
        - 513.2
        - 386.6
      * - ss
        - 67,413
        - 60,688
        - 422.9
        - 364.9
      * - ff
        - 69,006
        - 60,769
        - 499.5
        - 396.3

   That is 23.9 core-minutes before and 19.1 after for the three corners. ratio_errors stays 0 at
   every corner, and divisions_checked falls from 54 to 50 because the timing run no longer checks the
   31 and the 16s. The aperture, the leads and the placement error are unchanged. fb_delay_ps moves by
   at most 0.6 ps, because it is now the median of two decks rather than of eight runs. power_mw is no
   longer printed.

fb delay and the toggle flop
   In the loop bench's transistor run at ff, the phase error showed a pattern at half the reference rate,
   with fb delays of 167 and 175 ps, and the toggle flop was suspected. That run was not repeated here.
   The mmd bench now prints fb's delay from the last clk edge of a division against the state that
   div_toggle holds through the division, compared within each count. On the bench's ideal supply the
   two states differ by -0.1 ps at tt and ff and by 0.0 ps at ss, while fb's delay differs by about 1.2 ps
   between odd and even counts (215.6 and 216.8 ps at tt). The model bench's own deck for the split, a
   held count of 12 at the 13.37 channel's frequency, gives under 0.01 ps at tt and ff. So the MMD on its
   own does not make the pattern, and its source in the loop is not found yet.

Charge pump and bias
--------------------

Beta multiplier at 0.7 uA
   The K=4 devices' drains went to a stray node. The wiring was fixed and Rs set for 10 uA.

Switches without headroom
   NMOS-only or PMOS-only steering switches cannot conduct from 0.36 to 1.26 V. They are transmission
   gates with low-threshold NMOS.

Replica amplifier latch
   A five-transistor replica amplifier with its output on the bias node drove its input device into
   triode at 0.7 VDD, and the dummy latched at 1.5 V. It is now a current-mirror amplifier with
   low-threshold PMOS loads.

Replica offset at the bottom of the window
   A low-threshold NMOS input pair starved its tail at 0.2 VDD, left the dummy 28 mV off vctrl and
   added about 12 fC of edge charge. The input pair is now native (nfet_03v3_nvt, l=0.9).

Up and down mismatch
   Without a matching loop Iup and Idn differed by up to 6 % over the window. The replica amplifier
   now trims the up bias, and the sinks are l=2; the mismatch is 0.41 % at tt (cp bench).

Edge charge
   Steering switches of w=4 doubled the charge injected at each pulse edge, so the first cut went back
   to w=1 NMOS and w=2 PMOS. The 1 to 1.6 fC left per pulse still gave a static offset of 33 ps at tt
   (21 ps at ff, 45 ps at ss). The entries below tell how the redesigned pump got under 7 ps.

Charge sharing on the array nodes
   In the first cut the switches steered the drains of all 23 units and their trim switches, and the
   dummy was held only by the balance of Iup and Idn, so it wandered by tens of mV. The signed charge
   of a lock-like pulse changed sign across the window (+1.26, -1.65 and -0.28 fC at 0.2, 0.45 and
   0.7 VDD, tt). The arrays are now cascoded, so each switch pair sees one cascode drain, a folded
   cascode buffer holds the dummy at vctrl, and a full replica of the arrays closes the matching loop.

Sink units in triode
   The first cascode gates put the sink units' drains at 0.05 to 0.09 V. Icp at trim 8 came out 5 %
   low and the trim range was squeezed (59 instead of 72 uA at trim 15), because one cascode carried
   every trim and its Vgs moved with the code. Each trim group now has its own cascode, the groups are
   switched at their gates, and the cascode gates put the units' drains near 0.15 V (sink) and
   VDD - 0.22 V (source) at every code. Icp is 25.1, 50.2 and 72.2 uA at trims 0, 8 and 15 (tt).

Skew of up and upb reaching the switches
   With the NMOS half of each switch timed by upb and the PMOS half by up, the skew of about 40 ps
   from the bench's inverter stand-in left +1.8 fC a pulse at tt. Both halves are now timed by up
   (or dn) alone, and upb and dnb only load a matching gate.

Switch gate charge
   Even with one input, the two gates of a switch pair never move as exact complements, and whatever
   charge their mismatch pushes into vctrl grows with the switch width. With ideal drive, edges of 60
   and 30 ps on the two gates left +1.0 fC with 2 and 8 um switches. Cancelling pairs fix it: each
   copies a steering pair with vctrl and dummy swapped and carries no current, so it returns to vctrl
   the charge the real pair leaves there. Switching the dummy half before and after the main half
   (make before break) was tried first and was worse at both ends of the window (-1.0 fC at 0.7 VDD,
   trim 15, ss).

Cascodes out of saturation at ss
   At 0.2 VDD, trim 15 and ss a 1 um NMOS switch dropped 90 mV and left the sink cascode 0.08 V
   across, and a pulse cost +1.2 fC (23 ps). The switches are now 4 um NMOS and 8 um PMOS and the
   cascodes 2.5 and 3 um a unit, which leaves the cascodes at least 60 mV over their Vdsat at both ends
   of the window at ss.

Dummy buffer offset
   Every millivolt between the dummy and vctrl costs about 0.2 fC a pulse through the steered nodes'
   capacitance. The first buffer, with l=0.5 cascodes, drifted from +0.19 to -0.46 mV across the window,
   and the preset path's leakage into the dummy added 0.17 mV at ss, because a unity-gain buffer's
   output resistance is 1/gm. The buffer now has l=2 cascodes and twice the input pair current, and
   stays within +0.18 and -0.11 mV at every corner.

Preset leakage onto C1
   Counting the current into vc1 as well as vctrl, the preset switches leaked 10 nA onto the filter at
   ss and 125 C while vpre floated near VDD with the ladder off. Each preset path is now two switches
   in series with their middle held at the dummy, and the leakage is 0.7 nA at ss.

Bench operating points
   Each operating point with up or dn held needed gmin stepping, so a DC sweep over the trim codes was
   no faster than separate points. The bench now steps its sources with alter and no reset, and runs
   one copy of the pump for both the preset and the pulse runs, which halved the time of every analysis.
   A 50 ps step limit moved the pulse charge by 0.015 fC against a 10 ps limit, and 20 ps moves it by
   at most 0.005 fC, so the pulse runs use 20 ps.

False leakage in the bench
   The source that holds vctrl sat straight across C2, so trapezoidal integration rang in its current
   and showed 0.2 nA of leakage that was not there. 10 ohm damping resistors were added.

Slow preset at ss
   The preset took 0.55 us at ss. The ladder was cut from 3.6 to 3.0 kohm and the selector and preset
   switches widened.

Bench time spent on runs that no row reads
   Besides what its rows read, the cp bench ran the 4.9 us preset and bias start-up run, the tristated
   pulse run and 26 operating points for the trims between 0, 8 and 15. We dropped those. The supply is
   now read from the pulse run at trim 8, and the pulse runs stop at 40.1 ns in place of 45 ns, because
   the measured cycle ends at 40 ns. A first try stopped them at 40 ns exactly, which changed the last
   step and moved one per-point offset at tt from -1.603 to -1.604 ps. The pulse runs also step vlevel
   and vcode with alter in place of a reset, which saves loading the circuit eight times. With both,
   every sample up to 40.09 ns and every operating point is the same as before, and every figure that
   is still printed is unchanged at tt, ss and ff (Icp at trim 8 50.23, 39.88 and 63.13 uA, mismatch
   0.004853, 0.01833 and 0.003761 %, offset 2.924, 5.14 and 2.884 ps). ``/usr/bin/time`` on
   ``signoff sim`` gave 8.82 and 9.92 core-minutes for tt, ss and ff together before, and 6.27 and 6.78
   after. The preset's settling and the bias start-up time are no longer measured in CI. The model
   bench still runs its own preset decks for the preset error.

Loop filter
-----------

Gear switch too weak at mid-window
   The first gear switch (w=4 and w=8 at l=0.15) gave 1.9 to 2.3 kohm near 0.5 VDD at tt and ss, a
   third of the half of R1 that it shorts (a short deck of the switch alone, tt, ss and ff). Neither
   device has much overdrive there. At w=20 and w=60 it gives at most 340 ohm in the same deck.

Logic and the behavioural loop
------------------------------

Integrators with no DC path
   The behavioural integrators made the operating point singular. Each has 1 Gohm to vss.

Event-driven divider too slow
   A behavioural MMD of XSPICE gates set a breakpoint at every VCO edge, and 3 us took 8 minutes. It
   was replaced by an analog master-slave counter with no digital events.

Divider thresholds
   Softening the behavioural divider's clock thresholds let master and slave be open together, and
   divisions went wrong. The thresholds are back at 0.05 V.

MMD word width
   The word was built 6 bits wide into a 5-bit field (Verilator's WIDTHTRUNC). It did no harm for
   ratios 12 to 15, and has an explicit 3-bit cast now.

Ladder tap during reset
   The ladder presets vctrl from tap 0 while the registers are still in reset. VTAP is written first.

Start-up phase error
   div_en is released at a logic edge, halfway between reference edges, so the first feedback edge
   lands 5 to 8 ns off and the loop settles through a slow R1 C1 tail (behavioural loop, tt). Not
   fixed yet: it needs the divider to restart on a reference edge, which comes with the standby path.

Loop
----

Loop bench over its time budget
   The first loop run at tt did not finish within 45 minutes. A 500 ns stretch of the same deck took
   447 s of transient analysis over 20,888 time points, because ngspice tightens trtol from 7 to 1
   for the whole circuit once an XSPICE device is present. With ``xtrtol=7`` the same stretch took
   348 s over 16,029 points, close to the 32 ps limit of 50 steps a VCO cycle, and KLU cut another
   sixth. The rest is device evaluation, about 20 ms a time point for some 1300 BSIM4 devices. The
   loop bench keeps both settings, and took 39.5 minutes at tt, 37.3 at ss and 54.0 at ff in the
   whole run. That is still over the 30 minutes of the plan, so the next step is the specification's
   split run or fewer devices on the logic's crossings.

Preset pulled to tap 0
   The ladder and preset were on during reset, when VTAP still read 0, so vctrl was pulled to 0.39 V
   before the kept tap was written, and had not come back by the time the loop started. The preset
   now starts only once manual mode is set, after VTAP.

First detector decision pumped for a whole wait
   The detector was enabled together with the divider, so the first reference edges found no fb edge
   and the pump sank current until the divider's first edge, about 40 ns. Together with the header's
   turn-on kick this pulled vctrl from 0.74 to 0.59 V, the loop slipped a cycle, and C1 was left
   charged so that a 1.6 ns error decayed only with R1 C1 (loop bench at tt, 1.1 us run). The ring and
   divider now start two logic cycles before the pump and detector, and the preset holds vctrl until
   the loop closes.

Slow tail after the phase step at ss
   At ss the 1 ns step overshot to 400 ps and then decayed with a time constant of about 0.85 us,
   close to R1 C1 at the high passive corner (0.87 us), so the error was still 167 ps when the judged
   window began (loop bench at ss). At tt the same step overshot by only 70 ps. A slow tail this large
   suggests that the loop gain at the ss lock point is well below the planned product of Icp and the magnitude of Kvco, about 10 mA MHz/V.
   Not fixed yet: the ss tuning curve and pump current at the lock point are to be measured and the
   trim chosen from them.

Residue left at ff
   At ff the DTC's widest span is 1.23 ns, so G would have to be 335 codes and is held at 255.98. A
   quarter of the residue is then left, and the phase error reaches 442 ps p-p (loop bench at ff). The
   fix is the wider span trim listed for the DTC.

Lock judged from a stale window
   The lock measurement took the last 40 reference edges it found, so a run whose ref_dtc and fb both
   stopped 50 periods before the end still read locked. The judged window must now end within 1.5
   periods of the run's end, fb must reach the end too, and the window must start after the step plus
   its settling margin.

Two signs of phase error
   The behavioural loop measured ref minus fb and the lock measurement fb minus ref. Both now take
   ``cadfrac.phase``, where the phase error is t(fb) - t(ref_dtc), positive when fb is late.

Slow tail at ss came from the start, not the loop
   From the presets the ss loop has a crossover of 1.58 MHz and 59 degrees of margin, close to tt's 1.56
   MHz and 61 degrees, so its dynamics do not explain the tail. An offset of about 20 mV on vctrl and C1
   at closing accounts for the 400 ps peak, the 167 ps at the window start and the 102.5 ps p-p that the
   first loop recorded at ss (design review, case L-5). The tap preset moves 29 mV a step, so the loop
   could start up to 15 mV off. The transistor run now starts from the voltages that the settling run settled to,
   with the ladder held off, and the divider released on a reference edge.

Phase integrator charged at the operating point
   The settling run's release-time integrator had 1 A of current into its 1 Tohm DC path at the
   operating point, so it started at 1e12 V and the phase-domain divider ran at the reference rate from
   t = 0. vctrl went to the rail (settling run at tt). The current is now held off at the operating
   point.

Release read as a crossing
   The phase-domain divider's phase is zero at release, so the delayed fb crossed zero one divider delay
   later and gave an extra fb edge. Both the count and fb stay low until the phase passes 0.75 of a
   cycle, where their ramps are low anyway.

Pump measured with a steady up
   With up held high for 400 ns the dummy branch drifted from vctrl and the replica loop took the source
   to 76 uA against 30 uA for the sink (trim 2, tt). The loop bench now measures the pump with 4 ns
   pulses every 20 ns, as it works in the loop.

Tuning curve flat at the top
   Near 0.7 VDD the ring moves by well under 1 MHz a step, and the curve read a few hundred kHz higher at
   0.7 VDD than at 0.65 VDD (tt). The points are held at the level before them, so the fitted curve never
   rises.

Pump held on for a cycle in the settling run
   With trtol=7 and nothing at the ring's rate to hold the step down, the settling run took 0.5 ns
   steps across a detector edge, and once the pump's sink stayed on for a whole reference cycle. vctrl
   fell by 160 mV and the loop slipped cycles for the rest of the run (settling run at tt). The same
   deck with only more nodes saved did not show it. The settling run keeps trtol=1, which costs about
   twice the time points.

DTC gain from the wrong step
   The first settling runs took G from a span scan that alternated codes 0 and 255 four times a trim,
   which read 6.96 ps at trim 1 against 7.43 ps from the codes that the accumulator makes at 12.37
   (tt). The 7 % error in G left a 110 ps sawtooth against the residue, and 112 ps p-p in the judged
   window. The step at the chosen span is now fitted to loop-like codes (residual 2.8 ps at tt), and
   the settling run held 43 ps p-p.

First code-run fit took the settling cycles
   The loop-like code run starts with 11 cycles at code 0 while the DTC's bias settles, and the first
   fit of its step included them, giving 6.5 ps at tt and 4.1 ps at ss, and a span search that never
   settled. Only the cycles that carry codes at the chosen trim are fitted now.

Slow tail after the tap preset
   The whole transistor run at ss started from the tap preset, 19 mV above the calibrated lock
   voltage, and released the divider 9 ns off. C1 then settled with R1 C1 (about 0.9 us at the high
   passive corner), and the error was still 120 ps at 3.24 us (locked 0, 211 ps p-p over the last 40
   cycles, make loop CORNER=ss). The whole run now starts, like the split runs, from the calibrated
   lock voltage with the ladder off.

Transistor run started on a tail
   The first transistor run at tt started from the settling run's voltages, but the ring's own
   frequency there differs from the fitted curve, and the error fell only from 185 to 94 ps in the 30
   cycles before the step had to be applied. A start run with the loop open now measures the drift of
   fb against the reference, and the preset moves by that drift over Kvco.

First fb edge from the divider's power-up word
   The lock-point deck held the MMD's word pins at 13 from the operating point, and its first fb edge
   came 22.5 ns after release (tt). In the core the logic's pins are low at the operating point, and
   the word register is clocked only once the divider runs, so the first count came from its power-up
   state: 9 counts (14.4 ns) in one transistor run at tt and 16 (25.7 ns) in another. The release
   planned from the lock-point deck put the first fb edge 7.8 ns off its ref_dtc edge, and the control
   script found no fb edge where it looked. The lock-point deck now starts its pins low, and the
   transistor run no longer plans the release. It moves the reference onto the first fb edge, again
   three fb edges later, and closes the loop four logic cycles late (``CLOSE_LATE``), which replaces
   the open-loop start run. The divider's first count is a start-up property of the MMD and does not
   hinder acquisition; it is noted here for the MMD.

Loop bench bench cells
   The band scan failed under signoff with an unknown subcircuit, because the model's ring loads use
   ``sky130_fd_sc_hd__dfxtp_1`` and the lock-point deck ``sky130_fd_sc_hd__dfrtp_1``, and the bench's
   cell list did not name them. Both loop configurations now list the same kit cells as the model bench.

Time reversal in the settling run
   The settling run at ss stopped with "time reversal (37.399 ns to 37.269 ns) in Icarus Shim VPI",
   because ngspice rejected a time step near release after the logic had already moved to its end
   (loop bench at ss). At ff it came twice at 37.25 ns, and again when the run was repeated with a
   0.45 ns step limit, so it is tied to release, where the phase-domain divider's ramps make ngspice cut
   its step. The logic's inputs do not move before 45 ns, so reversals before then are counted and
   printed, and any other error still fails the run.

Phase excursion after closing at ss
   With the loop closed 4 logic cycles late, vctrl was still 3.3 mV above C1 from the ring's start-up
   kick (609.0 against 605.7 mV), so the ring ran slow and the error rose from -4 ps at closing to
   172 ps eight cycles later. The 11 edges before the step read 129.8 ps p-p, falling by 90 ps (ss,
   read from the transistor file of the loop bench run that the settling run's time reversal stopped).
   At tt the offset was 2 mV and the same window read 24.9 ps p-p. The loop now closes 6 cycles late,
   and the fine alignment is made on the edge just before it.

Transistor run over its time budget on the new blocks
   With the cascoded pump and the bias-fed DTC the whole loop costs about 1.5 s a simulated ns at tt on
   a loaded machine: 0 to 90 ns took 128 s over 4172 time points and 13441 iterations, about 3.2
   iterations a point at 10 ms each. Doubling the step limit to 60 ps saved only a tenth, so the limit
   stays at 1/50 of a ring period. The run was shortened instead: no open-loop start run, 20 cycles
   after the step instead of 25, and a settling run of 1.85 us instead of 2.5 us (the 2.5 us run took
   1036 s over 49709 points at tt).

Loop bench on CI's critical path
   In CI the loop bench at ff ran 26.6 minutes and ended last, with its transistor run (22.4 minutes)
   setting that time. A looser step limit did not pay. At 1/25 of a ring period the transistor run took
   19,715 time points instead of 26,507, but 10.4 iterations a point instead of 6.2, and its analysis
   still took 1,298 s. The ring then ran off the frequency that the lock-point deck had measured, and the
   11 edges before the step read 37.9 ps p-p with a mean of 149 ps (ff, the CI run's deck with only the
   limit changed). A tighter limit did not pay either, because the lock-point deck took 108 s at 1/50 of
   a period, 110 s at 1/75 and 149 s at 1/100. Device bypass halved the transistor run (644 s of
   analysis at ff), but with the lock-point deck under bypass too the ring ran 1.0 MHz faster, its kick
   fit fell from 107 to 70 ps, and the bench read 64.7 ps p-p before the step and 19.8 % model error at
   ff. In the settling run alone bypass took 366 s of analysis at ff instead of 617 s over the same
   38,200 time points, moved single ref_dtc edges by up to 6 ps, and still held lock (111.9 ps p-p
   against 126.5 ps). At tt it held lock as well (104.2 ps p-p against 99.5 ps, 6.5 minutes). At ss,
   however, fb slipped by 5 to 10 ns in the first reference cycles after release, vctrl ended 28 mV
   below C1, and the window read 979 ps p-p, so locked read 0. Bypass is therefore used nowhere in the
   loop bench, and its time is still set by the transistor run.

Settling run judged on its step's tail
   The settling run started 165 ps off (tt) and took a 1 ns step at 0.4 us, and the window judged
   0.6 us later still held the step's tail. The linear model put that window's mean at 51.0, 54.0 and
   42.3 ps at tt, ss and ff, and the bench read 50.3, 55.0 and 45.5 ps. The run now uses the
   transistor run's alignment, has no step, and is judged from 20 cycles after the loop closes. The
   lock measurement also refuses a window whose two halves differ in mean by more than 5 ps.

Whole run judged on its step's tail
   ``make loop CORNER=ss`` started 6.1 ns off and stepped 1 ns at 0.88 us. With no static offset at
   all the linear model gives its window a mean of -52.4 ps and 52.7 ps p-p, against the -61.1 ps and
   65.2 ps that it read, so its row read the step rather than the design. The whole run is now aligned
   as the split one is, has no step, and ends 200 cycles after the loop closes. It has not been run
   again.

Model comparison blind to the loop gain
   The step response was compared over 16 cycles, before the overshoot's peak. On the tt fit a loop
   gain of 0.7 times the fitted one read 17.4 % and 1.47 times 19.8 %, so both passed. The comparison
   now covers 26 cycles, which hold the model's peak, and the zero-crossing times must also agree to
   20 %. A gain of 0.7 then reads 37.0 %. Half of C1 still reads 14.4 % and is a listed miss of the
   tests.

Phase error read on the closing drift
   At ss the 11 edges before the step were mostly the drift after closing (-30 ps rising to -2 ps),
   with vctrl 3.2 mV above C1 when the loop closed, left from the ring's start-up kick (loop bench at
   ss, CI). We tried to take the kick out at its source. vctrl was preset below C1 by the jump that the
   lock-point deck reads at release (38.5 mV at tt, 37.6 mV at ss), which left 32 ps of kick on that
   deck against 162 ps (tt), and the loop closed 2 cycles late. In the transistor run this failed,
   because the preset is set at t = 0 and the logic releases the ring only at 36.6 ns, while the
   lock-point deck releases it at 2 ns. By release R1 had shared most of the preset, so the jump left
   vctrl 24.9 mV above C1 (tt, 40 ns), and the error rose from 16 to 67 ps after closing. The 11 edges
   before the step drifted by -37.0 ps at tt and -23.8 ps at ss (loop bench, 09b463e), against the 2 ps
   that a judged window was to be allowed. Not fixed: the preset has to be applied at release (or the
   lock-point deck released as late as the core), and the window can only open once the drift has gone.
   The transistor run keeps its start, closed 6 cycles late, and prints the drift of the 11 edges
   before the step.

Span scan under the DTC bench's options
   To save time the loop's copy of the span scan was run with the DTC bench's options (reltol 5e-4
   and KLU, against reltol 3e-4). Every span's delay moved by -5.8 to -7.4 ps and its LSB by -0.052 to
   -0.061 ps (tt, 6.4789 to 6.4224 ps at span 7), which is more than the last printed digit. The
   loop keeps the model bench's options.

A pulse on cp_en and pfd_en before the loop closed
   With the logic's reset synchroniser, which starts the logic two reference cycles later, the loop
   bench at tt still locked but read 27.8 ps p-p before the step (5.05 ps before) with a drift of
   -16.2 ps. The co-simulation wrapper delays cp_en and pfd_en by CLOSE_LATE cycles through a shift
   register, and at the first clock edge that register took the logic's output while it was still
   unknown. The unknown came out five cycles later as one cycle of unknown on both enables, about
   110 ns into every run, which ngspice took as a short enable of the pump and the detector before the
   close. Only a known high now enters the register (Icarus alone shows no unknown on either enable,
   against one cycle of it before). The loop bench then read 25.55, 60.37 and 32.30 ps p-p and 21.39,
   8.00 and 9.10 % model error at tt, ss and ff: with the pump and the detector enabled together at the
   close, the pump's enable transient moves vctrl by about 1.5 mV at the first detector edge. The same
   excursion showed with the old filter and with the synchroniser bypassed (the tt transistor deck run
   outside signoff twice), so the figures of the earlier runs had rested on the spurious enable taking
   that transient out before the close. Open, with model_agreement at tt and phase_error at ss missed.

Logic sequencer, LMS and standby
--------------------------------

Tap recount one below the target
   The tap search recounts the tap that its successive approximation kept, and a 512-cycle count can
   come out one lower, depending on where the window falls in the divider's cycle. At 14 + 4/65536 the
   recount read 231 against a target of 231.2 and the sequencer stopped with cal_fail (logic bench,
   nominal plant). A recount below the target now ends the search only at tap 0, where it does prove
   the channel out of reach.

Loss of lock seen seven cycles late
   inwin was registered before the lock detector, and the detector's lost flag was registered again
   before the sequencer, so locked fell seven reference cycles after fb stopped (logic bench, stopped
   divider). The detector now takes inwin from its pin, which is already a synchronous input sampled
   10 ns after the reference edge, and the fourth miss in a row drops locked on that same edge.

G held off Tvco / LSB by the detector offset
   With 7 ps of static arbiter offset, sign-data LMS stops once the residue pattern fits inside the
   offset. At fraction 0.5 only the r = 0 edges move G, and G settled 5.1 codes low with 24.6 ps p-p
   left (logic bench, 13.5). That is the dead zone the phase-error budget already carries (14 ps), so
   the logic is unchanged and the bench's limit on G follows the dead zone.

Reset released off the clock
   rst_n went straight to every flop's asynchronous reset, so a release close to a clk_logic edge could
   let some flops leave reset one edge before others. rst_n now clears a two-flop synchroniser, and
   every other flop takes its reset from the synchroniser's output, which is released on the clock.

Reset test that stopped part way passed
   The bench looked for the reset test's record under the name reset while cocotb calls the test
   reset_and_absent_reference, and the reset test's failed checks never reached failures. With a raise
   after the test's third check the bench printed failures 0 and reset_unknowns 0 and exited 0 (logic
   bench at 9dc64c9, one case and the reset test). The reset test now records whether it reached its
   end, and a crashed or unfinished run counts as a failure and prints no reset_unknowns.

Recalibration without end
   In automatic mode every acquisition that timed out started the band search again, so a loop whose
   inwin never rises calibrated for ever. Two recalibrations are now allowed, and the third time-out
   in a row stops the sequence with cal_fail.

Model
-----

Pump charge lost between time steps
   With a 100 ps step limit the 250 ps pump pulses were integrated in two or three steps, and the charge
   a cycle scattered by up to 4 fC, about 80 ps of phase (model bench, detector deck, tt). The deck now
   runs with trtol=1 and a 200 ps limit, so the steps shrink through each pulse; the charges agree within
   0.2 fC with a run limited to 20 ps.

Slow bands gave too few edges
   The tuning levels were 7 ns long and counted rising edges only, so band 0 near 400 MHz gave two edges
   at 0.6 VDD and the fit stopped (tt). Rising and falling edges now both count, and the first level,
   which holds the start from the header, is 8 ns.

Pump flicker scaled like white noise
   The pump's noise was scaled by the duty of the reset pulse at every offset, which made the pump the
   largest jitter source at 2.3 ps (tt). Flicker is slow against the reference, so the switches pass its
   mean, and its density scales with the duty squared. The pump then gave 0.7 ps.

Relock after a temperature swing
   The ring's frequency at fixed vctrl rises with temperature, by about 420 ppm/K at tt and 1030 ppm/K
   at ss (mid-window). The nominal parameters assumed -320 ppm/K, which gave the 175 mV that the design
   review found. A tap kept with the lock point at 0.7 VDD at 125 C is then 0.30 V (tt) to 0.44 V (ss)
   from the lock point at -40 C. The pump slews C1 for about a microsecond after the loop closes and
   the R1 C1 tail takes the rest, so relock takes 4.02 us at tt and 5.98 us at ss against 4 us (model
   bench, ring and detector of main at 6b0d96c). With the cascoded pump and the 4-bit DTC of main at
   7238abe the same case takes 4.10 us at tt and 6.30 us at ss. The plan's wake gear is now built in
   the filter (a switch across half of R1, with the pump at trim 15 for 150 cycles after it starts),
   and with it the wake takes 1.94 us at tt and 3.42 us at ss (model bench, blocks of b7736c3). The
   logic's gear output is not built yet.

Ring stopped when cold at ss
   With the first ring, band 5 stopped above 0.6 VDD and band 7 ran only from about 0.3 to 0.5 VDD at
   -40 C with ss devices at 1.71 V, so at 16.0 a tap kept at 0.2 VDD at 125 C had no lock point left at
   -40 C (model bench at ss). The vco bench runs ss at 125 C only. The redesigned ring runs in both
   bands over the window at -40 C in the same runs.

Calibration fails at the corners
   At ss the DTC's narrowest span gives G below 200 from 15.5 up, and at ff its widest span is too
   short on every channel of the sweep (model bench). With the first ring the pump trim also wanted to
   go below 0 at ff, because Kvco at the lock points reached 350 to 530 MHz/V; the redesigned ring's
   230 to 290 MHz/V stays inside the trim. The model holds such a code at its rail, goes on, and counts
   the channel in calibration_failures. Fixed by the DTC's 4-bit span trim and its starve current from
   the constant-gm generator (main at 7238abe): no channel fails at tt, ss or ff.

LMS walks G on slow ramps with a detector offset
   At 15 + 65280/65536, where the residue wraps every 256 cycles, the pump's balance and early's
   threshold lie 5 ps apart, and LMS moves G 5 codes below Tvco/LSB (2 %). The spur rises from -48 dBc
   with G held to -35 dBc (model bench, tt, first ring and detector). With no offset G stays within 0.3
   codes. With the redesigned detector they lie 14 ps apart at tt and 13 ps at ss, and the same channel
   gives -34.9 and -33.2 dBc. It still meets -30 dBc but not the stretch row. With the cascoded pump
   of main at 7238abe the two lie 3.3, 2.6 and 0.1 ps apart at tt, ss and ff, G moves by less than
   1.5 codes on that channel, and the worst spur of the sweep is -45.4, -46.6 and -48.2 dBc.

Pump trim stepped inside one transient
   The detector deck stepped the cascoded pump from trim to trim with three cycles to settle. After
   each step the pump's net charge a cycle swung by up to 36 fC for several cycles, so the short line
   at trim 15 did not fall with the arrival difference and the fit stopped (model bench, tt, pump of
   main at 7238abe). The trim word also changed inside the previous cycle's charge window. The deck
   now measures the pulsed line at trim 8 alone, and the other trims come from operating points with
   up or dn held, scaled to that line.

Early's threshold outside the sweep in mismatch samples
   With mismatch the pump's balance point moved by up to 47 ps and early's threshold by up to 33 ps,
   while the detector deck looked for the threshold within 7 ps of equal arrival. Every sample stopped
   in the fit (model bench, tt, three samples). The arbiter sweep now reaches 40 ps either way, and
   the threshold is read from every arrival difference of the fine trim.

A mismatch sample's DTC measured on two dies
   In a mismatch sample every deck draws its own die, and the span scan and the DTC curves ran in
   different decks, on different copies too. The model set G on near-integer channels from the scan's
   LSB, which missed the curve's slope by 10 %, and LMS hardly moves G there, so one sample gave
   -19.9 dBc at 12 + 1/65536 (model bench, tt, sample 2). The logic learns G by LMS at the
   calibration channel next to the user's and scales it, and the model now does the same on the
   measured curve. The same sample then gives -31.7 dBc.

The loop bench at ff timed out in CI on a loaded machine
   CI on a machine about 1.25 times slower than this one (spec check of commit 0672ef0) ended SIGNOFF
   FAIL. Its shortened log did not keep the failing item, but its bench times did: the loop bench at ff,
   always about 1.2 times the one at tt here (1,529 s against 1,281 s in CI, 1,347 s against 1,076 s
   in a run of the three loop corners alone), showed 1,492 s against 1,603 s at tt. The times come from
   the files written directly in a run's folder, and the last of those at ff is the pump fit, written
   about 70 % into the run, so the ff run was most likely stopped by signoff's 30-minute time-out
   (1.25 x 1,529 s is about 1,900 s). The configuration now sets patience = 2, which doubles every
   tool's time-out, because a loaded machine runs CI at up to twice this machine's time; every bench
   is still held to 30 minutes a corner here. .ci/run now prints signoff's lines for the items that did
   not pass once more at its end, so that a shortened log keeps them.

Every run at once filled the machine's memory
   With all 34 runs of the main configuration started together and the model, spur and mmd benches at
   nice 10, 57 to 78 processes shared the 8 cores. In a CI run on e295bc4 on another machine the power
   bench exited with 1, and the last line that signoff quoted from it is a measurement early in its
   transistor run (ref_last at 98.9 ns), so its ngspice most likely stopped there; that run's logs are
   not here to say why. Its 1.4 GB run is the largest process of CI. A clean clone of e295bc4 run
   here the next day with a process monitor held 20 to 24 GB of the machine's 24 GB in use from the
   second minute to the sixtieth, and the bench processes went so slowly that the loop, model and
   spur benches passed their 60-minute time-out (5,057 s in all, SIGNOFF FAIL): the nice-10 tuning
   runs of the model bench took 2,500 s of wall time each. A second try let the command benches'
   ngspice runs take turns on 8 slots (``cadfrac/slots.py``), the loop's and the power bench's first.
   Memory then stayed at 10 to 14 GB, but signoff's own deck benches (vco, dtc, pfd, cp and the drawn
   DTC's) are not held by the slots, and with them running the loop's fits took 22 to 29 minutes;
   once the loop's six runs and the power run held seven of the eight slots, the model, spur and mmd
   benches waited for them, with their time-outs running. That run was stopped at 41 minutes.
   ``make check`` now lets signoff start 12 runs at once, so that a run that waits in signoff's queue
   is not timed, keeps 12 slots as a bound on memory, and starts signoff at niceness 5, which the
   loop and power benches take back. With that, ``.ci/run`` on a clean clone of 361880c passed in
   6,827 s on a day when the machine ran about twice as slow as before; the loop bench at ff took
   50.0 minutes of its 60, and the figures were those of the run before.

A model sample timed out: CI bound by CPU time
   The CI run of 1666f66 on another machine ended SIGNOFF FAIL after 6,793 s: the model bench's third
   mismatch sample at tt had not finished after 60 minutes, and its first took 3,302 s. Sixteen of the
   runs there took over 1,500 s, so every bench went slowly, not one. A process monitor on the CI run
   of 361880c here had counted 846 CPU-minutes for the whole run on 8 cores. Two planted faults spent
   167 of them: the fault C1 = 6 pF ran the whole model bench again at three corners (117 CPU-minutes)
   although it changes one block, and the fault on the DTC's bit-7 switch ran the whole DTC sweep deck
   again at three corners (50 CPU-minutes) to fail the span row. The span scan of the DTC also ran in
   the model, loop and power benches and, as part of the sweep deck, in the dtc bench. A block deck
   that two benches or a fault's copy run alike now runs once, its result kept by the content of the
   deck and of every subcircuit that it reaches (``cadfrac/deck_cache.py``), so the C1 fault reruns
   the filter, detector, preset and ladder decks alone; the loop and power benches run the model's span
   scan deck; and the DTC's span comes from that deck in a dtc bench of its own, with the code sweeps
   in the dtc_codes bench, so the bit-7 fault reruns the scan alone.

The deck cache ran the loop's logic without its program
   The first CI run with the deck cache (4a63a5a, here) ended SIGNOFF FAIL after 5,913 s: the loop
   bench at every corner passed its 60-minute time-out, and the power bench stopped on a failed
   measure. The cache kept a deck only when the deck's own text named no other input, but the loop's
   and the power bench's runs include the logic's wrapper, a subcircuit whose d_cosim reads logic.vvp
   from the run's folder; so those runs went to the cache's work folder, where there is no logic.vvp,
   and their ngspice processes spent about 10 s of CPU in 40 minutes. The cache now reads every file
   that a deck includes for such inputs, and keeps no deck with a relative include. The same run showed
   that copies made with their files' old times made the bench time table report the planted fault's
   model runs at 5,757 s; copies now take the time they are made. Its planted faults, which the cache
   and the span bench now rerun in part, took 250 s against 1,434 s before, and caught all three.
   The model bench at ff took 46.5 minutes there. A patience of 3 was set for the next CI run and then
   taken back, because it lengthens a time-out; in that run the loop bench at ff took 55.2 minutes,
   within the 60 of patience 2, and that margin stays open with the CPU time.

The deck cache and the run slots taken out
   Benches share no results and keep no cache, and the project runs no scheduler of its own, so the
   deck cache and the run slots were taken out with their tests, and ``make check`` now runs
   ``signoff run`` on each configuration under ``/usr/bin/time``, which prints its wall time and
   core-minutes. Without the cache the run of a51cbfa would have needed about 403 core-minutes on
   8 cores (loop 118, model 84, the C1 fault 52, mmd 29, spur 22, dtc_codes 17, pfd 16, vco 15, cp 13,
   power 13, dtc 8, the rest 15), against a budget of 300. Each bench now measures less instead, as
   the entries below say. signoff starts runs in the order of the locked rows, which now put the
   loop's first, and ``make check`` gives the main configuration 9 jobs, so the three loop runs start
   at once and each planted fault gets three, which lets the C1 fault run the model bench at its three
   corners side by side. The command benches other than the loop's and the power bench's run under
   ``nice`` so that those two chains keep their cores.
   The first CI run without the cache (d5dcd5b, a clean clone with an empty HOME, quiet 8-core
   machine) took 51.9 minutes and 380.9 core-minutes for ``make check``, against 40 and 300. The loop
   bench at ff took 2,470 s and the model runs 817 to 1,866 s of wall time each; the planted faults took
   385 s after the rows. The budget is not met yet.

The model tuned every band
   The model bench took a tuning curve in all eight bands, where its channels use three at each corner.
   It now scans every band at the search tap in one short deck, which is all that the band search
   reads, and takes a tuning curve only in the bands that calibration picks at the model's channels,
   again until no new band is picked (bands 2, 3 and 4 at tt). The scan uses the tuning decks' 20 ps
   step: at 10 ps its frequencies were 106 to 774 ppm higher (tt, under signoff's ``.spiceinit``).
   Every figure of the model bench at tt, with its three mismatch samples, came out as before to its
   last digit except the jitter (below).

The ring's sensitivity run at 25 kicks and 200 steps a cycle
   The ISF deck was the model bench's longest, 241 s of 923 s of deck time at tt. The bench now runs
   13 kicks at 200 steps a cycle, about half of the deck's time. On the ff lock point, run outside
   signoff with signoff's ``.spiceinit``, 25 kicks gave 3.343 ps of jitter and 13 and 17 kicks gave
   3.408 and 3.414 ps. 100 steps a cycle gave 2.547 ps with 25 kicks, 0.8 ps off, although at tt the
   same cut had moved the jitter by only 0.01 ps (2.025 against 1.999 ps in runs that lacked the
   ``.spiceinit``), and a first model bench at ff with 13 kicks at 100 steps printed 2.694 ps against
   3.342 before. The step was therefore kept at 200, and an earlier try at 100 steps had been dropped
   for the same reason (the per-phase sensitivity moved 31 % rms).

The dtc bench ran the whole span scan
   The dtc_range row reads the span at trim 0 alone, but the dtc bench ran the model's scan of all 16
   trims on two copies of the DTC. It now runs codes 255, 0 and 255 at trim 0 on one copy: 2.1074 ns at
   tt against 2.107 before, in 21 s of CPU for the whole bench at tt, where the scan deck alone had
   taken 102 s of wall time. The bit-7 fault reruns this short deck at three corners.

Power
-----

Output buffer off in a run started in lock
   A first run at tt (outside signoff) showed outbuf at 0.14 mW and almost nothing in the fabric's
   clock buffer. The logic raises out_en only once it declares lock, 64 cycles in, and the run is about
   15 cycles long, so clk_out never toggled. The co-simulation wrapper now takes ``OUT_AT_RELEASE``,
   which enables the output with the ring, and the power bench sets it. outbuf then draws 0.37 mW.

Lock-point deck and whole PLL at different frequencies
   In a trial outside signoff the ring in the whole PLL ran 0.75 % faster than in the lock-point deck
   at the same vctrl (tt, band 5), and the loop was still pulling in when the run ended. The two decks
   had read different ngspice start-up files, and the one without ``ngbehavior=hsa`` gave every ring
   deck about 0.8 % less frequency. Under signoff both read the same file. A deck run by hand must use
   signoff's ``.spiceinit``.

DTC over its power budget
   The DTC draws 2.67 mW at 16.0 against the plan's 0.3 mW (power bench, tt). Its starve current
   never stops: 24 units of 42.5 uA plus the span trim's units are steered into vdd while the ramp is
   parked, about 1.4 mA at span 9. Not changed, because the whole PLL takes 12.0 mW against the
   specification's 22 mW.
