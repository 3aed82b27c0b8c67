Spur bench
==========

The reference spur comes from the ripple that the detector and pump leave on vctrl once a cycle. The
spur bench measures that ripple on transistors at channel 16.0, the top of the range, where the
ring's gain is set by the band that runs at 800 MHz. It is a command bench (``python3 -m
cadfrac.spur``) that includes ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, runs one ngspice process
at a time, and carries nothing over from another bench or corner. Every figure it prints comes from
the schematic blocks.

Runs
----

The bench runs eight decks in turn. The first six find the codes that calibration would set at the
corner, and the ring's gain where it locks.

#. The ladder's taps and the loop filter's R1, C1 and C2 (the model bench's decks).
#. Every band at the search tap, 9 ns each with a 20 ps step. The band comes from these counts, as
   the sequencer's does.
#. The chosen band's tuning curve across the window (the model bench's tuning deck). The logic's own
   arithmetic from ``cadfrac/model/calibration.py`` gives the tap and the pump trim for 16.0 on it.
#. The ring at the interpolated lock voltage plus and minus 0.025 VDD, with divbuf, outbuf and their
   loads. Kvco is the secant between the two levels, and the lock voltage is moved to where the ring
   runs at exactly 800 MHz. vctrl is driven through 10 ohm, so the charge that the running ring takes
   for the step gives its mean input capacitance (about 0.3 pF).
#. The DTC at codes 255, 0 and 255 on each span trim from 8 to 12, driven by refbuf and loaded by the
   PFD held in reset. The span search starts at trim 8 as the sequencer does, and calibrates G at
   15.63 before scaling it to 16.0. On an integer channel the residue is zero, so the DTC code is G
   rounded. The same run times fb's driver.
#. The lock search. The pump drives the real filter from the lock voltage with the calibrated trim,
   and after one cycle fb comes 25 ps early for two cycles and 25 ps late for two, around the
   ref_dtc edge that the scan predicts.
#. The spur run: two cycles to settle and two to measure, with fb at the lock offset.

In the last two runs the reference enters through 50 ohm with 100 ps edges and the kit refbuf, and
fb comes from a 50 ohm source through the divider's own output inverter (``mmd_inv4``), high for one
output period as the divider's pulse is. The detector's up drives the pump's sink, as in the core,
and early and inwin drive the logic's input buffers. The running ring is represented on vctrl by its
measured mean capacitance, because the ring itself would hold the whole run to its own time step.

Lock offset and spur
--------------------

Between pump pulses R1 only moves charge from C2 to C1, so the net charge of a cycle is the change
of C1 v(vc1) + (C2 + ring) v(vctrl) from one quiet point to the next. We take that point 2 ns before
each ref_dtc edge. A straight line through the net charge against the measured arrival difference
t(fb) - t(ref_dtc) gives the lock offset, where the charge is zero, and its slope is the pump's
current (about 45 uA, printed as ``probe_icp_ua``).

The refbuf's coupling capacitor takes a few cycles to settle, so the first ref_dtc edges come a few
ps late. The spur run therefore places each fb edge at the lock offset from the lock search's own
ref_dtc edge of the same cycle. It prints the offset it actually got and the net charge that is
left a cycle.

The ripple is vctrl over the two measured periods, with the mean change from one period to the next
removed as a line. For the amplitude A_k at k x 50 MHz (k from 1 to 5), the narrow-band FM sideband
is 20 log10(|Kvco| A_k / (2 k f_ref)). The worst is ``ref_spur_dbc``. For example, 8.9 mV at 50 MHz
with 200 MHz/V gives -35 dBc, the specification's limit.

Results
-------

Schematic blocks, commit b2e94bf. The corners come from ``signoff sim signoff/cadfrac.toml spur --corner
ss --samples 0`` (and ff), and tt with its five mismatch samples from ``signoff sim
signoff/cadfrac.toml spur --corner tt --samples 5``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - band, pump trim, DTC span, code
     - 4, 7, 9, 205
     - 6, 11, 12, 200
     - 2, 4, 8, 236
   * - Kvco at 800 MHz (MHz/V)
     - -248.2
     - -208.7
     - -288.5
   * - pump current from the lock search (uA)
     - 45.7
     - 43.7
     - 45.3
   * - lock offset (ps)
     - -0.4
     - 1.5
     - -1.9
   * - ripple at 50 MHz (uV)
     - 10.2
     - 23.0
     - 9.5
   * - ripple, peak to peak (mV)
     - 1.28
     - 0.79
     - 1.85
   * - reference spur (dBc)
     - -92.0
     - -86.4
     - -91.2
   * - wall time (min)
     - 2.5
     - 2.3
     - 2.7

.. list-table:: Mismatch samples at tt
   :header-rows: 1

   * - Sample
     - 1
     - 2
     - 3
     - 4
     - 5
   * - band, pump trim, DTC span
     - 5, 5, 8
     - 5, 5, 9
     - 4, 7, 8
     - 4, 8, 8
     - 4, 7, 8
   * - lock offset (ps)
     - 2.1
     - -29.4
     - -23.7
     - -3.5
     - 76.6
   * - ripple at 50 MHz (uV)
     - 34.2
     - 40.0
     - 34.2
     - 13.0
     - 34.8
   * - reference spur (dBc)
     - -80.1
     - -78.8
     - -81.3
     - -89.8
     - -81.3

The peak-to-peak ripple is a glitch of under 1 ns as the pump's switches turn off. Its positive and
negative parts nearly cancel, so its harmonics are small and nearly equal, and the 50 MHz sideband
is the worst everywhere. The ripple is so small that the scatter of fb around the lock offset
matters. The ref_dtc edge moves by up to 2 ps with the fb offsets of the cycles before it, so fb
lands within about 2 ps of the lock offset in each cycle, and the spur figure moves by a few dB
with the cycles that are measured. It stays more than 40 dB below the limit.

Mismatch moves the lock point by tens of ps. In sample 5 the pump gives 3.4 fC a cycle at equal
arrival, so the loop settles with fb 77 ps late, about half of the inwin window.
