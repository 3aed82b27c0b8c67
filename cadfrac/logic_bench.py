"""Run the logic's closed-loop cocotb cases and its reset test in Icarus, and print the figures."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TB = ROOT / "tb"
CASES_MODULE = "test_logic_cases"
RESET_MODULE = "test_logic_reset"
RESET_CASE = "reset_and_absent_reference"
TOPLEVEL = "logic_top"

WORKER = """
import sys
from cocotb_tools.runner import get_runner
build, folder, module = sys.argv[1:4]
get_runner("icarus").test(test_module=module, hdl_toplevel="{top}", hdl_toplevel_lang="verilog",
                          build_dir=build, test_dir=folder, testcase=sys.argv[4:] or None,
                          results_xml=folder + "/results.xml")
""".format(top=TOPLEVEL)


class BenchError(RuntimeError):
    pass


def sources():
    files = sorted((ROOT / "rtl").glob("*.sv")) + [TB / f"{TOPLEVEL}.sv"]
    if len(files) < 2 or not all(path.is_file() for path in files):
        raise BenchError("RTL or testbench sources missing")
    return files


def case_names(path=TB / f"{CASES_MODULE}.py"):
    """Cases in the order the module defines them."""
    text = path.read_text()
    names = re.findall(r"@cocotb\.test\(\)\s*\nasync def (\w+)\(", text)
    if not names:
        raise BenchError(f"no cases found in {path}")
    return names


def split(names, jobs):
    groups = [[] for _ in range(max(1, jobs))]
    for index, name in enumerate(names):
        groups[index % len(groups)].append(name)
    return [group for group in groups if group]


def build(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed: {error}") from error
    log = folder / "build.log"
    try:
        get_runner("icarus").build(sources=[str(path) for path in sources()], hdl_toplevel=TOPLEVEL,
                                   build_dir=str(folder), build_args=["-g2012"], timescale=("1ns", "1ps"),
                                   always=True, log_file=str(log))
    except Exception as error:
        raise BenchError(f"iverilog build failed ({error}); see {log}") from error


def launch(build_folder, folder, module, names):
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ)
    environment["PYTHONPATH"] = os.pathsep.join([str(TB), str(ROOT), environment.get("PYTHONPATH", "")])
    environment["CADFRAC_RESULTS"] = str(folder)
    log = open(folder / "run.log", "w")
    command = [sys.executable, "-c", WORKER, str(build_folder), str(folder), module, *names]
    return subprocess.Popen(command, cwd=folder, env=environment, stdout=log, stderr=subprocess.STDOUT)


def crashed_cases(results_xml):
    """Cases that cocotb reports as failed (an exception or a failed assertion)."""
    if not results_xml.is_file():
        return None
    try:
        root = ElementTree.parse(results_xml).getroot()
    except ElementTree.ParseError as error:
        raise BenchError(f"unreadable {results_xml}: {error}") from error
    failed = set()
    for case in root.iter("testcase"):
        if case.find("failure") is not None or case.find("error") is not None:
            failed.add(case.get("name"))
    return failed


def collect(folder, names):
    """Failed checks of each case; a case with no record counts as one failure."""
    crashed = crashed_cases(folder / "results.xml")
    if crashed is None:
        raise BenchError(f"the simulation in {folder} ended without results; see {folder / 'run.log'}")
    outcome = {}
    for name in names:
        path = folder / f"{name}.json"
        if not path.is_file():
            outcome[name] = ["no result: the case crashed"]
            continue
        try:
            failed = list(json.loads(path.read_text())["failed"])
        except (ValueError, KeyError, TypeError) as error:
            raise BenchError(f"unreadable {path}: {error}") from error
        if name in crashed and not failed:
            failed.append("cocotb reports the case failed")
        outcome[name] = failed
    return outcome


def reset_result(folder):
    """Failed checks of the reset test, and its count of unknown outputs.

    The count is None unless the test ran to its end: a reset test that stopped part way has counted
    only the outputs it reached, so it counts as a failure and gives no figure.
    """
    failed = collect(folder, [RESET_CASE])[RESET_CASE]
    crashed = RESET_CASE in crashed_cases(folder / "results.xml")
    path = folder / "reset_unknowns.json"
    try:
        record = json.loads(path.read_text()) if path.is_file() else {}
    except ValueError as error:
        raise BenchError(f"unreadable {path}: {error}") from error
    if crashed or record.get("finished") is not True:
        if not crashed:
            failed.append("the reset test did not run to its end")
        return failed, None
    try:
        return failed, int(record["reset_unknowns"])
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"no count of unknown outputs in {path}: {error}") from error


def report(names, outcome, reset_failed, reset_unknowns):
    """The bench's printed lines; reset_unknowns is left out when the reset test did not finish."""
    lines = []
    for name in names:
        failed = outcome[name]
        lines.append(f"{name}: {'pass' if not failed else f'{len(failed)} failed'}")
        lines += [f"    {message}" for message in failed]
    lines.append(f"{RESET_CASE}: {'pass' if not reset_failed else f'{len(reset_failed)} failed'}")
    lines += [f"    {message}" for message in reset_failed]
    failures = sum(len(failed) for failed in outcome.values()) + len(reset_failed)
    lines += [f"cases = {len(names)}", f"failures = {failures}"]
    if reset_unknowns is not None:
        lines.append(f"reset_unknowns = {reset_unknowns}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="simulator processes for the cases")
    parser.add_argument("--case", action="append", help="run only these cases (repeatable)")
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR, else build/logic)")
    args = parser.parse_args(argv)

    started = time.time()
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        names = case_names()
        if args.case:
            unknown = sorted(set(args.case) - set(names))
            if unknown:
                raise BenchError(f"unknown cases {unknown}")
            names = [name for name in names if name in args.case]
        build_folder = folder / "sim_build"
        build(build_folder)
        groups = split(names, args.jobs)
        workers = [(folder / f"cases_{index}", group, launch(build_folder, folder / f"cases_{index}",
                                                             CASES_MODULE, group))
                   for index, group in enumerate(groups)]
        reset_folder = folder / "reset"
        reset = launch(build_folder, reset_folder, RESET_MODULE, [])
        outcome = {}
        for path, group, process in workers:
            process.wait()
            outcome.update(collect(path, group))
        reset.wait()
        reset_failed, reset_unknowns = reset_result(reset_folder)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for line in report(names, outcome, reset_failed, reset_unknowns):
        print(line)
    print(f"wall_time_s = {time.time() - started:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
