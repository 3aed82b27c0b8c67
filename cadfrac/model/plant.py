"""The analog loop around the logic, advanced one reference cycle at a time."""

import math
import random
from dataclasses import dataclass

from cadfrac.model.calibration import FREF, mmd_ratio
from cadfrac.model.params import LoopParams

TREF = 1 / FREF


@dataclass
class Drive:
    """Logic outputs as the plant sees them, held from one logic edge to the next."""

    p: int = 0
    ext: int = 0
    code: int = 0
    span: int = 0
    band: int = 0
    trim: int = 8
    cp_en: int = 0
    preset: int = 0
    ladder_en: int = 0
    vtap: int = 0
    vco_en: int = 0
    div_en: int = 0
    pfd_en: int = 0


@dataclass
class Sense:
    """Plant outputs as the logic samples them at the next logic edge."""

    early: int
    inwin: int
    div_toggle: int


class Plant:
    """Reference-cycle model of the DTC, PFD, pump, filter, ring and divider.

    Time runs from logic edge to logic edge (clk_logic is the inverted reference, so each step holds one
    reference edge in its middle). The filter is R1 in series with C1, with C2 across, solved exactly
    for the piecewise-constant pump current. The ring's phase is integrated from f(vctrl, band,
    temperature), linearised at the start of each piece between events. The phase error of a detector
    edge is t(fb) - t(ref_dtc), positive when fb is late; early reads 1 when that error exceeds the
    detector's static offset, and inwin when both edges came within the window. The PFD clears inwin at
    each reference edge and holds early and inwin while pfd_en is low, so they go stale in standby.

    The divider restarts on the delayed reference edge after div_en rises, as the wake order asks, so
    the first phase error is only the frequency error of one division. stop_divider() freezes fb for the
    loss-of-lock case. A preset with the ladder off is counted in preset_faults. jitter (s rms) adds a
    seeded random error to each division, and errors keeps (reference count, phase error) pairs.

    fb reaches the detector late by the size of fb_toggle_split after a division through which the toggle
    flop held its slower state (high for a positive split, low for a negative one), so the phase error
    alternates at half the reference rate. The ring's count restarts at the crossing itself. Unlike the
    MMD, the plant does not clear the toggle state when the divider restarts.
    """

    def __init__(self, params: LoopParams, vctrl=None, jitter=0.0, seed=1):
        self.params = params
        self.time = 0.0
        middle = params.taps[len(params.taps) // 2]
        self.vctrl = middle if vctrl is None else vctrl
        self.vc1 = self.vctrl
        self.drive = Drive()
        self.to_go = math.inf
        self.running = False
        self.armed = False
        self.stopped = False
        self.state = 0
        self.first_time = 0.0
        self.early = 0
        self.inwin = 0
        self.toggle = 0
        self.fb_due = None
        self.ref_count = 0
        self.errors = []
        self.error = None
        self.preset_faults = 0
        self.jitter = jitter
        self.random = random.Random(seed)

    # filter and ring

    def _current(self):
        if not self.drive.cp_en:
            return -self.params.leakage
        icp = self.params.icp(self.drive.trim)
        mismatch = self.params.icp_mismatch
        # Kvco is negative, so reference first (fb late) sinks current to lower vctrl and speed up.
        if self.state > 0:
            return -icp * (1 + mismatch / 2) - self.params.leakage
        if self.state < 0:
            return icp * (1 - mismatch / 2) - self.params.leakage
        return -self.params.leakage

    def _presetting(self):
        return bool(self.drive.preset and self.drive.ladder_en)

    def _piece(self, span, current):
        """Filter nodes, ring cycles and ring frequency after span seconds of constant current."""
        params = self.params
        v0 = self.vctrl
        on = self.drive.vco_en
        frequency = params.frequency(v0, self.drive.band) if on else 0.0
        if self._presetting():
            return v0, self.vc1, frequency * span, frequency
        c1, c2, r1 = params.c1, params.c2, params.r1
        total = c1 + c2
        tau = r1 * c1 * c2 / total
        charge = c2 * v0 + c1 * self.vc1
        difference = v0 - self.vc1
        final = current * tau / c2
        decay = math.exp(-span / tau)
        new_difference = final + (difference - final) * decay
        new_charge = charge + current * span
        vctrl = (new_charge + c1 * new_difference) / total
        vc1 = (new_charge - c2 * new_difference) / total
        if not on:
            return vctrl, vc1, 0.0, 0.0
        # integral of vctrl over the piece, for the linearised ring
        charge_area = charge * span + current * span * span / 2
        difference_area = final * span + (difference - final) * tau * (1 - decay)
        vctrl_area = (charge_area + c1 * difference_area) / total
        slope = params.slope(v0, self.drive.band)
        cycles = frequency * span + slope * (vctrl_area - v0 * span)
        return vctrl, vc1, max(0.0, cycles), max(0.0, frequency + slope * (vctrl - v0))

    def _advance(self, span, current):
        """Move filter and phase on by span seconds; return the cycles the ring ran."""
        if span <= 0:
            return 0.0
        vctrl, vc1, cycles, _ = self._piece(span, current)
        vdd = self.params.vdd
        self.vctrl = min(max(vctrl, 0.0), vdd)
        self.vc1 = min(max(vc1, 0.0), vdd)
        self.time += span
        return cycles

    def _crossing(self, span, current):
        """Time within span at which the ring completes to_go cycles, or None."""
        if not self.running or not self.drive.vco_en:
            return None
        _, _, cycles, rate = self._piece(span, current)
        if cycles < self.to_go:
            return None
        low, high = 0.0, span
        guess = min(span, self.to_go / max(rate, 1.0))
        for _ in range(30):
            _, _, cycles, rate = self._piece(guess, current)
            miss = cycles - self.to_go
            if miss >= 0:
                high = guess
            else:
                low = guess
            if abs(miss) < 1e-9 or high - low < 1e-16:
                break
            guess = guess - miss / rate if rate > 0 else 0.5 * (low + high)
            if not low < guess < high:
                guess = 0.5 * (low + high)
        return high if abs(miss) >= 1e-9 else guess

    def _run(self, until):
        """Advance to time until, handling every fb edge, its arrival at the detector and the pump's reset
        pulse."""
        while self.time < until - 1e-18:
            span = until - self.time
            current = self._current()
            if self.state == 2:
                # both edges in: up and dn overlap for the reset pulse
                span = min(span, self.reset_end - self.time)
                icp = self.params.icp(self.drive.trim) if self.drive.cp_en else 0.0
                current = -icp * self.params.icp_mismatch - self.params.leakage
            if self.fb_due is not None:
                span = min(span, max(self.fb_due - self.time, 0.0))
            crossing = self._crossing(span, current)
            if crossing is None:
                cycles = self._advance(span, current)
                if self.running:
                    self.to_go -= cycles
                self._events()
                continue
            self._advance(crossing, current)
            self.to_go = 0.0
            self._events()
            self._feedback_edge()

    def _events(self):
        if self.state == 2 and self.time >= self.reset_end - 1e-18:
            self.state = 0
        if self.fb_due is not None and self.time >= self.fb_due - 1e-18:
            self.fb_due = None
            self._detector_fb()

    # edges

    def _feedback_edge(self):
        ratio = mmd_ratio(self.drive.p, self.drive.ext)
        self.to_go = ratio
        if self.jitter:
            self.to_go += self.random.gauss(0.0, self.jitter) * self.params.frequency(self.vctrl, self.drive.band)
        split = self.params.fb_toggle_split
        late = split > 0 and self.toggle == 1 or split < 0 and self.toggle == 0
        self.toggle ^= 1
        if late:
            self.fb_due = self.time + abs(split)
        else:
            self._detector_fb()

    def _detector_fb(self):
        if not self.drive.pfd_en:
            return
        if self.state > 0:
            self._decide(self.time - self.first_time)
        elif self.state == 0:
            self.state = -1
            self.first_time = self.time

    def _reference_edge(self):
        if self.armed and not self.running:
            self.running = True
            self.armed = False
            self.to_go = mmd_ratio(self.drive.p, self.drive.ext)
        if not self.drive.pfd_en:
            return
        self.inwin = 0
        if self.state < 0:
            self._decide(self.first_time - self.time)
        elif self.state == 0:
            self.state = 1
            self.first_time = self.time

    def _decide(self, error):
        self.error = error
        self.errors.append((self.ref_count, error))
        self.early = int(error > self.params.detector_offset)
        self.inwin = int(abs(error) < self.params.window)
        self.state = 2
        self.reset_end = self.time + self.params.reset_pulse

    # interface

    def stop_divider(self, stopped=True):
        self.stopped = stopped
        if stopped:
            self.running = False

    def step(self, drive: Drive) -> Sense:
        """Take the outputs of logic edge k and return what logic edge k + 1 samples."""
        limits = dict(p=15, ext=1, code=255, span=15, band=7, trim=15, vtap=31)
        for name, top in limits.items():
            if not 0 <= getattr(drive, name) <= top:
                raise ValueError(f"{name} = {getattr(drive, name)} is outside 0 to {top}")
        previous = self.drive
        self.drive = drive
        if self._presetting():
            self.vctrl = self.vc1 = self.params.taps[drive.vtap]
        elif drive.preset:
            self.preset_faults += 1
        if not drive.div_en or not drive.vco_en or self.stopped:
            self.running = self.armed = False
        elif not self.running:
            self.armed = True
        if not drive.pfd_en or not previous.pfd_en:
            self.state = 0
        self.error = None
        start = self.time
        edge = start + TREF / 2
        self._run(edge)
        delay = self.params.dtc_delay(drive.code, drive.span)
        self.ref_count += 1
        # the divider restarts on the delayed edge; the PFD sees that edge too
        self._run(edge + delay)
        self._reference_edge()
        self._run(start + TREF)
        return Sense(self.early, self.inwin, self.toggle)
