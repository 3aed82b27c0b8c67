"""The dtc bench: the DTC's delay span at its widest span trim (make dtc CORNER=ss).

The deck is the model's DTC deck (the DTC driven by refbuf and loaded by the detector's flip-flop) through
codes 255, 0 and 255 at trim 0 alone, which is all that the dtc_range row reads. The model bench scans
every trim for calibration, and the dtc_codes bench sweeps every code at the trim that calibration picks.
"""

import os
import sys
from pathlib import Path

from cadfrac.model import decks, fit, spice


class BenchError(RuntimeError):
    pass


def spans(table):
    """{trim: span in s} from a span table {trim: (delay at code 0, LSB)}; the span is 255 LSB."""
    if 0 not in table:
        raise BenchError("the scan has no span trim 0")
    return {trim: 255 * table[trim][1] for trim in sorted(table)}


WIDEST = 0


def widest_sequence():
    """Codes 255, 0 and 255 at the widest trim; the first edge after the trim settles is not measured."""
    return [(code, WIDEST) for code in (255, 0, 255)]


def measure(folder, header, netlist, vdd):
    text = Path(netlist).read_text()
    sequence = widest_sequence()
    spice.run(folder, "dtc_span.sp", decks.dtc(header, netlist, text, vdd, sequence, "dtc_span"))
    found = spans(fit.span_scan_table(Path(folder) / "dtc_span.txt", vdd, (sequence,)))
    if list(found) != [WIDEST]:
        raise BenchError(f"the scan measured span trims {list(found)}, not {WIDEST} alone")
    return [("range_ns", found[WIDEST] * 1e9)]


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"dtc bench: {error} is not set or not a number; run it through signoff (make dtc CORNER=tt)",
              file=sys.stderr)
        return 1
    try:
        figures = measure(folder, header, netlist, vdd)
    except (BenchError, spice.SimulationError, fit.FitError) as error:
        print(f"dtc bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
