"""Loop parameters of one corner."""

import bisect
import math
from dataclasses import dataclass, field

TAPS = 32
SPANS = 16
CODES = 256


@dataclass
class LoopParams:
    """One corner's loop, in SI units (V, Hz, A, ohm, F, s, C).

    The tuning curves are per band, with ascending vctrl points inside the window of 0.2 to 0.7 VDD,
    taken at tuning_temperature. At another temperature the frequency at fixed vctrl moves by
    drift_per_kelvin of itself for each kelvin. The pump sources and sinks (trim + 8) x icp_unit, with
    icp_mismatch = (Isink - Isource) / Icp, where the sink is driven by the reference-first output.
    dtc_lsb holds the DTC's step for each span trim, and dtc_inl the deviation of each code's delay
    from the straight line at the span in use (empty for none). leakage is the current that leaves
    vctrl while the pump is off or balanced. fb_toggle_split is fb's delay with the divider's toggle flop
    high less its delay with the flop low, the flop's state being the one it holds through the division
    that fb ends.
    """

    vdd: float
    temperature: float
    tuning_temperature: float
    tuning_vctrl: list[list[float]]
    tuning_hz: list[list[float]]
    drift_per_kelvin: float
    icp_unit: float
    icp_mismatch: float
    r1: float
    c1: float
    c2: float
    dtc_lsb: list[float]
    dtc_delay0: float
    dtc_inl: list[float] = field(default_factory=list)
    detector_offset: float = 0.0
    window: float = 150e-12
    reset_pulse: float = 250e-12
    leakage: float = 0.0
    taps: list[float] = field(default_factory=list)
    fb_toggle_split: float = 0.0

    def __post_init__(self):
        self.check()

    def check(self):
        """Raise ValueError on a parameter set that the plant can't use."""
        if len(self.tuning_vctrl) != 8 or len(self.tuning_hz) != 8:
            raise ValueError("tuning curves need exactly 8 bands")
        for band, (volts, hertz) in enumerate(zip(self.tuning_vctrl, self.tuning_hz)):
            if len(volts) != len(hertz) or len(volts) < 2:
                raise ValueError(f"band {band}: vctrl and frequency lists differ or are too short")
            if any(b <= a for a, b in zip(volts, volts[1:])):
                raise ValueError(f"band {band}: vctrl points must ascend")
            if min(hertz) <= 0:
                raise ValueError(f"band {band}: frequencies must be positive")
        if len(self.dtc_lsb) != SPANS or min(self.dtc_lsb) <= 0:
            raise ValueError(f"dtc_lsb needs {SPANS} positive steps")
        if self.dtc_inl and len(self.dtc_inl) != CODES:
            raise ValueError(f"dtc_inl needs {CODES} entries or none")
        if len(self.taps) != TAPS:
            raise ValueError(f"the ladder has {TAPS} taps")
        for name in ("vdd", "icp_unit", "r1", "c1", "c2", "window"):
            if not getattr(self, name) > 0:
                raise ValueError(f"{name} must be positive")

    @classmethod
    def nominal(cls, vdd=1.8, temperature=27.0):
        """Values from the plan, for benches that run before the block benches are fitted.

        Each band's Kvco/f runs from about -0.45 /V at 0.2 VDD to -0.15 /V at 0.7 VDD (-0.3 /V at 0.45
        VDD), and the bands sit 13 % apart. The drift of -3.2e-4 /K moves the lock point by about
        175 mV over -40 to 125 C, the staleness the design review found for the wake tap; it is an
        assumed value until the vco bench prints its own.
        """
        low, high, middle = 0.2 * vdd, 0.7 * vdd, 0.45 * vdd
        quarter = 0.25 * vdd
        points = [low + (high - low) * i / 20 for i in range(21)]
        volts, hertz = [], []
        for band in range(8):
            centre = 470e6 * 1.13 ** band
            volts.append(list(points))
            hertz.append([centre * math.exp(-0.3 * (v - middle) + 0.3 * 0.5 / quarter * (v - middle) ** 2 / 2)
                          for v in points])
        # span from about 2.2 ns at trim 0 to 1.1 ns at trim 15, 1.047 times a step
        lsb = [2.2e-9 * 0.5 ** (span / 15) / 255 for span in range(SPANS)]
        taps = [vdd * (0.2 + 0.5 * i / (TAPS - 1)) for i in range(TAPS)]
        return cls(vdd=vdd, temperature=temperature, tuning_temperature=temperature,
                   tuning_vctrl=volts, tuning_hz=hertz, drift_per_kelvin=-3.2e-4,
                   icp_unit=3.125e-6, icp_mismatch=0.0, r1=11.5e3, c1=60e-12, c2=2.4e-12,
                   dtc_lsb=lsb, dtc_delay0=0.5e-9, taps=taps)

    def frequency(self, vctrl, band):
        """Oscillator frequency (Hz) at vctrl, with the curve held flat beyond its ends."""
        volts, hertz = self.tuning_vctrl[band], self.tuning_hz[band]
        if vctrl <= volts[0]:
            base = hertz[0]
        elif vctrl >= volts[-1]:
            base = hertz[-1]
        else:
            i = bisect.bisect_right(volts, vctrl) - 1
            share = (vctrl - volts[i]) / (volts[i + 1] - volts[i])
            base = hertz[i] + share * (hertz[i + 1] - hertz[i])
        return base * (1 + self.drift_per_kelvin * (self.temperature - self.tuning_temperature))

    def slope(self, vctrl, band):
        """Local Kvco (Hz/V) of the segment that holds vctrl, with drift."""
        volts, hertz = self.tuning_vctrl[band], self.tuning_hz[band]
        if vctrl < volts[0] or vctrl > volts[-1]:
            return 0.0
        i = min(bisect.bisect_right(volts, vctrl) - 1, len(volts) - 2)
        kvco = (hertz[i + 1] - hertz[i]) / (volts[i + 1] - volts[i])
        return kvco * (1 + self.drift_per_kelvin * (self.temperature - self.tuning_temperature))

    def icp(self, trim):
        return (trim + 8) * self.icp_unit

    def lsb(self, span):
        return self.dtc_lsb[span]

    def dtc_delay(self, code, span):
        inl = self.dtc_inl[code] if self.dtc_inl else 0.0
        return self.dtc_delay0 + code * self.dtc_lsb[span] + inl
