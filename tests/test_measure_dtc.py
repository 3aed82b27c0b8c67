import numpy as np
import pytest

from cadfrac.edges import WaveformError
from cadfrac.measure_dtc import cycle_delays, gain, linearity, mean_power, pick_trim, sweep_delays, trim_spans
from cadfrac.post import dtc as post

PERIOD = 5e-9
FIRST = 40e-9
VDD = 1.8


def pulses(rises, width):
    """Corner times and values of 0 to VDD pulses with 10 ps edges."""
    times, values = [0.0], [0.0]
    for rise in rises:
        times += [rise, rise + 10e-12, rise + width, rise + width + 10e-12]
        values += [0.0, VDD, VDD, 0.0]
    return np.array(times), np.array(values)


def waveforms(delays, codes, spans, current=1e-4):
    rises = FIRST + PERIOD * np.arange(len(delays))
    reference = pulses(rises, PERIOD / 2)
    # the output falls 1 ns after it rises, so a falling edge taken for a rising one gives another answer
    output = pulses(rises + np.asarray(delays), 1e-9)
    end = rises[-1] + PERIOD / 2
    time = np.unique(np.concatenate([reference[0], output[0], np.linspace(0, end, 50)]))
    index = np.clip(np.floor((time - FIRST + PERIOD / 2) / PERIOD).astype(int), 0, len(delays) - 1)
    return {
        "time": time,
        "ref_clk": np.interp(time, *reference),
        "dtc_out": np.interp(time, *output),
        "code": np.asarray(codes, float)[index],
        "span": np.asarray(spans, float)[index],
        "dtc_current": np.full_like(time, current),
        "supply": np.full_like(time, VDD),
    }


def write(path, data):
    names = ["time", "v(ref_clk)", "v(dtc_out)", "dtc_current", "supply", "code", "span"]
    keys = ["time", "ref_clk", "dtc_out", "dtc_current", "supply", "code", "span"]
    table = np.column_stack([data[key] for key in keys])
    np.savetxt(path, table, header=" ".join(names), comments="", fmt="%.9e")


def ramp(lsb, zero=0.6e-9, bump=0.0, at=100):
    table = zero + lsb * np.arange(256)
    table[at] += bump
    return table


# cycle delays

def test_cycle_delays_known():
    starts, delays, code, span = cycle_delays(waveforms([1e-9, 2e-9, 0.5e-9], [3, 255, 0], [2, 2, 5]), VDD / 2)
    assert delays == pytest.approx([1e-9, 2e-9, 0.5e-9], abs=1e-12)
    assert starts == pytest.approx(FIRST + 5e-12 + PERIOD * np.arange(3), abs=1e-13)
    assert list(code) == [3, 255, 0] and list(span) == [2, 2, 5]


def test_cycle_delays_no_output_edge():
    data = waveforms([1e-9, 2e-9], [0, 1], [0, 0])
    data["dtc_out"] = np.zeros_like(data["time"])
    with pytest.raises(WaveformError):
        cycle_delays(data, VDD / 2)


def test_cycle_delays_missing_vector():
    data = waveforms([1e-9, 2e-9], [0, 1], [0, 0])
    del data["code"]
    with pytest.raises(WaveformError):
        cycle_delays(data, VDD / 2)


# sweeps and trims

def test_sweep_keeps_last_pass_and_checks_trim():
    codes = [0] + list(range(256))
    delays = [9e-9] + list(ramp(8e-12))
    table = sweep_delays(codes, [3] * 257, delays, 3)
    assert table[0] == pytest.approx(0.6e-9)
    with pytest.raises(WaveformError):
        sweep_delays(codes, [3] * 257, delays, 2)
    with pytest.raises(WaveformError):
        sweep_delays(codes[:-1], [3] * 256, delays[:-1], 3)


def test_trim_spans_last_pair():
    codes = [0, 255, 0, 255] * 8
    spans = np.repeat(np.arange(8), 4)
    delays = np.tile([1e-9, 9e-9, 0.5e-9, 2.5e-9], 8)
    assert trim_spans(codes, spans, delays) == pytest.approx({trim: 2e-9 for trim in range(8)})
    with pytest.raises(WaveformError):
        trim_spans(codes[:-4], spans[:-4], delays[:-4])


# linearity

def test_linearity_known():
    result = linearity(ramp(8e-12, bump=3e-12))
    assert result["lsb"] == pytest.approx(8e-12)
    assert result["span"] == pytest.approx(255 * 8e-12)
    assert result["inl"] == pytest.approx(3e-12, rel=0.01)
    assert result["dnl"] == pytest.approx(3 / 8, rel=0.01)


def test_linearity_end_point_line():
    # a bow of 4 ps in the middle, end points on the line
    table = ramp(6e-12) + 4e-12 * np.sin(np.pi * np.arange(256) / 255)
    assert linearity(table)["inl"] == pytest.approx(4e-12, rel=0.01)
    assert linearity(-table[::-1] + 2 * table[-1])["inl"] == pytest.approx(4e-12, rel=0.01)


def test_linearity_refuses_bad_tables():
    with pytest.raises(WaveformError):
        linearity(ramp(8e-12)[::-1])
    with pytest.raises(WaveformError):
        linearity(ramp(8e-12)[:255])
    table = ramp(8e-12)
    table[5] = np.nan
    with pytest.raises(WaveformError):
        linearity(table)


def test_gain_and_pick():
    period = 1 / 600e6
    assert gain(2e-9, period) == pytest.approx(212.5, rel=1e-3)
    assert pick_trim({0: 2.2e-9, 1: 2.0e-9, 2: 1.9e-9}, period) == 1
    assert pick_trim({0: 1.9e-9, 1: 2.0e-9, 2: 2.2e-9}, period) == 0
    assert pick_trim({0: 3.0e-9, 1: 1.0e-9}, period) is None


def test_mean_power():
    time = np.linspace(0, 10e-9, 101)
    current = np.where(time < 5e-9, 1e-3, 3e-3)
    assert mean_power(time, current, np.full_like(time, VDD), 0, 10e-9) == pytest.approx(2 * VDD * 1e-3, rel=0.02)
    assert mean_power(time, current, np.full_like(time, VDD), 6e-9, 10e-9) == pytest.approx(3 * VDD * 1e-3)
    with pytest.raises(WaveformError):
        mean_power(time, current, np.full_like(time, VDD), 20e-9, 30e-9)


# post script

def scan_data(spans):
    codes, trims, delays = [], [], []
    for trim, span in enumerate(spans):
        codes += [0, 255]
        trims += [trim, trim]
        delays += [0.6e-9, 0.6e-9 + span]
    return waveforms(delays, codes, trims)


def sweep_data(lsb, trim, bump=0.0):
    return waveforms(ramp(lsb, bump=bump), list(range(256)), [trim] * 256)


def test_post_figures(tmp_path, monkeypatch, capsys):
    spans = [2.4e-9, 2.2e-9, 2.0e-9, 1.8e-9, 1.6e-9, 1.5e-9, 1.4e-9, 1.3e-9]
    write(tmp_path / "dtc_scan.txt", scan_data(spans))
    write(tmp_path / "dtc_widest.txt", sweep_data(spans[0] / 255, 0))
    write(tmp_path / "dtc_picked.txt", sweep_data(spans[2] / 255, 2, bump=2e-12))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["range_ns"]) == pytest.approx(2.4, abs=0.002)
    assert float(printed["span_ns_trim5"]) == pytest.approx(1.5, abs=0.002)
    assert int(printed["calibrated_trim"]) == 2
    assert float(printed["lsb_ps"]) == pytest.approx(2000 / 255, abs=0.02)
    assert float(printed["inl_ps"]) == pytest.approx(2, abs=0.1)
    assert float(printed["power_mw"]) == pytest.approx(0.18, rel=0.01)


def test_post_fails_without_a_trim(tmp_path, monkeypatch, capsys):
    spans = [3.0e-9, 2.9e-9, 2.8e-9, 2.7e-9, 2.6e-9, 2.5e-9, 2.4e-9, 2.3e-9]
    write(tmp_path / "dtc_scan.txt", scan_data(spans))
    write(tmp_path / "dtc_widest.txt", sweep_data(spans[0] / 255, 0))
    write(tmp_path / "dtc_picked.txt", sweep_data(spans[7] / 255, 7))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main() == 1
    captured = capsys.readouterr()
    assert "lsb_ps" not in captured.out and "range_ns" in captured.out
    assert "G between 200 and 255" in captured.err


def test_post_fails_on_wrong_sweep_trim(tmp_path, monkeypatch):
    spans = [2.4e-9, 2.2e-9, 2.0e-9, 1.8e-9, 1.6e-9, 1.5e-9, 1.4e-9, 1.3e-9]
    write(tmp_path / "dtc_scan.txt", scan_data(spans))
    write(tmp_path / "dtc_widest.txt", sweep_data(spans[0] / 255, 0))
    write(tmp_path / "dtc_picked.txt", sweep_data(spans[3] / 255, 3))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main() == 1


def test_post_fails_on_missing_or_garbled_files(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main() == 1
    (tmp_path / "dtc_scan.txt").write_text("time v(ref_clk)\n1 2\nnot numbers\n")
    assert post.main() == 1
    monkeypatch.delenv("SIGNOFF_DIR")
    assert post.main() == 1
