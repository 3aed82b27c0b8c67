"""DTC figures from the dtc testbench: span of every trim, calibrated trim, LSB, INL, DNL and power."""

import os
import sys
from pathlib import Path

import numpy as np

from cadfrac.edges import WaveformError, read_wrdata
from cadfrac.measure_dtc import cycle_delays, gain, linearity, mean_power, pick_trim, sweep_delays, trim_spans

SLOWEST_VCO_PERIOD = 1 / 600e6


def _delays(path):
    waveforms = read_wrdata(path)
    if "supply" not in waveforms:
        raise WaveformError(f"{path}: no vector supply")
    starts, delays, code, span = cycle_delays(waveforms, float(np.mean(waveforms["supply"])) / 2)
    return waveforms, starts, delays, code, span


def measure(folder):
    """Figures as (name, value) pairs, and the reason the run fails (None when it holds)."""
    figures = []
    folder = Path(folder)

    _, _, delays, code, span = _delays(folder / "dtc_scan.txt")
    spans = trim_spans(code, span, delays)
    for trim, value in spans.items():
        figures.append((f"span_ns_trim{trim}", value * 1e9))

    _, _, delays, code, span = _delays(folder / "dtc_widest.txt")
    widest = linearity(sweep_delays(code, span, delays, 0))
    figures.append(("range_ns", widest["span"] * 1e9))

    trim = pick_trim(spans, SLOWEST_VCO_PERIOD)
    if trim is None:
        gains = ", ".join(f"{gain(value, SLOWEST_VCO_PERIOD):.0f}" for value in spans.values())
        return figures, f"no span trim puts G between 200 and 255 (G by trim: {gains})"

    waveforms, starts, delays, code, span = _delays(folder / "dtc_picked.txt")
    picked = linearity(sweep_delays(code, span, delays, trim))
    figures += [("calibrated_trim", trim), ("gain", gain(picked["span"], SLOWEST_VCO_PERIOD)),
                ("lsb_ps", picked["lsb"] * 1e12), ("inl_ps", picked["inl"] * 1e12), ("dnl", picked["dnl"])]
    power = mean_power(waveforms["time"], waveforms["dtc_current"], waveforms["supply"], starts[-256], starts[-1])
    figures.append(("power_mw", power * 1e3))
    return figures, None


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures, failure = measure(folder)
    except WaveformError as error:
        print(f"dtc: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    if failure:
        print(f"dtc: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
