"""Relock from standby, run on the reference-cycle plant with the logic's wake order.

The worst wake is taken with the lock point at a window edge when the codes were kept, and the die at
the other temperature extreme when it wakes. The kept tap then sits up to half a tap step from the
old lock point, and the new lock point has moved inward by the ring's drift. The divider restarts on
a reference edge, so the first phase error is within one VCO period; both signs are run.
"""

import copy
import math
from dataclasses import dataclass

import numpy as np

from cadfrac.model import calibration
from cadfrac.model import loop as loops
from cadfrac.model.calibration import BAND_CYCLES, FREF, KVCO_CYCLES, TAPS, expected_count
from cadfrac.model.plant import Drive, Plant

TREF = 1 / FREF
PRESET_CYCLES = 25
START_CYCLES = 2
RUN_CYCLES = 500
LIMIT = 50e-12
HOLD_CYCLES = 50
EXTREMES = (-40.0, 125.0)
EDGES = {"low": 0.2, "high": 0.7}
CHANNELS = (12, 16)


class RelockError(ValueError):
    pass


@dataclass
class Gear:
    """The wake gear: the pump at trim and half of R1 shorted for the first cycles after the pump
    starts, then the calibrated trim and the whole R1.

    levels (V, ascending) are where the filter deck measured the geared R1 as a share of the whole
    (r1_share) and the charge that closing and opening the switch put onto (vctrl, vc1) (on, off).
    Between levels the values are interpolated, and beyond them held.
    """

    levels: list
    r1_share: list
    on: list
    off: list
    trim: int = 15
    cycles: int = 150

    @classmethod
    def measured(cls, values, r1, **options):
        """The gear from fit.gear_values and the filter's whole R1."""
        return cls(levels=list(values["levels"]), r1_share=[value / r1 for value in values["r1"]],
                   on=[list(pair) for pair in values["on"]], off=[list(pair) for pair in values["off"]], **options)

    def share(self, vctrl):
        return float(np.interp(vctrl, self.levels, self.r1_share))

    def charge(self, vctrl, edge):
        pairs = np.asarray(self.on if edge == "on" else self.off, float)
        return float(np.interp(vctrl, self.levels, pairs[:, 0])), float(np.interp(vctrl, self.levels, pairs[:, 1]))


class WakingPlant(Plant):
    """The plant with the first division after the restart made longer by initial_cycles of the ring,
    and the ring's start-up kick (C) put onto C2 as the preset lets go.

    The ring starts two cycles before the preset ends, and the ladder takes up part of the kick in that
    time. We put the whole kick on at the release, which overstates it.
    """

    def __init__(self, params, initial_cycles, kick=0.0, **options):
        super().__init__(params, **options)
        self.initial_cycles = initial_cycles
        self.kick = kick

    def _reference_edge(self):
        starting = self.armed and not self.running
        super()._reference_edge()
        if starting:
            self.to_go += self.initial_cycles

    def step(self, drive):
        if self._presetting() and not (drive.preset and drive.ladder_en):
            self.vctrl += self.kick / self.params.c2
        return super().step(drive)


@dataclass
class Wake:
    nint: int
    edge: str
    calibrated_at: float
    woken_at: float
    band: int
    tap: int
    trim: int
    start_v: float
    lock_v: float
    sign: int
    time: float
    errors: list


def settle_time(errors, limit=LIMIT, hold=HOLD_CYCLES):
    """Time (s, from the first cycle) of the detector edge after which every error stays within limit.

    errors is a list of (cycle, error). None when the run ends before the errors have stayed inside for
    hold cycles.
    """
    if not errors:
        return None
    cycles = np.array([cycle for cycle, _ in errors], float)
    values = np.array([error for _, error in errors], float)
    outside = np.flatnonzero(np.abs(values) > limit)
    first_inside = 0 if outside.size == 0 else outside[-1] + 1
    if first_inside >= values.size or values.size - first_inside < hold:
        return None
    return float(cycles[first_inside] * TREF)


def _curve(params, band, temperature):
    measured = params.curve(band, temperature) if hasattr(params, "curve") else None
    volts = list(params.tuning_vctrl[band])
    if measured is not None:
        return list(measured[0]), list(measured[1])
    drift = 1 + params.drift_per_kelvin * (temperature - params.tuning_temperature)
    return volts, [f * drift for f in params.tuning_hz[band]]


def _frequency(volts, hertz, vctrl):
    return float(np.interp(vctrl, volts, hertz))


def _crossing(volts, hertz, target):
    """vctrl at which a falling curve reaches target, or NaN outside it."""
    volts, hertz = np.asarray(volts), np.asarray(hertz)
    if volts.size < 2 or not hertz[-1] <= target <= hertz[0]:
        return math.nan
    return float(np.interp(target, hertz[::-1], volts[::-1]))


def wake(params, nint, edge, calibrated_at, woken_at, sign, run_cycles=RUN_CYCLES, gear=None, kick=None):
    """One wake. None when the ring does not run at the edge at the calibration temperature, so no
    codes can have been kept there; a Wake with no lock voltage and no time when the woken lock point
    leaves the window or the ring's running range. kick(band, vctrl) gives the ring's start-up kick (C)."""
    found = loops.calibrate(params, nint, 0)
    if not loops.usable(found):
        raise RelockError(f"calibration fails at {nint}.0: {found.reason}")
    band, target = found.band, calibration.frequency_of(nint, 0)
    word = calibration.channel_word(nint, 0)
    cold_volts, cold_hertz = _curve(params, band, calibrated_at)
    warm_volts, warm_hertz = _curve(params, band, woken_at)
    lock_at_calibration = EDGES[edge] * params.vdd
    if len(cold_volts) < 2:
        return None
    low, high = calibration.kvco_taps(min(range(TAPS), key=lambda t: abs(params.taps[t] - lock_at_calibration)))
    # the ladder's ends may sit a little outside the measured window
    margin = params.taps[1] - params.taps[0]
    if not (cold_volts[0] - margin <= params.taps[low] and params.taps[high] <= cold_volts[-1] + margin):
        # the ring does not run there at the calibration temperature, so no codes were kept there
        return None
    scale = target / _frequency(cold_volts, cold_hertz, lock_at_calibration)
    calibrated = [f * scale for f in cold_hertz]
    woken = [f * scale for f in warm_hertz]
    lock_at_wake = _crossing(warm_volts, woken, target)

    # codes as the sequencer finds them at the calibration temperature
    def count(tap, cycles=BAND_CYCLES):
        return expected_count(_frequency(cold_volts, calibrated, params.taps[tap]), cycles)

    tap = min(range(TAPS), key=lambda t: abs(params.taps[t] - lock_at_calibration))
    trim, _ = calibration.choose_trim(count(low, KVCO_CYCLES), count(high, KVCO_CYCLES), high - low, word)
    gain = found.gain
    span = found.span

    if not params.taps[0] <= lock_at_wake <= params.taps[-1]:
        return Wake(nint, edge, calibrated_at, woken_at, band, tap, trim, params.taps[tap], math.nan, sign,
                    math.inf, [])

    woken_params = copy.deepcopy(params)
    woken_params.tuning_vctrl[band] = list(warm_volts)
    woken_params.tuning_hz[band] = woken
    woken_params.tuning_temperature = woken_params.temperature
    if hasattr(woken_params, "curves"):
        woken_params.curves = []

    # the preset leaves vctrl short of the tap, on the side away from the new lock point
    away = 1.0 if params.taps[tap] >= lock_at_wake else -1.0
    start = params.taps[tap] + away * getattr(params, "preset_error", 0.0)
    charge = kick(band, start) if kick is not None else 0.0
    plant = WakingPlant(woken_params, sign, charge, vctrl=start)
    p, ext = calibration.mmd_word(nint)
    code = calibration.dtc_code(gain, 0)
    common = dict(p=p, ext=ext, code=code, span=span, band=band, trim=trim, vtap=tap)
    closing = PRESET_CYCLES + START_CYCLES
    r1 = woken_params.r1
    for cycle in range(run_cycles):
        if cycle < PRESET_CYCLES:
            drive = Drive(preset=1, ladder_en=1, **common)
        elif cycle < closing:
            drive = Drive(preset=1, ladder_en=1, vco_en=1, div_en=1, **common)
        else:
            if cycle == closing:
                plant.vctrl = plant.vc1 = start
            if gear is not None and gear.cycles > 0:
                for switched, at in (("on", closing), ("off", closing + gear.cycles)):
                    if cycle == at:
                        onto_vctrl, onto_vc1 = gear.charge(plant.vctrl, switched)
                        plant.vctrl += onto_vctrl / woken_params.c2
                        plant.vc1 += onto_vc1 / woken_params.c1
            geared = gear is not None and cycle < closing + gear.cycles
            woken_params.r1 = r1 * gear.share(plant.vctrl) if geared else r1
            settings = dict(common, trim=gear.trim) if geared else common
            drive = Drive(vco_en=1, div_en=1, cp_en=1, pfd_en=1, **settings)
        plant.step(drive)
    time = settle_time(plant.errors)
    return Wake(nint, edge, calibrated_at, woken_at, band, tap, trim, start, lock_at_wake, sign,
                math.inf if time is None else time, plant.errors)


def worst(params, channels=CHANNELS, run_cycles=RUN_CYCLES, gear=None, kick=None):
    """Every wake case; returns (worst Wake, all Wakes).

    At each edge only the temperature order that moves the lock point inward is a relock; the other
    loses lock and restarts the band search. When neither order keeps the lock point where the ring
    runs inside the window, the edge cannot relock and its cases keep an infinite time.
    """
    cases = []
    for nint in channels:
        for edge in EDGES:
            tried = []
            for calibrated_at, woken_at in (EXTREMES, EXTREMES[::-1]):
                for sign in (1, -1):
                    result = wake(params, nint, edge, calibrated_at, woken_at, sign, run_cycles, gear, kick)
                    if result is not None:
                        tried.append(result)
            inward = [case for case in tried if math.isfinite(case.lock_v)]
            cases += inward or tried
    if not cases:
        raise RelockError("the ring runs at no window edge at either temperature, so there is no wake to run")
    return max(cases, key=lambda case: case.time), cases
