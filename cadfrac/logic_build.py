"""Compile the logic and its co-simulation wrapper into DIR/logic.vvp for d_cosim."""

import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PRESETS = ("nint", "frac", "band", "cptrim", "dtcspan", "g", "vtap")
BENCH = ("release_ps", "hold_preset", "preload", "close_late", "out_at_release")


class BuildError(RuntimeError):
    pass


def sources():
    files = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "tb" / "cosim_top.sv"]
    missing = [str(path) for path in files if not path.is_file()]
    if missing or len(files) < 2:
        raise BuildError(f"logic sources missing: {missing or 'rtl/*.sv'}")
    return files


def build(out, nint, frac, band=0, cptrim=8, dtcspan=0, g=0, vtap=0, release_ps=-1, hold_preset=0, preload=0,
          close_late=0, out_at_release=0):
    """Run iverilog and return the path of the compiled logic.

    release_ps >= 0 starts the ring and divider that long after a reference edge, hold_preset keeps the
    ladder off so that a run started in lock keeps its initial control voltages, preload forces the
    registers instead of writing them over APB, close_late holds the pump and detector off for that
    many more logic cycles, and out_at_release enables the output buffer with the ring instead of at lock.
    """
    values = dict(nint=nint, frac=frac, band=band, cptrim=cptrim, dtcspan=dtcspan, g=g, vtap=vtap,
                  release_ps=release_ps, hold_preset=hold_preset, preload=preload,
                  close_late=close_late, out_at_release=out_at_release)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    # ngspice lowers the case of sim_args, so the file name stays lower case
    target = out / "logic.vvp"
    if target.exists():
        target.unlink()
    command = ["iverilog", "-g2012", "-s", "cosim_top", "-o", str(target)]
    command += [f"-Pcosim_top.{name.upper()}={int(value)}" for name, value in values.items()]
    command += [str(path) for path in sources()]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise BuildError(f"iverilog failed ({result.returncode}):\n{result.stdout}{result.stderr}")
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--nint", type=int, required=True)
    parser.add_argument("--frac", type=int, required=True)
    parser.add_argument("--band", type=int, default=0)
    parser.add_argument("--cptrim", type=int, default=8)
    parser.add_argument("--dtcspan", type=int, default=0)
    parser.add_argument("--g", type=int, default=0, help="DTC gain, 8 integer and 6 fraction bits")
    parser.add_argument("--vtap", type=int, default=0)
    parser.add_argument("--release-ps", type=int, default=-1, help="start ring and divider this long after a reference edge")
    parser.add_argument("--hold-preset", type=int, default=0, help="1 keeps the ladder preset off")
    parser.add_argument("--preload", type=int, default=0, help="1 forces the registers instead of bus writes")
    parser.add_argument("--close-late", type=int, default=0, help="logic cycles that the pump and detector start late")
    parser.add_argument("--out-at-release", type=int, default=0, help="1 enables the output buffer with the ring")
    args = parser.parse_args(argv)
    try:
        target = build(args.out, **{name: getattr(args, name) for name in PRESETS + BENCH})
    except BuildError as error:
        print(error, file=sys.stderr)
        return 1
    print(target)
    return 0


if __name__ == "__main__":
    sys.exit(main())
