#!/usr/bin/env python3
# CPU minutes by bench and corner

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

FIGURES = ("cpu_minutes", "flow_cpu_minutes")
LINE = re.compile(r"^(\w+) = (\S+)\s*$")


def log_minutes(path):
    """The last CPU figure that a command bench printed in its log, or None when it printed none."""
    found = None
    for line in Path(path).read_text(errors="replace").splitlines():
        match = LINE.match(line.strip())
        if match and match[1] in FIGURES:
            try:
                found = float(match[2])
            except ValueError:
                raise ValueError(f"{path}: {match[1]} is not a number: {match[2]!r}") from None
    return found


def table(folder):
    """{(run, bench): {point: minutes or None}} from every command log under a sign-off folder.

    A run is the sign-off's own (spec) or a planted fault's rerun (faults/NAME).
    """
    folder = Path(folder)
    rows = defaultdict(dict)
    for log in sorted(folder.glob("**/command.log")):
        parts = log.relative_to(folder).parts
        if "spec" not in parts:
            continue
        at = len(parts) - 1 - parts[::-1].index("spec")
        if len(parts) < at + 3:
            continue
        run = "/".join(parts[:at]) or "sign-off"
        rows[run, parts[at + 1]][parts[at + 2]] = log_minutes(log)
    return dict(rows)


def main():
    parser = argparse.ArgumentParser(description="CPU minutes that each command bench printed")
    parser.add_argument("folders", nargs="+", help="sign-off output folders (build/signoff/NAME)")
    arguments = parser.parse_args()
    total, missing = 0.0, []
    print(f"{'run':34s} {'bench':8s} {'points':>6s} {'largest':>8s} {'minutes':>8s}")
    for folder in arguments.folders:
        if not Path(folder).is_dir():
            raise SystemExit(f"error: {folder} is missing")
        for (run, bench), points in sorted(table(folder).items()):
            values = [value for value in points.values() if value is not None]
            missing += [f"{folder}: {run} {bench} {point}" for point, value in points.items() if value is None]
            print(f"{run[:34]:34s} {bench:8s} {len(points):6d} {max(values, default=0):8.2f} {sum(values):8.2f}")
            total += sum(values)
    print(f"cpu_minutes_total = {total:.1f}")
    for name in missing:
        print(f"no CPU figure printed: {name}")


if __name__ == "__main__":
    sys.exit(main())
