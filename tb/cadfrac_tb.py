"""Closed-loop harness of the logic: the plant stepped once a reference cycle, APB, and checks."""

import json
import os
from dataclasses import dataclass, field

import cocotb
from cocotb.triggers import FallingEdge, Timer

from cadfrac.model import calibration as cal
from cadfrac.model.params import LoopParams
from cadfrac.model.plant import Drive, Plant

STATES = ("OFF", "BIAS", "BAND", "TAP", "BRACKET", "KVCO", "TRIM", "START", "CLOSE", "DTC", "ACQUIRE",
          "LOCKED", "STOP", "STANDBY", "FAIL")
STATE = {name: index for index, name in enumerate(STATES)}

# register words
CTRL, NINT, FRAC, BAND, CPTRIM, DTCSPAN, VTAP, DTCGAIN, LMSMU, STATUS = range(10)
ENABLE, STANDBY, FRAC_EN, MANUAL = 1, 2, 4, 8

# packed vectors of logic_top, least significant field last
OUTPUT_FIELDS = (("p", 4), ("ext", 1), ("code", 8), ("span", 4), ("band", 3), ("trim", 4), ("cp_en", 1),
                 ("preset", 1), ("ladder_en", 1), ("vtap", 5), ("vco_en", 1), ("div_en", 1),
                 ("pfd_en", 1), ("out_en", 1), ("locked", 1), ("gear", 1))
STATE_FIELDS = (("state", 4), ("count_done", 1), ("count", 11), ("gain", 14), ("scale_done", 1),
                ("scale_result", 14), ("done", 1), ("cfg_error", 1), ("cal_fail", 1), ("lost", 1))
DRIVE_NAMES = tuple(Drive.__dataclass_fields__)


def unpack(value, fields):
    result = {}
    for name, width in reversed(fields):
        result[name] = value & ((1 << width) - 1)
        value >>= width
    return result


@dataclass
class Cycle:
    """One reference cycle as the bench saw it."""

    number: int
    out: dict
    seq: dict
    error: float | None


@dataclass
class Checks:
    name: str
    failed: list = field(default_factory=list)
    passed: int = 0

    def check(self, condition, message):
        if condition:
            self.passed += 1
        else:
            self.failed.append(message)
            cocotb.log.error(f"{self.name}: {message}")
        return condition

    def save(self):
        folder = os.environ.get("CADFRAC_RESULTS")
        record = {"case": self.name, "failed": self.failed, "passed": self.passed}
        if folder:
            with open(os.path.join(folder, f"{self.name}.json"), "w") as handle:
                json.dump(record, handle)
        cocotb.log.info(f"{self.name}: {self.passed} checks passed, {len(self.failed)} failed")


class Bench:
    def __init__(self, dut, params=None, jitter=0.5e-12, seed=1):
        self.dut = dut
        self.params = params or LoopParams.nominal()
        self.plant = Plant(self.params, jitter=jitter, seed=seed)
        self.cycle = 0
        self.history = []
        self.keep = 0
        self.apb = []
        self.reads = []
        self.last = None
        self.sense = 0
        self.watchers = []
        self.trace = bool(os.environ.get("CADFRAC_TRACE"))
        self.previous_state = None
        self.inwin = None
        self.r1 = self.params.r1

    async def start(self):
        dut = self.dut
        dut.clock_run.value = 1
        dut.rst_n.value = 0
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        dut.sense.value = 0
        await Timer(35, unit="ns")
        dut.rst_n.value = 1
        await self.run(2)

    async def step(self):
        await FallingEdge(self.dut.clk_logic)
        out = unpack(self.dut.outputs.value.to_unsigned(), OUTPUT_FIELDS)
        seq = unpack(self.dut.state.value.to_unsigned(), STATE_FIELDS)
        if self.apb:
            phase = self.apb.pop(0)
            if phase[0] == "read":
                self.reads.append(self.dut.prdata.value.to_unsigned())
                phase = phase[1:]
            for name, value in phase:
                getattr(self.dut, name).value = value
        # The gear's switch shorts half of R1.
        self.params.r1 = self.r1 / 2 if out["gear"] else self.r1
        sense = self.plant.step(Drive(**{name: out[name] for name in DRIVE_NAMES}))
        inwin = sense.inwin if self.inwin is None else self.inwin
        value = (sense.early << 2) | (inwin << 1) | sense.div_toggle
        if value != self.sense:
            self.dut.sense.value = value
            self.sense = value
        self.last = Cycle(self.cycle, out, seq, self.plant.error)
        if self.keep:
            self.history.append(self.last)
            if len(self.history) > self.keep:
                del self.history[: len(self.history) - self.keep]
        for watcher in self.watchers:
            watcher(self.last)
        if self.trace and (self.previous_state != seq["state"]):
            cocotb.log.info(f"cycle {self.cycle}: {STATES[seq['state']]} {out} gain {seq['gain']} "
                            f"count {seq['count']} result {seq['scale_result']}")
        self.previous_state = seq["state"]
        self.cycle += 1
        return self.last

    async def run(self, cycles):
        for _ in range(cycles):
            await self.step()
        return self.last

    async def drive_inwin(self, pattern):
        """Step once for each value of pattern, with inwin forced to it; return the cycles seen."""
        seen = []
        for value in pattern:
            self.inwin = value
            seen.append(await self.step())
        return seen

    async def run_until(self, condition, limit):
        """Step until condition(cycle) holds; return the cycles taken, or None past limit."""
        for taken in range(limit):
            cycle = await self.step()
            if condition(cycle):
                return taken + 1
        return None

    async def write(self, word, value):
        address = word * 4
        self.apb += [[("psel", 1), ("pwrite", 1), ("penable", 0), ("paddr", address), ("pwdata", value)],
                     [("penable", 1)],
                     [("psel", 0), ("penable", 0), ("pwrite", 0)]]
        while self.apb:
            await self.step()

    async def read(self, word):
        self.apb += [[("psel", 1), ("pwrite", 0), ("penable", 0), ("paddr", word * 4)],
                     [("penable", 1)],
                     ["read", ("psel", 0), ("penable", 0)]]
        while self.apb:
            await self.step()
        return self.reads.pop()

    # phase error of the plant over the kept history
    def errors(self, last=None):
        cycles = self.history if last is None else self.history[-last:]
        return [cycle.error for cycle in cycles if cycle.error is not None]


class Recorder:
    """Collects what the sequencer measured and decided, for replay through calibration.py."""

    def __init__(self):
        self.band_counts = []
        self.tap_counts = []
        self.kvco_counts = []
        self.decisions = []
        self.previous = None

    def __call__(self, cycle):
        seq, out = cycle.seq, cycle.out
        state = STATES[seq["state"]]
        if seq["count_done"]:
            if state == "BAND":
                self.band_counts.append((out["band"], seq["count"]))
            elif state in ("TAP", "BRACKET"):
                self.tap_counts.append((out["vtap"], seq["count"]))
            elif state == "KVCO":
                self.kvco_counts.append((out["vtap"], seq["count"]))
        if seq["scale_done"] and state == "DTC":
            self.decisions.append((out["span"], seq["gain"], seq["scale_result"]))
        self.previous = cycle


# channel helpers

def lock_voltage(params, band, nint, frac):
    return cal.lock_voltage(params, band, cal.frequency_of(nint, frac))


def ideal_gain(params, span, nint, frac):
    """Tvco / LSB in codes."""
    return 1 / cal.frequency_of(nint, frac) / params.lsb(span)


def replay(recorder, nint, frac, out, checks):
    """Feed the sequencer's own counts and gains through calibration.py and compare every decision."""
    word = cal.channel_word(nint, frac)
    cal_nint, cal_frac = cal.calibration_channel(nint, frac)
    cal_word = cal_nint * cal.FRAC_ONE + cal_frac
    bands = [band for band, _ in recorder.band_counts]
    checks.check(bands == list(range(8)), f"band search counted bands {bands}")
    if bands == list(range(8)):
        band = cal.choose_band([count for _, count in recorder.band_counts], word)
        checks.check(band == out["band"], f"band {out['band']}, calibration.py gives {band}")
    measured = list(recorder.tap_counts)
    asked = []

    def measure(tap):
        asked.append(tap)
        if not measured or measured[0][0] != tap:
            raise LookupError(f"tap {tap} asked, the logic counted {measured[:1]}")
        return measured.pop(0)[1]

    try:
        tap, ok = cal.tap_search(measure, word)
        checks.check(ok and tap == out["vtap"], f"tap {out['vtap']}, calibration.py gives {tap} ({ok})")
        checks.check(not measured, f"the logic counted taps that calibration.py did not ask for: {measured}")
    except LookupError as error:
        checks.check(False, f"tap search order differs: {error}")
        tap = out["vtap"]
    low, high = cal.kvco_taps(tap)
    kvco = recorder.kvco_counts
    checks.check([t for t, _ in kvco] == [low, high], f"Kvco counted at taps {[t for t, _ in kvco]}, not {[low, high]}")
    if len(kvco) == 2:
        trim, ok = cal.choose_trim(kvco[0][1], kvco[1][1], high - low, word)
        checks.check(ok and trim == out["trim"], f"trim {out['trim']}, calibration.py gives {trim} ({ok})")
    decisions = recorder.decisions
    checks.check(bool(decisions), "no DTC span decision was seen")
    for index, (span, gain, result) in enumerate(decisions):
        expect = cal.scale_gain(gain, cal_word, word)
        checks.check(result == expect, f"scaled G {result}, calibration.py gives {expect}")
        new_span, settled, ok = cal.span_step(span, gain, result)
        following = decisions[index + 1][0] if index + 1 < len(decisions) else None
        if following is not None:
            want = span if settled else new_span
            checks.check(following == want, f"span {following} after decision at span {span}, expected {want}")
        else:
            checks.check(settled and span == out["span"], f"last decision at span {span} not settled ({result})")
    return decisions[-1][2] if decisions else None


def check_physics(bench, nint, frac, checks, gain_tolerance, temperature=None):
    """Calibrated codes against the plant's own curves."""
    params = bench.params
    out, seq = bench.last.out, bench.last.seq
    voltage = lock_voltage(params, out["band"], nint, frac)
    step = params.taps[1] - params.taps[0]
    checks.check(abs(params.taps[out["vtap"]] - voltage) <= 0.75 * step,
                 f"tap {out['vtap']} at {params.taps[out['vtap']]:.3f} V, lock point {voltage:.3f} V")
    ratio = cal.loop_gain_ratio(params, out["band"], out["trim"], voltage)
    checks.check(0.8 <= ratio <= 1.2, f"loop gain {ratio:.3f} of nominal after the trim")
    ideal = ideal_gain(params, out["span"], nint, frac)
    gain = seq["gain"] / 64
    checks.check(abs(gain - ideal) <= gain_tolerance, f"G {gain:.2f}, ideal {ideal:.2f} (within {gain_tolerance:.2f})")
    checks.check(200 <= gain <= 255.98, f"G {gain:.2f} outside 200 to 255")


def check_flags(bench, checks, locked=1, cal_fail=0, cfg_error=0, done=None):
    out, seq = bench.last.out, bench.last.seq
    checks.check(out["locked"] == locked and out["out_en"] == locked, f"locked {out['locked']}, out_en {out['out_en']}")
    checks.check(seq["cal_fail"] == cal_fail, f"cal_fail {seq['cal_fail']}")
    checks.check(seq["cfg_error"] == cfg_error, f"cfg_error {seq['cfg_error']}")
    if done is not None:
        checks.check(seq["done"] == done, f"done {seq['done']}")
    checks.check(bench.plant.preset_faults == 0, f"{bench.plant.preset_faults} presets with the ladder off")


def peak_to_peak(errors):
    return (max(errors) - min(errors)) if errors else float("inf")
