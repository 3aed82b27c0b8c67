import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cadfrac.measure_cp import (
    FIRST_PULSE,
    PERIOD,
    PULSES,
    MeasureError,
    icp,
    integral,
    largest_magnitude,
    mismatch_pct,
    pulse_charge,
    pump_currents,
    read_points,
    worst,
)

ROOT = Path(__file__).resolve().parents[1]
HEADER = "kind trim level ivctrl ivc1 isupply ibias\n"


def lock_pulses(charge, leak=0.0, step=5e-12, stop=None):
    """Holding-source current for lock-like pulses: 250 ps of up and dn, each leaving charge."""
    stop = PULSES * PERIOD if stop is None else stop
    samples = int(round(stop / step))
    time = np.arange(samples + 1) * step
    current = np.full_like(time, leak)

    def span(start, length):
        first = int(round(start / step))
        return slice(first, first + int(round(length / step)))

    for pulse in range(PULSES):
        start = FIRST_PULSE + pulse * PERIOD
        # equal and opposite spikes at both edges, then a 100 ps tail carrying the net charge
        current[span(start, 50e-12)] += 30e-6
        current[span(start + 250e-12, 50e-12)] -= 30e-6
        current[span(start + 300e-12, 100e-12)] += charge / 100e-12
    return time, current


def points_file(tmp_path, rows):
    path = tmp_path / "points.txt"
    path.write_text(HEADER + "".join(f"{row}\n" for row in rows))
    return path


def test_integral_of_a_ramp():
    time = np.linspace(0, 1, 11)
    assert integral(time, time, 0.25, 0.75) == pytest.approx(0.25)


def test_pulse_charge_known_answer():
    time, current = lock_pulses(0.12e-15)
    assert pulse_charge(time, current) == pytest.approx(0.12e-15, rel=1e-3)


def test_pulse_charge_keeps_its_sign_and_ignores_a_steady_leak():
    time, current = lock_pulses(-0.05e-15, leak=2e-9)
    assert pulse_charge(time, current) == pytest.approx(-0.05e-15, rel=1e-3)


def test_pulse_charge_needs_the_whole_last_cycle():
    time, current = lock_pulses(0.1e-15, stop=(PULSES - 1) * PERIOD + FIRST_PULSE + 1e-9)
    with pytest.raises(MeasureError):
        pulse_charge(time, current)


def test_pump_currents_icp_and_mismatch(tmp_path):
    path = points_file(tmp_path, [
        "up 8.000001 45 5.0e-05 1e-06 -2e-4 -4e-5",
        "dn 8 45 -4.9e-05 0 -2e-4 -4e-5",
        "both 8 44.99999 -0.8e-06 -0.2e-06 -2e-4 -4e-5",
    ])
    points = read_points(path)
    assert pump_currents(points, 8, 45) == pytest.approx((51e-6, 49e-6))
    assert icp(points, 8, 45) == pytest.approx(50e-6)
    assert mismatch_pct(points, 8, 45) == pytest.approx(2.0)


def test_swapped_pump_polarity_fails(tmp_path):
    points = read_points(points_file(tmp_path, ["up 0 20 -2.5e-05 0 0 0", "dn 0 20 2.5e-05 0 0 0"]))
    with pytest.raises(MeasureError):
        icp(points, 0, 20)


def test_missing_point_fails(tmp_path):
    points = read_points(points_file(tmp_path, ["up 0 20 2.5e-05 0 0 0"]))
    with pytest.raises(MeasureError):
        icp(points, 0, 20)


@pytest.mark.parametrize("text", [
    "",
    "up 0 20 2.5e-05 0 0 0\n",
    HEADER + "up 0 20 2.5e-05 0 0\n",
    HEADER + "up 0 20 nonsense 0 0 0\n",
    HEADER + "up 0.5 20 1 0 0 0\n",
    HEADER + "sideways 0 20 1 0 0 0\n",
    HEADER + "up 0 20 nan 0 0 0\n",
    HEADER + "up 0 20 1 0 0 0\nup 0 20 1 0 0 0\n",
])
def test_garbled_points_fail(tmp_path, text):
    path = tmp_path / "points.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_points(path)


def test_missing_points_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_points(tmp_path / "points.txt")


def test_worst_either_order():
    assert worst([0.3, 1.2]) == 1.2
    assert worst([1.2, 0.3]) == 1.2
    assert largest_magnitude([-3.0, 2.0]) == 3.0
    assert largest_magnitude([2.0, -3.0]) == 3.0
    with pytest.raises(MeasureError):
        worst([])


def write_wrdata(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def bench_folder(folder, charges, icp_ua=50.0, mismatch=0.01):
    """A run folder as the cp bench writes it, with known currents and pulse charges."""
    rows = []
    for level in (45, 20, 70):
        for trim in (0, 8, 15):
            scale = (trim + 8) / 16
            current = icp_ua * 1e-6 * scale
            rows += [f"up {trim} {level} {current:.6e} 0 -2e-4 -4e-5", f"dn {trim} {level} {-current:.6e} 0 -2e-4 -4e-5",
                     f"both {trim} {level} {current * mismatch / 100:.6e} 0 -2e-4 -4e-5"]
    rows += ["idle 8 45 0 0 -2e-4 -4e-5", "off 8 20 3e-10 -1e-10 0 0", "off 8 70 -2e-10 1e-10 0 0"]
    points_file(folder, rows)
    for (trim, level), charge in charges.items():
        time, current = lock_pulses(charge)
        write_wrdata(folder / f"pump_{trim}_{level}.txt",
                     {"time": time, "i(vhold)": 0.75 * current, "i(vhold1)": 0.25 * current,
                      "v(vdd_cp)": np.full_like(time, 1.8)})


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "cadfrac.post.cp"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures_of(stdout):
    return {name: float(value) for name, value in (line.split(" = ") for line in stdout.splitlines() if " = " in line)}


def test_post_known_answer(tmp_path):
    charges = {(trim, level): 0.0 for trim in (0, 8, 15) for level in (20, 45, 70)}
    charges[0, 70] = -0.1e-15    # 25 uA at trim 0, so -4 ps
    charges[15, 20] = 0.2e-15    # 71.875 uA at trim 15, so 2.78 ps
    bench_folder(tmp_path, charges)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    out = figures_of(done.stdout)
    assert out["offset_ps"] == pytest.approx(4.0, rel=1e-3)
    assert out["offset_trim0_level70_ps"] == pytest.approx(-4.0, rel=1e-3)
    assert out["offset_trim15_level20_ps"] == pytest.approx(0.2e-15 / 71.875e-6 * 1e12, rel=1e-3)
    assert out["icp_ua"] == pytest.approx(50.0, rel=1e-4)
    assert out["icp_trim0_ua"] == pytest.approx(25.0, rel=1e-4)
    assert out["trim_step_ua"] == pytest.approx(3.125, rel=1e-4)
    assert out["icp_mismatch_pct"] == pytest.approx(0.01, rel=1e-3)
    assert out["leakage_na"] == pytest.approx(0.4, rel=1e-3)
    assert out["power_mw"] == pytest.approx(0.36, rel=1e-3)
    assert out["bias_power_mw"] == pytest.approx(0.072, rel=1e-3)


def test_post_fails_on_an_empty_folder(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert " = " not in done.stdout


def test_post_fails_on_a_garbled_file(tmp_path):
    charges = {(trim, level): 0.0 for trim in (0, 8, 15) for level in (20, 45, 70)}
    bench_folder(tmp_path, charges)
    (tmp_path / "pump_0_20.txt").write_text("time i(vhold) i(vhold1) v(vdd_cp)\n0 0 0 1.8\n1e-9 nonsense 0 1.8\n")
    done = run_post(tmp_path)
    assert done.returncode != 0


def test_post_fails_without_the_supply(tmp_path):
    charges = {(trim, level): 0.0 for trim in (0, 8, 15) for level in (20, 45, 70)}
    bench_folder(tmp_path, charges)
    time, current = lock_pulses(0.0)
    write_wrdata(tmp_path / "pump_8_45.txt", {"time": time, "i(vhold)": current, "i(vhold1)": np.zeros_like(time)})
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "power_mw" not in done.stdout


def test_post_fails_without_a_pulse_run(tmp_path):
    charges = {(trim, level): 0.0 for trim in (0, 8, 15) for level in (20, 45, 70)}
    bench_folder(tmp_path, charges)
    (tmp_path / "pump_8_45.txt").unlink()
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "offset_ps" not in done.stdout
