Design review
=============

The plan was reviewed before design work by readers who had only the specification and the plan. They
worked concrete cases through it by arithmetic and small event models, not by circuit simulation. A
second reading of the plan added cases R2-1 to R2-6; those were also found by reading, and each was
then checked here by the shortest run that shows it, where the part exists.

The last column names the test or run that covers each case. Where that test does not exist yet, the
entry says so, and the case stands in ``signoff/pending``.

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
     - pfd bench rows ``arbiter_offset`` and ``window``. The logic bench with an offset in the
       model does not exist yet.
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
     - Not built yet: LMS, its logic bench at 0.25, 0.37, 0.5 and 0.75, and the planted fault that
       pairs the residue one cycle early.
   * - DR-4
     - Waking to a fixed 0.45 VDD through R1 onto C1 took 3.8 to 5.2 us to relock, against 4 us.
     - high
     - Band search keeps the nearest of all 8 bands; the lock voltage is kept as a ladder tap and driven
       onto vctrl and C1's top plate for 0.5 us on wake.
     - The ladder and preset switches are built (cp bench). Standby, wake and the relock model are
       not built yet.
   * - DR-5
     - A 4-bit NINT could not hold 16, so 800 MHz could not be set.
     - high
     - NINT is 5 bits; values outside 12 to 16, and 16 with a fraction, set cfg_error.
     - The register block has the 5-bit NINT. The logic bench cases 16.0, 11, 17 and 16 with a
       fraction do not exist yet.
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
     - dtc bench rows ``dtc_range``, ``dtc_lsb`` and ``dtc_inl``. The model's channel sweep does not
       exist yet.
   * - DR-8
     - The logic's lock flag cannot rise inside a 3 us loop run, and a long run with the model inside
       costs about an hour a corner.
     - high
     - ``locked`` is measured from the waveforms over the last 40 reference cycles; the flag itself
       is tested in the logic bench.
     - loop bench, with its wall time printed. The logic bench does not exist yet.
   * - DR-9
     - The CI time plan left out mismatch samples, the drawn DTC and the planted faults.
     - medium
     - Counted in the plan; faults aim at short benches.
     - .ci/run prints each configuration's wall time.
   * - DR-10
     - The sampled loop centres at 1.84 MHz, not 2.0, leaving little of the 20 % window.
     - medium
     - Nominal loop gain set from the sampled model; Kvco counted over 1024 cycles.
     - Not built yet: the model's bandwidth and margin rows.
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
     - pfd bench, figure ``stopped_fb_inwin_errors``. The logic's loss-of-lock case does not exist yet.
   * - R2-3
     - On near-integer channels (FRAC = 4) the slow residue ramp lets a static detector offset sweep G
       by about 32 codes, about -17 dBc of spur.
     - high
     - For slow ramps, LMS is to update G only from the change of early across each residue wrap.
     - Not built yet: LMS, and its cases at FRAC = 1, 4 and 16 with a static offset.
   * - R2-4
     - Band and wake tap are fixed at calibration; a die that heats from -40 to 125 C can push vctrl
       out of the pump's window, and the wake tap goes stale by up to 175 mV.
     - high
     - Rows that calibrate at one temperature extreme and hold lock and wake at the other; band span
       and overlap sized for the measured drift.
     - Not built yet: band search, wake and the drift rows.
   * - R2-5
     - LMS is frozen at FRAC = 0, so DTC calibration on an integer channel never moves G and either
       fails or stores an unmeasured span.
     - high
     - Calibrate the DTC at an internal fraction near the target, then load the user's word and scale G.
     - Not built yet: the sequencer's DTC calibration and its integer cold starts.
   * - R2-6
     - On wake the divider restarts half a reference period out, and the PFD holds an up set during
       standby.
     - high
     - The PFD has an enable that holds it in reset; the MMD retimes div_en on its own clock. Retiming
       div_en to the reference and releasing the PFD so that its first edges pair is still to come.
     - Not built yet: standby, wake and the relock model started from the measured phase error.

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
     - A 4-bit span (4 fixed legs plus 1, 2, 4 and 8) or geometric steps.
     - dtc bench rows ``dtc_range``, ``dtc_lsb`` and ``dtc_inl`` at ff, and the loop at ff; both fail
       now and are pending.
   * - C-3
     - The loop starts with fb up to about 12 ns off, and an event model settles to 150 ps only about
       1.8 us after enable, so the 1 ns step at 1.2 us lands on the start transient and the tt
       verdict depends on the start phase.
     - medium
     - Restart the divider so that its first edge pairs with a reference edge, or apply the step
       later in a longer run, and print the error just before the step.
     - loop bench at every corner; the error before the step is not printed yet.
   * - C-4
     - The window flag's delay is two kit buffers, 188 ps at ss and 115 ps at ff, outside 150 +-30 ps;
       the kit cells spread by 1.63 times against the 1.5 times the row allows.
     - medium
     - A starved delay biased from the constant-gm current, or a trim.
     - pfd bench row ``window``, which fails at ss and ff and is pending.
   * - C-5
     - outbuf's enable is vco_en, so when the ring is gated off its decaying edges, and at enable its
       first cycles, can reach clk_out, as in DR-6.
     - medium
     - A separate output enable, asserted after lock and removed before vco_en falls.
     - Not fixed yet; the outbuf bench and the standby path do not exist yet.
