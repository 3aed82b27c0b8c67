"""The deck cache: keys that follow what a deck reaches, a run kept and copied, and decks it must not keep."""

import os
import threading
import time

import pytest

from cadfrac import deck_cache
from cadfrac.model import spice

NETLIST = """* two blocks
.subckt rc in out
r1 in out 1k
c1 out 0 1p
.ends rc
.subckt wrapper in out
xinner in out rc
.ends wrapper
.subckt unused a b
r9 a b 5k
.ends unused
"""

DECK = """* a test deck
.include "{header}"
.include "{netlist}"
vin in 0 pulse(0 1 1n 10p 10p 5n 10n)
xdut in out
+ wrapper
.control
set wr_singlescale
tran 10p 20n
wrdata out.txt v(out)
quit
.endc
.end
"""


def run_folder(path, netlist=NETLIST, header_extra=""):
    path.mkdir(parents=True, exist_ok=True)
    kit = path.parent / "kit"
    kit.mkdir(exist_ok=True)
    models = kit / "models.spice"
    if not models.exists():
        models.write_text("* kit models\n")
    (path / "header.spice").write_text(f"* tt\n.param vdd=1.8\n.include {models}\n.temp 27\n{header_extra}")
    (path / "cells.spice").write_text(netlist)
    return DECK.format(header=path / "header.spice", netlist=path / "cells.spice")


class Counting:
    """A stand-in for ngspice that writes out.txt and a log, and counts its runs."""

    def __init__(self, fail=False, pause=0.0):
        self.runs, self.fail, self.pause = 0, fail, pause
        self.lock = threading.Lock()

    def __call__(self, where, name, log):
        with self.lock:
            self.runs += 1
        time.sleep(self.pause)
        (where / "out.txt").write_text(f"written in {where.name}\n")
        log.write_text("ngspice log\n")
        if self.fail:
            raise spice.SimulationError("the stand-in failed")


def test_same_content_in_other_folders_gives_the_same_key(tmp_path):
    first = run_folder(tmp_path / "a")
    second = run_folder(tmp_path / "b")
    assert first != second
    assert deck_cache.key(first, tmp_path / "a") == deck_cache.key(second, tmp_path / "b")


def test_a_change_to_a_reached_block_changes_the_key(tmp_path):
    base = deck_cache.key(run_folder(tmp_path / "a"), tmp_path / "a")
    changed = NETLIST.replace("c1 out 0 1p", "c1 out 0 2p")
    assert deck_cache.key(run_folder(tmp_path / "b", changed), tmp_path / "b") != base


def test_a_change_to_a_block_the_deck_does_not_reach_keeps_the_key(tmp_path):
    base = deck_cache.key(run_folder(tmp_path / "a"), tmp_path / "a")
    changed = NETLIST.replace("r9 a b 5k", "r9 a b 6k")
    assert deck_cache.key(run_folder(tmp_path / "b", changed), tmp_path / "b") == base


def test_every_definition_of_a_block_defined_twice_is_in_the_key(tmp_path):
    twice = NETLIST + ".subckt rc in out\nr1 in out 2k\n.ends rc\n"
    base = deck_cache.key(run_folder(tmp_path / "a", twice), tmp_path / "a")
    changed = twice.replace("c1 out 0 1p", "c1 out 0 2p")
    assert deck_cache.key(run_folder(tmp_path / "b", changed), tmp_path / "b") != base
    assert deck_cache.key(run_folder(tmp_path / "c", NETLIST), tmp_path / "c") != base


def test_the_header_and_the_kit_files_are_in_the_key(tmp_path):
    base = deck_cache.key(run_folder(tmp_path / "a"), tmp_path / "a")
    other = deck_cache.key(run_folder(tmp_path / "b", header_extra=".param seed=2\n"), tmp_path / "b")
    assert other != base
    models = tmp_path / "kit" / "models.spice"
    models.write_text("* kit models, another version\n")
    assert deck_cache.key(run_folder(tmp_path / "a"), tmp_path / "a") != base


def test_the_deck_text_is_in_the_key(tmp_path):
    text = run_folder(tmp_path / "a")
    assert deck_cache.key(text.replace("tran 10p 20n", "tran 10p 30n"), tmp_path / "a") != \
        deck_cache.key(text, tmp_path / "a")


@pytest.mark.parametrize("line", ['.model logic d_cosim simulation="logic.vvp"',
                                  "afile [a] filesrc\n.model filesrc filesource (file=\"in.txt\")"])
def test_a_deck_with_another_input_file_is_not_kept(tmp_path, line):
    text = run_folder(tmp_path / "a").replace(".control", line + "\n.control")
    assert deck_cache.key(text, tmp_path / "a") is None


def test_a_block_that_runs_another_input_file_is_not_kept(tmp_path):
    # the loop's logic is a subcircuit whose d_cosim reads logic.vvp from the run's own folder
    logic = tmp_path / "a" / "logic.sp"
    text = run_folder(tmp_path / "a")
    logic.write_text('.subckt logic clk q\nalogic [clk] [q] cosim\n.model cosim d_cosim simulation="logic.vvp"\n'
                     '.ends logic\n')
    assert deck_cache.key(text.replace(".control", f'.include "{logic}"\nxlogic clk q logic\n.control'),
                          tmp_path / "a") is None


def test_a_relative_include_is_not_kept(tmp_path):
    text = run_folder(tmp_path / "a")
    assert deck_cache.key(text.replace(str(tmp_path / "a" / "cells.spice"), "cells.spice"), tmp_path / "a") is None


def test_an_include_of_another_kind_is_not_kept(tmp_path):
    text = run_folder(tmp_path / "a")
    extra = tmp_path / "a" / "stimulus.spice"
    extra.write_text("vextra x 0 1\n")
    assert deck_cache.key(text.replace(".control", f'.include "{extra}"\n.control'), tmp_path / "a") is None


def test_a_missing_include_fails(tmp_path):
    text = run_folder(tmp_path / "a")
    (tmp_path / "a" / "cells.spice").unlink()
    with pytest.raises(deck_cache.CacheError):
        deck_cache.key(text, tmp_path / "a")


def test_the_second_run_copies_the_first(tmp_path):
    cache, simulate = tmp_path / "cache", Counting()
    first = run_folder(tmp_path / "a")
    assert deck_cache.kept_run(cache, tmp_path / "a", "deck.sp", first, simulate) is False
    second = run_folder(tmp_path / "b")
    assert deck_cache.kept_run(cache, tmp_path / "b", "other.sp", second, simulate) is True
    assert simulate.runs == 1
    assert (tmp_path / "b" / "out.txt").read_text() == (tmp_path / "a" / "out.txt").read_text()
    assert (tmp_path / "b" / "other.log").read_text() == "ngspice log\n"
    assert (tmp_path / "b" / "other.kept").exists() and not (tmp_path / "a" / "deck.kept").exists()
    # a copy takes the time it is made
    os.utime(tmp_path / "a" / "out.txt", (1e9, 1e9))
    for entry in (tmp_path / "cache").glob("*/*/files/out.txt"):
        os.utime(entry, (1e9, 1e9))
    deck_cache.kept_run(cache, tmp_path / "b", "other.sp", second, simulate)
    assert os.path.getmtime(tmp_path / "b" / "out.txt") > 1e9 + 3600


def test_a_deck_that_cannot_be_kept_runs_every_time(tmp_path):
    cache, simulate = tmp_path / "cache", Counting()
    text = run_folder(tmp_path / "a").replace(".control", '.model logic d_cosim simulation="x.vvp"\n.control')
    for _ in range(2):
        assert deck_cache.kept_run(cache, tmp_path / "a", "deck.sp", text, simulate) is False
    assert simulate.runs == 2


def test_a_failed_run_keeps_nothing(tmp_path):
    cache = tmp_path / "cache"
    text = run_folder(tmp_path / "a")
    with pytest.raises(spice.SimulationError):
        deck_cache.kept_run(cache, tmp_path / "a", "deck.sp", text, Counting(fail=True))
    assert (tmp_path / "a" / "deck.log").read_text() == "ngspice log\n"
    simulate = Counting()
    assert deck_cache.kept_run(cache, tmp_path / "a", "deck.sp", text, simulate) is False
    assert simulate.runs == 1


def test_two_benches_at_once_run_the_deck_once(tmp_path):
    cache, simulate = tmp_path / "cache", Counting(pause=0.3)
    texts = {name: run_folder(tmp_path / name) for name in ("a", "b", "c")}
    threads = [threading.Thread(target=deck_cache.kept_run, args=(cache, tmp_path / name, "deck.sp", text, simulate))
               for name, text in texts.items()]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert simulate.runs == 1
    assert all((tmp_path / name / "out.txt").exists() for name in texts)


def test_netlists_and_instances_are_read_as_ngspice_reads_them():
    assert deck_cache.masters("xa n1 n2\n+ Cell w=1\nxb n1 other l=2\nr1 a b 1k\n") == {"cell", "other"}
    assert set(deck_cache.subcircuits(NETLIST)) == {"rc", "wrapper", "unused"}
    # a line outside every subcircuit, or one left open, is not a netlist of blocks alone
    assert deck_cache.subcircuits(NETLIST + "r5 a b 1k\n") is None
    assert deck_cache.subcircuits(".subckt open a\nr1 a 0 1k\n") is None
    assert set(deck_cache.reached(deck_cache.subcircuits(NETLIST), "xdut in out wrapper\n")) == {"wrapper", "rc"}


def test_no_folder_means_no_cache():
    assert deck_cache.folder({}) is None
    assert deck_cache.folder({"CADFRAC_CACHE": "/some/where"}).name == "where"


def test_spice_run_keeps_a_real_ngspice_run(tmp_path, monkeypatch):
    monkeypatch.setenv("CADFRAC_CACHE", str(tmp_path / "cache"))
    monkeypatch.delenv("CADFRAC_SLOTS", raising=False)
    for name in ("a", "b"):
        spice.run(tmp_path / name, "deck.sp", run_folder(tmp_path / name))
    first, second = ((tmp_path / name / "out.txt").read_text() for name in ("a", "b"))
    assert first == second and len(first.splitlines()) > 10
    assert (tmp_path / "b" / "deck.kept").exists() and not (tmp_path / "a" / "deck.kept").exists()
    assert "ngspice" in (tmp_path / "b" / "deck.log").read_text().lower()
    assert os.path.getsize(tmp_path / "a" / "deck.log") == os.path.getsize(tmp_path / "b" / "deck.log")
