#!/usr/bin/env python3
# Band table from osc runs

import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from tline import tables  # noqa: E402
from tline.band_table import TABLE  # noqa: E402
from tline.model import Bands  # noqa: E402
from tline.spice import netlist_views  # noqa: E402

CORNERS = tables.CORNERS


def read_run(path):
    """Corner, controls and frequencies of one osc run's bands.json; fails on a garbled or partial file."""
    corner = path.parent.name
    if corner not in CORNERS:
        raise ValueError(f"{path}: {corner!r} is not one of the corners {', '.join(CORNERS)}")
    gates = path.with_name("gates.json")
    if not gates.is_file() or json.loads(gates.read_text()).get("corner") != corner:
        raise ValueError(f"{path}: no gates.json of corner {corner} beside it, so not a whole osc run")
    bands = Bands.from_json(path)
    if list(bands.codes) != list(range(16)) or len(bands.controls) != 3:
        raise ValueError(f"{path}: {len(bands.codes)} codes at {len(bands.controls)} controls, the table needs 16 at 3")
    return corner, {"codes": list(bands.codes), "controls": list(bands.controls),
                    "frequencies": [list(row) for row in bands.frequencies]}


def main():
    parser = argparse.ArgumentParser(description="Set each corner's bands from the osc bench's bands.json.")
    parser.add_argument("runs", nargs="+", type=Path, help="signoff sim output folders of the osc bench")
    arguments = parser.parse_args()

    corners, sources = tables.existing(TABLE)
    for folder, path, corner, entry in tables.runs(arguments.runs, "**/osc/*/bands.json", "osc bands.json", read_run):
        corners[corner] = entry
        sources[corner] = f"bench osc, corner {corner}, {netlist_views(folder)}"
        rows = entry["frequencies"]
        print(f"{corner}: code 0 low {rows[0][0] / 1e9:.5f} GHz, code 15 high {rows[15][-1] / 1e9:.5f} GHz"
              f" from {path}", flush=True)

    tables.write(TABLE, "by benches/make_bands.py from osc runs; do not edit",
                 sources, corners)


if __name__ == "__main__":
    sys.exit(main())
