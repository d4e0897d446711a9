# Model bench's lock points and lock records

import json
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop  # noqa: E402

CORNER = SimpleNamespace(name="tt", vdd=1.2)


def row(a, b, c):
    """Frequencies at 0.3, 0.6 and 0.9 V of f = a + b v + c v^2."""
    return [a + b * v + c * v * v for v in (0.3, 0.6, 0.9)]


def test_band_gain_reads_the_parabola():
    frequencies = row(4.2e9, -200e6, -100e6)
    kvco, slope = loop.band_gain(CORNER, frequencies, 0.3)
    assert kvco == pytest.approx(-260e6, rel=1e-9)
    assert slope == pytest.approx(-200e6, rel=1e-9)
    assert loop.band_gain(CORNER, frequencies, 0.9)[0] == pytest.approx(-380e6, rel=1e-9)


def test_band_gain_fails_on_a_rising_band():
    with pytest.raises(SystemExit):
        loop.band_gain(CORNER, row(3.8e9, 200e6, 0.0), 0.6)


def test_lock_points_cover_each_chosen_band_and_its_ends():
    rows = {6: row(4.0e9, -250e6, 0.0), 2: row(4.24e9, -250e6, 0.0)}
    runs = SimpleNamespace(rows=rows)
    records = {121.875e6: {"band": 6}, 128.125e6: {"band": 2}}
    points = loop.lock_points(CORNER, runs, records)
    assert [(reference, code) for _, reference, code, _ in points] == [
        (121.875e6, 6), (128.125e6, 2), (121.875e6, 6), (121.875e6, 6), (128.125e6, 2), (128.125e6, 2)]

    # 3.9 GHz on band 6 at 0.4 V, 4.1 GHz on band 2 at 0.56 V
    assert points[0][3] == pytest.approx(0.4, abs=1e-9)
    assert points[1][3] == pytest.approx(0.56, abs=1e-9)
    assert [vctrl for _, _, _, vctrl in points[2:]] == pytest.approx([0.3, 0.9, 0.3, 0.9])


def test_lock_points_fail_on_a_chosen_band_without_a_row():
    runs = SimpleNamespace(rows={6: row(4.0e9, -250e6, 0.0)})
    with pytest.raises(SystemExit):
        loop.lock_points(CORNER, runs, {121.875e6: {"band": 6}, 128.125e6: {"band": 2}})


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
