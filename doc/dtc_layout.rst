Drawn DTC
=========

The DTC is the one block we draw, because its capacitance sets the fractional spurs. A gdstk script
draws it as it stands in the schematic, Magic and KLayout check the rules, netgen compares it with
the schematic, and its static delay curve is simulated on Magic's extracted netlist. The script writes
``build/gds/dtc.gds``, which is built and never committed (``make dtc-gds`` draws it and then runs the
DTC's own configuration).

.. image:: plots/dtc_layout.png

Floorplan
---------

The block is 348 um x 236 um. A channel of horizontal met2 tracks, one a net, runs across the whole
width, with transistor rows above (PMOS) and below (NMOS). Every transistor terminal reaches its track
on a vertical met1 stub with a via, and the capacitors and the array reach theirs on met3. A track
only runs as far as its outermost stub.

The block is split along the channel into a switching side on the left and a bias side on the right.
On the switching side the PMOS row (gate drivers, reset drivers, ramp precharge, steering logic and
restoring chain) sits under the array, with the ramp's fixed 1.5 pF capacitor below the channel. The
NMOS row starts where the PMOS row ends, so that stubs from above and below never share a column on
met1. The restoring inverter, its drivers and the steering logic end the PMOS row and start the NMOS
row, which keeps the tracks of rest, drive and out_copy short.

On the bias side the NMOS row holds the cascode, the span switches, the starve legs, the mirror and
the cascode bias, followed by the nref, vcas and pgate capacitors. The bias PMOS mirrors sit above the
legs. The bias tracks (nref, pgate, vcas, vdd) are the top four of the channel, and the legs' stubs
stop at nref, so the PMOS stubs coming down never meet an NMOS stub. No switching track reaches the
bias side, so no bias stub crosses a switching track and no switching stub crosses a bias track.

Every port is labelled on its met2 track in the top cell. The substrate has its ties along the two
NMOS rows, and every n-well is tied to vdd by its own tap strip.

Switched array
--------------

The 255 units (2 um x 2 um cap_mim_m3_1, 9.2 fF) stand in 15 rows of 17 at a pitch of 5.1 um x
10.6 um. The bottom plate (met3) is the switched side and the top plate (capm, via3 to met4) is the
ramp, so the plate's substrate capacitance hangs on the node that the switch holds. Each unit has its
own switch (0.6 um) and plate reset (0.42 um) beside it, and its plate reaches no other unit. Nine
met2 lines run under every row (gate0 to gate7 and pre) and join met3 collectors at the left, which
run down to the channel. The ramp is a met4 bar over the capacitors of each row, joined at the left.

A met3 fence at vdd stands between every two columns. An open plate floats while the ramp runs, so
without the fence its load would depend on whether its neighbours are open or held. The kit wants
1.34 um from a MIM to any other met3 (capm.11) and 1.2 um from a bottom plate (capm.2b_a), which is
why the column pitch grew from 3.6 um to 5.1 um.

The pre lines also run past the right-hand ring to a second met3 collector, which brings the far end
of pre down to the steering logic. The ramp is enabled from there, so it cannot start before the last
plate reset has turned off.

The bits are placed in pairs about the centre, so every bit's centroid is the array's centre:

- position p and 254 - p form a pair, and bit 0 holds the centre (row 7, column 8);
- the pairs below the centre are numbered 1 to 127 in raster order, and a pair goes to bit 7 less the
  count of trailing zeros of its number.

Bit 7 then holds a checkerboard, and every lower bit is spread evenly over the array. A ring of 68
dummy units surrounds the array. Each dummy has its two plates tied together, and the ring of their
bottom plates is tied to vdd through the bar that also carries vdd down to the channel.

Plates joined per bit would have broken the binary weights. The first drawing ran one plate line a
bit through every row, and the extraction gave about the same wiring to every bit (128 fF between the
bot0 and bot1 lines alone), so an open bit-0 unit would have followed the ramp and given almost no
step.

Schematics
----------

LVS compares the layout with ``layout/dtc_lvs.spice``, the same block unit by unit and without wire
loads. The benches of the main configuration simulate ``spice/dtc.spice``, with one switch and one
reset a bit, because 510 unit switches cost about ten times the dtc bench's time and the extracted
netlist tripped KLU in that bench.

The two netlists differ for now. The drawing carries the fixes below (4x reset drivers, an inverter
at the far end of pre, pgate's decoupling and an 8x restoring chain), and ``spice/dtc.spice`` still
holds the block as it was before them, with its estimated wire loads. A test compares the two
netlists device by device, and it stands as a listed miss until they are equal again.

We ran a per-bit copy of the drawn block, with the wire loads extracted from the drawing with the 4x
restoring chain (rounded to 1 fF), in the main configuration's benches. The 8x drawing adds 9 fF to
rest, 4 fF to drive and 2 fF to the ramp. The units' own plate loads stayed at the schematic's
estimates (0.8 fF to vss), while the drawing gives every plate 0.57 fF to the ramp besides, which makes
the extracted span about 4 % longer. With these loads the static deck gives a code-0 delay of 3.59 ns
at tt (2.66 ns with the old estimates, 3.64 ns extracted), a range of 2.093 ns (2.182 ns extracted)
and 0.63 ps of INL (3.09 ps extracted). The longest delay that the dtc bench sees grew from 4.69 ns
to 5.69 ns at tt and from 5.01 ns to 6.07 ns at ss.

The dtc bench met its rows with that copy (table below), but two other benches did not hold. The loop
bench's settling run at tt missed lock (161 ps at the start of its window, against 150 ps), because
its release delay is fixed at 2 ns and the first fb edge now comes about 1 ns before ref_dtc, where it
came 165 ps before with the old block. The model bench's third mismatch sample at tt gave a
fractional spur of -24.4 dBc at 12.00002 (at most -30; -31.6 dBc with the old block). There
calibration took G = 244.72 at span 8 from the trim scan, while the curve that the model runs gave
an LSB of 7.22 ps, which needs G = 230.8. The scan and the curve are measured on different copies of
the DTC in different decks, which under mismatch are different devices. Both come from how the benches
use the block, and the copy goes into ``spice/dtc.spice`` once they are mended and the rows hold.

.. list-table:: dtc bench on the per-bit copy of the drawn block at commit 6779355 (``signoff sim signoff/cadfrac.toml dtc --samples 0``)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - range at trim 0 (ns), at least 1.67
     - 2.094
     - 2.316
     - 1.788
   * - calibrated trim, G
     - 0, 203.0
     - 3, 205.0
     - 0, 237.7
   * - LSB (ps), at most 8.3
     - 8.210
     - 8.129
     - 7.011
   * - INL (ps), at most 5
     - 1.147
     - 1.479
     - 1.163
   * - longest delay (ns)
     - 5.69
     - 6.07
     - 5.16
   * - wall time (one thread, two benches at once)
     - 4 min 59 s
     - 4 min 51 s
     - 5 min 22 s

Checks and figures
------------------

Magic's full rules and the kit's KLayout deck report no error, and netgen matches the layout. The
static deck (``benches/dtc_static.sp``) runs 14 codes at span trim 0 on the extracted netlist, with the
bias generator, the reference buffer and the PFD flip-flop's load: 0, 1, 15, 16, 31, 32, 63, 64, 127,
128, 191, 192, 254 and 255, the codes on both sides of every upper carry. Each code is held for two
reference cycles and the second is measured. The INL is taken against the line through codes 0 and 255.
The difference between the first and the second cycle of each code (``code_change_ps``) shows what a
change of code leaves behind, such as a bias kick or a gate line still settling. The deck also gives
the range for the configuration's row and the times at which pre, ramp_en and park_en switch after in
rises. It takes 2 to 2.5 minutes a corner, and the whole DTC configuration ran in 4 min 33 s on two
jobs.

.. list-table:: Static deck at span trim 0, extracted layout as drawn now
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - range, codes 0 to 255 (ns)
     - 2.182
     - 2.401
     - 1.873
   * - code 0 delay (ns)
     - 3.636
     - 3.868
     - 3.345
   * - code 255 delay (ns)
     - 5.818
     - 6.270
     - 5.218
   * - LSB from the end points (ps)
     - 8.56
     - 9.42
     - 7.34
   * - peak INL (ps)
     - 3.09 (code 128)
     - 1.47 (code 63)
     - 4.65 (code 128)
   * - code change, first against second cycle (ps)
     - 0.55
     - 0.46
     - 0.41
   * - pre, ramp_en, park_en after in (ns)
     - 0.33, 0.79, 0.98
     - 0.42, 0.99, 1.26
     - 0.27, 0.64, 0.78
   * - wall time (one thread, two runs at once)
     - 1 min 56 s
     - 1 min 55 s
     - 2 min 23 s

The specification's range row asks for 1.67 ns at least. The INL figures are at trim 0, while the
loop runs at the calibrated trim, where the LSB is smaller. At tt the INL points run 0, 0.68, 0.49,
-0.24, 0.28, -0.02, 0.21, 0.03, 1.33, 3.09, 1.69, 1.91, -0.64 and 0 ps. Most of the peak is bit 7,
which weighs 1.8 ps (tt) to 2.6 ps (ff) more than the 127 codes below it.

How the static INL came down
----------------------------

Each row below is one drawing, run through DRC, LVS and the static deck at span trim 0.

.. list-table:: Static INL on the extracted layout
   :header-rows: 1

   * - Drawing
     - tt INL (ps)
     - ss INL (ps)
     - ff INL (ps)
     - tt code 0 (ns)
   * - as first drawn (plates 3.6 um apart, one reset driver of 6 um)
     - 55.8
     - 51.6
     - 53.6
     - 4.134
   * - reset drivers 4x with the ramp enabled from the far end of pre, met3 fence, bias side apart
     - 9.56
     -
     -
     - 4.185
   * - restoring chain and steering moved to the ends of the two rows
     - 6.92
     -
     -
     - 3.957
   * - restoring inverter, its driver and out_copy 4x
     - 4.64
     - 2.83
     - 4.55
     - 3.662
   * - restoring inverter and its driver 8x
     - 3.09
     - 1.47
     - 4.65
     - 3.636

On the first drawing the error sat at the carries (43.5 ps from 127 to 128 against an LSB of
9.34 ps), which is the signature of the plate-to-plate coupling and of the bias kicks. The fence and
the split floorplan removed those steps. What remained was a smooth bow. We reproduced it with the
static deck on copies of the per-bit schematic at tt. With the extracted loads on ramp, pre and the
bias nets the INL was 0.77 ps, and with rest, drive, out, out_copy, ramp_en and park_en loaded as
extracted and 0.57 fF from every plate to the ramp it was 3.66 ps. The restoring inverter then
switches more slowly on slow ramps, so the delay grows less than linearly with the load. Four times
the restoring chain brought that copy back to 1.72 ps, and eight times the inverter and its driver
to 1.07 ps.

.. list-table:: Extracted wiring against the schematic's first estimates (tt, Magic, parasitics "c")
   :header-rows: 1

   * - Net
     - First estimate (fF)
     - Extracted (fF)
   * - ramp
     - 24
     - 483
   * - pre
     - 10
     - 444
   * - tail
     - 6
     - 96
   * - mid
     - 4
     - 90
   * - nref
     - 5
     - 111
   * - vcas
     - 3
     - 104
   * - pgate
     - 2
     - 74
   * - rest
     - 1
     - 33
   * - drive
     - 2
     - 52
   * - gate0 to gate7
     - (none)
     - 316 to 458

Every plate carries 0.51 to 0.59 fF to the ramp, 0.64 to 0.75 fF to vdd (mostly the fence), 0.22 to
0.27 fF to vss and 0.06 to 0.13 fF to the gate and pre lines. The largest coupling between two plates
is 0.0075 fF (0.152 fF before the fence), and all 478 pairs add up to 3.2 fF (37.7 fF before). Neither
nref nor pgate has any extracted coupling to a switching net now (5.5 fF and 8.4 fF before). vcas keeps
0.25 fF to park_en, which switches the same way every cycle, so that kick does not depend on the
code.

The ramp's wiring is 0.48 pF, which the benches' schematic still carries as 24 fF. The ramp starts
0.79 ns after in on the extraction (0.70 ns on the per-bit copy with the extracted loads of the 4x
drawing), because the 0.44 pF reset line and the inverter at its far end lie
in that path.

The dtc bench on the folded extraction
--------------------------------------

The unit-by-unit extraction holds about 1,060 devices and 4,000 wiring capacitors, too many for the
dtc bench. ``cadfrac/fold_dtc.py`` folds it: every unit's plate is renamed after the bit of the switch
that holds it, devices that then share nets and sizes become one instance with ``m``, and parallel
capacitors are summed. That leaves 147 devices and 642 capacitors with all of Magic's capacitance.
The fold is exact when the units of a bit are alike, because they switch together. It refuses a plate
without a switch and a bit that does not hold its binary count of units.

We tried it in a scratch copy of ``signoff/cadfrac.toml`` that gives the dtc cell
``netlist = "build/scratch/dtc_folded.spice"``. That configuration is of kind models, which has no
``layout`` or ``extracted`` key, and signoff includes such a netlist as it is, without comparing it
with anything. These runs were made with ``signoff sim CONFIG dtc --corner C --samples 0``.

.. list-table:: dtc bench on the folded extraction
   :header-rows: 1

   * - Corner and drawing
     - Range (ns)
     - Trim, G
     - LSB (ps)
     - INL (ps)
     - Wall time (schematic)
   * - tt, restoring chain 4x
     - 2.200
     - 1, 200.8
     - 8.299
     - 4.63
     - 5 min 57 s (5 min 4 s)
   * - ss, restoring chain 4x
     - 2.422
     - 4, 202.8
     - 8.218
     - 2.71
     - 5 min 38 s (4 min 58 s)
   * - ff, restoring chain 4x
     - 1.893
     - 0, 224.7
     - 7.418
     - 5.38
     - 6 min 11 s (5 min 4 s)
   * - ff, restoring chain 8x
     - (no run)
     -
     -
     -
     - stopped after 1 min 52 s

The folded bench ran 1.13 to 1.22 times as long as the schematic's, but it missed the INL row at ff
with the 4x chain, and with the 8x chain ngspice found no operating point at ff (time step too small
at the body of an NMOS in the PFD flip-flop). The main configuration therefore still simulates the
schematic. Two more things stand in the way. The planted fault ``dtc_bit7_switch`` patches
``spice/dtc.spice``, which the folded netlist would bypass, and the loop and model benches would run on
the folded netlist too, and their times on it are unknown.
