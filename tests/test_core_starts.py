# Whole-core start table and start measurement tests

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop  # noqa: E402
import make_core_starts  # noqa: E402
from make_core_starts import read_record, read_start  # noqa: E402



def entry(**changes):
    value = {"code": 4, "control": 0.61, "filter_offset": 0.004, "gate_shift": [-0.001, 0.0005],
             "first_edge": 6.8e-9, "buffer_delay": 31e-12}
    value.update(changes)
    return value


def write_table(tmp_path, corners):
    path = tmp_path / "core_starts.json"
    path.write_text(json.dumps({"generated": "test", "sources": {}, "corners": corners}))
    return path


def test_read_start_reads_a_whole_entry(tmp_path):
    path = write_table(tmp_path, {"tt": entry()})
    start = read_start("tt", 4, path)
    assert start["control"] == 0.61
    assert start["gate_shift"] == [-0.001, 0.0005]
    assert make_core_starts.TABLE.name == "core_starts.json"


def test_read_start_gives_none_for_a_corner_not_yet_started(tmp_path):
    assert read_start("ss_hot", 3, write_table(tmp_path, {"tt": entry()})) is None


@pytest.mark.parametrize("garbled", [
    {key: value for key, value in entry().items() if key != "filter_offset"},
    entry(control=float("nan")),
    entry(control="0.61"),
    entry(gate_shift=[0.0]),
    entry(first_edge=-1e-9),
    entry(code=3),
    [0.61],
])
def test_read_start_rejects_garbled_entries(tmp_path, garbled):
    with pytest.raises(ValueError):
        read_start("tt", 4, write_table(tmp_path, {"tt": garbled}))


def test_read_start_fails_on_a_missing_or_broken_table(tmp_path):
    with pytest.raises(ValueError):
        read_start("tt", 4, tmp_path / "none.json")
    path = tmp_path / "broken.json"
    path.write_text("{\"corners\": ")
    with pytest.raises(ValueError):
        read_start("tt", 4, path)


def test_read_record_needs_a_corner_and_a_whole_next_start(tmp_path):
    path = tmp_path / "core_start.json"
    path.write_text(json.dumps({"corner": "tt", "next": entry()}))
    assert read_record(path)["next"]["first_edge"] == 6.8e-9
    for garbled in ({"next": entry()}, {"corner": "tt", "next": entry(buffer_delay=None)}, {"corner": "tt"}):
        path.write_text(json.dumps(garbled))
        with pytest.raises(ValueError):
            read_record(path)


def ring_of(time, first_hz, second_hz, middle):
    """A differential ring swing whose frequency steps at middle, with continuous phase."""
    phase = np.where(time < middle, first_hz * time, first_hz * middle + second_hz * (time - middle))
    return 0.8 * np.sin(2 * math.pi * phase)


def state_of(first_hz, second_hz, control=None, edges=(1.2e-9, 6.8e-9, 14.8e-9)):
    time = np.arange(0, 9.5e-9, 1e-12)
    middle = (loop.START_WINDOW[0] + loop.START_WINDOW[1]) / 2
    control = np.full_like(time, 0.6) if control is None else control(time)
    zero = np.full_like(time, 0.599)
    return loop.start_state(time, ring_of(time, first_hz, second_hz, middle), time, control, time, zero,
                            np.array(edges))


def test_start_state_reads_a_known_clock_and_the_first_edge_after_release():
    state = state_of(3.98e9, 3.98e9)
    assert state["frequency"] == pytest.approx(3.98e9, rel=2e-5)
    assert abs(state["drift_ppm"]) < 5
    assert state["control"] == pytest.approx(0.6)
    assert state["zero"] == pytest.approx(0.599)
    assert state["first_edge"] == pytest.approx(6.8e-9)


def test_start_state_drift_takes_the_sign_of_the_step():
    rising = state_of(3.98e9, 3.99e9)["drift_ppm"]
    falling = state_of(3.99e9, 3.98e9)["drift_ppm"]
    assert rising == pytest.approx(1e6 * 0.01 / 3.98, rel=0.05)
    assert falling == pytest.approx(-1e6 * 0.01 / 3.99, rel=0.05)


def test_start_state_reads_the_control_over_the_window_and_its_end():
    end = loop.START_WINDOW[1]
    state = state_of(4e9, 4e9, control=lambda time: np.where(time < end - loop.RIPPLE_WINDOW, 0.62, 0.60))
    share = loop.RIPPLE_WINDOW / (loop.START_WINDOW[1] - loop.START_WINDOW[0])
    assert state["control"] == pytest.approx(0.62 * (1 - share) + 0.60 * share, abs=1e-4)
    assert state["final_control"] == pytest.approx(0.60, abs=1e-4)


@pytest.mark.parametrize("edges", [(), (1.0e-9, 2.0e-9)])
def test_start_state_fails_without_a_divided_edge_after_release(edges):
    with pytest.raises(SystemExit):
        state_of(4e9, 4e9, edges=edges)


def test_start_state_fails_on_a_dead_ring():
    time = np.arange(0, 9.5e-9, 1e-12)
    flat = np.full_like(time, 0.6)
    with pytest.raises(ValueError):
        loop.start_state(time, flat - 0.6, time, flat, time, flat, np.array([6.8e-9]))


def following(frequency, final_control, zero):
    start = entry(control=0.6, filter_offset=0.004)
    state = {"frequency": frequency, "control": 0.6, "final_control": final_control, "zero": zero,
             "first_edge": 6.81e-9, "buffer_delay": 32e-12}
    return loop.next_start(start, state, -300e6, 40e-12, 4e-12, (0.001, -0.002))


def test_next_start_moves_the_control_toward_the_lock_frequency():
    assert following(4.001e9, 0.6, 0.6)["control"] == pytest.approx(0.6 + 1e6 / 300e6, abs=1e-5)
    assert following(3.999e9, 0.6, 0.6)["control"] == pytest.approx(0.6 - 1e6 / 300e6, abs=1e-5)


def test_next_start_adds_the_charge_still_drawn_on_both_capacitors():
    # 2 mV left on C2 and 1 mV on C1, ten times larger, ask for 12 mV more
    assert following(4e9, 0.598, 0.599)["filter_offset"] == pytest.approx(0.004 + 0.012, abs=1e-5)
    assert following(4e9, 0.599, 0.598)["filter_offset"] == pytest.approx(0.004 + 0.021, abs=1e-5)
    assert following(4e9, 0.602, 0.6)["filter_offset"] == pytest.approx(0.004 - 0.002, abs=1e-5)


def test_next_start_keeps_the_measured_edge_and_the_new_shift():
    start = following(4e9, 0.6, 0.6)
    assert start["first_edge"] == 6.81e-9 and start["buffer_delay"] == 32e-12
    assert start["gate_shift"] == [0.001, -0.002]
    assert start["code"] == 4


def settled_state(**changes):
    state = {"frequency": 4.0001e9, "final_control": 0.6, "zero": 0.5998, "drift_ppm": 5.0,
             "gate_offsets": (0.0002, -0.0003), "first_edge": 6.803e-9}
    state.update(changes)
    return state


def test_start_misses_passes_a_settled_start():
    assert loop.start_misses(entry(), settled_state()) == []


@pytest.mark.parametrize("changes, word", [
    ({"frequency": 4.0006e9}, "MHz"),
    ({"frequency": 3.9994e9}, "MHz"),
    ({"zero": 0.5985}, "resistor"),
    ({"final_control": 0.5985}, "resistor"),
    ({"drift_ppm": 25.0}, "ppm"),
    ({"drift_ppm": -25.0}, "ppm"),
    ({"gate_offsets": (0.0012, 0.0)}, "gate_p"),
    ({"gate_offsets": (0.0, -0.0012)}, "gate_n"),
    ({"first_edge": 6.812e-9}, "edge"),
    ({"first_edge": 6.788e-9}, "edge"),
])
def test_start_misses_names_each_bound_on_either_side(changes, word):
    misses = loop.start_misses(entry(), settled_state(**changes))
    assert len(misses) == 1 and word in misses[0]


def test_start_misses_needs_a_first_edge_in_the_table():
    assert loop.start_misses(entry(first_edge=None), settled_state()) == ["no first divided edge in the table"]
