#!/usr/bin/env python3
# Block decks at a crossing

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DECKS = {"pump": "pump.sp", "pfd": "pump_pfd.sp", "varactor": "varactor_ctrl.sp", "bias": "bias.sp",
         "start": "osccore_start.sp"}

# figures each deck must print, so a deck that stops early fails here
EXPECTED = {
    "pump": ["mismatch_pct_max", "hold_up", "hold_dn", "ratio_0p6", "failed"],
    "pfd": ["up_width", "dn_width", "q_0", "icp_slope", "failed"],
    "varactor": ["cctrl_1meg_v0p3", "cctrl_1meg_v0p6", "cctrl_1meg_v0p9", "fails"],
    "bias": ["startup_vbn_ns", "restart_settle_vbn_ns", "unit_ua", "vmid_error_pct", "iref_ua", "r_kohm", "c1_pf", "c2_pf"],
    "start": ["loopgain_c0", "loopgain_c7", "loopgain_c8", "loopgain_c15", "fails"],
}
FIGURE = re.compile(r"^\s*([A-Za-z][\w.{}]*)\s*=\s*([-+0-9.eE]+)\s*$")
OWN_FAILURE = re.compile(r"^\s*(FAIL|fail)\b")
SIMULATOR_FAILURE = re.compile(r"timestep too small|simulation interrupted|^\s*error on line|no such file|"
                               r"could not find|fatal", re.IGNORECASE)


def run(name, deck, header, folder):
    """Run one block deck as `make block` does, with the crossing's header as its corner file.

    ngspice reads its start-up file from SPICE_USERINIT_DIR, which signoff sets to its own, so the
    deck's folder is named there to give it the block decks' search path.
    """
    folder.mkdir(parents=True, exist_ok=True)

    # point the deck's own leaf includes at signoff's netlist, which its corner file includes
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    (folder / "corner.spice").write_text(header + f"\n.include {netlist}\n")
    for cell in re.findall(r"^\.subckt\s+(\S+)", netlist.read_text(), re.MULTILINE | re.IGNORECASE):
        (folder / f"{cell}.spice").write_text(f"* {cell} comes from {netlist}\n")
    spiceinit = (ROOT / "benches/spiceinit").read_text()
    spiceinit = spiceinit.replace("@BUILD@", str(ROOT / "build")).replace("@ROOT@", str(ROOT))
    (folder / ".spiceinit").write_text(spiceinit)
    print(f"running {name} at {os.environ['SIGNOFF_CORNER']}", flush=True)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", str(ROOT / "benches/blocks" / deck)], cwd=folder,
                            env=environment, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    return result.returncode, log


def parse(log):
    """Figures a deck printed as name = number, and the deck's own failed checks."""
    figures = {}
    own = []
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            key = match.group(1).replace("{", "").replace("}", "").replace(".", "p")
            try:
                figures[key] = float(match.group(2))
            except ValueError:
                raise ValueError(f"garbled figure: {line.strip()}") from None
        elif OWN_FAILURE.match(line):
            own.append(line.strip())
    return figures, own


def broken(name, code, log, figures, own):
    """Why a deck did not run, or None.

    A deck that quits non-zero without a failed check of its own, stops on a simulator error or
    misses a figure did not run, while a failed check of its own is a result.
    """
    missing = [key for key in EXPECTED[name] if key not in figures]
    simulator = [line.strip() for line in log.splitlines() if SIMULATOR_FAILURE.search(line)]
    if missing or simulator or (code != 0 and not own):
        return (f"{name}: exit {code}, missing {', '.join(missing) or 'nothing'}"
                + (f", {simulator[0]}" if simulator else ""))
    return None


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        if not os.environ.get(name):
            raise SystemExit(f"error: {name} not set; run this bench through signoff")
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    base = Path(os.environ["SIGNOFF_DIR"])
    names = sys.argv[1:]
    unknown = [name for name in names if name not in DECKS]
    if not names or unknown:
        raise SystemExit(f"error: name the decks to run from {', '.join(DECKS)}"
                         + (f"; unknown {', '.join(unknown)}" if unknown else ""))
    problems = []

    for name in names:
        code, log = run(name, DECKS[name], header, base / name)
        try:
            figures, own = parse(log)
        except ValueError as error:
            problems.append(f"{name}: {error}")
            continue

        # print the deck's own failed checks, then its figures under the deck's name
        for line in own:
            print(f"  {name}: {line}", flush=True)
        for key, value in figures.items():
            print(f"{name}_{key} = {value:.6g}", flush=True)
        print(f"{name}_check_failures = {len(own)}", flush=True)
        problem = broken(name, code, log, figures, own)
        if problem:
            problems.append(problem)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.6g}", flush=True)
    if problems:
        raise SystemExit("error: " + "; ".join(problems))


if __name__ == "__main__":
    main()
