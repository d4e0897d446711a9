#!/usr/bin/env python3
# Step factors for the drift bench, from its runs at both steps

import argparse
import json
import math
import sys
from collections import defaultdict
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "python"))
from tline import drift  # noqa: E402
from tline.spice import netlist_views  # noqa: E402

TABLE = HERE.parent / "python/tline/drift_steps.json"
COARSE_STEP = 4.5e-12
FINE_STEP = 2.25e-12


def read_record(path):
    """One drift run's keys at both steps; fails on a garbled file or a run that did not take every
    key at both steps."""
    record = json.loads(Path(path).read_text())
    if not isinstance(record.get("corner"), str) or not isinstance(record.get("runs"), list) or not record["runs"]:
        raise ValueError(f"{path}: no corner or no runs")
    if record.get("every_key") is not True:
        raise ValueError(f"{path}: not every key ran at both steps (run the bench with TLINE_DRIFT_STEPS=1)")
    steps = (record.get("coarse_step"), record.get("fine_step"))
    if steps != (COARSE_STEP, FINE_STEP):
        raise ValueError(f"{path}: steps {steps}, expected {COARSE_STEP} and {FINE_STEP}")
    seen = set()
    for run in record["runs"]:
        try:
            key = drift.step_key(run["temperature"], run["vdd"], run["code"], run["vctrl"])
            ok = all(math.isfinite(float(run[name])) and float(run[name]) > 0 for name in ("coarse", "fine", "vctrl"))
        except (KeyError, TypeError, ValueError):
            ok = False
        if not ok or key in seen:
            raise ValueError(f"{path}: garbled or repeated run {run!r}")
        seen.add(key)
    return record


def factors(record):
    """Each temperature and supply's keys with both frequencies and the factor the bench takes."""
    result = defaultdict(list)
    for run in sorted(record["runs"], key=lambda run: (run["temperature"], run["vdd"], run["code"], run["vctrl"])):
        temperature, vdd = int(run["temperature"]), float(run["vdd"])
        result[drift.condition_name(temperature, vdd)].append({
            "temperature": temperature, "vdd": vdd, "code": int(run["code"]), "vctrl": float(run["vctrl"]),
            "coarse": float(run["coarse"]), "fine": float(run["fine"]),
            "factor": drift.step_factor(run["coarse"], run["fine"])})
    return dict(result)


def spread(entries):
    """Largest and least step error of a condition's entries, in %."""
    errors = [100 * (entry["factor"] - 1) for entry in entries]
    return min(errors), max(errors)


def main():
    parser = argparse.ArgumentParser(description="Write the drift bench's step factors from its TLINE_DRIFT_STEPS runs.")
    parser.add_argument("runs", nargs="+", type=Path, help="signoff sim output folders of the drift bench")
    arguments = parser.parse_args()

    table = json.loads(TABLE.read_text()) if TABLE.exists() else {}
    corners = table.get("corners", {})
    sources = dict(table.get("sources", {}))
    for folder in arguments.runs:
        paths = sorted(folder.glob("**/drift/*/drift_steps.json"))
        if not paths:
            raise SystemExit(f"error: no drift_steps.json under {folder}")
        for path in paths:
            record = read_record(path)
            corner = record["corner"]
            corners[corner] = factors(record)
            sources[corner] = f"bench drift with TLINE_DRIFT_STEPS=1, corner {corner}, {netlist_views(folder)}"
            for condition, entries in corners[corner].items():
                low, high = spread(entries)
                print(f"{corner} {condition}: {len(entries)} keys, step error {low:+.4f} to {high:+.4f}%", flush=True)

    table = {
        "generated": "by benches/make_drift_steps.py from drift runs with every key at 4.5 and 2.25 ps "
                     "(make drift-steps); do not edit",
        "sources": sources,
        "coarse_step": COARSE_STEP,
        "fine_step": FINE_STEP,
        "corners": corners,
    }
    TABLE.write_text(json.dumps(table, indent=1) + "\n")
    print(f"wrote {TABLE}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
