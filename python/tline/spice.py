# ngspice runs for the command benches

import os
import resource
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from tline import measure

ROOT = Path(__file__).resolve().parents[2]
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]


class Corner:
    """The corner and files that signoff hands a command bench."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
                   if not os.environ.get(name)]
        if missing:
            raise SystemExit(f"error: {', '.join(missing)} not set; run this bench through signoff")
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.name = os.environ["SIGNOFF_CORNER"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.seed = os.environ.get("SIGNOFF_SEED", "")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SystemExit(f"error: {path} is missing")
        self.folder.mkdir(parents=True, exist_ok=True)
        self._write_spiceinit()

    def _write_spiceinit(self):
        osdi_folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
        lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
        lines += [f"osdi {osdi_folder / name}" for name in OSDI]
        (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    def includes(self, core=False):
        """The .include lines for the kit models, the leaves and the hand-written levels."""
        # kit cells after the leaves: ngspice keeps the first definition of a subckt
        lines = [f".include {self.header}", f".include {self.netlist}", f".include {STDCELLS}"]
        lines += [f".include {ROOT / 'spice/tline_ring.sp'}", f".include {ROOT / 'spice/tline_osc.sp'}"]
        if core:
            lines.append(f".include {ROOT / 'spice/tline_core.sp'}")
        return "\n".join(lines)


def run(corner, name, deck):
    """Run one deck in its own folder; fail on any ngspice error."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text((corner.folder / ".spiceinit").read_text())
    path = folder / f"{name}.sp"
    path.write_text(deck)
    print(f"running {name} at {corner.name}", flush=True)
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=log_file,
                                   stderr=subprocess.STDOUT, text=True)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime
    print(f"ran {name} at {corner.name} in {seconds:.1f} CPU-seconds", flush=True)
    log = log_path.read_text()
    bad = [line for line in log.splitlines()
           if line.lower().startswith(("error", "fatal")) or "simulation interrupted" in line.lower()
           or "timestep too small" in line.lower() or ("failed" in line.lower() and not _stepping(line))]
    if process.returncode != 0 or bad:
        raise RuntimeError(f"{name}: ngspice failed at {corner.name}: {' | '.join(bad[:3]) or process.returncode}")
    return folder


def _stepping(line):
    """A gmin-stepping warning, after which ngspice goes on to source stepping.

    A failed source stepping, or an operating point not found, still fails the run.
    """
    return line.strip().lower() in ("warning: dynamic gmin stepping failed", "warning: true gmin stepping failed")


def run_all(corner, decks, workers):
    """Run several decks side by side, one ngspice thread each."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(run, corner, name, deck) for name, deck in decks.items()}
        return {name: future.result() for name, future in futures.items()}


def waveforms(path, names):
    """The named vectors of a wrdata file, with their shared time axis."""
    columns = measure.read_wrdata(path)
    if isinstance(columns, dict):
        missing = [name for name in names if name not in columns]
        if missing:
            raise ValueError(f"{path}: no vector {', '.join(missing)}")
        return columns["time"], [columns[name] for name in names]
    if len(columns) != len(names):
        raise ValueError(f"{path}: {len(columns)} vectors, expected {len(names)}")
    return columns[0][0], [value for _, value in columns]


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def simulation_minutes():
    """CPU minutes of every ngspice run this bench has finished."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def ac_admittance(path):
    """Frequencies and the admittance that one AC source of 1 V sees, from its wrdata current.

    ngspice writes a complex vector as frequency, real and imaginary columns, and a source's
    current flows into its positive node, so the admittance is minus that current.
    """
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 3:
            raise ValueError(f"{path}:{number}: {len(words)} columns, expected frequency, real and imaginary")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < 3:
        raise ValueError(f"{path}: {len(rows)} points, an AC sweep needs at least 3")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value")
    return table[:, 0], -(table[:, 1] + 1j * table[:, 2])


def netlist_views(run):
    """The view each leaf was simulated from, by the netlist names signoff writes (CELL.VIEW.spice, or
    CELL.spice for a netlist extracted from its layout)."""
    names = sorted(path.name for path in (run / "netlists").glob("*.spice"))
    if not names:
        raise ValueError(f"{run / 'netlists'} names no leaf netlist")
    kinds = {name.split(".")[1] for name in names if name.count(".") == 2}
    extracted = [name.split(".")[0] for name in names if name.count(".") == 1]
    if kinds - {"schematic"}:
        return "mixed: " + ", ".join(sorted(kinds | ({"extracted"} if extracted else set())))
    if extracted:
        return "schematic, with " + " and ".join(extracted) + " extracted"
    return "schematic"
