Loop bench
==========

The loop bench runs the closed loop at one corner in three parts, all inside one command bench
(``python3 -m cadfrac.loop``) that includes ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``. Nothing is
carried over from another bench or another corner. The whole PLL on transistors from start through
a step to lock took 43 minutes at ss, so CI uses the split that the specification allows: a settling run
with the oscillator and divider in the phase domain, and a run of about 1 us of the whole PLL on
transistors, started in lock. The whole transistor run is kept as ``make loop CORNER=ss``.

Phase error is t(fb) - t(ref_dtc) at each detector edge, positive when fb is late. It is defined
once, in ``cadfrac/phase.py``, and the lock measurement, the model comparison and the model itself
all use that sign.

Block fits and calibration
--------------------------

Short decks measure what calibration, the phase-domain ring and the model need at the corner. The
decks and their fits are the model bench's own (``cadfrac/model/decks.py`` and ``fit.py``), except
the band scan and the lock-point deck.

- the ladder's taps and the loop filter's R1, C1 and C2;
- every band's frequency at the search tap, with divbuf, the MMD and outbuf as loads;
- the chosen band's tuning curve across the control window;
- the DTC's delay at codes 0 and 255 at every span trim, driven by refbuf and loaded by the PFD;
- the ring and divider started at the lock voltage (the lock-point deck), for the ring's own
  frequency there, the phase that its start-up kick adds, and the divider's delay;
- the pump's source and sink currents at the chosen trim, with vctrl held at the lock voltage.

The DTC scan is the longest deck and runs beside the ring decks, which follow one another because
each needs the one before. The calibration is the logic's own arithmetic, from
``cadfrac/model/calibration.py``: band search, tap search, pump trim from the Kvco counts, span
search and G. The codes go into the logic's registers in manual mode, so LMS stays off and G stays
at the calibrated value. The runs force the registers from the co-simulation wrapper
(``tb/cosim_top.sv``) instead of writing them over APB, which would cost 18 cycles of bus writes at
the transistor run's time step.

The lock-point deck holds the MMD's word pins low at the operating point, as the logic's pins are,
and sets the word 1 ns later. The word register is clocked only once the divider runs, so its first
count after release comes from its power-up state, not from the word on the pins. That count has
differed between runs of the same corner, so the transistor run does not rely on it.

Settling run
------------

Refbuf, DTC, PFD, pump, filter and bias are transistors and the logic runs in Icarus through
d_cosim. The ring and divider are replaced by a phase-domain model: the divider's phase integrates
f(vctrl)/N from the fitted curve, fb rises where that phase passes a whole number, one divider delay
later, and the word on the pins is latched at each crossing. No node runs at the ring's rate, so
the time step is set by the reference edges alone (0.5 ns at most).

The run starts from the calibrated lock voltage on vctrl and C1, with the ladder held off, and uses
the transistor run's control script, so its reference is aligned onto fb in the same way before the
loop closes. The phase-domain ring has no start-up kick, so the loop closes 2 logic cycles late and
the fine alignment is made one fb edge after the first. The run has no step. The phase error at the first detector edge after closing must be
within 0.2 ns (``settle_start_error_ps``). Lock is judged over the last 40 reference cycles, which
start 20 cycles after the loop closes, and the two halves of that window must agree in mean to
5 ps. It runs beside the transistor run.

Before this, the run started 165 ps off and took a 1 ns step at 0.4 us, and the judged window read
the step's tail. At tt the linear model put that window's mean at 51.0 ps and the run read 50.3 ps.

Icarus cannot step back in time, so when ngspice rejects a time step after the logic has already
moved past it, d_cosim reports a time reversal. In the settling run this happens at release (37 ns),
where the phase-domain divider's ramps make ngspice cut its step, at ss and ff but not at tt. The
logic's inputs do not move before 45 ns (the first fb edge comes a reference period after release,
and the detector is still off), so a reversal before then is counted in ``settle_time_reversals``
and the run stands. Any other error line, or a reversal later than that, fails the bench, as it does
in every other deck.

Transistor run
--------------

Every analog block is a transistor circuit, and vctrl and C1 start at the voltage where the
lock-point deck's ring runs at the channel's frequency. The divider's first fb edge comes wherever its power-up count puts it, so the control script moves the reference onto
fb before the loop closes. It moves the reference by altering the delay of its pulse source while
ref_in is low, so no edge is lost or doubled:

#. After the first fb edge, the reference moves by up to 9.3 ns so that its next ref_dtc edges fall
   near the next fb edges (coarse alignment). The first count is not a word from the accumulator,
   and a divider that is far off its reference may pair its next word differently than in lock.
#. On the detector edge before the loop closes, the script reads the last fb edge and its ref_dtc
   edge and moves the reference by the difference plus the phase that the start-up kick will still
   add (fine alignment). At least three fb edges must have passed since the first, so that the
   divider's words pair as in lock.
#. The pump and detector start 6 logic cycles later than the logic enables them (``CLOSE_LATE``).
   The ring's start-up kick leaves vctrl a few mV above C1 for some 150 ns, and a loop closed on that
   offset takes it out as a phase excursion of up to 170 ps (ss, closed 4 cycles late).
#. 14 reference cycles after the loop closes, the reference moves 0.5 ns late (the step), and the
   run ends 26 cycles after that.

The run's longest time step is a fiftieth of the ring's period. With a 25th (a copy of the tt run of
the CI run of 61dccc1, by hand, 58 % of the time points) the ring no longer followed the lock-point
deck's fit, made at 50 steps: the fine alignment found fb 1.05 ns off its ref_dtc edge where the
50-step run found 0.14 ns, and after closing the loop was still 875 ps off on average (263 ps peak to
peak) over the ten cycles before the step, against 5.5 ps (5.0 ps peak to peak), so the step stays
at 50.

The kick's phase is fitted on the lock-point deck as A exp(-t / tau), with t the time from release,
because the ring's start-up draws charge from vctrl that C1 takes some 100 ns to share.

The phase error is judged over the 11 edges before the step. Their drift
(``transistor_drift_before_step_ps``) is the mean of the last five less the mean of the first five.
The counts are taken from the cycle before the step to the end: every division must match the word
on the MMD's pins, and the words must be a sequence that the accumulator makes at 12.37.

The step response is the phase error at each edge after the step less the mean of the 11 edges
before it. It is compared with ``cadfrac.model.loop.phase_step`` on this corner's fitted parameters,
with the pump current measured at the calibrated trim and the lock voltage, over 26 cycles. The
model's overshoot must peak inside them (at cycle 21 at tt). Two figures are taken, and
``model_error_pct`` is the larger:

- the largest difference of the two responses, as a share of the 0.5 ns step;
- the difference of the times at which the two responses first reach zero, as a share of the
  model's.

On the tt fit, a loop gain of 0.7 or 1.47 times the fitted one, or C1 at 0.3 or 20 times, reads over
20 %, and half of C1 does not (14.4 % on the crossing, 9.9 % on the difference). The test of half
of C1 is kept as a listed miss. With the 16 cycles compared before, and no crossing, the tt fit
passed a gain of 0.7 (17.4 %) and of 1.47 (19.8 %) and C1 at 20 times (11.3 %).

Whole transistor run
--------------------

``make loop CORNER=ss`` runs the transistor run's deck with the same start and alignment but no
step, and ends it 200 reference cycles after the loop closes. Lock is judged over the last 40, with
the same rules as the settling run. Before, it started from the logic's own release, 6.1 ns off,
and stepped 1 ns at 0.88 us. With no static offset at all, the linear model gives that window a
mean of -52.4 ps and 52.7 ps peak to peak, against the -61.1 ps and 65.2 ps that the run read, so
the window showed the step's tail rather than an offset of the design.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Figure
     - Run
     - Meaning
   * - ``locked``
     - both
     - 1 when calibration succeeded, the settling run started within 0.2 ns and held lock over its
       last 40 cycles, and the transistor run's divisions match the accumulator and its step
       response moves the right way
   * - ``phase_error_pp_ps``
     - transistor
     - peak-to-peak phase error over the 11 edges before the step, at the calibrated G
   * - ``model_error_pct``
     - transistor
     - the larger of ``model_amplitude_error_pct`` and ``model_crossing_error_pct`` over 26 cycles
       after the step
   * - ``settle_*``
     - settling
     - lock figures and the settled vctrl and C1
   * - ``transistor_*``
     - transistor
     - alignment, counts, error before the step, correction
   * - ``fit_*``, ``cal_*``, ``start_*``
     - fits
     - measured block values and the codes calibration found
   * - ``*_wall_min``
     - each part
     - wall time

The correction is the mean response over cycles 8 to 15 after the step less the first edge's; it
must exceed a quarter of the step, and vctrl must rise over the first 8 cycles, because the late
reference makes fb early and the loop must slow the ring.

Wall time
---------

The fits take 2 to 4 minutes, most of it the DTC scan beside the ring decks. The transistor run
follows, with the settling run and then the pump deck beside it, so the transistor run sets the
bench's time. On a machine shared with other runs the bench took 16.6 minutes at tt, 16.1 at ss
and 21.2 at ff:

.. list-table::
   :header-rows: 1

   * - Part
     - tt (min)
     - ss (min)
     - ff (min)
   * - fits and calibration
     - 2.7
     - 2.7
     - 3.6
   * - settling run
     - 8.4
     - 9.0
     - 10.8
   * - pump deck
     - 1.2
     - 1.1
     - 1.0
   * - transistor run
     - 13.9
     - 13.4
     - 17.6
