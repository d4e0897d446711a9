# Logic SPICE netlist of tline_pll

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/pll"))

from logic_spice import PORTS, kit_cells, stubs, with_supplies  # noqa: E402

CELLS = {"sg13g2_inv_1": ["Y", "A"], "sg13g2_dfrbpq_1": ["Q", "CLK", "D", "RESET_B"]}


def netlist(*body, ports=PORTS):
    return "\n".join(["* yosys", f".SUBCKT tline_ctrl {' '.join(ports)}", *body, ".ENDS tline_ctrl", ""])


def test_supplies_go_last_on_cells_and_first_on_the_subcircuit():
    text, count = with_supplies(netlist("X0 hold 1 sg13g2_inv_1", "X1 lock ref 2 reset_n sg13g2_dfrbpq_1",
                                        "V0 bias_en div_rstb DC 0"), CELLS)
    lines = text.splitlines()
    assert lines[1].split()[:4] == [".subckt", "tline_ctrl", "vdd", "vss"]
    assert lines[1].split()[4:] == PORTS
    assert lines[2] == "X0 hold 1 vdd vss sg13g2_inv_1"
    assert lines[3] == "X1 lock ref 2 reset_n vdd vss sg13g2_dfrbpq_1"
    assert count == 2


def test_ports_in_another_order_take_the_fixed_order():
    swapped = [PORTS[1], PORTS[0], *PORTS[2:]]
    text, _ = with_supplies(netlist("X0 hold 1 sg13g2_inv_1", ports=swapped), CELLS)
    assert text.splitlines()[1].split()[4:] == PORTS


@pytest.mark.parametrize("ports", [PORTS[1:], [*PORTS, "scan_en"], ["band_4_", *PORTS[1:]], [*PORTS, PORTS[0]]])
def test_missing_extra_or_renamed_ports_fail(ports):
    with pytest.raises(ValueError, match="ports are"):
        with_supplies(netlist("X0 hold 1 sg13g2_inv_1", ports=ports), CELLS)


@pytest.mark.parametrize("line, message", [
    ("X0 hold sg13g2_inv_1", "1 pins"),
    ("X0 hold 1 sg13g2_nand9_1", "no kit SPICE model"),
    ("R0 hold 1 10k", "unexpected line"),
    ("V0 hold 1 DC 0.6", "unexpected source"),
])
def test_garbled_instances_fail(line, message):
    with pytest.raises(ValueError, match=message):
        with_supplies(netlist(line), CELLS)


def test_a_netlist_without_cells_fails():
    with pytest.raises(ValueError, match="0 instances"):
        with_supplies(netlist(), CELLS)


def test_kit_cells_keep_the_spice_order(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(".subckt sg13g2_mux2_1 X A0 A1 S VDD VSS\n.ends\n")
    cells = kit_cells(library)
    assert cells == {"sg13g2_mux2_1": ["X", "A0", "A1", "S"]}
    assert "module sg13g2_mux2_1(X, A0, A1, S);" in stubs(cells)
    library.write_text(".subckt sg13g2_mux2_1 VDD VSS X A0 A1 S\n.ends\n")
    with pytest.raises(ValueError, match="does not end"):
        kit_cells(library)
