# Tests of the finger joiner for the drawn blocks' extracted netlists

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import join_fingers  # noqa: E402

PAIR = """* pair, extracted by Magic
.subckt pair lp ln vdd vss
X0 ln lp vss vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=8u l=0.13u pre_layout=0
X1 vss lp ln vss sg13_lv_nmos ad=5p pd=6u as=1p ps=2u w=8u l=0.13u pre_layout=0
X2 ln lp vss vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=8u l=0.13u pre_layout=0
X3 lp ln vss vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=8u l=0.13u pre_layout=0
X4 ln lp vss vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=4u l=0.13u pre_layout=0
X5 lp top cap_cmim l=5u w=5u
X6 lp top cap_cmim l=5u w=5u
X7 top lp cap_cmim l=5u w=5u
C0 lp vss 2f
.ends pair
"""


def devices(text):
    lines = join_fingers.join(text.splitlines())
    return [line for line in lines if line.startswith("X")], lines


def fields(line):
    parts = line.split()
    return parts[:-len([p for p in parts if "=" in p])], dict(p.split("=") for p in parts if "=" in p)


def test_parallel_fingers_join_with_their_mean_areas():
    joined, _ = devices(PAIR)
    first = next(line for line in joined if line.startswith("X0 "))
    nets, parameters = fields(first)
    assert nets[1:5] == ["ln", "lp", "vss", "vss"]
    assert float(parameters["m"]) == 3
    # X1 is drawn the other way round: its source (ln side) area 1p joins the drain's 1p, 1p
    assert float(parameters["ad"]) == pytest.approx(1e-12)
    assert float(parameters["as"]) == pytest.approx((3 + 5 + 3) / 3 * 1e-12)
    assert float(parameters["ps"]) == pytest.approx((4 + 6 + 4) / 3 * 1e-6)


def test_other_nets_or_sizes_stay_apart():
    joined, _ = devices(PAIR)
    assert any(line.startswith("X3 lp ln vss vss") and line.endswith("m=1") for line in joined)
    assert any(line.startswith("X4 ") and "w=4u" in line for line in joined)


def test_mim_plates_keep_their_order():
    joined, lines = devices(PAIR)
    assert any(line.startswith("X5 lp top cap_cmim") and line.endswith("m=2") for line in joined)
    assert any(line.startswith("X7 top lp cap_cmim") and line.endswith("m=1") for line in joined)
    assert "C0 lp vss 2f" in lines


def test_total_width_is_kept():
    joined, _ = devices(PAIR)
    before = sum(8 for line in PAIR.splitlines() if "w=8u" in line)
    after = sum(8 * float(fields(line)[1]["m"]) for line in joined if "w=8u" in line)
    assert after == before


def test_missing_area_fails():
    with pytest.raises(ValueError, match="no ad"):
        join_fingers.join([".subckt a d s", "X0 d g s s sg13_lv_nmos pd=1u as=1p ps=1u w=1u l=1u", ".ends a"])


def test_garbled_number_fails():
    with pytest.raises(ValueError, match="not a number"):
        join_fingers.join([".subckt a d s", "X0 d g s s sg13_lv_nmos ad=1q pd=1u as=1p ps=1u w=1u l=1u", ".ends a"])


def test_unclosed_subcircuit_fails():
    with pytest.raises(ValueError, match="no .ends"):
        join_fingers.join([".subckt a d s", "X0 d s cap_cmim l=1u w=1u"])


def test_empty_file_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing\n")
    with pytest.raises(SystemExit):
        join_fingers.main([str(source), str(tmp_path / "out.spice")])
