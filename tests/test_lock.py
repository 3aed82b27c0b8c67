import struct

import numpy as np
import pytest

from cadfrac import lock

VDD = 1.8
PERIOD = 20e-9
RAMP = 50e-12
LAG = 40e-12
NINT, FRAC = 12, 24248
NAMES = ("ref_dtc", "fb", "mmd_clk", "clk_logic", "p0", "p1", "p2", "p3", "ext", "vctrl")


# synthetic loop runs

def accumulate(nint, frac, residue, count):
    ratios = []
    for _ in range(count):
        total = residue + frac
        ratios.append(nint + (total >> 16))
        residue = total & 0xFFFF
    return ratios


def loop_edges(ratios, errors_ps, start=5e-9):
    """ref, fb and mmd_clk rising edges of a divider that follows ratios, fb offset by errors_ps from ref."""
    ref = start + PERIOD * np.arange(len(ratios) + 1)
    fb = ref + np.asarray(errors_ps, float) * 1e-12
    clock = [fb[0] - LAG]
    for index, ratio in enumerate(ratios):
        step = (fb[index + 1] - fb[index]) / ratio
        clock.extend(fb[index] - LAG + step * np.arange(1, ratio + 1))
    return ref, fb, np.array(clock)


def trace(rises, falls, initial=0):
    """Breakpoints of a 0/vdd signal with centred linear ramps."""
    changes = sorted([(time, 1) for time in rises] + [(time, 0) for time in falls])
    times, values, level = [0.0], [initial * VDD], initial
    for time, new in changes:
        if new != level:
            times += [time - RAMP / 2, time + RAMP / 2]
            values += [level * VDD, new * VDD]
            level = new
    return np.array(times), np.array(values)


def word_bits(ratio):
    if ratio < 16:
        ext, pins = 1, ratio - 8
    else:
        ext, pins = 0, ratio - 16
    return [(pins >> bit) & 1 for bit in range(4)] + [ext]


def write_loop(path, ratios, errors_ps, clock_ratios=None, drop=None):
    """A loop.txt with words from ratios and an mmd_clk that divides by clock_ratios (default the same)."""
    ref, fb, clock = loop_edges(ratios if clock_ratios is None else clock_ratios, errors_ps)
    end = ref[-1] + 0.6 * PERIOD
    shown = fb if drop is None else np.delete(fb, drop)
    signals = {
        "ref_dtc": trace(ref, ref + PERIOD / 2),
        "fb": trace(shown, shown + PERIOD / 4),
        "mmd_clk": trace(clock, np.append((clock[:-1] + clock[1:]) / 2, clock[-1] + 0.5e-9)),
        "clk_logic": trace(ref - PERIOD / 2, ref, initial=1),
    }
    changes = ref[: len(ratios)] - PERIOD / 2
    bits = np.array([word_bits(ratio) for ratio in ratios])
    for column, name in enumerate(("p0", "p1", "p2", "p3", "ext")):
        level = bits[:, column]
        rises = [time for time, now, before in zip(changes[1:], level[1:], level[:-1]) if now and not before]
        falls = [time for time, now, before in zip(changes[1:], level[1:], level[:-1]) if before and not now]
        signals[name] = trace(rises, falls, initial=level[0])
    signals["vctrl"] = (np.array([0.0, end]), np.array([0.95, 0.9]))

    grid = np.unique(np.concatenate([points[0] for points in signals.values()] + [[end]]))
    grid = grid[grid <= end]
    table = np.column_stack([grid] + [np.interp(grid, *signals[name]) for name in NAMES])
    header = "".join(f" {name:<16}" for name in ["time"] + [f"v({name})" for name in NAMES])
    rows = "\n".join("".join(f" {value:.8e} " for value in row) for row in table)
    path.write_text(header + "\n" + rows + "\n")
    return path


def steady(count=45, residue=1234):
    return accumulate(NINT, FRAC, residue, count)


# pure functions

def test_word_ratio_covers_both_ranges():
    for ratio in range(12, 32):
        assert lock.word_ratio(*word_bits(ratio)) == ratio
    assert lock.word_ratio(1, 0, 0, 1, 1) == 9
    assert lock.word_ratio(1, 0, 0, 1, 0) == 25


def test_divisions_count_clock_edges():
    ratios = [12, 13, 12, 16, 15]
    _, fb, clock = loop_edges(ratios, np.zeros(6))
    assert list(lock.divisions(fb, clock)) == ratios


def test_accumulator_finds_its_residue():
    ratios = accumulate(NINT, FRAC, 40000, 40)
    mismatches = lock.accumulator_mismatches(ratios, NINT, FRAC)
    assert mismatches[40000] == 0
    assert mismatches.min() == 0
    assert lock.accumulator_mismatches(ratios, NINT + 1, FRAC).min() == ratios.count(12)


def test_accumulator_rejects_two_carries_in_a_row():
    ratios = accumulate(NINT, FRAC, 40000, 40)
    carry = next(index for index in range(1, 39) if ratios[index] == 13 and ratios[index + 1] == 12)
    ratios[carry + 1] = 13
    assert lock.accumulator_mismatches(ratios, NINT, FRAC).min() > 0


def judge_trains(ratios, errors_ps, clock_ratios=None, settled_after=0.0):
    ref, fb, clock = loop_edges(ratios if clock_ratios is None else clock_ratios, errors_ps)
    words = np.append(ratios, ratios[-1])
    return lock.judge(ref, fb, clock, words, NINT, FRAC, ref[-1] + PERIOD, settled_after)


def test_known_pattern_gives_its_pp_and_mean():
    errors = np.tile([12.5, -20.0, 3.0, 30.0], 12)[:46]
    errors[:5] = [900, 600, 300, 200, 160]
    figures = judge_trains(steady(), errors)
    window = errors[-41:]
    assert figures["locked"] == 1
    assert figures["phase_error_pp_ps"] == pytest.approx(50.0, abs=1e-6)
    assert figures["phase_error_mean_ps"] == pytest.approx(window.mean(), abs=1e-6)
    assert figures["division_errors"] == 0
    assert figures["sequence_errors"] == 0


@pytest.mark.parametrize("error, locked", [(149, 1), (151, 0), (-149, 1), (-151, 0)])
def test_phase_error_limit(error, locked):
    # the window's middle edge, which neither half's mean takes
    errors = np.zeros(46)
    errors[25] = error
    assert judge_trains(steady(), errors)["locked"] == locked


@pytest.mark.parametrize(
    "pair, worst", [((149, -151), -151), ((-151, 149), -151), ((151, -149), 151), ((-149, 151), 151)]
)
def test_worst_in_both_orders(pair, worst):
    errors = np.zeros(46)
    errors[20:22] = pair
    figures = judge_trains(steady(), errors)
    assert figures["phase_error_worst_ps"] == pytest.approx(worst)
    assert figures["phase_error_pp_ps"] == pytest.approx(300)
    assert figures["locked"] == 0


def test_half_difference_of_a_ramp():
    assert lock.half_difference(np.arange(11.0)) == pytest.approx(6.0)
    assert lock.half_difference(-np.arange(10.0)) == pytest.approx(-5.0)
    for bad in ([], [3.0], [1.0, np.nan, 2.0]):
        with pytest.raises(lock.LockError):
            lock.half_difference(bad)


@pytest.mark.parametrize("slope, locked", [(0.2, 1), (-0.2, 1), (0.3, 0), (-0.3, 0)])
def test_window_still_settling_is_not_locked(slope, locked):
    # 21 edges between the halves' centres, so 0.3 ps an edge is 6.3 ps and 0.2 ps an edge 4.2 ps
    errors = 10.0 + slope * np.arange(46)
    figures = judge_trains(steady(), errors)
    assert figures["half_difference_ps"] == pytest.approx(21 * slope)
    assert figures["locked"] == locked


def test_ref_edge_at_the_end_of_the_run_is_left_out():
    ratios = steady()
    ref, fb, clock = loop_edges(ratios, np.full(46, 100.0))
    words = np.append(ratios, ratios[-1])
    figures = lock.judge(ref, fb[:-1], clock, words[:-1], NINT, FRAC, ref[-1] + 50e-12, 0.0)
    assert figures["locked"] == 1


def test_missing_ref_edge_in_the_window_raises():
    ratios = steady()
    ref, fb, clock = loop_edges(ratios, np.zeros(46))
    words = np.append(ratios, ratios[-1])
    with pytest.raises(lock.LockError, match="ref_dtc edges"):
        lock.judge(np.delete(ref, 30), fb, clock, words, NINT, FRAC, ref[-1] + PERIOD, 0.0)


def test_too_few_cycles_raise():
    with pytest.raises(lock.LockError, match="39 reference cycles"):
        judge_trains(steady(39), np.zeros(40))
    assert judge_trains(steady(40), np.zeros(41))["cycles"] == 40


# windows that are not at the end of a settled run

def test_both_trains_stopping_before_the_end_raise():
    ratios = steady(95)
    ref, fb, clock = loop_edges(ratios, np.zeros(96))
    words = np.append(ratios, ratios[-1])
    end = ref[-1] + 50 * PERIOD
    with pytest.raises(lock.LockError, match="ref_dtc edge is 1000.0 ns before the end"):
        lock.judge(ref, fb, clock, words, NINT, FRAC, end, 0.0)


def test_fb_stopping_before_the_end_raises():
    ratios = steady(95)
    ref, fb, clock = loop_edges(ratios, np.zeros(96))
    words = np.append(ratios, ratios[-1])
    with pytest.raises(lock.LockError, match="fb"):
        lock.judge(ref, fb[:-3], clock, words[:-3], NINT, FRAC, ref[-1] + PERIOD, 0.0)


def test_window_ending_within_one_and_a_half_periods_is_judged():
    ratios = steady()
    ref, fb, clock = loop_edges(ratios, np.zeros(46))
    words = np.append(ratios, ratios[-1])
    assert lock.judge(ref, fb, clock, words, NINT, FRAC, ref[-1] + 1.4 * PERIOD, 0.0)["locked"] == 1
    with pytest.raises(lock.LockError, match="before the end"):
        lock.judge(ref, fb, clock, words, NINT, FRAC, ref[-1] + 1.6 * PERIOD, 0.0)


def test_window_inside_the_settling_margin_raises():
    ref, _, _ = loop_edges(steady(), np.zeros(46))
    start = ref[-41]
    assert judge_trains(steady(), np.zeros(46), settled_after=start)["locked"] == 1
    with pytest.raises(lock.LockError, match="before the step has settled"):
        judge_trains(steady(), np.zeros(46), settled_after=start + 1e-12)


# whole files

def test_locked_file(tmp_path):
    errors = np.tile([-7.25, 15.5, 0.0, 21.0, -3.0], 10)[:46]
    errors[:3] = [1000, 500, 200]
    figures = lock.measure(write_loop(tmp_path / "loop.txt", steady(), errors), VDD, NINT, FRAC, 0.0)
    assert figures["locked"] == 1
    assert figures["phase_error_pp_ps"] == pytest.approx(28.25, abs=0.05)
    assert figures["phase_error_mean_ps"] == pytest.approx(errors[-41:].mean(), abs=0.05)
    assert figures["division_errors"] == 0


def test_file_with_late_and_early_fb(tmp_path):
    late = lock.measure(write_loop(tmp_path / "late.txt", steady(), np.full(46, 40.0)), VDD, NINT, FRAC, 0.0)
    early = lock.measure(write_loop(tmp_path / "early.txt", steady(), np.full(46, -40.0)), VDD, NINT, FRAC, 0.0)
    assert late["phase_error_mean_ps"] == pytest.approx(40, abs=0.05)
    assert early["phase_error_mean_ps"] == pytest.approx(-40, abs=0.05)


def test_division_one_count_off(tmp_path):
    ratios = steady()
    clock_ratios = list(ratios)
    clock_ratios[30] += 1
    figures = lock.measure(write_loop(tmp_path / "loop.txt", ratios, np.zeros(46), clock_ratios), VDD, NINT, FRAC, 0.0)
    assert figures["division_errors"] == 1
    assert figures["locked"] == 0


def test_division_off_before_the_window_is_not_judged(tmp_path):
    ratios = steady()
    clock_ratios = list(ratios)
    clock_ratios[3] += 1
    figures = lock.measure(write_loop(tmp_path / "loop.txt", ratios, np.zeros(46), clock_ratios), VDD, NINT, FRAC, 0.0)
    assert figures["locked"] == 1


def test_words_no_accumulator_makes(tmp_path):
    ratios = steady()
    carry = next(index for index in range(20, 40) if ratios[index] == 13 and ratios[index + 1] == 12)
    ratios[carry + 1] = 13
    figures = lock.measure(write_loop(tmp_path / "loop.txt", ratios, np.zeros(46)), VDD, NINT, FRAC, 0.0)
    assert figures["division_errors"] == 0
    assert figures["sequence_errors"] > 0
    assert figures["locked"] == 0


def test_wrong_fraction_is_not_locked(tmp_path):
    path = write_loop(tmp_path / "loop.txt", steady(), np.zeros(46))
    assert lock.measure(path, VDD, NINT, FRAC, 0.0)["locked"] == 1
    assert lock.measure(path, VDD, NINT, 32768, 0.0)["locked"] == 0


def test_missing_fb_edge_in_the_window_raises(tmp_path):
    path = write_loop(tmp_path / "loop.txt", steady(), np.zeros(46), drop=30)
    with pytest.raises(lock.LockError, match="no fb edge"):
        lock.measure(path, VDD, NINT, FRAC, 0.0)


def test_missing_file_raises(tmp_path):
    with pytest.raises(lock.LockError, match="no such"):
        lock.measure(tmp_path / "loop.txt", VDD, NINT, FRAC, 0.0)


def test_garbled_line_raises(tmp_path):
    path = write_loop(tmp_path / "loop.txt", steady(), np.zeros(46))
    lines = path.read_text().split("\n")
    lines[200] = lines[200][: len(lines[200]) // 2]
    path.write_text("\n".join(lines))
    with pytest.raises(lock.LockError):
        lock.measure(path, VDD, NINT, FRAC, 0.0)
    lines[200] = lines[201].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(lock.LockError):
        lock.measure(path, VDD, NINT, FRAC, 0.0)


def test_missing_column_raises(tmp_path):
    path = write_loop(tmp_path / "loop.txt", steady(), np.zeros(46))
    lines = [line.split() for line in path.read_text().split("\n") if line.strip()]
    kept = [index for index, name in enumerate(lines[0]) if name != "v(mmd_clk)"]
    path.write_text("\n".join(" ".join(line[index] for index in kept) for line in lines) + "\n")
    with pytest.raises(lock.LockError, match="no column mmd_clk"):
        lock.measure(path, VDD, NINT, FRAC, 0.0)


def test_short_run_raises(tmp_path):
    path = write_loop(tmp_path / "loop.txt", steady(39), np.zeros(40))
    with pytest.raises(lock.LockError, match="40 are needed"):
        lock.measure(path, VDD, NINT, FRAC, 0.0)


def test_channel_outside_the_range_raises(tmp_path):
    with pytest.raises(lock.LockError):
        lock.measure(tmp_path / "loop.txt", VDD, 11, 0, 0.0)
    with pytest.raises(lock.LockError):
        lock.measure(tmp_path / "loop.txt", VDD, 12, 65536, 0.0)


def test_command_line(tmp_path, capsys):
    path = write_loop(tmp_path / "loop.txt", steady(), np.full(46, 12.0))
    arguments = ["--vdd", "1.8", "--nint", "12", "--frac", str(FRAC), "--settled-after-us", "0"]
    assert lock.main([str(path)] + arguments) == 0
    assert "locked = 1" in capsys.readouterr().out
    assert lock.main([str(tmp_path / "none.txt")] + arguments) == 1
    assert "locked" not in capsys.readouterr().out


# plot

def test_plot_is_small(tmp_path):
    from cadfrac import plot_lock

    path = write_loop(tmp_path / "loop.txt", steady(), np.linspace(1000, 0, 46))
    picture = plot_lock.plot(path, VDD, tmp_path / "lock.png", "loop tt")
    data = picture.read_bytes()
    width, height = struct.unpack(">II", data[16:24])
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert (width, height) == (800, 500)
    assert len(data) < 100_000


def test_plot_of_missing_file_fails(tmp_path):
    from cadfrac import plot_lock

    arguments = [str(tmp_path / "loop.txt"), str(tmp_path / "lock.png"), "--vdd", "1.8", "--run", "loop tt"]
    assert plot_lock.main(arguments) == 1
    assert not (tmp_path / "lock.png").exists()


def test_plot_reads_the_loop_bench_names(tmp_path):
    from cadfrac import plot_lock

    path = write_loop(tmp_path / "loop.txt", steady(), np.linspace(1000, 0, 46))
    lines = path.read_text().splitlines()
    header = lines[0].split()
    renamed = [name.replace("v(", "v(xcore.") if name in ("v(ref_dtc)", "v(fb)", "v(vctrl)") else name
               for name in header]
    assert renamed.count("v(xcore.vctrl)") == 1
    prefixed = tmp_path / "whole.txt"
    prefixed.write_text("\n".join([" ".join(renamed)] + lines[1:]) + "\n")
    plain = plot_lock.read_waves(path)
    loop = plot_lock.read_waves(prefixed)
    assert np.array_equal(plain["fb"], loop["fb"])
    assert np.array_equal(plain["vctrl"], loop["vctrl"])
    assert plot_lock.plot(prefixed, VDD, tmp_path / "lock.png", "loop tt").is_file()


def test_plot_without_vctrl_fails(tmp_path):
    from cadfrac import plot_lock

    path = write_loop(tmp_path / "loop.txt", steady(), np.linspace(1000, 0, 46))
    lines = path.read_text().splitlines()
    header = lines[0].split()
    column = header.index("v(vctrl)")
    rows = [" ".join(word for index, word in enumerate(line.split()) if index != column) for line in lines]
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(plot_lock.WaveformError, match="vctrl"):
        plot_lock.read_waves(path)
    assert plot_lock.main([str(path), str(tmp_path / "lock.png"), "--vdd", "1.8", "--run", "loop tt"]) == 1
