"""Reset test: every output known after reset and while the reference is absent."""

import json
import os
import random

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.types import LogicArray

from cadfrac_tb import CTRL, ENABLE, FRAC, FRAC_EN, MANUAL, NINT, OUTPUT_FIELDS, Checks

PORTS = ("outputs", "prdata", "pready", "pslverr")


def unknown_ports(dut):
    """Output ports (fields of the packed vector, and the APB outputs) holding an X or Z bit."""
    found = []
    value = str(dut.outputs.value)
    position = 0
    for name, width in OUTPUT_FIELDS:
        if any(bit not in "01" for bit in value[position:position + width]):
            found.append(name)
        position += width
    for name in PORTS[1:]:
        if not getattr(dut, name).value.is_resolvable:
            found.append(name)
    return found


@cocotb.test()
async def reset_and_absent_reference(dut):
    checks = Checks("reset_and_absent_reference")
    unknowns = 0
    finished = False

    def count(stage):
        nonlocal unknowns
        ports = unknown_ports(dut)
        unknowns += len(ports)
        checks.check(not ports, f"{stage}: unknown {ports}")

    async def clocked(cycles, sense=None):
        for _ in range(cycles):
            await FallingEdge(dut.clk_logic)
            dut.sense.value = random.getrandbits(3) if sense is None else sense
            count("running")

    async def write(word, value):
        await FallingEdge(dut.clk_logic)
        dut.psel.value, dut.pwrite.value, dut.penable.value = 1, 1, 0
        dut.paddr.value, dut.pwdata.value = word * 4, value
        await FallingEdge(dut.clk_logic)
        dut.penable.value = 1
        await FallingEdge(dut.clk_logic)
        dut.psel.value, dut.penable.value, dut.pwrite.value = 0, 0, 0

    random.seed(3)
    try:
        # reset asserted with no reference, the detector flags unknown
        dut.clock_run.value = 0
        dut.rst_n.value = 0
        for name in ("psel", "penable", "pwrite", "paddr", "pwdata"):
            getattr(dut, name).value = 0
        dut.sense.value = LogicArray("XXX")
        await Timer(1, unit="ns")
        count("reset, no clock")
        await Timer(200, unit="ns")
        count("reset held, no clock")
        dut.rst_n.value = 1
        await Timer(200, unit="ns")
        count("reset released, no clock")
        checks.check(dut.dut.rst_sync_n.value == 0, "the logic left reset with no clock edge")

        # the synchronised reset lets go on the second rising edge
        dut.clock_run.value = 1
        released = None
        for edge in range(1, 4):
            await RisingEdge(dut.clk_logic)
            await Timer(1, unit="ns")
            if released is None and dut.dut.rst_sync_n.value == 1:
                released = edge
        checks.check(released == 2, f"reset released at rising edge {released}, not 2")

        # automatic calibration on arbitrary detector flags
        await clocked(20, sense=0)
        await write(NINT, 13)
        await write(FRAC, 16384)
        await write(CTRL, ENABLE | FRAC_EN)
        await clocked(3000)

        # reference absent mid-calibration, with the flags unknown again
        await FallingEdge(dut.clk_logic)
        dut.clock_run.value = 0
        dut.sense.value = LogicArray("XXX")
        for _ in range(5):
            await Timer(200, unit="ns")
            count("reference absent")
        dut.rst_n.value = 0
        await Timer(1, unit="ns")
        count("reset with the reference absent")
        checks.check(dut.dut.rst_sync_n.value == 0, "reset not asserted at once with the reference absent")
        dut.rst_n.value = 1
        await Timer(100, unit="ns")
        count("released with the reference absent")

        # manual start, then the reference goes away while the loop runs
        dut.clock_run.value = 1
        await clocked(5, sense=0)
        await write(CTRL, MANUAL)
        await write(CTRL, MANUAL | ENABLE)
        await clocked(200)
        dut.clock_run.value = 0
        dut.sense.value = LogicArray("XXX")
        await Timer(1000, unit="ns")
        count("reference absent in manual mode")
        finished = True
    finally:
        checks.save()
        folder = os.environ.get("CADFRAC_RESULTS")
        if folder:
            with open(os.path.join(folder, "reset_unknowns.json"), "w") as handle:
                json.dump({"reset_unknowns": unknowns, "finished": finished}, handle)
