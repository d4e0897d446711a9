#!/usr/bin/env python3
# Drift bench: a band chosen at one end of the temperature range, run at the other

import copy
import json
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
from tline import drift, oscillator, presets, spice  # noqa: E402

# TLINE_WORKERS caps the side-by-side runs on a shared machine
WORKERS = int(os.environ.get("TLINE_WORKERS", "2"))
TEMPERATURES = (-40, 125)
SUPPLIES = (1.14, 1.26)
# Tuning runs take 4.5 ps steps, 50 a cycle up to 4.44 GHz, above the fastest low end (4.31 GHz at
# ss_hot, -40 C and 1.26 V), and the bench fails any run that takes fewer. The step error moves with
# temperature, supply, control and band (-0.08 to +0.28% on the preset band at ss_hot in 5 ps steps,
# +0.6% on code 1 at -40 C, 1.26 V and the low end), so the preset band runs again at 100 steps at
# each temperature, supply and control, and the two runs, taken as erring with the step squared,
# give the factor for every run there.
STEP = 4.5e-12
CHECK_STEP = STEP / 2
LEAST_STEPS = 50
# start 2 ns: in start-up runs at ss_hot every period after 1.9 ns is within 50 ppm of the settled one
SETTLE = 2e-9
# window 1.75 ns: each half holds three rising edges down to 3.43 GHz
WINDOW = 1.75e-9
# a run still drifting after that runs again with this start
LONG_SETTLE = 4e-9
# codes about the preset band, widened by one a side each round until they bracket the targets
FIRST_CODES = 4
MAX_ROUNDS = 8
GATE_SHIFTS = ROOT / "python/tline/drift_gates.json"
# the make target drift-sweep runs both ends of every band at every temperature and supply, which
# shows what the inner bands' ends from tuning ratios cost and gives the logic bench its drift cases
SWEEP = bool(os.environ.get("TLINE_DRIFT_SWEEP"))


def condition_name(temperature, vdd):
    return f"t{temperature:+d}_v{vdd:.2f}"


def hold_level_deck(corner, temperature, vdd):
    return f"""* hold level at {temperature} C and {vdd} V
{corner.includes()}
.temp {temperature}
vdd vdd 0 {vdd}
xbias vdd vbn ipump vmid vdd 0 bias
xpumpload ipump ipump 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
.control
op
print v(vmid)
.endc
.end
"""


def hold_level(folder):
    """The hold level from an operating point's printed v(vmid)."""
    text = (folder / f"{folder.name}.log").read_text()
    found = re.findall(r"^v\(vmid\)\s*=\s*(\S+)", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{folder.name}: {len(found)} printed values of v(vmid)")
    value = float(found[0])
    if not 0.0 < value < 1.5:
        raise ValueError(f"{folder.name}: hold level {value} V")
    return value


def gate_shift(corner_name, temperature, vdd, vctrl, code, path=GATE_SHIFTS):
    """Moves of the two gates' start levels from the corner's own table, for one temperature and
    supply: linear in code about the codes measured, and linear in control between the table's
    controls and held at the ends. None where the table has no entry."""
    try:
        table = json.loads(Path(path).read_text())
    except FileNotFoundError:
        return None
    entry = table.get("corners", {}).get(corner_name, {}).get(condition_name(temperature, vdd))
    if entry is None:
        return None
    try:
        controls = [float(value) for value in entry["controls"]]
        moves = [[float(shift) + float(slope) * (code - float(centre)) for shift, slope in zip(pair, slopes)]
                 for pair, slopes, centre in zip(entry["shifts"], entry["slopes"], entry["codes"])]
    except (KeyError, TypeError, ValueError):
        moves = []
    if (len(controls) < 1 or len(controls) != len(moves) or any(len(pair) != 2 for pair in moves)
            or any(b <= a for a, b in zip(controls, controls[1:]))):
        raise ValueError(f"{path}: garbled shifts for {corner_name} {condition_name(temperature, vdd)}")
    if vctrl <= controls[0]:
        return tuple(moves[0])
    for index in range(1, len(controls)):
        if vctrl <= controls[index]:
            share = (vctrl - controls[index - 1]) / (controls[index] - controls[index - 1])
            return tuple(low + share * (high - low) for low, high in zip(moves[index - 1], moves[index]))
    return tuple(moves[-1])


def end_control(end, vdd):
    """Control at the low or the high end of the pump's compliance."""
    return {"low": 0.30, "high": round(vdd - 0.30, 6)}[end]


class Bench:
    """Tuning runs at moved temperatures and supplies, each run once."""

    def __init__(self, corner):
        self.corner = corner
        self.runs = {}
        self.starts = {}
        self.unshifted = set()
        self.factors = {}
        self.checks = {}
        self.reruns = 0

    def deck(self, key, step=STEP, settle=SETTLE):
        temperature, vdd, code, vctrl = key
        moved = copy.copy(self.corner)
        moved.vdd = vdd
        shift = gate_shift(self.corner.name, temperature, vdd, vctrl, code)
        if shift is None:
            self.unshifted.add(condition_name(temperature, vdd))
            shift = (0.0, 0.0)
        levels = presets.gate_levels(self.corner.name, code, vctrl)
        start = [level + move for level, move in zip(levels, shift)]
        deck = oscillator.frequency_deck(moved, code, vctrl, temperature, shift, step, settle, WINDOW)
        return deck, start, shift

    def run(self, wanted, checks=()):
        """Run every (temperature, vdd, code, vctrl) not yet run, and each step check's key, which must be
        among them, again at 100 steps."""
        decks, keys = {}, {}
        for key in dict.fromkeys(wanted):
            if key in self.runs:
                continue
            name = run_name(key)
            decks[name], start, shift = self.deck(key)
            self.starts[key] = (name, start, shift)
            keys[name] = key
        for check in checks:
            decks[f"step_{run_name(check)}"] = self.deck(check, CHECK_STEP)[0]
        folders = spice.run_all(self.corner, decks, WORKERS)
        for name, key in keys.items():
            self.runs[key] = oscillator.settled_run(folders[name])

        # run again with a longer start where the frequency still drifts
        drifting = {f"{name}_long": key for name, key in keys.items()
                    if abs(self.runs[key]["drift_ppm"]) > oscillator.DRIFT_PPM}
        if drifting:
            print(f"longer start for {', '.join(sorted(drifting))}", flush=True)
            longer = spice.run_all(self.corner, {name: self.deck(key, STEP, LONG_SETTLE)[0]
                                                 for name, key in drifting.items()}, WORKERS)
            for name, key in drifting.items():
                self.runs[key] = oscillator.settled_run(longer[name])
                self.starts[key] = (name, *self.starts[key][1:])
            self.reruns += len(drifting)

        # extrapolate each check to a zero step
        for check in checks:
            name = f"step_{run_name(check)}"
            self.checks[name] = oscillator.settled_run(folders[name])
            coarse, fine = self.runs[check]["frequency"], self.checks[name]["frequency"]
            self.factors[factor_key(check)] = (fine + (fine - coarse) / 3) / coarse
            print(f"step check at {run_name(check)}: {coarse / 1e9:.6f} GHz at 50 steps a cycle, "
                  f"{fine / 1e9:.6f} GHz at 100; its frequencies divided by {coarse / (fine + (fine - coarse) / 3):.6f}",
                  flush=True)

    def frequency(self, key):
        return self.runs[key]["frequency"] * self.factors[factor_key(key)]

    def too_coarse(self):
        """Every run taken that misses the least steps a cycle, as text."""
        misses = [steps_miss(name, self.runs[key]["frequency"], STEP, LEAST_STEPS)
                  for key, (name, _, _) in self.starts.items()]
        misses += [steps_miss(name, run["frequency"], CHECK_STEP, 2 * LEAST_STEPS) for name, run in self.checks.items()]
        return [miss for miss in misses if miss]


def steps_miss(name, frequency, step, least):
    """Text when a run of this frequency takes fewer than least steps a cycle, else None."""
    if not (math.isfinite(frequency) and frequency > 0):
        return f"{name} has no frequency to count steps a cycle against ({frequency!r})"
    steps = 1 / (frequency * step)
    if steps < least:
        return f"{name} takes {steps:.1f} steps a cycle at {frequency / 1e9:.4f} GHz (at least {least})"
    return None


def factor_key(key):
    temperature, vdd, code, vctrl = key
    return temperature, vdd, round(vctrl, 4)


def run_name(key):
    temperature, vdd, code, vctrl = key
    return f"f_{condition_name(temperature, vdd)}_c{code:02d}_{vctrl * 1000:.0f}mv"


def main():
    corner = spice.Corner()
    bench = Bench(corner)
    conditions = [(temperature, vdd) for vdd in SUPPLIES for temperature in TEMPERATURES]
    print(f"process and passives of {corner.name}; each deck sets its own temperature and supply", flush=True)

    # hold level at each temperature and supply
    decks = {f"vmid_{condition_name(*condition)}": hold_level_deck(corner, *condition) for condition in conditions}
    folders = spice.run_all(corner, decks, WORKERS)
    hold = {condition: hold_level(folders[f"vmid_{condition_name(*condition)}"]) for condition in conditions}
    for (temperature, vdd), level in hold.items():
        print(f"hold level at {temperature:4d} C, {vdd:.2f} V: {level:.4f} V", flush=True)

    # bands at the hold level, widened until they bracket the targets
    band = presets.BAND[corner.name]
    first = max(0, band - (FIRST_CODES - 1) // 2)
    codes = {condition: list(range(first, min(16, first + FIRST_CODES))) for condition in conditions}
    checks = [(*condition, band, hold[condition]) for condition in conditions]
    for round_number in range(MAX_ROUNDS):
        bench.run([(*condition, code, hold[condition]) for condition in conditions for code in codes[condition]],
                  checks if round_number == 0 else ())
        wider = {}
        for condition in conditions:
            low, high = codes[condition][0], codes[condition][-1]
            add = []
            if bench.frequency((*condition, low, hold[condition])) < drift.TARGET_HIGH and low > 0:
                add.append(low - 1)
            if bench.frequency((*condition, high, hold[condition])) > drift.TARGET_LOW and high < 15:
                add.append(high + 1)
            if add:
                wider[condition] = sorted(codes[condition] + add)
        if not wider:
            break
        codes.update(wider)
    mids = {condition: {code: bench.frequency((*condition, code, hold[condition])) for code in codes[condition]}
            for condition in conditions}

    # bands kept at one temperature, to be run at the other
    cases = []
    for vdd in SUPPLIES:
        for chosen, running in ((-40, 125), (125, -40)):
            cases.append(((chosen, running, vdd), drift.picks(mids[chosen, vdd])))

    # tuning ends at the first and last band kept, and in a sweep at every band and control
    wanted, measured, checks = [], {}, []
    for (chosen, running, vdd), kept in cases:
        kept_codes = [code for code, _, _ in kept]
        measured[chosen, running, vdd] = sorted({kept_codes[0], kept_codes[-1]})
        wanted += [(running, vdd, code, hold[running, vdd]) for code in kept_codes]
        wanted += [(running, vdd, code, end_control(end, vdd))
                   for code in measured[chosen, running, vdd] for end in ("low", "high")]

        # Check the ends' step error on the preset band, as at the hold level, because the middle band
        # sits nearest the inner bands, whose ends come from ratios. Note that the error also moves
        # with the band, which one factor does not follow: on the low end at ff_cold, -40 C and 1.26 V
        # it is 0.35% on code 2 and about 0.08% on code 5 in 5 ps steps (from that band's runs at 5
        # and 4.5 ps), and at ss_hot, 125 C and 1.14 V it is 0.009% on code 2 and 0.058% on code 6 in
        # 4.5 ps steps.
        checks += [(running, vdd, band, end_control(end, vdd)) for end in ("low", "high")]
    wanted += checks
    if SWEEP:
        wanted += [(*condition, code, end_control(end, condition[1]))
                   for condition in conditions for code in codes[condition] for end in ("low", "high")]
    bench.run(wanted, checks)

    print("temp C  vdd V  code  f(low) GHz  f(hold) GHz  f(high) GHz", flush=True)
    for key in sorted({key[:3] for key in bench.runs}):
        temperature, vdd, code = key
        row = [bench.frequency((*key, vctrl)) if (*key, vctrl) in bench.runs else None
               for vctrl in (0.30, hold[temperature, vdd], end_control("high", vdd))]
        print(f"{temperature:6d}  {vdd:.2f}  {code:4d}  " + "  ".join(
            f"{value / 1e9:11.5f}" if value else f"{'':11s}" for value in row), flush=True)

    # margins of each case, the inner bands' ends from the outer bands' tuning ratios
    margin, code, target, end, chosen, running, vdd = case_margins(bench, cases, hold, measured)
    print(f"least margin: code {code} chosen at {chosen} C, run at {running} C, {vdd:.2f} V, target "
          f"{target / 1e9:.4f} GHz (reference {target / presets.DIVIDE / 1e6:.3f} MHz), {end} control end", flush=True)
    if SWEEP:
        print("every band's ends from its own runs:", flush=True)
        direct = case_margins(bench, cases, hold, {case: [code for code, _, _ in kept] for case, kept in cases})
        print(f"least margin from every band's own runs: {direct[0]:.3f}% (code {direct[1]}, {direct[3]} end, "
              f"chosen at {direct[4]} C, {direct[6]:.2f} V)", flush=True)
        spice.figure("drift_margin_direct_pct", direct[0])

    # bands for the logic bench's cases, and the gates' offsets for the shift table
    write_bands(corner, hold, bench)
    write_gates(corner, bench)

    spice.figure("drift_margin_pct", margin)
    spice.figure("drift_runs", len(bench.runs) + len(bench.checks) + bench.reruns)
    spice.figure("cpu_minutes", spice.simulation_minutes())

    # settling criterion
    runs = {name: bench.runs[key] for key, (name, _, _) in bench.starts.items()}
    runs.update(bench.checks)
    misses = oscillator.unsettled(runs) + bench.too_coarse()
    if bench.unshifted:
        print(f"note: no gate shifts for {', '.join(sorted(bench.unshifted))} in {GATE_SHIFTS.name}", flush=True)
    if misses:
        raise SystemExit("error: not settled or too coarse: " + "; ".join(misses))


def case_margins(bench, cases, hold, measured):
    """Print each case's margins and return the least, with each band's tuning ends run where
    measured names it and scaled from its hold-level run by the measured ratios elsewhere."""
    print("chosen C  run C  vdd V  code  targets GHz        end  f(end) GHz  margin %  ends", flush=True)
    results = []
    for (chosen, running, vdd), kept in cases:
        run_mids = {code: bench.frequency((running, vdd, code, hold[running, vdd])) for code, _, _ in kept}
        ends = drift.tuning_ends(list(run_mids), run_mids, {
            code: {end: bench.frequency((running, vdd, code, end_control(end, vdd))) for end in ("low", "high")}
            for code in measured[chosen, running, vdd]})
        for margin, code, target, end in drift.margins(kept, ends):
            bottom, top = next((bottom, top) for kept_code, bottom, top in kept if kept_code == code)
            source = "run" if code in measured[chosen, running, vdd] else "ratio"
            print(f"{chosen:8d}  {running:5d}  {vdd:.2f}  {code:4d}  {bottom / 1e9:.4f}-{top / 1e9:.4f}  {end:4s}"
                  f"  {ends[code][end] / 1e9:10.5f}  {margin:8.3f}  {source}", flush=True)
            results.append((margin, code, target, end, chosen, running, vdd))
    return drift.least(results)


def write_bands(corner, hold, bench):
    """Every run's frequency by temperature and supply, for the logic bench's drift cases."""
    record = {"corner": corner.name, "conditions": []}
    for (temperature, vdd), level in hold.items():
        runs = [{"code": key[2], "vctrl": key[3], "frequency": bench.frequency(key)}
                for key in sorted(bench.runs) if key[:2] == (temperature, vdd)]
        record["conditions"].append({"temperature": temperature, "vdd": vdd, "hold_level": level, "runs": runs})
    (corner.folder / "drift_bands.json").write_text(json.dumps(record, indent=1) + "\n")


def write_gates(corner, bench):
    """Start levels, shifts and measured gate offsets of every run, for the shift table's generator."""
    record = {"corner": corner.name, "runs": []}
    for key, run in sorted(bench.runs.items()):
        temperature, vdd, code, vctrl = key
        name, levels, shift = bench.starts[key]
        record["runs"].append({"condition": condition_name(temperature, vdd), "temperature": temperature, "vdd": vdd,
                               "code": code, "vctrl": vctrl, "levels": levels, "shift": list(shift),
                               "offsets": [run["offset_p"], run["offset_n"]], "drift_ppm": run["drift_ppm"]})
    (corner.folder / "drift_gates.json").write_text(json.dumps(record, indent=1) + "\n")


if __name__ == "__main__":
    main()
