# Model bench's lock points and lock records

import json
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop  # noqa: E402

CORNER = SimpleNamespace(name="tt", vdd=1.2)


CONTROLS = (0.3, 0.6, 0.9)
FIVE = (0.3, 0.45, 0.6, 0.75, 0.9)


def row(a, b, c, controls=CONTROLS):
    """Frequencies at the controls of f = a + b v + c v^2."""
    return [a + b * v + c * v * v for v in controls]


def test_band_gain_reads_the_parabola():
    frequencies = row(4.2e9, -200e6, -100e6)
    kvco, slope = loop.band_gain(CONTROLS, frequencies, 0.3)
    assert kvco == pytest.approx(-260e6, rel=1e-9)
    assert slope == pytest.approx(-200e6, rel=1e-9)
    assert loop.band_gain(CONTROLS, frequencies, 0.9)[0] == pytest.approx(-380e6, rel=1e-9)


def test_band_gain_takes_the_nearest_three_controls():
    # flat below 0.6 V, falling at 400 MHz/V above: each end reads its own side
    frequencies = [4.0e9, 4.0e9, 4.0e9, 3.94e9, 3.88e9]
    assert loop.band_gain(FIVE, [f - 1e6 * v for f, v in zip(frequencies, FIVE)], 0.3)[0] == pytest.approx(-1e6)
    assert loop.band_gain(FIVE, frequencies, 0.9)[0] == pytest.approx(-400e6, rel=1e-9)
    assert loop.band_gain(FIVE, frequencies, 0.8)[0] == pytest.approx(-400e6, rel=1e-9)


def test_band_gain_fails_on_a_rising_band_or_a_short_curve():
    with pytest.raises(SystemExit):
        loop.band_gain(CONTROLS, row(3.8e9, 200e6, 0.0), 0.6)
    with pytest.raises(ValueError):
        loop.band_gain((0.3, 0.6), (4.0e9, 3.9e9), 0.5)
    with pytest.raises(ValueError):
        loop.band_gain((0.3, 0.9, 0.6), row(4.0e9, -250e6, 0.0), 0.5)


def test_lock_point_crosses_on_the_nearest_three_controls():
    frequencies = row(4.0e9, -250e6, 0.0, FIVE)
    vctrl, kvco, _ = loop.lock_point(6, FIVE, frequencies, 3.9e9 / 32)
    assert vctrl == pytest.approx(0.4, abs=1e-9)
    assert kvco == pytest.approx(-250e6, rel=1e-9)
    with pytest.raises(SystemExit):
        loop.lock_point(6, FIVE, frequencies, 4.1e9 / 32)


class Runs:
    def __init__(self, curves):
        self.rows = {code: [curve[0], curve[2], curve[4]] for code, curve in curves.items()}
        self.curves = curves

    def curve(self, code):
        return FIVE, self.curves[code]


def test_lock_points_cover_each_chosen_band_and_its_window():
    runs = Runs({6: row(4.0e9, -250e6, 0.0, FIVE), 2: row(4.24e9, -250e6, 0.0, FIVE)})
    records = {121.875e6: {"band": 6}, 128.125e6: {"band": 2}}
    points = loop.lock_points(runs, records)
    assert [(reference, code) for _, reference, code, _ in points] == (
        [(121.875e6, 6), (128.125e6, 2)] + [(121.875e6, 6)] * 5 + [(128.125e6, 2)] * 5)

    # 3.9 GHz on band 6 at 0.4 V, 4.1 GHz on band 2 at 0.56 V
    assert points[0][3] == pytest.approx(0.4, abs=1e-9)
    assert points[1][3] == pytest.approx(0.56, abs=1e-9)
    assert [vctrl for _, _, _, vctrl in points[2:]] == pytest.approx(list(FIVE) * 2)


def test_lock_points_fail_on_a_chosen_band_without_a_row():
    runs = Runs({6: row(4.0e9, -250e6, 0.0, FIVE)})
    with pytest.raises(SystemExit):
        loop.lock_points(runs, {121.875e6: {"band": 6}, 128.125e6: {"band": 2}})


def write_record(tmp_path, **changes):
    record = {"lock": True, "cal_fail": False, "lock_time_s": 13.99e-6, "band": 6, "vctrl": 0.54,
              "spans": {"8": [0.6, 0.6], "6": [0.3, 0.7]}}
    record.update(changes)
    path = tmp_path / "lock_from_reset.json"
    path.write_text(json.dumps(record))
    return path


def test_read_lock_record_takes_spans_and_lock_time(tmp_path):
    record = loop.read_lock_record(write_record(tmp_path), "running\nlock_time_us = 13.99\n")
    assert record["lock_time_us"] == 13.99
    assert record["spans"] == {8: (0.6, 0.6), 6: (0.3, 0.7)}
    assert record["band"] == 6


@pytest.mark.parametrize("changes, printed", [
    ({}, "running\n"),
    ({}, "lock_time_us = 13.99\nlock_time_us = 13.31\n"),
    ({"lock": False}, "lock_time_us = 13.99\n"),
    ({"spans": [0.6, 0.6]}, "lock_time_us = 13.99\n"),
    ({"band": "six"}, "lock_time_us = 13.99\n"),
])
def test_read_lock_record_fails_on_garbled_records(tmp_path, changes, printed):
    with pytest.raises(SystemExit):
        loop.read_lock_record(write_record(tmp_path, **changes), printed)


def test_read_lock_record_fails_on_a_missing_record(tmp_path):
    with pytest.raises(SystemExit):
        loop.read_lock_record(tmp_path / "absent.json", "lock_time_us = 13.99\n")
