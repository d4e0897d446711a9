#!/usr/bin/env python3
# tline_pll on transistors from reset release

import argparse
import os
import resource
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from tline import measure, presets  # noqa: E402
import figures  # noqa: E402

PERIOD = 1 / presets.REFERENCE_HZ
FIRST_REFERENCE = 4e-9
RESET_RELEASE = 2e-9
# the logic's reset code; hold keeps vctrl and C1 at vmid
START_CODE = 8
VDD = {"tt": 1.2, "ss_hot": 1.14, "ff_cold": 1.26}

# register port, one entry per reference cycle from the given edge: address, data, write enable
# The write sets en and auto_relock, as after reset, so the run stays in SETTLE; the reads
# then give ctrl, band and status through reg_rdata.
TRANSACTIONS = [(0, 2, 0, 0), (5, 0, 0x03, 1), (6, 0, 0, 0), (7, 3, 0, 0), (9, 2, 0, 0)]
READS = [("status in RESET", 1), ("status in SETTLE", 4), ("ctrl", 6), ("band", 8), ("status", 10)]
# the run writes its waveforms every two reference cycles, so that a long run can be read early
DUMP_CYCLES = 2

PORT_VECTORS = (["v(ref)", "v(rst_n)", "v(lock)", "v(cal_fail)"]
                + [f"v(reg_rdata_{bit})" for bit in range(8)]
                + [f"v(clk_{index})" for index in range(8)])
INSIDE_VECTORS = (["v(xpll.fb)", "v(xpll.hold)", "v(xpll.rstb)", "v(xpll.en)", "v(xpll.vctrl)"]
                  + [f"v(xpll.b{bit})" for bit in (3, 2, 1, 0)])
COUNTER_BITS = 10


def counter_vectors(logic_netlist):
    """The Gray counter's bits, as the logic netlist names them; bit 9 equals the binary count's
    bit 9, and synthesis may keep only that flop."""
    text = Path(logic_netlist).read_text()
    vectors = []
    for bit in range(COUNTER_BITS):
        for name in (f"div_gray_{bit}_", f"div_binary_{bit}_" if bit == COUNTER_BITS - 1 else None):
            if name and f" {name} " in text:
                vectors.append(f"v(xpll.xctrl.{name})")
                break
        else:
            raise SystemExit(f"error: {logic_netlist} has no net for Gray counter bit {bit}")
    return vectors


def pwl_bits(transactions, field, width, vdd):
    """PWL points of each bit of one register field, changing a quarter period after each given
    reference edge; the first transaction holds from the start."""
    sources = []
    for bit in range(width):
        levels = [vdd if (values[field] >> bit) & 1 else 0.0 for _, *values in transactions]
        points = [f"0 {levels[0]}"]
        for (edge, *_), before, level in zip(transactions[1:], levels, levels[1:]):
            start = FIRST_REFERENCE + (edge + 0.25) * PERIOD
            points += [f"{start:.4e} {before}", f"{start + 50e-12:.4e} {level}"]
        sources.append(points)
    return sources


def deck(corner, vdd, logic_netlist, cycles, step):
    stop = FIRST_REFERENCE + (cycles + 0.5) * PERIOD
    gate_p, gate_n = presets.gate_levels(corner, START_CODE, vdd / 2)
    lines = [f"* tline_pll from reset release, {corner}",
             ".include corner.spice",
             ".include sg13g2_stdcell.spice"]
    lines += [f".include {name}.spice" for name in
              ("xcpair", "capbank", "varactor", "recoverer", "clkbuf", "divin", "div2", "div8", "pfd",
               "cpump", "lpf", "bias")]
    lines += [f".include {ROOT / 'spice' / name}" for name in
              ("tline_ring.sp", "tline_osc.sp", "tline_core.sp", "tline_pll.sp")]
    lines += [f".include {Path(logic_netlist).resolve()}", ""]

    # supplies
    lines += [f"vdd vdd 0 {vdd}", f"vbench vbench 0 {vdd}", ""]

    # reference and reset through kit buffers
    lines += [f"vrefsrc ref_in 0 pulse(0 {vdd} {FIRST_REFERENCE - 25e-12:.4e} 50p 50p {PERIOD / 2 - 50e-12:.4e}"
              f" {PERIOD:.4e})",
              "xrefbuf ref ref_in vbench 0 sg13g2_buf_4",
              f"vrstsrc rst_in 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 50e-12:.4e} {vdd})",
              "xrstbuf rst_n rst_in vbench 0 sg13g2_buf_1", ""]

    # register port through kit buffers
    ports = {"reg_addr": (0, 3), "reg_wdata": (1, 8), "reg_we": (2, 1)}
    for name, (field, width) in ports.items():
        for bit, points in enumerate(pwl_bits(TRANSACTIONS, field, width, vdd)):
            net = name if width == 1 else f"{name}_{bit}"
            lines.append(f"v{net}_src {net}_in 0 pwl({' '.join(points)})")
            lines.append(f"x{net}_buf {net} {net}_in vbench 0 sg13g2_buf_1")
    lines.append("")

    # the IP, its outputs each loaded by a kit inverter
    lines += ["xpll vdd 0 ref rst_n reg_addr_2 reg_addr_1 reg_addr_0",
              "+ reg_wdata_7 reg_wdata_6 reg_wdata_5 reg_wdata_4 reg_wdata_3 reg_wdata_2 reg_wdata_1 reg_wdata_0 reg_we",
              "+ reg_rdata_7 reg_rdata_6 reg_rdata_5 reg_rdata_4 reg_rdata_3 reg_rdata_2 reg_rdata_1 reg_rdata_0",
              "+ clk_7 clk_6 clk_5 clk_4 clk_3 clk_2 clk_1 clk_0 lock cal_fail tline_pll"]
    for net in [f"reg_rdata_{bit}" for bit in range(8)] + ["lock", "cal_fail"]:
        lines.append(f"x{net}_load {net}_load {net} vbench 0 sg13g2_inv_1")
    lines.append("")

    # oscillator and control preset
    # The ring starts with a kick and the varactor's gates at their settled charge for code 8 at
    # vmid, so that the oscillator runs from the first nanoseconds. The PFD starts cleared.
    kick = presets.KICK
    lines += [f".ic v(xpll.xcore.xosc.p0)={vdd / 2 + kick / 2} v(xpll.xcore.xosc.n0)={vdd / 2 - kick / 2}",
              f".ic v(xpll.xcore.xosc.xvar.gate_p)={gate_p:.5f} v(xpll.xcore.xosc.xvar.gate_n)={gate_n:.5f}",
              f".ic v(xpll.vctrl)={vdd / 2} v(xpll.xcore.vzero)={vdd / 2}",
              ".ic v(xpll.xcore.xpfd.rstb)=0", ""]

    vectors = PORT_VECTORS + INSIDE_VECTORS + counter_vectors(logic_netlist) + ["i(vdd)"]
    # KLU, because the logic's cells make Sparse 1.3 slow to find the operating point
    dumps = dump_times(stop)
    write = f"wrdata pll.txt {' '.join(vectors)}"
    lines += [".options method=trap klu",
              f".save {' '.join(vectors)}",
              ".control",
              "set wr_vecnames"]
    lines += [f"stop when time = {at:.4e}" for at in dumps]
    lines.append(f"tran {step:.4e} {stop:.4e} 0 {step:.4e}")
    for at in dumps:
        lines += [write, f"echo pll: waveforms written to {at * 1e9:.1f} ns", "resume"]
    lines += [write, f"echo pll: waveforms written to {stop * 1e9:.1f} ns", ".endc", ".end", ""]
    return "\n".join(lines), len(dumps)


def dump_times(stop):
    times = FIRST_REFERENCE + np.arange(DUMP_CYCLES, 1000, DUMP_CYCLES) * PERIOD
    return [float(at) for at in times if at < stop - PERIOD / 2]


def prepare(folder, corner):
    """Run folder with the project's start-up file and the corner's model lines."""
    folder.mkdir(parents=True, exist_ok=True)
    init = (ROOT / "benches/spiceinit").read_text()
    init = init.replace("@BUILD@", str(ROOT / "build")).replace("@ROOT@", str(ROOT))
    (folder / ".spiceinit").write_text(init)
    (folder / "corner.spice").write_text((ROOT / f"benches/corners/{corner}.spice").read_text())


def simulate(folder, text, stops):
    (folder / "pll.sp").write_text(text)
    print(f"running ngspice in {folder}", flush=True)
    start = clock.time()
    with open(folder / "pll.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "pll.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice finished in {(clock.time() - start) / 60:.1f} min,"
          f" {(usage.ru_utime + usage.ru_stime) / 60:.1f} CPU-minutes", flush=True)
    text = (folder / "pll.log").read_text()
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
    halts = sum("simulation interrupted" in line.lower() for line in text.splitlines())
    if halts != stops:
        bad.append(f"{halts} halts, {stops} planned")
    if result.returncode != 0 or bad:
        raise SystemExit(f"error: ngspice failed: {' | '.join(bad[:3]) or result.returncode}")


def report(folder, vdd, logic_netlist, partial=False):
    columns = measure.read_wrdata(folder / "pll.txt")
    if not isinstance(columns, dict):
        raise SystemExit(f"error: {folder / 'pll.txt'} has no vector names")
    waves = figures.Waves(columns)
    counter = counter_vectors(logic_netlist)
    read_times = {name: FIRST_REFERENCE + (edge + 0.75) * PERIOD for name, edge in READS}
    end = waves.time[-1]
    if partial:
        for name in [name for name, at in read_times.items() if at > end]:
            print(f"read {name}: not reached, the waveforms end at {end * 1e9:.1f} ns", flush=True)
            del read_times[name]
    result = figures.summary(waves, vdd, PERIOD, RESET_RELEASE, counter, read_times, partial)
    for name, value in result.items():
        print(f"{name} = {value}", flush=True)
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(VDD))
    parser.add_argument("--logic", default=str(ROOT / "build/pll/tline_ctrl.sp"), help="logic SPICE netlist")
    parser.add_argument("--workdir", default=str(ROOT / "build/run/pll"))
    parser.add_argument("--cycles", type=int, default=20, help="reference cycles after the first edge")
    parser.add_argument("--step", type=float, default=5e-12)
    parser.add_argument("--measure-only", action="store_true", help="measure an earlier run in workdir")
    parser.add_argument("--partial", action="store_true", help="with --measure-only, a run still going")
    args = parser.parse_args()

    folder = Path(args.workdir) / args.corner
    vdd = VDD[args.corner]
    if not Path(args.logic).is_file():
        raise SystemExit(f"error: {args.logic} is missing")
    if not args.measure_only:
        prepare(folder, args.corner)
        text, stops = deck(args.corner, vdd, args.logic, args.cycles, args.step)
        print(f"{args.cycles} reference cycles at {args.step * 1e12:.1f} ps a step, corner {args.corner}", flush=True)
        simulate(folder, text, stops)
    report(folder, vdd, args.logic, args.partial)


if __name__ == "__main__":
    sys.exit(main())
