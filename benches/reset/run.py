#!/usr/bin/env python3
# Reset bench runner

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SOURCES = [ROOT / "benches/reset/tb_reset.sv", ROOT / "rtl/tline_ctrl.sv"]
MINIMUM_SAMPLES = 4000


def folder(arguments):
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    if arguments.workdir:
        return Path(arguments.workdir)
    raise SystemExit("error: set SIGNOFF_DIR or give --workdir")


def run(command, cwd):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def unknown_outputs(log):
    """Unknown output bits from the testbench's log; fails on a short or unparsed run."""
    samples = re.findall(r"^samples = (\d+)$", log, re.MULTILINE)
    unknown = re.findall(r"^unknown_bits = (\d+)$", log, re.MULTILINE)
    if len(samples) != 1 or len(unknown) != 1:
        raise ValueError("the testbench printed no single samples and unknown_bits line")
    if int(samples[0]) < MINIMUM_SAMPLES:
        raise ValueError(f"only {samples[0]} samples, expected at least {MINIMUM_SAMPLES}")
    return int(unknown[0])


def main():
    parser = argparse.ArgumentParser(description="tline_ctrl reset bench")
    parser.add_argument("--workdir", help="run folder when SIGNOFF_DIR is not set")
    arguments = parser.parse_args()
    work = folder(arguments)
    work.mkdir(parents=True, exist_ok=True)

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SystemExit(f"error: {tool} is not installed")

    # compile with a default timescale, so the logic keeps none of its own
    print("compiling tline_ctrl and its reset testbench", flush=True)
    (work / "timescale.f").write_text("+timescale+1ps/1fs\n")
    code, log = run(["iverilog", "-g2012", "-Wall", "-c", "timescale.f", "-o", "reset.vvp"]
                    + [str(path) for path in SOURCES], work)
    (work / "compile.log").write_text(log)
    if code != 0 or log.strip():
        sys.stdout.write(log)
        raise SystemExit("error: iverilog failed or warned")

    print("running through reset", flush=True)
    code, log = run(["vvp", "-n", "reset.vvp"], work)
    (work / "reset.log").write_text(log)
    sys.stdout.write(log)
    if code != 0:
        raise SystemExit(f"error: vvp exited with {code}")
    try:
        count = unknown_outputs(log)
    except ValueError as error:
        raise SystemExit(f"error: {error}")
    print(f"unknown_outputs = {count}", flush=True)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.3g}", flush=True)


if __name__ == "__main__":
    main()
