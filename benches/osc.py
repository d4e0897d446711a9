#!/usr/bin/env python3
# Oscillator bench: band edges, overlap and divider range

import json
import sys
from pathlib import Path


sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from tline import measure, presets, spice  # noqa: E402
from tline.oscillator import DRIFT_PPM, GATE_OFFSET_MV, frequency_deck, settled_run  # noqa: E402

# The tuning runs take 50 steps a cycle. Trap then reads the top band up to 0.6% high against 100 steps,
# far inside the margins of every row here, and the divider runs keep the finer step for the TSPC edges.
TUNING_STEP = 2 * presets.STEP
RESET_RELEASE = 2e-9
DIVIDED_PERIODS = 3.3
WORKERS = 3
TARGET_HZ = 4.00e9

def divider_deck(corner, code, vctrl, frequency):
    vdd = corner.vdd
    stop = RESET_RELEASE + DIVIDED_PERIODS * presets.DIVIDE / frequency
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
tran {presets.STEP} {stop:.4g} 0 {presets.STEP}
wrdata divider.txt v(clk0) v(fb)
.endc
.end
"""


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
    decks = {f"f_c{code:02d}_{end}": frequency_deck(corner, code, vctrl, step=TUNING_STEP)
             for code in range(16) for end, vctrl in controls.items()}
    folders = spice.run_all(corner, decks, WORKERS)

    runs = {(code, end): settled_run(folders[f"f_c{code:02d}_{end}"])
            for code in range(16) for end in controls}
    table = {key: run["frequency"] for key, run in runs.items()}
    print("code  f(low) GHz  f(mid) GHz  f(high) GHz", flush=True)
    for code in range(16):
        print(f"{code:4d}  " + "  ".join(f"{table[code, end] / 1e9:10.5f}" for end in controls), flush=True)

    # settling of every run
    print("code  control  drift ppm  gate_p offset mV  gate_n offset mV", flush=True)
    for (code, end), run in runs.items():
        print(f"{code:4d}  {end:7s}  {run['drift_ppm']:9.2f}  {run['offset_p'] * 1e3:16.3f}"
              f"  {run['offset_n'] * 1e3:16.3f}", flush=True)
    drift_run, drift = measure.worst({f"c{code:02d}_{end}": run["drift_ppm"] for (code, end), run in runs.items()})
    offset_run, offset = measure.worst({f"c{code:02d}_{end}_{side}": run[f"offset_{side}"] * 1e3
                                        for (code, end), run in runs.items() for side in ("p", "n")})
    print(f"worst drift at {drift_run}, worst gate offset at {offset_run}", flush=True)
    spice.figure("settle_drift_ppm", abs(drift))
    spice.figure("settle_gate_offset_mv", abs(offset))
    write_gate_offsets(corner, controls, runs)

    # band table for the model
    bands = {"codes": list(range(16)), "controls": [round(vctrl, 6) for vctrl in controls.values()],
             "frequencies": [[table[code, end] for end in controls] for code in range(16)]}
    (corner.folder / "bands.json").write_text(json.dumps(bands, indent=1) + "\n")

    # edges and overlap
    curves = [[table[code, end] for end in controls] for code in range(16)]
    spice.figure("overlap_min_pct", measure.least_overlap(curves))
    spice.figure("fmax_ghz", table[0, "low"] / 1e9)
    spice.figure("fmin_ghz", table[15, "high"] / 1e9)

    # gain and span of the band nearest 4.00 GHz
    band = min(range(16), key=lambda code: abs(table[code, "mid"] - TARGET_HZ))
    if band != presets.BAND[corner.name]:
        print(f"note: band {band} is nearest {TARGET_HZ / 1e9:.2f} GHz, the preset is {presets.BAND[corner.name]}",
              flush=True)
    spice.figure("band_nearest_code", band)
    slope, curvature = measure.tuning_gain(list(controls.values()), curves[band])
    spice.figure("kvco_mhz_per_v", slope / 1e6)
    spice.figure("kvco_slope_mhz_per_v2", curvature / 1e6)
    spice.figure("tuning_span_pct", 100 * (table[band, "low"] - table[band, "high"]) / table[band, "mid"])

    # divider range, each run three divided periods and a bit past the reset
    decks = {f"div_c{code:02d}_{end}": divider_deck(corner, code, controls[end], table[code, end])
             for code in (0, 15) for end in ("low", "high")}
    folders.update(spice.run_all(corner, decks, WORKERS))
    errors = sum(not divide_ok(folders[f"div_c{code:02d}_{end}"], corner.vdd)
                 for code in (0, 15) for end in ("low", "high"))
    spice.figure("divide_errors", errors)

    spice.figure("cpu_minutes", spice.simulation_minutes())

    # settling criterion
    misses = []
    if abs(drift) > DRIFT_PPM:
        misses.append(f"frequency drifts {drift:.1f} ppm between the window's halves at {drift_run}"
                      f" (at most {DRIFT_PPM})")
    if abs(offset) > GATE_OFFSET_MV:
        misses.append(f"gate {offset:.2f} mV off its bias level at {offset_run} (at most {GATE_OFFSET_MV})")
    if misses:
        raise SystemExit("error: not settled: " + "; ".join(misses))


def write_gate_offsets(corner, controls, runs):
    """Start levels and measured gate offsets, for the generator of the gate level table."""
    record = {
        "corner": corner.name,
        "controls": list(controls.values()),
        "levels": [[list(presets.gate_levels(corner.name, code, vctrl)) for vctrl in controls.values()]
                   for code in range(16)],
        "offsets": [[[runs[code, end]["offset_p"], runs[code, end]["offset_n"]] for end in controls]
                    for code in range(16)],
    }
    (corner.folder / "gates.json").write_text(json.dumps(record, indent=1) + "\n")


if __name__ == "__main__":
    main()
