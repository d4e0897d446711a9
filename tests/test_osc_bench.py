# Osc bench divider count tests

import importlib.util
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches/osc.py"
SPEC = importlib.util.spec_from_file_location("osc_bench", BENCH)
osc = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(osc)

VDD = 1.2
PERIOD = 250e-12
STEP = 5e-12


def square(time, edges, high):
    """A rail-to-rail wave that rises at each edge and stays high for high seconds."""
    since = time[:, None] - np.asarray(edges)[None, :]
    return VDD * np.any((since >= 0) & (since < high), axis=1)


def divider_run(folder, ratio, divided_edges, first=4e-9, stop=16e-9):
    """clk0 and fb of a divider run whose fb rises every ratio tap periods."""
    time = np.arange(osc.SETTLE, stop, STEP)
    clock_edges = np.arange(0.3e-9 + PERIOD / 3, stop, PERIOD)
    start = np.searchsorted(clock_edges, first)
    feedback_edges = clock_edges[start::ratio][:divided_edges] + 40e-12
    clock, feedback = square(time, clock_edges, PERIOD / 2), square(time, feedback_edges, ratio * PERIOD / 2)
    rows = [f" {stamp:.12e} {clock[index]:.6e} {stamp:.12e} {feedback[index]:.6e}" for index, stamp in enumerate(time)]
    (folder / "divider.txt").write_text("\n".join(rows) + "\n")
    return folder


def test_divide_ok_passes_a_divide_by_32(tmp_path):
    assert osc.divide_ok(divider_run(tmp_path, 32, 2), VDD)


@pytest.mark.parametrize("ratio", [16, 31, 33, 64])
def test_divide_ok_catches_another_ratio(tmp_path, ratio):
    assert not osc.divide_ok(divider_run(tmp_path, ratio, 2, stop=30e-9), VDD)


def test_divide_ok_needs_a_whole_divided_period(tmp_path):
    assert not osc.divide_ok(divider_run(tmp_path, 32, 1), VDD)


def test_divide_ok_fails_on_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        osc.divide_ok(tmp_path, VDD)
    (tmp_path / "divider.txt").write_text(" 0.0 0.0 0.0\n 1e-9 1.2 1e-9\n")
    with pytest.raises(ValueError):
        osc.divide_ok(tmp_path, VDD)


@pytest.mark.parametrize("corner, code", [(corner, code) for corner in ("tt", "ss_hot", "ff_cold") for code in (0, 15)])
def test_divider_runs_last_past_the_window_and_the_count(corner, code):
    chain_start = osc.CHAIN_START[corner][code]
    assert 0 < chain_start < osc.LATE_CHAIN_START
    for frequency in (3.4e9, 4.4e9):
        stop = osc.divider_stop(frequency, chain_start)
        assert stop >= osc.SETTLE + osc.TUNING_WINDOW
        assert stop == pytest.approx(chain_start + (osc.FIRST_EDGE_CYCLES + 32) / frequency)
        assert osc.divider_stop(frequency) == pytest.approx(stop + osc.LATE_CHAIN_START - chain_start)
    assert osc.divider_stop(3.4e9, chain_start) > osc.divider_stop(4.4e9, chain_start)


class Corner:
    name = "tt"
    vdd = VDD

    def includes(self):
        return "* includes"


@pytest.mark.parametrize("code, frequency", [(0, 4.397e9), (15, 3.454e9)])
def test_divider_deck_reads_the_tuning_window_at_its_step(code, frequency):
    step = osc.TUNING_STEP
    deck = osc.divider_deck(Corner(), code, 0.3, frequency, step, osc.CHAIN_START["tt"][code])
    tran = [line.split() for line in deck.splitlines() if line.startswith("tran ")]
    assert len(tran) == 1
    assert [float(word) for word in tran[0][1:]] == pytest.approx(
        [step, osc.divider_stop(frequency, osc.CHAIN_START["tt"][code]), osc.SETTLE, step], rel=1e-3)
    assert "divider.txt v(clk0) v(fb)" in deck


def test_tuning_step_gives_50_a_cycle_up_to_the_top_band():
    assert 1 / (4.44e9 * osc.TUNING_STEP) >= osc.LEAST_STEPS


@pytest.mark.parametrize("frequencies", [
    {(0, "low"): 4.40e9, (8, "low"): 3.86e9, (15, "high"): 3.41e9},
    {(15, "high"): 3.41e9, (8, "low"): 3.86e9, (0, "low"): 4.40e9},
])
def test_fewest_steps_picks_the_fastest_run_in_either_order(frequencies):
    name, steps = osc.fewest_steps(frequencies)
    assert name == "c00_low"
    assert steps == pytest.approx(1 / (4.40e9 * 4.5e-12))


def test_fewest_steps_catches_a_band_too_fast_for_the_step():
    name, steps = osc.fewest_steps({(0, "low"): 4.5e9, (9, "low"): 3.7e9})
    assert name == "c00_low"
    assert steps < osc.LEAST_STEPS


@pytest.mark.parametrize("frequencies", [{}, {(0, "low"): float("nan")}, {(0, "low"): 0.0}])
def test_fewest_steps_rejects_missing_or_garbled_frequencies(frequencies):
    with pytest.raises(ValueError):
        osc.fewest_steps(frequencies)
