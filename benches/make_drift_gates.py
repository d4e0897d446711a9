#!/usr/bin/env python3
# Varactor gate shifts for the drift bench, from its runs

import argparse
import json
import sys
from collections import defaultdict
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "python"))
sys.path.insert(0, str(HERE))
from make_gate_levels import corrected  # noqa: E402
from tline.spice import netlist_views  # noqa: E402

TABLE = HERE.parent / "python/tline/drift_gates.json"


def read_record(path):
    """One drift run's start levels, shifts and measured offsets; fails on a garbled file."""
    record = json.loads(Path(path).read_text())
    if not isinstance(record.get("corner"), str) or not isinstance(record.get("runs"), list) or not record["runs"]:
        raise ValueError(f"{path}: no corner or no runs")
    for run in record["runs"]:
        try:
            ok = (isinstance(run["condition"], str) and float(run["vctrl"]) > 0
                  and all(len(run[key]) == 2 for key in ("levels", "shift", "offsets")))
        except (KeyError, TypeError, ValueError):
            ok = False
        if not ok:
            raise ValueError(f"{path}: garbled run {run!r}")
    return record


def shifts(record):
    """Each condition's shift at each control, moved by the offsets its runs left and averaged over codes."""
    moved = defaultdict(lambda: defaultdict(list))
    for run in record["runs"]:
        table_levels = [level - shift for level, shift in zip(run["levels"], run["shift"])]
        new_levels = corrected(run["levels"], run["offsets"])
        moved[run["condition"]][round(float(run["vctrl"]), 4)].append(
            [new - old for new, old in zip(new_levels, table_levels)])
    result = {}
    for condition, by_control in moved.items():
        controls = sorted(by_control)
        result[condition] = {
            "controls": controls,
            "shifts": [[round(sum(pair[side] for pair in by_control[vctrl]) / len(by_control[vctrl]), 5)
                        for side in (0, 1)] for vctrl in controls],
        }
    return result


def main():
    parser = argparse.ArgumentParser(description="Set each corner's gate shifts from the drift bench's drift_gates.json.")
    parser.add_argument("runs", nargs="+", type=Path, help="signoff sim output folders of the drift bench")
    arguments = parser.parse_args()

    table = json.loads(TABLE.read_text()) if TABLE.exists() else {}
    corners = table.get("corners", {})
    sources = dict(table.get("sources", {}))
    for folder in arguments.runs:
        paths = sorted(folder.glob("**/drift/*/drift_gates.json"))
        if not paths:
            raise SystemExit(f"error: no drift_gates.json under {folder}")
        for path in paths:
            record = read_record(path)
            corner = record["corner"]
            corners[corner] = shifts(record)
            sources[corner] = f"bench drift, corner {corner}, {netlist_views(folder)}"
            worst = max(abs(offset) for run in record["runs"] for offset in run["offsets"])
            print(f"{corner}: worst gate offset {worst * 1e3:.2f} mV in {path}", flush=True)

    table = {
        "generated": "by benches/make_drift_gates.py from drift runs; do not edit",
        "sources": sources,
        "corners": corners,
    }
    TABLE.write_text(json.dumps(table, indent=1) + "\n")
    print(f"wrote {TABLE}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
