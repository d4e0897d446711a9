#!/usr/bin/env python3
# Datasheet plots from a sign-off run's folders

import argparse
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from tline import jitter, measure, spice  # noqa: E402

ROW = re.compile(r"^\s*(\d+)\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)\s*$")


def tuning_curves(log, vdd, output):
    """Frequency of every band at both control ends and mid control, from the osc bench's table."""
    rows = [ROW.match(line) for line in Path(log).read_text().splitlines()]
    rows = [[float(value) for value in row.groups()] for row in rows if row]
    if len(rows) != 16:
        raise SystemExit(f"error: {log} holds {len(rows)} band rows, expected 16")
    controls = [0.30, vdd / 2, vdd - 0.30]
    figure, axes = plt.subplots(figsize=(5, 4), dpi=100)
    for code, *frequencies in rows:
        axes.plot(controls, frequencies, marker="o", markersize=3, label=f"{int(code)}" if code in (0, 15) else None)
    axes.axhspan(3.90, 4.10, color="0.85", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Tuning curves, 16 bands")
    axes.legend(title="code", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


def lock_transient(data, vdd, output):
    """Filter voltage and edge error of the loop bench's closed-loop run."""
    names = ["v(ref)", "v(fb)", "v(vctrl)", "i(vdd)"]
    time, (reference, feedback, _, _) = spice.waveforms(data, names)
    zero_time, (integral,) = spice.waveforms(Path(data).with_name("zero.txt"), ["v(xcore.vzero)"])
    reference_edges = measure.crossings(time, reference, vdd / 2, "rise")
    feedback_edges = measure.crossings(time, feedback, vdd / 2, "rise")
    errors = measure.edge_errors(reference_edges, feedback_edges)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 5), dpi=100, sharex=True)
    top.plot(zero_time * 1e9, integral, linewidth=0.8)
    top.set_ylabel("filter C1 node (V)")
    top.set_title("Lock from a phase error")
    bottom.plot(reference_edges * 1e9, errors * 1e12, marker="o", markersize=2)
    bottom.axhspan(-40, 40, color="0.85", zorder=0)
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("feedback - reference (ps)")
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


# legend of each jitter source
SOURCE_LABELS = {"osc": "oscillator", "varactor_bias": "varactor gate bias", "pump": "pump", "filter": "filter",
                 "ref": "reference", "divider_pfd": "divider and PFD", "taps": "recoverer and buffer"}


def phase_noise(data, corner, output):
    """Output phase noise by source from the model bench's phase_noise.txt."""
    path = Path(data)
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# offset_hz "):
        raise SystemExit(f"error: {data} has no header of sources")
    sources = list(jitter.SOURCES)
    if lines[0].split()[2:2 + len(sources)] != sources:
        raise SystemExit(f"error: {data} does not name the sources {', '.join(sources)}")
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[1] != len(sources) + 1:
        raise SystemExit(f"error: {data} holds {table.shape} values, expected {len(sources) + 1} columns")
    offsets = table[:, 0]
    figure, axes = plt.subplots(figsize=(5, 4), dpi=100)
    for index, name in enumerate(sources, 1):
        axes.semilogx(offsets, 10 * np.log10(table[:, index] / 2), linewidth=1, label=SOURCE_LABELS[name])
    axes.semilogx(offsets, 10 * np.log10(table[:, 1:].sum(axis=1) / 2), color="black", linewidth=1.6, label="total")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise at the output (dBc/Hz)")
    axes.set_title(f"Phase noise by source at {corner} (model estimate)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--osc-log", help="command.log of the osc bench")
    parser.add_argument("--loop-data", help="loop.txt of the loop bench's closed-loop run")
    parser.add_argument("--phase-noise", help="phase_noise.txt of the model bench")
    parser.add_argument("--corner", default="ss_hot", help="corner of the phase noise data")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent / "img"))
    arguments = parser.parse_args()
    if not (arguments.osc_log or arguments.loop_data or arguments.phase_noise):
        parser.error("give --osc-log, --loop-data, --phase-noise or several")
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    if arguments.osc_log:
        tuning_curves(arguments.osc_log, arguments.vdd, out / "tuning_tt.png")
    if arguments.loop_data:
        lock_transient(arguments.loop_data, arguments.vdd, out / "lock_tt.png")
    if arguments.phase_noise:
        phase_noise(arguments.phase_noise, arguments.corner, out / "phase_noise.png")


if __name__ == "__main__":
    main()
