Drawn DTC
=========

The DTC is the one block we draw, because its capacitance sets the fractional spurs. A gdstk script
draws it as it stands in the schematic, Magic and KLayout check the rules, netgen compares it with
the schematic, and its range is simulated on Magic's extracted netlist. The script writes
``build/gds/dtc.gds``, which is built and never committed (``make dtc-gds`` draws it and then runs the
DTC's own configuration).

.. image:: plots/dtc_layout.png

Floorplan
---------

The block is 327 um x 239 um. The switched array sits at the top left. Below it runs one PMOS row,
then a channel of horizontal met2 tracks, one a net, across the whole width. The bias capacitors
hang below the channel on the left and the NMOS row on the right. Every transistor terminal reaches
its track on a vertical met1 stub with a via, and the capacitors and the array reach theirs on met3,
so stubs from above and below never meet on one layer. The channel orders its tracks so that the bias
nets lie together behind the vss and vdd tracks, and the ramp sits between the code and gate tracks,
which hold still while it runs.

Every port is labelled on its met2 track in the top cell. The substrate has one tie, vss, through the
NMOS row's tap, and every n-well is tied to vdd by its own tap strip.

Switched array
--------------

The 255 units (2 um x 2 um cap_mim_m3_1, 9.2 fF) stand in 15 rows of 17 at a pitch of 3.6 um x
10.6 um. The bottom plate (met3) is the switched side and the top plate (capm, via3 to met4) is the
ramp, so the plate's substrate capacitance hangs on the node that the switch holds. Each unit has its
own switch (0.6 um) and plate reset (0.42 um) beside it, and its plate reaches no other unit. Nine
met2 lines run under every row (gate0 to gate7 and pre) and join met3 collectors at the left, which
run down to the channel. The ramp is a met4 bar over the capacitors of each row, joined at the left.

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
step. With a plate of its own, every unit carries 1.54 to 1.63 fF of wiring.

Schematics
----------

LVS compares the layout with ``layout/dtc_lvs.spice``, the same block unit by unit and without wire
loads. The benches of the main configuration still simulate ``spice/dtc.spice``, with one switch and
one reset a bit and estimated wire loads, because 510 unit switches cost about ten times the dtc
bench's time and the extracted netlist tripped KLU in that bench. A test keeps the two netlists to the
same devices and sizes.

Checks and figures
------------------

Magic's full rules and the kit's KLayout deck report no error, and netgen matches the layout. The
range deck runs codes 0 and 255 at span trim 0 on the extracted netlist, with the bias generator,
the reference buffer and the PFD flip-flop's load, in about 35 s a corner.

.. list-table:: Range at span trim 0, codes 0 to 255 (range deck)
   :header-rows: 1

   * - Netlist
     - tt (ns)
     - ss (ns)
     - ff (ns)
   * - extracted layout
     - 2.333
     - 2.572
     - 1.961
   * - schematic, unit by unit, no wire loads
     - 2.271
     - 2.470
     - 1.955
   * - schematic, per bit, estimated wire loads
     - 2.106
     - 2.326
     - 1.779

The specification's row asks for 1.67 ns at least. The extracted range is about 10 % above the
schematic with its estimates, mostly because the ramp's met4 bars couple 0.57 fF into every unit's
plate, which adds to the unit in both states. The extracted code-0 delay is 4.15 ns at tt against
2.63 ns. The reset line (pre) carries 338 fF of wiring and rises about 0.8 ns late, and the ramp
carries 0.4 pF more than estimated.

.. list-table:: Extracted wiring against the schematic's estimates (tt, Magic, parasitics "c")
   :header-rows: 1

   * - Net
     - Estimate (fF)
     - Extracted (fF)
   * - ramp
     - 24
     - 407
   * - pre
     - 10
     - 338
   * - tail
     - 6
     - 113
   * - mid
     - 4
     - 107
   * - nref
     - 5
     - 148
   * - vcas
     - 3
     - 126
   * - pgate
     - 2
     - 107
   * - gate0 to gate7
     - (none)
     - 240 to 359

Most of the core's wiring comes from tracks that cross the whole channel between the PMOS and NMOS
rows. A core with the two rows stacked over the same span would roughly halve it.

The dtc bench on the extraction
-------------------------------

One run of the dtc bench on the extracted netlist at tt was made by hand, from the deck that signoff
wrote, with KLU taken out because the bench stopped with it. It took 43 minutes on one thread, and
its two copies differed by 2.73 ps on a shared code, above the post's 2 ps, so the figures below were
read with that check eased to 5 ps. They are not sign-off figures.

.. list-table:: dtc bench at tt, extracted layout, without KLU
   :header-rows: 1

   * - Figure
     - Extracted
     - Schematic (dtc bench)
   * - range at trim 0 (ns)
     - 2.329
     - 2.107
   * - calibrated trim
     - 3
     - 0
   * - LSB (ps), at most 8.3
     - 8.35
     - 8.26
   * - INL (ps), at most 5
     - 62.1
     - 1.92

The INL comes from bit weights. Against a mean step of 8.35 ps, the steps into codes 16, 32, 64 and
128 are 16.5, 20.5, 28.3 and 42.1 ps, so the upper bits weigh more than twice the bits below them.
The cause has not been found yet. Every unit's plate carries the same extracted wiring, so we suspect
the slow reset line, which releases the open plates about 0.8 ns late while the ramp is already
falling, or the lateral coupling between neighbouring plates, which depends on the neighbours' codes.
