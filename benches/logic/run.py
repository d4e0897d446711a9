#!/usr/bin/env python3
# Logic bench runner

import argparse
import json
import math
import os
import resource
import shutil
import sys
from pathlib import Path

# cocotb seeds Python's random module; fix it so that every run is the same
SEED = 1
ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches/logic"


def folder(arguments):
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    if arguments.workdir:
        return Path(arguments.workdir)
    raise SystemExit("error: set SIGNOFF_DIR or give --workdir")


def simulate(work, testcase, environment):
    """Build tline_ctrl once and run one cocotb test in its own folder."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise SystemExit("error: Icarus Verilog is not installed")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError:
        raise SystemExit("error: cocotb is not installed (python3 -m pip install cocotb)") from None
    if not (ROOT / "python/tline/model.py").is_file():
        raise SystemExit("error: python/tline/model.py is missing")

    results = work / f"{testcase}.json"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl/tline_ctrl.sv"], hdl_toplevel="tline_ctrl", build_dir=work / "build",
                 timescale=("1ps", "1fs"), always=True)
    # the runner hands its own sys.path to the simulator's Python
    sys.path[:0] = [str(BENCH), str(ROOT / "python")]
    environment = {"TLINE_RESULTS": str(results), **environment}
    runner.test(hdl_toplevel="tline_ctrl", test_module="cases", testcase=testcase, build_dir=work / "build",
                test_dir=work, extra_env=environment, timescale=("1ps", "1fs"), seed=SEED)
    if not results.is_file():
        raise SystemExit(f"error: the {testcase} run wrote no results")
    try:
        return json.loads(results.read_text())
    except json.JSONDecodeError as error:
        raise SystemExit(f"error: {results} is garbled: {error}") from None


def count_cases(records):
    """Failures and cases from the bench's records; fails on a garbled record."""
    if not isinstance(records, list) or not records:
        raise ValueError("no case was recorded")
    for record in records:
        if not isinstance(record, dict) or not isinstance(record.get("passed"), bool) or not record.get("case"):
            raise ValueError(f"garbled case record {record!r}")
    return sum(not record["passed"] for record in records), len(records)


def lock_time_us(record):
    """Lock time from the lock run's record; fails when lock never came."""
    if not isinstance(record, dict) or not isinstance(record.get("lock"), bool):
        raise ValueError(f"garbled lock record {record!r}")
    if not record["lock"]:
        raise ValueError("lock never came" + (" (cal_fail)" if record.get("cal_fail") else ""))
    value = record.get("lock_time_s")
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"lock time {value!r} is not a positive time")
    return value * 1e6


def child_minutes():
    """CPU minutes of every simulator run this bench has waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def main():
    parser = argparse.ArgumentParser(description="tline_ctrl logic bench")
    parser.add_argument("mode", choices=["cases", "lock-time"])
    parser.add_argument("--workdir", help="run folder when SIGNOFF_DIR is not set")
    parser.add_argument("--parameters", help="loop parameters (JSON), lock-time only")
    parser.add_argument("--bands", help="bands (JSON), lock-time only")
    parser.add_argument("--reference", type=float, help="reference frequency in Hz, lock-time only")
    arguments = parser.parse_args()
    work = folder(arguments)
    work.mkdir(parents=True, exist_ok=True)

    if arguments.mode == "cases":
        print("running the logic cases", flush=True)
        records = simulate(work, "cases", {"TLINE_CASES": str(ROOT / "tests/cases")})
        try:
            failures, cases = count_cases(records)
        except ValueError as error:
            raise SystemExit(f"error: {error}") from None
        print(f"failures = {failures}")
        print(f"cases = {cases}")
        print(f"cpu_minutes = {child_minutes():.3g}")
        return

    missing = [name for name in ("parameters", "bands", "reference") if getattr(arguments, name) is None]
    if missing:
        raise SystemExit(f"error: lock-time needs --{' --'.join(missing)}")
    for path in (arguments.parameters, arguments.bands):
        if not Path(path).is_file():
            raise SystemExit(f"error: {path} is missing")
    print(f"running reset to lock at {arguments.reference / 1e6:.3f} MHz", flush=True)
    record = simulate(work, "lock_from_reset", {
        "TLINE_PARAMETERS": str(Path(arguments.parameters).resolve()),
        "TLINE_BANDS": str(Path(arguments.bands).resolve()),
        "TLINE_REFERENCE": repr(arguments.reference)})
    try:
        value = lock_time_us(record)
    except ValueError as error:
        raise SystemExit(f"error: {error}") from None
    print(f"lock_time_us = {value:.4g}")


if __name__ == "__main__":
    sys.exit(main())
