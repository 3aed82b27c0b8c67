"""Figures of the cp bench, read from the run folder in $SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

import numpy as np

from cadfrac.edges import WaveformError, read_wrdata
from cadfrac.measure_cp import (
    BOTH,
    DOWN,
    IDLE,
    UP,
    PERIOD,
    MeasureError,
    integral,
    mean,
    pump_point,
    settle_time,
    start_up_time,
    worst,
)

TRIMS = (0, 8, 15)
LEVELS = (20, 45, 70)

# Copy b's schedule (benches/cp.sp)
PRESETS = ((1.5e-6, 2.3e-6), (2.8e-6, 3.6e-6), (4.0e-6, 4.8e-6))
TAP_SAMPLES = {"vpre_tap31_v": 1.45e-6, "vpre_tap0_v": 2.75e-6, "vpre_tap15_v": 3.95e-6}
PRESET_TOLERANCE = 5e-3


def _column(waves, name):
    if name not in waves:
        raise MeasureError(f"no vector {name} in the waveform file")
    return waves[name]


def figures(folder):
    folder = Path(folder)
    out = {}

    preset = read_wrdata(folder / "preset.txt")
    time = preset["time"]
    vdd = float(_column(preset, "vdd_b")[-1])
    out["bias_start_us"] = start_up_time(time, _column(preset, "nbias_b")) * 1e6
    for name, at in TAP_SAMPLES.items():
        out[name] = float(np.interp(at, time, _column(preset, "vpre_b")))
    settles = []
    for start, stop in PRESETS:
        target = float(np.interp(stop - 20e-9, time, _column(preset, "vpre_b")))
        nodes = [_column(preset, "vctrl_b"), _column(preset, "vc1_b")]
        settles.append(settle_time(time, nodes, target, PRESET_TOLERANCE, start, stop - 20e-9))
    out["preset_settle_us"] = worst(settles) * 1e6

    points = {}
    for trim in TRIMS:
        for level in LEVELS:
            waves = read_wrdata(folder / f"pump_{trim}_{level}.txt")
            points[trim, level] = pump_point(waves["time"], _column(waves, "i(vhold)"))
            if trim == 8 and level == 45:
                supply = -mean(waves["time"], _column(waves, "i(vdd_a)"), 0, 6 * PERIOD)
                bias = -mean(waves["time"], _column(waves, "i(vbias_a)"), 0, 6 * PERIOD)
    out["icp_ua"] = points[8, 45]["icp"] * 1e6
    out["icp_trim0_ua"] = points[0, 45]["icp"] * 1e6
    out["icp_trim15_ua"] = points[15, 45]["icp"] * 1e6
    out["trim_step_ua"] = (points[15, 45]["icp"] - points[0, 45]["icp"]) / 15 * 1e6
    out["icp_mismatch_pct"] = worst(points[8, level]["mismatch_pct"] for level in LEVELS)
    out["offset_ps"] = worst(points[8, level]["offset_s"] for level in LEVELS) * 1e12
    out["power_mw"] = supply * vdd * 1e3
    out["bias_power_mw"] = bias * vdd * 1e3

    tristate = read_wrdata(folder / "tristate.txt")
    current = _column(tristate, "i(vhold)")
    idle = [mean(tristate["time"], current, k * PERIOD, (k + 1) * PERIOD) for k in IDLE]
    out["leakage_na"] = worst(abs(value) for value in idle) * 1e9
    baseline = np.mean(idle) * PERIOD
    pulsed = [integral(tristate["time"], current, k * PERIOD, (k + 1) * PERIOD) - baseline for k in (BOTH, UP, DOWN)]
    out["tristate_charge_fc"] = worst(abs(value) for value in pulsed) * 1e15

    table = [f"{trim:5d} {level:4d}%  {p['iup'] * 1e6:7.2f} {p['idn'] * 1e6:7.2f} {p['mismatch_pct']:6.2f}"
             f" {p['offset_s'] * 1e12:7.1f}" for (trim, level), p in sorted(points.items())]
    return out, table


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        out, table = figures(folder)
    except (MeasureError, WaveformError, KeyError) as error:
        print(f"cp: {error}", file=sys.stderr)
        return 1
    print(" trim vctrl     Iup uA  Idn uA  mis %  offset ps")
    print("\n".join(table))
    for name, value in out.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
