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
