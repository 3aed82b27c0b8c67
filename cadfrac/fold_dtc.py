"""Fold Magic's unit-by-unit DTC netlist into one plate net a bit.

Every unit's plate is renamed after the bit of the switch that holds it (bot0 to bot7). Devices that
then share their nets, model and sizes become one instance with m, and parallel wiring capacitors are
summed. The fold is exact when the units of a bit are alike, because they switch together.
"""

import argparse
import collections
import pathlib
import re
import sys

UNITS = {f"bot{bit}": 2 ** bit for bit in range(8)}
SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class FoldError(ValueError):
    pass


def farads(text):
    match = re.fullmatch(r"([0-9.]+(?:[eE][-+]?[0-9]+)?)([afpnum]?)f?", text.lower())
    if not match:
        raise FoldError(f"unreadable capacitance {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def split_device(words):
    models = [index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
    if not models:
        raise FoldError(f"no model on {words[0]}")
    index = models[0]
    return words[1:index], words[index], words[index + 1:]


def fold(text):
    """Return the folded netlist and (devices, capacitors) before and after."""
    header, devices, capacitors, footer = [], [], [], []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            (footer if devices or capacitors else header).append(line)
        elif words[0].lower() == ".subckt":
            header.append(line)
        elif words[0].lower() == ".ends":
            footer.append(line)
        elif words[0][0] in "xX":
            devices.append(split_device(words))
        elif words[0][0] in "cC" and len(words) == 4:
            capacitors.append((words[1], words[2], farads(words[3])))
        else:
            raise FoldError(f"unexpected line: {line}")
    if not any(line.lower().startswith(".subckt dtc ") for line in header):
        raise FoldError("no .subckt dtc")

    # plates: the MIM units under the ramp, named after the gate of the switch on them
    plates = {nets[1] for nets, model, sizes in devices
              if model == "sky130_fd_pr__cap_mim_m3_1" and nets[0] == "ramp" and nets[1] != "vdd"
              and "w=2" in sizes and "l=2" in sizes}
    rename = {}
    for nets, model, sizes in devices:
        if model == "sky130_fd_pr__pfet_01v8" and re.fullmatch(r"gate[0-7]", nets[1]):
            for plate in (nets[0], nets[2]):
                if plate in plates:
                    rename[plate] = "bot" + nets[1].removeprefix("gate")
    missing = plates - set(rename)
    if missing:
        raise FoldError(f"{len(missing)} plates without a switch, such as {sorted(missing)[0]}")
    counts = collections.Counter(rename.values())
    if counts != collections.Counter(UNITS):
        raise FoldError(f"plates a bit {dict(sorted(counts.items()))}, not binary")

    groups = collections.Counter()
    for nets, model, sizes in devices:
        groups[(tuple(rename.get(net, net) for net in nets), model, tuple(sizes))] += 1
    wiring = collections.Counter()
    for first, second, value in capacitors:
        first, second = rename.get(first, first), rename.get(second, second)
        if first != second:
            wiring[tuple(sorted((first, second)))] += value

    lines = list(header)
    for number, ((nets, model, sizes), count) in enumerate(groups.items()):
        multiple = [f"m={count}"] if count > 1 else []
        lines.append(" ".join([f"X{number}", *nets, model, *sizes, *multiple]))
    for number, ((first, second), value) in enumerate(wiring.items()):
        lines.append(f"Cw{number} {first} {second} {value:.6g}")
    lines += footer
    return "\n".join(lines) + "\n", (len(devices), len(capacitors)), (len(groups), len(wiring))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted", type=pathlib.Path)
    parser.add_argument("folded", type=pathlib.Path)
    arguments = parser.parse_args(argv)
    try:
        text, before, after = fold(arguments.extracted.read_text())
    except (OSError, FoldError) as error:
        print(f"fold_dtc: {error}", file=sys.stderr)
        return 1
    arguments.folded.parent.mkdir(parents=True, exist_ok=True)
    arguments.folded.write_text(text)
    print(f"{arguments.folded}: {before[0]} devices and {before[1]} capacitors folded into {after[0]} and {after[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
