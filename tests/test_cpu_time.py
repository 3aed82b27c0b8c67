"""Sign-off run times read from /usr/bin/time's lines."""

import pytest

from cadfrac.cpu_time import TimeError, main, read


def _write(path, text):
    path.write_text(text)
    return path


def test_known_run(tmp_path):
    path = _write(tmp_path / "a.time", "signoff/cadfrac.toml: 1800.50 s wall, 9000.00 s user, 600.00 s system\n")
    assert read(path) == ("signoff/cadfrac.toml", 1800.5, 9600.0)


def test_name_with_a_space(tmp_path):
    path = _write(tmp_path / "check.time", "make check: 3112.85 s wall, 22685.27 s user, 169.89 s system\n")
    assert read(path) == ("make check", 3112.85, 22685.27 + 169.89)


def test_failed_run_keeps_its_time(tmp_path):
    path = _write(tmp_path / "a.time", "Command exited with non-zero status 1\n"
                  "signoff/cadfrac.toml: 60.00 s wall, 100.00 s user, 20.00 s system\n")
    assert read(path)[2] == 120.0


def test_totals_take_the_longest_wall_and_the_sum_of_cpu(tmp_path, capsys):
    long = _write(tmp_path / "a.time", "a.toml: 2400.00 s wall, 12000.00 s user, 0.00 s system\n")
    short = _write(tmp_path / "b.time", "b.toml: 600.00 s wall, 1200.00 s user, 60.00 s system\n")
    for order in ([long, short], [short, long]):
        assert main([str(path) for path in order]) == 0
        out = capsys.readouterr().out
        assert "time of a.toml: 40.0 minutes of wall time, 200.0 core-minutes" in out
        assert "time of b.toml: 10.0 minutes of wall time, 21.0 core-minutes" in out
        assert "side by side: 40.0 minutes of wall time, 221.0 core-minutes" in out


@pytest.mark.parametrize("text", ["", "signoff/cadfrac.toml: 1800 s wall\n", "Command terminated by signal 9\n",
                                  "a: 1.0 s wall, 2.0 s user, 3.0 s system\na: 1.0 s wall, 2.0 s user, 3.0 s system\n"])
def test_garbled_or_empty_fails(tmp_path, text):
    with pytest.raises(TimeError):
        read(_write(tmp_path / "a.time", text))


def test_missing_file_fails(tmp_path, capsys):
    assert main([str(tmp_path / "none.time")]) == 1
    assert "missing" in capsys.readouterr().err
