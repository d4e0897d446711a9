#!/usr/bin/env python3
# Block table from loop runs

import argparse
import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
from tline import band_table, block_table, tables  # noqa: E402
from tline.block_table import TABLE  # noqa: E402
from tline.spice import netlist_views  # noqa: E402

CORNERS = tables.CORNERS


def read_run(path):
    """Corner and entry of one loop run's blocks.json; fails on a garbled or mislabelled file."""
    corner = path.parent.name
    if corner not in CORNERS:
        raise ValueError(f"{path}: {corner!r} is not one of the corners {', '.join(CORNERS)}")
    try:
        record = json.loads(path.read_text())
        named, entry = record["corner"], record["entry"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ValueError(f"{path}: not a block record ({error!r})") from None
    if named != corner:
        raise ValueError(f"{path}: names corner {named!r} in a folder of {corner}")
    if "band_table_hz" in entry:
        raise ValueError(f"{path}: already holds band table values, so not a run's own record")
    block_table.check_entry(entry, str(path), with_run=False)
    header = path.with_name("header.spice")
    if not header.is_file():
        raise ValueError(f"{path}: no header.spice beside it, so not a whole loop run")
    entry.update(block_table.conditions(header.read_text()))
    return corner, entry


def revision():
    """The checked-out commit, marked when the worktree has changes."""
    result = subprocess.run(["git", "describe", "--always", "--dirty=+changes", "--abbrev=12"], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise SystemExit(f"error: git names no revision in {ROOT}: {result.stderr.strip()}")
    return result.stdout.strip()


def main():
    parser = argparse.ArgumentParser(description="Set each corner's block figures from the loop bench's blocks.json.")
    parser.add_argument("runs", nargs="+", type=Path,
                        help="signoff sim output folders of the loop bench run with TLINE_BLOCK_TABLE set")
    arguments = parser.parse_args()

    corners, sources = tables.existing(TABLE)
    commit = revision()
    for folder, path, corner, entry in tables.runs(arguments.runs, "**/loop/*/blocks.json", "loop blocks.json",
                                                   read_run):

        # record the band table's own frequencies of the lock band, which the benches hold it to
        entry["band_table_hz"] = block_table.band_table_row(band_table.read(corner), entry["code"],
                                                            entry["controls"])
        block_table.check_entry(entry, str(path))
        corners[corner] = entry
        sources[corner] = (f"bench loop with TLINE_BLOCK_TABLE, corner {corner}, run {folder.resolve()},"
                           f" table written at revision {commit}, {netlist_views(folder)}")
        print(f"{corner}: band {entry['code']} at {entry['lock_band_hz'][1] / 1e9:.5f} GHz mid,"
              f" divider {entry['divider_delay_s'] * 1e9:.4f} ns, ISF at {entry['isf']['frequency_hz'] / 1e9:.5f}"
              f" GHz from {path}", flush=True)

    tables.write(TABLE, "by benches/make_block_table.py from loop runs with TLINE_BLOCK_TABLE set; do not edit",
                 sources, corners)


if __name__ == "__main__":
    sys.exit(main())
