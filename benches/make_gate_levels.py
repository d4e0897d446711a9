#!/usr/bin/env python3
# Varactor gate level table from osc runs

import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from tline.spice import netlist_views  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "python/tline/gate_levels.json"

# A common gate offset from the bias level is about 0.67 of the gates' distance from their settled
# level, because the bias node follows both gates by a third through the divider's own resistance.
# A difference between the gates leaves the bias node where it is, but two tt runs moved it by
# only 0.83 of the step in their start levels, so each part is divided by its own share.
COMMON_SHARE = 0.67
DIFFERENCE_SHARE = 0.83


def read_record(path):
    """One osc run's start levels and measured offsets; fails on a garbled file."""
    record = json.loads(path.read_text())
    for key in ("corner", "controls", "levels", "offsets"):
        if key not in record:
            raise ValueError(f"{path}: no {key!r}")
    shape = (16, len(record["controls"]))
    for key in ("levels", "offsets"):
        rows = record[key]
        if (len(rows) != shape[0] or any(len(row) != shape[1] for row in rows)
                or any(len(pair) != 2 for row in rows for pair in row)):
            raise ValueError(f"{path}: {key} is not {shape[0]} codes by {shape[1]} controls of gate pairs")
    return record


def corrected(levels, offsets):
    """Gate start levels moved by the offsets they left, common and difference parts apart."""
    (gate_p, gate_n), (offset_p, offset_n) = levels, offsets
    common = (gate_p + gate_n) / 2 - (offset_p + offset_n) / 2 / COMMON_SHARE
    half = (gate_p - gate_n) / 2 - (offset_p - offset_n) / 2 / DIFFERENCE_SHARE
    return [round(common + half, 5), round(common - half, 5)]


def main():
    parser = argparse.ArgumentParser(description="Set each corner's gate levels from the osc bench's gates.json.")
    parser.add_argument("runs", nargs="+", type=Path, help="signoff sim output folders of the osc bench")
    arguments = parser.parse_args()

    table = json.loads(TABLE.read_text()) if TABLE.exists() else {}
    corners = table.get("corners", {})
    sources = dict(table.get("sources", {}))
    for folder in arguments.runs:
        paths = sorted(folder.glob("**/osc/*/gates.json")) or sorted(folder.glob("gates.json"))
        if not paths:
            raise SystemExit(f"error: no osc gates.json under {folder}")
        for path in paths:
            record = read_record(path)
            corner = record["corner"]

            # move each start level by the offset it left
            levels = [[corrected(pair, offset) for pair, offset in zip(level_row, offset_row)]
                      for level_row, offset_row in zip(record["levels"], record["offsets"])]
            corners[corner] = {"controls": record["controls"], "levels": levels}
            sources[corner] = f"bench osc, corner {corner}, {netlist_views(folder)}"
            worst = max(abs(offset) for row in record["offsets"] for pair in row for offset in pair)
            print(f"{corner}: worst gate offset {worst * 1e3:.2f} mV in {path}", flush=True)

    table = {
        "generated": "by benches/make_gate_levels.py from osc runs; do not edit",
        "sources": sources,
        "corners": corners,
    }
    TABLE.write_text(json.dumps(table, indent=1) + "\n")
    print(f"wrote {TABLE}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
