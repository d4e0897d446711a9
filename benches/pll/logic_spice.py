#!/usr/bin/env python3
# SPICE netlist of tline_ctrl from its gate-level Verilog

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

STDCELL_SPICE = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
                 / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
SUPPLIES = ("VDD", "VSS")

# tline_pll wires the logic by position, so the subcircuit takes this port order
PORTS = (["ref", "rst_n", "div_clk"]
         + [f"reg_addr_{bit}_" for bit in range(3)]
         + [f"reg_wdata_{bit}_" for bit in range(8)]
         + ["reg_we"]
         + [f"reg_rdata_{bit}_" for bit in range(8)]
         + [f"band_{bit}_" for bit in range(4)]
         + ["hold", "div_rstb", "bias_en", "lock", "cal_fail"])

# physical-only cells, dropped when the kit gives them no SPICE model
PHYSICAL_ONLY = re.compile(r"sg13g2_(fill|decap|tap|antenna)\w*")


def kit_cells(path=STDCELL_SPICE):
    """Each kit cell's pins in SPICE order; the supplies must come last."""
    cells = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name, pins = words[1], words[2:]
            if tuple(pins[-2:]) != SUPPLIES:
                raise ValueError(f"{path}: {name} does not end in {' '.join(SUPPLIES)}")
            cells[name] = pins[:-2]
    if not cells:
        raise ValueError(f"{path}: no .subckt")
    return cells


def stubs(cells):
    """Blackbox modules whose ports follow the kit's SPICE order without the supplies."""
    lines = []
    for name, pins in sorted(cells.items()):
        body = "".join(f" inout {pin};" for pin in pins)
        lines.append(f"(* blackbox *) module {name}({', '.join(pins)});{body} endmodule")
    return "\n".join(lines) + "\n"


def used_cells(verilog):
    """Cell types instantiated in a gate-level netlist."""
    return set(re.findall(r"^\s*(sg13g2_\w+)\s", Path(verilog).read_text(), re.M))


def yosys_spice(verilog, cells, folder):
    """write_spice of the netlist against the stubs; returns the text."""
    used = used_cells(verilog)
    missing = sorted(cell for cell in used if cell not in cells)
    dropped = sorted(cell for cell in missing if PHYSICAL_ONLY.fullmatch(cell))
    unknown = sorted(set(missing) - set(dropped))
    if unknown:
        raise ValueError(f"{verilog}: no kit SPICE model for {', '.join(unknown)}")

    # fillers, taps and decaps without a model get a stub and are deleted
    extra = {cell: [] for cell in dropped}
    (folder / "stubs.v").write_text(stubs({**cells, **extra}))
    deletes = "".join(f"delete t:{cell}; " for cell in dropped)
    script = (f"read_verilog -lib stubs.v; read_verilog {Path(verilog).resolve()}; "
              f"hierarchy -check -top tline_ctrl; {deletes}splitnets -ports; "
              "setattr -mod -unset top tline_ctrl; write_spice -big_endian tline_ctrl.raw.sp")
    result = subprocess.run(["yosys", "-q", "-p", script], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"yosys failed: {(result.stdout + result.stderr).strip()[-400:]}")
    return (folder / "tline_ctrl.raw.sp").read_text(), dropped


def with_supplies(text, cells):
    """Add the supply pins that the gate-level Verilog does not carry.

    The kit's cells end in VDD VSS, so each instance takes vdd vss last, and the subcircuit
    takes them first.
    """
    lines, subckts, instances = [], 0, 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0].upper() == ".SUBCKT":
            if words[1] != "tline_ctrl":
                raise ValueError(f"unexpected subcircuit {words[1]}")
            # the routed netlist lists its ports in its own order, and SPICE binds them by position
            if sorted(words[2:]) != sorted(PORTS) or len(words[2:]) != len(PORTS):
                raise ValueError(f"tline_ctrl ports are {' '.join(words[2:])}, expected {' '.join(PORTS)}")
            line = " ".join([".subckt tline_ctrl", "vdd", "vss"] + PORTS)
            subckts += 1
        elif words and words[0].upper().startswith("X"):
            cell = words[-1]
            if cell not in cells:
                raise ValueError(f"instance {words[0]} of {cell}, which has no kit SPICE model")
            if len(words) - 2 != len(cells[cell]):
                raise ValueError(f"instance {words[0]} has {len(words) - 2} pins, {cell} has {len(cells[cell])}")
            line = " ".join(words[:-1] + ["vdd", "vss", cell])
            instances += 1
        elif words and words[0].upper().startswith("V"):
            # write_spice joins two names of one net by a 0 V source
            if len(words) != 5 or words[3:] != ["DC", "0"]:
                raise ValueError(f"unexpected source in the yosys netlist: {line.strip()}")
        elif words and words[0].upper() == ".ENDS":
            line = ".ends tline_ctrl"
        elif words and not words[0].startswith("*"):
            raise ValueError(f"unexpected line in the yosys netlist: {line.strip()}")
        lines.append(line)
    if subckts != 1 or instances == 0:
        raise ValueError(f"{subckts} tline_ctrl subcircuits and {instances} instances in the yosys netlist")
    return "\n".join(lines) + "\n", instances


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("verilog", help="gate-level netlist of tline_ctrl")
    parser.add_argument("output", help="SPICE netlist to write")
    args = parser.parse_args()

    cells = kit_cells()
    print(f"reading {args.verilog}", flush=True)
    with tempfile.TemporaryDirectory() as folder:
        text, dropped = yosys_spice(args.verilog, cells, Path(folder))
    text, instances = with_supplies(text, cells)
    header = (f"* tline_ctrl as kit cells, written by benches/pll/logic_spice.py from {Path(args.verilog).name}\n"
              f"* dropped, no SPICE model: {', '.join(dropped) or 'none'}\n")
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(header + text)
    print(f"wrote {args.output}: {instances} cells", flush=True)


if __name__ == "__main__":
    sys.exit(main())
