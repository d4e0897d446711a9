#!/usr/bin/env python3
# Provisional corner bands and loop parameters for the logic bench

import json
from pathlib import Path

FOLDER = Path(__file__).resolve().parent
CODES = (0, 5, 10, 15)

# band edges and varactor span from the first transistor loop (osc bench, schematic)
CORNERS = {
    "tt": {"vdd": 1.20, "low_hz": 3.430e9, "high_hz": 4.495e9, "span": 0.059, "kvco": -420e6, "overlap_s": 0.42e-9},
    "ss_hot": {"vdd": 1.14, "low_hz": 3.344e9, "high_hz": 4.342e9, "span": 0.046, "kvco": -330e6, "overlap_s": 0.59e-9},
    "ff_cold": {"vdd": 1.26, "low_hz": 3.484e9, "high_hz": 4.621e9, "span": 0.074, "kvco": -460e6, "overlap_s": 0.42e-9},
}

SOURCE = ("provisional, written by tests/cases/provisional_corners.py until the corner's block benches measure it: "
          "band edges and varactor span as built in the first transistor loop (Results, osc bench, schematic), "
          "Kvco -420 MHz/V at tt and the others from the span over the control window, pump 40 uA, R 20 kohm, "
          "C1 41 pF, C2 1.8 pF, divider and PFD delay 0.5 ns, hold time constant 0.15 us, vmid = vdd/2, "
          "reset overlap 0.42 ns at tt and 0.59 ns at ss_hot from the architecture's Loop table (0.42 ns assumed at ff_cold)")


def bands(corner):
    """Codes 0 to 15 with 1/f^2 linear in code, the span linear in control over the window."""
    low, high = 0.30, corner["vdd"] - 0.30
    controls = (round(low, 3), round(corner["vdd"] / 2, 3), round(high, 3))
    top = corner["high_hz"] / (1 + corner["span"] / 2)
    bottom = corner["low_hz"] / (1 - corner["span"] / 2)
    frequencies = []
    for code in CODES:
        middle = (top ** -2 + (bottom ** -2 - top ** -2) * code / 15) ** -0.5
        frequencies.append([middle * (1 + corner["span"] * (0.5 - (control - low) / (high - low))) for control in controls])
    return {"source": SOURCE, "codes": list(CODES), "controls": list(controls), "frequencies": frequencies}


def parameters(corner):
    vdd = corner["vdd"]
    return {
        "source": SOURCE, "reference_hz": 125e6, "divide": 32, "vdd": vdd, "vmid": round(vdd / 2, 3),
        "kvco_hz_per_v": corner["kvco"], "kvco_slope_hz_per_v2": 0.0, "lock_vctrl": round(vdd / 2, 3),
        "up_a": 40e-6, "down_a": 40e-6, "overlap_s": corner["overlap_s"], "r_ohm": 20e3, "c1_f": 41e-12,
        "c2_f": 1.8e-12, "delay_s": 0.5e-9, "hold_tau_s": 0.15e-6, "control_low": 0.0, "control_high": vdd,
    }


def main():
    for name, corner in CORNERS.items():
        for kind, content in (("bands", bands(corner)), ("loop", parameters(corner))):
            path = FOLDER / f"{kind}_{name}.json"
            path.write_text(json.dumps(content, indent=2) + "\n")
            print(f"wrote {path.name}")


if __name__ == "__main__":
    main()
