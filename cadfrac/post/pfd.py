"""Figures of the pfd testbench, from the waveforms it wrote in $SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

import numpy as np

from cadfrac.edges import WaveformError, read_wrdata
from cadfrac.measure_pfd import (SLOW_PERIOD, SWEEP_PERIOD, WARM_UP, MeasureError, arbiter_offset, cycles,
                                 dead_zone, power, pump_gain, trials, window_edges)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    waveforms = read_wrdata(Path(folder) / "pfd.txt")
    records, vdd = cycles(waveforms)
    sweep = trials(records)
    if len(sweep) < 20:
        raise MeasureError(f"only {len(sweep)} sweep trials in the waveforms")
    deltas = np.array([record.delta for record in sweep]) * 1e12
    offset = arbiter_offset(deltas, [record.early for record in sweep])
    ref_first, fb_first = window_edges(deltas, [record.inwin for record in sweep])

    # pump charge over the 200 MHz trials after the warm-up, so that every trial integrates the same time
    # and none carries the start of the run (the second warm-up trial read 0.04 fC off at ss)
    fast = [record for record in sweep
            if record.period < SLOW_PERIOD * 0.75 and record.ref > (WARM_UP + 0.5) * SWEEP_PERIOD]
    fast_deltas = np.array([record.delta for record in fast])
    charges = np.array([record.charge for record in fast])
    gain = pump_gain(fast_deltas, charges)
    zone = dead_zone(fast_deltas, charges, gain) * 1e12

    stopped = [record for record in records if record.enabled and record.delta is None]
    if not stopped:
        raise MeasureError("no cycle with fb stopped")

    print(f"arbiter_offset_ps = {abs(offset):.2f}")
    print(f"arbiter_offset_signed_ps = {offset:.2f}")
    print(f"window_ps = {ref_first:.1f}")
    print(f"window_ps = {fb_first:.1f}")
    print(f"dead_zone_ps = {zone:.1f}")
    print(f"pump_gain_ua = {gain * 1e6:.2f}")
    print(f"stopped_fb_inwin_errors = {sum(record.inwin for record in stopped)}")
    print(f"power_mw = {power(waveforms, records, vdd) * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, WaveformError, OSError) as error:
        print(f"pfd: {error}", file=sys.stderr)
        sys.exit(1)
