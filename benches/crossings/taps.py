#!/usr/bin/env python3
# Taps bench at a crossing

import os
import runpy
from pathlib import Path

# Take the band and the varactor's gate start levels of the locked corner with the same transistors,
# because the taps bench keeps them by corner name and a crossing has no table of its own.
LOCKED = {"tt": "tt", "ss": "ss_hot", "ff": "ff_cold"}

if __name__ == "__main__":
    process = os.environ.get("SIGNOFF_PROCESS", "")
    if process not in LOCKED:
        raise SystemExit(f"error: no locked corner for process {process!r}; run this bench through signoff")
    print(f"crossing {os.environ.get('SIGNOFF_CORNER')}: band and gate levels of {LOCKED[process]}", flush=True)
    os.environ["SIGNOFF_CORNER"] = LOCKED[process]
    runpy.run_path(str(Path(__file__).resolve().parents[1] / "taps.py"), run_name="__main__")
