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
from tline.drift import condition_name  # noqa: E402

# TLINE_WORKERS caps the side-by-side runs on a shared machine
WORKERS = int(os.environ.get("TLINE_WORKERS", "2"))
TEMPERATURES = (-40, 125)
SUPPLIES = (1.14, 1.26)
# Tuning runs take 4.5 ps steps, 50 a cycle up to 4.44 GHz, above the fastest low end (4.31 GHz at
# ss_hot, -40 C and 1.26 V), and the bench fails any run that takes fewer. The step error moves with
# temperature, supply, control and band (-0.61 to +0.11%, and up to 0.52% between two bands at one
# temperature, supply and control), the size of the margins. Every run is therefore corrected by its
# own factor from the step table, which make drift-steps writes from each key run at both steps.
STEP = 4.5e-12
# fine step 2.25 ps, 100 a cycle, for the table's runs and the bench's one check of it
FINE_STEP = STEP / 2
LEAST_STEPS = 50
# start 2 ns: in start-up runs at ss_hot every period after 1.9 ns is within 50 ppm of the settled one
SETTLE = 2e-9
# window 1.75 ns: each half holds three rising edges down to 3.43 GHz
WINDOW = 1.75e-9
# drift bound scaled to the window's halves (11.7 ppm), the same drift rate as the osc bench's
DRIFT_PPM = oscillator.drift_bound(WINDOW)
# a run still drifting after that runs again with this start
LONG_SETTLE = 4e-9
# codes from the preset band alone, widened by one a side each round until they bracket the targets,
# so no band beyond the nearest bracketing one runs
MAX_ROUNDS = 10
GATE_SHIFTS = ROOT / "python/tline/drift_gates.json"
STEP_FACTORS = ROOT / "python/tline/drift_steps.json"
STEPS_TARGET = "make drift-steps"
# TLINE_DRIFT_STEPS runs every key at both steps and writes what benches/make_drift_steps.py needs
STEPS = bool(os.environ.get("TLINE_DRIFT_STEPS"))
# the make target drift-sweep runs both ends of every band at every temperature and supply, which
# shows what the inner bands' ends from tuning ratios cost and gives the logic bench its drift cases;
# its keys that the step table lacks run at both steps
SWEEP = bool(os.environ.get("TLINE_DRIFT_SWEEP"))




def hold_level_deck(corner, temperature, vdd):
    return f"""* hold level at {temperature} C and {vdd} V
{corner.includes()}
.temp {temperature}
vdd vdd 0 {vdd}
xbias vdd 0 vbn ipump vmid vdd 0 bias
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


def factor_key(key):
    return drift.step_key(*key)


def step_table(corner_name, path=None):
    """The step table's entries for one corner, by factor key. An empty mapping where the table or the
    corner is missing; fails on a garbled table."""
    path = path or STEP_FACTORS
    try:
        table = json.loads(Path(path).read_text())
    except FileNotFoundError:
        return {}
    result = {}
    for condition, entries in table.get("corners", {}).get(corner_name, {}).items():
        try:
            for entry in entries:
                key = factor_key((entry["temperature"], entry["vdd"], entry["code"], entry["vctrl"]))
                factor = float(entry["factor"])
                if condition_name(key[0], key[1]) != condition or not 0.9 < factor < 1.1 or key in result:
                    raise ValueError
                result[key] = {"coarse": float(entry["coarse"]), "fine": float(entry["fine"]), "factor": factor}
        except (KeyError, TypeError, ValueError):
            raise ValueError(f"{path}: garbled step factors for {corner_name} {condition}") from None
    return result


def check_key(table, keys):
    """The key with the largest step error in the table, of those given."""
    known = [key for key in keys if factor_key(key) in table]
    if not known:
        raise ValueError("no key with a step factor to check")
    return max(known, key=lambda key: abs(table[factor_key(key)]["factor"] - 1))


def check_bound(table, key):
    """Largest allowed change of the check's step error against the table: a tenth of the spread of
    the table's step errors over the codes at the check's temperature, supply and control."""
    key = factor_key(key)
    errors = [entry["factor"] - 1 for other, entry in table.items() if other[:2] == key[:2] and other[3] == key[3]]
    if len(errors) < 2:
        raise ValueError(f"{run_name(key)}: the step table holds {len(errors)} codes at that temperature, supply "
                         "and control, and the bound needs two")
    return (max(errors) - min(errors)) / 10


class Bench:
    """Tuning runs at moved temperatures and supplies, each run once at 50 steps a cycle, and at 100
    where its step factor is measured."""

    def __init__(self, corner, table, own=False):
        self.corner = corner
        self.table = table
        self.own = own
        self.runs = {}
        self.fine = {}
        self.starts = {}
        self.unshifted = set()
        self.factors = {}
        self.reruns = 0
        self.check = None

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

    def measured_here(self, key):
        """Whether this key's step factor comes from its own run at 100 steps."""
        return self.own or (SWEEP and factor_key(key) not in self.table)

    def run(self, wanted, check=None):
        """Run every (temperature, vdd, code, vctrl) not yet run, at 100 steps too where its factor is
        measured here, and the check's key, which must be among them or run already, at 100 steps."""
        new = [key for key in dict.fromkeys(wanted) if key not in self.runs]
        missing = [run_name(key) for key in new if not self.measured_here(key) and factor_key(key) not in self.table]
        if missing:
            raise SystemExit(f"error: no step factor for {', '.join(missing)} at {self.corner.name} in "
                             f"{STEP_FACTORS.name}; run {STEPS_TARGET}")
        fine = [key for key in new if self.measured_here(key)] + ([check] if check else [])
        decks, names = {}, {}
        for key in new:
            name = run_name(key)
            decks[name], start, shift = self.deck(key)
            self.starts[key] = (name, start, shift)
            names[name] = (key, STEP)
        for key in fine:
            decks[f"step_{run_name(key)}"] = self.deck(key, FINE_STEP)[0]
            names[f"step_{run_name(key)}"] = (key, FINE_STEP)
        folders = spice.run_all(self.corner, decks, WORKERS)
        results = {name: oscillator.settled_run(folders[name]) for name in names}

        # run again with a longer start where the frequency still drifts
        drifting = {f"{name}_long": name for name, run in results.items() if abs(run["drift_ppm"]) > DRIFT_PPM}
        if drifting:
            print(f"longer start for {', '.join(sorted(drifting))}", flush=True)
            longer = spice.run_all(self.corner, {long: self.deck(*names[name], LONG_SETTLE)[0]
                                                 for long, name in drifting.items()}, WORKERS)
            for long, name in drifting.items():
                results[name] = oscillator.settled_run(longer[long])
                if names[name][1] == STEP:
                    key = names[name][0]
                    self.starts[key] = (long, *self.starts[key][1:])
            self.reruns += len(drifting)

        for name, (key, step) in names.items():
            (self.runs if step == STEP else self.fine)[key] = results[name]

        # each key's factor, its own or the table's
        for key in new:
            if self.measured_here(key):
                self.factors[key] = drift.step_factor(self.runs[key]["frequency"], self.fine[key]["frequency"])
            else:
                self.factors[key] = self.table[factor_key(key)]["factor"]
        if check:
            self.check = check
            coarse, fine = self.runs[check]["frequency"], self.fine[check]["frequency"]
            print(f"step check at {run_name(check)}: {coarse / 1e9:.6f} GHz at 50 steps a cycle, "
                  f"{fine / 1e9:.6f} GHz at 100; its factor {drift.step_factor(coarse, fine):.6f}, "
                  f"the table's {self.table[factor_key(check)]['factor']:.6f}", flush=True)

    def frequency(self, key):
        return self.runs[key]["frequency"] * self.factors[key]

    def check_miss(self):
        """Text when the check's factor strays from the table's by more than the bound, else None."""
        if self.check is None:
            return None
        key = self.check
        entry = self.table[factor_key(key)]
        measured = drift.step_factor(self.runs[key]["frequency"], self.fine[key]["frequency"])
        bound = check_bound(self.table, key)
        change = measured - entry["factor"]
        print(f"step check's factor against the table: {100 * change:+.4f}% (at most {100 * bound:.4f}%)", flush=True)
        spice.figure("drift_check_change_pct", 100 * change)
        if abs(change) > bound:
            return (f"{run_name(key)}'s step factor {measured:.6f} is {100 * change:+.4f}% off the table's "
                    f"{entry['factor']:.6f} (at most {100 * bound:.4f}%): the step table is stale, run {STEPS_TARGET}")
        return None

    def too_coarse(self):
        """Every run taken that misses the least steps a cycle, as text."""
        misses = [steps_miss(name, self.runs[key]["frequency"], STEP, LEAST_STEPS)
                  for key, (name, _, _) in self.starts.items()]
        misses += [steps_miss(f"step_{run_name(key)}", run["frequency"], FINE_STEP, 2 * LEAST_STEPS)
                   for key, run in self.fine.items()]
        return [miss for miss in misses if miss]

    def settling_runs(self):
        runs = {name: self.runs[key] for key, (name, _, _) in self.starts.items()}
        runs.update({f"step_{run_name(key)}": run for key, run in self.fine.items()})
        return runs


def steps_miss(name, frequency, step, least):
    """Text when a run of this frequency takes fewer than least steps a cycle, else None."""
    if not (math.isfinite(frequency) and frequency > 0):
        return f"{name} has no frequency to count steps a cycle against ({frequency!r})"
    steps = 1 / (frequency * step)
    if steps < least:
        return f"{name} takes {steps:.1f} steps a cycle at {frequency / 1e9:.4f} GHz (at least {least})"
    return None


def run_name(key):
    temperature, vdd, code, vctrl = key
    return f"f_{condition_name(temperature, vdd)}_c{code:02d}_{vctrl * 1000:.0f}mv"


def main():
    corner = spice.Corner()
    bench = Bench(corner, {} if STEPS else step_table(corner.name), own=STEPS)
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
    codes = {condition: [band] for condition in conditions}
    for _ in range(MAX_ROUNDS):
        bench.run([(*condition, code, hold[condition]) for condition in conditions for code in codes[condition]])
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
    wanted, measured = [], {}
    for (chosen, running, vdd), kept in cases:
        kept_codes = [code for code, _, _ in kept]
        measured[chosen, running, vdd] = sorted({kept_codes[0], kept_codes[-1]})
        wanted += [(running, vdd, code, hold[running, vdd]) for code in kept_codes]
        wanted += [(running, vdd, code, end_control(end, vdd))
                   for code in measured[chosen, running, vdd] for end in ("low", "high")]
    if SWEEP:
        wanted += [(*condition, code, end_control(end, condition[1]))
                   for condition in conditions for code in codes[condition] for end in ("low", "high")]

    # Check the table at 100 steps on the key with the largest step error, where a stale factor moves
    # the most. That is a fast band at the low control, cold and at 1.26 V, among the ends that set
    # the margins of the bands chosen hot.
    check = None if STEPS else check_key(bench.table, list(bench.runs) + wanted)
    bench.run(wanted, check)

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
    write_steps(corner, bench)

    spice.figure("drift_margin_pct", margin)
    spice.figure("drift_runs", len(bench.runs) + len(bench.fine) + bench.reruns)
    spice.figure("cpu_minutes", spice.simulation_minutes())

    # settling criterion and the table's check
    misses = oscillator.unsettled(bench.settling_runs(), DRIFT_PPM) + bench.too_coarse()
    stale = bench.check_miss()
    if stale:
        misses.append(stale)
    if bench.unshifted:
        print(f"note: no gate shifts for {', '.join(sorted(bench.unshifted))} in {GATE_SHIFTS.name}", flush=True)
    if misses:
        raise SystemExit("error: not settled, too coarse or stale: " + "; ".join(misses))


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


def write_steps(corner, bench):
    """Every key run at both steps, its frequency at each, for the step table's generator."""
    record = {"corner": corner.name, "every_key": bench.own, "coarse_step": STEP, "fine_step": FINE_STEP,
              "runs": []}
    for key in sorted(bench.fine):
        temperature, vdd, code, vctrl = key
        record["runs"].append({"temperature": temperature, "vdd": vdd, "code": code, "vctrl": vctrl,
                               "coarse": bench.runs[key]["frequency"], "fine": bench.fine[key]["frequency"]})
    (corner.folder / "drift_steps.json").write_text(json.dumps(record, indent=1) + "\n")


if __name__ == "__main__":
    main()
