# Estimated wire-load tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from tline import wires  # noqa: E402

KNOWN = (ROOT / "tests/cases/wires_known.spice").read_text()
LOADED = ["varactor", "divin", "div2", "div8", "pfd", "cpump", "lpf", "recoverer", "clkbuf", "bias"]


def test_known_lengths():
    # XM1 has 6 fingers (3 + 3 um a terminal, its bulk on c counts), XC1 two 10 um plates
    lengths = wires.estimated_lengths(KNOWN)
    assert lengths == pytest.approx({"a": 6 + 3 + 3 + 3, "b": 6 + 3 + 3 + 3, "c": 6 + 6 + 2 * 13})
    assert wires.check(KNOWN) == []


def test_rounding_to_a_tenth():
    assert wires.load_ff(34.2) == pytest.approx(3.4)
    assert wires.load_ff(65.5) == pytest.approx(6.6)
    assert wires.load_ff(6.0) == pytest.approx(0.6)


def test_misses_are_named():
    doubled = KNOWN.replace("XCW_a a", "XCW_a a vss cparasitic C=1.5f\nXCW_a a")
    assert any("2 loads" in miss for miss in wires.check(doubled))
    assert wires.check(KNOWN.replace("XCW_b b vss cparasitic C=1.5f\n", "")) == ["b: no CW_b"]
    halved = wires.check(KNOWN.replace("C=3.8f", "C=1.9f"))
    assert len(halved) == 1 and "estimate 3.8 fF" in halved[0]
    assert wires.check(KNOWN.replace("XCW_a a vss", "XCW_a b vss")) != []
    assert wires.check(KNOWN.replace("XCW_c c vss", "XCW_c vss c")) != []


def test_garbled_netlists_fail():
    with pytest.raises(ValueError):
        wires.check(KNOWN.replace("sg13_lv_pmos", "nokit_pmos"))
    with pytest.raises(ValueError):
        wires.check(KNOWN.replace("w=10u", "w=ten"))
    with pytest.raises(ValueError):
        wires.check(KNOWN + KNOWN)
    with pytest.raises(ValueError):
        wires.check("")


def netlist(cell):
    path = ROOT / "build/xschem" / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make netlists")
    return path.read_text()


@pytest.mark.parametrize("cell", LOADED)
def test_leaf_follows_the_rule(cell):
    print(f"checking wire loads of {cell}")
    assert wires.check(netlist(cell)) == []

