"""Subcircuit ports, instance lines and ngspice runs for the model's own decks."""

import os
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path


class SimulationError(RuntimeError):
    pass


def subckt_ports(netlist_text, cell):
    """Port names of one subcircuit, continuation lines included."""
    lines = netlist_text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port for port in ports if "=" not in port]
    raise SimulationError(f"the netlist has no subcircuit {cell}")


def instance(name, cell, netlist_text, nets):
    """An instance line whose nodes follow the subcircuit's own port order.

    nets maps port names to nodes. A port that nets does not name is an error, so a block whose ports change
    under the deck is caught here rather than wired wrongly.
    """
    ports = subckt_ports(netlist_text, cell)
    missing = [port for port in ports if port not in nets]
    if missing:
        raise SimulationError(f"{cell} has ports {', '.join(missing)} that the deck does not wire")
    return f"{name} {' '.join(nets[port] for port in ports)} {cell}"


def bits(prefix, count, value, high="vdd", low="0"):
    """Nets for a binary word held at a constant value, e.g. trim0..trim3."""
    return {f"{prefix}{bit}": high if value >> bit & 1 else low for bit in range(count)}


def run(folder, deck_name, text, timeout_s=None):
    """Run one deck in batch mode in folder; returns its wall time. A nonzero exit or an error line fails."""
    folder = Path(folder)
    (folder / deck_name).write_text(text)
    log = folder / (Path(deck_name).stem + ".log")
    started = time.monotonic()
    with log.open("w") as output:
        done = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                              timeout=timeout_s)
    wall = time.monotonic() - started
    report = log.read_text(errors="replace")
    fatal = [line for line in report.splitlines()
             if re.search(r"\b(error|fatal|singular matrix|timestep too small|could not find)\b", line, re.I)
             and "no error" not in line.lower()]
    if done.returncode != 0 or fatal:
        tail = "\n".join((fatal or report.strip().splitlines())[-12:])
        raise SimulationError(f"{deck_name} failed (exit {done.returncode}), see {log}\n{tail}")
    return wall


def run_all(folder, decks, workers=2):
    """Run several decks as separate one-thread ngspice processes; returns {deck: wall time}."""
    with Pool(folder, workers) as pool:
        pool.submit(decks)
        return pool.wait(decks)


class Pool:
    """One-thread ngspice runs on a fixed number of workers, started in the order they are given."""

    def __init__(self, folder, workers):
        self.folder = Path(folder)
        self.executor = ThreadPoolExecutor(max_workers=workers)
        self.futures = {}

    def submit(self, decks):
        for name, text in decks.items():
            if name in self.futures:
                raise SimulationError(f"{name} was submitted twice")
            self.futures[name] = self.executor.submit(run, self.folder, name, text)

    def wait(self, names):
        """{deck: wall time} once every named deck has finished; the first failure is raised."""
        return {name: self.futures[name].result() for name in names}

    def close(self):
        self.executor.shutdown(wait=True, cancel_futures=True)

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


def workers():
    """Parallel ngspice processes, at most 3."""
    return max(1, min(3, int(os.environ.get("CADFRAC_MODEL_WORKERS", "3"))))
