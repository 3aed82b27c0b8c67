"""Closed-loop cases of the logic bench; each records its failed checks."""

import math

import cocotb

from cadfrac.model import calibration as cal
from cadfrac.model.params import LoopParams
from cadfrac_tb import (BAND, CPTRIM, CTRL, DTCGAIN, DTCSPAN, ENABLE, FRAC, FRAC_EN, MANUAL, NINT, STANDBY,
                        STATE, STATES, STATUS, VTAP, Bench, Checks, Recorder, check_flags, check_physics,
                        ideal_gain, peak_to_peak, replay)

COLD_LIMIT = 20000         # cycles from enable to lock on a cold start
PP_LIMIT = 30e-12          # plant phase error p-p, no detector offset
PP_OFFSET_LIMIT = 40e-12   # with 7 ps of static detector offset, which adds the LMS dead zone
GAIN_LIMIT = 1.0           # codes from Tvco / LSB, no detector offset
RELOCK_LIMIT = 400         # cycles from wake to lock
GEAR_CYCLES = 150          # cycles of full pump trim and gear after the pump starts on a wake
ACQUIRE_CYCLES = 4096      # cycles an acquisition waits for lock


def gain_tolerance(params, span, frac, offset):
    """Codes that G may sit from Tvco / LSB.

    A static detector offset leaves sign-data LMS a dead zone: it stops once the residue pattern that a
    G error leaves, |dG| LSB times the spread of r, is within twice the offset. We allow that plus one
    code.
    """
    if not offset:
        return GAIN_LIMIT
    period = cal.FRAC_ONE // math.gcd(frac or cal.FRAC_ONE, cal.FRAC_ONE)
    spread = 1 - 1 / period if period > 1 else 1.0
    return 2 * offset / (params.lsb(span) * spread) + GAIN_LIMIT


def in_state(*names):
    wanted = {STATE[name] for name in names}
    return lambda cycle: cycle.seq["state"] in wanted


async def cold_start(bench, nint, frac, checks, limit=COLD_LIMIT):
    recorder = Recorder()
    bench.watchers.append(recorder)
    await bench.start()
    await bench.write(NINT, nint)
    await bench.write(FRAC, frac)
    await bench.write(CTRL, ENABLE | FRAC_EN)
    taken = await bench.run_until(in_state("LOCKED", "FAIL"), limit)
    locked = taken is not None and bench.last.seq["state"] == STATE["LOCKED"]
    checks.check(locked, f"cold start at {nint} + {frac}/65536 not locked within {limit} cycles "
                         f"(state {STATES[bench.last.seq['state']]})")
    bench.watchers.remove(recorder)
    cocotb.log.info(f"{checks.name}: locked after {taken} cycles, band {bench.last.out['band']} tap "
                    f"{bench.last.out['vtap']} trim {bench.last.out['trim']} span {bench.last.out['span']} "
                    f"G {bench.last.seq['gain'] / 64:.2f}")
    return recorder, locked


async def hold_lock(bench, cycles, checks):
    """Run locked for cycles and return the phase errors and G values seen."""
    bench.keep = cycles
    bench.history.clear()
    await bench.run(cycles)
    lost = [cycle.number for cycle in bench.history if not cycle.out["locked"]]
    checks.check(not lost, f"lock dropped at cycle {lost[:1]} while held")
    return bench.errors(), [cycle.seq["gain"] for cycle in bench.history]


async def channel_case(dut, name, nint, frac, offset=0.0, hold=400, drift_limit=None):
    checks = Checks(name)
    params = LoopParams.nominal()
    params.detector_offset = offset
    bench = Bench(dut, params)
    try:
        recorder, locked = await cold_start(bench, nint, frac, checks)
        if locked:
            replay(recorder, nint, frac, bench.last.out, checks)
            errors, gains = await hold_lock(bench, hold, checks)
            check_physics(bench, nint, frac, checks, gain_tolerance(params, bench.last.out["span"], frac, offset))
            check_flags(bench, checks, done=1)
            limit = PP_OFFSET_LIMIT if offset else PP_LIMIT
            pp = peak_to_peak(errors[-200:])
            checks.check(pp <= limit, f"phase error {pp * 1e12:.1f} ps p-p over 200 cycles")
            if frac == 0:
                checks.check(len(set(gains)) == 1, "G moved on an integer channel, where LMS is frozen")
            if drift_limit is not None:
                drift = (max(gains) - min(gains)) / 64
                checks.check(drift <= drift_limit, f"G moved {drift:.2f} codes while locked (slow ramp)")
            cocotb.log.info(f"{name}: p-p {pp * 1e12:.1f} ps, G {bench.last.seq['gain'] / 64:.2f} ideal "
                            f"{ideal_gain(params, bench.last.out['span'], nint, frac):.2f}")
    finally:
        checks.save()


# cold starts

@cocotb.test()
async def cold_12_37(dut):
    await channel_case(dut, "cold_12_37", 12, 24248)


@cocotb.test()
async def cold_13_25(dut):
    await channel_case(dut, "cold_13_25", 13, 16384)


@cocotb.test()
async def cold_14_50(dut):
    await channel_case(dut, "cold_14_50", 14, 32768)


@cocotb.test()
async def cold_15_75(dut):
    await channel_case(dut, "cold_15_75", 15, 49152)


@cocotb.test()
async def cold_12_00(dut):
    await channel_case(dut, "cold_12_00", 12, 0)


@cocotb.test()
async def cold_14_00(dut):
    await channel_case(dut, "cold_14_00", 14, 0)


@cocotb.test()
async def cold_16_00(dut):
    await channel_case(dut, "cold_16_00", 16, 0)


# fractions with a static detector offset; the residue pairing shows here

@cocotb.test()
async def offset_0_25(dut):
    await channel_case(dut, "offset_0_25", 13, 16384, offset=7e-12, hold=1500)


@cocotb.test()
async def offset_0_37(dut):
    await channel_case(dut, "offset_0_37", 13, 24248, offset=7e-12, hold=1500)


@cocotb.test()
async def offset_0_50(dut):
    await channel_case(dut, "offset_0_50", 13, 32768, offset=7e-12, hold=1500)


@cocotb.test()
async def offset_0_75(dut):
    await channel_case(dut, "offset_0_75", 13, 49152, offset=7e-12, hold=1500)


# near-integer channels: the slow-ramp rule must keep the offset from sweeping G

@cocotb.test()
async def offset_frac_1(dut):
    await channel_case(dut, "offset_frac_1", 14, 1, offset=7e-12, hold=3000, drift_limit=0.25)


@cocotb.test()
async def offset_frac_4(dut):
    await channel_case(dut, "offset_frac_4", 14, 4, offset=7e-12, hold=3000, drift_limit=0.25)


@cocotb.test()
async def offset_frac_16(dut):
    await channel_case(dut, "offset_frac_16", 14, 16, offset=7e-12, hold=5000, drift_limit=0.25)


# manual mode as the loop bench drives it, and refused channels

async def manual_start(bench, nint, frac, codes, gain, checks, watch=None, lock=True):
    await bench.start()
    await bench.write(VTAP, codes.tap)
    await bench.write(CTRL, MANUAL | (FRAC_EN if frac else 0))
    for word, value in ((NINT, nint), (FRAC, frac), (BAND, codes.band), (CPTRIM, codes.trim),
                        (DTCSPAN, codes.span), (DTCGAIN, gain)):
        await bench.write(word, value)
        checks.check(bench.last.out["preset"] and bench.last.out["ladder_en"],
                     "manual preset not held while the codes are written")
    if watch:
        bench.watchers.append(watch)
    await bench.write(CTRL, MANUAL | (FRAC_EN if frac else 0) | ENABLE)
    if lock:
        taken = await bench.run_until(lambda cycle: cycle.out["locked"], 300)
        checks.check(taken is not None, "manual start not locked within 300 cycles of enable")


@cocotb.test()
async def manual_mode(dut):
    checks = Checks("manual_mode")
    params = LoopParams.nominal()
    bench = Bench(dut, params)
    nint, frac = 12, 24248
    codes = cal.calibrate(params, nint, frac)
    gain = round(64 * ideal_gain(params, codes.span, nint, frac))
    edges = {}

    def watch(cycle):
        for name in ("vco_en", "div_en", "cp_en", "pfd_en"):
            if cycle.out[name] and name not in edges:
                edges[name] = cycle.number
        if "preset_off" not in edges and not cycle.out["preset"]:
            edges["preset_off"] = cycle.number
        if "ladder_off" not in edges and not cycle.out["ladder_en"]:
            edges["ladder_off"] = cycle.number
        if "gear" not in edges and cycle.out["gear"]:
            edges["gear"] = cycle.number

    try:
        await manual_start(bench, nint, frac, codes, gain, checks, watch)
        checks.check(edges.get("vco_en") == edges.get("div_en"), f"ring and divider start apart: {edges}")
        checks.check(edges.get("cp_en") == edges.get("pfd_en") == edges.get("vco_en", -9) + 2,
                     f"pump and detector not two cycles after the ring: {edges}")
        checks.check(edges.get("preset_off") == edges.get("ladder_off") == edges.get("cp_en"),
                     f"preset not released as the loop closes: {edges}")
        errors, gains = await hold_lock(bench, 1000, checks)
        checks.check("gear" not in edges, f"gear set at a manual start, cycle {edges.get('gear')}")
        out = bench.last.out
        checks.check((out["band"], out["trim"], out["span"], out["vtap"]) ==
                     (codes.band, codes.trim, codes.span, codes.tap), f"manual codes changed: {out}")
        checks.check(set(gains) == {gain}, f"G moved in manual mode: {sorted(set(gains))[:4]}")
        pp = peak_to_peak(errors[-200:])
        checks.check(pp <= PP_LIMIT, f"phase error {pp * 1e12:.1f} ps p-p in manual mode")
        check_flags(bench, checks, done=0)

        # refused channels change nothing
        for word, value, text in ((NINT, 11, "NINT 11"), (NINT, 17, "NINT 17"), (NINT, 16, "NINT 16 with a fraction")):
            await bench.write(word, value)
            status = await bench.read(STATUS)
            checks.check(status & 8, f"{text} did not set cfg_error")
            checks.check(await bench.read(NINT) == nint and await bench.read(FRAC) == frac,
                         f"{text} changed the channel")
            await bench.write(STATUS, 8)
            checks.check(not (await bench.read(STATUS)) & 8, "cfg_error did not clear")
            errors, _ = await hold_lock(bench, 100, checks)
            checks.check(peak_to_peak(errors) <= PP_LIMIT, f"{text} disturbed the loop")
    finally:
        checks.save()


@cocotb.test()
async def frac_refused_at_16(dut):
    checks = Checks("frac_refused_at_16")
    params = LoopParams.nominal()
    bench = Bench(dut, params)
    codes = cal.calibrate(params, 16, 0)
    gain = round(64 * ideal_gain(params, codes.span, 16, 0))
    try:
        await manual_start(bench, 16, 0, codes, gain, checks)
        await bench.write(FRAC, 100)
        checks.check((await bench.read(STATUS)) & 8, "a fraction at NINT 16 did not set cfg_error")
        checks.check(await bench.read(FRAC) == 0, "a fraction at NINT 16 was taken")
        await hold_lock(bench, 100, checks)
    finally:
        checks.save()


# wake gear: full pump trim and half of R1 for the first cycles after a wake

@cocotb.test()
async def wake_gear(dut):
    checks = Checks("wake_gear")
    params = LoopParams.nominal()
    bench = Bench(dut, params)
    # an integer channel, whose calibration restarts the loop through the same preset as a wake
    nint, frac = 16, 0
    control = ENABLE | FRAC_EN
    geared = []
    bench.watchers.append(lambda cycle: cycle.out["gear"] and geared.append(STATES[cycle.seq["state"]]))
    try:
        _, locked = await cold_start(bench, nint, frac, checks)
        if not locked:
            return
        await hold_lock(bench, 300, checks)
        checks.check(not geared, f"gear set during calibration or lock, in {sorted(set(geared))}")
        trim = bench.last.out["trim"]
        checks.check(await bench.read(CPTRIM) == trim, "trim port differs from CPTRIM in lock")

        await bench.write(CTRL, control | STANDBY)
        await bench.run_until(in_state("STANDBY"), 10)
        await bench.run(20)
        bench.keep = 1000
        bench.history.clear()
        await bench.write(CTRL, control)
        taken = await bench.run_until(lambda cycle: cycle.out["locked"], RELOCK_LIMIT)
        checks.check(taken is not None, f"no relock within {RELOCK_LIMIT} cycles of a wake with the gear")
        await bench.run(300)
        history = bench.history
        pump = next((k for k, cycle in enumerate(history) if cycle.out["cp_en"]), None)
        gear = [k for k, cycle in enumerate(history) if cycle.out["gear"]]
        checks.check(pump is not None and gear == list(range(pump, pump + GEAR_CYCLES)),
                     f"gear high {len(gear)} cycles from {gear[:1]}, pump on at {pump}")
        full = [k for k in gear if history[k].out["trim"] == 15]
        checks.check(full == gear, f"trim below 15 on {len(gear) - len(full)} gear cycles")
        others = {cycle.out["trim"] for k, cycle in enumerate(history) if k not in gear}
        checks.check(others == {trim}, f"trim {sorted(others)} outside the gear, calibrated {trim}")
        lock_at = next((k for k, cycle in enumerate(history) if cycle.out["locked"]), len(history))
        dropped = [cycle.number for cycle in history[lock_at:] if not cycle.out["locked"]]
        checks.check(not dropped, f"lock dropped at cycle {dropped[:1]} after the relock")
        errors = [cycle.error for cycle in history[-200:] if cycle.error is not None]
        pp = peak_to_peak(errors)
        checks.check(pp <= PP_LIMIT, f"phase error {pp * 1e12:.1f} ps p-p once the gear is off")
        checks.check(bench.last.seq["state"] == STATE["LOCKED"], "not locked after the gear")
        cocotb.log.info(f"wake_gear: relocked {taken} cycles after wake, pump at {pump}, trim {trim}")
    finally:
        checks.save()


# lock detector counts on directed inwin patterns

@cocotb.test()
async def lock_counts(dut):
    checks = Checks("lock_counts")
    params = LoopParams.nominal()
    bench = Bench(dut, params)
    nint, frac = 13, 16384
    codes = cal.calibrate(params, nint, frac)
    gain = round(64 * ideal_gain(params, codes.span, nint, frac))

    # The value driven at step k is sampled at the edge after it: a flop it sets shows at step k + 1,
    # and locked, which the sequencer takes from the detector, at step k + 2.
    def locked(cycles):
        return [cycle.out["locked"] for cycle in cycles]

    try:
        bench.inwin = 0
        await manual_start(bench, nint, frac, codes, gain, checks, lock=False)
        taken = await bench.run_until(lambda cycle: cycle.out["pfd_en"], 40)
        checks.check(taken is not None, "pfd_en did not rise after a manual enable")
        await bench.drive_inwin([0] * 8)

        seen = await bench.drive_inwin([1] * 63 + [0] * 4)
        checks.check(not any(locked(seen)), f"lock declared on 63 hits, locked {locked(seen)[60:]}")

        seen = await bench.drive_inwin([1] * 80)
        first = locked(seen).index(1) if any(locked(seen)) else None
        checks.check(first == 65, f"locked rose at step {first} of 64 hits, not 65")
        checks.check(all(locked(seen)[65:]), "lock dropped while inwin stayed high")

        for pattern in ([0, 0, 0, 1], [0, 1, 0, 0, 1], [0, 0, 1, 0, 0, 0, 1]):
            seen = await bench.drive_inwin(pattern + [1] * 4)
            checks.check(all(locked(seen)), f"lock lost on misses {pattern}, which end in a hit")

        seen = await bench.drive_inwin([0] * 8)
        checks.check(locked(seen)[:6] == [1, 1, 1, 1, 0, 0], f"four misses gave locked {locked(seen)}")
        checks.check(bench.last.seq["lost"] == 1, "STATUS.lost not set by the fourth miss")
        checks.check(not bench.last.out["out_en"], "out_en still high once lock is lost")

        seen = await bench.drive_inwin([1] * 70)
        first = locked(seen).index(1) if any(locked(seen)) else None
        checks.check(first == 65, f"relock at step {first} of 64 hits, not 65")
    finally:
        checks.save()


# loss of lock, stale inwin at wake

@cocotb.test()
async def stopped_divider(dut):
    checks = Checks("stopped_divider")
    params = LoopParams.nominal()
    bench = Bench(dut, params)
    nint, frac = 13, 16384
    try:
        recorder, locked = await cold_start(bench, nint, frac, checks)
        if locked:
            first = dict(bench.last.out)
            await bench.run(100)
            bench.plant.stop_divider()
            taken = await bench.run_until(lambda cycle: not cycle.out["locked"], 20)
            checks.check(taken is not None and taken <= 5, f"lock lost {taken} cycles after fb stopped, 5 allowed")
            checks.check(not bench.last.out["out_en"], "out_en still high once lock is lost")
            taken = await bench.run_until(in_state("BAND"), 5)
            checks.check(taken is not None, "lost lock did not restart the band search")
            checks.check(bench.last.seq["lost"] == 1, "STATUS.lost not set")
            await bench.run(20)
            bench.plant.stop_divider(False)
            recorder, locked = await cold_start_continue(bench, checks)
            if locked:
                replay(recorder, nint, frac, bench.last.out, checks)
                out = bench.last.out
                checks.check(out["band"] == first["band"] and abs(out["vtap"] - first["vtap"]) <= 1,
                             f"recalibration found band {out['band']} tap {out['vtap']}, first {first['band']} {first['vtap']}")
    finally:
        checks.save()


async def cold_start_continue(bench, checks, limit=COLD_LIMIT):
    recorder = Recorder()
    bench.watchers.append(recorder)
    taken = await bench.run_until(in_state("LOCKED", "FAIL"), limit)
    bench.watchers.remove(recorder)
    locked = taken is not None and bench.last.seq["state"] == STATE["LOCKED"]
    checks.check(locked, f"recalibration not locked within {limit} cycles")
    return recorder, locked


@cocotb.test()
async def stale_inwin_wake(dut):
    checks = Checks("stale_inwin_wake")
    params = LoopParams.nominal()
    bench = Bench(dut, params)
    nint, frac = 13, 16384
    codes = cal.calibrate(params, nint, frac)
    gain = round(64 * ideal_gain(params, codes.span, nint, frac))
    control = MANUAL | FRAC_EN | ENABLE
    try:
        await manual_start(bench, nint, frac, codes, gain, checks)
        await bench.run(50)
        await bench.write(CTRL, control | STANDBY)
        taken = await bench.run_until(in_state("STANDBY"), 10)
        checks.check(taken is not None, "standby not entered")
        bench.plant.stop_divider()
        await bench.run(20)
        checks.check(bench.plant.inwin == 1, "the held inwin is not stale in standby")
        await bench.write(CTRL, control)
        bench.keep = 400
        bench.history.clear()
        await bench.run(400)
        checks.check(not any(cycle.out["locked"] or cycle.out["out_en"] for cycle in bench.history),
                     "lock declared at wake with fb stopped")
        bench.plant.stop_divider(False)
        taken = await bench.run_until(lambda cycle: cycle.out["locked"], RELOCK_LIMIT)
        checks.check(taken is not None, "no relock once fb runs again")

        # a normal wake declares lock no sooner than 64 cycles after the detector runs
        await bench.write(CTRL, control | STANDBY)
        await bench.run_until(in_state("STANDBY"), 10)
        await bench.run(20)
        await bench.write(CTRL, control)
        bench.history.clear()
        taken = await bench.run_until(lambda cycle: cycle.out["locked"], RELOCK_LIMIT)
        enabled = next((cycle.number for cycle in bench.history if cycle.out["pfd_en"]), None)
        checks.check(taken is not None and enabled is not None and bench.last.number - enabled >= 64,
                     f"lock declared {None if enabled is None else bench.last.number - enabled} cycles after pfd_en")
    finally:
        checks.save()


# an acquisition that never sees inwin: wake time-out, then bounded retries

def runs(cycles, state):
    """Lengths of the stretches of cycles spent in state."""
    lengths, length = [], 0
    for cycle in cycles:
        if cycle.seq["state"] == STATE[state]:
            length += 1
        elif length:
            lengths.append(length)
            length = 0
    return lengths + ([length] if length else [])


@cocotb.test()
async def wake_timeout(dut):
    checks = Checks("wake_timeout")
    params = LoopParams.nominal()
    bench = Bench(dut, params)
    nint, frac = 14, 32768
    control = ENABLE | FRAC_EN
    try:
        _, locked = await cold_start(bench, nint, frac, checks)
        if not locked:
            return
        await bench.write(CTRL, control | STANDBY)
        await bench.run_until(in_state("STANDBY"), 10)
        await bench.run(20)
        bench.inwin = 0
        bench.keep = 3 * COLD_LIMIT
        bench.history.clear()
        await bench.write(CTRL, control)
        taken = await bench.run_until(in_state("BAND"), ACQUIRE_CYCLES + 100)
        checks.check(taken is not None, "the wake did not time out into the band search")
        pfd = [cycle.out["pfd_en"] for cycle in bench.history]
        on = pfd.index(1) if 1 in pfd else None
        width = pfd[on:].index(0) if on is not None and 0 in pfd[on:] else None
        checks.check(width == ACQUIRE_CYCLES, f"the wake's detector ran {width} cycles, not {ACQUIRE_CYCLES}")
        await bench.run(1)
        checks.check(bench.last.seq["lost"] == 1, "STATUS.lost not set by the time-out")

        taken = await bench.run_until(in_state("FAIL", "LOCKED"), 2 * COLD_LIMIT)
        checks.check(taken is not None and bench.last.seq["state"] == STATE["FAIL"],
                     f"retries did not end in FAIL (state {STATES[bench.last.seq['state']]})")
        acquisitions = runs(bench.history, "ACQUIRE")
        searches = len(runs(bench.history, "BAND"))
        checks.check(acquisitions == [ACQUIRE_CYCLES] * 3, f"acquisitions of {acquisitions} cycles, not 3 of {ACQUIRE_CYCLES}")
        checks.check(searches == 2, f"{searches} band searches, not 2")
        await bench.run(3)
        out, seq = bench.last.out, bench.last.seq
        checks.check(seq["cal_fail"] == 1 and seq["done"] == 0, f"cal_fail {seq['cal_fail']} done {seq['done']}")
        running = [name for name in ("vco_en", "div_en", "cp_en", "pfd_en", "preset", "ladder_en", "out_en",
                                     "locked", "gear") if out[name]]
        checks.check(not running, f"still driven after the retries: {running}")
    finally:
        checks.save()


# calibration that can't succeed

async def failing_case(dut, name, params, nint, frac, reason, stage):
    checks = Checks(name)
    bench = Bench(dut, params)
    try:
        expect = cal.calibrate(params, nint, frac)
        checks.check(not expect.ok and reason in expect.reason, f"calibration.py gives {expect.ok} {expect.reason}")
        visited = set()
        bench.watchers.append(lambda cycle: visited.add(STATES[cycle.seq["state"]]))
        await bench.start()
        await bench.write(NINT, nint)
        await bench.write(FRAC, frac)
        await bench.write(CTRL, ENABLE | FRAC_EN)
        taken = await bench.run_until(in_state("FAIL", "LOCKED"), COLD_LIMIT)
        checks.check(taken is not None and bench.last.seq["state"] == STATE["FAIL"], "calibration did not stop")
        checks.check(stage in visited, f"failed before {stage}: {sorted(visited)}")
        await bench.run(3)
        out, seq = bench.last.out, bench.last.seq
        checks.check(seq["cal_fail"] == 1 and seq["done"] == 0, f"cal_fail {seq['cal_fail']} done {seq['done']}")
        running = [name for name in ("vco_en", "div_en", "cp_en", "pfd_en", "preset", "ladder_en", "out_en",
                                     "locked") if out[name]]
        checks.check(not running, f"still driven after the failure: {running}")
        await bench.write(CTRL, 0)
        await bench.run(2)
        checks.check(bench.last.seq["state"] == STATE["OFF"], "enable low did not leave the failure")
        return bench
    finally:
        checks.save()


@cocotb.test()
async def cal_fail_band(dut):
    params = LoopParams.nominal()
    params.tuning_hz = [[hertz * 0.6 for hertz in band] for band in params.tuning_hz]
    await failing_case(dut, "cal_fail_band", params, 16, 0, "band", "BRACKET")


@cocotb.test()
async def cal_fail_trim(dut):
    params = LoopParams.nominal()
    middle = 0.45 * params.vdd
    params.tuning_hz = [[470e6 * 1.13 ** band * math.exp(-0.9 * (v - middle)) for v in volts]
                        for band, volts in enumerate(params.tuning_vctrl)]
    await failing_case(dut, "cal_fail_trim", params, 14, 32768, "trim", "TRIM")


@cocotb.test()
async def cal_fail_span(dut):
    params = LoopParams.nominal()
    params.dtc_lsb = [lsb * 2 for lsb in params.dtc_lsb]
    await failing_case(dut, "cal_fail_span", params, 12, 24248, "DTC", "DTC")


# temperature: calibrate at one end, hold lock across the range, wake at the other end

async def temperature_case(dut, name, start, end, nint=14, frac=32768, ramp=20000):
    checks = Checks(name)
    params = LoopParams.nominal()
    params.temperature = start
    bench = Bench(dut, params)
    try:
        recorder, locked = await cold_start(bench, nint, frac, checks)
        if not locked:
            return
        replay(recorder, nint, frac, bench.last.out, checks)
        first = dict(bench.last.out)
        bench.keep = ramp
        bench.history.clear()
        for k in range(ramp):
            params.temperature = start + (end - start) * k / ramp
            await bench.step()
        params.temperature = end
        dropped = [cycle.number for cycle in bench.history if not cycle.out["locked"]]
        checks.check(not dropped, f"lock dropped while the die went from {start} to {end} C")
        worst = max(abs(error) for error in bench.errors())
        checks.check(worst < params.window, f"phase error reached {worst * 1e12:.0f} ps during the ramp")
        voltage = bench.plant.vctrl
        checks.check(params.taps[0] <= voltage <= params.taps[-1], f"vctrl {voltage:.3f} V left the window")

        await bench.write(CTRL, ENABLE | FRAC_EN | STANDBY)
        await bench.run_until(in_state("STANDBY"), 10)
        await bench.run(50)
        visited = set()
        bench.watchers.append(lambda cycle: visited.add(STATES[cycle.seq["state"]]))
        await bench.write(CTRL, ENABLE | FRAC_EN)
        taken = await bench.run_until(in_state("LOCKED"), RELOCK_LIMIT)
        checks.check(taken is not None, f"no relock within {RELOCK_LIMIT} cycles of a wake at {end} C")
        gear = await bench.run_until(lambda cycle: not cycle.out["gear"], GEAR_CYCLES + 1)
        checks.check(gear is not None, "gear still high 150 cycles after relock")
        checks.check(bench.last.out["locked"] == 1, "lock dropped as the gear ended")
        checks.check("BAND" not in visited, "wake went back to the band search")
        out = bench.last.out
        checks.check((out["band"], out["vtap"], out["trim"], out["span"]) ==
                     (first["band"], first["vtap"], first["trim"], first["span"]), "codes changed across the wake")
        cocotb.log.info(f"{name}: relocked {taken} cycles after wake, vctrl {bench.plant.vctrl:.3f} V, "
                        f"tap {params.taps[out['vtap']]:.3f} V")
    finally:
        checks.save()


@cocotb.test()
async def temperature_cold_to_hot(dut):
    await temperature_case(dut, "temperature_cold_to_hot", -40.0, 125.0)


@cocotb.test()
async def temperature_hot_to_cold(dut):
    await temperature_case(dut, "temperature_hot_to_cold", 125.0, -40.0)


# standby and wake, 100 times, with every kept code checked

@cocotb.test()
async def standby_100(dut):
    checks = Checks("standby_100")
    params = LoopParams.nominal()
    bench = Bench(dut, params)
    nint, frac = 15, 49152
    control = ENABLE | FRAC_EN
    try:
        recorder, locked = await cold_start(bench, nint, frac, checks)
        if not locked:
            return
        kept = {word: await bench.read(word) for word in (NINT, FRAC, BAND, CPTRIM, DTCSPAN, VTAP)}
        ports = {name: bench.last.out[name] for name in ("band", "trim", "span", "vtap")}
        misses = []
        for round_number in range(100):
            falls = {}

            def watch(cycle):
                for name in ("out_en", "cp_en", "pfd_en", "div_en", "vco_en"):
                    if not cycle.out[name] and name not in falls:
                        falls[name] = cycle.number

            bench.watchers.append(watch)
            await bench.write(CTRL, control | STANDBY)
            taken = await bench.run_until(in_state("STANDBY"), 10)
            bench.watchers.remove(watch)
            order = [falls.get(name, 10 ** 9) for name in ("out_en", "cp_en", "div_en", "vco_en")]
            if taken is None or order != sorted(order) or len(set(order)) != 4:
                misses.append(f"round {round_number}: standby order {falls}")
            gain = bench.last.seq["gain"]
            bench.keep = 30
            bench.history.clear()
            await bench.run(20)
            if any(cycle.out[name] for cycle in bench.history for name in
                   ("vco_en", "div_en", "cp_en", "pfd_en", "out_en", "preset", "ladder_en")):
                misses.append(f"round {round_number}: something driven in standby")
            await bench.write(CTRL, control)
            bench.history.clear()
            bench.keep = RELOCK_LIMIT + 10
            taken = await bench.run_until(lambda cycle: cycle.out["locked"], RELOCK_LIMIT)
            if taken is None:
                misses.append(f"round {round_number}: no relock")
            history = bench.history
            presets = [cycle.out["preset"] and cycle.out["ladder_en"] for cycle in history]
            ring = next((k for k, cycle in enumerate(history) if cycle.out["vco_en"]), None)
            if ring is None or ring < 25 or not all(presets[:ring]):
                misses.append(f"round {round_number}: ring started {ring} cycles into the wake preset")
            closing = next((k for k, cycle in enumerate(history) if cycle.out["pfd_en"]), len(history))
            if any(cycle.seq["gain"] != gain for cycle in history[:closing + 1]):
                misses.append(f"round {round_number}: G changed across standby")
            if any(cycle.out["out_en"] and not cycle.out["locked"] for cycle in history):
                misses.append(f"round {round_number}: out_en before lock")
            await bench.run_until(lambda cycle: not cycle.out["gear"], GEAR_CYCLES + 1)
            gear = [k for k, cycle in enumerate(bench.history) if cycle.out["gear"]]
            full = [k for k, cycle in enumerate(bench.history) if cycle.out["trim"] == 15]
            pump = next((k for k, cycle in enumerate(bench.history) if cycle.out["cp_en"]), None)
            if pump is None or gear != list(range(pump, pump + GEAR_CYCLES)) or (full != gear and ports["trim"] != 15):
                misses.append(f"round {round_number}: gear on {len(gear)} cycles from {gear[:1]}, pump at {pump}")
            if not bench.last.out["locked"]:
                misses.append(f"round {round_number}: lock dropped as the gear ended")
            now = {name: bench.last.out[name] for name in ports}
            if now != ports:
                misses.append(f"round {round_number}: codes {now}, kept {ports}")
            if round_number % 10 == 9:
                read = {word: await bench.read(word) for word in kept}
                if read != kept:
                    misses.append(f"round {round_number}: registers {read}, kept {kept}")
            await bench.run(10)
        checks.check(not misses, f"{len(misses)} standby rounds missed: {misses[:3]}")
        checks.check(bench.last.out["locked"] == 1, "not locked after the last wake")
    finally:
        checks.save()
