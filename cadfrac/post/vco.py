"""Figures of the vco bench from the waveforms of its eight band runs."""

import csv
import os
import sys
from pathlib import Path

from cadfrac.edges import WaveformError, read_wrdata
from cadfrac.measure_vco import band_limits, band_points, kvco, overlap_pct, span_pct

BANDS = 8
KVCO_TARGET_HZ = 700e6


def band_file(folder, band):
    return Path(folder) / f"vco_band{band:03b}"


def measure(folder):
    points, failures = [], 0
    for band in range(BANDS):
        band_points_found, band_failures = band_points(band, read_wrdata(band_file(folder, band)))
        points += band_points_found
        failures += band_failures
    return points, failures


def write_table(folder, points):
    with open(Path(folder) / "tuning.csv", "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["band", "vctrl_v", "vctrl_share", "f_mhz", "from_header", "power_mw"])
        for p in points:
            writer.writerow([p.band, f"{p.control_v:.4f}", f"{p.control_fraction:.4f}", f"{p.frequency_hz / 1e6:.2f}",
                             int(p.from_header), f"{p.power_w * 1e3:.3f}"])


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        points, failures = measure(folder)
    except WaveformError as error:
        print(f"vco: {error}", file=sys.stderr)
        return 1
    print(f"start_failures = {failures}")
    if failures:
        print("vco: the ring did not start from its header in every run, so no tuning figure is given", file=sys.stderr)
        return 1
    write_table(folder, points)

    limits = band_limits(points)
    if sorted(limits) != list(range(BANDS)):
        print(f"vco: bands {sorted(limits)} measured, not all {BANDS}", file=sys.stderr)
        return 1
    try:
        overlap = overlap_pct(limits)
        band, gain = kvco(points, KVCO_TARGET_HZ)
    except WaveformError as error:
        print(f"vco: {error}", file=sys.stderr)
        return 1
    fastest = max(points, key=lambda p: p.frequency_hz)
    near_800 = min(points, key=lambda p: abs(p.frequency_hz - 800e6))

    print(f"f_low_mhz = {limits[0][0] / 1e6:.1f}")
    print(f"f_high_mhz = {limits[BANDS - 1][1] / 1e6:.1f}")
    print(f"overlap_pct = {overlap:.1f}")
    print(f"kvco_mhz_per_v = {gain / 1e6:.1f}")
    print(f"kvco_band = {band}")
    print(f"band_span_min_pct = {min(span_pct(*limits[b]) for b in limits):.1f}")
    print(f"power_mw = {fastest.power_w * 1e3:.2f}")
    print(f"power_800_mw = {near_800.power_w * 1e3:.2f}")
    print(f"power_800_at_mhz = {near_800.frequency_hz / 1e6:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
