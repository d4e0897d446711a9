# Preset tests

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from tline import presets  # noqa: E402


@pytest.fixture
def table(tmp_path):
    levels = [[[0.15 + 0.001 * code, 0.05], [0.17, 0.07], [0.18, 0.08]] for code in range(16)]
    path = tmp_path / "gate_levels.json"
    path.write_text(json.dumps({"corners": {"tt": {"controls": [0.3, 0.6, 0.9], "levels": levels}}}))
    return path


def test_gate_levels_interpolate_in_control(table):
    assert presets.gate_levels("tt", 0, 0.6, table) == pytest.approx((0.17, 0.07))
    assert presets.gate_levels("tt", 0, 0.45, table) == pytest.approx((0.16, 0.06))
    assert presets.gate_levels("tt", 5, 0.75, table) == pytest.approx((0.175, 0.075))
    assert presets.gate_levels("tt", 5, 0.3, table) == pytest.approx((0.155, 0.05))


def test_gate_levels_hold_the_ends(table):
    assert presets.gate_levels("tt", 2, 0.1, table) == pytest.approx((0.152, 0.05))
    assert presets.gate_levels("tt", 2, 1.1, table) == pytest.approx((0.18, 0.08))


def test_gate_levels_fail_without_its_corner_or_code(table):
    with pytest.raises(ValueError):
        presets.gate_levels("nocorner", 0, 0.6, table)
    with pytest.raises(ValueError):
        presets.gate_levels("tt", 16, 0.6, table)
    with pytest.raises(ValueError):
        presets.gate_levels("tt", 0, 0.6, table.with_name("missing.json"))


@pytest.mark.parametrize("corner", [
    {"controls": [0.3, 0.6, 0.9]},
    {"controls": [0.6, 0.3, 0.9], "levels": [[[0.1, 0.1]] * 3] * 16},
    {"controls": [0.3, 0.6, 0.9], "levels": [[[0.1, 0.1]] * 2] * 16},
    {"controls": [0.3, 0.6, 0.9], "levels": [[[0.1]] * 3] * 16},
    {"controls": [0.3, 0.6, 0.9], "levels": [[["x", 0.1]] * 3] * 16},
])
def test_gate_levels_reject_a_garbled_table(tmp_path, corner):
    path = tmp_path / "gate_levels.json"
    path.write_text(json.dumps({"corners": {"tt": corner}}))
    with pytest.raises(ValueError):
        presets.gate_levels("tt", 0, 0.6, path)
    path.write_text("{not json")
    with pytest.raises(ValueError):
        presets.gate_levels("tt", 0, 0.6, path)


def test_settled_start_sets_line_and_gates():
    class Corner:
        name = "tt"
        vdd = 1.2

    lines = presets.settled_start(Corner(), presets.BAND["tt"], 0.6, name="xosc")
    gate_p, gate_n = presets.gate_levels("tt", presets.BAND["tt"], 0.6)
    assert gate_p > gate_n
    assert f"v(xosc.p0)={0.6 + presets.KICK / 2}" in lines
    assert f"v(xosc.n0)={0.6 - presets.KICK / 2}" in lines
    assert f"v(xosc.xvar.gate_p)={gate_p:.5f}" in lines
    assert f"v(xosc.xvar.gate_n)={gate_n:.5f}" in lines


def test_settled_start_moves_gates_by_shift():
    class Corner:
        name = "tt"
        vdd = 1.2

    lines = presets.settled_start(Corner(), presets.BAND["tt"], 0.6, name="xosc", shift=(0.004, -0.001))
    gate_p, gate_n = presets.gate_levels("tt", presets.BAND["tt"], 0.6)
    assert f"v(xosc.xvar.gate_p)={gate_p + 0.004:.5f}" in lines
    assert f"v(xosc.xvar.gate_n)={gate_n - 0.001:.5f}" in lines


def test_netlist_views_name_the_extracted_blocks(tmp_path):
    from tline.spice import netlist_views
    folder = tmp_path / "netlists"
    folder.mkdir()
    (folder / "bias.schematic.spice").write_text("")
    assert netlist_views(tmp_path) == "schematic"
    (folder / "xcpair.spice").write_text("")
    (folder / "capbank.spice").write_text("")
    assert netlist_views(tmp_path) == "schematic, with capbank and xcpair extracted"
    (folder / "div2.rc.spice").write_text("")
    assert netlist_views(tmp_path).startswith("mixed: ")


def test_netlist_views_fail_without_netlists(tmp_path):
    from tline.spice import netlist_views
    with pytest.raises(ValueError):
        netlist_views(tmp_path)
