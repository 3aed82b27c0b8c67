"""gm/ID and delay tables of the kit's devices, made by ngspice and written to build/tables.

    python3 -m cadfrac.tables [--corner tt] [--temp 27] [--vdd 1.8]

The tables are built, not committed. Each block's sizes cite the table they came from.
"""

import argparse
import os
import subprocess
import tempfile
from pathlib import Path

import numpy as np

LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
DEVICES = {
    "nfet_01v8": ("n", [0.15, 0.3, 0.5, 1.0]),
    "nfet_01v8_lvt": ("n", [0.15, 0.3, 0.5, 1.0]),
    "pfet_01v8": ("p", [0.15, 0.3, 0.5, 1.0]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1.0]),
}
WIDTH = 5.0  # um; wide enough that the narrow-width effect is small, and the table is given per um


def _run(deck, folder):
    path = Path(folder) / "deck.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=600)
    if done.returncode != 0 or "rror" in done.stdout + done.stderr and "no error" not in done.stdout:
        bad = [line for line in (done.stdout + done.stderr).split("\n") if "rror" in line]
        if done.returncode != 0 or bad:
            raise RuntimeError(f"ngspice failed: {bad[:3] or done.stderr[-500:]}")


def gm_id(device, length, corner, temp, vdd, folder):
    kind, _ = DEVICES[device]
    sign = 1 if kind == "n" else -1
    model = f"sky130_fd_pr__{device}"
    internal = f"@m.xm1.m{model}"
    deck = f"""* gm/ID sweep
.lib {LIBRARY} {corner}
.temp {temp}
.option numdgt=10
vd d 0 {sign * vdd / 2}
vg g 0 0
xm1 d g 0 0 {model} w={WIDTH} l={length} nf=1 ad={WIDTH * 0.29} as={WIDTH * 0.29} pd={2 * WIDTH + 0.58} ps={2 * WIDTH + 0.58}
.control
save all {internal}[id] {internal}[gm] {internal}[gds] {internal}[cgg]
dc vg 0 {sign * vdd} {sign * 0.01}
set wr_singlescale
set wr_vecnames
wrdata table.txt {internal}[id] {internal}[gm] {internal}[gds] {internal}[cgg]
.endc
.end
"""
    _run(deck, folder)
    data = np.loadtxt(Path(folder) / "table.txt", skiprows=1)
    vgs, current, gm, gds, cgg = abs(data[:, 0]), abs(data[:, 1]), abs(data[:, 2]), abs(data[:, 3]), abs(data[:, 4])
    keep = current > 1e-12
    return {"vgs": vgs[keep], "id_per_um": current[keep] / WIDTH, "gm_id": gm[keep] / current[keep], "gm_gds": gm[keep] / gds[keep],
            "ft_ghz": gm[keep] / (2 * np.pi * cgg[keep]) / 1e9}


def inverter_delay(corner, temp, vdd, folder, widths=(0.42, 0.84, 1.68, 3.36)):
    """Fanout-of-four delay of a minimum-length inverter with Wp = 2 Wn, for each Wn."""
    rows = []
    for wn in widths:
        wp = 2 * wn
        cells = "\n".join(
            f"xp{i} o{i + 1} o{i} vdd vdd sky130_fd_pr__pfet_01v8 w={wp * 4 ** min(i, 1)} l=0.15\n"
            f"xn{i} o{i + 1} o{i} 0 0 sky130_fd_pr__nfet_01v8 w={wn * 4 ** min(i, 1)} l=0.15" for i in range(3))
        deck = f"""* FO4 delay
.lib {LIBRARY} {corner}
.temp {temp}
vdd vdd 0 {vdd}
vin o0 0 pulse(0 {vdd} 1n 50p 50p 2n 4n)
{cells}
xl o3 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
.tran 1p 8n
.control
run
meas tran tpr trig v(o1) val={vdd / 2} fall=2 targ v(o2) val={vdd / 2} rise=2
meas tran tpf trig v(o1) val={vdd / 2} rise=2 targ v(o2) val={vdd / 2} fall=2
echo "$&tpr $&tpf" > delay.txt
.endc
.end
"""
        _run(deck, folder)
        rise, fall = map(float, (Path(folder) / "delay.txt").read_text().split())
        rows.append((wn, rise * 1e12, fall * 1e12))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--out", default="build/tables")
    arguments = parser.parse_args()
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    tag = f"{arguments.corner}_{arguments.temp:g}C_{arguments.vdd:g}V"
    with tempfile.TemporaryDirectory() as folder:
        for device, (_, lengths) in DEVICES.items():
            for length in lengths:
                table = gm_id(device, length, arguments.corner, arguments.temp, arguments.vdd, folder)
                name = out / f"gmid_{device}_l{length:g}_{tag}.csv"
                columns = list(table)
                np.savetxt(name, np.column_stack([table[key] for key in columns]), delimiter=",", header=",".join(columns), comments="", fmt="%.6g")
                print(f"wrote {name}")
        rows = inverter_delay(arguments.corner, arguments.temp, arguments.vdd, folder)
        name = out / f"fo4_{tag}.csv"
        np.savetxt(name, np.array(rows), delimiter=",", header="wn_um,rise_ps,fall_ps", comments="", fmt="%.6g")
        print(f"wrote {name}")


if __name__ == "__main__":
    main()
