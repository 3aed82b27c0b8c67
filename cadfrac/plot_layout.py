"""Plot the drawn DTC from its GDS, naming the file and the commit it was drawn from."""

import argparse
import subprocess
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# drawn from the bottom up
SHOWN = [
    ((64, 20), "nwell", "#d8d0a0"),
    ((65, 20), "diff", "#3c9d3c"),
    ((66, 20), "poly", "#c03030"),
    ((68, 20), "met1", "#4060d0"),
    ((69, 20), "met2", "#d070d0"),
    ((70, 20), "met3", "#40b0b0"),
    ((89, 44), "capm", "#e09020"),
    ((71, 20), "met4", "#606060"),
]


def read_layers(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"{path}: no GDS (run make build/gds/dtc.gds first)")
    library = gdstk.read_gds(str(path))
    tops = library.top_level()
    if len(tops) != 1:
        raise SystemExit(f"{path}: expected one top cell, found {len(tops)}")
    flat = tops[0].copy(tops[0].name + "_flat").flatten()
    layers = {key: [] for key, _, _ in SHOWN}
    for polygon in flat.polygons:
        key = (polygon.layer, polygon.datatype)
        if key in layers:
            layers[key].append(polygon.points)
    if not any(layers.values()):
        raise SystemExit(f"{path}: none of the plotted layers is drawn")
    return tops[0].name, flat.bounding_box(), layers


def commit_name():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit("git rev-parse failed: " + result.stderr.strip())
    dirty = subprocess.run(["git", "status", "--porcelain", "layout"], capture_output=True, text=True).stdout
    return result.stdout.strip() + (" (layout/ changed since)" if dirty.strip() else "")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", type=Path, default=Path("build/gds/dtc.gds"))
    parser.add_argument("--out", type=Path, default=Path("doc/plots/dtc_layout.png"))
    args = parser.parse_args()
    name, ((x0, y0), (x1, y1)), layers = read_layers(args.gds)

    figure, axes = plt.subplots(figsize=(6.4, 5.2), dpi=110)
    for key, label, colour in SHOWN:
        if layers[key]:
            axes.add_collection(PolyCollection(layers[key], facecolors=colour, edgecolors="none", alpha=0.55,
                                               label=label))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{name}: {x1 - x0:.0f} um x {y1 - y0:.0f} um\n{args.gds}, commit {commit_name()}", fontsize=9)
    axes.legend(loc="upper right", fontsize=7, framealpha=0.9)
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
