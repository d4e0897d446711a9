# Taps bench edge drift tests

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import taps  # noqa: E402

PERIOD = 250e-12
PS = 1e-12


def trains(shifts, cycles=8):
    """clk0 through the window, and taps whose delay from it steps by shift at the window's middle."""
    reference = taps.SETTLE + PERIOD / 4 + np.arange(cycles) * PERIOD
    lists = [reference]
    for delay, shift in shifts:
        lists.append(reference + delay + shift * (reference >= taps.SETTLE + taps.WINDOW / 2))
    return lists


def test_window_holds_four_cycles_a_half():
    assert np.count_nonzero(trains([])[0] < taps.SETTLE + taps.WINDOW / 2) == 4


def test_edge_drift_reads_the_change_between_halves():
    name, drift = taps.edge_drift(trains([(2 * PS, 0.0), (5 * PS, 0.2 * PS)]))
    assert name == "clk2" and drift == pytest.approx(0.2 * PS, rel=1e-6)


def test_edge_drift_keeps_the_sign():
    assert taps.edge_drift(trains([(5 * PS, -0.15 * PS)]))[1] == pytest.approx(-0.15 * PS, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_edge_drift_picks_the_worst_in_either_order(order):
    shifts = [(3 * PS, 0.1 * PS), (4 * PS, -0.3 * PS)][::order]
    name, drift = taps.edge_drift(trains(shifts))
    assert drift == pytest.approx(-0.3 * PS, rel=1e-6)
    assert name == ("clk2" if order == 1 else "clk1")


def test_edge_drift_fails_with_a_half_too_short():
    edges = [edges[:5] for edges in trains([(2 * PS, 0.0)])]
    with pytest.raises(ValueError, match="too few"):
        taps.edge_drift(edges)

