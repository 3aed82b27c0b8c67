"""The loop bench: the whole PLL on transistors, with the logic in Icarus, through a phase step.

signoff runs it as a command bench, with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER and
SIGNOFF_VDD set. By hand: `make loop CORNER=tt`.
"""

import os
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from cadfrac import lock, logic_build

ROOT = Path(__file__).resolve().parent.parent
PRESETS = ROOT / "benches" / "loop_presets.toml"

REFERENCE_HZ = 50e6
EDGE_S = 100e-12
STEP_S = 1e-9


class BenchError(RuntimeError):
    pass


def reference_pwl(vdd, stop, step_at, step=STEP_S):
    """Corner points of a 50 MHz square wave whose edges move late by step from step_at on."""
    period = 1 / REFERENCE_HZ
    points, cycle = [(0.0, 0.0)], 0
    while True:
        start = period / 4 + cycle * period
        start += step if start >= step_at else 0.0
        if start > stop:
            break
        for at, level in ((start, 0.0), (start + EDGE_S, vdd), (start + period / 2, vdd), (start + period / 2 + EDGE_S, 0.0)):
            points.append((at, level))
        cycle += 1
    return " ".join(f"{at:.5e} {level:g}" for at, level in points)


def deck(settings, vdd, header, netlist):
    codes = settings["codes"]
    stop, step_at = settings["stop_us"] * 1e-6, settings["step_us"] * 1e-6
    max_step = 1 / (settings["steps_per_cycle"] * settings["f_vco_mhz"] * 1e6)
    return f"""* cadfrac loop bench
.include "{header}"
.include "{netlist}"
.include "{ROOT / 'spice' / 'cadfrac_core.spice'}"
.include "{ROOT / 'benches' / 'include' / 'logic.sp'}"

* supply and reference
vsupply vdd 0 {vdd}
vref ref_src 0 pwl({reference_pwl(vdd, stop, step_at)})
rref ref_src ref_in 50

* the PLL and its logic
xcore ref_in clk_out clk_logic early inwin div_toggle p0 p1 p2 p3 ext
+ code0 code1 code2 code3 code4 code5 code6 code7 span0 span1 span2 band0 band1 band2
+ trim0 trim1 trim2 trim3 cp_en preset ladder_en vtap0 vtap1 vtap2 vtap3 vtap4 vco_en div_en pfd_en vdd 0 cadfrac_core
xlogic clk_logic early inwin div_toggle p0 p1 p2 p3 ext
+ code0 code1 code2 code3 code4 code5 code6 code7 span0 span1 span2 band0 band1 band2
+ trim0 trim1 trim2 trim3 cp_en preset ladder_en vtap0 vtap1 vtap2 vtap3 vtap4 vco_en div_en pfd_en vdd 0 logic

* fabric clock load
xfabric clk_out 0 0 vdd vdd fabric_clk sky130_fd_sc_hd__buf_8
cfabric clk_out 0 50f

* KLU cuts the transient's time by about a sixth on this circuit of some 8000 equations.
.option klu

.ic v(xcore.vctrl)={settings['vctrl_preset'] * vdd} v(xcore.vc1)={settings['vctrl_preset'] * vdd}

.control
* With an XSPICE device present ngspice tightens trtol from 7 to 1 for the whole circuit, which costs
* a quarter more time points here. The logic's events sit halfway between detector edges, so the
* analog default is kept.
set xtrtol=7
save clk_logic p0 p1 p2 p3 ext xcore.ref_dtc xcore.fb xcore.mmd_clk xcore.vctrl
tran {max_step / 4:.4g} {stop:.4g} 0 {max_step:.4g}
rusage time totiter tranpoints traniter
let ref_dtc = v(xcore.ref_dtc)
let fb = v(xcore.fb)
let mmd_clk = v(xcore.mmd_clk)
let vctrl = v(xcore.vctrl)
set wr_singlescale
set wr_vecnames
wrdata loop.txt ref_dtc fb mmd_clk v(clk_logic) v(p0) v(p1) v(p2) v(p3) v(ext) vctrl
quit
.endc
.end
"""


def run(folder, settings, vdd, header, netlist):
    folder = Path(folder)
    codes = settings["codes"]
    logic_build.build(folder, **codes)
    (folder / "loop.sp").write_text(deck(settings, vdd, header, netlist))
    log = folder / "ngspice.log"
    started = time.monotonic()
    with log.open("w") as output:
        done = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    wall = time.monotonic() - started
    if done.returncode != 0 or not (folder / "loop.txt").is_file():
        tail = "\n".join(log.read_text(errors="replace").strip().split("\n")[-15:])
        raise BenchError(f"ngspice failed (exit {done.returncode}); see {log}\n{tail}")
    figures = lock.measure(folder / "loop.txt", vdd, codes["nint"], codes["frac"])
    return figures, wall


def main():
    try:
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        sys.exit(f"loop bench: {missing} is not set; run it through signoff (make loop CORNER=tt)")
    presets = tomllib.loads(PRESETS.read_text())
    if corner not in presets:
        sys.exit(f"loop bench: {PRESETS.name} has no presets for corner {corner}")
    try:
        figures, wall = run(folder, presets[corner], vdd, header, netlist)
    except (BenchError, lock.LockError, logic_build.BuildError) as error:
        sys.exit(f"loop bench: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    print(f"wall_time_min = {wall / 60:.2f}")


if __name__ == "__main__":
    main()
