#!/usr/bin/env python3
# Taps bench: skew, duty, swing and core power at the band nearest 4.00 GHz

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from tline import measure, presets, spice  # noqa: E402

# window 2 ns (8 ring cycles), 4.8 ps steps (50 a cycle up to 4.17 GHz)
WINDOW = 2e-9
STEP = 4.8e-12

# start of each condition, and whether its self-biased stages are sped up during it
# A condition is the process, vdd (V), temperature (degC) and line Q, because the passives' corner
# reaches a command bench only through qline. Each start is the earliest on a 0.5 ns grid at which
# every mismatch sample's worst offset reads at most 1.5 mV, three quarters of its bound. Any other
# condition, such as a crossing, takes the longest start without the speed-up.
STARTS = {
    ("tt", 1.2, 27, 11): (4.5e-9, True),  # tt
    ("ss", 1.14, 125, 10): (6.5e-9, True),  # ss_hot
    ("ff", 1.26, -40, 12): (4.5e-9, True),  # ff_cold
    ("ss", 1.14, -40, 10): (8.5e-9, True),  # ss_hot moved to -40 degC
}
OTHER_START = (9.0e-9, False)

# speed-up of the self-biased stages
# A 60 uS conductance beside each stage's feedback resistor speeds its settling (a time constant of
# about 1.9 ns at tt without it) while the ring starts. It is ramped out over 1.5 ns, because a quick
# release leaves the stages off their own levels, and it carries no current from SPEEDUP_END on.
# No window starts before SPEEDUP_END. At ss, 1.14 V and -40 degC the recoverer's 108 fF slicer
# coupling still reads up to 1.7 mV from 8 ns, so that condition starts at 8.5 ns.
SPEEDUP_SIEMENS = 60e-6
SPEEDUP_HOLD = 3e-9
SPEEDUP_END = 4.5e-9

TAPS = [1, 2, 3, 4, 12, 13, 14, 15]

# sign of each tap's line against its recoverer's inputs, which are swapped past the virtual short
TAP_SIGNS = [1, 1, 1, 1, -1, -1, -1, -1]

# saturation voltage of each recoverer's tail, from the PSP model's own operating point
TAIL_DEVICE = "n.xo.xrec{}.xmt.nsg13_lv_nmos"

# supply groups of the deck, by sense source
GROUPS = {**presets.OSCILLATOR_GROUPS, "bias": presets.BIAS_SUPPLY}
SUPPLY_VECTORS = [f"i({supply}_sense)" for supply in GROUPS.values()]

# settling criterion of the tap path
# No DC flows through the couplings' gate feeds or the self-biased stages' feedback resistors once
# settled, so a mean offset across either is charge still moving. The edge bound is a sixteenth of
# the skew row over a 4 ns window, scaled to this window so that it holds the same drift rate.
COUPLING_MV = 2.0
SLICER_MV = 2.0
EDGE_DRIFT_PS = 0.5 * WINDOW / 4e-9

# self-biased stages as (input, output): the recoverer's slicer and the buffer's pre-driver
# The recoverer's output is its port, which is the oscillator's net rec0 to rec7.
RECOVERER_NODES = ["ap", "an", "gate", "slice"]
BUFFER_NODES = ["slice", "drive"]
STAGES = [("xrec{}.slice", "rec{}"), ("xbuf{}.slice", "xbuf{}.drive")]


def condition(environment=os.environ):
    """Process, vdd, temperature and line Q of this run, from signoff's variables."""
    names = ["SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_QLINE"]
    missing = [name for name in names if not environment.get(name)]
    if missing:
        raise ValueError(f"{', '.join(missing)} not set")
    try:
        return (environment["SIGNOFF_PROCESS"],) + tuple(float(environment[name]) for name in names[1:])
    except ValueError:
        raise ValueError("vdd, temperature or qline is not a number: "
                         + ", ".join(environment[name] for name in names[1:])) from None


def start_for(run_condition):
    """Start time and speed-up of a condition, or the longest start for one not in the table."""
    process, *values = run_condition
    for (table_process, *table_values), start in STARTS.items():
        if process == table_process and all(math.isclose(value, table_value, abs_tol=1e-6)
                                            for value, table_value in zip(values, table_values)):
            return start
    return OTHER_START


def speedup():
    """Deck lines that hold a conductance beside each self-biased stage's feedback resistor during the start."""
    lines = [f"vspeedup speedup 0 pwl(0 1 {SPEEDUP_HOLD} 1 {SPEEDUP_END} 0)"]
    for index in range(8):
        for number, (stage_in, stage_out) in enumerate(STAGES):
            node_in, node_out = f"xo.{stage_in.format(index)}", f"xo.{stage_out.format(index)}"
            lines.append(f"bspeedup{index}_{number} {node_in} {node_out} "
                         f"i=v({node_in},{node_out})*v(speedup)*{SPEEDUP_SIEMENS}")
    return "\n".join(lines)


def tail_vectors():
    """Drain voltage and model saturation voltage of each recoverer's tail."""
    return [vector for index in range(8)
            for vector in (f"v(xo.xrec{index}.tail)", f"@{TAIL_DEVICE.format(index)}[vdss]")]


def deck(corner, code, start, sped_up):
    clocks = " ".join(f"v(clk{index})" for index in range(8))
    rings = " ".join(f"v(xo.p{node},xo.n{node})" for node in [0] + TAPS)
    saturation = " ".join(tail_vectors()[1::2])
    return f"""* taps at code {code}, mid control
{corner.includes()}
{presets.oscillator(corner, code, corner.vdd / 2)}
{speedup() if sped_up else ""}
.options method=trap
.save all {saturation}
.control
tran {STEP} {start + WINDOW} {start} {STEP}
wrdata clocks.txt {clocks}
wrdata ring.txt {rings}
wrdata supply.txt {" ".join(SUPPLY_VECTORS)}
wrdata bias.txt {" ".join(bias_vectors())}
wrdata tails.txt {" ".join(tail_vectors())}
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


def spine_peak(clocks, vdd):
    """Least peak of any spine over the window, as a share of vdd in %."""
    if not clocks:
        raise ValueError("no spine to take a peak of")
    peaks = []
    for index, clock in enumerate(clocks):
        clock = np.asarray(clock, dtype=float)
        if clock.size < 2 or not np.all(np.isfinite(clock)):
            raise ValueError(f"clk{index}: needs at least 2 finite samples")
        peaks.append(clock.max())
    return 100 * min(peaks) / vdd


def tail_margin(time, drains, saturations, edges):
    """Least cycle mean of Vds - Vdsat (V) over the tails, and the tail that sets it."""
    if len(drains) != len(saturations) or not drains:
        raise ValueError(f"{len(drains)} tail drains against {len(saturations)} saturation voltages")
    margins = {f"xrec{index}.xmt": measure.cycle_mean(time, np.asarray(drain) - np.asarray(saturation), edges)
               for index, (drain, saturation) in enumerate(zip(drains, saturations))}
    bad = [name for name, margin in margins.items() if not np.isfinite(margin)]
    if bad:
        raise ValueError(f"non-finite tail margin for {', '.join(bad)}")
    name = min(margins, key=margins.get)
    return name, margins[name]


def latency(line_edges, spine_edges):
    """Mean delay (s) from each rising line crossing to the spine's next rising edge.

    The delay is taken within one line period, because a settled window cannot tell a path longer
    than a period from a shorter one; every path here is shorter than a period at every corner.
    """
    line = np.asarray(line_edges, dtype=float)
    spine = np.asarray(spine_edges, dtype=float)
    if line.size < 2 or spine.size < 1:
        raise ValueError(f"latency needs 2 line crossings and a spine edge, got {line.size} and {spine.size}")
    delays = []
    for edge in spine:
        before = line[line < edge]
        if before.size and before.size < line.size:
            delays.append(edge - before[-1])
    if not delays:
        raise ValueError("no spine edge falls between two line crossings")
    return float(np.mean(delays))


def edge_drift(edges, start):
    """Largest change (s) of a tap's mean delay from clk0 between the window's halves."""
    middle = start + WINDOW / 2
    reference = edges[0]
    drifts = {}
    for index, tap in enumerate(edges[1:], 1):
        delays = measure.edge_errors(reference, tap)
        first, second = delays[reference < middle], delays[reference >= middle]
        if first.size < 2 or second.size < 2:
            raise ValueError(f"clk{index}: too few edges in a half window")
        drifts[f"clk{index}"] = second.mean() - first.mean()
    return measure.worst(drifts)


def main(arguments=sys.argv[1:]):
    if arguments not in ([], ["nominal"]):
        raise SystemExit(f"usage: taps.py [nominal], not {' '.join(arguments)}")
    nominal = arguments == ["nominal"]
    corner = spice.Corner()
    code = presets.BAND[corner.name]
    try:
        run_condition = condition()
    except ValueError as error:
        raise SystemExit(f"error: {error}; run this bench through signoff")
    start, sped_up = start_for(run_condition)
    speed = "sped up during the start" if sped_up else "left alone"
    print(f"window from {start * 1e9:.2f} ns, self-biased stages {speed}", flush=True)
    folder = spice.run(corner, "taps", deck(corner, code, start, sped_up))

    # ring cycles in the window, from node 0
    names = [f"v(xo.p{node},xo.n{node})" for node in [0] + TAPS]
    time_ring, rings = spice.waveforms(folder / "ring.txt", names)
    amplitudes = [measure.half_swing(ring) for ring in rings]
    if amplitudes[0] <= 0:
        raise SystemExit("error: the ring does not oscillate")
    ring_edges = measure.crossings(time_ring, rings[0], 0.0, "rise")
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

    # power of each group from its own supply, over whole ring cycles
    supply_time, currents = spice.waveforms(folder / "supply.txt", SUPPLY_VECTORS)
    powers = {group: measure.average(supply_time, current, ring_edges[0], ring_edges[-1]) * corner.vdd * 1e3
              for group, current in zip(GROUPS, currents)}
    for group, power in powers.items():
        spice.figure(f"power_{group}_mw", power)
    spice.figure("core_power_mw", powers["ring"] + powers["recoverers"])
    spice.figure("cpu_minutes", spice.simulation_minutes())

    # least spine peak and least tail saturation margin
    spice.figure("spine_peak_min_pct", spine_peak(clocks, corner.vdd))
    tail_time, tail_values = spice.waveforms(folder / "tails.txt", tail_vectors())
    tail_at, margin = tail_margin(tail_time, tail_values[0::2], tail_values[1::2], ring_edges)
    print(f"least tail margin at {tail_at}", flush=True)
    spice.figure("tail_margin_mv", margin * 1e3)

    # Leave skew, duty and settling unprinted when a spine is dead, so that their rows fail as missing.
    if dead:
        print("skew, duty and settling are not measured, because a spine is dead", flush=True)
        return

    # edges of the buffered taps
    edges = [measure.crossings(time, clock, level, "rise") for clock in clocks]

    # settling of the tap path
    (coupling_at, coupling), (slicer_at, slicer) = tap_path_offsets(folder, ring_edges)
    drift_at, drift = edge_drift([edges[0][1:-1]] + edges[1:], start)
    print(f"worst coupling offset at {coupling_at}, slicer offset at {slicer_at}, edge drift at {drift_at}",
          flush=True)
    spice.figure("settle_coupling_mv", abs(coupling) * 1e3)
    spice.figure("settle_slicer_mv", abs(slicer) * 1e3)
    spice.figure("settle_edge_drift_ps", abs(drift) * 1e12)

    # latency from each tap's line crossing to its spine, mean of the eight
    delays = [latency(measure.crossings(time_ring, sign * ring, 0.0, "rise"), spine)
              for sign, ring, spine in zip(TAP_SIGNS, rings[1:], edges)]
    print("latency by tap: " + ", ".join(f"clk{index} {delay * 1e12:.1f} ps" for index, delay in enumerate(delays))
          + " (line crossing to spine, within one period)", flush=True)
    spice.figure("latency_ps", float(np.mean(delays)) * 1e12)

    # drop the reference's first and last edge so that every tap has a partner
    edges[0] = edges[0][1:-1]
    spice.figure("skew_nominal_ps" if nominal else "skew_ps", measure.skew(edges) * 1e12)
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
