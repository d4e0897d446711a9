#!/usr/bin/env python3
# Oscillator bench: band edges, overlap and divider range

import sys
from pathlib import Path


sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from tline import measure, presets, spice  # noqa: E402

SETTLE = 4e-9
WINDOW = 6e-9
DIVIDER_RUN = 34e-9
RESET_RELEASE = 3e-9
WORKERS = 3


def frequency_deck(corner, code, vctrl):
    return f"""* oscillator frequency, code {code}, control {vctrl} V
{corner.includes()}
{presets.oscillator(corner, code, vctrl)}
.options method=trap
.control
tran {presets.STEP} {SETTLE + WINDOW} 0 {presets.STEP}
wrdata ring.txt v(xo.p0,xo.n0)
.endc
.end
"""


def divider_deck(corner, code, vctrl):
    vdd = corner.vdd
    return f"""* divider chain on tap 1, code {code}, control {vctrl} V
{corner.includes()}
{presets.oscillator(corner, code, vctrl)}
vrst rst_in 0 pwl(0 0 {RESET_RELEASE} 0 {RESET_RELEASE + 50e-12} {vdd})
xrstbuf rstb rst_in vdd 0 sg13g2_buf_2
xdivin clk0 ck0 vdd 0 divin
xdiv2a ck0 div2 vdd 0 div2
xdiv2b div2 div4 vdd 0 div2
xdiv8 div4 rstb fb vdd 0 div8
xfbload fbq fbqn fb vdd vdd vdd 0 sg13g2_dfrbp_1
.options method=trap
.control
tran {presets.STEP} {DIVIDER_RUN} 0 {presets.STEP}
wrdata divider.txt v(clk0) v(fb)
.endc
.end
"""


def ring_frequency(folder):
    time, (ring,) = spice.waveforms(folder / "ring.txt", ["v(xo.p0,xo.n0)"])
    keep = time >= SETTLE
    return measure.frequency(time[keep], ring[keep], 0.0)


def divide_ok(folder, vdd):
    time, (clock, feedback) = spice.waveforms(folder / "divider.txt", ["v(clk0)", "v(fb)"])
    clock_edges = measure.crossings(time, clock, vdd / 2, "rise")
    feedback_edges = measure.crossings(time, feedback, vdd / 2, "rise")
    feedback_edges = feedback_edges[feedback_edges > RESET_RELEASE]
    if feedback_edges.size < 3:
        print(f"  {folder.name}: {feedback_edges.size} divided edges", flush=True)
        return False
    counts = measure.edges_per_period(clock_edges, feedback_edges)
    print(f"  {folder.name}: tap edges between divided edges {counts}", flush=True)
    return all(count == presets.DIVIDE for count in counts)


def main():
    corner = spice.Corner()
    low, high = 0.30, corner.vdd - 0.30
    controls = {"low": low, "mid": corner.vdd / 2, "high": high}

    # tuning curves
    decks = {f"f_c{code:02d}_{end}": frequency_deck(corner, code, vctrl)
             for code in range(16) for end, vctrl in controls.items()}
    decks.update({f"div_c{code:02d}_{end}": divider_deck(corner, code, controls[end])
                  for code in (0, 15) for end in ("low", "high")})
    folders = spice.run_all(corner, decks, WORKERS)

    table = {(code, end): ring_frequency(folders[f"f_c{code:02d}_{end}"])
             for code in range(16) for end in controls}
    print("code  f(low) GHz  f(mid) GHz  f(high) GHz", flush=True)
    for code in range(16):
        print(f"{code:4d}  " + "  ".join(f"{table[code, end] / 1e9:10.4f}" for end in controls), flush=True)

    # edges and overlap
    bands = [[table[code, end] for end in controls] for code in range(16)]
    spice.figure("overlap_min_pct", measure.least_overlap(bands))
    spice.figure("fmax_ghz", table[0, "low"] / 1e9)
    spice.figure("fmin_ghz", table[15, "high"] / 1e9)
    band = presets.BAND[corner.name]
    spice.figure("kvco_mid_band_mhz_per_v", (table[band, "high"] - table[band, "low"]) / (high - low) / 1e6)
    spice.figure("tuning_span_pct", 100 * (table[band, "low"] - table[band, "high"]) / table[band, "mid"])

    # divider range
    errors = sum(not divide_ok(folders[f"div_c{code:02d}_{end}"], corner.vdd)
                 for code in (0, 15) for end in ("low", "high"))
    spice.figure("divide_errors", errors)


if __name__ == "__main__":
    main()
