# Tests of the logic bench's edge measurements

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from tline.edges import PhaseDetector, continued_phase, divider_edges, lock_time  # noqa: E402


# divider edges

def test_divider_edges_known_answer():
    # 4 GHz over 32 is 125 MHz: rises every 8 ns, falls half way between
    rises, falls, phase = divider_edges(0.5, 4e9, 32, 0.0, 18e-9)
    assert rises == pytest.approx([4e-9, 12e-9])
    assert falls == pytest.approx([8e-9, 16e-9])
    assert phase == pytest.approx(2.75)


def test_divider_edges_count_follows_frequency():
    rises, _, _ = divider_edges(0.0, 8e9, 32, 0.0, 1e-6)
    assert len(rises) == 250


def test_divider_edges_refuse_garbled_input():
    with pytest.raises(ValueError):
        divider_edges(0.0, -4e9, 32, 0.0, 1e-9)
    with pytest.raises(ValueError):
        divider_edges(math.nan, 4e9, 32, 0.0, 1e-9)
    with pytest.raises(ValueError):
        divider_edges(0.0, 4e9, 32, 0.0, 0.0)


# phase detector

def test_detector_late_feedback_pumps_up():
    detector = PhaseDetector()
    assert detector.window([0.0], [100e-12], 0.0, 8e-9) == pytest.approx(100e-12)


def test_detector_early_feedback_pumps_down():
    detector = PhaseDetector()
    assert detector.window([0.0], [], 0.0, 8e-9) == pytest.approx(8e-9)
    detector = PhaseDetector()
    assert detector.window([1e-9], [0.8e-9], 0.0, 8e-9) == pytest.approx(-0.2e-9)


def test_detector_carries_state_across_windows():
    # feedback 300 ps late across the window boundary
    detector = PhaseDetector()
    assert detector.window([7.9e-9], [], 0.0, 8e-9) == pytest.approx(0.1e-9)
    assert detector.window([8e-9], [8.2e-9], 8e-9, 16e-9) == pytest.approx(0.2e-9)


def test_detector_saturates_on_lost_edges():
    # no feedback at all: up all the time after the first reference edge, never more
    detector = PhaseDetector()
    detector.window([0.0], [], 0.0, 8e-9)
    assert detector.window([8e-9], [], 8e-9, 16e-9) == pytest.approx(8e-9)


def test_detector_refuses_edges_outside_window():
    with pytest.raises(ValueError):
        PhaseDetector().window([9e-9], [], 0.0, 8e-9)
    with pytest.raises(ValueError):
        PhaseDetector().window([0.0], [], 8e-9, 8e-9)


# lock time

def test_lock_time_known_answer():
    times = [0.0, 1e-6, 2e-6, 3e-6, 4e-6]
    assert lock_time(times, [0, 0, 0, 1, 1], 0.5e-6) == pytest.approx(2.5e-6)


def test_lock_time_ignores_lock_before_release():
    times = [0.0, 1e-6, 2e-6, 3e-6, 4e-6]
    assert lock_time(times, [1, 0, 0, 0, 1], 1e-6) == pytest.approx(3e-6)


def test_lock_time_fails_without_lock():
    with pytest.raises(ValueError):
        lock_time([0.0, 1e-6], [0, 0], 0.0)


def test_lock_time_refuses_garbled_trace():
    with pytest.raises(ValueError):
        lock_time([0.0, 1e-6], [0], 0.0)
    with pytest.raises(ValueError):
        lock_time([1e-6, 0.0], [0, 1], 0.0)
    with pytest.raises(ValueError):
        lock_time([0.0, 1e-6], [0, "x"], 0.0)


# phase hand-over between intervals

def test_continued_phase_follows_model_between_edges():
    assert continued_phase(3.2, 3.21) == pytest.approx(3.2)


def test_continued_phase_never_repeats_an_edge():
    # the model ends just short of the rise at 3.0 that was already placed
    phase = continued_phase(2.9999, 3.0001)
    assert phase == pytest.approx(3.0)
    rises, _, _ = divider_edges(phase, 4e9, 32, 0.0, 1e-9)
    assert rises == []


def test_continued_phase_never_loses_an_edge():
    # the model runs just past the rise at 3.0 that was not placed yet
    phase = continued_phase(3.0001, 2.9999)
    assert phase < 3.0
    rises, _, _ = divider_edges(phase, 4e9, 32, 0.0, 1e-9)
    assert len(rises) == 1


def test_continued_phase_refuses_garbled_input():
    with pytest.raises(ValueError):
        continued_phase(math.inf, 1.0)
