"""The dtc bench's spans, from a synthetic two-copy span scan with a known delay at every code and trim."""

import numpy as np
import pytest

from cadfrac import dtc_span
from cadfrac.model import decks, fit

VDD = 1.8
PERIOD = decks.PERIOD_NS * 1e-9
RAMP = 50e-12


def span_of(trim):
    return 2.0e-9 - 0.05e-9 * trim


def delay0_of(trim):
    return 1.0e-9 + 10e-12 * trim


def edges_wave(times, stop):
    """Breakpoints of a clock that rises at each time and falls 5 ns later."""
    points = [(0.0, 0.0)]
    for at in times:
        points += [(at - RAMP, 0.0), (at + RAMP, VDD), (at + 5e-9 - RAMP, VDD), (at + 5e-9 + RAMP, 0.0)]
    points.append((stop, 0.0))
    return np.array(points)


def write_scan(path, parts, delay=lambda code, trim: delay0_of(trim) + code / 255 * span_of(trim)):
    columns = {}
    stop = 0.0
    for part, copy in zip(parts, ("", "_b")):
        codes, spans = decks.dtc_words(part)
        starts = [(index + 1) * PERIOD + 1e-9 for index in range(len(codes))]
        stops = [start + delay(code, trim) for start, code, trim in zip(starts, codes, spans)]
        stop = max(stop, starts[-1] + PERIOD)
        columns[f"ref_clk{copy}"] = starts
        columns[f"dtc_out{copy}"] = stops
    waves = {name: edges_wave(times, stop) for name, times in columns.items()}
    time = np.unique(np.concatenate([wave[:, 0] for wave in waves.values()]))
    names = list(waves)
    table = np.column_stack([time] + [np.interp(time, waves[name][:, 0], waves[name][:, 1]) for name in names])
    path.write_text("\n".join([" ".join(["time"] + names)] + [" ".join(f"{value:.15e}" for value in row)
                                                               for row in table]) + "\n")
    return path


def scan_parts(span_count=4):
    scan = decks.dtc_scan_sequence(span_count)
    half = len(scan) // 2
    return scan[:half], scan[half:]


def test_spans_of_every_trim_from_both_copies(tmp_path):
    parts = scan_parts()
    table = fit.span_scan_table(write_scan(tmp_path / "dtc_scan.txt", parts), VDD, parts)
    found = dtc_span.spans(table)
    assert list(found) == list(range(16))
    for trim, value in found.items():
        assert value == pytest.approx(span_of(trim), abs=0.2e-12)
        assert table[trim][0] == pytest.approx(delay0_of(trim), abs=0.2e-12)


def test_the_first_edge_after_a_trim_change_is_not_the_one_measured(tmp_path):
    # the first code 255 of each trim comes 50 ps early; the span is taken from the second
    parts = scan_parts()
    seen = set()

    def delay(code, trim):
        early = code == 255 and trim not in seen
        if code == 0:
            seen.add(trim)
        return delay0_of(trim) + code / 255 * span_of(trim) - (50e-12 if early else 0.0)

    table = fit.span_scan_table(write_scan(tmp_path / "dtc_scan.txt", parts, delay), VDD, parts)
    assert dtc_span.spans(table)[5] == pytest.approx(span_of(5), abs=0.2e-12)


def test_a_trim_on_both_copies_fails(tmp_path):
    scan = decks.dtc_scan_sequence(4)
    parts = (scan[:27], scan[21:])
    with pytest.raises(fit.FitError):
        fit.span_scan_table(write_scan(tmp_path / "dtc_scan.txt", parts), VDD, parts)


def test_a_span_that_does_not_grow_fails(tmp_path):
    parts = scan_parts()
    path = write_scan(tmp_path / "dtc_scan.txt", parts, lambda code, trim: delay0_of(trim) + (trim == 3) * 0.1e-9 * (code == 0))
    with pytest.raises(fit.FitError):
        fit.span_scan_table(path, VDD, parts)


def test_a_missing_or_garbled_scan_fails(tmp_path):
    parts = scan_parts()
    with pytest.raises(fit.FitError):
        fit.span_scan_table(tmp_path / "absent.txt", VDD, parts)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time ref_clk dtc_out\n0 0 zero\n")
    with pytest.raises(fit.FitError):
        fit.span_scan_table(garbled, VDD, parts)


def test_no_trim_zero_fails():
    with pytest.raises(dtc_span.BenchError):
        dtc_span.spans({1: (1e-9, 8e-12)})


def test_widest_trim_alone_on_one_copy(tmp_path):
    sequence = dtc_span.widest_sequence()
    table = fit.span_scan_table(write_scan(tmp_path / "dtc_span.txt", (sequence,)), VDD, (sequence,))
    found = dtc_span.spans(table)
    assert list(found) == [0]
    assert found[0] == pytest.approx(span_of(0), abs=0.2e-12)


def test_widest_trim_with_a_halved_span_reads_half(tmp_path):
    # a bit 7 that switches no load leaves about half the span, which the row must see
    sequence = dtc_span.widest_sequence()
    path = write_scan(tmp_path / "dtc_span.txt", (sequence,),
                      lambda code, trim: delay0_of(trim) + (code & 127) / 255 * span_of(trim))
    found = dtc_span.spans(fit.span_scan_table(path, VDD, (sequence,)))
    assert found[0] == pytest.approx(127 / 255 * span_of(0), abs=0.2e-12)
