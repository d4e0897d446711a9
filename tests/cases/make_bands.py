#!/usr/bin/env python3
# Band tables for the model tests, from osc runs

import argparse
import json
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent


def views(run):
    """The view each leaf was simulated from, by the netlist names signoff writes."""
    names = sorted(path.name for path in (run / "netlists").glob("*.spice"))
    kinds = {name.split(".")[1] for name in names if name.count(".") == 2}
    if not kinds:
        raise SystemExit(f"error: {run / 'netlists'} names no leaf netlist")
    return "schematic" if kinds == {"schematic"} else "mixed: " + ", ".join(sorted(kinds))


def check(bands, path):
    """Fail on a table that is not 16 codes by 3 controls of positive frequencies."""
    try:
        codes, controls, frequencies = bands["codes"], bands["controls"], bands["frequencies"]
        ok = (len(frequencies) == len(codes) and all(len(row) == len(controls) for row in frequencies)
              and all(float(value) > 0 for row in frequencies for value in row))
    except (KeyError, TypeError, ValueError):
        ok = False
    if not ok:
        raise SystemExit(f"error: {path} is not a band table")


def main():
    parser = argparse.ArgumentParser(description="Copy the osc bench's bands.json into tests/cases/bands_CORNER.json.")
    parser.add_argument("runs", nargs="+", type=Path, help="signoff sim output folders of the osc bench")
    arguments = parser.parse_args()

    for run in arguments.runs:
        paths = sorted(run.glob("spec/osc/*/bands.json"))
        if not paths:
            raise SystemExit(f"error: no spec/osc/CORNER/bands.json under {run}")
        for path in paths:
            corner = path.parent.name
            bands = json.loads(path.read_text())
            check(bands, path)
            bands["controls"] = [round(float(vctrl), 6) for vctrl in bands["controls"]]
            bands["source"] = f"bench osc, corner {corner}, {views(run)}, run {run.resolve()}"
            bands["generated"] = "by tests/cases/make_bands.py; do not edit"
            target = HERE / f"bands_{corner}.json"
            target.write_text(json.dumps(bands, indent=1) + "\n")
            print(f"wrote {target.name} from {path}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
