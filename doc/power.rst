Power bench
===========

The power bench runs the whole PLL on transistors at channel 16.0 (800 MHz), started in lock, and
reads each block's supply current from its own zero-volt source. It is one command bench
(``python3 -m cadfrac.power``) that includes ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, and the
power row reads its ``power_mw`` at tt alone. The specification's limit is 22 mW.

Codes and start
---------------

The bench first runs the loop bench's block fits for 16.0: the ladder taps, the band frequencies at
the search tap, the chosen band's tuning curve and the DTC scan. The logic's own calibration
arithmetic then gives the band, tap, pump trim, DTC span and G. On an integer channel G is learnt at
15.63 and scaled to 16.0, and LMS stays frozen, so the DTC sits at one code for the whole run.

vctrl and C1 start at the voltage where the tuning curve crosses 800 MHz. The loop bench's lock-point
deck is not run. At tt it moved that voltage by 0.035 % of frequency, and it would cost the bench
about two minutes. The transistor run is the loop bench's own deck with its alignment steps: the
ring and divider are released on a reference edge, the reference is moved onto the first fb edge and
again onto the edge before the loop closes, and the pump and detector start two logic cycles late.
The logic runs in Icarus through d_cosim with its registers forced to the codes.

The logic enables the output buffer only once it declares lock, 64 cycles in, which is longer than
the run. The co-simulation wrapper therefore enables it with the ring (``OUT_AT_RELEASE``), so that
outbuf drives its fabric load for the whole run.

Supply currents
---------------

The bench writes its own copies of the core and of the logic's wrapper into the run folder. Every
instance on vdd is moved to a net of its own group, and a zero-volt source from vdd feeds each group.
A block's group is its instance name less the x (xvco feeds from ``vmeter_vco``), and the kit cells
(the clock inverter in the core and the buffers on every logic pin) form the group ``buffers``. A
device on vdd that is not an instance stops the bench, because it would have no ammeter. The fabric's
clock buffer is the load and has a supply of its own, so the top level's ``vsupply`` carries exactly
the PLL's current.

Power is vdd times the mean current over the last 10 reference cycles, which start as the loop
closes. The shares must add up to the supply within 0.5 %. Every source sits on the same ideal supply,
so the two differ only by the solver's tolerance, and a block left off its ammeter shows as a gap of
its own size. The window is also split in halves, and the total of each half is printed so that a
reader can see it is settled.

The logic's own power is not in these figures. Its gates are not simulated, and the d_cosim bridges
are ideal and draw nothing from vdd. Only the kit buffers on its pins are counted. The flow's estimate
of the logic (1 mW in the plan's budget) belongs beside this figure once the flow runs.

Lock over the window
--------------------

Every ref_dtc edge in the window must have its fb edge within half a reference period, and the ring
must run within 0.1 % of 800 MHz on average, or the bench fails. The phase error is printed but not
judged. The ring's start-up leaves vctrl a few mV above C1 as the loop closes, and the loop takes
that out as an excursion of about 100 ps inside the window.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Figure
     - Meaning
   * - ``power_mw``
     - mean power from vdd over the window, every analog block and the kit buffers
   * - ``power_<block>_mw``
     - each block's share (vco, divbuf, outbuf, mmd, pfd, cp, dtc, refbuf, bias, buffers)
   * - ``power_first_half_mw``, ``power_second_half_mw``
     - the total over each half of the window
   * - ``fabric_load_mw``
     - the fabric clock buffer, not part of the PLL and not in ``power_mw``
   * - ``window_vco_mhz``, ``window_phase_error_*``
     - the ring's mean frequency and the phase error over the window
   * - ``cal_*``, ``fit_*``, ``start_vctrl_v``
     - codes from calibration, measured block values and the start voltage
   * - ``transistor_*``, ``window_start_us``
     - alignment and the time the loop closed
   * - ``*_wall_min``
     - wall time of the fits, the run and the whole bench

Results
-------

The figures below come from ``signoff sim signoff/cadfrac.toml power --corner CORNER --samples 0``
on the schematic blocks. The power row is judged at tt alone, and ss and ff are run for reference.
Every run held the two halves of its window within 0.1 % of each other.

.. list-table:: Power at 16.0 (mW, schematic)
   :header-rows: 1
   :widths: 22 18 20 20 20

   * - Share
     - Plan's budget
     - tt
     - ss
     - ff
   * - vco
     - 8
     - 7.874
     - 5.563
     - 9.801
   * - divbuf
     - 1.5
     - 0.092
     - 0.087
     - 0.100
   * - outbuf
     - 1.5
     - 0.371
     - 0.343
     - 0.403
   * - mmd
     - 2
     - 0.438
     - 0.412
     - 0.472
   * - pfd
     - 0.7 with cp
     - 0.088
     - 0.081
     - 0.094
   * - cp
     - (with pfd)
     - 0.414
     - 0.369
     - 0.482
   * - dtc
     - 0.3
     - 2.672
     - 2.762
     - 2.794
   * - refbuf
     - 0.3
     - 0.042
     - 0.036
     - 0.051
   * - bias
     - 0.2
     - 0.037
     - 0.035
     - 0.039
   * - buffers
     - 0.5
     - 0.002
     - 0.002
     - 0.002
   * - ``power_mw``
     - 15
     - 12.031
     - 9.690
     - 14.237

The row is met at tt with 12.0 mW against 22 mW. The DTC is the one block well over its budget,
because its starve current runs all the time (see the design failures). The kit buffers draw almost
nothing, because on an integer channel the codes and the divider's word do not change, so only the
clock inverter and the buffer on clk_logic switch.

Calibration picked band 4 at tt, 6 at ss and 2 at ff. The ring's mean frequency over the window was
799.80, 799.41 and 799.69 MHz, and the phase error 116, 175 and 103 ps on average, still on its way
back from the start-up excursion. At ss the frequency is 0.074 % off the channel, close to the
bench's 0.1 % bound.

Wall time
---------

The fits take 1.2 to 1.7 minutes, with the DTC scan beside the ring decks. The transistor run then
takes 8.0 minutes at tt (13,089 time points over 0.32 us, 25 ps apart), so the bench took 9.2
minutes at tt on a lightly loaded machine, and 10.3 at tt, 10.8 at ss and 12.4 at ff while other runs
shared it. That is over the 8 minutes aimed at. The window's 10 cycles are nearly two thirds of the
run, and the rest is the 37 ns before the logic releases the ring and the 79 ns of release, alignment
and the late close.
