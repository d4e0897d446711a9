#!/usr/bin/env python3
# Divider range at a crossing: codes 0 and 15 at both control ends

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import osc  # noqa: E402
from tline import measure, spice  # noqa: E402

# band and gate start levels of the locked corner with the same transistors, as in the taps run
LOCKED = {"tt": "tt", "ss": "ss_hot", "ff": "ff_cold"}

# Each run lasts until one divided period after the chain's late start at these frequencies,
# below the slowest the code can run at any crossing, so a faster ring only adds divided edges.
RUN_HZ = {0: 3.9e9, 15: 3.2e9}

# clk0's frequency is read over its last 5 ns, after the divider's release
FREQUENCY_WINDOW = 5e-9


def shunted(deck):
    """The deck with 1 Tohm from every node to ground.

    At ss and -40 degC the TSPC stages' internal nodes are held only by sub-picoamp leakage, and the
    operating point of the whole chain diverges. The shunt draws about 1 pA a node, far below any
    current of the chain.
    """
    if deck.count(".options method=trap\n") != 1:
        raise ValueError("the divider deck's options line has changed")
    return deck.replace(".options method=trap\n", ".options method=trap rshunt=1e12\n")


def main():
    process = os.environ.get("SIGNOFF_PROCESS", "")
    if process not in LOCKED:
        raise SystemExit(f"error: no locked corner for process {process!r}; run this bench through signoff")
    crossing = os.environ.get("SIGNOFF_CORNER")
    os.environ["SIGNOFF_CORNER"] = LOCKED[process]

    corner = spice.Corner()
    print(f"crossing {crossing}: band and gate levels of {corner.name}", flush=True)
    controls = {"low": 0.30, "high": corner.vdd - 0.30}

    # run one deck at a time
    cases = [(code, end) for code in (0, 15) for end in ("low", "high")]
    decks = {f"div_c{code:02d}_{end}": shunted(osc.divider_deck(corner, code, controls[end], RUN_HZ[code]))
             for code, end in cases}
    folders = spice.run_all(corner, decks, 1)

    # check each count and read clk0's frequency
    errors = 0
    frequencies = {}
    for code, end in cases:
        folder = folders[f"div_c{code:02d}_{end}"]
        if not osc.divide_ok(folder, corner.vdd):
            errors += 1
        time, (clock, _) = spice.waveforms(folder / "divider.txt", ["v(clk0)", "v(fb)"])
        late = time >= time[-1] - FREQUENCY_WINDOW
        try:
            frequencies[code, end] = measure.frequency(time[late], clock[late], corner.vdd / 2)
        except ValueError:
            print(f"  {folder.name}: clk0 does not toggle in the last {FREQUENCY_WINDOW * 1e9:.0f} ns", flush=True)
            frequencies[code, end] = None
        if frequencies[code, end] is not None:
            spice.figure(f"f_c{code:02d}_{end}_ghz", frequencies[code, end] / 1e9)

    spice.figure("divide_errors", errors)
    if frequencies[0, "low"] is not None:
        spice.figure("fmax_ghz", frequencies[0, "low"] / 1e9)
    if frequencies[15, "high"] is not None:
        spice.figure("fmin_ghz", frequencies[15, "high"] / 1e9)
    spice.figure("cpu_minutes", spice.simulation_minutes())


if __name__ == "__main__":
    main()
