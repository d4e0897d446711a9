#!/usr/bin/env python3
# Crossing runs and their summary

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "python"))
import taps  # noqa: E402
from tline import spice  # noqa: E402
CROSSINGS = "benches/crossings/crossings.toml"

# each crossing as a locked corner moved with --at, or as a corner of the crossing configuration
# Each moved quantity takes its own --at, because a comma lists values of one quantity.
MOVED = {
    "slow_cold": ("ss_hot", ["--at", "temp=-40"]),
    "fast_hot": ("ff_cold", ["--at", "vdd=1.14", "--at", "temp=125"]),
}
CROSSING_NAMES = ["slow_cold", "fast_hot", "ff_wcs", "ss_bcs"]

# benches, with the configuration that holds each for the locked corners
BENCHES = {
    "pair": "signoff/xcpair.toml",
    "bank": "signoff/capbank.toml",
    "hold": "signoff/tline.toml",
    "taps": "signoff/tline.toml",
    "divider": None,
    "blocks": None,
    "start": None,
}
LOGS = {"pair": "run.log", "bank": "run.log", "hold": "run.log",
        "taps": "command.log", "divider": "command.log", "blocks": "command.log", "start": "command.log"}

# rows of the specification and the project, read from these files by name
ROW_FILES = ["signoff/tline.limits.toml", "signoff/tline.toml", "signoff/xcpair.limits.toml",
             "signoff/capbank.limits.toml"]

# checks as (block, bench, figure, source, min, max); a source that names no row holds its own bounds
# Budgets: the hold must not load vctrl more than the pump bench's 0.1 uA idle bound, up and down
# match within 2% over the lock window, and the static offset is budgeted at 10 ps of the lock error.
# The pair's row stands for a small-signal loop gain of 1.5 at start-up, which the start bench reads
# on the ring itself.
CHECKS = [
    ("pair", "pair", "gneg_ms", "pair_negative_conductance", None, None),
    ("pair", "start", "start_loopgain_min", "start-up loop gain", 1.5, None),
    ("pair", "start", "start_check_failures", "start bench's own checks", None, 0),
    ("bank", "bank", "q_min", "bank_quality", None, None),
    ("varactor pin", "blocks", "varactor_check_failures", "known answer and capacitive load", None, 0),
    ("recoverer and buffer", "taps", "toggling_taps", "taps_slow_cold", None, None),
    ("recoverer and buffer", "taps", "duty_min_pct", "tap_duty_low", None, None),
    ("recoverer and buffer", "taps", "duty_max_pct", "tap_duty_high", None, None),
    ("recoverer and buffer", "taps", "swing_ratio_min", "tap_swing", None, None),
    ("recoverer and buffer", "taps", "skew_ps", "tap_skew, nominal only", None, 8),
    ("recoverer and buffer", "taps", "settle_coupling_mv", "taps settling", None, taps.COUPLING_MV),
    ("recoverer and buffer", "taps", "settle_slicer_mv", "taps settling", None, taps.SLICER_MV),
    ("recoverer and buffer", "taps", "settle_edge_drift_ps", "taps settling", None, taps.EDGE_DRIFT_PS),
    ("dividers", "divider", "divide_errors", "divider_range", None, None),
    ("PFD and pump", "blocks", "pump_check_failures", "pump bench's own checks", None, 0),
    ("PFD and pump", "blocks", "pump_hold_idle_ua", "hold does not idle the pump", None, 0.1),
    ("PFD and pump", "blocks", "pump_mismatch_pct_max", "pump mismatch budget", None, 2.0),
    ("PFD and pump", "blocks", "pfd_check_failures", "PFD bench's own checks", None, 0),
    ("PFD and pump", "blocks", "pfd_static_offset_ps", "static offset budget", None, 10.0),
    ("hold path", "hold", "settle_us", "hold_settling", None, None),
    ("hold path", "hold", "hold_leak_abs_ua", "pump bench's idle bound", None, 0.1),
    ("bias and filter", "blocks", "bias_check_failures", "bias bench's own checks", None, 0),
]

# figures shown beside the checks, with no bound of their own
INFO = [
    ("pair", "pair", "ipair_ma"),
    ("varactor pin", "blocks", "varactor_cmin_pf"),
    ("varactor pin", "blocks", "varactor_cmax_pf"),
    ("recoverer and buffer", "taps", "frequency_ghz"),
    ("recoverer and buffer", "taps", "core_power_mw"),
    ("dividers", "divider", "fmax_ghz"),
    ("dividers", "divider", "f_c00_high_ghz"),
    ("dividers", "divider", "f_c15_low_ghz"),
    ("dividers", "divider", "fmin_ghz"),
    ("PFD and pump", "blocks", "pfd_overlap_ns"),
    ("PFD and pump", "blocks", "pump_ratio_0p6"),
    ("hold path", "hold", "hold_error_mv"),
    ("bias and filter", "blocks", "bias_startup_vbn_ns"),
    ("bias and filter", "blocks", "bias_unit_ua"),
    ("bias and filter", "blocks", "bias_restart_settle_vbn_ns"),
    ("bias and filter", "blocks", "bias_iref_ua"),
    ("bias and filter", "blocks", "bias_vmid_error_pct"),
    ("bias and filter", "blocks", "bias_r_kohm"),
    ("bias and filter", "blocks", "bias_c1_pf"),
]

FIGURE = re.compile(r"^\s*([A-Za-z][\w.]*)\s*=\s*([-+]?[0-9][-+0-9.eE]*)\s*$")


def rows():
    """Bounds of every named row in the project's limit and configuration files."""
    found = {}
    for name in ROW_FILES:
        with open(ROOT / name, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                found[row["name"]] = (row.get("min"), row.get("max"))
    return found


def command(bench, crossing, out):
    """The signoff sim command of one bench at one crossing."""
    config = BENCHES[bench]
    if config and crossing in MOVED:
        corner, moved = MOVED[crossing]
        arguments = [config, bench, "--corner", corner, *moved]
    else:
        arguments = [CROSSINGS, bench, "--corner", crossing]

    # nominal devices only, since the taps bench's skew row would add mismatch samples
    return ["signoff", "sim", *arguments, "--samples", "0", "--out", str(out)]


def run(job, out_root):
    """Run one job and return its exit code, CPU minutes and wall minutes."""
    bench, crossing = job
    out = out_root / "runs" / f"{bench}_{crossing}"
    arguments = command(bench, crossing, out)
    print(f"start {bench} at {crossing}: {' '.join(arguments)}", flush=True)

    # signoff refuses an output folder that holds files of another writer, so its log goes beside it
    log_path = out_root / "logs" / f"{bench}_{crossing}.log"
    log_path.parent.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    with open(log_path, "w") as log:
        process = subprocess.Popen(arguments, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    process.returncode = code
    cpu = (usage.ru_utime + usage.ru_stime) / 60
    wall = (time.monotonic() - start) / 60
    print(f"done {bench} at {crossing}: exit {code}, {cpu:.2f} CPU-minutes", flush=True)
    return code, cpu, wall


def figures(out_root, bench, crossing):
    """Figures printed by the bench's run, and the netlist view that signoff names."""
    out = out_root / "runs" / f"{bench}_{crossing}"
    logs = list((out / "spec").glob("*/*/" + LOGS[bench]))
    if len(logs) != 1:
        return {}, f"{len(logs)} run logs"
    values = {}
    for line in logs[0].read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    try:
        view = spice.netlist_views(out)
    except ValueError:
        view = "no netlists"
    return values, view


def derived(values):
    """Figures the summary takes from two printed ones."""
    if "pump_hold_up" in values and "pump_hold_dn" in values:
        values["pump_hold_idle_ua"] = 1e6 * max(abs(values["pump_hold_up"]), abs(values["pump_hold_dn"]))
    if "pfd_q_0" in values and values.get("pfd_icp_slope", 0) > 0:
        values["pfd_static_offset_ps"] = 1e12 * abs(values["pfd_q_0"]) / values["pfd_icp_slope"]
    capacitances = [values[key] for key in ("varactor_cctrl_1meg_v0p3", "varactor_cctrl_1meg_v0p6",
                                            "varactor_cctrl_1meg_v0p9") if key in values]
    if len(capacitances) == 3:
        values["varactor_cmin_pf"] = 1e12 * min(capacitances)
        values["varactor_cmax_pf"] = 1e12 * max(capacitances)
    if "pfd_up_width" in values and "pfd_dn_width" in values:
        values["pfd_overlap_ns"] = 1e9 * max(values["pfd_up_width"], values["pfd_dn_width"])
    gains = [values[f"start_loopgain_c{code}"] for code in (0, 7, 8, 15) if f"start_loopgain_c{code}" in values]
    if len(gains) == 4:
        values["start_loopgain_min"] = min(gains)
    if "hold_leak_ua" in values:
        values["hold_leak_abs_ua"] = abs(values["hold_leak_ua"])
    return values


def judge(value, low, high):
    if value is None or not math.isfinite(value):
        return "no figure"
    if low is None and high is None:
        return "shown"
    if (low is not None and value < low) or (high is not None and value > high):
        return "fail"
    return "pass"


def bounds_text(low, high):
    if low is None and high is None:
        return "-"
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def main():
    parser = argparse.ArgumentParser(description="every block's shortest bench at the four crossings")
    parser.add_argument("--out", default=str(ROOT / "build/crossings"))
    parser.add_argument("--crossings", default=",".join(CROSSING_NAMES))
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--jobs", type=int, default=2, help="signoff runs at once, one ngspice each")
    parser.add_argument("--summary-only", action="store_true", help="summarise the runs already in --out")
    options = parser.parse_args()

    out_root = Path(options.out).resolve()
    crossings = options.crossings.split(",")
    benches = options.benches.split(",")
    unknown = [name for name in crossings if name not in CROSSING_NAMES] + [name for name in benches
                                                                            if name not in BENCHES]
    if unknown:
        raise SystemExit(f"error: unknown crossing or bench {', '.join(unknown)}")
    if not 1 <= options.jobs <= 2:
        raise SystemExit("error: at most 2 runs at once")
    limits = rows()

    # run the longest jobs first, two at a time
    order = ["divider", "hold", "taps", "blocks", "start", "pair", "bank"]
    jobs = [(bench, crossing) for bench in order if bench in benches for crossing in crossings]
    times = {}
    start = time.monotonic()
    if not options.summary_only:
        with ThreadPoolExecutor(max_workers=options.jobs) as pool:
            times = dict(zip(jobs, pool.map(lambda job: run(job, out_root), jobs)))
    wall = (time.monotonic() - start) / 60

    # judge every figure at every crossing
    table = []
    checks = CHECKS + [(block, bench, figure, "shown", None, None) for block, bench, figure in INFO]
    blocks = list(dict.fromkeys(check[0] for check in CHECKS))
    checks.sort(key=lambda check: blocks.index(check[0]))
    for block, bench, figure, source, low, high in checks:
        if bench not in benches:
            continue
        if source in limits:
            low, high = limits[source]
        for crossing in crossings:
            out = out_root / "runs" / f"{bench}_{crossing}"
            values, view = figures(out_root, bench, crossing)
            values = derived(values)
            value = values.get(figure)
            table.append({"block": block, "bench": bench, "figure": figure, "crossing": crossing,
                          "value": "" if value is None else f"{value:.4g}", "bound": bounds_text(low, high),
                          "source": source, "status": judge(value, low, high), "view": view,
                          "run": " ".join(command(bench, crossing, out)[2:-4])})

    out_root.mkdir(parents=True, exist_ok=True)
    with open(out_root / "summary.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(table[0]))
        writer.writeheader()
        writer.writerows(table)

    # write the block by crossing table
    lines = ["| block | figure | bound | " + " | ".join(crossings) + " |",
             "|---|---|---|" + "---|" * len(crossings)]
    for block, bench, figure, source, _, _ in checks:
        if bench not in benches:
            continue
        cells = {entry["crossing"]: entry for entry in table if entry["figure"] == figure}
        bound = next(iter(cells.values()))["bound"]
        lines.append(f"| {block} | {figure} ({source}) | {bound} | "
                     + " | ".join(f"{cells[name]['value'] or '-'} {cells[name]['status']}" for name in crossings)
                     + " |")
    failures = [entry for entry in table if entry["status"] not in ("pass", "shown")]
    views = {}
    for entry in table:
        views.setdefault(entry["bench"], set()).add(entry["view"])
    lines += ["", "| bench | netlists |", "|---|---|"]
    lines += [f"| {bench} | {'; '.join(sorted(names))} |" for bench, names in views.items()]
    judged = [entry for entry in table if entry["status"] != "shown"]
    lines += ["", f"{len(judged) - len(failures)} of {len(judged)} judged figures within their bounds."]
    if times:
        cpu = sum(result[1] for result in times.values())
        lines += ["", "| bench | crossing | exit | CPU minutes | wall minutes |", "|---|---|---|---|---|"]
        lines += [f"| {bench} | {crossing} | {result[0]} | {result[1]:.2f} | {result[2]:.2f} |"
                  for (bench, crossing), result in times.items()]
        lines += ["", f"CPU time of every run: {cpu:.1f} minutes, in {wall:.1f} minutes of wall time"
                  f" with {options.jobs} runs at once."]
    (out_root / "summary.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines), flush=True)

    broken = [job for job, result in times.items() if result[0] != 0]
    if broken:
        print("runs that exited non-zero: " + ", ".join(f"{bench} at {crossing}" for bench, crossing in broken),
              flush=True)
    sys.exit(1 if failures or broken else 0)


if __name__ == "__main__":
    main()
