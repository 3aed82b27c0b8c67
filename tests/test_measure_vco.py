import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cadfrac.edges import WaveformError
from cadfrac.measure_vco import (Point, band_limits, band_points, frequency, kvco, overlap_pct, segments,
                                 span_pct)

VDD = 1.8
STEP = 10e-12
ROOT = Path(__file__).resolve().parents[1]


def ramp(time, at, before, after, edge=100e-12):
    return before + (after - before) * np.clip((time - at) / edge, 0, 1)


def band_run(tuning, first=0.2, step=0.125, dead_starts=(), stop_at=None, power_w=2e-3, out_ratio=1.0, kick=0.0):
    """Waveforms shaped like one band of the bench: start at 2 ns, steps at 26 ns and every 20 ns after, header
    off from 106 to 126 ns. tuning maps the control share of VDD to a frequency. dead_starts lists header starts (0 or 1)
    that give no clock; stop_at is a control share at which the ring stops."""
    time = np.arange(0, 150e-9, STEP)
    enable = ramp(time, 2e-9, 0, VDD) - ramp(time, 106e-9, 0, VDD) + ramp(time, 126e-9, 0, VDD)
    share = np.full_like(time, first)
    for at in (26e-9, 46e-9, 66e-9, 86e-9):
        share = share + ramp(time, at, 0, step)
    control = VDD * share
    for wake in (2.1e-9, 126.1e-9):
        control = control + kick * np.exp(-((time - wake - 0.3e-9) / 0.2e-9) ** 2)

    rate = np.array([tuning(s) for s in share])
    running = enable > VDD / 2
    start = np.searchsorted(time, 126e-9)
    if 0 in dead_starts:
        running[:start] = False
    if 1 in dead_starts:
        running[start:] = False
    if stop_at is not None:
        running &= np.abs(share - stop_at) > 1e-6
    phase = np.cumsum(rate * STEP)
    divided = np.where(running & (np.sin(2 * np.pi * phase) > 0), VDD, 0.0)
    output = np.where(running & (np.sin(2 * np.pi * phase * out_ratio) > 0), VDD, 0.0)
    return {"time": time, "vco_en": enable, "vctrl": control, "div_clk": divided, "out_clk": output,
            "vdd_vco": np.full_like(time, VDD), "i(vvco)": np.full_like(time, -power_w / VDD),
            "ph0": divided, "ph0b": VDD - divided}


def falling(low, high):
    """A tuning curve from high at 0.2 VDD down to low at 0.7 VDD."""
    return lambda share: high + (low - high) * (share - 0.2) / 0.5


def test_segments_follow_the_header_and_the_steps():
    run = band_run(falling(500e6, 700e6))
    found = segments(run["time"], run["vco_en"], run["vctrl"], VDD)
    assert [s.from_header for s in found] == [True, False, False, False, False, True]
    assert found[0].start == pytest.approx(2.05e-9, abs=0.1e-9)
    assert 26e-9 < found[1].start < 28e-9
    assert found[-1].start == pytest.approx(126.05e-9, abs=0.1e-9)
    assert found[1].window[0] - found[1].start == pytest.approx(4e-9)
    assert found[0].window[0] - found[0].start == pytest.approx(8e-9)


def test_the_wake_kick_on_the_control_is_no_step():
    run = band_run(falling(500e6, 700e6), kick=0.1)
    found = segments(run["time"], run["vco_en"], run["vctrl"], VDD)
    assert [s.from_header for s in found] == [True, False, False, False, False, True]


def test_frequency_known_answer():
    time = np.arange(0, 40e-9, STEP)
    clock = np.where(np.sin(2 * np.pi * 625e6 * time) > 0, VDD, 0.0)
    assert frequency(time, clock, VDD, (10e-9, 40e-9)) == pytest.approx(625e6, rel=2e-3)
    assert frequency(time, np.zeros_like(time), VDD, (10e-9, 40e-9)) is None


def test_frequency_refuses_a_missing_edge():
    time = np.arange(0, 40e-9, STEP)
    clock = np.where((np.sin(2 * np.pi * 500e6 * time) > 0) & ((time < 20e-9) | (time > 22.5e-9)), VDD, 0.0)
    assert frequency(time, clock, VDD, (10e-9, 40e-9)) is None


def test_band_points_falling_curve_and_power():
    points, failures = band_points(3, band_run(falling(500e6, 700e6), power_w=3e-3))
    assert failures == 0
    shares = [round(p.control_fraction, 3) for p in points]
    assert shares == [0.2, 0.325, 0.45, 0.575, 0.7, 0.7]
    frequencies = [p.frequency_hz for p in points]
    assert frequencies[0] == pytest.approx(700e6, rel=5e-3)
    assert frequencies[4] == pytest.approx(500e6, rel=5e-3)
    assert all(a > b for a, b in zip(frequencies[:4], frequencies[1:5]))
    assert points[0].power_w == pytest.approx(3e-3, rel=1e-3)
    assert [p.from_header for p in points] == [True, False, False, False, False, True]


def test_band_points_downward_sweep():
    points, _ = band_points(1, band_run(falling(500e6, 700e6), first=0.7, step=-0.125))
    assert [round(p.control_fraction, 3) for p in points] == [0.7, 0.575, 0.45, 0.325, 0.2, 0.2]
    assert points[0].frequency_hz == pytest.approx(500e6, rel=5e-3)


@pytest.mark.parametrize("dead", [(0,), (1,), (0, 1)])
def test_a_dead_start_is_counted(dead):
    points, failures = band_points(0, band_run(falling(500e6, 700e6), dead_starts=dead))
    assert failures == len(dead)
    assert all(p.frequency_hz > 400e6 for p in points)


def test_a_ring_that_stops_mid_sweep_raises():
    with pytest.raises(WaveformError, match="stopped"):
        band_points(0, band_run(falling(500e6, 700e6), stop_at=0.45))


def test_an_outbuf_off_frequency_raises():
    with pytest.raises(WaveformError, match="outbuf"):
        band_points(0, band_run(falling(500e6, 700e6), out_ratio=0.5))


def test_a_run_without_its_restart_raises():
    run = band_run(falling(500e6, 700e6))
    keep = run["time"] < 110e-9
    with pytest.raises(WaveformError, match="header starts"):
        band_points(0, {name: values[keep] for name, values in run.items()})


def test_a_missing_vector_raises():
    run = band_run(falling(500e6, 700e6))
    del run["i(vvco)"]
    with pytest.raises(WaveformError, match="i\\(vvco\\)"):
        band_points(0, run)


def test_overlap_known_answer_and_worst_in_either_order():
    limits = {0: (500e6, 700e6), 1: (650e6, 850e6), 2: (800e6, 900e6)}
    # 0-1 overlap 50 of 200 (25 %), 1-2 overlap 50 of the narrower 100 (50 %)
    assert overlap_pct(limits) == pytest.approx(25)
    swapped = {0: (500e6, 600e6), 1: (550e6, 750e6), 2: (700e6, 900e6)}
    assert overlap_pct(swapped) == pytest.approx(25)
    gap = {0: (500e6, 600e6), 1: (650e6, 750e6)}
    assert overlap_pct(gap) == pytest.approx(-50)


def test_overlap_refuses_missing_bands():
    with pytest.raises(WaveformError):
        overlap_pct({0: (500e6, 700e6), 2: (650e6, 850e6)})
    with pytest.raises(WaveformError):
        overlap_pct({0: (500e6, 700e6)})


def test_span_known_answer():
    assert span_pct(600e6, 800e6) == pytest.approx(200 / 700 * 100)


def test_kvco_sign_slope_and_band_choice():
    points = []
    for band, (low, high) in enumerate(((400e6, 600e6), (600e6, 800e6), (900e6, 1100e6))):
        for share in (0.2, 0.325, 0.45, 0.575, 0.7):
            points.append(Point(band, share * VDD, share, falling(low, high)(share), False, 1e-3))
    band, gain = kvco(points, 700e6)
    assert band == 1
    assert gain == pytest.approx(-200e6 / (0.5 * VDD), rel=1e-6)
    assert band_limits(points)[2] == (900e6, 1100e6)


def write_band(path, run):
    names = ["time", "v(vco_en)", "v(vctrl)", "v(div_clk)", "v(out_clk)", "v(vdd_vco)", "i(vvco)", "v(ph0)",
             "v(ph0b)"]
    keys = ["time", "vco_en", "vctrl", "div_clk", "out_clk", "vdd_vco", "i(vvco)", "ph0", "ph0b"]
    table = np.column_stack([run[k] for k in keys])
    np.savetxt(path, table, header=" ".join(names), comments="", fmt="%.6e")


def post(folder):
    return subprocess.run([sys.executable, "-m", "cadfrac.post.vco"], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def bench_folder(folder, dead_band=None):
    for band in range(8):
        low, high = 450e6 * 1.12 ** band, 620e6 * 1.12 ** band
        first, step = (0.2, 0.125) if band % 2 == 0 else (0.7, -0.125)
        dead = (0,) if band == dead_band else ()
        write_band(folder / f"vco_band{band:03b}", band_run(falling(low, high), first, step, dead))


@pytest.fixture(scope="module")
def good_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("vco")
    bench_folder(folder)
    return folder


def test_post_figures(good_folder):
    result = post(good_folder)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["start_failures"] == 0
    assert found["f_low_mhz"] == pytest.approx(450, rel=5e-3)
    assert found["f_high_mhz"] == pytest.approx(620 * 1.12 ** 7, rel=5e-3)
    # adjacent spans of 170 and 190.4 MHz overlap by 116 MHz at the low end
    assert found["overlap_pct"] == pytest.approx(100 * (620 - 504) / 170, rel=1e-2)
    assert found["kvco_mhz_per_v"] < 0
    assert (good_folder / "tuning.csv").is_file()


def test_post_fails_on_a_dead_start(tmp_path):
    bench_folder(tmp_path, dead_band=7)
    result = post(tmp_path)
    assert result.returncode != 0
    assert figures(result.stdout) == {"start_failures": 1}


def test_post_fails_on_a_missing_band(good_folder, tmp_path):
    for band in range(7):
        name = f"vco_band{band:03b}"
        (tmp_path / name).write_bytes((good_folder / name).read_bytes())
    result = post(tmp_path)
    assert result.returncode != 0
    assert "f_low_mhz" not in result.stdout


def test_post_fails_on_a_garbled_file(good_folder, tmp_path):
    for band in range(8):
        name = f"vco_band{band:03b}"
        (tmp_path / name).write_bytes((good_folder / name).read_bytes())
    (tmp_path / "vco_band011").write_text("time v(vco_en)\n0 zero\n")
    result = post(tmp_path)
    assert result.returncode != 0
    assert "f_low_mhz" not in result.stdout
