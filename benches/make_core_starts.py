#!/usr/bin/env python3
# Whole-core start table from loop runs

import argparse
import json
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from tline.spice import netlist_views  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "python/tline/core_starts.json"
RECORD = "core_start.json"
FIELDS = ("code", "control", "filter_offset", "gate_shift", "first_edge", "buffer_delay")


def checked_start(entry, where):
    """One corner's start, with every field present and finite; fails on a garbled entry."""
    if not isinstance(entry, dict):
        raise ValueError(f"{where}: not an object of start fields")
    missing = [name for name in FIELDS if name not in entry]
    if missing:
        raise ValueError(f"{where}: no {', '.join(missing)}")
    shift = entry["gate_shift"]
    if not isinstance(shift, list) or len(shift) != 2:
        raise ValueError(f"{where}: gate_shift is not a pair of levels")
    values = [entry["control"], entry["filter_offset"], entry["first_edge"], entry["buffer_delay"], *shift]
    if (any(isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
            for value in values) or not isinstance(entry["code"], int)):
        raise ValueError(f"{where}: a start field is not a finite number")
    if entry["first_edge"] <= 0 or entry["buffer_delay"] <= 0:
        raise ValueError(f"{where}: first_edge and buffer_delay must be positive")
    return {name: entry[name] for name in FIELDS}


def read_start(corner_name, code, path=None):
    """The table's start for one corner, or None when the corner has none yet."""
    path = Path(path) if path else TABLE
    try:
        table = json.loads(path.read_text())
    except FileNotFoundError:
        raise ValueError(f"{path} is missing") from None
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON ({error})") from None
    corners = table.get("corners") if isinstance(table, dict) else None
    if not isinstance(corners, dict):
        raise ValueError(f"{path}: no corners")
    if corner_name not in corners:
        return None
    start = checked_start(corners[corner_name], f"{path}: {corner_name}")
    if start["code"] != code:
        raise ValueError(f"{path}: {corner_name} starts band {start['code']}, the bench runs band {code}")
    return start


def read_record(path):
    """One loop run's record: its corner and the start that its own settling asks for next."""
    record = json.loads(Path(path).read_text())
    if not isinstance(record, dict) or not isinstance(record.get("corner"), str):
        raise ValueError(f"{path}: no corner")
    record["next"] = checked_start(record.get("next"), f"{path}: next")
    return record


def main():
    parser = argparse.ArgumentParser(description=f"Set each corner's whole-core start from the loop bench's {RECORD}.")
    parser.add_argument("runs", nargs="+", type=Path, help="signoff sim output folders of the loop bench")
    arguments = parser.parse_args()

    table = json.loads(TABLE.read_text()) if TABLE.exists() else {}
    corners = table.get("corners", {})
    sources = dict(table.get("sources", {}))
    for folder in arguments.runs:
        paths = sorted(folder.glob(f"**/loop/*/{RECORD}")) or sorted(folder.glob(RECORD))
        if not paths:
            raise SystemExit(f"error: no loop {RECORD} under {folder}")
        for path in paths:
            record = read_record(path)
            corner = record["corner"]
            corners[corner] = record["next"]
            sources[corner] = f"bench loop, corner {corner}, {netlist_views(folder)}"
            print(f"{corner}: control {record['next']['control']:.4f} V, first divided edge"
                  f" {record['next']['first_edge'] * 1e9:.4f} ns, from {path}", flush=True)

    table = {
        "generated": "by benches/make_core_starts.py from loop runs; do not edit",
        "sources": sources,
        "corners": corners,
    }
    TABLE.write_text(json.dumps(table, indent=1) + "\n")
    print(f"wrote {TABLE}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
