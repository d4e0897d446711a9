# Gate level generator tests

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import make_gate_levels  # noqa: E402
from make_gate_levels import COMMON_SHARE, DIFFERENCE_SHARE, corrected, read_record  # noqa: E402


def test_corrected_moves_common_and_difference_apart():
    common = 0.002 * COMMON_SHARE
    half = 0.001 * DIFFERENCE_SHARE
    gate_p, gate_n = corrected([0.17, 0.07], [common + half, common - half])
    assert gate_p == pytest.approx(0.17 - 0.002 - 0.001, abs=1e-5)
    assert gate_n == pytest.approx(0.07 - 0.002 + 0.001, abs=1e-5)


def test_corrected_leaves_settled_levels_alone():
    assert corrected([0.17, 0.07], [0.0, 0.0]) == [0.17, 0.07]


def record(levels=None):
    pairs = [[[0.17, 0.07]] * 3 for _ in range(16)]
    return {"corner": "tt", "controls": [0.3, 0.6, 0.9], "levels": levels or pairs,
            "offsets": [[[0.0, 0.0]] * 3 for _ in range(16)]}


@pytest.mark.parametrize("garble", [
    lambda value: value.pop("offsets"),
    lambda value: value.update(levels=[[[0.17, 0.07]] * 3] * 15),
    lambda value: value.update(levels=[[[0.17, 0.07]] * 2] * 16),
    lambda value: value.update(levels=[[[0.17]] * 3] * 16),
])
def test_read_record_rejects_garbled_files(tmp_path, garble):
    value = record()
    garble(value)
    path = tmp_path / "gates.json"
    path.write_text(json.dumps(value))
    with pytest.raises(ValueError):
        read_record(path)


def test_read_record_reads_a_whole_record(tmp_path):
    path = tmp_path / "gates.json"
    path.write_text(json.dumps(record()))
    assert read_record(path)["corner"] == "tt"
    assert make_gate_levels.TABLE.name == "gate_levels.json"
