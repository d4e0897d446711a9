# Committed tables that the generators write

import json

CORNERS = ("tt", "ss_hot", "ff_cold")


def write(path, generated, sources, corners):
    """Write a generated table, its corners in the order of CORNERS, and say so."""
    order = [name for name in CORNERS if name in corners]
    table = {
        "generated": generated,
        "sources": {name: sources[name] for name in order},
        "corners": {name: corners[name] for name in order},
    }
    path.write_text(json.dumps(table, indent=1) + "\n")
    print(f"wrote {path}", flush=True)


def existing(path):
    """Corners and sources of a table already written, or two empty mappings."""
    table = json.loads(path.read_text()) if path.exists() else {}
    return dict(table.get("corners", {})), dict(table.get("sources", {}))


def runs(folders, pattern, what, read_run):
    """(folder, path, corner, entry) of every file matching pattern under the run folders, read by
    read_run; fails on a folder with none and on two runs of one corner."""
    read = set()
    for folder in folders:
        paths = sorted(folder.glob(pattern))
        if not paths:
            raise SystemExit(f"error: no {what} under {folder}")
        for path in paths:
            corner, entry = read_run(path)
            if corner in read:
                raise SystemExit(f"error: two runs of {corner} among {', '.join(map(str, folders))}")
            read.add(corner)
            yield folder, path, corner, entry
