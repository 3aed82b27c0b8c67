from pathlib import Path

import numpy as np
import pytest

from cadfrac.edges import WaveformError, crossings, edges, logic_levels, read_wrdata

CASES = Path(__file__).parent / "cases"


def trapezoid(centres_rise, centres_fall, ramp=100e-12, end=12e-9, vdd=1.8):
    """0/vdd square wave whose ramps are centred on the given times."""
    times, values = [0.0], [0.0]
    for time, rising in sorted([(time, True) for time in centres_rise] + [(time, False) for time in centres_fall]):
        times += [time - ramp / 2, time + ramp / 2]
        values += [0.0, vdd] if rising else [vdd, 0.0]
    times.append(end)
    values.append(values[-1])
    return np.array(times), np.array(values)


# crossings

def test_sine_crossings():
    time = np.linspace(0, 45e-9, 4501)
    value = 0.9 + 0.9 * np.sin(2 * np.pi * 100e6 * (time - 1e-9))
    assert crossings(time, value, 0.9, "rise") == pytest.approx([1e-9, 11e-9, 21e-9, 31e-9, 41e-9], abs=1e-13)
    assert crossings(time, value, 0.9, "fall") == pytest.approx([6e-9, 16e-9, 26e-9, 36e-9], abs=1e-13)


def test_square_crossings_off_centre():
    time, value = trapezoid([2e-9, 7e-9], [4.5e-9, 9.5e-9])
    assert crossings(time, value, 0.9, "rise") == pytest.approx([2e-9, 7e-9], abs=1e-15)
    assert crossings(time, value, 0.9, "fall") == pytest.approx([4.5e-9, 9.5e-9], abs=1e-15)

    # a low threshold is met early on a rise and late on a fall
    assert crossings(time, value, 0.45, "rise") == pytest.approx([1.975e-9, 6.975e-9], abs=1e-15)
    assert crossings(time, value, 0.45, "fall") == pytest.approx([4.525e-9, 9.525e-9], abs=1e-15)


def test_signal_starting_high_has_no_first_rise():
    time = np.array([0, 1, 2, 3, 4, 5]) * 1e-9
    value = np.array([1.8, 1.8, 0.0, 0.0, 1.8, 1.8])
    assert crossings(time, value, 0.9, "rise") == pytest.approx([3.5e-9])
    assert crossings(time, value, 0.9, "fall") == pytest.approx([1.5e-9])


def test_hysteresis_rejects_ringing():
    time = np.arange(8) * 1e-9
    rising = np.array([0.0, 0.0, 0.95, 0.85, 0.95, 1.8, 1.8, 1.8])
    assert crossings(time, rising, 0.9, "rise", hysteresis=0.1) == pytest.approx([1e-9 * (1 + 0.9 / 0.95)])
    assert crossings(time, rising, 0.9, "rise", hysteresis=0.01).size == 2

    falling = 1.8 - rising
    assert crossings(time, falling, 0.9, "fall", hysteresis=0.1) == pytest.approx([1e-9 * (1 + 0.9 / 0.95)])
    assert crossings(time, falling, 0.9, "fall", hysteresis=0.01).size == 2


def test_crossings_reject_bad_arguments():
    with pytest.raises(WaveformError):
        crossings([0, 1], [0, 1, 2], 0.5)
    with pytest.raises(WaveformError):
        crossings([0], [0], 0.5)
    with pytest.raises(WaveformError):
        crossings([0, 1], [0, 1], 0.5, "both")


# logic levels

def test_logic_levels():
    time, value = trapezoid([2e-9, 7e-9], [4.5e-9, 9.5e-9])
    at = [1e-9, 1.99e-9, 2.01e-9, 3e-9, 4.49e-9, 4.51e-9, 6e-9, 8e-9, 11e-9]
    assert list(logic_levels(time, value, at, 0.9)) == [0, 0, 1, 1, 1, 0, 0, 1, 0]


# wrdata files

def test_read_ngspice_file():
    waves = read_wrdata(CASES / "wrdata_rc.txt")
    assert sorted(waves) == ["a", "b", "time"]
    assert edges(waves, "v(a)", 0.9) == pytest.approx([1.05e-9, 6.05e-9, 11.05e-9], abs=1e-14)
    assert edges(waves, "a", 0.9, "fall") == pytest.approx([3.15e-9, 8.15e-9], abs=1e-14)

    # 1 kohm and 1 pF behind a 100 ps ramp reach half swing 643.6 ps after the ramp ends
    assert edges(waves, "v(b)", 0.9)[0] == pytest.approx(1.7436e-9, abs=2e-12)


def test_edges_of_unknown_vector_raise():
    waves = read_wrdata(CASES / "wrdata_rc.txt")
    with pytest.raises(WaveformError, match="no vector"):
        edges(waves, "v(c)", 0.9)


def write(path, text):
    path.write_text(text)
    return path


def test_missing_file_raises(tmp_path):
    with pytest.raises(WaveformError, match="no such"):
        read_wrdata(tmp_path / "none.txt")


@pytest.mark.parametrize("header", ["", " v(a) v(b)\n", " 0.0 1.0\n", " index v(a)\n", " time\n"])
def test_wrong_header_raises(tmp_path, header):
    path = write(tmp_path / "wave.txt", header + " 0.0 0.0\n 1e-9 1.8\n")
    with pytest.raises(WaveformError):
        read_wrdata(path)


@pytest.mark.parametrize("word", ["nan", "inf", "-inf"])
def test_non_finite_value_raises(tmp_path, word):
    path = write(tmp_path / "wave.txt", f" time v(a)\n 0.0 0.0\n 1e-9 {word}\n 2e-9 1.8\n")
    with pytest.raises(WaveformError, match="not finite"):
        read_wrdata(path)


@pytest.mark.parametrize(
    "body",
    [
        " 0.0 0.0 0.0\n 1e-9 1.8\n",
        " 0.0 0.0 0.0\n 1e-9 1.8 0.1 0.2\n",
        " 0.0 0.0 0.0\n 1e-9 1.8 x\n",
        " 0.0 0.0 0.0\n",
        " 0.0 0.0 0.0\n 2e-9 1.8 0.0\n 1e-9 1.8 0.0\n",
    ],
)
def test_garbled_body_raises(tmp_path, body):
    path = write(tmp_path / "wave.txt", " time v(a) v(b)\n" + body)
    with pytest.raises(WaveformError):
        read_wrdata(path)
