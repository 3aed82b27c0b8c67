"""The logic bench's runner: case discovery and how results are counted."""

import json

import pytest

from cadfrac import logic_bench

XML = """<testsuites><testsuite name="all">
<testcase name="alpha" classname="test_logic_cases"/>
<testcase name="beta" classname="test_logic_cases"><failure message="boom"/></testcase>
<testcase name="gamma" classname="test_logic_cases"/>
</testsuite></testsuites>"""


def test_cases_are_found_in_order():
    names = logic_bench.case_names()
    assert names[0] == "cold_12_37"
    for name in ("offset_0_25", "offset_0_37", "offset_0_50", "offset_0_75", "offset_frac_16",
                 "stopped_divider", "stale_inwin_wake", "cal_fail_band", "standby_100", "lock_counts",
                 "wake_timeout", "wake_gear"):
        assert name in names
    assert len(names) == len(set(names))


def test_a_module_without_cases_fails(tmp_path):
    path = tmp_path / "empty.py"
    path.write_text("import cocotb\n")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.case_names(path)


def test_split_keeps_every_case():
    names = [f"case{k}" for k in range(7)]
    groups = logic_bench.split(names, 3)
    assert len(groups) == 3
    assert sorted(sum(groups, [])) == sorted(names)
    assert logic_bench.split(names[:1], 4) == [["case0"]]


def write(folder, name, failed):
    (folder / f"{name}.json").write_text(json.dumps({"case": name, "failed": failed, "passed": 3}))


def test_failures_are_counted(tmp_path):
    (tmp_path / "results.xml").write_text(XML)
    write(tmp_path, "alpha", [])
    write(tmp_path, "beta", [])
    outcome = logic_bench.collect(tmp_path, ["alpha", "beta", "gamma"])
    # beta raised though its own checks passed; gamma left no record
    assert outcome["alpha"] == []
    assert len(outcome["beta"]) == 1
    assert outcome["gamma"] == ["no result: the case crashed"]
    write(tmp_path, "gamma", ["G off", "phase error"])
    assert len(logic_bench.collect(tmp_path, ["gamma"])["gamma"]) == 2


def test_missing_or_garbled_results_fail(tmp_path):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.collect(tmp_path, ["alpha"])
    (tmp_path / "results.xml").write_text("<testsuites><testcase")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.collect(tmp_path, ["alpha"])


RESET_XML = """<testsuites><testsuite name="all">
<testcase name="reset_and_absent_reference" classname="test_logic_reset"{body}
</testsuite></testsuites>"""


def reset_folder(folder, crashed, finished, unknowns=0, failed=()):
    body = '><error message="raised after the third check"/></testcase>' if crashed else "/>"
    (folder / "results.xml").write_text(RESET_XML.format(body=body))
    write(folder, logic_bench.RESET_CASE, list(failed))
    (folder / "reset_unknowns.json").write_text(json.dumps({"reset_unknowns": unknowns, "finished": finished}))


def figures(lines):
    return dict(line.split(" = ") for line in lines if " = " in line)


def test_a_finished_reset_test_gives_its_count(tmp_path):
    reset_folder(tmp_path, crashed=False, finished=True, unknowns=3, failed=["running: unknown ['code']"])
    failed, unknowns = logic_bench.reset_result(tmp_path)
    assert (len(failed), unknowns) == (1, 3)
    reset_folder(tmp_path, crashed=False, finished=True)
    failed, unknowns = logic_bench.reset_result(tmp_path)
    assert figures(logic_bench.report(["alpha"], {"alpha": []}, failed, unknowns)) == \
        {"cases": "1", "failures": "0", "reset_unknowns": "0"}


def test_a_crashed_reset_test_fails_and_gives_no_count(tmp_path):
    # the test raised after its third check, with no unknown output counted so far
    reset_folder(tmp_path, crashed=True, finished=False)
    failed, unknowns = logic_bench.reset_result(tmp_path)
    assert failed and unknowns is None
    lines = logic_bench.report(["alpha"], {"alpha": []}, failed, unknowns)
    assert figures(lines) == {"cases": "1", "failures": "1"}
    assert not any(line.startswith("reset_unknowns") for line in lines)


def test_an_unfinished_or_missing_reset_record_fails(tmp_path):
    reset_folder(tmp_path, crashed=False, finished=False)
    assert logic_bench.reset_result(tmp_path)[1] is None
    assert logic_bench.reset_result(tmp_path)[0] == ["the reset test did not run to its end"]
    (tmp_path / "reset_unknowns.json").unlink()
    assert logic_bench.reset_result(tmp_path) == (["the reset test did not run to its end"], None)
    (tmp_path / f"{logic_bench.RESET_CASE}.json").unlink()
    failed, unknowns = logic_bench.reset_result(tmp_path)
    assert len(failed) == 2 and unknowns is None
    (tmp_path / "reset_unknowns.json").write_text("{")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.reset_result(tmp_path)
