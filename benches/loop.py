#!/usr/bin/env python3
# Model and loop benches: block measurements, the sampled model, and the loop on transistors

import argparse
import dataclasses
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
from tline import blocks, jitter, measure, model, oscillator, presets, spice  # noqa: E402
from make_core_starts import RECORD, TABLE, read_start  # noqa: E402
from make_gate_levels import corrected  # noqa: E402
from jitter import decks as noise_decks  # noqa: E402

# TLINE_WORKERS caps the side-by-side block runs on a shared machine
WORKERS = int(os.environ.get("TLINE_WORKERS", "3"))

# Oscillator tuning runs, read over oscillator.WINDOW from oscillator.SETTLE. Every band run takes
# 100 steps a cycle, because the runs set the gain and the lock point, and at 50 steps the gain moved
# by 2% at tt and by 6% at ff_cold. The search compares bands, so they all share the one step.
LOCK_BAND_STEP = presets.STEP  # 2 ns start, 3 ns window, 100 steps a cycle near 4 GHz

# The model bench measures the bands that the search reaches, round by round, until a lock run at
# each reference end takes every frequency from a measured row or hold-level point.
BAND_ROUNDS = 6

# Reruns of a band run that starts off its settled gate levels. From the table's levels every run
# settles at once; a changed varactor left the gates 5 mV off at tt.
START_RETRIES = 2

# whole-core runs take 5 ps, 50 steps a cycle near 4 GHz
STEP = 5e-12
# The settling run takes 30 ps, about 14 steps across the pump's reset overlap, and runs 55.5
# reference cycles from the first reference edge. At tt its lock error reads 29.1 ps against 29.8 ps
# at 20 ps, and its last errors still settle smoothly, where at 40 ps they jump by up to 1.3 ps from
# one cycle to the next. Its probe run ends a quarter nanosecond after half a reference period, by
# which the first divided edge must have come.
BEHAVIOURAL_STEP = 30e-12
PROBE_MARGIN = 0.25e-9
ENDS = ("low", "mid", "high")
# The divider is released 2.5 ns into the run, and the start is measured over the 3 ns after it;
# the reference's first edge comes later. The core start table was made with this window.
START_WINDOW = (2.5e-9, 5.5e-9)
RESET_RELEASE = START_WINDOW[0]
# the divider's first edge comes 3.7 to 4.8 ns after reset release at the three corners
FIRST_EDGE_WAIT = 7e-9
# The transistor loop run holds one reference edge a cycle and ends just after the control is read
# an eighth of a period ahead of the next edge, which the correction over ten cycles needs last.
STOP_MARGIN = 50e-12
# Settling bounds of the whole core's start. 0.5 MHz is about 2 mV of control, and 1 mV left across
# R moves the control by about as much over the filter's 50 ns, about 0.3 MHz.
START_FREQUENCY_MHZ = 0.5
START_FILTER_MV = 1.0
START_EDGE_PS = 10
# sixteen periods of the oscillator's second harmonic on vctrl
RIPPLE_WINDOW = 2e-9
START_ERROR = 185e-12
# The reference leads the first divided edge by START_ERROR; TLINE_NEGATIVE_START makes it lag, which
# starts the loop with the other sign of phase error (the make target loop-opposite)
START_SIGN = -1 if os.environ.get("TLINE_NEGATIVE_START") else 1
CYCLES = 55
SHORT_CYCLES = 10
LAST = 8
SLIP_WINDOW = 10
REFERENCE_ENDS = (121.875e6, 128.125e6)
SEARCH_REFERENCES = (REFERENCE_ENDS[0], presets.REFERENCE_HZ, REFERENCE_ENDS[1])
LOOP_VECTORS = ["v(ref)", "v(fb)", "v(vctrl)", "i(vdd)"]

# supply groups of tline_core, each through its own sense source in the whole-core deck
CORE_SUPPLIES = {"ring": "vddo", "recoverers": "vddr", "buffers": "vddb", "spines": "vdds", "dividers": "vddd",
                 "pump": "vddp", "bias": "vddi"}
CORE_SUPPLY_VECTORS = [f"i(v{supply}_sense)" for supply in CORE_SUPPLIES.values()]
RING_VECTOR = "v(xcore.xosc.p0,xcore.xosc.n0)"
GATE_VECTORS = ["v(xcore.xosc.xvar.gate_p)", "v(xcore.xosc.xvar.gate_n)", "v(xcore.xosc.xvar.vbias)"]
# CI takes the two-run form at every corner, which must stay within its time; the make target
# loop-whole sets TLINE_WHOLE_LOOP to run the whole loop on transistors at every corner
WHOLE_LOOP_CORNERS = ("tt", "ss_hot", "ff_cold") if os.environ.get("TLINE_WHOLE_LOOP") else ()


# Block measurements, side by side

def block_decks(corner):
    """Decks of the pump, filter, PFD, hold and divider runs."""
    vdd = corner.vdd
    return {
        "pump": blocks.pump_deck(corner),
        "filter": blocks.filter_deck(corner, vdd / 2),
        "pfd": blocks.pfd_deck(corner, vdd / 2),
        "hold_low": blocks.hold_deck(corner, 0.0),
        "hold_high": blocks.hold_deck(corner, vdd),
        "divider": blocks.divider_deck(corner),
    }


def band_points(corner, code):
    """One band's runs at the window's ends and mid control, by run name."""
    return {f"band_{code:02d}_{end}": (code, vctrl) for end, vctrl in zip(ENDS, controls_of(corner))}


def settled_bands(corner, points, hints=None):
    """Frequencies of band runs given as {name: (code, control)}.

    Each run starts its gates at the gate level table's levels. A run that leaves them off their
    settled level (between the table's controls, or with a table made before the varactor or its
    bias changed) runs again from the levels that it showed, at most START_RETRIES times, and fails
    when still unsettled. hints maps a control to the shift from the table that settled an earlier
    run there; later runs at that control start from it, and each retry adds to it.
    """
    hints = {} if hints is None else hints
    shifts = {name: hints.get(round(vctrl, 6), (0.0, 0.0)) for name, (_, vctrl) in points.items()}
    decks = {name: oscillator.frequency_deck(corner, code, vctrl, shift=shifts[name], step=LOCK_BAND_STEP)
             for name, (code, vctrl) in points.items()}
    folders = spice.run_all(corner, decks, WORKERS)
    runs = {name: oscillator.settled_run(folders[name]) for name in points}
    for attempt in range(1, START_RETRIES + 1):
        again = [name for name, run in runs.items() if oscillator.unsettled({name: run})]
        if not again:
            break
        decks = {}
        for name in again:
            code, vctrl = points[name]
            table = presets.gate_levels(corner.name, code, vctrl)
            start = [level + move for level, move in zip(table, shifts[name])]
            moved = corrected(start, (runs[name]["offset_p"], runs[name]["offset_n"]))
            shifts[name] = tuple(level - level_in_table for level, level_in_table in zip(moved, table))
            decks[f"{name}_again{attempt}"] = oscillator.frequency_deck(corner, code, vctrl, shift=shifts[name],
                                                                        step=LOCK_BAND_STEP)
        print(f"runs {', '.join(again)} not settled from the gate level table; running them again from the"
              f" levels they showed", flush=True)
        folders = spice.run_all(corner, decks, WORKERS)
        runs.update({name: oscillator.settled_run(folders[f"{name}_again{attempt}"]) for name in again})
        hints.update({round(points[name][1], 6): shifts[name] for name in again})
    misses = oscillator.unsettled(runs)
    if misses:
        raise SystemExit("error: oscillator not settled: " + "; ".join(misses))
    return {name: run["frequency"] for name, run in runs.items()}


def curve_controls(corner):
    """Controls of a tuning curve: the window's ends, mid control and the quarter points between.
    The varactor tunes along an S, so at tt a parabola through the ends and mid control alone reads
    the gain 10 to 13% off at the lock point and the window's ends."""
    low, mid, high = controls_of(corner)
    return (low, (low + mid) / 2, mid, (mid + high) / 2, high)


def quarter_points(corner, code):
    _, first, _, third, _ = curve_controls(corner)
    return {f"band_{code:02d}_q1": (code, first), f"band_{code:02d}_q3": (code, third)}


def band_curve(corner, code):
    """One band's tuning curve at the five controls of curve_controls."""
    points = {**band_points(corner, code), **quarter_points(corner, code)}
    frequencies = settled_bands(corner, points)
    names = [f"band_{code:02d}_{end}" for end in ("low", "q1", "mid", "q3", "high")]
    return curve_controls(corner), tuple(frequencies[name] for name in names)


def isf_decks(corner, code, vctrl):
    """The reference and kicked runs of the impulse sensitivity, at the lock point."""
    plan = noise_decks.kick_plan(presets.DIVIDE * presets.REFERENCE_HZ)
    return {
        "isf_reference": noise_decks.isf_deck(corner, code, vctrl, plan, 0.0),
        "isf_kicked": noise_decks.isf_deck(corner, code, vctrl, plan, noise_decks.KICK_CHARGE),
    }


def controls_of(corner):
    return (0.30, corner.vdd / 2, corner.vdd - 0.30)


def local_parabola(controls, frequencies, vctrl):
    """Parabola through the three measured controls centred nearest vctrl."""
    controls, frequencies = np.asarray(controls, dtype=float), np.asarray(frequencies, dtype=float)
    if controls.size < 3 or controls.size != frequencies.size or np.any(np.diff(controls) <= 0):
        raise ValueError(f"a tuning curve needs three or more rising controls, got {controls}")
    centre = int(np.clip(np.argmin(np.abs(controls - vctrl)), 1, controls.size - 2))
    return np.polyfit(controls[centre - 1:centre + 2], frequencies[centre - 1:centre + 2], 2)


def band_gain(controls, frequencies, vctrl):
    """Gain and its slope at vctrl from the parabola through the three measured controls nearest it."""
    curve = local_parabola(controls, frequencies, vctrl)
    kvco = float(2 * curve[0] * vctrl + curve[1])
    if kvco >= 0:
        raise SystemExit(f"error: oscillator gain {kvco / 1e6:.1f} MHz/V at {vctrl:.3f} V is not negative")
    return kvco, float(2 * curve[0])


def lock_point(code, controls, frequencies, reference_hz=presets.REFERENCE_HZ):
    """Lock point, gain and its slope on a band's tuning curve: the crossing of the target on the
    parabola through three neighbouring controls, taking the three centred nearest the crossing."""
    target = presets.DIVIDE * reference_hz
    crossings = []
    for centre in range(1, len(controls) - 1):
        try:
            vctrl = measure.parabola_crossing(controls[centre - 1:centre + 2], frequencies[centre - 1:centre + 2],
                                              target)
        except ValueError:
            continue
        crossings.append((abs(vctrl - controls[centre]), vctrl))
    if not crossings:
        raise SystemExit(f"error: band {code} does not reach {target / 1e9:.5f} GHz between {controls[0]:.3f} and"
                         f" {controls[-1]:.3f} V")
    lock_vctrl = min(crossings)[1]
    kvco, kvco_slope = band_gain(controls, frequencies, lock_vctrl)
    print(f"oscillator alone at band {code}: " + ", ".join(
        f"{f / 1e9:.5f} GHz at {v:.3f} V" for v, f in zip(controls, frequencies))
        + f"; lock at {reference_hz / 1e6:.3f} MHz at {lock_vctrl:.4f} V, gain {kvco / 1e6:.1f} MHz/V, slope"
        f" {kvco_slope / 1e6:.1f} MHz/V2", flush=True)
    return lock_vctrl, kvco, kvco_slope


def block_figures(corner, folders):
    """Divider delay, PFD and hold figures of the block runs."""
    overlap, delay, charge, harmonic = blocks.pfd_lock_figures(corner, folders["pfd"])
    time, chain = spice.waveforms(folders["divider"] / "divider.txt", [f"v({node})" for node in blocks.DIVIDER_NODES])
    divider_delay = blocks.chain_delay(time, chain, corner.vdd / 2, blocks.DIVIDER_PERIOD, blocks.DIVIDER_FIRST_EDGE,
                                       blocks.DIVIDER_RELEASE)
    hold_tau, hold_settle, vmid = hold_figures(folders)
    return {
        "divider_delay_s": float(divider_delay),
        "pfd": {"overlap_s": float(overlap), "delay_s": float(delay), "charge_c": float(charge),
                "harmonic_a": [float(harmonic.real), float(harmonic.imag)]},
        "hold": {"tau_s": float(hold_tau), "settle_s": float(hold_settle), "vmid_v": float(vmid)},
    }


def loop_parameters(corner, lock, folders, figures, source):
    """Loop parameters from the lock point, the pump and filter runs, and the divider, PFD and hold
    figures of the same bench's runs."""
    vdd = corner.vdd
    lock_vctrl, kvco, kvco_slope = lock
    up_a, down_a, mismatch = blocks.pump_currents(corner, folders["pump"], lock_vctrl)
    r_ohm, c1_f, c2_f = blocks.fit_filter(*spice.ac_admittance(folders["filter"] / "filter.txt"))
    pfd, hold = figures["pfd"], figures["hold"]
    overlap, pfd_delay, charge = pfd["overlap_s"], pfd["delay_s"], pfd["charge_c"]
    period = 1 / presets.REFERENCE_HZ
    ripple = blocks.ripple_amplitude(complex(*pfd["harmonic_a"]), charge, period,
                                     blocks.filter_impedance(r_ohm, c1_f, c2_f, 1 / period))
    divider_delay = figures["divider_delay_s"]
    hold_tau, hold_settle, vmid = hold["tau_s"], hold["settle_s"], hold["vmid_v"]

    parameters = model.Parameters(
        reference_hz=presets.REFERENCE_HZ, divide=presets.DIVIDE, vdd=vdd, vmid=vmid,
        kvco_hz_per_v=kvco, kvco_slope_hz_per_v2=kvco_slope, lock_vctrl=lock_vctrl,
        up_a=up_a, down_a=down_a, overlap_s=overlap, r_ohm=r_ohm, c1_f=c1_f, c2_f=c2_f,
        delay_s=divider_delay + pfd_delay, hold_tau_s=hold_tau,
        source=source)
    printed = {
        "kvco_mhz_per_v": kvco / 1e6, "kvco_slope_mhz_per_v2": kvco_slope / 1e6, "lock_vctrl_v": lock_vctrl,
        "up_ua": up_a * 1e6, "down_ua": down_a * 1e6, "pump_mismatch_pct": mismatch,
        "overlap_ns": overlap * 1e9, "net_charge_fc": charge * 1e15, "ripple_uv": ripple * 1e6,
        "r_kohm": r_ohm / 1e3, "c1_pf": c1_f * 1e12, "c2_pf": c2_f * 1e12,
        "divider_delay_ns": divider_delay * 1e9, "pfd_delay_ns": pfd_delay * 1e9,
        "hold_tau_us": hold_tau * 1e6, "hold_settle_us": hold_settle * 1e6,
    }
    return parameters, printed, ripple


def hold_figures(folders):
    """Hold time constant, settling to 1 mV from either rail, and the hold level."""
    taus, settles, levels = [], [], []
    for name in ("hold_low", "hold_high"):
        time, (control, level) = spice.waveforms(folders[name] / "hold.txt", ["v(vctrl)", "v(vmid)"])
        final = float(control[-1])
        settles.append(blocks.settling_time(time, control, final, 1e-3))
        taus.append(blocks.settling_time(time, control, final, abs(control[0] - final) / np.e))
        levels.append(final)
    return max(taus), max(settles), float(np.mean(levels))


# Model bench

def lock_run(corner, parameters, bands, reference, folder):
    """Lock from reset with the logic around the model at one reference: the lock record, with the
    lock time, the band and control at lock, and the span of control at which each code was taken."""
    folder.mkdir(parents=True, exist_ok=True)
    parameters.to_json(folder / "parameters.json")
    bands.to_json(folder / "bands.json")
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches/logic/run.py"), "lock-time",
         "--parameters", str(folder / "parameters.json"), "--bands", str(folder / "bands.json"),
         "--reference", repr(reference), "--workdir", str(folder)],
        capture_output=True, text=True, env={**os.environ, "SIGNOFF_DIR": str(folder)})
    (folder / "lock.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"error: lock-time run at {reference / 1e6:.3f} MHz failed; see {folder / 'lock.log'}")
    return read_lock_record(folder / "lock_from_reset.json", result.stdout)


def read_lock_record(path, printed):
    """The lock run's record with its printed lock time; fails on a missing or garbled record."""
    values = [line.split("=", 1)[1] for line in printed.splitlines() if line.startswith("lock_time_us")]
    try:
        if len(values) != 1:
            raise ValueError(f"{len(values)} lock times printed")
        record = json.loads(Path(path).read_text())
        if record["lock"] is not True:
            raise ValueError("no lock")
        record["lock_time_us"] = float(values[0])
        record["spans"] = {int(code): (float(low), float(high)) for code, (low, high) in record["spans"].items()}
        record["band"], record["vctrl"] = int(record["band"]), float(record["vctrl"])
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise SystemExit(f"error: garbled lock record {path}: {error!r}") from None
    return record


class BandRuns:
    """The bands of one corner that the model bench has measured: rows at the window's ends and mid
    control, and points at the hold level."""

    def __init__(self, corner, vmid):
        self.corner = corner
        self.vmid = vmid
        self.rows = {}
        self.points = {}
        self.curves = {}
        self.hints = {}

    def curve(self, code):
        """A chosen band's tuning curve at five controls: its row and the quarter points between."""
        if code not in self.curves:
            frequencies = settled_bands(self.corner, quarter_points(self.corner, code), self.hints)
            row = self.rows[code]
            self.curves[code] = (curve_controls(self.corner), (row[0], frequencies[f"band_{code:02d}_q1"], row[1],
                                                                frequencies[f"band_{code:02d}_q3"], row[2]))
        return self.curves[code]

    def measure(self, rows, points):
        """Run the bands not measured yet: rows at three controls, points at the hold level."""
        rows = [code for code in rows if code not in self.rows]
        points = [code for code in points if code not in self.points and code not in rows and code not in self.rows]
        runs = {f"band_{code:02d}_hold": (code, self.vmid) for code in points}
        for code in rows:
            runs.update(band_points(self.corner, code))
        frequencies = settled_bands(self.corner, runs, self.hints)
        for code in rows:
            self.rows[code] = [frequencies[name] for name in band_points(self.corner, code)]
        for code in points:
            self.points[code] = frequencies[f"band_{code:02d}_hold"]

    def bands(self):
        codes = sorted(self.rows)
        return model.Bands(tuple(codes), controls_of(self.corner), tuple(tuple(self.rows[code]) for code in codes),
                           f"model bench at {self.corner.name}, {LOCK_BAND_STEP * 1e12:g} ps steps",
                           tuple((code, self.vmid, self.points[code]) for code in sorted(self.points)
                                 if code not in self.rows))


def search_bands(corner, parameters, runs):
    """Lock runs at both reference ends and the nominal reference on measured bands only.

    Each round runs the logic on the bands measured so far, the codes between them estimated, and
    then measures every code that the runs reached: a row for a code taken away from the hold level,
    a point for one compared at the hold level alone. The records of a round that needs nothing more
    took every frequency from a measurement.
    """
    for round_number in range(1, BAND_ROUNDS + 1):
        bands = runs.bands()
        records = {reference: lock_run(corner, parameters, bands, reference,
                                       corner.folder / f"lock_{reference / 1e6:.3f}" / f"round_{round_number}")
                   for reference in SEARCH_REFERENCES}
        rows, points = set(), set()
        for record in records.values():
            needed_rows, needed_points = model.bands_to_measure(bands, record["spans"], runs.vmid)
            rows.update(needed_rows)
            points.update(needed_points)
        print(f"search round {round_number}: bands " + ", ".join(
            f"{reference / 1e6:.3f} MHz reached {sorted(record['spans'])} and locked on {record['band']}"
            for reference, record in records.items())
            + (f"; measuring rows {sorted(rows)} and points {sorted(points - rows)}" if rows or points else
               "; every frequency measured"), flush=True)
        if not rows and not points:
            return records
        runs.measure(sorted(rows), sorted(points - rows))
    raise SystemExit(f"error: the search still reached unmeasured bands after {BAND_ROUNDS} rounds")


def lock_points(runs, records):
    """Every lock point that the search chose and the control window after drift: for the band chosen
    at each reference, its lock point and the five measured controls of its curve, the window's
    ends among them. Each is (name, reference, code, control)."""
    points, window = [], []
    for reference, record in records.items():
        code = record["band"]
        if code not in runs.rows:
            raise SystemExit(f"error: band {code}, chosen at {reference / 1e6:.3f} MHz, has no measured row")
        controls, frequencies = runs.curve(code)
        vctrl, _, _ = lock_point(code, controls, frequencies, reference)
        points.append((f"band {code} at {reference / 1e6:.3f} MHz", reference, code, vctrl))
        window += [(f"band {code} at {control:.3f} V", reference, code, control) for control in controls]
    return points + window


def lock_point_figures(corner, parameters, runs, points, folders):
    """Bandwidth and phase margin at each point, with the gain, pump currents and the control pin's
    capacitance at that point's control."""
    results = []
    print("point                          control V  gain MHz/V  Icp uA  C2 pF  bandwidth MHz  phase margin deg",
          flush=True)
    for name, reference, code, vctrl in points:
        kvco, kvco_slope = band_gain(*runs.curve(code), vctrl)
        up_a, down_a, _ = blocks.pump_currents(corner, folders["pump"], vctrl)
        r_ohm, c1_f, c2_f = blocks.fit_filter(*spice.ac_admittance(folders[filter_run(vctrl)] / "filter.txt"))
        here = dataclasses.replace(parameters, reference_hz=reference, kvco_hz_per_v=kvco,
                                   kvco_slope_hz_per_v2=kvco_slope, lock_vctrl=vctrl, up_a=up_a, down_a=down_a,
                                   r_ohm=r_ohm, c1_f=c1_f, c2_f=c2_f)
        bandwidth = model.bandwidth_hz(here)
        margin = model.phase_margin_deg(here)
        results.append((bandwidth, margin))
        print(f"{name:30s} {vctrl:9.4f}  {kvco / 1e6:10.1f}  {here.pump_a * 1e6:6.2f}  {c2_f * 1e12:5.3f}"
              f"  {bandwidth / 1e6:13.3f}  {margin:16.2f}", flush=True)
    return results


def filter_run(vctrl):
    return f"filter_{vctrl:.4f}"


def model_bench(corner):
    # hold level first, at which the search compares the bands
    folders = spice.run_all(corner, {name: deck for name, deck in block_decks(corner).items()
                                     if name.startswith("hold")}, WORKERS)
    _, _, vmid = hold_figures(folders)
    runs = BandRuns(corner, vmid)

    # blocks, the preset band and the search's first code
    folders.update(spice.run_all(corner, {name: deck for name, deck in block_decks(corner).items()
                                          if not name.startswith("hold")}, WORKERS))
    preset = presets.BAND[corner.name]
    runs.measure([preset], [presets.SEARCH_START_CODE])
    figures = block_figures(corner, folders)

    # lock from reset on the bands that the search reaches; the logic's plant takes the oscillator
    # from the bands, and its pump currents at the hold level
    search, _, _ = loop_parameters(corner, (vmid, *band_gain(controls_of(corner), runs.rows[preset], vmid)), folders,
                                   figures,
                                   f"model bench at {corner.name}, pump at the hold level")
    records = search_bands(corner, search, runs)
    for reference, record in records.items():
        print(f"lock from reset at {reference / 1e6:.3f} MHz: {record['lock_time_us']:.2f} us on band"
              f" {record['band']}", flush=True)
    spice.figure("lock_time_us", max(record["lock_time_us"] for record in records.values()))
    spice.figure("measured_bands", len(runs.rows))
    spice.figure("measured_hold_points", len(set(runs.points) - set(runs.rows)))

    # the loop at the band that the search chose at the nominal reference
    code = records[presets.REFERENCE_HZ]["band"]
    if code != preset:
        print(f"note: the search chose band {code} at {presets.REFERENCE_HZ / 1e6:.3f} MHz, the preset is {preset}",
              flush=True)
    lock = lock_point(code, *runs.curve(code))
    parameters, printed, ripple = loop_parameters(corner, lock, folders, figures, f"model bench at {corner.name}")
    parameters.to_json(corner.folder / "parameters.json")
    spice.figure("lock_band", code)
    for name, value in printed.items():
        spice.figure(name, value)
    spice.figure("bandwidth_mhz", model.bandwidth_hz(parameters) / 1e6)
    spice.figure("phase_margin_deg", model.phase_margin_deg(parameters))
    spice.figure("spur_dbc", model.spur_dbc(parameters, ripple))

    # both signs of start error over the loop bench's run
    plus, minus = model.two_sign_lock_errors(parameters, START_ERROR, CYCLES, LAST)
    spice.figure("model_lock_error_plus_ps", plus * 1e12)
    spice.figure("model_lock_error_minus_ps", minus * 1e12)
    spice.figure("model_lock_error_ps", max(plus, minus) * 1e12)

    # bandwidth and phase margin at every lock point and window end
    points = lock_points(runs, records)
    folders.update(spice.run_all(corner, {filter_run(vctrl): blocks.filter_deck(corner, vctrl)
                                          for _, _, _, vctrl in points}, WORKERS))
    results = lock_point_figures(corner, parameters, runs, points, folders)
    spice.figure("bandwidth_low_mhz", min(bandwidth for bandwidth, _ in results) / 1e6)
    spice.figure("bandwidth_high_mhz", max(bandwidth for bandwidth, _ in results) / 1e6)
    spice.figure("phase_margin_low_deg", min(margin for _, margin in results))

    # jitter at the nominal lock point
    folders.update(spice.run_all(corner, isf_decks(corner, code, lock[0]), WORKERS))
    jitter_estimate(corner, parameters, code, isf_figures(corner, folders))
    spice.figure("cpu_minutes", spice.simulation_minutes())


# Jitter estimate

def isf_figures(corner, folders):
    """What the jitter estimate takes from the reference and kicked runs.

    Node 0's phase step per charge comes from charge kicks over the cycle against the same run
    without them, and clk0's lasting shift from the kicks at recoverer 0's input.
    """
    vdd = corner.vdd
    plan = noise_decks.kick_plan(presets.DIVIDE * presets.REFERENCE_HZ)
    time, reference = spice.waveforms(folders["isf_reference"] / "isf.txt", noise_decks.ISF_VECTORS)
    kicked_time, kicked = spice.waveforms(folders["isf_kicked"] / "isf.txt", noise_decks.ISF_VECTORS)
    if not np.array_equal(time, kicked_time):
        raise SystemExit("error: the kicked and reference runs do not share their time points")

    # read node 0's phase step per charge over the cycle, and its charge at full swing
    ring_edges = measure.crossings(time, reference[0], 0.0, "rise", cubic=True)
    kicked_edges = measure.crossings(time, kicked[0], 0.0, "rise", cubic=True)
    frequency = (ring_edges.size - 1) / (ring_edges[-1] - ring_edges[0])
    node0 = np.array([t for node, t in plan if node == "xo.p0"])
    tap = np.array([t for node, t in plan if node == "xo.p1"])
    steps, phases = jitter.kick_responses(ring_edges, kicked_edges, node0, frequency, noise_decks.SETTLED_EDGES)
    earlier, _ = jitter.kick_responses(ring_edges, kicked_edges, node0, frequency, noise_decks.SETTLED_EDGES - 1)
    jumps = np.interp(node0 + noise_decks.KICK_WIDTH, time, kicked[1] - reference[1])
    capacitance = noise_decks.KICK_CHARGE / float(np.mean(jumps))
    last = time >= ring_edges[-3]
    amplitude = (reference[1][last].max() - reference[1][last].min()) / 2

    # read clk0's lasting shift per charge at recoverer 0's input
    clock_edges = measure.crossings(time, reference[4], vdd / 2, "rise", cubic=True)
    kicked_clock = measure.crossings(time, kicked[4], vdd / 2, "rise", cubic=True)
    tap_steps, _ = jitter.kick_responses(clock_edges, kicked_clock, tap, frequency, noise_decks.SETTLED_EDGES)
    tap_shift = tap_steps / (2 * math.pi * frequency) / noise_decks.KICK_CHARGE

    # bias points of the .noise decks, and the ring's slew
    points, point_phases = noise_decks.bias_points(time, reference[1], reference[2], ring_edges,
                                                   noise_decks.PAIR_POINTS)
    common_mode = float(np.mean((reference[1][last] + reference[2][last]) / 2))
    ring_slew = noise_decks.slew(time[last], reference[3][last], 0.0)
    return {
        "frequency_hz": float(frequency),
        "steps_rad": [float(value) for value in steps],
        "phases_rad": [float(value) for value in phases],
        "earlier_rad": [float(value) for value in earlier],
        "capacitance_f": float(capacitance),
        "amplitude_v": float(amplitude),
        "tap_shift_s_per_c": [float(value) for value in tap_shift],
        "bias_points_v": [[float(plus), float(minus)] for plus, minus in points],
        "point_phases_rad": [float(value) for value in point_phases],
        "common_mode_v": common_mode,
        "ring_slew_v_per_s": float(ring_slew),
    }


def jitter_estimate(corner, parameters, code, isf):
    """Output phase noise by source and the integrated jitter, a model estimate.

    The oscillator's sensitivity comes from the ISF figures, and each source's noise from .noise at
    its bias points, shaped by the model's loop transfer functions.
    """
    minutes = spice.simulation_minutes()
    vdd = corner.vdd
    vctrl = parameters.lock_vctrl
    frequency = isf["frequency_hz"]
    steps, phases, earlier = (np.array(isf[name]) for name in ("steps_rad", "phases_rad", "earlier_rad"))
    capacitance, amplitude = isf["capacitance_f"], isf["amplitude_v"]
    q_max = capacitance * amplitude

    # Move each kick's phase from its start to its charge's centre. Read at the start, Gamma sat
    # 7 degrees early against the bias points.
    centres = phases + math.pi * frequency * noise_decks.KICK_WIDTH
    gamma = jitter.fourier_fit(centres, steps / noise_decks.KICK_CHARGE * q_max, 5)
    tap_shift = np.array(isf["tap_shift_s_per_c"])
    points = [tuple(point) for point in isf["bias_points_v"]]
    point_phases = np.array(isf["point_phases_rad"])
    common_mode = isf["common_mode_v"]
    print("phase steps of node 0's kicks, mrad at cycle phase (deg): " + ", ".join(
        f"{step * 1e3:.3f} at {math.degrees(phase):.0f}" for step, phase in zip(steps, phases)), flush=True)
    print(f"node 0 takes {capacitance * 1e15:.0f} fF against a kick and swings {amplitude:.3f} V, so q_max is"
          f" {q_max * 1e15:.0f} fC", flush=True)

    # run .noise at the bias points
    folders = spice.run_all(corner, {
        "noise_pair": noise_decks.pair_deck(corner, points),
        "noise_tank": noise_decks.tank_deck(corner, code, vctrl, common_mode),
        "noise_pump": noise_decks.pump_deck(corner, vctrl),
        "noise_taps": noise_decks.taps_deck(corner, common_mode),
        "noise_gate": noise_decks.gate_deck(corner),
        "noise_varactor": noise_decks.varactor_deck(corner, vctrl, common_mode),
    }, WORKERS)

    # Weigh each of the pair's devices over the cycle on its own and add their powers. Their noise
    # is independent, and their Gamma-weighted flicker means have opposite signs, so one lumped
    # source cancels much of the flicker (the split terms read 1.8, 3.6 and 1.8 times the lumped
    # one at tt, ss_hot and ff_cold). Eight bias points of the same reference runs read the pair's
    # flicker 1%, 19% and 36% above 32 points, so the bench takes 32.
    whites, flickers = {}, {}
    for index in range(len(points)):
        frequencies, elements = noise_decks.element_noise(folders["noise_pair"] / f"pair_{index}.txt")
        if index and sorted(elements) != sorted(whites):
            raise SystemExit(f"error: the pair's noisy elements differ between bias points: {sorted(elements)}")
        for name, density in elements.items():
            white, flicker = jitter.white_and_flicker(frequencies, density)
            whites.setdefault(name, []).append(white)
            flickers.setdefault(name, []).append(flicker)
    elements = sorted(whites)

    def device_terms(shift):
        at_points = jitter.fourier_value(gamma, point_phases - shift)
        return {name: jitter.cycle_terms(at_points, whites[name], flickers[name]) for name in elements}

    def pair_terms(terms):
        return sum(white for white, _ in terms.values()), sum(flicker for _, flicker in terms.values())

    centred = device_terms(0.0)
    white_term, flicker_term = pair_terms(centred)
    frequencies, difference = noise_decks.noise_density(folders["noise_tank"] / "tank_difference.txt")
    _, common = noise_decks.noise_density(folders["noise_tank"] / "tank_common.txt")
    tank_white, tank_flicker = jitter.stationary_terms(gamma, frequency, frequencies, difference, common)
    offsets = jitter.offsets()

    def oscillator_noise_of(white, flicker):
        return jitter.oscillator_phase_noise(offsets, 2 * white + tank_white, 2 * flicker + tank_flicker, q_max)

    oscillator_noise = oscillator_noise_of(white_term, flicker_term)

    # Print each device term's range with Gamma moved 7 degrees either way against the bias points.
    # The white terms move by at most 8%. The flicker terms are ill-conditioned, because Gamma
    # changes sign inside each device's conduction window: at ss_hot, where both sit near a null,
    # the PMOS's moves by 1.2 to 9.3 times and the NMOS's by 12 to 30 times, while the oscillator's
    # jitter moves by up to 15% (model bench, datasheet's jitter section).
    shift = noise_decks.PHASE_SHIFT
    print(f"pair devices at node 0's p side, each weighed over the cycle, with Gamma moved"
          f" {math.degrees(shift):.0f} degrees either way:", flush=True)
    shift_figures = {}
    for name in elements:
        white, flicker = centred[name]
        line = f"  {name}: white {white:.3e} A2/Hz, flicker {flicker:.3e} A2"
        if white <= 0 or flicker <= 0:
            print(line + "; a term is zero, so it has no range", flush=True)
            continue
        ranges = jitter.shift_ratios(gamma, point_phases, whites[name], flickers[name], shift)
        print(line + "; white x{:.3f} to x{:.3f}, flicker x{:.3f} to x{:.3f}".format(*ranges[0], *ranges[1]),
              flush=True)
        for term, (low, high) in zip(("white", "flicker"), ranges):
            shift_figures[f"pair_{name.replace('.', '_')}_{term}_shift_min"] = low
            shift_figures[f"pair_{name.replace('.', '_')}_{term}_shift_max"] = high
    shifted_noise = [oscillator_noise_of(*pair_terms(device_terms(sign * shift))) for sign in (1, -1)]

    # Refer the varactor's gate noise to vctrl. Each half's channel charge follows its gate-to-vctrl
    # voltage alone, because its source, drain and well sit on vctrl, and the coupling and wire
    # capacitors are linear. The two halves are alike, so each gate moves the frequency by -Kvco/2
    # and the gates' mean acts as minus vctrl. Oscillator runs at the lock point, made once outside
    # the bench, moved one gate's bias by 20 mV and read 0.485 to 0.521 of the gain from moving
    # vctrl by 20 mV, over both gates and the three corners.
    gate_noise = {}
    for name in ("gate_p", "gate_n", "mean"):
        path = folders["noise_varactor"] / f"varactor_{name}.txt"
        gate_frequencies, gate_noise[name] = noise_decks.noise_density(path)
    varactor_noise = jitter.density_at(gate_frequencies, gate_noise["mean"], offsets)

    # gate the pump by the reset overlap, and take the filter with the pump idle
    frequencies, pump_on = noise_decks.noise_density(folders["noise_pump"] / "pump_on.txt")
    _, pump_off = noise_decks.noise_density(folders["noise_pump"] / "pump_off.txt")
    duty = parameters.overlap_s * parameters.reference_hz
    pump_noise = jitter.gated_density(frequencies, np.maximum(pump_on - pump_off, 0.0), duty,
                                      parameters.reference_hz, offsets)
    filter_noise = np.exp(np.interp(np.log(offsets), np.log(frequencies), np.log(pump_off)))

    # convert edge noise by the slew: a kit gate, the divider and PFD path, the tap path
    gate_time, (gate_edge,) = spice.waveforms(folders["noise_gate"] / "gate_edges.txt", ["v(c)"])
    frequencies, gate_density = noise_decks.noise_density(folders["noise_gate"] / "gate_noise.txt")
    gate_jitter = jitter.edge_jitter(jitter.integrated(frequencies, gate_density),
                                     noise_decks.slew(gate_time, gate_edge, vdd / 2))
    divider_jitter = math.sqrt(noise_decks.DIVIDER_PFD_GATES) * gate_jitter
    frequencies, taps_out, gain = noise_decks.midband_referred(folders["noise_taps"] / "taps_noise.txt")
    ring_slew = isf["ring_slew_v_per_s"]
    taps_noise = (jitter.sampled_density(frequencies, taps_out / gain ** 2 / ring_slew ** 2, frequency, offsets)
                  + jitter.white_timing_density(math.sqrt(noise_decks.TAP_GATES) * gate_jitter, frequency))

    # shape by the loop and integrate
    shaped = jitter.output_phase_noise(parameters, offsets, {
        "osc": ("oscillator", oscillator_noise),
        "varactor_bias": ("control", varactor_noise),
        "pump": ("current", pump_noise),
        "filter": ("current", filter_noise),
        "ref": ("reference", jitter.reference_floor()),
        "divider_pfd": ("feedback", jitter.white_timing_density(divider_jitter, parameters.reference_hz)),
        "taps": ("output", taps_noise),
    })
    total = sum(shaped.values())
    spice.figure("isf_gamma_rms", jitter.fourier_rms(gamma))
    spice.figure("isf_gamma_dc", gamma[0])
    spice.figure("isf_q_max_fc", q_max * 1e15)
    spice.figure("isf_rms_settling_pct", 100 * abs(1 - float(np.sqrt(np.mean(earlier ** 2) / np.mean(steps ** 2)))))
    # a shift in s/C reads the same in fs/fC
    spice.figure("isf_tap_fs_per_fc", float(np.sqrt(np.mean(tap_shift ** 2))))
    spice.figure("osc_free_1mhz_dbc_hz", 10 * math.log10(float(np.interp(1e6, offsets, oscillator_noise))))
    spice.figure("varactor_gate_gain_mhz_per_v", -parameters.kvco_hz_per_v / 2 / 1e6)
    at_1mhz = {name: float(jitter.density_at(gate_frequencies, density, [1e6])[0])
               for name, density in gate_noise.items()}
    for name, density in at_1mhz.items():
        spice.figure(f"varactor_{name}_1mhz_nv_rthz", math.sqrt(density) * 1e9)
    varactor_free = parameters.kvco_hz_per_v ** 2 * at_1mhz["mean"] / 2 / 1e6 ** 2
    spice.figure("varactor_free_1mhz_dbc_hz", 10 * math.log10(varactor_free))
    spice.figure("gate_jitter_fs", gate_jitter * 1e15)
    for name in jitter.SOURCES:
        spice.figure(f"jitter_{name}_ps", jitter.rms_jitter(offsets, shaped[name], parameters.lock_hz) * 1e12)
    spice.figure("jitter_rms_ps", jitter.rms_jitter(offsets, total, parameters.lock_hz) * 1e12)
    moved = [jitter.output_phase_noise(parameters, offsets, {"osc": ("oscillator", noise)})["osc"]
             for noise in shifted_noise]
    moved = [jitter.rms_jitter(offsets, noise, parameters.lock_hz) * 1e12 for noise in moved]
    spice.figure("jitter_osc_shift_min_ps", min(moved))
    spice.figure("jitter_osc_shift_max_ps", max(moved))
    for name, value in shift_figures.items():
        spice.figure(name, value)
    spice.figure("jitter_cpu_minutes", spice.simulation_minutes() - minutes)
    np.savetxt(corner.folder / "phase_noise.txt", np.column_stack([offsets] + [shaped[name] for name in jitter.SOURCES]),
               header="offset_hz " + " ".join(jitter.SOURCES) + " (output phase noise, rad^2/Hz, model estimate)")


# Loop bench

def core_deck(corner, code, vctrl, first_reference, stop, behavioural=None, offset=0.0, shift=(0.0, 0.0),
              probe=True):
    """The core; the reference starts at first_reference, or never when it is None.

    vctrl starts offset above vzero, and the varactor's gates shift from their table levels.

    With behavioural set, a fitted phase integrator stands in for the oscillator and dividers,
    and the PFD, pump, filter and bias stay transistors. Without probe, the behavioural deck leaves
    out the copy of the reference buffer.
    """
    vdd = corner.vdd
    period = 1 / presets.REFERENCE_HZ
    if first_reference is None:
        reference = "vrefsrc ref_in 0 0"
    else:
        reference = (f"vrefsrc ref_in 0 pulse(0 {vdd} {first_reference - 25e-12} 50p 50p"
                     f" {period / 2 - 50e-12} {period})")
    common = f"""vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
ven en 0 {vdd}
* reference through a kit buffer
{reference}
xrefbuf ref ref_in vbench 0 sg13g2_buf_4"""
    if probe:
        common += f"""
* reference buffer delay, on a copy that loads nothing
vprobe probe_in 0 pulse(0 {vdd} 1n 50p 50p 2n 8n)
xprobebuf probe probe_in vbench 0 sg13g2_buf_4
xprobeload probe_load probe vbench 0 sg13g2_buf_4"""
    if behavioural is not None:
        probe_record = "\nwrdata probe.txt v(probe_in) v(probe)" if probe else ""
        return f"""* behavioural oscillator and dividers, transistor PFD, pump, filter and bias
{corner.includes()}
.include {ROOT / 'spice/behavioural.sp'}
{common}
vhold hold 0 0
xosc vctrl fb vdd 0 osc_div_b {behavioural}
xpfd ref fb up upb dn dnb vdd 0 pfd
xpump up upb dn dnb hold ipump vctrl vzero vmid vdd 0 cpump
xlpf vctrl vzero 0 lpf
vline line 0 {vdd / 2}
xvar line line vctrl 0 varactor
xbias en hold vbn ipump vmid vdd 0 bias
xbnload 0 vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
.ic v(vctrl)={vctrl} v(vzero)={vctrl}
{pfd_clear("xpfd")}
.options method=trap
.control
tran {BEHAVIOURAL_STEP} {stop} 0 {BEHAVIOURAL_STEP}
wrdata loop.txt {" ".join(LOOP_VECTORS)}{probe_record}
.endc
.end
"""
    reset = f"vrst rst_in 0 pwl(0 0 {RESET_RELEASE} 0 {RESET_RELEASE + 50e-12} {vdd})"
    bits = presets.bits(code)
    band = " ".join(f"b{bit}" for bit in (3, 2, 1, 0))
    levels = "\n".join(f"vb{bit} b{bit} 0 {vdd if value else 0}" for bit, value in zip((3, 2, 1, 0), bits))
    supplies = "\n".join(f"v{supply}_sense vdd {supply} 0" for supply in CORE_SUPPLIES.values())
    return f"""* whole core, code {code}, control preset {vctrl:.4f} V
{corner.includes(core=True)}
{common}
{levels}
vhold hold 0 0
{reset}
xrstbuf rstb rst_in vbench 0 sg13g2_buf_2
{supplies}
xcore ref {band} hold rstb en clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 fb vctrl {' '.join(CORE_SUPPLIES.values())} 0 tline_core
.ic v(vctrl)={vctrl + offset} v(xcore.vzero)={vctrl}
{presets.settled_start(corner, code, vctrl, "xcore.xosc", shift)}
{pfd_clear("xcore.xpfd")}
.options method=trap
.control
tran {STEP} {stop} 0 {STEP}
wrdata loop.txt {" ".join(LOOP_VECTORS)}
wrdata probe.txt v(probe_in) v(probe)
wrdata clock.txt v(clk0)
wrdata supply.txt {" ".join(CORE_SUPPLY_VECTORS)}
wrdata ring.txt {RING_VECTOR}
wrdata zero.txt v(xcore.vzero)
wrdata gates.txt {" ".join(GATE_VECTORS)}
.endc
.end
"""


def pfd_clear(instance):
    """Initial conditions that start the PFD with both outputs low."""
    return f".ic v({instance}.rstb)=0"


def buffer_delay(folder, vdd):
    time, (probe_in, probe) = spice.waveforms(folder / "probe.txt", ["v(probe_in)", "v(probe)"])
    return (measure.crossings(time, probe, vdd / 2, "rise")[0]
            - measure.crossings(time, probe_in, vdd / 2, "rise")[0])


def edge_record(folder, vdd, cycles, after):
    """Reference and feedback edges, control and supply current of one loop run."""
    time, (reference, feedback, control, current) = spice.waveforms(folder / "loop.txt", LOOP_VECTORS)
    reference_edges = measure.crossings(time, reference, vdd / 2, "rise")
    feedback_edges = measure.crossings(time, feedback, vdd / 2, "rise")
    feedback_edges = feedback_edges[feedback_edges > after]
    if reference_edges.size < cycles:
        raise SystemExit(f"error: {reference_edges.size} reference edges in {folder.name}, expected {cycles}")
    return time, reference_edges, feedback_edges, control, current


def controls_before(time, control, reference_edges):
    """Mean control over a window ending a period's eighth before each reference edge.

    The window keeps clear of the pump's pulses, and averages out the oscillator's second
    harmonic, which reaches vctrl at tens of millivolts.
    """
    period = 1 / presets.REFERENCE_HZ
    return np.array([measure.average(time, control, edge - period / 8 - RIPPLE_WINDOW, edge - period / 8)
                     for edge in reference_edges])


def transistor_run(corner, parameters, code, cycles):
    """Start the core from the table's settled start, place the reference, and close the loop.

    The table gives the control preset, the filter's extra charge for the varactor's draw as the
    ring starts, the gates' shift from the gate level table, and the first divided edge after the
    divider's release. The run measures its own start over the osc bench's window and fails when it
    was not settled, and records the start that it asks for next either way.
    """
    start = read_start(corner.name, code)
    fresh = start is None
    if fresh:
        start = {"code": code, "control": parameters.lock_vctrl, "filter_offset": 0.0, "gate_shift": [0.0, 0.0],
                 "first_edge": None, "buffer_delay": None}
    control, offset, shift = start["control"], start["filter_offset"], tuple(start["gate_shift"])

    # start only, to build or renew the table
    if fresh or os.environ.get("TLINE_CORE_START"):
        stop = RESET_RELEASE + FIRST_EDGE_WAIT
        folder = spice.run(corner, "start", core_deck(corner, code, control, None, stop, offset=offset, shift=shift))
        state, misses = check_start(corner, parameters, start, folder)
        if fresh:
            raise SystemExit(f"error: no whole-core start for {corner.name} in {TABLE.name};"
                             f" run benches/make_core_starts.py on this run's folder")
        if misses:
            raise SystemExit("error: whole-core start not settled: " + "; ".join(misses))
        raise SystemExit(0)

    # place the reference ahead of the table's first divided edge
    period = 1 / presets.REFERENCE_HZ
    first_reference = start["first_edge"] - START_SIGN * START_ERROR - start["buffer_delay"]
    if first_reference <= START_WINDOW[1]:
        raise SystemExit(f"error: the first reference edge at {first_reference * 1e9:.3f} ns falls in the start window")
    stop = first_reference + start["buffer_delay"] + (cycles - 1 / 8) * period + STOP_MARGIN
    folder = spice.run(corner, f"loop_{cycles}", core_deck(corner, code, control, first_reference, stop,
                                                           offset=offset, shift=shift))
    state, misses = check_start(corner, parameters, start, folder)
    if misses:
        raise SystemExit("error: whole-core start not settled: " + "; ".join(misses))
    spice.figure("start_gate_offset_mv", max(abs(value) for value in state["gate_offsets"]) * 1e3)
    spice.figure("start_frequency_ghz", state["frequency"] / 1e9)
    return control, state["frequency"], folder, edge_record(folder, corner.vdd, cycles, RESET_RELEASE)


def start_state(ring_time, ring, control_time, control, zero_time, zero, feedback_edges):
    """Ring frequency, its drift, control and C1 node over the start window, and the first divided edge.

    The window is the one the oscillator alone's gate table was measured over, so the core's start is
    held to the same settling.
    The frequency is read on node 0, because clk0's delay still moves there while the recoverers'
    couplings and self-bias settle.
    """
    first, last = START_WINDOW
    window = (ring_time >= first) & (ring_time <= last)
    frequency = measure.frequency(ring_time[window], ring[window], 0.0, cubic=True)
    halves = measure.half_window_frequencies(ring_time, ring, 0.0, first, last, cubic=True)
    edges = np.asarray(feedback_edges)
    edges = edges[edges > RESET_RELEASE]
    if edges.size == 0:
        raise SystemExit("error: no divided edge after reset release")
    return {
        "frequency": frequency,
        "drift_ppm": measure.drift_ppm(*halves),
        "control": measure.average(control_time, control, first, last),
        "final_control": measure.average(control_time, control, last - RIPPLE_WINDOW, last),
        "zero": float(np.interp(last, zero_time, zero)),
        "first_edge": float(edges[0]),
    }


def next_start(start, state, gain, c1_f, c2_f, shift):
    """The start that moves the run's control to the lock frequency and its filter to rest.

    The filter's extra charge grows by what the varactor still drew below the preset, on C2 and on C1.
    """
    target = presets.DIVIDE * presets.REFERENCE_HZ
    drawn = (c2_f * (start["control"] - state["final_control"]) + c1_f * (start["control"] - state["zero"]))
    return {
        "code": start["code"],
        "control": round(state["control"] + (target - state["frequency"]) / gain, 5),
        "filter_offset": round(start["filter_offset"] + drawn / c2_f, 5),
        "gate_shift": [round(value, 5) for value in shift],
        "first_edge": state["first_edge"],
        "buffer_delay": state["buffer_delay"],
    }


def check_start(corner, parameters, start, folder):
    """Measure the run's start, write the start it asks for next, and list every settling miss."""
    ring_time, (ring,) = spice.waveforms(folder / "ring.txt", [RING_VECTOR])
    time, _, feedback_edges, control, _ = edge_record(folder, corner.vdd, 0, RESET_RELEASE)
    zero_time, (zero,) = spice.waveforms(folder / "zero.txt", ["v(xcore.vzero)"])
    state = start_state(ring_time, ring, time, control, zero_time, zero, feedback_edges)
    state["buffer_delay"] = buffer_delay(folder, corner.vdd)
    state["gate_offsets"] = start_gate_offsets(folder, corner.vdd)
    shift = next_shift(corner, start["code"], start["control"], tuple(start["gate_shift"]), state["gate_offsets"],
                       folder)
    following = next_start(start, state, parameters.kvco_hz_per_v, parameters.c1_f, parameters.c2_f, shift)
    print(f"whole core from {start['control']:.4f} V: {state['frequency'] / 1e9:.5f} GHz at"
          f" {state['control']:.4f} V, drift {state['drift_ppm']:.1f} ppm, filter"
          f" {(state['final_control'] - state['zero']) * 1e3:.2f} mV across R, first divided edge"
          f" {state['first_edge'] * 1e9:.4f} ns, reference buffer {state['buffer_delay'] * 1e12:.1f} ps", flush=True)
    print(f"next start: control {following['control']:.4f} V, filter offset"
          f" {following['filter_offset'] * 1e3:.2f} mV", flush=True)
    record = {"corner": corner.name, "run": folder.name,
              "measured": {name: value for name, value in state.items() if name != "gate_offsets"},
              "next": following}
    (corner.folder / RECORD).write_text(json.dumps(record, indent=1) + "\n")
    return state, start_misses(start, state)


def start_misses(start, state):
    """Every settling bound that a run's start misses, as text."""
    target = presets.DIVIDE * presets.REFERENCE_HZ
    misses = []
    error_mhz = (state["frequency"] - target) / 1e6
    if abs(error_mhz) > START_FREQUENCY_MHZ:
        misses.append(f"{error_mhz:+.2f} MHz off the lock frequency (at most {START_FREQUENCY_MHZ})")
    across = (state["final_control"] - state["zero"]) * 1e3
    if abs(across) > START_FILTER_MV:
        misses.append(f"{across:+.2f} mV across the filter's resistor (at most {START_FILTER_MV})")
    if abs(state["drift_ppm"]) > oscillator.DRIFT_PPM:
        misses.append(f"drifts {state['drift_ppm']:.1f} ppm between the window's halves (at most {oscillator.DRIFT_PPM})")
    for side, value in zip(("p", "n"), state["gate_offsets"]):
        if abs(value) * 1e3 > oscillator.GATE_OFFSET_MV:
            misses.append(f"gate_{side} {value * 1e3:.2f} mV off its bias level (at most {oscillator.GATE_OFFSET_MV})")
    if start["first_edge"] is None:
        misses.append("no first divided edge in the table")
    elif abs(state["first_edge"] - start["first_edge"]) * 1e12 > START_EDGE_PS:
        misses.append(f"first divided edge {(state['first_edge'] - start['first_edge']) * 1e12:+.1f} ps from the"
                      f" table's (at most {START_EDGE_PS})")
    return misses


def start_gate_offsets(folder, vdd):
    """Offsets of the varactor's gates from their bias over the window that the osc bench reads."""
    time, (clock,) = spice.waveforms(folder / "clock.txt", ["v(clk0)"])
    gate_time, gates = spice.waveforms(folder / "gates.txt", GATE_VECTORS)
    rises = measure.crossings(time, clock, vdd / 2, "rise")
    rises = rises[(rises >= START_WINDOW[0]) & (rises <= START_WINDOW[1])]
    return oscillator.gate_offsets(gate_time, *gates, rises)


def next_shift(corner, code, vctrl, shift, offsets, folder):
    """Gate start shift for the next run, from the offsets that this run's gates showed."""
    table = presets.gate_levels(corner.name, code, vctrl)
    start = [level + move for level, move in zip(table, shift)]
    moved = corrected(start, offsets)
    shift = tuple(level - level_in_table for level, level_in_table in zip(moved, table))
    print(f"gates {offsets[0] * 1e3:.2f} and {offsets[1] * 1e3:.2f} mV off their bias early in {folder.name},"
          f" so the next run starts them {shift[0] * 1e3:.2f} and {shift[1] * 1e3:.2f} mV from the table",
          flush=True)
    return shift


def behavioural_run(corner, parameters, start_hz, cycles):
    """Settling run with the fitted oscillator and dividers, from the transistor run's start.

    The fitted oscillator starts at the core's own preset frequency, and its first divided edge
    falls 2 ns plus the divider and PFD delay into the run, before the divided clock's first half
    period ends, so that the PFD sees no divided edge ahead of the first reference edge.
    """
    period = 1 / presets.REFERENCE_HZ
    lock_hz = presets.DIVIDE * presets.REFERENCE_HZ
    start = parameters.lock_vctrl + (start_hz - lock_hz) / parameters.kvco_hz_per_v
    first_feedback = 2e-9 + parameters.delay_s
    if first_feedback >= period / 2:
        raise SystemExit(f"error: divider and PFD delay {parameters.delay_s * 1e9:.2f} ns leaves no quiet start")
    fitted = (f"f0={lock_hz} kvco={parameters.kvco_hz_per_v} kslope={parameters.kvco_slope_hz_per_v2}"
              f" v0={parameters.lock_vctrl} phase0={-start_hz * first_feedback}")
    # find the first divided edge and the buffer delay, which both come before half a period
    probe = spice.run(corner, "behavioural_probe", core_deck(corner, 0, start, None, period / 2 + PROBE_MARGIN,
                                                             fitted))
    _, _, feedback_edges, _, _ = edge_record(probe, corner.vdd, 0, 0.0)
    if feedback_edges.size == 0:
        raise SystemExit("error: the fitted oscillator gives no divided edge")
    first_reference = feedback_edges[0] - START_SIGN * START_ERROR - buffer_delay(probe, corner.vdd)
    stop = first_reference + (cycles + 0.5) * period
    folder = spice.run(corner, "behavioural", core_deck(corner, 0, start, first_reference, stop, fitted,
                                                       probe=False))
    return edge_record(folder, corner.vdd, cycles, 0.0)


def loop_bench(corner):
    code = presets.BAND[corner.name]
    period = 1 / presets.REFERENCE_HZ

    # lock band and blocks, the model's parameters at the lock point
    folders = spice.run_all(corner, block_decks(corner), WORKERS)
    lock = lock_point(code, *band_curve(corner, code))
    parameters, figures, _ = loop_parameters(corner, lock, folders, block_figures(corner, folders),
                                             f"loop bench at {corner.name}")
    for name in ("kvco_mhz_per_v", "up_ua", "down_ua", "overlap_ns"):
        spice.figure(name, figures[name])

    # static offset at the lock point, with the loop's own edges, beside the whole loop
    # No row needs it, so the two-run form in CI leaves it out and make loop-whole prints it.
    whole = corner.name in WHOLE_LOOP_CORNERS
    if whole:
        folder = spice.run(corner, "offset", blocks.offset_deck(corner, parameters.lock_vctrl))
        spice.figure("static_offset_ps", blocks.static_offset(corner, folder) * 1e12)
    cycles = CYCLES if whole else SHORT_CYCLES
    minutes = spice.simulation_minutes()

    # loop on transistors
    vctrl, start_hz, folder, (time, reference_edges, feedback_edges, control, current) = transistor_run(
        corner, parameters, code, cycles)
    print(f"figures of run loop_{cycles}, the whole core on transistors over {cycles} reference cycles:", flush=True)
    errors = measure.edge_errors(reference_edges, feedback_edges)
    print("edge errors on transistors, ps: " + " ".join(f"{error * 1e12:.1f}" for error in errors), flush=True)
    spice.figure("start_error_ps", abs(errors[0]) * 1e12)
    window = (reference_edges[-SLIP_WINDOW] - period / 4, reference_edges[-1] + period / 4)
    spice.figure("slipped_cycles", measure.slipped_cycles(reference_edges, feedback_edges, *window))
    spice.figure("power_mw", abs(measure.average(time, current, *window)) * corner.vdd * 1e3)
    supply_time, currents = spice.waveforms(folder / "supply.txt", CORE_SUPPLY_VECTORS)
    for group, group_current in zip(CORE_SUPPLIES, currents):
        spice.figure(f"power_{group}_mw", measure.average(supply_time, group_current, *window) * corner.vdd * 1e3)
    spice.figure("preset_vctrl_v", vctrl)

    # model from the same start: the same phase error and the core's own start frequency
    predicted_errors, predicted_controls = model.step_run(parameters, errors[0], cycles + 1, start_hz)
    print("edge errors predicted by the model, ps: "
          + " ".join(f"{error * 1e12:.1f}" for error in predicted_errors[:len(errors)]), flush=True)
    controls = controls_before(time, control, np.append(reference_edges, reference_edges[-1] + period))
    measured_change = controls[SHORT_CYCLES] - controls[0]
    predicted_change = predicted_controls[SHORT_CYCLES] - predicted_controls[0]
    spice.figure("correction_ratio", measured_change / predicted_change)
    compared = min(cycles, len(errors))
    spice.figure("step_error_pct", 100 * np.max(np.abs(np.asarray(predicted_errors[:compared])
                                                       - errors[:compared])) / abs(errors[0]))
    spice.figure("whole_core_cpu_minutes", spice.simulation_minutes() - minutes)

    if whole:
        spice.figure("lock_error_ps", measure.lock_error(reference_edges, feedback_edges, LAST) * 1e12)
        spice.figure("cpu_minutes", spice.simulation_minutes())
        return

    # settling run with the fitted oscillator and dividers
    time, reference_edges, feedback_edges, _, _ = behavioural_run(corner, parameters, start_hz, CYCLES)
    print(f"figures of run behavioural, the fitted oscillator and dividers over {CYCLES} reference cycles:",
          flush=True)
    errors = measure.edge_errors(reference_edges, feedback_edges)
    print("edge errors, behavioural oscillator, ps: " + " ".join(f"{error * 1e12:.1f}" for error in errors), flush=True)
    spice.figure("settling_start_error_ps", abs(errors[0]) * 1e12)
    spice.figure("lock_error_ps", measure.lock_error(reference_edges, feedback_edges, LAST) * 1e12)
    spice.figure("cpu_minutes", spice.simulation_minutes())


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["model", "loop"])
    arguments = parser.parse_args()
    corner = spice.Corner()
    if arguments.bench == "model":
        model_bench(corner)
    else:
        loop_bench(corner)


if __name__ == "__main__":
    main()
