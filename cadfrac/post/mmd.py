"""Figures of the mmd bench from its waveform file."""

import os
import sys
from pathlib import Path

import numpy as np

from cadfrac.edges import WaveformError, read_wrdata
from cadfrac.measure_mmd import check_run, summarize, supply_power

POWER_FREQUENCY = 0.8e9


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    waves = read_wrdata(folder / "mmd_waves.txt")
    for name in ("i(vmmd)", "vddm"):
        if name not in waves:
            raise WaveformError(f"no vector {name} in the waveform file")
    vdd = float(np.median(waves["vddm"]))
    divisions, early, delay = check_run(waves, vdd)
    starts = np.array([division[0] for division in divisions])
    counted = np.array([division[1] for division in divisions])
    frequency = np.array([division[3] for division in divisions])
    for start, count, ratio, clock in divisions:
        if count != ratio:
            print(f"division at {start * 1e9:.3f} ns: {count} clocks, word {ratio}, {clock / 1e9:.3f} GHz", file=sys.stderr)

    # power over the 800 MHz divisions, after the first one settles the step
    slow = np.flatnonzero(np.abs(frequency / POWER_FREQUENCY - 1) < 0.01)
    if slow.size < 3:
        raise WaveformError("fewer than three divisions at 800 MHz, so power was not measured")
    stop = starts[slow[-1]] + counted[slow[-1]] / frequency[slow[-1]]
    power = supply_power(waves["time"], waves["i(vmmd)"], waves["vddm"], starts[slow[1]], stop)

    errors, checked, fastest = summarize(divisions)
    print(f"ratio_errors = {errors}")
    print(f"divisions_checked = {checked}")
    print(f"fmax_checked_ghz = {fastest / 1e9:.4f}")
    print(f"fb_edges_held = {early}")
    print(f"fb_delay_ps = {delay * 1e12:.1f}")
    print(f"power_mw = {power * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (WaveformError, ValueError) as error:
        print(f"mmd: {error}", file=sys.stderr)
        sys.exit(1)
