Loop model
==========

The model is the loop sampled once a reference period. At each detector edge the pump delivers a
charge Icp·e, where e = t(fb) - t(ref_dtc) is the phase error (fb late is positive). The charge goes
into R1 in series with C1, with C2 across, the ring turns vctrl into phase through Kvco/s, and the
divider scales it by 1/N. Because the pump's pulses are much shorter than the reference period, we
treat them as impulses and sample the continuous gain exactly (impulse invariance):

.. math::

   L(s) = \frac{I_{cp}}{2\pi}\,Z(s)\,\frac{2\pi K_{vco}}{s}\,\frac{1}{N}, \qquad
   Z(s) = \frac{1 + sR_1C_1}{s(C_1 + C_2)(1 + sR_1C_s)}, \qquad C_s = \frac{C_1C_2}{C_1 + C_2}

.. math::

   L(z) = T K \left(\frac{Tz}{(z-1)^2} + \frac{bz}{z-1} - \frac{bz}{z-a}\right), \quad
   K = \frac{I_{cp}K_{vco}}{N(C_1+C_2)}, \quad b = R_1C_1 - R_1C_s, \quad a = e^{-T/R_1C_s}

with T = 20 ns. A zero-order hold of the pump current would add half a reference period of delay,
which is how the plan's continuous estimate approximated the sampling. Narrow pulses have no such
delay, so the sampled loop shows a few degrees more margin than that estimate. The closed loop is
H = L/(1 + L) on the unit circle, the bandwidth is its -3 dB frequency, and the phase margin is read
where |L(z)| = 1. ``cadfrac/model/loop.py`` holds these equations and a state-space form for time
runs. The tests check the bandwidth and margin against the closed form of the second-order loop.

Each channel is modelled at its own lock point. The calibration arithmetic of the logic
(``cadfrac/model/calibration.py``) picks the band, tap, pump trim, DTC span and G from the corner's
measured curves, and the loop takes the local slope of the chosen band at the lock voltage and the
measured Icp at the chosen trim.

Phase-step response
-------------------

``loop.phase_step(params, nint, frac, step=0.5e-9, cycles=200)`` returns the model's phase error,
one value a detector edge, after the reference moves late by ``step``. Edge 0 is the first detector
edge whose ref_dtc edge has moved, so the sequence starts at ``-step`` and returns to zero. The loop
bench compares it with the transistor loop's response.

The model bench
---------------

``make model CORNER=ff`` runs the model bench through signoff. It writes its own decks, each with
the corner's header and the blocks' netlist, runs them as separate one-thread ngspice processes, fits
the parameters and prints the figures. The decks wire every block by reading its port list from the
netlist, so a block whose ports change fails at once rather than being wired wrongly.

.. list-table::
   :header-rows: 1
   :widths: 18 50 32

   * - Deck
     - What it runs
     - What the model takes from it
   * - band_scan
     - the ring at the search tap through every band in turn, 12 ns a band at the tuning decks' step
     - each band's frequency at the search tap, for the band search
   * - tuning
     - each band that calibration picks at the model's channels (three or four a corner), from 0.2 to
       0.7 VDD in 0.05 VDD steps of 7 ns, ring started from its header, loaded by divbuf, outbuf and
       their next stages, one deck a band
     - tuning curves, tap and pump trim
   * - dtc_scan
     - refbuf into the DTC loaded by a detector flip-flop, codes 255, 0 and 255 at every span trim,
       on two copies
     - LSB per span, for the span search
   * - detector
     - PFD, pump, filter and bias with vctrl held, stepped through arrival differences at trim 8
     - Icp, the pump's balance point, early's threshold, leakage
   * - pump_trims
     - operating points of the pump at trims 0, 8 and 15 with up or dn held
     - Icp against trim
   * - filter
     - the loop filter's admittances at 1 MHz with the gear open and closed, and the gear switch
       closing and opening with both nodes held
     - R1, C1, C2, the closed R1 and the switch's charge
   * - taps, preset
     - every ladder node at one operating point, and the 0.5 us wake preset from a stale vctrl at
       either rail
     - tap voltages and what the preset leaves
   * - pump_noise, refbuf
     - .noise of the pump with up and dn on, and of the reference buffer's first stage at its trip
       point with its slew from a short transient
     - pump current noise and the buffer's edge noise
   * - dtc_codes
     - 22 codes at each span trim that calibration picks for the spur and jitter channels
     - each bit's weight and the bow, so the delay of every code and the INL
   * - tuning at -40 and 125 C
     - the bands of 12.0 and 16.0 at both temperature extremes
     - drift for the relock runs
   * - isf
     - two equal rings at the jitter channel's lock point, one kicked by 13 charges of 2 fC at phases
       spread by the golden ratio, 200 steps a cycle
     - impulse sensitivity of one output node
   * - ring_noise
     - the ring with every output held at 16 bias points of the cycle taken from the free ring, and
       .noise of the current into ph0
     - white and flicker noise current at each bias point
   * - kick
     - the ring started from its header on the loop filter at 0.2 and 0.7 VDD, in the bands of 12.0
       and 16.0, for 80 ns each
     - the ring's start-up kick for the relock runs

All decks share one pool of three workers (``CADFRAC_MODEL_WORKERS`` sets fewer). The taps, the
detector and the span scan go first, then the band scan and the tuning decks, because the isf run
needs the jitter channel's band and lock voltage, and the temperature runs need the bands of 12.0 and
16.0. A band without a curve holds its scanned frequency across the window, and the bands are picked
again once the curves are in, until no new band is picked. The other block decks follow. The
DTC curves wait for the span scan and the calibration, and the ring_noise deck for the isf run's
cycle.

Two of the runs are shorter than a plain sweep, and we checked them against one:

* The DTC curve at a span trim is fitted to 22 codes (0, 255, every single bit, 255 less every bit,
  and 51, 102, 153 and 204) as an offset, a weight for each bit and a bow in u² and u³
  (u = code/255). We checked the form with 32 codes (every 17th code in place of the four) against
  the same DTC swept through all 256 codes at trims 6 and 7 (tt, blocks of main at 7238abe). The
  fitted curve differs by 0.39 and 0.38 ps rms and 1.2 ps at worst, and its INL peak is 1.0 and
  1.2 ps against 1.4 and 1.5 ps. A fit of the same form to all 256 codes leaves 0.28 ps rms, about
  what two sweeps at different tolerances differ by, so what the fit misses is mostly the
  simulator's own scatter. Dropping to 22 codes moves the curve by 0.06 to 0.25 ps rms (0.54 ps at
  worst) at the six trims of an ff run.
* Two DTC copies, each with its own reference buffer, share one bias generator in the span scan and
  the curve decks, and each runs its own list of trims.
* The cascoded pump settles for several cycles after its trim changes, so the detector deck runs
  its pulsed line at trim 8 only. Icp at trims 0 and 15 is that line's Icp scaled by the mean of the
  source and sink currents at operating points with up or dn held, and the model interpolates
  between the three.

Mismatch samples (signoff sets SIGNOFF_SEED) skip the noise, drift and preset runs, and print only
the spur and the calibration failures.

Where the logic's calibration fails at a channel (a pump trim or DTC gain beyond its rail), the
sequencer would stop and flag it. The model counts the channel in ``calibration_failures``, holds
the code at its rail and goes on, so the other figures show what the failure costs. A channel whose
band search fails is left out.

Jitter
------

The jitter is an estimate, because ngspice has no periodic noise analysis and its devices are
silent in a transient. We take the ring's phase noise from its impulse sensitivity h(x) (rad/C) and
the noise current at the bias points. White noise at every harmonic folds down through the mean
square of the effective sensitivity, flicker only through its mean:

.. math::

   S_\phi(\Delta f) = n\,\frac{\overline{h^2 S_w} + \overline{h\sqrt{S_f}}^{\,2}/\Delta f}{(2\pi\Delta f)^2}

where n = 8 outputs share the same noise shifted in time. The ring's noise is high-passed by
1/(1 + L). R1's thermal noise and the pump's noise reach the ring through vctrl. The pump conducts
onto vctrl only for the reset pulse (250 ps of the 20 ns period), so its broadband noise is scaled by
that duty and its flicker by the duty squared. The reference buffer's edge noise and the DTC's
residue pass through the closed loop. The DTC's share is not random: it is the quantisation and INL
left after LMS at the channel, integrated line by line. Everything is integrated from 10 kHz to
25 MHz at 13.37. Noise of the ring's header, of the detector and of the DTC's own devices is not
included.

Fractional spurs
----------------

The divider's edge comes r·Tvco early, where r is the accumulator's residue, and the DTC delays the
reference by the measured delay of its code. What is left enters the loop as a timing error each
reference period. We run the accumulator and LMS of ``calibration.py`` around the linearised loop for
65536 cycles, with early read against the detector's threshold measured from the pump's balance
point, and then record whole residue periods. Each line of that record passes through
L(s)/(1 + L(z)), its image above half the reference rate too, and a timing modulation of amplitude A
gives sidebands of 20·log10(π f_out A) dBc. The channel sweep holds FRAC 1, 4, 16 and 256 above 12,
the same below 16, and 12.37, 13.37, 13.5, 14.5 and 15.25.

With a static offset between the pump's balance and early's threshold, sign-data LMS has a dead zone
in which G wanders. The long settling run lets that wander show in the spur.

On integer and near-integer channels the logic calibrates G by LMS at a fraction next to the
user's (0.37 or 0.63) and scales it to the user's period, because LMS is frozen at FRAC = 0 and
updates only at the residue's wraps near it. The model runs that LMS on the measured DTC curve at
the calibration channel and starts the channel's run from the scaled result.

Relock
------

The relock runs use the reference-cycle plant (``cadfrac/model/plant.py``) with the logic's wake
order: the tap preset for 25 cycles, the ring and divider two cycles before the pump and detector.
For each of 12.0 and 16.0 we put the lock point at a window edge when the codes were kept, at one
temperature extreme, and wake the loop at the other. The kept tap is the one nearest that lock
point, the preset leaves vctrl off by what the preset run measured, and the first division is
made one VCO period long or short. Only the temperature order that moves the lock point inward is
a relock, since the other one takes the lock point out of the window and restarts the band search.
Where the inward order leaves no lock point at which the ring runs, the wake cannot relock, and the
bench prints the run's length of 10 us. The figure is the
worst time from the start of the wake until every later phase error stays within 50 ps.

This is the order of the sequencer's START state, and the tap, band and pump trim are the ones
calibration keeps at the calibration temperature, so the stale tap is what the ring's drift makes of
the temperature swing. With the ring's measured drift, the lock point moves by up to 0.29 V at tt
and 0.44 V at ss between the extremes. The pump then slews C1 across most of that, and the R1 C1
tail takes the rest, which is why the loop needs the wake gear.

Wake gear
~~~~~~~~~

The gear shortens that tail. R1 is built as two 5.75 kohm halves, and a transmission gate across
the half next to C1 closes while the filter's ``gear`` input is high. For the first 150 reference
cycles after the pump starts, the logic holds ``gear`` high and the pump at trim 15, and then it
returns to the calibrated trim and opens the switch (``relock.Gear``). The logic's gear output is
not built yet, so every bench that instantiates the core holds ``gear`` low.

The switch is sized for the middle of the window, where neither of its devices has much overdrive.
With w=20 (NMOS) and w=60 (PMOS) at l=0.15 its on-resistance is at most 268 ohm at the bench's
three levels (ss, 0.45 VDD), and 335 ohm near 0.5 VDD in a short deck of the switch alone. It sits
next to C1, and its gates are driven by two slow inverters, so that most of its
channel charge goes into C1 when it opens rather than onto C2, where it would kick the ring.

The filter deck measures R1 with the gear closed at 0.2, 0.45 and 0.7 VDD, and the charge that the
switch puts onto vctrl and vc1 as it closes and as it opens, with both nodes held. The wake reads the
closed R1 at its own vctrl and puts the switch's charges onto C2 and C1 at the two edges.

.. list-table::
   :header-rows: 1
   :widths: 37 21 21 21

   * - Gear figure, at 0.2, 0.45 and 0.7 VDD
     - tt
     - ss
     - ff
   * - R1 closed, share of the whole
     - 0.504, 0.515, 0.511
     - 0.506, 0.519, 0.510
     - 0.503, 0.511, 0.510
   * - switch on-resistance (ohm)
     - 51, 179, 124
     - 78, 268, 137
     - 34, 104, 103
   * - charge onto vctrl as it opens (fC)
     - -2.5, -3.0, +0.6
     - -2.6, -2.8, +0.7
     - -2.6, -3.2, +0.7
   * - charge onto vc1 as it opens (fC)
     - -16.7, -0.2, +32.0
     - -14.9, +4.3, +35.1
     - -17.3, +0.2, +31.8

The on-resistance is read from the closed R1 as if the two halves were equal. The largest charge,
35 fC onto C1, moves vctrl by about 0.5 mV. Rerun on the parameter files of the bench's runs with
every switch charge left out, the wake gives the same relock figures at all three corners.

Start-up kick
~~~~~~~~~~~~~

When the ring starts from its header it pushes charge into vctrl, which first lifts C2 and then
spreads into C1 through R1. The kick deck starts the ring on the filter, with both nodes at 0.2 VDD
and then at 0.7 VDD, in each band that 12.0 and 16.0 use at the corner. We take the kick as the
charge that the filter holds above the start voltage after 50 ns, and the wake interpolates it at
its own start voltage. In the wake the ring starts two cycles before the preset lets go, and the
ladder takes up part of the kick in that time. The model puts the whole kick onto C2 at the release,
so it overstates the kick.

The bench also prints the kick as the phase it takes from the ring at the start, for a look beside
the loop bench's ``start_kick_ps``. That figure is the phase left at the first fb edge, some 20 to
40 ns later, so it reads lower.

.. list-table::
   :header-rows: 1
   :widths: 37 21 21 21

   * - Kick figure, from 0.2 and 0.7 VDD
     - tt
     - ss
     - ff
   * - charge (fC)
     - 153, 89 to 90
     - 159, 105 to 106
     - 157, 60
   * - time constant of vctrl - vc1 (ns)
     - 30 to 31
     - 40 to 42
     - 23
   * - phase at the start (ps)
     - 361 to 472
     - 435 to 616
     - 194 to 420
   * - kick deck (CPU s, four runs)
     - 28.9
     - 27.6
     - 62.6

At its measured size the kick is small against the stale tap. Doubling it moves no relock figure,
and reversing it takes the worst wake at ss from 3.42 to 3.32 us, so the kick costs about 0.1 us
there and nothing at tt and ff (reruns on the same parameter files). The kick deck costs
more at ff because the ring runs fastest there and the step follows it.

Relock figures
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Worst wake (us)
     - tt
     - ss
     - ff
   * - with the gear as built (``relock_us``)
     - 1.94
     - 3.42
     - 1.98
   * - without the gear
     - 4.10
     - 6.30
     - 2.62
   * - half of R1 exactly, no switch charge and no kick
     - 1.84
     - 3.30
     - 1.98

The first two rows are the model bench's own (``signoff sim signoff/cadfrac.toml model --corner tt
--samples 0``, then ss and ff, schematic blocks of b7736c3). The third was run on the parameter files
of the same runs with a constant share of 0.5. The worst wake is 12.0 from the high edge, except with
the gear at ff, where it is 16.0 from the low edge. At tt and ss the gear as built is 0.1 us slower
than the plan's half of R1, because its switch adds 1 to 4 % to the closed half.

Results
-------

All figures below come from the model with parameters fitted to the schematic blocks of main at
7238abe (the redesigned ring and detector, the cascoded pump, the DTC with its 4-bit span trim). The
tt column is the nominal run of ``signoff sim signoff/cadfrac.toml model --corner tt`` (with its
samples), the ss and ff columns are runs of the same command with ``--corner ss --samples 0`` and
``--corner ff --samples 0``. The tt and ss runs were made before G was trained at the calibration
channel on near-integer channels, so their spur and jitter figures were recomputed from the runs'
own ``model_params.json`` with that change. The bandwidth and margin are the range over 12.0, 12.37,
13.0, 13.37, 14.0, 14.5, 15.0, 15.5 and 16.0.

.. list-table::
   :header-rows: 1
   :widths: 40 20 13 13 14

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - bandwidth (MHz)
     - 1.5 to 2.5
     - 1.93 to 2.08
     - 1.92 to 2.12
     - 1.96 to 2.09
   * - phase margin (deg)
     - at least 55
     - 66.8 to 67.0
     - 65.2 to 65.9
     - 66.8 to 66.9
   * - jitter at 13.37, estimate (ps rms)
     - at most 15
     - 1.99
     - 2.34
     - 3.34
   * - of which ring, pump, R1, refbuf, DTC (ps)
     -
     - 1.51, 0.62, 0.80, 0.03, 0.79
     - 2.03, 0.60, 0.89, 0.04, 0.42
     - 3.17, 0.60, 0.70, 0.02, 0.51
   * - worst fractional spur (dBc)
     - at most -30
     - -45.4
     - -46.6
     - -48.2
   * - relock without the gear (us)
     - at most 4
     - 4.10
     - 6.30
     - 2.62
   * - relock with the plan's half of R1, before the gear was built (us)
     -
     - 1.82
     - 3.30
     - 1.98
   * - channels failing calibration
     - 0
     - 0
     - 0
     - 0

These runs came before the wake gear was built. The relock with the gear as built is given under
Relock figures above.

The worst spur lies on the near-integer channels below 16, where the residue ramps slowly and the
loop follows it (15 + 65280/65536 at tt, 15 + 65535/65536 at ss, 12 + 1/65536 at ff). The pump's balance point and early's threshold lie 3.3, 2.6 and 0.1
ps apart (tt, ss, ff), and LMS moves G by less than 1.5 codes on those channels.

The measured blocks behind the figures were R1 11.49, 13.76 and 9.60 kohm and C1 60.1, 67.2 and
53.3 pF (tt, ss, ff). The ring drifts by +418, +1027 and +41 ppm/K at mid-window. The DTC's INL
peak at the jitter channel's trim is 1.13, 3.12 and 2.03 ps on the fitted curve.

Mismatch samples
~~~~~~~~~~~~~~~~

The three samples of the tt run (signoff's fixed seeds) give a worst spur of -31.6, -31.7 and
-31.6 dBc, against -30 dBc. In each the pump's balance point and early's threshold lie 10 to 55 ps
apart (-10.2 and -20, -16.3 and -32.5, -46.7 and +8 ps), so LMS walks G by up to 8 % at 12.37
and by 2.5 % at 15 + 65280/65536, where the worst spur lies in every sample.
These figures were recomputed from the samples' parameter files like the tt column. The run itself,
with G still set from the span scan, printed -32.1, -19.9 and -32.3 dBc (see the design failures,
under Model).

Bench time
~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 40 20 13 13 14

   * - Run
     - Budget
     - tt
     - ss
     - ff
   * - wall time (min), two decks at a time
     - 6
     - 5.8
     - 4.5
     - 6.7
   * - CPU time (min)
     - 12
     - 9.6
     - 8.7
     - 13.0

The tt times come from a run at two workers with eight fewer detector cycles (4b7ae1f), the others
from the runs above. All were taken on a machine shared with other runs (load about 7 on 8 cores).
The bench runs three decks at a time by default, which puts each corner at 4 to 5.5 minutes from
the same deck times. The CPU time is the user time of the whole bench, Python included. At ff it
is over the budget of 12 minutes on this loaded machine, because six span trims are in use there
and the DTC curves alone took 270 s. The longest
decks are the isf run (about 150 s), the span scan and the DTC curves (60 to 90 s each), and the
detector (about 55 s).

The old bench stopped in its detector fit on the cascoded pump, so there is no figure of it on
these blocks to compare with. Its partial run at tt spent 422 s of ngspice on its first round alone
and about 430 s on each of its four 256-code DTC sweeps. Between the first run of this bench
(32 codes a curve, one DTC a deck, seven points on the pump's line) and the last at tt, the
bandwidth moved from 1.92 to 2.06 MHz to 1.93 to 2.08 MHz (Icp by +0.8 %), the margin by less than
0.05 degrees, the jitter by less than 0.01 ps and the relock by 0.02 us. The worst spur moved by
up to 4 dB between runs with the same blocks, because the fitted INL of a trim differs by up to
about 1 ps with the code set and the deck it runs in (0.55, 1.13 and 1.69 ps at tt, trim 8). The
split of the trims into DTC decks is therefore fixed. Shorter tuning levels at 20 ps steps give the
same band 3 curve at tt within 0.06 %.

Command line
------------

``python -m cadfrac.model --n 13.37 --spurs`` prints the loop at a channel, the jitter budget by
source and the strongest spurs. It uses the plan's nominal parameters unless ``--params`` names the
``model_params.json`` that a model bench run wrote in its folder. Nominal parameters carry no ring,
pump or buffer noise, so the budget then lists only R1 and the DTC.
``python3 -m cadfrac.model.plot_phase_noise FILE`` draws ``doc/plots/phase_noise.png`` from such a
file.
