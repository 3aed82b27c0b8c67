"""The dtc bench: the DTC's delay span at every span trim, from the model's span scan deck.

signoff runs it as a command bench (make dtc CORNER=ss). The deck is the model bench's own span scan
(codes 255, 0 and 255 at every trim, the DTC driven by refbuf and loaded by the detector's flip-flop),
so in a sign-off it runs once a corner for both benches. It prints range_ns, the span at trim 0 (the
widest), which the dtc_range row judges, and the span of every trim. The sweep of every code at the
trim that calibration picks is the dtc_codes bench.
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


def measure(folder, header, netlist, vdd):
    text = Path(netlist).read_text()
    deck, parts = decks.dtc_span_scan(header, netlist, text, vdd)
    spice.run(folder, "dtc_scan.sp", deck)
    found = spans(fit.span_scan_table(Path(folder) / "dtc_scan.txt", vdd, parts))
    expected = list(range(1 << decks.span_bits(text)))
    if list(found) != expected:
        raise BenchError(f"the scan measured span trims {list(found)}, not {expected[0]} to {expected[-1]}")
    return [("range_ns", found[0] * 1e9)] + [(f"span_ns_trim{trim}", value * 1e9) for trim, value in found.items()]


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
