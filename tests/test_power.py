import numpy as np
import pytest

from cadfrac import loop_decks, power
from cadfrac.edges import read_wrdata

VDD = 1.8
PERIOD = 20e-9
RAMP = 50e-12

CORE = """* a core
.subckt core in out vdd vss
xamp in mid
+ vdd vss amp
xinv mid vss vss vdd vdd out sky130_fd_sc_hd__inv_1
xcap mid vss load
.ends core
"""

# mA of each share in the synthetic run; buffers split between the core and the logic
CURRENTS_MA = {"vco": 4.0, "divbuf": 0.7, "outbuf": 0.8, "mmd": 1.1, "pfd": 0.15, "cp": 0.2, "filter": 0.001,
               "dtc": 0.3, "refbuf": 0.16, "bias": 0.1}
BUFFERS_MA = (0.05, 0.2)


# metered netlists

def test_metered_moves_each_instance_onto_its_own_ammeter():
    text, groups = power.metered(CORE, "core", "core_metered")
    assert groups == ["amp", "buffers"]
    assert "xamp in mid vdd_amp vss amp" in text
    assert "xinv mid vss vss vdd_buffers vdd_buffers out sky130_fd_sc_hd__inv_1" in text
    assert "xcap mid vss load" in text
    assert "vmeter_amp vdd vdd_amp 0" in text and "vmeter_buffers vdd vdd_buffers 0" in text
    assert ".subckt core_metered in out vdd vss" in text and ".ends core_metered" in text


def test_metered_refuses_a_device_on_vdd_that_is_not_an_instance():
    with pytest.raises(power.PowerError, match="rpull"):
        power.metered(CORE.replace(".ends", "rpull mid vdd 10k\n.ends"), "core", "core_metered")


def test_metered_refuses_a_missing_subcircuit():
    with pytest.raises(power.PowerError, match="no subcircuit"):
        power.metered(CORE, "nocore", "x")


def test_the_cores_copy_meters_every_block_and_the_logics_its_buffers(tmp_path):
    core_file, logic_file = power.write_metered(tmp_path)
    core, logic = core_file.read_text(), logic_file.read_text()
    for share in power.SHARES:
        assert f"vmeter_{share} vdd vdd_{share} 0" in core
    instances = [line for line in core.splitlines() + logic.splitlines() if line.lower().startswith("x")]
    assert instances and not any(" vdd " in f" {line} " for line in instances)
    assert "vmeter_buffers vdd vdd_buffers 0" in logic


def test_the_loop_benchs_deck_keeps_the_shared_supply(tmp_path):
    plan = loop_decks.Schedule(close_late=6, ref_delay=2e-9, check=4e-9, kick=0.0, kick_tau=1.0, align_edges=3,
                               step_cycles=14, step=0.5e-9, stop_cycles=30)
    text = loop_decks.transistor_deck(tmp_path, "header.spice", "cells.spice", VDD, 618.5e6, 0.64, 0.64, plan,
                                      "transistor.txt")
    assert "vfabric" not in text and "xfabric clk_out 0 0 vdd vdd fabric_clk" in text
    assert f'.include "{loop_decks.CORE}"' in text and f'.include "{loop_decks.LOGIC}"' in text


def test_the_power_deck_writes_every_current(tmp_path):
    core_file, logic_file = power.write_metered(tmp_path)
    plan = loop_decks.Schedule(close_late=2, ref_delay=2e-9, check=4e-9, kick=0.0, kick_tau=1.0, align_edges=1,
                               step_cycles=11, step=0.0, stop_cycles=12)
    written = [power.SUPPLY, power.FABRIC] + [name for names in power.share_columns().values() for name in names]
    text = loop_decks.transistor_deck(tmp_path, "header.spice", "cells.spice", VDD, 800e6, 0.5, 0.5, plan,
                                      "power.txt", core_file=core_file, core_name=power.CORE_NAME,
                                      logic_file=logic_file, fabric_vdd=power.FABRIC_VDD, written=written)
    assert f"vfabric {power.FABRIC_VDD} 0 {VDD}" in text
    assert f"{power.CORE_NAME}\n" in text or f" {power.CORE_NAME}" in text
    wrdata = [line for line in text.splitlines() if line.startswith("wrdata power.txt")]
    assert len(wrdata) == 1 and all(name in wrdata[0].split() for name in written)


# mean current

def pulses(high, duty, cycles=10, period=PERIOD, low=0.0):
    """A current of high for duty of each period and low otherwise, with 10 ps edges, sampled unevenly."""
    times, values = [0.0], [low]
    for cycle in range(cycles):
        start = cycle * period + 1e-9
        for at, level in ((start, low), (start + 10e-12, high), (start + duty * period, high),
                          (start + duty * period + 10e-12, low)):
            times.append(at)
            values.append(level)
    times.append(cycles * period)
    values.append(low)
    # extra points that lie on the lines change nothing
    grid = np.unique(np.concatenate([times, np.linspace(0, cycles * period, 777)]))
    return grid, np.interp(grid, times, values)


def test_mean_current_of_a_pulse_train():
    time, current = pulses(10e-3, 0.25)
    mean = power.mean_current(time, current, 0.0, 10 * PERIOD)
    assert mean == pytest.approx(2.5e-3, rel=1e-6)


def test_mean_current_interpolates_the_window_ends():
    time, current = np.array([0.0, 1e-9]), np.array([0.0, 2e-3])
    assert power.mean_current(time, current, 0.25e-9, 0.75e-9) == pytest.approx(1e-3, rel=1e-9)
    assert power.mean_current(time, current, 0.5e-9, 1e-9) == pytest.approx(1.5e-3, rel=1e-9)


@pytest.mark.parametrize("start, stop", [(5e-9, 1e-9), (-1e-9, 5e-9), (1e-9, 300e-9)])
def test_mean_current_refuses_a_window_outside_the_run(start, stop):
    time, current = pulses(1e-3, 0.5)
    with pytest.raises(power.PowerError, match="window"):
        power.mean_current(time, current, start, stop)


def test_mean_current_refuses_a_garbled_trace():
    with pytest.raises(power.PowerError):
        power.mean_current([0.0, 1e-9, 2e-9], [1e-3, np.nan, 1e-3], 0.0, 2e-9)
    with pytest.raises(power.PowerError):
        power.mean_current([0.0, 2e-9, 1e-9], [1e-3, 1e-3, 1e-3], 0.0, 1e-9)
    with pytest.raises(power.PowerError):
        power.mean_current([0.0, 1e-9], [1e-3], 0.0, 1e-9)


# shares

def synthetic_run(supply_scale=1.0, reversed_share=None, fabric_ma=3.0):
    """Waveforms of a run with the shares of CURRENTS_MA, each a pulse train of a different duty, so each
    mean differs from its peak."""
    columns = power.share_columns()
    time, shape = pulses(1.0, 0.4)
    shape = shape / power.mean_current(time, shape, 0.0, time[-1])
    waves, total = {"time": time}, np.zeros_like(time)
    for share, names in columns.items():
        amounts = BUFFERS_MA if share == "buffers" else (CURRENTS_MA[share],)
        for name, amount in zip(names, amounts):
            sign = -1 if share == reversed_share else 1
            waves[name] = sign * amount * 1e-3 * shape
            total += amount * 1e-3 * shape
    waves[power.SUPPLY] = -supply_scale * total
    waves[power.FABRIC] = -fabric_ma * 1e-3 * np.ones_like(time)
    return waves


def test_shares_give_each_blocks_mean_power():
    waves = synthetic_run()
    total, found, fabric = power.shares(waves, VDD, 0.0, waves["time"][-1])
    for share, amount in CURRENTS_MA.items():
        assert found[share] == pytest.approx(VDD * amount, rel=1e-6)
    assert found["buffers"] == pytest.approx(VDD * sum(BUFFERS_MA), rel=1e-6)
    assert total == pytest.approx(VDD * (sum(CURRENTS_MA.values()) + sum(BUFFERS_MA)), rel=1e-6)
    assert fabric == pytest.approx(VDD * 3.0, rel=1e-6)


def test_shares_add_up_to_the_supply_within_the_tolerance():
    waves = synthetic_run(supply_scale=1 + 0.5 * power.SHARE_TOLERANCE)
    total, found, _ = power.shares(waves, VDD, 0.0, waves["time"][-1])
    assert sum(found.values()) == pytest.approx(total, rel=power.SHARE_TOLERANCE)
    for scale in (1 + 2 * power.SHARE_TOLERANCE, 1 - 2 * power.SHARE_TOLERANCE):
        with pytest.raises(power.PowerError, match="add up"):
            power.shares(synthetic_run(supply_scale=scale), VDD, 0.0, waves["time"][-1])


def test_a_block_left_off_its_ammeter_fails():
    waves = synthetic_run()
    waves["i(v.xcore.vmeter_mmd)"] = np.zeros_like(waves["time"])
    with pytest.raises(power.PowerError, match="add up"):
        power.shares(waves, VDD, 0.0, waves["time"][-1])


def test_a_reversed_ammeter_fails():
    waves = synthetic_run(reversed_share="cp")
    with pytest.raises(power.PowerError, match="cp draw negative"):
        power.shares(waves, VDD, 0.0, waves["time"][-1])


def test_a_missing_column_fails():
    for name in (power.SUPPLY, "i(v.xlogic.vmeter_buffers)", "i(v.xcore.vmeter_vco)"):
        waves = synthetic_run()
        del waves[name]
        with pytest.raises(power.PowerError, match="no column"):
            power.shares(waves, VDD, 0.0, waves["time"][-1])


def test_shares_read_from_a_wrdata_file(tmp_path):
    waves = synthetic_run()
    names = [name for name in waves if name != "time"]
    path = tmp_path / "power.txt"
    np.savetxt(path, np.column_stack([waves["time"]] + [waves[name] for name in names]),
               header=" ".join(["time"] + names), comments="")
    total, _, _ = power.shares(read_wrdata(path), VDD, 0.0, waves["time"][-1])
    assert total == pytest.approx(VDD * (sum(CURRENTS_MA.values()) + sum(BUFFERS_MA)), rel=1e-6)


def test_window_is_the_last_ten_periods():
    assert power.window(1e-6) == pytest.approx((0.8e-6, 0.9e-6, 1e-6))


# lock over the window

def square(rises, width):
    """A 0/vdd trace rising at rises and falling width later."""
    times, values = [0.0], [0.0]
    for at in rises:
        times += [at - RAMP / 2, at + RAMP / 2, at + width - RAMP / 2, at + width + RAMP / 2]
        values += [0.0, VDD, VDD, 0.0]
    return np.array(times), np.array(values)


def lock_waves(errors_ps, f_vco=800e6, cycles=12):
    ref = 15e-9 + PERIOD * np.arange(cycles)
    fb = ref + np.asarray(errors_ps) * 1e-12
    clock = np.arange(ref[0], ref[-1] + PERIOD / 2, 1 / f_vco)
    traces = {"xcore.ref_dtc": square(ref, PERIOD / 2), "xcore.fb": square(fb, PERIOD / 4),
              "xcore.mmd_clk": square(clock, 0.5 / f_vco)}
    end = ref[-1] + 5e-9
    grid = np.unique(np.concatenate([trace[0] for trace in traces.values()] + [[end]]))
    return {"time": grid, **{name: np.interp(grid, *trace) for name, trace in traces.items()}}, end


def test_lock_figures_of_a_locked_run():
    errors = [10, -20, 30, 0, 5, -5, 12, 8, 2, -14, 6, 1]
    waves, end = lock_waves(errors)
    start = end - 10 * PERIOD
    found = power.lock_figures(waves, VDD, start, end, 800e6)
    kept = [error for index, error in enumerate(errors) if 15e-9 + index * PERIOD >= start]
    assert found["window_phase_error_pp_ps"] == pytest.approx(max(kept) - min(kept), abs=0.5)
    assert found["window_phase_error_mean_ps"] == pytest.approx(np.mean(kept), abs=0.5)
    assert found["window_vco_mhz"] == pytest.approx(800, rel=1e-4)


def test_lock_figures_refuse_a_slipped_cycle():
    errors = [0.0] * 12
    errors[-3] = 0.6 * PERIOD * 1e12
    waves, end = lock_waves(errors)
    with pytest.raises(power.PowerError, match="slips"):
        power.lock_figures(waves, VDD, end - 10 * PERIOD, end, 800e6)


@pytest.mark.parametrize("sign", [1, -1])
def test_lock_figures_give_the_worst_edge_of_either_sign(sign):
    errors = [sign * 20.0, sign * -90.0, sign * 300.0, sign * -40.0] * 3
    waves, end = lock_waves(errors)
    found = power.lock_figures(waves, VDD, end - 10 * PERIOD, end, 800e6)
    assert found["window_phase_error_worst_ps"] == pytest.approx(sign * 300, abs=0.5)
    assert found["window_phase_error_pp_ps"] == pytest.approx(390, abs=0.5)


@pytest.mark.parametrize("f_vco", [798e6, 802e6])
def test_lock_figures_refuse_a_ring_off_its_channel(f_vco):
    waves, end = lock_waves([0.0] * 12, f_vco=f_vco)
    with pytest.raises(power.PowerError, match=f"{f_vco / 1e6:.0f}"):
        power.lock_figures(waves, VDD, end - 10 * PERIOD, end, 800e6)
    shifted = 800e6 + 0.25 * (f_vco - 800e6)
    waves, end = lock_waves([0.0] * 12, f_vco=shifted)
    found = power.lock_figures(waves, VDD, end - 10 * PERIOD, end, 800e6)
    assert found["window_vco_mhz"] == pytest.approx(shifted / 1e6, rel=1e-5)
