#!/usr/bin/env python3
# Taps bench: skew, duty, swing and core power at the band nearest 4.00 GHz

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from tline import measure, presets, spice  # noqa: E402

# start 9 ns, window 2 ns (8 ring cycles), 4.8 ps steps (50 a cycle up to 4.17 GHz)
# The recoverer's second self-biased stage settles last. Its mean offset falls to about 1.2 mV by
# 9 ns at tt and ss_hot, while the tap delays are within 0.2 ps of their final values by 3 ns.
SETTLE = 9e-9
WINDOW = 2e-9
STEP = 4.8e-12
TAPS = [1, 2, 3, 4, 12, 13, 14, 15]

# settling criterion of the tap path
# No DC flows through the couplings' gate feeds or the self-biased stages' feedback resistors once
# settled, so a mean offset across either is charge still moving. The edge bound is a sixteenth of
# the skew row over a 4 ns window, scaled to this window so that it holds the same drift rate.
COUPLING_MV = 2.0
SLICER_MV = 2.0
EDGE_DRIFT_PS = 0.5 * WINDOW / 4e-9

# self-biased stages as (input, output): two in each recoverer, one in each buffer
# The recoverer's output is its port, which is the oscillator's net rec0 to rec7.
RECOVERER_NODES = ["ap", "an", "gate", "slice", "sharp", "edge"]
BUFFER_NODES = ["slice", "mid"]
STAGES = [("xrec{}.slice", "xrec{}.sharp"), ("xrec{}.edge", "rec{}"), ("xbuf{}.slice", "xbuf{}.mid")]


def deck(corner, code):
    clocks = " ".join(f"v(clk{index})" for index in range(8))
    rings = " ".join(f"v(xo.p{node},xo.n{node})" for node in [0] + TAPS)
    return f"""* taps at code {code}, mid control
{corner.includes()}
{presets.oscillator(corner, code, corner.vdd / 2)}
.options method=trap
.control
tran {STEP} {SETTLE + WINDOW} {SETTLE} {STEP}
wrdata clocks.txt {clocks}
wrdata ring.txt {rings}
wrdata supply.txt i(vddo_sense)
wrdata bias.txt {" ".join(bias_vectors())}
.endc
.end
"""


def bias_vectors():
    return ([f"v(xo.xrec{index}.{node})" for index in range(8) for node in RECOVERER_NODES]
            + [f"v(xo.rec{index})" for index in range(8)]
            + [f"v(xo.xbuf{index}.{node})" for index in range(8) for node in BUFFER_NODES])


def tap_path_offsets(folder, edges):
    """Worst coupling and self-biased stage offsets (V) over the eight tap paths, over whole ring cycles."""
    time, values = spice.waveforms(folder / "bias.txt", bias_vectors())
    means = dict(zip(bias_vectors(), (measure.cycle_mean(time, value, edges) for value in values)))
    couplings, slicers = {}, {}
    for index in range(8):
        gate = means[f"v(xo.xrec{index}.gate)"]
        couplings[f"rec{index}.ap"] = means[f"v(xo.xrec{index}.ap)"] - gate
        couplings[f"rec{index}.an"] = means[f"v(xo.xrec{index}.an)"] - gate
        for stage_in, stage_out in STAGES:
            node_in, node_out = stage_in.format(index), stage_out.format(index)
            slicers[node_in] = means[f"v(xo.{node_in})"] - means[f"v(xo.{node_out})"]
    return measure.worst(couplings), measure.worst(slicers)


def edge_drift(edges):
    """Largest change (s) of a tap's mean delay from clk0 between the window's halves."""
    middle = SETTLE + WINDOW / 2
    reference = edges[0]
    drifts = {}
    for index, tap in enumerate(edges[1:], 1):
        delays = measure.edge_errors(reference, tap)
        first, second = delays[reference < middle], delays[reference >= middle]
        if first.size < 2 or second.size < 2:
            raise ValueError(f"clk{index}: too few edges in a half window")
        drifts[f"clk{index}"] = second.mean() - first.mean()
    return measure.worst(drifts)


def main():
    corner = spice.Corner()
    code = presets.BAND[corner.name]
    folder = spice.run(corner, "taps", deck(corner, code))

    # ring cycles in the window, from node 0
    names = [f"v(xo.p{node},xo.n{node})" for node in [0] + TAPS]
    time, rings = spice.waveforms(folder / "ring.txt", names)
    amplitudes = [measure.half_swing(ring) for ring in rings]
    if amplitudes[0] <= 0:
        raise SystemExit("error: the ring does not oscillate")
    ring_edges = measure.crossings(time, rings[0], 0.0, "rise")
    if ring_edges.size < 3:
        raise SystemExit(f"error: the ring crosses zero {ring_edges.size} times in the window")

    # spines that toggle on every ring cycle inside the window
    # One cycle fewer than the ring's whole cycles is asked for, because a spine's first swing
    # counts only after its first low inside the window.
    time, clocks = spice.waveforms(folder / "clocks.txt", [f"v(clk{index})" for index in range(8)])
    cycles = ring_edges.size - 2
    alive = [measure.toggling(time, clock, corner.vdd, cycles) for clock in clocks]
    dead = [f"clk{index}" for index, toggles in enumerate(alive) if not toggles]
    print(f"{sum(alive)} of 8 spines toggle rail to rail on {cycles} ring cycles"
          + (f"; dead: {', '.join(dead)}" if dead else ""), flush=True)
    spice.figure("toggling_taps", sum(alive))

    # frequency from clk0, or from node 0 when clk0 is dead
    level = corner.vdd / 2
    if alive[0]:
        spice.figure("frequency_ghz", measure.frequency(time, clocks[0], level, skip=1) / 1e9)
    else:
        spice.figure("frequency_ghz", (ring_edges.size - 1) / (ring_edges[-1] - ring_edges[0]) / 1e9)

    # swing at the recoverer inputs against node 0
    spice.figure("swing_ratio_min", min(amplitudes[1:]) / amplitudes[0])
    spice.figure("node0_amplitude_v", amplitudes[0])

    # oscillator and recoverers, from their own supply
    supply_time, (current,) = spice.waveforms(folder / "supply.txt", ["i(vddo_sense)"])
    spice.figure("core_power_mw",
                 abs(measure.average(supply_time, current, supply_time[0], supply_time[-1])) * corner.vdd * 1e3)
    spice.figure("cpu_minutes", spice.simulation_minutes())

    # Leave skew, duty and settling unprinted when a spine is dead, so that their rows fail as missing.
    if dead:
        print("skew, duty and settling are not measured, because a spine is dead", flush=True)
        return

    # edges of the buffered taps
    edges = [measure.crossings(time, clock, level, "rise") for clock in clocks]

    # settling of the tap path
    (coupling_at, coupling), (slicer_at, slicer) = tap_path_offsets(folder, ring_edges)
    drift_at, drift = edge_drift([edges[0][1:-1]] + edges[1:])
    print(f"worst coupling offset at {coupling_at}, slicer offset at {slicer_at}, edge drift at {drift_at}",
          flush=True)
    spice.figure("settle_coupling_mv", abs(coupling) * 1e3)
    spice.figure("settle_slicer_mv", abs(slicer) * 1e3)
    spice.figure("settle_edge_drift_ps", abs(drift) * 1e12)

    # drop the reference's first and last edge so that every tap has a partner
    edges[0] = edges[0][1:-1]
    spice.figure("skew_ps", measure.skew(edges) * 1e12)
    duties = [measure.duty_cycle(time, clock, level, skip=1) for clock in clocks]
    spice.figure("duty_min_pct", min(duties))
    spice.figure("duty_max_pct", max(duties))

    # settling criterion
    misses = [f"{name} {value:.2f} {unit} at {where} (at most {bound})"
              for name, value, unit, where, bound in (
                  ("coupling offset", abs(coupling) * 1e3, "mV", coupling_at, COUPLING_MV),
                  ("slicer offset", abs(slicer) * 1e3, "mV", slicer_at, SLICER_MV),
                  ("edge drift", abs(drift) * 1e12, "ps", drift_at, EDGE_DRIFT_PS))
              if value > bound]
    if misses:
        raise SystemExit("error: tap path not settled: " + "; ".join(misses))


if __name__ == "__main__":
    main()
