"""Figures of the cp bench, read from the run folder in $SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

import numpy as np

from cadfrac.edges import WaveformError, read_wrdata
from cadfrac.measure_cp import (
    MeasureError,
    icp,
    largest_magnitude,
    mismatch_pct,
    pulse_charge,
    pump_currents,
    read_points,
    worst,
)

TRIMS = (0, 8, 15)
LEVELS = (20, 45, 70)
MIDDLE = 45


def _column(waves, name):
    if name not in waves:
        raise MeasureError(f"no vector {name} in the waveform file")
    return waves[name]


def figures(folder):
    folder = Path(folder)
    out = {}

    # currents
    points = read_points(folder / "points.txt")
    out["icp_ua"] = icp(points, 8, MIDDLE) * 1e6
    for trim in TRIMS:
        out[f"icp_trim{trim}_ua"] = icp(points, trim, MIDDLE) * 1e6
    out["trim_step_ua"] = (out["icp_trim15_ua"] - out["icp_trim0_ua"]) / 15
    out["icp_window_pct"] = largest_magnitude(100 * (icp(points, trim, level) / icp(points, trim, MIDDLE) - 1)
                                              for trim in TRIMS for level in LEVELS if level != MIDDLE)
    out["icp_mismatch_pct"] = worst(mismatch_pct(points, trim, level) for trim in TRIMS for level in LEVELS)

    # static offset from lock-like pulses
    runs = {(trim, level): read_wrdata(folder / f"pump_{trim}_{level}.txt") for trim in TRIMS for level in LEVELS}
    charges, offsets = {}, {}
    for (trim, level), waves in runs.items():
        total = _column(waves, "i(vhold)") + _column(waves, "i(vhold1)")
        charges[trim, level] = pulse_charge(waves["time"], total)
        offsets[trim, level] = charges[trim, level] / icp(points, trim, level)
    out["offset_ps"] = largest_magnitude(offsets.values()) * 1e12
    for (trim, level), offset in sorted(offsets.items()):
        out[f"offset_trim{trim}_level{level}_ps"] = offset * 1e12

    # leakage and power
    leaks = [abs(_point_current(points, level, "ivctrl")) + abs(_point_current(points, level, "ivc1"))
             for level in (20, 70)]
    out["leakage_na"] = worst(leaks) * 1e9
    vdd = float(np.median(_column(runs[8, MIDDLE], "vdd_cp")))
    idle = points.get(("idle", 8, MIDDLE))
    if idle is None:
        raise MeasureError("no idle operating point at trim 8")
    out["power_mw"] = -idle["isupply"] * vdd * 1e3
    out["bias_power_mw"] = -idle["ibias"] * vdd * 1e3

    table = []
    for trim in TRIMS:
        for level in LEVELS:
            iup, idn = pump_currents(points, trim, level)
            table.append(f"{trim:5d} {level:4d}%  {iup * 1e6:7.2f} {idn * 1e6:7.2f} {mismatch_pct(points, trim, level):7.3f}"
                         f" {charges[trim, level] * 1e15:8.3f} {offsets[trim, level] * 1e12:8.2f}")
    return out, table


def _point_current(points, level, column):
    point = points.get(("off", 8, level))
    if point is None:
        raise MeasureError(f"no tristate operating point at {level} % of VDD")
    return point[column]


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
    print(" trim vctrl     Iup uA  Idn uA   mis %   Q fC  offset ps")
    print("\n".join(table))
    for name, value in out.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
