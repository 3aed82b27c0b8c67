"""Wall time and core-minutes of each sign-off run, from the lines that /usr/bin/time wrote.

    python3 -m cadfrac.cpu_time build/logs/cadfrac.time build/logs/cadfrac_dtc.time
"""

import argparse
import re
import sys
from pathlib import Path

# the format that make signoff gives /usr/bin/time -f
LINE = re.compile(r"^(?P<name>.+): (?P<wall>[0-9.]+) s wall, (?P<user>[0-9.]+) s user, (?P<system>[0-9.]+) s system$")
# lines that /usr/bin/time puts before its format when the command failed
STATUS = re.compile(r"^Command (exited with non-zero status \d+|terminated by signal \d+)$")


class TimeError(RuntimeError):
    pass


def read(path):
    """(name, wall seconds, CPU seconds) of one run."""
    path = Path(path)
    if not path.is_file():
        raise TimeError(f"{path} is missing, so the run's time is unknown")
    found = []
    for line in path.read_text().splitlines():
        if not line.strip() or STATUS.match(line):
            continue
        match = LINE.match(line)
        if not match:
            raise TimeError(f"{path}: can't read {line!r}")
        found.append((match["name"], float(match["wall"]), float(match["user"]) + float(match["system"])))
    if len(found) != 1:
        raise TimeError(f"{path} holds {len(found)} timed runs, not one")
    return found[0]


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m cadfrac.cpu_time")
    parser.add_argument("files", nargs="+", help="files written by /usr/bin/time -f in make signoff's format")
    options = parser.parse_args(arguments)
    try:
        runs = [read(path) for path in options.files]
    except TimeError as error:
        print(f"cpu_time: {error}", file=sys.stderr)
        return 1
    for name, wall, cpu in runs:
        print(f"time of {name}: {wall / 60:.1f} minutes of wall time, {cpu / 60:.1f} core-minutes")
    if len(runs) > 1:
        print(f"time of all configurations side by side: {max(wall for _, wall, _ in runs) / 60:.1f} minutes of "
              f"wall time, {sum(cpu for _, _, cpu in runs) / 60:.1f} core-minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
