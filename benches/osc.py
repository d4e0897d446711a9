#!/usr/bin/env python3
# Oscillator bench: band edges, overlap and divider range

import json
import os
import sys
from pathlib import Path


sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from tline import measure, presets, spice  # noqa: E402
from tline.oscillator import (GATE_OFFSET_MV, GATE_VECTORS, SETTLE, drift_bound, frequency_deck,  # noqa: E402
                              settled_run)

# Every tuning run takes 4.5 ps steps, at least 50 a cycle up to 4.44 GHz. Every band takes the same
# step so that adjacent bands carry the same integration error into their overlap. The bench fails a
# run that comes out faster than the step allows.
TUNING_STEP = 4.5e-12
LEAST_STEPS = 50

# Tuning runs read 2.5 ns from the 2 ns start, half a nanosecond short of the loop bench's lock-band
# runs, against a drift bound scaled to the halves' spacing (16.7 ppm). The worst run read 15.0 ppm
# at ff_cold; a 2 ns window read 18.0 ppm there against 13.3.
TUNING_WINDOW = 2.5e-9
DRIFT_PPM = drift_bound(TUNING_WINDOW)

# The end runs of codes 0 and 15 also carry the divider chain on clk0, so each of these points runs
# once. Every divided rising edge leaves the chain in the same state, so one whole divided period (two
# divided edges) gives the count. The chain starts in the state it holds a few ck0 rising edges before
# a divided edge, with the counter's reset held off, so the first divided edge comes a few tap cycles
# after the input stage passes its first edge instead of 18 after a reset.
# The input stage is AC coupled, and while its coupling node settles the chain misses tap edges. A
# miss inside the counted period reads 33. At ss_hot, code 0, misses come until about 1.9 ns, after the
# chain's first counted edge, so EDGES_LEFT is 5 there and the divided edge is set off by the third
# counted edge after the last miss (fourth at the low control). Elsewhere every miss comes before the
# first counted edge and EDGES_LEFT is 2.
# FIRST_DIVIDED_EDGE is the later first divided edge of the code's two runs, plus 0.2 ns and rounded up
# to 0.1 ns, and each run stops one divided period after it, with the ring at DIVIDER_SLOWEST_HZ; the
# run fails when its own ring comes out slower.
# An .ic on the input stage's coupling node does not start the chain sooner. At ss_hot the first clk0
# cycle stays high for 0.6 ns and pulls the node 0.1 V low whatever its start, and at tt a start
# near the stage's trip point leaves ngspice with no operating point.
DIVIDER_POINTS = [(code, end) for code in (0, 15) for end in ("low", "high")]
EDGES_LEFT = {"tt": {0: 2, 15: 2}, "ss_hot": {0: 5, 15: 2}, "ff_cold": {0: 2, 15: 2}}
# first divided edge: 1.40 and 1.50 ns at tt, 4.52 and 2.13 ns at ss_hot, 1.17 and 1.26 ns at ff_cold
FIRST_DIVIDED_EDGE = {"tt": {0: 1.6e-9, 15: 1.8e-9}, "ss_hot": {0: 4.8e-9, 15: 2.4e-9},
                      "ff_cold": {0: 1.4e-9, 15: 1.5e-9}}
# slowest ring that a divider run's length allows: code 0 runs at 4.01 GHz or faster and code 15 at
# 3.40 GHz or faster at every corner
DIVIDER_SLOWEST_HZ = {0: 3.9e9, 15: 3.3e9}
# Other callers start from the reset, released at 0.5 ns as clk0 first swings. The chain starts later
# at ss and -40 degC (first divided edge at 9.9 ns at code 0), so LATE_CHAIN_START stands for the first
# divided edge less 18 tap cycles there.
RESET_RELEASE = 0.5e-9
LATE_CHAIN_START = 6e-9
FIRST_EDGE_CYCLES = 18
DIVIDED_EDGES = 2
TARGET_HZ = 4.00e9

# TLINE_WORKERS caps the side-by-side runs on a shared machine
WORKERS = int(os.environ.get("TLINE_WORKERS", "3"))


def fewest_steps(frequencies):
    """Name and steps a cycle of the run with the fewest, from a mapping of (code, end) to frequency."""
    steps = {}
    for (code, end), frequency in frequencies.items():
        if not frequency > 0:
            raise ValueError(f"code {code} at the {end} control has no frequency ({frequency})")
        steps[f"c{code:02d}_{end}"] = 1 / (frequency * TUNING_STEP)
    if not steps:
        raise ValueError("no run to count steps a cycle in")
    name = min(steps, key=steps.get)
    return name, steps[name]


def divider_stop(slowest_hz, first_edge=None):
    """End of a divider run: its first divided edge and one divided period, with the ring at slowest_hz.
    Without first_edge the chain starts from the reset, as late as at ss and -40 degC."""
    if first_edge is None:
        first_edge = LATE_CHAIN_START + FIRST_EDGE_CYCLES / slowest_hz
    stop = first_edge + (DIVIDED_EDGES - 1) * presets.DIVIDE / slowest_hz
    return max(stop, SETTLE + TUNING_WINDOW)


def chain_levels(edges_left):
    """Logic level of each storage node of the chain, edges_left ck0 rising edges before a divided edge.

    ck0 sits high at the operating point, so both TSPC stages start in their evaluate or hold phase as
    their clock gives it. In the kit's flip-flop net5 is the slave's node (Q) and net6 the master's.
    """
    if not 1 <= edges_left <= presets.DIVIDE:
        raise ValueError(f"{edges_left} edges before a divided edge, the chain counts 1 to {presets.DIVIDE}")
    passed = presets.DIVIDE - edges_left
    first = 1 - passed % 2
    second = 1 - (passed // 2) % 2
    count = (4 + passed // 4) % 8
    flops = [(count >> bit) & 1 for bit in range(3)]
    levels = {}

    # TSPC stages: clock high holds n1 low and n2 at q, clock low precharges n2
    for stage, output, clock in (("xdiv2a", first, 1), ("xdiv2b", second, first)):
        levels[f"{stage}.fb"] = 1 - output
        levels[f"{stage}.n1"] = 0 if clock else output
        levels[f"{stage}.n2"] = output if clock else 1

    # ripple flops: each toggles on its clock's rise, and its master follows D (= Q_N) while the clock is low
    clocks = [second, 1 - flops[0], 1 - flops[1]]
    for index, (level, clock) in enumerate(zip(flops, clocks)):
        levels[f"xdiv8.x{index + 1}.net5"] = level
        levels[f"xdiv8.x{index + 1}.net6"] = 1 - level if clock else level
    return levels


def divider_deck(corner, code, vctrl, slowest_hz, step=presets.STEP, edges_left=None, first_edge=None):
    """Tuning run with the divider chain on clk0, read over the same window as every tuning run.
    The chain starts edges_left ck0 edges before a divided edge, or from the reset without it.
    The run lasts long enough for the count with the ring at slowest_hz or faster."""
    vdd = corner.vdd
    if (edges_left is None) != (first_edge is None):
        raise ValueError("a preset chain needs both its edges left and its first divided edge")
    if edges_left is None:
        start = f"vrst rst_in 0 pwl(0 0 {RESET_RELEASE} 0 {RESET_RELEASE + 50e-12} {vdd})"
    else:
        levels = " ".join(f"v({node})={level * vdd:.4g}" for node, level in chain_levels(edges_left).items())
        start = f"vrst rst_in 0 {vdd}\n.ic {levels}"
    return f"""* oscillator frequency and divider chain on clk0, code {code}, control {vctrl} V
{corner.includes()}
{presets.oscillator(corner, code, vctrl)}
{start}
xrstbuf rstb rst_in vdd 0 sg13g2_buf_2
xdiv2a ck0 div2 vdd 0 div2
xdiv2b div2 div4 vdd 0 div2
xdiv8 div4 rstb fb vdd 0 div8
xfbload fbq fbqn fb vdd vdd vdd 0 sg13g2_dfrbp_1
.options method=trap
.control
tran {step} {divider_stop(slowest_hz, first_edge):.4g} 0 {step}
wrdata ring.txt v(xo.p0,xo.n0) {" ".join(GATE_VECTORS)}
wrdata divider.txt v(clk0) v(fb)
.endc
.end
"""


def divide_ok(folder, vdd):
    time, (clock, feedback) = spice.waveforms(folder / "divider.txt", ["v(clk0)", "v(fb)"])
    clock_edges = measure.crossings(time, clock, vdd / 2, "rise")
    feedback_edges = measure.crossings(time, feedback, vdd / 2, "rise")
    if clock_edges.size == 0:
        print(f"  {folder.name}: clk0 never rises", flush=True)
        return False

    # count only divided edges that tap edges set off
    feedback_edges = feedback_edges[feedback_edges > max(clock_edges[0], RESET_RELEASE)]
    if feedback_edges.size < DIVIDED_EDGES:
        print(f"  {folder.name}: {feedback_edges.size} divided edges, the count needs {DIVIDED_EDGES}", flush=True)
        return False
    counts = measure.edges_per_period(clock_edges, feedback_edges)
    spare = time[-1] - feedback_edges[DIVIDED_EDGES - 1]
    print(f"  {folder.name}: tap edges between divided edges {counts}, first divided edge at"
          f" {feedback_edges[0] * 1e9:.3f} ns, run ends {spare * 1e12:.0f} ps after divided edge {DIVIDED_EDGES}",
          flush=True)
    return all(count == presets.DIVIDE for count in counts)


def main():
    corner = spice.Corner()
    low, high = 0.30, corner.vdd - 0.30
    controls = {"low": low, "mid": corner.vdd / 2, "high": high}

    # Tuning runs: 2 ns start, 2.5 ns window, 4.5 ps steps (50 a cycle up to 4.44 GHz). The divider runs
    # go on to one divided period after their first divided edge, with the ring at its slowest bound.
    decks = {f"div_c{code:02d}_{end}": divider_deck(corner, code, controls[end], DIVIDER_SLOWEST_HZ[code],
                                                    TUNING_STEP, EDGES_LEFT[corner.name][code],
                                                    FIRST_DIVIDED_EDGE[corner.name][code])
             for code, end in DIVIDER_POINTS}
    decks.update({f"f_c{code:02d}_{end}": frequency_deck(corner, code, vctrl, step=TUNING_STEP, window=TUNING_WINDOW)
                  for code in range(16) for end, vctrl in controls.items() if (code, end) not in DIVIDER_POINTS})
    folders = spice.run_all(corner, decks, WORKERS)

    runs = {}
    for code in range(16):
        for end in controls:
            if (code, end) in DIVIDER_POINTS:
                runs[code, end] = settled_run(folders[f"div_c{code:02d}_{end}"], SETTLE, SETTLE + TUNING_WINDOW)
            else:
                runs[code, end] = settled_run(folders[f"f_c{code:02d}_{end}"])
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

    # bands for the logic bench's cases (tests/cases/make_corners.py)
    record = {"codes": list(range(16)), "controls": [round(vctrl, 6) for vctrl in controls.values()],
              "frequencies": [[table[code, end] for end in controls] for code in range(16)]}
    (corner.folder / "bands.json").write_text(json.dumps(record, indent=1) + "\n")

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

    # divider range
    errors = sum(not divide_ok(folders[f"div_c{code:02d}_{end}"], corner.vdd) for code, end in DIVIDER_POINTS)
    spice.figure("divide_errors", errors)

    spice.figure("cpu_minutes", spice.simulation_minutes())

    # steps a cycle, settling criterion
    misses = []
    coarse_run, steps = fewest_steps(table)
    print(f"fewest steps a cycle {steps:.1f} at {coarse_run}", flush=True)
    if steps < LEAST_STEPS:
        misses.append(f"{coarse_run} takes {steps:.1f} steps a cycle (at least {LEAST_STEPS})")
    if abs(drift) > DRIFT_PPM:
        misses.append(f"not settled: frequency drifts {drift:.1f} ppm between the window's halves at {drift_run}"
                      f" (at most {DRIFT_PPM:.1f})")
    if abs(offset) > GATE_OFFSET_MV:
        misses.append(f"not settled: gate {offset:.2f} mV off its bias level at {offset_run} (at most {GATE_OFFSET_MV})")
    slow = [f"div_c{code:02d}_{end} at {table[code, end] / 1e9:.4f} GHz" for code, end in DIVIDER_POINTS
            if table[code, end] < DIVIDER_SLOWEST_HZ[code]]
    if slow:
        misses.append("divider runs slower than their length allows: " + ", ".join(slow))
    if misses:
        raise SystemExit("error: " + "; ".join(misses))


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
