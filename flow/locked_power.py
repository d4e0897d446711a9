"""tline_ctrl's power in LOCKED at the typical Liberty"""

import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

FLOW = Path(__file__).resolve().parent
TESTBENCH = FLOW / "locked_tb.v"
SCRIPT = FLOW / "locked_power.tcl"
STDCELL = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell")
LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"

# the flow's ref clock, 128.2 MHz, just above the reference's upper end
REF_PERIOD_PS = 7800
WINDOW_CYCLES = 2048
SLIP_LIMIT = 16
MINIMUM_ANNOTATED = 0.98
TIME_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


class PowerError(Exception):
    pass


def kit_paths():
    """The typical Liberty and the cell models of the kit's standard cells."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise PowerError("PDK_ROOT is not set")
    stdcell = Path(pdk_root) / STDCELL
    paths = {"liberty": stdcell / "lib" / LIBERTY, "cells": stdcell / "verilog" / "sg13g2_stdcell.v",
             "primitives": stdcell / "verilog" / "sg13g2_udp.v"}
    for name, path in paths.items():
        if not path.is_file():
            raise PowerError(f"the kit has no {path}")
    return paths


def functional_models(text):
    """The kit's cell models without their specify blocks.

    Icarus stops on the blocks' edge-sensitive ifnone paths, and the flops take their inputs through
    the delayed nets that $setuphold drives, so those nets become the pins themselves.
    """
    modules = len(re.findall(r"^\s*module\s", text, re.MULTILINE))
    text, blocks = re.subn(r"\bspecify\b.*?\bendspecify\b", "", text, flags=re.DOTALL)
    if modules == 0 or blocks == 0:
        raise PowerError(f"the cell models hold {modules} modules and {blocks} specify blocks")
    text = re.sub(r"^\s*wire\s+delayed_\w+(\s*,\s*delayed_\w+)*\s*;\s*$", "", text, flags=re.MULTILINE)
    text = re.sub(r"\bdelayed_(\w+)", r"\1", text)
    if re.search(r"\b(specify|delayed_)", text):
        raise PowerError("the cell models kept a specify block or a delayed net")
    return text


def read_run(text, window_cycles=WINDOW_CYCLES):
    """Lock cycle and window from the testbench's log; fails unless every window cycle was locked."""
    for line in text.splitlines():
        if line.startswith("error:"):
            raise PowerError(f"the locked run: {line}")
    values = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE):
        if name in values:
            raise PowerError(f"the locked run printed {name} twice")
        values[name] = value
    names = ("lock_cycle", "lock", "cal_fail", "window_start_ps", "window_end_ps", "window_cycles", "locked_cycles")
    missing = [name for name in names if name not in values]
    if missing:
        raise PowerError(f"the locked run printed no {', '.join(missing)}")
    if values["lock"] != "1" or values["cal_fail"] != "0":
        raise PowerError(f"the locked run ended with lock {values['lock']} and cal_fail {values['cal_fail']}")
    try:
        numbers = {name: int(values[name]) for name in names if name not in ("lock", "cal_fail")}
    except ValueError:
        raise PowerError("the locked run printed a count that is not a whole number") from None
    if numbers["window_cycles"] != window_cycles:
        raise PowerError(f"the window is {numbers['window_cycles']} cycles, not {window_cycles}")
    if numbers["locked_cycles"] != numbers["window_cycles"]:
        raise PowerError(f"lock held {numbers['locked_cycles']} of the window's {numbers['window_cycles']} cycles")
    if numbers["window_end_ps"] <= numbers["window_start_ps"]:
        raise PowerError("the window ends before it starts")
    return numbers


def read_slip(text, limit=SLIP_LIMIT):
    """Reference cycles from two swallowed divided edges to lock's fall; fails when lock held."""
    lock = re.findall(r"^lock = (\S+)$", text, re.MULTILINE)
    cycles = re.findall(r"^slip_cycles = (\d+)$", text, re.MULTILINE)
    after = re.findall(r"^lock_after_slip = (\S+)$", text, re.MULTILINE)
    if len(lock) != 1 or len(cycles) != 1 or len(after) != 1:
        raise PowerError("the slip run printed no single lock, slip_cycles and lock_after_slip line")
    if lock[0] != "1":
        raise PowerError("the slip run never locked")
    if after[0] != "0" or int(cycles[0]) >= limit:
        raise PowerError(f"lock held {cycles[0]} cycles after a slip of two divided edges")
    return int(cycles[0])


def vcd_span(path):
    """First and last time of a dump, in seconds."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise PowerError(f"missing dump {path}")
    scale = None
    first = last = None
    in_header = True
    header = []
    with open(path) as dump:
        for line in dump:
            if in_header:
                header.append(line)
                if "$enddefinitions" in line:
                    in_header = False
                    match = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", "".join(header))
                    if not match:
                        raise PowerError(f"{path.name} has no readable timescale")
                    scale = int(match.group(1)) * TIME_UNITS[match.group(2)]
            elif line.startswith("#"):
                try:
                    time = int(line[1:])
                except ValueError:
                    raise PowerError(f"{path.name}: unreadable time {line.strip()!r}") from None
                if first is None:
                    first = time
                elif time < last:
                    raise PowerError(f"{path.name}: time runs back to {time}")
                last = time
    if scale is None or first is None or last == first:
        raise PowerError(f"{path.name} holds no timed values")
    return first * scale, last * scale


def check_span(span, run, period_ps=REF_PERIOD_PS):
    """The dump must cover exactly the window that the testbench held in lock."""
    start, end = (value * 1e12 for value in span)
    expected = run["window_cycles"] * period_ps
    if abs(start - run["window_start_ps"]) > 1 or abs(end - run["window_end_ps"]) > 1:
        raise PowerError(f"the dump runs from {start:.0f} to {end:.0f} ps, the window from "
                         f"{run['window_start_ps']} to {run['window_end_ps']} ps")
    if abs(end - start - expected) > 1:
        raise PowerError(f"the dump spans {end - start:.0f} ps, not {run['window_cycles']} cycles of {period_ps} ps")


def read_annotation(text):
    """Pins by the origin of their activity, from report_activity_annotation."""
    counts = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*([a-z]+)\s+(\d+)\s*", line)
        if not match:
            raise PowerError(f"unparsed annotation line {line!r}")
        if match.group(1) in counts:
            raise PowerError(f"two annotation counts for {match.group(1)}")
        counts[match.group(1)] = int(match.group(2))
    if "unannotated" not in counts or sum(counts.values()) == 0:
        raise PowerError("the annotation report has no pin counts")
    return counts


def annotated_share(counts, minimum=MINIMUM_ANNOTATED):
    """Share of the pins whose activity comes from the dump; fails below the minimum."""
    total = sum(counts.values())
    share = counts.get("vcd", 0) / total
    if share < minimum:
        raise PowerError(f"only {counts.get('vcd', 0)} of {total} pins take their activity from the dump "
                         f"({share:.1%}, at least {minimum:.0%} needed)")
    return share


def read_power(text):
    """Total power in W from report_power's JSON."""
    try:
        report = json.loads(text)
        total = report["Total"]["total"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise PowerError(f"unreadable power report: {error}") from None
    if isinstance(total, bool) or not isinstance(total, (int, float)) or not math.isfinite(total) or total <= 0:
        raise PowerError(f"total power read as {total!r}")
    return float(total)


def run_tool(command, folder, log_name, environment=None):
    print("  running", " ".join(str(part) for part in command), flush=True)
    result = subprocess.run([str(part) for part in command], cwd=folder, env=environment, capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    (folder / log_name).write_text(log)
    if result.returncode != 0:
        raise PowerError(f"{Path(command[0]).name} exited with {result.returncode}; see {folder / log_name}")
    return log


def simulate(folder, netlist, kit):
    """Run the routed netlist to lock and dump a window inside LOCKED, then again through a slip."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise PowerError(f"{tool} is not installed")

    # strip the cell models for Icarus
    (folder / "cells.v").write_text(functional_models(kit["cells"].read_text()))

    # compile and run
    (folder / "locked.vcd").unlink(missing_ok=True)
    run_tool(["iverilog", "-g2005", "-o", "locked.vvp", f"-Ptb_locked.REF_PERIOD={REF_PERIOD_PS}",
              f"-Ptb_locked.WINDOW_CYCLES={WINDOW_CYCLES}", f"-Ptb_locked.SLIP_LIMIT={SLIP_LIMIT}", TESTBENCH,
              netlist, "cells.v", kit["primitives"]],
             folder, "compile.log")
    run_tool(["vvp", "-n", "locked.vvp"], folder, "run.log")
    run_tool(["vvp", "-n", "locked.vvp", "+slip"], folder, "slip.log")


def analyse(folder, results, kit):
    """Annotate the dump on the routed block and report its power at the typical Liberty."""
    if shutil.which("sta") is None:
        raise PowerError("OpenSTA (sta) is not installed")
    for name in ("6_final.v", "6_final.sdc", "6_final.spef"):
        if not (results / name).is_file():
            raise PowerError(f"the flow wrote no {name}")
    environment = {**os.environ, "TLINE_LIBERTY": str(kit["liberty"]), "TLINE_NETLIST": str(results / "6_final.v"),
                   "TLINE_SDC": str(results / "6_final.sdc"), "TLINE_SPEF": str(results / "6_final.spef"),
                   "TLINE_PERIOD_NS": f"{REF_PERIOD_PS / 1000:g}", "TLINE_VCD": str(folder / "locked.vcd"),
                   "TLINE_ANNOTATION": str(folder / "annotation.rpt"),
                   "TLINE_UNANNOTATED": str(folder / "unannotated.rpt"), "TLINE_POWER": str(folder / "power.json")}
    for name in ("annotation.rpt", "unannotated.rpt", "power.json"):
        (folder / name).unlink(missing_ok=True)
    log = run_tool(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", SCRIPT], folder, "sta.log", environment)
    if re.search(r"^Error", log, re.MULTILINE):
        raise PowerError(f"sta failed; see {folder / 'sta.log'}")


def read_measurement(folder):
    """The figures of a finished measurement, from its own log, dump and reports."""
    folder = Path(folder)
    paths = {name: folder / name for name in ("run.log", "slip.log", "annotation.rpt", "power.json")}
    for path in paths.values():
        if not path.is_file():
            raise PowerError(f"missing {path}")
    run = read_run(paths["run.log"].read_text())
    slip = read_slip(paths["slip.log"].read_text())
    check_span(vcd_span(folder / "locked.vcd"), run)
    share = annotated_share(read_annotation(paths["annotation.rpt"].read_text()))
    power = read_power(paths["power.json"].read_text())
    return {"logic_power_mw": power * 1e3, "logic_power_annotated_pct": share * 100,
            "logic_power_lock_cycle": run["lock_cycle"], "logic_slip_cycles": slip,
            "logic_power_window_us": run["window_cycles"] * REF_PERIOD_PS * 1e-6}


def measure(folder, results):
    """Simulate the routed netlist into LOCKED, then report its power there."""
    folder = Path(folder).resolve()
    results = Path(results).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    kit = kit_paths()
    simulate(folder, results / "6_final.v", kit)
    analyse(folder, results, kit)
    return read_measurement(folder)
