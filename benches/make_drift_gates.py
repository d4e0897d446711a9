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
    """Each condition's shift at each control, moved by the offsets its runs left: the mean over the
    codes run there at the mean code, and its slope in code where two or more codes ran."""
    moved = defaultdict(lambda: defaultdict(list))
    for run in record["runs"]:
        table_levels = [level - shift for level, shift in zip(run["levels"], run["shift"])]
        new_levels = corrected(run["levels"], run["offsets"])
        moved[run["condition"]][round(float(run["vctrl"]), 4)].append(
            (int(run["code"]), [new - old for new, old in zip(new_levels, table_levels)]))
    result = {}
    for condition, by_control in moved.items():
        controls = sorted(by_control)
        entry = {"controls": controls, "codes": [], "shifts": [], "slopes": []}
        for vctrl in controls:
            runs = by_control[vctrl]
            mean_code = sum(code for code, _ in runs) / len(runs)
            spread = sum((code - mean_code) ** 2 for code, _ in runs)
            entry["codes"].append(round(mean_code, 4))
            entry["shifts"].append([round(sum(pair[side] for _, pair in runs) / len(runs), 5) for side in (0, 1)])
            entry["slopes"].append([round(sum((code - mean_code) * pair[side] for code, pair in runs) / spread, 6)
                                    if spread else 0.0 for side in (0, 1)])
        result[condition] = entry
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
