Design review
=============

The plan was reviewed before design work by readers who had only the specification and the plan. They
worked concrete cases through it by arithmetic and small event models, not by circuit simulation. A
second reading of the plan added cases R2-1 to R2-6; those were also found by reading, and each was
then checked here by the shortest run that shows it, where the part exists.

The last column names the test or run that covers each case. Where that test does not exist yet, or
the case is still open, the entry says so, and the case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 30 31

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - DR-1
     - A kit flip-flop as bang-bang detector decides tens of ps away from the pump's balance point
       (setup 51 ps at tt, 123 ps at ss), so LMS stalls in a dead zone and sign balance never shows lock.
     - high
     - The sign comes from a symmetric arbiter on the PFD's up and dn, held by a flop on the PFD
       reset; lock comes from a 150 ps window flag; the pump is matched to 2 %.
     - pfd bench rows ``arbiter_offset``, ``window`` and ``dead_zone``; cp bench row ``cp_offset``;
       logic bench cases at fractions 0.25 to 0.75 with a 7 ps detector offset in the plant.
   * - DR-2
     - The 2/3 cells read their modulus bits at different points of the division cycle, so a word
       that changes mid-cycle gives wrong ratios (12, 14, 19 or 23 at 15.5).
     - high
     - The MMD registers p and ext on its own end-of-cycle pulse; the DTC code is delayed one cycle to
       stay paired with the registered word.
     - mmd bench row ``mmd_ratios``: every pair 12/13 to 15/16 with the word change swept across the
       division. The loop bench checks every division against the word too.
   * - DR-3
     - LMS multiplied the sign by a residue from another edge; one cycle of slip drives G to a rail at
       some fractions, while 12.37 alone still converges.
     - high
     - The residue is piped through exactly the code-to-early latency, in the RTL and in the model.
     - logic bench cases ``offset_0_25``, ``offset_0_37``, ``offset_0_50`` and ``offset_0_75``; the
       planted fault ``lms_residue_early``; ``tests/test_rtl.py`` compares the RTL's LMS with the
       model's arithmetic cycle by cycle.
   * - DR-4
     - Waking to a fixed 0.45 VDD through R1 onto C1 took 3.8 to 5.2 us to relock, against 4 us.
     - high
     - Band search keeps the nearest of all 8 bands; the lock voltage is kept as a ladder tap and driven
       onto vctrl and C1's top plate for 0.5 us on wake.
     - model bench, ``relock_us``: wakes at 12.0 and 16.0 with the lock point at each window edge,
       calibrated at one temperature extreme and woken at the other, from the measured taps, preset
       residue, pump leakage and tuning curves. The analog standby path is not built yet.
   * - DR-5
     - A 4-bit NINT could not hold 16, so 800 MHz could not be set.
     - high
     - NINT is 5 bits; values outside 12 to 16, and 16 with a fraction, set cfg_error.
     - logic bench cases ``cold_16_00``, ``manual_mode`` (NINT 11, 17 and 16 with a fraction) and
       ``frac_refused_at_16``; ``tests/test_rtl.py::test_nint_range``.
   * - DR-6
     - An output gate enabled from the 50 MHz logic cut pulses to 0 to 645 ps.
     - high
     - outbuf retimes its enable with a latch open while the output is low.
     - The retimed gate is built. The outbuf bench that sweeps the enable edge does not exist yet.
   * - DR-7
     - The DTC budgets used the fast LSB; with passive corners the slow LSB reaches 10 to 16 ps.
     - high
     - A 3-bit span trim of the DTC's starve current, chosen by calibration so that G lies between 200
       and 255.
     - dtc bench row ``dtc_range`` and dtc_codes bench rows ``dtc_lsb`` and ``dtc_inl`` at every
       corner; model bench
       ``frac_spur_dbc`` over a channel sweep that includes near-integer channels.
   * - DR-8
     - The logic's lock flag cannot rise inside a 3 us loop run, and a long run with the model inside
       costs about an hour a corner.
     - high
     - ``locked`` is measured from the waveforms over the last 40 reference cycles; the flag itself
       is tested in the logic bench.
     - loop bench at every corner, with each run's wall time printed; the logic bench's lock and
       loss cases.
   * - DR-9
     - The CI time plan left out mismatch samples, the drawn DTC and the planted faults.
     - medium
     - Counted in the plan; faults aim at short benches.
     - .ci/run prints each configuration's wall time.
   * - DR-10
     - The sampled loop centres at 1.84 MHz, not 2.0, leaving little of the 20 % window.
     - medium
     - Nominal loop gain set from the sampled model; Kvco counted over 1024 cycles.
     - model bench: ``bandwidth_mhz`` and ``phase_margin_deg`` on channels 12.0 to 16.0, each with
       the trim that calibration picks on that corner's measured curves.
   * - R2-1
     - The four-stage ring, whose cells have no tail, can settle in a common-mode state on wake
       (outputs high, low, high, low) and never oscillate.
     - high
     - See the VCO entry in the design failures; the bench starts the ring through its header with no
       initial condition or kick.
     - vco bench, figure ``start_failures`` over the end bands and both window edges.
   * - R2-2
     - When the feedback clock stops, no PFD reset comes, so the inwin flop keeps its last 1 and lock is
       never lost.
     - high
     - See the PFD entry in the design failures.
     - pfd bench row ``inwin_clears``; logic bench cases ``stopped_divider`` (lost 4 cycles after
       the first missing fb edge) and ``stale_inwin_wake``.
   * - R2-3
     - On near-integer channels (FRAC = 4) the slow residue ramp lets a static detector offset sweep G
       by about 32 codes, about -17 dBc of spur.
     - high
     - For slow ramps, LMS is to update G only from the change of early across each residue wrap.
     - logic bench cases ``offset_frac_1``, ``offset_frac_4`` and ``offset_frac_16`` (G moves at most
       0.25 code).
   * - R2-4
     - Band and wake tap are fixed at calibration; a die that heats from -40 to 125 C can push vctrl
       out of the pump's window, and the wake tap goes stale by up to 175 mV.
     - high
     - Rows that calibrate at one temperature extreme and hold lock and wake at the other; band span
       and overlap sized for the measured drift.
     - logic bench cases ``temperature_cold_to_hot`` and ``temperature_hot_to_cold``; vco bench
       ``drift_pct``; model bench ``relock_us`` with the measured drift. Open: the ring's drift at
       ss, listed in ``signoff/pending``.
   * - R2-5
     - LMS is frozen at FRAC = 0, so DTC calibration on an integer channel never moves G and either
       fails or stores an unmeasured span.
     - high
     - Calibrate the DTC at an internal fraction near the target, then load the user's word and scale G.
     - logic bench cases ``cold_12_00``, ``cold_14_00`` and ``cold_16_00`` (calibrated at 12.37,
       14.37 and 15.63, then G scaled).
   * - R2-6
     - On wake the divider restarts half a reference period out, and the PFD holds an up set during
       standby.
     - high
     - The PFD has an enable that holds it in reset; the MMD retimes div_en on its own clock. Retiming
       div_en to the reference and releasing the PFD so that its first edges pair is still to come.
     - logic bench standby cases (the divider restarts in phase on a reference edge in the plant);
       model bench ``relock_us``. The MMD on transistors does not restart that way yet (listed).

Review of the changes made while building the first loop
--------------------------------------------------------

The first loop changed the plan in a few places: an enable and a stuck-level guard on the PFD, a
staged start in the logic, a retimed div_en and a free-loading word register in the MMD, a parking
path and plate reset in the DTC, a start-up hold in the VCO, and outbuf's enable tied to vco_en. A
reviewer with no part in the design read the specification, the plan and these changes, worked cases
by arithmetic, a Python event model and one short ngspice run, and reported the faults below. The
replica amplifier at ss, the last 2/3 cell's read of p3 and ext at ss, the DTC's INL and supply
sensitivity and the VCO's start-up hold at ss and cold were not checked in that reading.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - C-1
     - divbuf's enable is div_en, so the MMD's clock stops the moment div_en falls. The retiming
       flop never sees a clock with div_en low, the reset never rises, and the count freezes and
       resumes: a 30 ns stop gave a first division of 7.6 periods instead of 12 (tt).
     - high
     - Clock divbuf from vco_en so that only the MMD's retimed div_en stops the cells, or reset the
       cells asynchronously when div_en falls.
     - Not fixed yet. The mmd bench with div_en pulsed low for 30 ns and for 2 us does not exist
       yet.
   * - C-2
     - The 3-bit span trim cannot cover the corners: at ff the widest span gives G of 335 to 346,
       so G is held at 255.98 and about 380 ps p-p of residue is left at 12.37; at ss and 800 MHz the
       narrowest gives G of 190. A linear trim of fixed legs plus 0 to 7 units cannot give both the
       3.1 times range and steps under 1.275 times.
     - high
     - A 4-bit span (4 fixed legs plus 1, 2, 4 and 8) or geometric steps. Built as 24 fixed legs
       plus 1, 2, 4 and 8 units, steps of at most 1.042 times (see L-2).
     - dtc bench row ``dtc_range``, dtc_codes bench rows ``dtc_lsb`` and ``dtc_inl`` and figure
       ``uncovered_periods`` at every corner; the loop bench at ff.
   * - C-3
     - The loop starts with fb up to about 12 ns off, and an event model settles to 150 ps only about
       1.8 us after enable, so the 1 ns step at 1.2 us lands on the start transient and the tt
       verdict depends on the start phase.
     - medium
     - Restart the divider so that its first edge pairs with a reference edge, or apply the step
       later in a longer run, and print the error just before the step.
     - loop bench at every corner: the transistor run moves the reference onto fb before the loop
       closes, and prints the mean error and its drift over the cycles before the step
       (``transistor_phase_error_mean_ps``, ``transistor_drift_before_step_ps``).
   * - C-4
     - The window flag's delay is two kit buffers, 188 ps at ss and 115 ps at ff, outside 150 +-30 ps;
       the kit cells spread by 1.63 times against the 1.5 times the row allows.
     - medium
     - A starved delay biased from the constant-gm current, or a trim.
     - pfd bench row ``window`` at every corner (see L-9).
   * - C-5
     - outbuf's enable is vco_en, so when the ring is gated off its decaying edges, and at enable its
       first cycles, can reach clk_out, as in DR-6.
     - medium
     - A separate output enable, asserted after lock and removed before vco_en falls.
     - The logic's ``out_en`` now drives outbuf's enable; it rises at lock and falls first on
       standby (logic bench standby cases). The outbuf bench that sweeps the enable edge is not built
       yet (listed).

Review of the first loop
------------------------

A reading of the first whole loop on transistors, with its runs at tt, ss and ff, found the cases
below. Each was shown by simulation or by a worked example, and each fix is at its cause.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - L-1
     - ``lock.judge`` reported lock from a window that was not at the end of the run: with ref_dtc
       and fb both stopping 50 periods before the end, it returned locked 1.
     - high
     - The judged window must end within 1.5 periods of the run's end, fb edges must reach the end,
       and the window must start after the step plus a settling margin.
     - four failing window cases in ``tests/test_lock.py``.
   * - L-2
     - The DTC spanned 1.23 ns at ff against at least 1.67 ns. Its starve current came from a
       resistor, and low R comes with low C at ff, so the two spreads added (3.1 times from ff to
       ss). A 1 um MIM unit also moved by -25 % and +31 % through its edge term.
     - high
     - The starve current is mirrored from the constant-gm generator. The MIM unit is 2 um. The span
       trim has 4 bits on 24 fixed legs, with steps of at most 1.042 times. The current is steered
       between the ramp and vdd instead of stopping, which removed a 4 ps memory of the previous code,
       and a 1.5 pF ramp load with 0.6 um plate switches cancels the restoring inverter's bow.
     - dtc bench row ``dtc_range`` and dtc_codes bench rows ``dtc_lsb`` and ``dtc_inl`` at every
       corner, with INL the worse
       of code order and channel 12.37's order, ``uncovered_periods`` for every period from 1.25 to
       1.667 ns, and the supply-ripple figures; the planted fault ``dtc_bit7_switch`` fails
       ``dtc_range``. The widest trim's span comes from the model bench's trim scan (dtc bench); the
       dtc_codes bench's calibrated sweep runs even
       codes on one DTC copy and odd codes on the other, both ascending, with codes 0 and 255 on both
       copies at once, and a run whose copies differ there by more than 2 ps fails
       (``copy_gap_ps``). The channel's 100 codes are split between the copies, each part after the
       channel's code before it. The span still moves with temperature (V-1).
   * - L-3
     - The pump's static offset was 33 ps at tt and 45 ps at ss. The signed charge of 250 ps
       lock-like pulses changed sign across the window (+1.26, -1.65 and -0.28 fC at 0.2, 0.45 and
       0.7 VDD, tt), from charge sharing on the large array nodes, a dummy held only by current
       balance, and a replica error of a few mV. Through the sign-data LMS dead zone that alone breaks
       the 60 ps phase-error row.
     - high
     - Cascoded unit arrays with one cascode per trim group, the dummy held at vctrl by a
       folded-cascode buffer, a full replica of both arrays in the matching loop, switch gates timed
       by up or dn alone, and cancelling switch pairs for the gate charge.
     - cp bench row ``cp_offset`` as the worst signed charge over 0.2, 0.45 and 0.7 VDD and trims 0,
       8 and 15, and ``cp_match``, at every corner.
   * - L-4
     - The tuning curve was steep below 0.45 VDD (Kvco/f about -0.55 /V) and flat above 0.575 VDD in
       every band, so the secant Kvco was off by -24 % to +28 %, and the pump presets sat at trim 1
       or 2 with no room for a faster corner.
     - high
     - The vctrl loads are degenerated by res_high_po and share the load current with a fixed PMOS,
       the skewed pair is at twice the minimum length, the varactor wells are on vdd, and a
       thermometer-decoded bank steps about 13 %. The magnitude of Kvco is counted at the lock voltage plus and
       minus 0.05 VDD.
     - vco bench figures ``lock_v_frac_*``, ``kvco_per_f_*``, ``kvco_spread_pct``,
       ``pushing_mhz_per_v`` and ``drift_pct`` at every corner (printed, not gated); the model's
       bandwidth rows with the calibrated trim.
   * - L-5
     - The ss loop did not fail from its dynamics. A vctrl and C1 offset of about 20 mV at closing
       reproduced all three recorded ss figures.
     - high
     - The settling run starts at the calibrated lock voltage with the ladder off, and the ring and
       divider are released on a reference edge. The transistor run starts at the lock-point voltage,
       moves the reference onto fb in two steps before the loop closes, closes the loop 6 logic
       cycles late so that the ring's start-up kick has left vctrl, and judges the step response
       against the mean error of the cycles before the step. An error left before the step is printed
       rather than waited out.
     - loop bench at every corner (``transistor_fine_error_ps``, ``transistor_phase_error_mean_ps``,
       ``transistor_drift_before_step_ps``).
   * - L-6
     - Reset was synchronous only and the analog enables were combinational, so in Icarus every
       output was unknown before the first clock and p stayed unknown after the first reset edge.
     - high
     - Every flop is reset asynchronously and released on the clock, with constant reset values,
       every output that reaches an analog block comes from a flop, and prdata reads 0 while psel is
       low.
     - logic bench reset test, row ``logic_reset``: reset with no clock, after release, during a
       calibration on random flags, with the reference stopped mid-calibration and in a running
       manual loop.
   * - L-7
     - ``behavioural.py`` measured ref minus fb and ``lock.py`` fb minus ref.
     - medium
     - One definition, t(fb) - t(ref_dtc) with fb late positive, in ``cadfrac.phase``, used by the
       loop, the model and their comparison.
     - ``tests/test_phase.py::test_every_user_has_the_same_sign``.
   * - L-8
     - The mmd bench's check refused word changes within 250 ps of fb, a margin set from tt. At ss the
       register samples later, so it counted 10 errors that were the check's own. Once the check
       allowed for the aperture, the per-bit register itself mixed 13 and 14 into 15 at ss, because
       rising and falling bits were sampled about 90 ps apart.
     - high
     - The bench measures band 7's top at 0.2 VDD at its corner and clocks the divider at 1.25 times
       that, measures the register's aperture on whole-word and single-bit changes, accepts either
       word inside it and fails any other count. The register now loads the whole word or none of it.
     - mmd bench row ``mmd_ratios`` at every corner, with ``aperture_ps`` and
       ``register_mixed_words`` printed.
   * - L-9
     - The PFD's window followed kit-gate delays (114.5 to 188.5 ps against 150 +-30 ps), and the
       dead zone was judged from pulse heights, not from the pump's charge.
     - medium
     - The window delay is a stage starved by a local mirror of the constant-gm current, compared with
       the same stages unstarved so that the gate delay cancels. The dead zone is measured on the net
       pump charge into a held vctrl against the arrival difference.
     - pfd bench rows ``window`` and ``dead_zone`` (new, at most 1 ps: no span of 1 ps steps within
       +-10 ps, 2 ps steps to +-30 ps, where the charge moves by less than half of Icp times the
       step) at every corner.
   * - L-10
     - After the cascoded pump came in, the pfd bench read a dead zone of 2 ps at tt and ff and 6 ps
       at ss. The flat pieces followed the window's fb-first trials, not equal arrival: one-sided
       pulses every 5 ns pulled the pump's dummy 5 mV off vctrl at ss, and it recovered with a time
       constant of about 45 ns, which the sweep read as a flat slope.
     - medium
     - The sweep takes each step on both sides in turn, from equal arrival outwards, with the
       window's large steps last. The pump's memory after one-sided pulses is a property of the pump
       that the loop meets only while it acquires; it is recorded in the design failures (PFD).
     - pfd bench row ``dead_zone`` at every corner (0 ps, local slope 0.72 to 1.54 times the pump's
       gain).
   * - L-11
     - With one word change pending at a division's end, a second change between the aperture's end
       and m0 is taken by the staging flops, so the newer word loads. The loop never changes the word
       twice in one division.
     - low
     - The mmd bench places a change after the aperture's end only at an edge with nothing to load.
     - mmd bench row ``mmd_ratios`` at every corner.

Review of the changes of the second round
-----------------------------------------

The second round's changes to the DTC, pump, PFD, MMD, ring, logic and loop bench were read against
the specification and the plan by a reader with no part in them. The cases were worked through with
short runs of the project's own benches at temperatures and supplies inside the specification's
ranges (``signoff sim ... --at temp=T --at vdd=V``), which the three sign-off corners do not reach,
and with short decks of the blocks. All figures are from the schematic. The MMD and the DTC's INL at
the crossings, the LMS slow-ramp rule by event model, the model bench, the loop figures and the
mismatch samples were not checked in that reading. V-1 to V-4 stand in ``signoff/pending`` until
they are fixed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - V-1
     - The constant-gm current is flat only at the three sign-off corners, which pair hot with high R
       and cold with low R. At fixed passives it moves 1.63 times from -40 to 125 C (all DTC legs
       on: 1.205, 1.556 and 1.967 mA at tt -40, 27 and 125 C), and 2.35 times over the crossings.
       The dtc bench at tt and 125 C gives a range of 1.5675 ns against at least 1.67, with every
       period of 600 to 638 MHz uncovered; at ff, 125 C and 1.71 V the widest span is 0.934 ns, and
       at ss, -40 C and 1.71 V the narrowest is 2.848 ns (LSB at least 11.2 ps). A loop calibrated
       at 27 C and heated to 125 C needs G of about 309, beyond 255.98.
     - high
     - Take the starve current from a reference that tracks the bank, such as a switched-capacitor
       current C_ref x VDD x f_ref with C_ref a MIM unit like the bank's, so that process,
       temperature, MIM corner and supply cancel to first order and the trim takes the rest. Not
       done yet.
     - dtc bench at tt with ``--at temp=-40`` and ``--at temp=125``, and at ss -40 C and ff 125 C
       1.71 V; the hand-run deck ``tests/cases/review/dtc_span_hot.sp`` (range 1.552 ns). Open.
   * - V-2
     - The PFD window's starve current comes from the same generator. At tt and 125 C inwin reads 1
       at 60 ps and 0 at 110 ps on both sides, and the dead zone is 4 ps; at tt and ss at -40 C
       inwin reads 1 out to 190 ps, so the window is wider than 190 ps and the post stops.
     - high
     - Take the window current from the V-1 reference and load the starved node with a MIM
       capacitor, so that the delay goes as a capacitor ratio times the reference period; widen the
       sweep to 300 ps so that a wide window prints a figure. Not done yet.
     - pfd bench at tt -40 C and 125 C and at both crossings. Open.
   * - V-3
     - The pump's offset is 13.63 ps at tt and -40 C (trim 15, 0.7 VDD), 64.91 ps at ss, -40 C and
       1.71 V, and 7.875 ps at ff, 125 C and 1.71 V, against 7 ps. At ss and -40 C the sink node
       sits 185 mV below the dummy before the pulse and does not settle within 250 ps; the preset
       takes 0.659 us against 0.5 us.
     - high
     - Size the steering switches for slow and cold at 0.7 VDD, and tune the cancelling pairs over
       -40 and 125 C and both crossings. Not done yet.
     - cp bench at tt -40 C, ss -40 C and ff 125 C 1.71 V. Open.
   * - V-4
     - At ss, -40 C and 1.71 V band 7 stops below about 0.45 VDD and does not start from the header
       at 0.2 or 0.3 VDD; each cell latches (ph0 0.47 V and ph0b 1.20 V, 3.7 mA drawn). The mmd
       bench can't run there.
     - high
     - Weaken the cross-coupled NMOS pair or limit the skewed pair's latch gain, so that the input
       pair flips a cell with strong loads at slow and cold. Not done yet.
     - vco bench ``start_failures`` and the mmd bench at ss -40 C 1.71 V. Open.
   * - V-5
     - The sequencer refuses G below 200 on every channel, but an LSB of 8.3 ps needs only G at
       least T_vco / 8.3 ps (150 at 16.0). At tt and -40 C channels above 709 MHz get cal_fail at
       span 15, although their LSB would be 7.05 ps.
     - medium
     - Scale the lower bound with the channel, 200 x 12 x 65536 / word, in the sequencer and the
       model's calibration together. Not done yet.
     - a logic bench case with a DTC plant 1.4 times slower, and the model's calibration sweep at
       tt -40 C. Open.
   * - V-6
     - ``model_agreement`` compared the transistor step with a separate 75-line loop, not the model
       that makes the bandwidth, margin, jitter, spur and relock rows.
     - medium
     - The loop bench compares with ``cadfrac.model.loop.phase_step`` on the corner's fitted
       parameters, and the stand-in is removed.
     - loop bench row ``model_agreement`` at every corner.
   * - V-7
     - The loop bench was over its time: 1.12 us of transistor run at 13 to 18 minutes a simulated
       microsecond, plus the fits and the settling run, gave 25 to 31 minutes a corner.
     - medium
     - The open-loop start run is gone, the transistor run is shorter, and the bench's ``minutes``
       is 30.
     - the loop bench's printed part times, and the bench wall times that CI prints.
   * - V-8
     - At ss and -40 C the vco post stops with "band 0: the ring stopped at 0.853 V", but band 0 runs
       there at 269 MHz; the level window holds too few periods for the one-period rule.
     - low
     - Measure the slowest levels over a longer window, and word the error as too few edges. Not
       done yet.
     - vco bench at ss -40 C. Open.
   * - V-9
     - ``phase_error_pp_ps`` is taken over 10 cycles, which at 12.37 visit 10 of the channel's 100
       residues, so an INL peak at codes not visited is missed.
     - low
     - Also judge the settling run's p-p over its 40 cycles with the transistor DTC, PFD and pump.
       Not done yet.
     - loop bench at every corner. Open.

Review of the drawn DTC
-----------------------

The first drawing of the DTC was read against its schematic by a reader with no part in it, for
matching, coupling onto the ramp node, and the supply and substrate return. The cases come from
Magic's C-only extraction at tt, from short decks on the extracted netlist and the per-bit schematic,
and from hand estimates where the extraction carries nothing (resistance, antennas). The extraction at
ff, the temperatures, the calibrated trim, the model's spur with extracted INL, random MIM mismatch,
electromigration, the package and the substrate network were not looked at in that reading. The
layout was then mended for D-1 to D-3, and the static deck (``benches/dtc_static.sp``, 14 codes about
every upper carry at span trim 0) was run on the extraction after each change. The fixes are in the
drawing and its LVS netlist, and not yet in the schematic that the main configuration's benches
simulate. The open cases stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - D-1
     - Neighbouring bottom plates coupled (478 pairs, up to 0.152 fF a pair, 37.7 fF in all). An off
       plate floats, so its load on the ramp depended on its neighbours' codes. Extracted static INL
       +40 ps at code 128 against 1.4 ps on the schematic.
     - high
     - A met3 fence at vdd between every two columns (column pitch 3.6 to 5.1 um for the MIM
       spacing rule). The largest pair fell to 0.0075 fF and all pairs to 3.2 fF.
     - Static deck on the extraction in the DTC's configuration: peak INL 3.09, 1.47 and 4.65 ps at
       tt, ss and ff (55.8, 51.6 and 53.6 ps as first drawn). The pair figures come from a script
       over one extraction that CI does not run.
   * - D-2
     - met1 stubs to the pgate, nref and vcas tracks crossed the gate and code tracks, so a code
       change kicked the bias (code 127 to 128 moved nref by -0.97 mV and pgate by +1.58 mV, an edge
       68.7 ps off the end-point line). A periodic code sequence would make a spur.
     - high
     - Switching devices and tracks on the left, bias devices and the four bias tracks on the right,
       and a 0.2 pF MIM from pgate to vdd. pgate and nref have no capacitance left to a switching
       net, vcas 0.25 fF to park_en, which switches the same way every cycle.
     - Static deck's ``code_change_ps`` (first cycle after a code change against the second): 0.55,
       0.46 and 0.41 ps at tt, ss and ff. The dtc bench's code-order sweeps have not been run on the
       extraction.
   * - D-3
     - The reset line pre carried 338 fF on a driver sized for 150 fF, so pre rose 1.00 ns after in
       and the ramp started with the resets still on. Code-0 delay 4.15 ns against 2.63 ns.
     - high
     - pre and pre_bar drivers 4x, ramp_en and park_en taken from an inverter at the far end of pre,
       restoring inverter and its driver 8x and out_copy 4x.
     - Static deck: pre rises 0.33 ns after in, the ramp starts at 0.79 ns, code-0 delay 3.64 ns at
       tt.
   * - D-4
     - The extracted code-255 delay at ss was 7.18 ns, which left less than nothing of the 10 ns
       before clk_logic samples early and inwin (about 3 ns to settle).
     - high
     - D-3's fix. It is now 6.27 ns at trim 0 on the extraction, about 0.7 ns of margin.
     - Static deck at ss. The calibrated trim on the extraction and a loop run on it are not done.
       Open.
   * - D-5
     - The extracted LSB at trim 0 is above the schematic's (now 8.56, 9.42 and 7.34 ps at tt, ss and
       ff), so calibration needs a higher trim at ss.
     - medium
     - None yet.
     - Static deck. No trim scan on the extraction yet. Open.
   * - D-6
     - The array's vdd comes through one 0.5 um met3 bar and long rails, so its IR drop depends on
       the code. The per-bit schematic with 10 and 40 ohm in the array's vdd gave INL 2.5 and 8.1 ps.
     - medium
     - A wide bar or a met5 grid from both sides and an own array supply. Not done.
     - Hand estimate and a per-bit schematic deck in the review. The extraction is C only, so no bench
       sees it. Open.
   * - D-7
     - The recharge at in's falling edge draws 3.79 mA peak and the block has no decoupling.
     - medium
     - Local MOS or MIM decoupling. Not done.
     - No bench yet. Open.
   * - D-8
     - One substrate tie at the NMOS row, far from the array, which has no p-tap while the off plates
       swing about 1.6 V a ramp.
     - medium
     - Tap strips now run on both NMOS rows. The array still has no p-tap.
     - No bench carries a substrate network. Open.
   * - D-9
     - The row gate lines of bits 0 to 4 reach one small gate on long met2 before met3 joins them
       (side-wall ratio about 598 against 400, hand estimate). The lines are longer at the new pitch.
     - medium
     - An antenna diode on each line, or an earlier join. Not done.
     - No antenna check has been run. Open.
   * - D-10
     - The ramp couples to gate0 (16.3 fF), tail, pre and the code lines, and pre rising during the
       ramp lifted it by 7 mV.
     - low
     - D-3's fix: pre now rises before the ramp starts. The ramp still carries 19 fF to gate0 and
       10 fF to code7, which hold still while it runs.
     - Static deck.
   * - D-11
     - The spur rows must use the extracted INL, but the extraction ran only codes 0 and 255.
     - high
     - The static deck now runs 14 codes on the extraction. The main configuration's benches still
       simulate the schematic from before the fixes of D-1 to D-3, with its estimated wire loads, so
       the model's spur uses that schematic's INL.
     - Static deck in the DTC's configuration. The extracted DTC in the main benches is open.
   * - D-12
     - Matching of units and bits: every plate carries 0.51 to 0.59 fF to the ramp and 0.64 to
       0.75 fF to vdd, each bit's centroid is at the array's centre, and 68 dummies ring it.
     - none
     - None needed.
     - ``tests/test_layout_dtc.py`` (unit counts and centroids).

Review of the proposed offset loop
----------------------------------

With mismatch the pump's balance point moves away from the arbiter's threshold, and sign-data LMS
stops inside that gap (W-4 below). An offset loop in the logic was proposed that trims the pump's
balance or the arbiter's threshold until early averages one half over whole residue periods, before
the gain's LMS runs. A reader with no part in the design read the proposal against the specification,
the plan, the logic, the detector, the pump and the model, and worked cases with event models built
on the model's own accumulator, LMS and linearised loop (nominal parameters, 0.5 ps rms of jitter a
cycle). No ngspice, Icarus or cocotb run was made in that reading. It reproduced the proposal's
residues (58.3, 108.1 and 137.4 ps p-p for gaps of 30, 54.7 and 76.6 ps from G = 227.5) and found
that the gap does no harm when G already starts at Tvco/LSB (8.9 ps at every gap). The reading
recommends the arbiter's threshold as the knob, trimmed in lock wherever LMS runs, because a step of
it moves nothing in the analog loop. The offset loop is not built yet, so every case below is open
and stands in ``signoff/pending`` with W-4.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 28 29

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - W4-1
     - Calibrated at 12.37 with a 76.6 ps gap trimmed in 2.5 ps steps, then the gap moves by 62 ps
       (the pump's cold offset) and the DTC's LSB by 4 %. With the trim held, G stays at 246.91
       against 237.7 and the residue is 68.4 ps p-p. It is 9.1 ps when the trim keeps stepping in
       lock. A wake at the other temperature extreme gives the same case.
     - high
     - Keep the offset loop running in lock wherever LMS runs, one code per 1024-cycle window.
     - Logic bench drift case, with the plant's gap and LSB moved after lock. Not built.
   * - W4-2
     - Trimmed before LMS with G at 227.5, short residue periods leave the gap 15 to 26 ps away (12.5,
       15.5, 15.75, 12.1), and 15.5 ends at 34.4 ps p-p with G about 10 codes off.
     - medium
     - A coarse search first, then the trim and the fine LMS together (at most 6.2 ps left and
       17.3 ps p-p in the same event models).
     - Logic bench cases at 0.25, 0.5 and 0.75 with gaps of both signs. Not built.
   * - W4-3
     - Whole residue periods are 8192 cycles at 0.37 and 0.63 and 65536 at odd FRAC, which adds
       57,344 cycles to a 7-step search. At 16.0 early never averages one half (the code changed in
       63 of 64 windows), so a stop rule of "until one half" never ends.
     - medium
     - Fixed 1024-cycle windows, a fixed number of search steps, and the offset loop frozen where LMS
       is frozen.
     - Logic bench cycle count of every cold case, and a 16.0 case with a gap. Not built.
   * - W4-4
     - The spur bench's 76.6 ps is a lock offset, not a gap. With thresholds up to 32.5 ps off, that
       die's gap can be 44 to 109 ps, and the pump's cold offset adds 62 ps. A 6-bit knob of 2.5 ps
       reaches only 64 ps either way at the short end of the kit cells' 1.63 times spread.
     - high
     - 7 bits at a nominal 3.2 ps (2.5 to 4.1 ps, at least 160 ps either way), and cal_fail when the
       search ends at a rail.
     - pfd bench thresholds at both end codes at every corner and crossing; logic bench cal_fail case
       with the gap out of reach. Not built.
   * - W4-5
     - The proposed model row (residue at 12.37 after calibration, at most 60 ps) passes with no
       offset loop at a 30 ps gap (58.3 ps), and at 76.6 ps when G starts at Tvco/LSB (8.9 ps).
     - medium
     - The row runs the sequencer's order from G = 227.5 at 12.37, 12.5, 15.5 and 15.75, at every
       corner and sample, beside a row on the trimmed gap (at most 7 ps).
     - Model bench with its mismatch samples. Not built.
   * - W4-6
     - A 60 ps logic case tests neither end of the range nor the other sign, and the plant has no
       knob. The bench's lock within 20,000 cycles fails once calibration takes about 27,000 cycles.
     - medium
     - Cases at both ends of the range and one beyond, a knob in the plant, and the lock bound set
       from the new calibration length.
     - Logic bench. Not built.
   * - W4-7
     - A pump-side knob moves the lock point: 92 cycles to settle within 1 ps after an 80 ps step,
       and trimming in lock toggles it on integer channels, which gives -43.9 dBc at 24.4 kHz with
       4 ps steps at 16.0.
     - medium
     - Use the arbiter's threshold as the knob.
     - cp bench knob-step transient if a pump knob is ever used. Not built.
   * - W4-8
     - An arbiter trim of 110 ps leaves about 90 ps of the roughly 200 ps that the arbiter has before
       reset_b clocks the early flop (arithmetic on the PFD's netlist).
     - low
     - Split the trim over both inputs around a fixed matched delay, or clock the flop later by the
       trim's range.
     - pfd bench arbiter sweep at the end codes at ff and at fast, hot and low supply. Not built.
   * - W4-9
     - A trim searched again on wake cannot finish within 4 us (the search takes 144 us).
     - low
     - Keep the trim code with the other kept codes, with a register and a manual mode.
     - Logic bench standby and temperature wake cases. Not built.

Review of the loop bench's windows and the logic bench
------------------------------------------------------

A reading of the CI run of a51cbfa, of its loop bench's waveforms and of the logic bench found the
cases below. Each was shown by the run or by the planted change of the RTL or the bench that it
names. W-4 changes the architecture, so its offset loop had a review of its own (above) before it
is built. W-5 was met while running the loop bench on the new logic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 28 29

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - W-1
     - The settling run's 1 ns step at 0.4 us left a tail that the judged window read: the model
       predicted window means of 51.0, 54.0 and 42.3 ps at tt, ss and ff, and the bench measured 50.3,
       55.0 and 45.5 ps. The whole run (``make loop CORNER=ss``) started 6.1 ns off and stepped 1 ns at
       0.88 us, and read -61.1 ps mean and 65.2 ps p-p against the linear model's -52.4 and 52.7 ps
       with no static offset.
     - medium
     - The settling run is aligned as the transistor run is, with no step, closes two cycles late and
       is judged over its last 40 cycles from 20 cycles after closing. The whole run is aligned the
       same way and runs 200 cycles after closing. The lock judgement refuses a window whose two
       halves differ in mean by more than 5 ps.
     - ``tests/test_lock.py`` (a window still settling at 0.3 ps an edge is refused, 0.2 ps passes;
       the half difference of a ramp). Loop bench at tt, ss and ff: settling run start errors of 6.0,
       5.1 and 1.5 ps and half differences of 4.57, -1.30 and -0.04 ps. The whole run at ss has not
       been run again, so ``loop_whole_ss`` stays open.
   * - W-2
     - model_error_pct compared 16 cycles, so on the tt fit it passed a loop gain of 0.7 (17.4 %) and
       1.47 (19.8 %), and at ss a gain from 0.67 to 1.47 and C1 from 0.3 to 20 times.
     - high
     - 26 cycles, which must hold the model's overshoot peak (cycle 21 at tt), and the zero-crossing
       time held within the same 20 %; the figure is the larger of the two differences.
     - ``tests/test_loop.py``: gains of 0.7 (now 37.0 %) and 1.47 and C1 at 0.3 and 20 times fail,
       0.9, 1.1 and twice C1 pass. C1 at half reads 14.4 % on the crossing and 9.9 % on the amplitude,
       so it passes; it stays in as a listed miss (a strict xfail).
   * - W-3
     - phase_error_pp_ps at ss is mostly the closing drift (-30 ps climbing to -2 ps, vctrl 3.2 mV
       from C1 at closing), and at ff a pattern at half the reference rate (fb delays of 167 and
       175 ps).
     - medium
     - A preset of vctrl below C1 by the start-up jump was tried and failed: the logic releases the
       ring only after R1 has shared the preset away (vctrl 24.9 mV above C1 at 40 ns, and drifts of
       -37.0 and -23.8 ps before the step at tt and ss), so the transistor run starts as before. The
       mmd bench now prints fb's delay against the toggle flop: the split is 0.1 ps or less at every
       corner (216.4 and 216.2 ps at tt), so the MMD does not make the half-rate pattern. The model's
       plant can carry a split, but the model bench does not measure one, since the mmd bench shows it
       is below 0.1 ps.
     - The drift is printed as ``transistor_drift_before_step_ps`` and gates nothing. Open.
   * - W-4
     - With mismatch the pump's balance point moves from early's threshold (gaps of 10, 16 and 55 ps
       in the model's samples, 76.6 ps of lock offset in the spur bench's fifth), and sign-data LMS
       stops inside that gap: the model gives 57, 106 and 134 ps p-p at 12.37 for gaps of 30, 54.7 and
       76.6 ps, against the phase-error row's 60 ps.
     - high
     - An offset loop on the arbiter's threshold, trimmed in lock wherever LMS runs (see the review
       of it above). Not built.
     - Open.
   * - W-5
     - The co-simulation wrapper delays cp_en and pfd_en by a shift register, which took the logic's
       output while it was still unknown at the first clock edge and let one cycle of unknown out on
       both enables, a pump pulse in ngspice before the loop closed. Once the reset synchroniser moved
       the start two cycles later, the pulse fell 7 ns after the first fb edge and the loop bench at tt
       read 27.8 ps p-p with a drift of -16.2 ps before the step.
     - medium
     - Only a known high enters the shift register. With the spurious enable gone, the pump's own enable
       transient at the close moves vctrl by about 1.5 mV (tt), and the loop bench reads 25.55, 60.37
       and 32.30 ps p-p and 21.39, 8.00 and 9.10 % at tt, ss and ff, so phase_error at ss and
       model_agreement at tt are missed and open.
     - Icarus on the wrapper alone shows no unknown on either enable. Loop bench at tt, ss and ff.
   * - G-1
     - A reset test that crashes part way still passed: the bench looked for the record "reset" while
       cocotb names the test reset_and_absent_reference, and reset failures never reached
       ``failures``. With a ``raise`` after the reset test's third check, the bench printed failures
       0 and reset_unknowns 0 and exited 0.
     - high
     - The bench reads the test's own record and a ``finished`` flag that the test writes last. A
       crashed or unfinished reset run counts as a failure and prints no reset_unknowns.
     - ``tests/test_logic_bench.py`` reads a finished, a crashed and an unfinished reset result. The
       same ``raise`` now gives failures 1 and no reset_unknowns.
   * - G-2
     - Lock after 64 cycles and loss after 4 were not pinned: the RTL with loss on the first miss, or
       lock after 48 or 63 cycles, passed all 24 cases.
     - medium
     - Directed inwin patterns from the testbench.
     - Logic bench case ``lock_counts`` (63 hits and a miss give no lock, 64 give lock one edge later,
       three misses and a hit keep it, the fourth miss loses it). The three planted RTL changes fail
       it.
   * - G-3
     - rst_n reached every flop's asynchronous reset with no synchroniser, so the release was not on
       the clock as the logic's document said.
     - medium
     - A two-flop synchroniser: reset asserts at once and releases on the second rising edge of the
       clock, and every other flop takes the synchronised reset.
     - The reset test checks the release edge and the immediate assertion; ``tests/test_rtl.py``
       checks through Yosys that every flop but the synchroniser's two resets from it.
   * - G-4
     - The wake's 4,096-cycle time-out was untested (65,535 passed every case), and automatic mode
       searched again for ever when inwin never rose.
     - medium
     - The time-out compares at exactly 4,096 cycles, and after two recalibrations the third time-out
       in a row ends in cal_fail with the loop stopped.
     - Logic bench case ``wake_timeout``. A 65,535-cycle time-out and unbounded retries, planted in a
       copy, fail it.
