import numpy as np
import pytest

from cadfrac import loop_fit
from cadfrac.model.params import SPANS

VDD = 1.8


def square(time, rises, width):
    """0/VDD clock with 20 ps ramps centred on each rise, high for width."""
    level = np.zeros_like(time)
    for rise in rises:
        level += np.clip((time - rise) / 20e-12 + 0.5, 0, 1) - np.clip((time - rise - width) / 20e-12 + 0.5, 0, 1)
    return VDD * level


def write(path, time, columns):
    names = list(columns)
    table = np.column_stack([time] + [columns[name] for name in names])
    np.savetxt(path, table, header=" ".join(["time"] + [f"v({name})" for name in names]), comments="")
    return path


# band scan

def test_slot_frequencies_of_two_known_clocks():
    time = np.arange(0, 40e-9, 2e-12)
    rises = np.concatenate([np.arange(2e-9, 20e-9, 1 / 600e6), np.arange(20e-9 + 0.3e-9, 40e-9, 1 / 750e6)])
    clock = square(time, rises, 0.5e-9)
    found = loop_fit.slot_frequencies(time, clock, VDD, 2e-9, 18e-9, 2, 3e-9)
    assert found == pytest.approx([600e6, 750e6], rel=1e-4)


def test_slot_with_too_few_edges_raises():
    time = np.arange(0, 20e-9, 2e-12)
    with pytest.raises(loop_fit.FitError, match="fewer than two"):
        loop_fit.slot_frequencies(time, square(time, [5e-9], 0.3e-9), VDD, 2e-9, 18e-9, 1, 1e-9)


def test_slot_with_a_changing_period_raises():
    time = np.arange(0, 30e-9, 2e-12)
    rises = np.concatenate([np.arange(2e-9, 12e-9, 1 / 500e6), np.arange(12e-9, 30e-9, 1 / 800e6)])
    with pytest.raises(loop_fit.FitError, match="not steady"):
        loop_fit.slot_frequencies(time, square(time, rises, 0.4e-9), VDD, 0.0, 30e-9, 1, 1e-9)


def test_band_scan_file_gives_each_band(tmp_path):
    start, slot = loop_fit.BAND_START_S, loop_fit.BAND_SLOT_S
    hertz = np.linspace(450e6, 1000e6, loop_fit.BANDS)
    rises = np.concatenate([np.arange(start + band * slot + 0.2e-9, start + (band + 1) * slot, 1 / hertz[band])
                            for band in range(loop_fit.BANDS)])
    time = np.arange(0, start + loop_fit.BANDS * slot, 2e-12)
    path = write(tmp_path / "band_scan.txt", time, {"div_clk": square(time, rises, 0.4e-9)})
    assert loop_fit.band_frequencies(path, VDD) == pytest.approx(hertz, rel=1e-3)


def test_band_scan_without_its_column_or_file_raises(tmp_path):
    time = np.arange(0, 10e-9, 1e-11)
    path = write(tmp_path / "band_scan.txt", time, {"mmd_clk": np.zeros_like(time)})
    with pytest.raises(loop_fit.FitError, match="div_clk"):
        loop_fit.band_frequencies(path, VDD)
    with pytest.raises(loop_fit.FitError):
        loop_fit.band_frequencies(tmp_path / "none.txt", VDD)


# lock-point deck

def test_divider_delay_from_the_last_clock_edge():
    time = np.arange(0, 200e-9, 2e-12)
    clock = 1e-9 + np.arange(120) / 600e6
    fb = clock[12::12][:8] + 230e-12
    found = loop_fit.divider_delay(time, square(time, clock, 0.6e-9), square(time, fb, 5e-9), VDD)
    assert found == pytest.approx(230e-12, abs=1e-12)


def start_run(path, latency, period, kick, edges=12, delay=210e-12, ratio=12):
    """A lock-point run: fb edges period apart from latency after div_en, the first kick early."""
    release = loop_fit.START_RELEASE_S
    fb = release + latency + period * np.arange(edges)
    fb[:loop_fit.START_FIT_FROM] -= kick * np.linspace(1, 0.25, loop_fit.START_FIT_FROM)
    fb[0] = release + latency
    fb[1:] += kick
    clock = np.concatenate([fb[index] - delay - (period / ratio) * np.arange(ratio)[::-1] for index in range(edges)])
    time = np.arange(0, fb[-1] + 5e-9, 2e-12)
    columns = {"mmd_clk": square(time, np.sort(clock), 0.3 * period / ratio), "fb": square(time, fb, period / 4),
               "div_en": square(time, [release], 1.0)}
    return write(path, time, columns)


def test_start_figures_of_a_known_run(tmp_path):
    period = 12 / 618.5e6
    path = start_run(tmp_path / "start.txt", 22.4e-9, period, 180e-12)
    found = loop_fit.start_figures(path, VDD, 12)
    assert found["latency"] == pytest.approx(22.4e-9, abs=2e-12)
    assert found["frequency"] == pytest.approx(618.5e6, rel=1e-5)
    assert found["kick_phase"] == pytest.approx(180e-12, abs=2e-12)
    assert found["divider_delay"] == pytest.approx(210e-12, abs=2e-12)


def test_kick_decay_of_a_known_exponential_and_of_no_kick():
    after = np.array([25.7e-9, 46.8e-9, 67.9e-9, 89.0e-9])
    amplitude, tau = loop_fit.kick_decay(after, 300e-12 * np.exp(-after / 30e-9))
    assert amplitude == pytest.approx(300e-12, rel=1e-6) and tau == pytest.approx(30e-9, rel=1e-6)
    amplitude, tau = loop_fit.kick_decay(after, -300e-12 * np.exp(-after / 30e-9))
    assert amplitude == pytest.approx(-300e-12, rel=1e-6)
    assert loop_fit.kick_decay(after, np.array([1e-12, 0.5e-12, 0.2e-12, 0.1e-12]))[0] == 0.0
    assert loop_fit.kick_decay(after, np.array([50e-12, 60e-12, 70e-12, 80e-12]))[0] == 0.0


def test_start_figures_of_a_kick_the_other_way(tmp_path):
    path = start_run(tmp_path / "start.txt", 21.0e-9, 12 / 600e6, -90e-12)
    found = loop_fit.start_figures(path, VDD, 12)
    assert found["kick_phase"] == pytest.approx(-90e-12, abs=2e-12)
    assert found["frequency"] == pytest.approx(600e6, rel=1e-5)


def test_start_run_with_too_few_edges_or_a_missing_column_raises(tmp_path):
    path = start_run(tmp_path / "start.txt", 22.4e-9, 12 / 618.5e6, 0.0, edges=loop_fit.START_FIT_FROM + 2)
    with pytest.raises(loop_fit.FitError, match="fb edges"):
        loop_fit.start_figures(path, VDD, 12)
    time = np.arange(0, 10e-9, 1e-11)
    path = write(tmp_path / "short.txt", time, {"mmd_clk": np.zeros_like(time), "fb": np.zeros_like(time)})
    with pytest.raises(loop_fit.FitError, match="div_en"):
        loop_fit.start_figures(path, VDD, 12)
    with pytest.raises(loop_fit.FitError):
        loop_fit.start_figures(tmp_path / "none.txt", VDD, 12)


# the corner's parameters

class Corner:
    vdd, temperature, corner = 1.8, 27.0, "tt"


def test_corner_params_keep_the_measured_band_and_flat_others():
    taps = list(np.linspace(0.36, 1.26, 32))
    bands = np.linspace(450e6, 1000e6, loop_fit.BANDS)
    curve = (list(np.linspace(0.36, 1.26, 11)), list(np.linspace(760e6, 540e6, 11)))
    table = {span: (2.6e-9 - span * 0.05e-9, 8.3e-12 - span * 0.3e-12) for span in range(SPANS)}
    params = loop_fit.corner_params(Corner(), bands, 2, curve, table, (11.5e3, 60e-12, 2.4e-12), taps)
    assert params.frequency(0.81, 2) == pytest.approx(650e6, rel=1e-3)
    assert params.frequency(taps[15], 5) == pytest.approx(bands[5])
    assert params.frequency(taps[3], 5) == pytest.approx(bands[5])
    assert params.lsb(7) == pytest.approx(table[7][1])
    assert (params.r1, params.c1, params.c2) == (11.5e3, 60e-12, 2.4e-12)
