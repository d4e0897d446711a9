#!/usr/bin/env python3
"""tline_ctrl through the stock flow"""

import argparse
import json
import math
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import locked_power  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "tline_ctrl"
CORNERS = ("slow", "fast")
INPUT_ACTIVITY = 0.1
NETLISTS = {"6_final.v": f"{DESIGN}_final.v", "1_2_yosys.v": f"{DESIGN}_synth.v"}
LOCKED_FOLDER = "locked_power"


class FlowError(Exception):
    pass


def stage_dir(workdir, kind):
    return Path(workdir) / kind / PLATFORM / DESIGN / "base"


def read_metrics(path):
    if not path.is_file():
        raise FlowError(f"missing metrics {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable metrics {path}: {error}") from error


def metric(metrics, key, path):
    if key not in metrics:
        raise FlowError(f"{path.name} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path.name}: {key} is {value!r}, not a number")
    return value


def read_power(report):
    """Total power in W for each corner of the final report's power section."""
    if not report.is_file():
        raise FlowError(f"missing report {report}")
    lines = report.read_text().splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.strip() == "finish report_power")
    except StopIteration:
        raise FlowError(f"{report.name} has no power section") from None

    power = {}
    corner = None
    for line in lines[start + 1:]:
        if line.startswith("=========="):
            break
        fields = line.split()
        if line.startswith("Corner:"):
            if len(fields) != 2:
                raise FlowError(f"{report.name}: unparsed corner line {line!r}")
            corner = fields[1]
        elif fields and fields[0] == "Total" and corner is not None:
            if len(fields) != 6 or not fields[5].endswith("%"):
                raise FlowError(f"{report.name}: unparsed total line {line!r}")
            try:
                total = float(fields[4])
            except ValueError:
                raise FlowError(f"{report.name}: unparsed total line {line!r}") from None
            if not math.isfinite(total) or total < 0:
                raise FlowError(f"{report.name}: total power {fields[4]} at {corner}")
            if corner in power:
                raise FlowError(f"{report.name}: two totals at {corner}")
            power[corner] = total
            corner = None

    for name in CORNERS:
        if name not in power:
            raise FlowError(f"{report.name}: no total power at the {name} corner")
    return power


def read_results(workdir):
    """The figures of a finished run, from the flow's own metrics and final report."""
    logs = stage_dir(workdir, "logs")
    route_path = logs / "5_2_route.json"
    final_path = logs / "6_report.json"
    route = read_metrics(route_path)
    final = read_metrics(final_path)

    violations = metric(route, "detailedroute__route__drc_errors", route_path)
    if violations != int(violations) or violations < 0:
        raise FlowError(f"route violations read as {violations}")
    cells = metric(final, "finish__design__instance__count__stdcell", final_path)
    if cells != int(cells) or cells <= 0:
        raise FlowError(f"cell count read as {cells}")

    power = read_power(stage_dir(workdir, "reports") / "6_finish.rpt")
    worst_corner = max(power, key=power.get)
    return {
        "route_violations": int(violations),
        "setup_slack_ns": metric(final, "finish__timing__setup__ws", final_path),
        "hold_slack_ns": metric(final, "finish__timing__hold__ws", final_path),
        "core_area_um2": metric(final, "finish__design__instance__area__stdcell", final_path),
        "die_area_um2": metric(final, "finish__design__die__area", final_path),
        "cell_count": int(cells),
        "power_mw": power[worst_corner] * 1e3,
        "power_slow_mw": power["slow"] * 1e3,
        "power_fast_mw": power["fast"] * 1e3,
        "power_corner": worst_corner,
    }


def run_flow(workdir, cores):
    """Run the flow from synthesis to the final report, from a clean work folder."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    workdir = Path(workdir).resolve()

    # start clean
    for kind in ("logs", "objects", "reports", "results", LOCKED_FOLDER):
        shutil.rmtree(workdir / kind, ignore_errors=True)
    for netlist in NETLISTS.values():
        (workdir / netlist).unlink(missing_ok=True)
    workdir.mkdir(parents=True, exist_ok=True)

    # run the stock flow
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={workdir}",
               f"NUM_CORES={cores}", f"TLINE_INPUT_ACTIVITY={INPUT_ACTIVITY}", "finish"]
    print("running", " ".join(command), flush=True)
    log_path = workdir / "flow.log"
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            if line.startswith("Running ") or "[ERROR" in line:
                print(" ", line.rstrip(), flush=True)
        status = process.wait()
    if status != 0:
        raise FlowError(f"the flow stopped with status {status}; see {log_path}")

    # keep the netlists for the whole IP
    results = stage_dir(workdir, "results")
    for source, target in NETLISTS.items():
        if not (results / source).is_file():
            raise FlowError(f"the flow wrote no {source}")
        shutil.copyfile(results / source, workdir / target)
        print(f"  wrote {workdir / target}", flush=True)


def default_workdir():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    return Path(signoff_dir) / "flow" if signoff_dir else ROOT / "build" / "flow"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workdir", type=Path, default=default_workdir())
    # one core: a second thread gained 1.1 minutes of wall time for 0.6 CPU-minutes more
    parser.add_argument("--cores", type=int, default=1)
    parser.add_argument("--read-only", action="store_true", help="read a finished run")
    args = parser.parse_args()

    started = time.monotonic()
    locked_folder = Path(args.workdir) / LOCKED_FOLDER
    try:
        if not args.read_only:
            run_flow(args.workdir, args.cores)
        figures = read_results(args.workdir)

        # take the logic's power in LOCKED from a gate-level run of the routed netlist
        if not args.read_only:
            print("running the routed netlist into LOCKED for its power at the typical Liberty", flush=True)
            figures.update(locked_power.measure(locked_folder, stage_dir(args.workdir, "results")))
        else:
            figures.update(locked_power.read_measurement(locked_folder))
    except (FlowError, locked_power.PowerError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1

    # print the figures
    print(f"slack is the worst over the {' and '.join(CORNERS)} Liberty corners with a 5% derate")
    print(f"power_mw is the {figures['power_corner']} corner's, with every data input toggling on "
          f"{INPUT_ACTIVITY:g} of ref cycles")
    print(f"logic_power_mw is the typical Liberty's (1.20 V, 25 C) in LOCKED, with the activity of "
          f"{figures['logic_power_window_us']:.1f} us of a gate-level run of the routed netlist after lock at "
          f"cycle {figures['logic_power_lock_cycle']}, {figures['logic_power_annotated_pct']:.1f}% of its pins "
          f"annotated; in a second run a slip of two divided edges cleared lock after "
          f"{figures['logic_slip_cycles']} reference cycles")
    formats = {"route_violations": "d", "setup_slack_ns": ".3f", "hold_slack_ns": ".3f",
               "core_area_um2": ".0f", "die_area_um2": ".0f", "cell_count": "d",
               "power_mw": ".3f", "power_slow_mw": ".3f", "power_fast_mw": ".3f",
               "logic_power_mw": ".3f", "logic_power_annotated_pct": ".1f"}
    for name, form in formats.items():
        print(f"{name} = {figures[name]:{form}}")
    if not args.read_only:
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"flow_minutes = {(time.monotonic() - started) / 60:.2f}")
        print(f"flow_cpu_minutes = {(children.ru_utime + children.ru_stime) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
