Control logic
=============

The logic runs on clk_logic, the inverted 50 MHz reference, so every code it drives changes halfway
between detector edges. It holds the fractional accumulator and DTC code, the DTC gain LMS, a lock
detector, a register block on a small APB port, and a sequencer that calibrates the loop from cold,
keeps lock and takes the PLL in and out of standby. All of it is SystemVerilog under ``rtl/``:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Module
     - Contents
   * - ``cadfrac_logic``
     - top level, channel words, detector input flops
   * - ``cadfrac_registers``
     - APB port and the registers below
   * - ``cadfrac_sequencer``
     - calibration, lock and standby state machine, and the enables
   * - ``cadfrac_accumulator``
     - accumulator, divider word, DTC code, residue pipe and LMS
   * - ``cadfrac_counter``
     - div_toggle synchroniser and the 512 or 1024 cycle counter
   * - ``cadfrac_lock``
     - lock detector
   * - ``cadfrac_scale``
     - G moved from one channel's VCO period to another's

Reset is asserted asynchronously and released on the clock. rst_n clears a two-flop synchroniser at
once, and every other flop takes its reset from the synchroniser's output (rst_sync_n), which rises on
the second rising clk_logic edge after rst_n rises. The whole design therefore leaves reset on one
edge, and the first APB write that is taken is the one sampled on the third rising edge. Every flop
has a constant reset value and every output that reaches an analog block comes straight from a flop,
so the outputs are known from the moment rst_n falls, with or without a reference.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Dir
     - Use
   * - clk_logic, rst_n
     - in
     - inverted reference; asynchronous reset, active low
   * - psel, penable, pwrite, paddr[5:0], pwdata[15:0]
     - in
     - APB, one 16-bit register a word (word address = paddr[5:2])
   * - prdata[15:0], pready, pslverr
     - out
     - APB; prdata reads 0 while psel is low, pready is always 1, pslverr always 0
   * - early, inwin
     - in
     - PFD flags, settled 3 ns after the reference edge and sampled 10 ns later
   * - div_toggle
     - in
     - toggles at each fb edge; asynchronous, through a two-flop synchroniser
   * - p[3:0], ext
     - out
     - divider word: ext selects 8 + p[2:0], otherwise 16 + p
   * - code[7:0]
     - out
     - DTC code, round(G (1 - r)) limited to 255
   * - span[3:0], band[2:0], trim[3:0], vtap[4:0]
     - out
     - DTC span trim, VCO band, pump trim (15 while gear is high), ladder tap
   * - cp_en, preset, ladder_en, vco_en, div_en, pfd_en
     - out
     - pump, preset switches, ladder, ring header, divider, detector
   * - out_en
     - out
     - output gate, asserted when lock is declared and removed first on standby
   * - locked
     - out
     - lock declared
   * - gear
     - out
     - wake gear, closes the switch across half of R1

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 12 6 10 72

   * - Register
     - Word
     - Reset
     - Bits and use
   * - CTRL
     - 0
     - 0
     - [3] manual, [2] frac_en, [1] standby, [0] enable
   * - NINT
     - 1
     - 16
     - [4:0] integer part, 12 to 16
   * - FRAC
     - 2
     - 0
     - [15:0] fraction, used while frac_en is set
   * - BAND
     - 3
     - 0
     - [2:0] found or preset band
   * - CPTRIM
     - 4
     - 8
     - [3:0] found or preset pump trim, Icp = (trim + 8) x 3.125 uA
   * - DTCSPAN
     - 5
     - 8
     - [3:0] found or preset DTC span trim; a higher code adds starve current, so the LSB shrinks
   * - VTAP
     - 6
     - 15
     - [4:0] wake preset tap, found or preset
   * - DTCGAIN
     - 7
     - 14560
     - [13:0] G in codes per VCO period, 8 integer and 6 fraction bits (14560 is 227.5)
   * - LMSMU
     - 8
     - 4
     - [2:0] LMS step as a shift
   * - STATUS
     - 9
     - 0
     - [4] done, [3] cfg_error, [2] cal_fail, [1] lost, [0] locked; bits 3 to 1 are sticky and
       cleared by writing a one

A write of NINT outside 12 to 16, of NINT = 16 while FRAC is not zero, or of a nonzero FRAC while NINT
is 16, is dropped and sets cfg_error; nothing else changes. NINT resets to 16, so after reset NINT
must be written before a nonzero FRAC. In automatic mode the sequencer writes
BAND, VTAP, CPTRIM, DTCSPAN and DTCGAIN as it finds them, and its write wins over a bus write in the
same cycle.

Calibration from cold
---------------------

Setting enable without manual starts the sequence below. The counts are taken with the divider at 31,
the pump off and the ladder preset holding vctrl and C1's top plate at the tap; each count waits 32
cycles for the preset first. The target of a count is the user's channel, N.f x 50 MHz, and the
numbers are compared as integers: a 512-cycle count c is on target when c x 3968 equals the channel
word N x 65536 + FRAC (1024-cycle counts use 1984).

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Step
     - Cycles
     - What is done
   * - bias wait
     - 64
     - ladder on, preset at tap 15 (0.442 VDD, the tap nearest 0.45 VDD below it), ring and divider
       started
   * - band search
     - 8 x 544
     - one count per band at tap 15; the band with the count nearest the target is kept, the lower
       band on a tie
   * - tap search
     - 7 x 544
     - five successive-approximation counts find the highest tap whose count still reaches the
       target, then fresh counts at that tap and the next keep the nearer one; the result is the wake
       tap
   * - Kvco and trim
     - 2 x 1056 + 17
     - counts at the tap minus and plus 3 (held inside 0 to 31) give the difference D; the trim
       minimises ``|(trim + 8) D 256 - 1178 x word x taps / 65536|``, which puts ``Icp |Kvco| / f`` at the
       plan's 50 uA x 0.3 /V
   * - close
     - 27 + 256
     - preset at the wake tap for 25 cycles with the divider stopped, then divider and accumulator,
       and two cycles later pump and detector; LMS runs with the coarse step (shift 0)
   * - DTC span and G
     - 548 a step, then 1060
     - coarse LMS for 512 cycles, then G scaled to the user's channel is judged: over 255 (or G at its
       rail) steps the span down, under 200 steps it up; once inside, 1024 cycles at the LMSMU step
       and a second judgement
   * - acquire
     - at least 64
     - for integer and near-integer channels the user's word and the scaled G are loaded first,
       through the same preset and restart; lock is declared after 64 cycles in the window

A cold start takes about 12,300 to 13,600 cycles (250 to 270 us) on the nominal plant. For example, at
12.37 the nominal plant gives band 2, tap 12, trim 6 and span 6, with G converging to 247.28 against a
Tvco / LSB of 247.28.

The DTC is calibrated at the user's fraction unless the residue ramps slowly there. For FRAC = 0, and
for FRAC below 2048 or above 63488, it is calibrated at N + 0.37 (or N + 0.63 when FRAC is at least
one half, and 15.63 for NINT = 16), and G is then moved to the user's period as
G x word_cal / word_user, rounded. The span judgement always uses that scaled G.

Calibration stops with cal_fail, every enable low, in these cases:

* the tap search ends at tap 31 (the band is still too fast at 0.7 VDD) or at tap 0 with a count
  below the target (too slow at 0.2 VDD)
* the ideal trim lies more than half a step outside 0 to 15, or D is not positive
* the span would have to step past 0 or 15, or more than 16 span steps were taken
* a third acquisition in a row times out (see below)

Clearing enable leaves the failure.

Accumulator and DTC gain
------------------------

At each logic edge the accumulator adds the fraction to the residue r, the carry selects N + 1, and the
code is made from the residue before the edge, so it trails the word by one cycle. The MMD loads its
word at the fb edge that starts a division, which puts a word written at logic edge k on the division
that ends at detector edge k + 2, where the code written at edge k + 1 delays the reference.

While the accumulator is held (div_en low, or just before the first running edge) its outputs are the
word and code of the step that leads to a zero residue: N + 1 and round(G f) for a fraction, N and G
for an integer channel. A divider that restarts on the delayed reference edge then starts within the
frequency error of one division, as the wake order asks.

LMS moves G by (r - 1/2) / 2^mu codes at each edge, down when early agrees with r above one half
(G x LSB longer than the VCO period makes fb late at large r). Each early must meet the residue that
made its own code: the code made at edge k reaches the detector half a cycle later, early is sampled
at edge k + 1 and registered once more, and the update at edge k + 2 takes r from the second stage of
a residue pipe. The step's magnitude is truncated before its sign is applied, so a constant early
leaves G where it was over a whole ramp. LMS is frozen at FRAC = 0 and in manual mode. On near-integer
channels (FRAC below 2048 or above 63488) it updates only on the two edges either side of a residue
wrap, so G follows only the change of early across the wrap and a static detector offset, which holds
early for thousands of cycles, can't sweep G.

Lock, loss and recalibration
----------------------------

Lock is declared after 64 consecutive cycles with inwin set, and lost at the fourth consecutive cycle
without it. The detector counts from the first edge after pfd_en rises, because the PFD clears inwin at
every reference edge and a value held over standby never reaches the count. The detector sets its
in_lock flag on the edge that samples the 64th hit, and the sequencer raises locked and out_en one edge
later. The fourth miss drops locked on the edge that samples it. When lock is lost in automatic mode,
lost is set, out_en falls on the same edge and the band search starts again.

An acquisition (after a calibration or a wake) that has not locked after 4096 cycles with the detector
on times out and sets lost. In automatic mode it then starts the band search again, and we allow two
such recalibrations. When the third acquisition in a row times out, the sequencer stops with cal_fail
instead of searching for ever on a loop whose inwin never rises. Lock, or a new enable from off,
clears the count. In manual mode a time-out only sets lost and the detector keeps waiting.

Standby and wake
----------------

Standby is taken only from lock, and the outputs fall one cycle apart in this order: out_en (and
locked), then cp_en and pfd_en, then div_en, then vco_en with the ladder. Band, trim, span, tap, G and
the channel stay in their registers. Clearing standby presets vctrl and C1 from the kept tap for 25
cycles (0.5 us), then starts the ring, the divider and the accumulator together, and two cycles later
the pump and detector; out_en rises when lock is declared. Clearing enable from any running state
takes the same order down to off.

A wake from standby also runs the wake gear. On the edge that raises cp_en the logic raises gear and
drives the trim output to 15 (full pump current), and gear closes an analog switch across half of R1.
Exactly 150 cycles later gear falls and the trim output returns to CPTRIM, which keeps the calibrated
value and reads it back throughout. The gear speeds up the relock after a long standby or a
temperature change, when vctrl has far to slew. It ends early if the pump stops first (standby, enable
low, or a lost lock in automatic mode). Gear stays low at every other start: the calibration's own loop
closing, the integer channels' restart and a manual start. On the logic bench's nominal plant, with
its R1 halved while gear is high, the temperature cases relock 142 cycles (cold to hot) and 194 cycles
(hot to cold) after the wake, against 213 and 203 cycles without the gear (the same cases at 9dc64c9).

Manual mode
-----------

Manual mode drives band, trim, span, G and tap from the registers and keeps LMS frozen, so a loop
bench can measure the phase error at a chosen G. The ladder preset is on from the moment CTRL.manual
is written until the loop closes. The loop bench writes VTAP, CTRL = manual (with frac_en for a
fraction), NINT, FRAC, BAND, CPTRIM, DTCSPAN, DTCGAIN, and then CTRL = manual + enable. One edge after
that write the ring, divider and accumulator start, and two edges later cp_en and pfd_en rise while
preset and ladder_en fall. Lock detection, out_en, standby and wake work as in automatic mode.

Verification
------------

``make logic`` (or ``python3 -m cadfrac.logic_bench``) runs the cocotb cases in Icarus in two
processes and the reset test in a third (about 40 s of CPU in all), closing the loops around the
reference-cycle plant of ``cadfrac/model/plant.py`` with the nominal parameters of
``cadfrac/model/params.py`` and 0.5 ps rms of seeded jitter a division. While gear is high the
testbench halves the plant's R1, as the switch will. Every
count window has its product length. Each case replays what the sequencer counted and decided
through ``cadfrac/model/calibration.py`` and requires the same band, tap, trim, span steps and scaled
G, and checks the result against the plant itself: the kept tap within 0.75 of a tap step of the lock
voltage, the loop gain after the trim within 20 % of nominal, and G against Tvco / LSB.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Cases
     - Pass criteria
   * - cold_12_37, cold_13_25, cold_14_50, cold_15_75, cold_12_00, cold_14_00, cold_16_00
     - locked within 20,000 cycles; codes as calibration.py; G within 1 code of Tvco / LSB and between
       200 and 255; phase error of the plant at most 30 ps p-p over 200 cycles; G constant on integer
       channels; done set, cal_fail and cfg_error clear
   * - offset_0_25, offset_0_37, offset_0_50, offset_0_75 (13.x, 7 ps detector offset)
     - as above over 1500 locked cycles, with 40 ps p-p and G within the offset's dead zone plus one
       code (2 x 7 ps / (LSB x spread of r) + 1)
   * - offset_frac_1, offset_frac_4, offset_frac_16 (14.0 plus 1, 4, 16 / 65536, 7 ps offset)
     - as above, and G moves by at most 0.25 code over 3000 locked cycles (5000 for FRAC 16, which
       holds a wrap)
   * - manual_mode, frac_refused_at_16
     - preset held while the codes are written; ring and divider start together and pump and detector
       two cycles later as the preset falls; lock within 300 cycles; G and the codes unchanged over
       1000 cycles; gear never set; NINT 11, 17, 16 with a fraction, and a fraction at NINT 16, set
       cfg_error and leave the channel and the lock alone
   * - lock_counts
     - inwin forced in a manual loop: 63 hits and a miss give no lock; 64 hits raise locked one edge
       after the 64th is sampled; three misses and a hit (and shorter runs of misses) keep lock; the
       fourth miss in a row drops locked on its own edge and sets lost; 64 hits lock again
   * - stopped_divider
     - locked and out_en fall within 5 cycles of the first missing fb edge, lost is set and the band
       search restarts; once fb runs again the loop relocks with the same band and a tap within one
   * - stale_inwin_wake
     - with fb stopped across a wake, and inwin held at 1 through standby, lock is never declared in
       400 cycles; a normal wake declares lock no sooner than 64 cycles after pfd_en
   * - wake_gear
     - at 16.0, gear stays low through calibration (with its integer-channel restart) and 300 locked
       cycles; on a wake, gear is high for exactly 150 cycles from the edge that raises cp_en, trim is
       15 on exactly those cycles and the calibrated trim on every other; relock within 400 cycles and
       no loss as the gear ends; 30 ps p-p afterwards
   * - wake_timeout
     - at 14.5 with inwin forced low from the wake on: pfd_en stays high for exactly 4096 cycles, then
       lost is set and the band search starts; after two recalibrations, each with a 4096-cycle
       acquisition, the third time-out stops with cal_fail, done clear and every enable and gear low
   * - cal_fail_band, cal_fail_trim, cal_fail_span
     - a ring 40 % slow at 16.0, a Kvco/f of -0.9 /V, and a DTC LSB twice nominal stop in the tap
       search, the trim and the span steps: cal_fail set, done clear, every enable low; calibration.py
       fails them too
   * - temperature_cold_to_hot, temperature_hot_to_cold
     - calibrated at one end, the die is swept to the other over 20,000 cycles: lock never drops and
       the phase error stays inside the window; standby and a wake at the far end relock within 400
       cycles without a band search, and keep lock as the gear ends, with unchanged codes
   * - standby_100
     - 100 standby and wake rounds at 15.75: gate-first order, nothing driven in standby, the wake
       preset held at least 25 cycles before the ring starts, G unchanged from standby entry until the
       loop closes, out_en only with lock, relock within 400 cycles, gear and full trim for exactly 150
       cycles from the pump start, codes and registers as kept

The reset test asserts rst_n with no clock and the detector flags unknown, releases it, runs a
calibration on random flags, stops the reference in the middle of it, resets again with no clock, and
finally stops the reference in a running manual loop. It counts every output port that holds an X or Z
bit at each check. It also requires rst_sync_n to stay low while rst_n is released with no clock, to
rise on the second rising edge once the clock runs, and to fall at once when rst_n falls with the
reference absent. ``tests/test_rtl.py`` reads the RTL with Yosys (read_slang) and requires every flop
to have a constant asynchronous reset value, taken from rst_sync_n for all but the two synchroniser
flops.

The bench prints ``failures`` and ``reset_unknowns``. ``failures`` counts the failed checks of every
case and of the reset test, and a case that crashed counts at least one. A reset test that raised or
did not reach its end counts as a failure and prints no ``reset_unknowns``, so the logic_reset row
cannot pass on a partial count. ``tests/test_logic_bench.py`` feeds this reading a reset test that
crashed after its third check.

The planted fault ``tests/faults/lms_residue_early.patch`` takes the LMS residue from the first pipe
stage. It fails all four offset fraction cases, with G driven 13 to 32 codes off or the calibration
stopped at a rail, and 17 of the 27 cases in all.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Run
     - failures
     - reset_unknowns
     - Wall time
   * - ``signoff sim signoff/cadfrac.toml logic --corner tt``
     - 0
     - 0
     - 25 to 29 s
   * - ``python3 -m cadfrac.logic_bench`` in a copy with the LMS fault patched in
     - 21
     - 0
     - 21 to 30 s
