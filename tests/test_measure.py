# Measurement tests

import functools
import itertools
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from tline.measure import (  # noqa: E402
    average,
    band_overlap,
    crossings,
    cycle_mean,
    drift_ppm,
    duty_cycle,
    edge_errors,
    edges_per_period,
    frequency,
    full_swings,
    half_swing,
    half_window_frequencies,
    least_overlap,
    lock_error,
    read_wrdata,
    skew,
    slipped_cycles,
    toggling,
    tuning_gain,
    worst,
)

PERIOD = 250e-12
PS = 1e-12

# Tighten the absolute tolerance, because the default of 1e-12 would pass a 1 ps error
approx = functools.partial(pytest.approx, rel=1e-6, abs=1e-18)


def square(duty, cycles=20, edge=30e-12, step=0.7e-12, swing=1.2):
    """Trapezoid clock at 4 GHz whose mid-swing crossings fall at k*PERIOD and k*PERIOD + duty*PERIOD."""
    corners_time = []
    corners_value = []
    for cycle in range(cycles):
        rise = cycle * PERIOD
        fall = rise + duty * PERIOD
        corners_time += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        corners_value += [0.0, swing, swing, 0.0]
    time = np.arange(0.0, cycles * PERIOD, step)
    return time, np.interp(time, corners_time, corners_value)


def train(offset=0.0, cycles=10):
    return np.arange(cycles) * PERIOD + offset


# Crossings

def test_crossings_interpolate_each_edge():
    time = [0.0, 1.0, 2.0, 3.0]
    value = [0.0, 1.0, 0.0, 1.0]
    assert crossings(time, value, 0.25, "rise") == approx([0.25, 2.25])
    assert crossings(time, value, 0.25, "fall") == approx([1.75])


def test_crossings_reject_bad_input():
    with pytest.raises(ValueError):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, "both")
    with pytest.raises(ValueError):
        crossings([0.0], [0.0], 0.5, "rise")
    with pytest.raises(ValueError):
        crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, "rise")
    with pytest.raises(ValueError):
        crossings([0.0, 1.0], [0.0, np.nan], 0.5, "rise")
    with pytest.raises(ValueError):
        crossings([1.0, 0.0], [0.0, 1.0], 0.5, "rise")


# Frequency

def test_frequency_of_sine():
    time = np.arange(0.0, 5e-9, 1e-12)
    value = 0.6 + 0.5 * np.sin(2 * np.pi * 4.0e9 * time + 0.3)
    assert frequency(time, value, 0.6) == approx(4.0e9, rel=1e-3)
    assert frequency(time, value, 0.6, skip=5) == approx(4.0e9, rel=1e-3)


def test_frequency_of_square():
    time, value = square(0.3)
    assert frequency(time, value, 0.6) == approx(4.0e9, rel=1e-3)


def test_frequency_needs_two_edges():
    time, value = square(0.3, cycles=2)
    with pytest.raises(ValueError):
        frequency(time, value, 0.6, skip=1)
    with pytest.raises(ValueError):
        frequency(time, value, 0.6, skip=-1)
    with pytest.raises(ValueError):
        frequency([0.0], [0.0], 0.6)


# Duty cycle

def test_duty_cycle_of_square():
    time, value = square(0.3)
    assert duty_cycle(time, value, 0.6) == approx(30.0, abs=0.5)
    assert duty_cycle(time, value, 0.6, skip=3) == approx(30.0, abs=0.5)
    time, value = square(0.7)
    assert duty_cycle(time, value, 0.6) == approx(70.0, abs=0.5)


def test_duty_cycle_needs_a_whole_cycle():
    time, value = square(0.3, cycles=1)
    with pytest.raises(ValueError):
        duty_cycle(time, value, 0.6)
    with pytest.raises(ValueError):
        duty_cycle([0.0], [0.0], 0.6)


# Skew

def test_skew_of_three_trains_in_every_order():
    trains = [train(0.0), train(3 * PS), train(-2 * PS)]
    for order in itertools.permutations(trains):
        for reference_index in range(3):
            assert skew(list(order), reference_index) == approx(5 * PS)


def test_skew_picks_worst_cycle_first_or_last():
    for worst in (0, -1):
        late = np.full(10, 3 * PS)
        late[worst] = 8 * PS
        early = np.full(10, -2 * PS)
        early[-1 - worst] = -6 * PS
        trains = [train(0.0), train(0.0) + late, train(0.0) + early]
        assert skew(trains) == approx(10 * PS)
        assert skew(trains[::-1], reference_index=2) == approx(10 * PS)


def test_skew_rejects_missing_or_unpaired_edges():
    with pytest.raises(ValueError):
        skew([train(0.0), []])
    with pytest.raises(ValueError):
        skew([train(0.0)])
    with pytest.raises(ValueError):
        skew([train(0.0, cycles=1), train(0.0, cycles=1)])
    with pytest.raises(ValueError):
        skew([train(0.0), np.delete(train(3 * PS), 4)])
    with pytest.raises(ValueError):
        skew([train(0.0), train(3 * PS)], reference_index=2)


# Edge errors and lock error

def test_edge_errors_sign():
    assert edge_errors(train(0.0), train(10 * PS)) == approx(np.full(10, 10 * PS))
    assert edge_errors(train(0.0), train(-10 * PS)) == approx(np.full(10, -10 * PS))


def test_edge_errors_need_edges():
    with pytest.raises(ValueError):
        edge_errors([], train(0.0))
    with pytest.raises(ValueError):
        edge_errors(train(0.0), [])


@pytest.mark.parametrize("offsets", [
    [12, 3, 2, 1, 4],
    [-12, 3, 2, 1, 4],
    [1, 2, 3, 4, 12],
    [1, 2, 3, 4, -12],
])
def test_lock_error_picks_largest_magnitude(offsets):
    reference = train(0.0, cycles=5)
    feedback = reference + np.array(offsets) * PS
    assert lock_error(reference, feedback, 5) == approx(12 * PS)


def test_lock_error_uses_last_edges_only():
    reference = train(0.0, cycles=4)
    feedback = reference + np.array([50, 1, 2, -3]) * PS
    assert lock_error(reference, feedback, 3) == approx(3 * PS)


def test_lock_error_needs_enough_pairs():
    with pytest.raises(ValueError):
        lock_error(train(0.0, cycles=3), train(0.0, cycles=3), 4)
    with pytest.raises(ValueError):
        lock_error(train(0.0), train(0.0), 0)


# Slipped cycles

def test_slipped_cycles_counts_extra_or_missing_edges():
    reference = train(0.0)
    stop = 10 * PERIOD
    assert slipped_cycles(reference, reference + 10 * PS, 0.0, stop) == 0
    extra = np.sort(np.append(reference, 4.5 * PERIOD))
    assert slipped_cycles(reference, extra, 0.0, stop) == 1
    assert slipped_cycles(reference, np.delete(reference, 4), 0.0, stop) == 1


def test_slipped_cycles_window_is_half_open():
    reference = train(0.0)
    assert slipped_cycles(reference, reference[:5], 0.0, 5 * PERIOD) == 0
    assert slipped_cycles(reference, reference[:4], 0.0, 5 * PERIOD) == 1


def test_slipped_cycles_rejects_bad_input():
    with pytest.raises(ValueError):
        slipped_cycles([], train(0.0), 0.0, PERIOD)
    with pytest.raises(ValueError):
        slipped_cycles(train(0.0), train(0.0), PERIOD, PERIOD)
    with pytest.raises(ValueError):
        slipped_cycles(train(0.0), train(0.0), 20 * PERIOD, 30 * PERIOD)


# Average

def test_average_of_pulsed_current():
    time, value = square(0.3, swing=10e-3)
    assert average(time, value, 0.0, 19 * PERIOD) == approx(3e-3, rel=1e-3)


def test_average_of_parabola():
    time = np.linspace(0.0, 2.0, 2001)
    assert average(time, time**2, 0.0, 1.0) == approx(1 / 3, rel=1e-5)
    assert average(time, time**2, 1.0, 2.0) == approx(7 / 3, rel=1e-5)


def test_average_rejects_bad_window():
    time = np.linspace(0.0, 1.0, 11)
    with pytest.raises(ValueError):
        average(time, time, 0.5, 1.5)
    with pytest.raises(ValueError):
        average(time, time, 0.5, 0.5)
    with pytest.raises(ValueError):
        average([0.0], [1.0], 0.0, 1.0)


# ngspice wrdata files

PLAIN = """\
 0.00000000e+00  0.00000000e+00  0.00000000e+00  5.00000000e-01 
 2.00000000e-13  1.25663673e-03  2.00000000e-13  2.51277091e-07 
 4.00000000e-13  2.51327148e-03  4.00000000e-13  7.53780630e-07 
"""

NAMED = """\
 time            v(a)            time            v(b)           
""" + PLAIN


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


def test_read_wrdata_plain(tmp_path):
    pairs = read_wrdata(write(tmp_path, PLAIN))
    assert len(pairs) == 2
    time, value = pairs[1]
    assert time == approx([0.0, 2e-13, 4e-13])
    assert value == approx([0.5, 2.51277091e-07, 7.53780630e-07])


def test_read_wrdata_named(tmp_path):
    columns = read_wrdata(write(tmp_path, NAMED))
    assert sorted(columns) == ["time", "v(a)", "v(b)"]
    assert columns["time"] == approx([0.0, 2e-13, 4e-13])
    assert columns["v(a)"][1] == approx(1.25663673e-03)
    assert columns["v(b)"][0] == approx(0.5)


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    " time v(a) time v(b)\n",
    " 0.0 1.0 0.0 2.0\n",
    " 0.0 1.0 0.0 2.0\n 1.0 oops 1.0 2.0\n",
    " 0.0 1.0 0.0 2.0\n 1.0 1.0 1.0\n",
    " 0.0 1.0 0.0\n 1.0 1.0 1.0\n",
    " 0.0 1.0\n 1.0 nan\n",
    " time v(a) time\n 0.0 1.0 0.0 2.0\n 1.0 1.0 1.0 2.0\n",
    " time v(a) time v(a)\n 0.0 1.0 0.0 2.0\n 1.0 1.0 1.0 2.0\n",
    " time v(a) time v(b)\n 0.0 1.0 0.0 2.0\n 1.0 1.0 2.0 2.0\n",
])
def test_read_wrdata_rejects_garbled_files(tmp_path, text):
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path, text))


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt")



# Tuning curves

FASTER = (4.10e9, 4.05e9, 3.98e9)
OVERLAPPING = (4.02e9, 3.95e9, 3.88e9)
NARROW = (3.99e9, 3.95e9, 3.88e9)


def test_band_overlap_known_answer():
    # step 100 MHz at mid control, 40 MHz shared
    assert band_overlap(FASTER, OVERLAPPING) == approx(40.0)
    assert band_overlap(FASTER, NARROW) == approx(10.0)


def test_band_overlap_is_negative_for_a_gap():
    assert band_overlap(FASTER, (3.97e9, 3.95e9, 3.88e9)) == approx(-10.0)


NARROW_THEN_WIDE = [(4.10e9, 4.05e9, 3.98e9), (3.99e9, 3.95e9, 3.88e9), (3.92e9, 3.85e9, 3.78e9)]
WIDE_THEN_NARROW = [(4.10e9, 4.05e9, 3.98e9), (4.02e9, 3.95e9, 3.88e9), (3.89e9, 3.85e9, 3.78e9)]


@pytest.mark.parametrize("bands", [NARROW_THEN_WIDE, WIDE_THEN_NARROW])
def test_least_overlap_picks_the_narrow_pair_in_either_order(bands):
    # 100 MHz steps; one pair shares 10 MHz, the other 40 MHz
    overlaps = sorted(band_overlap(faster, slower) for faster, slower in zip(bands[:-1], bands[1:]))
    assert overlaps == [approx(10.0), approx(40.0)]
    assert least_overlap(bands) == approx(10.0)


@pytest.mark.parametrize("band", [(4.0e9, 4.1e9, 4.2e9), (4.0e9, 4.0e9), (4.1e9, float("nan"), 4.0e9), (4.1e9, 4.0e9, -1.0)])
def test_band_overlap_rejects_garbled_bands(band):
    with pytest.raises(ValueError):
        band_overlap(band, (3.9e9, 3.85e9, 3.8e9))


def test_band_overlap_rejects_swapped_bands():
    with pytest.raises(ValueError):
        band_overlap(OVERLAPPING, FASTER)


def test_least_overlap_needs_two_bands():
    with pytest.raises(ValueError):
        least_overlap([FASTER])


# Dividers

def test_edges_per_period_counts_a_divide_by_32():
    clock = np.arange(200) * PERIOD
    divided = clock[5::32][:5] + 30 * PS
    assert edges_per_period(clock, divided) == [32, 32, 32, 32]


@pytest.mark.parametrize("latency", [0.0, 0.2 * PS, -0.2 * PS, 4 * PERIOD])
def test_edges_per_period_with_divided_edges_on_clock_edges(latency):
    clock = np.arange(300) * PERIOD
    divided = clock[8::32][:6] + latency
    assert edges_per_period(clock, divided) == [32, 32, 32, 32, 32]


def test_edges_per_period_catches_a_divide_by_16():
    clock = np.arange(200) * PERIOD
    divided = clock[5::16][:5] + 30 * PS
    assert edges_per_period(clock, divided) == [16, 16, 16, 16]


def test_edges_per_period_rejects_short_or_uncovered_input():
    clock = np.arange(100) * PERIOD
    with pytest.raises(ValueError):
        edges_per_period(clock, [1e-9])
    with pytest.raises(ValueError):
        edges_per_period(clock, [1e-9, 40e-9])
    with pytest.raises(ValueError):
        edges_per_period([], [1e-9, 2e-9])


# Amplitude

def test_half_swing_of_sine():
    time = np.linspace(0, 1e-9, 4001)
    assert half_swing(0.6 + 0.35 * np.sin(2 * np.pi * 4e9 * time)) == pytest.approx(0.35, rel=1e-4)


def test_half_swing_rejects_short_or_garbled_input():
    for value in ([], [0.5], [0.1, float("nan")]):
        with pytest.raises(ValueError):
            half_swing(value)


# Rail-to-rail toggling

def test_full_swings_count_one_per_cycle():
    time, value = square(0.5, cycles=20)
    assert full_swings(time, value, 0.12, 1.08) == 19


def test_full_swings_need_both_bounds():
    time, value = square(0.5, cycles=20)
    assert full_swings(time, 0.46 + 0.5 * value, 0.12, 1.08) == 0
    assert full_swings(time, 0.8 * value, 0.12, 1.08) == 0
    assert full_swings(time, 0.15 + 0.85 * value, 0.12, 1.08) == 0


def test_toggling_spine_against_a_dead_one():
    time, value = square(0.5, cycles=20)
    assert toggling(time, value, 1.2, 18)
    assert not toggling(time, 0.46 + 0.5 * value, 1.2, 18)

    # one swing, then stuck high
    stuck = np.where(time < 1.5 * PERIOD, value, 1.2)
    assert full_swings(time, stuck, 0.12, 1.08) == 1
    assert not toggling(time, stuck, 1.2, 18)


def test_toggling_scales_its_bounds_with_vdd():
    time, value = square(0.5, cycles=20, swing=1.14)
    assert toggling(time, value, 1.14, 18)
    assert not toggling(time, value, 1.30, 18)


@pytest.mark.parametrize("bounds", [(0.6, 0.6), (1.08, 0.12), (np.nan, 1.08)])
def test_full_swings_reject_garbled_bounds(bounds):
    time, value = square(0.5, cycles=4)
    with pytest.raises(ValueError):
        full_swings(time, value, *bounds)


def test_toggling_rejects_missing_or_garbled_input():
    time, value = square(0.5, cycles=4)
    with pytest.raises(ValueError):
        toggling(time[:-1], value, 1.2, 2)
    with pytest.raises(ValueError):
        toggling(time, np.where(time < PERIOD, value, np.nan), 1.2, 2)
    with pytest.raises(ValueError):
        toggling([], [], 1.2, 2)
    for vdd, cycles in ((0.0, 2), (1.2, 0), (1.2, 2.5)):
        with pytest.raises(ValueError):
            toggling(time, value, vdd, cycles)


# Settling

def chirp(start_hz, stop_hz, duration=8e-9, step=1e-12):
    """Sine whose frequency moves linearly from start_hz to stop_hz."""
    time = np.arange(0.0, duration, step)
    rate = (stop_hz - start_hz) / duration
    return time, np.sin(2 * np.pi * (start_hz * time + rate * time ** 2 / 2))


def test_half_window_frequencies_of_a_chirp():
    time, value = chirp(4.0e9, 4.4e9)
    first, second = half_window_frequencies(time, value, 0.0, 0.0, 8e-9)
    assert first == approx(4.1e9, rel=2e-3)
    assert second == approx(4.3e9, rel=2e-3)


def test_half_window_frequencies_keep_their_order():
    time, value = chirp(4.4e9, 4.0e9)
    first, second = half_window_frequencies(time, value, 0.0, 0.0, 8e-9)
    assert first > second
    assert drift_ppm(first, second) == approx(-1e6 * 0.2 / 4.3, rel=2e-2)


def test_half_window_frequencies_reject_short_or_outside_windows():
    time, value = chirp(4.0e9, 4.0e9)
    with pytest.raises(ValueError):
        half_window_frequencies(time, value, 0.0, 0.0, 0.5e-9)
    with pytest.raises(ValueError):
        half_window_frequencies(time, value, 0.0, 2e-9, 9e-9)
    with pytest.raises(ValueError):
        half_window_frequencies(time, value, 0.0, 4e-9, 2e-9)


def test_drift_ppm_known_answer_and_sign():
    assert drift_ppm(4.0e9, 4.0004e9) == approx(100.0)
    assert drift_ppm(4.0004e9, 4.0e9) == approx(-1e6 * 0.0004 / 4.0004)


@pytest.mark.parametrize("first, second", [(0.0, 4e9), (4e9, -1.0), (np.nan, 4e9), (4e9, np.inf)])
def test_drift_ppm_rejects_garbled_frequencies(first, second):
    with pytest.raises(ValueError):
        drift_ppm(first, second)


def test_cycle_mean_ignores_a_partial_cycle():
    time = np.arange(0.0, 10.25e-9, 1e-12)
    value = 0.12 + 0.5 * np.sin(2 * np.pi * 4e9 * time)
    rises = crossings(time, value, 0.12, "rise")
    assert cycle_mean(time, value, rises) == approx(0.12, abs=1e-5)
    assert average(time, value, 0.0, 10.1e-9) != approx(0.12, abs=1e-3)


def test_cycle_mean_needs_a_whole_cycle():
    time = np.arange(0.0, 1e-9, 1e-12)
    with pytest.raises(ValueError):
        cycle_mean(time, time, [0.5e-9])
    with pytest.raises(ValueError):
        cycle_mean(time, time, [])


@pytest.mark.parametrize("figures", [{"a": 0.3, "b": -0.7, "c": 0.5}, {"c": 0.5, "b": -0.7, "a": 0.3}])
def test_worst_picks_largest_magnitude_in_either_order(figures):
    assert worst(figures) == ("b", -0.7)


@pytest.mark.parametrize("figures", [{}, {"a": 0.3, "b": np.nan}, {"a": "x"}])
def test_worst_rejects_missing_or_garbled_figures(figures):
    with pytest.raises(ValueError):
        worst(figures)


# Tuning gain

def curve(vctrl):
    return 4.0e9 - 500e6 * (vctrl - 0.6) + 300e6 * (vctrl - 0.6) ** 2


@pytest.mark.parametrize("controls", [[0.3, 0.6, 0.9], [0.3, 0.5, 0.9]])
def test_tuning_gain_of_a_parabola(controls):
    slope, curvature = tuning_gain(controls, [curve(vctrl) for vctrl in controls])
    assert slope == approx(-500e6 + 600e6 * (controls[1] - 0.6))
    assert curvature == approx(600e6)


def test_tuning_gain_sign_follows_the_curve():
    controls = [0.3, 0.6, 0.9]
    slope, curvature = tuning_gain(controls, [curve(0.9), curve(0.6), curve(0.3)])
    assert slope == approx(500e6)
    assert curvature == approx(600e6)


@pytest.mark.parametrize("controls, frequencies", [
    ([0.3, 0.6], [4e9, 3.9e9]),
    ([0.6, 0.3, 0.9], [4e9, 4.1e9, 3.9e9]),
    ([0.3, 0.6, 0.9], [4e9, np.nan, 3.9e9]),
])
def test_tuning_gain_rejects_garbled_points(controls, frequencies):
    with pytest.raises(ValueError):
        tuning_gain(controls, frequencies)


def test_parabola_crossing_known_answer():
    from tline.measure import parabola_crossing
    controls = [0.3, 0.6, 0.9]
    # a straight line of -400 MHz/V through 4.0 GHz at 0.5 V
    line = [4.0e9 - 400e6 * (control - 0.5) for control in controls]
    assert parabola_crossing(controls, line, 4.0e9) == pytest.approx(0.5, abs=1e-9)
    assert parabola_crossing(controls, line, 4.04e9) == pytest.approx(0.4, abs=1e-9)
    # a bent curve, reached once within the span
    bent = [4.0e9 - 400e6 * (control - 0.5) + 300e6 * (control - 0.5) ** 2 for control in controls]
    assert parabola_crossing(controls, bent, 4.0e9) == pytest.approx(0.5, abs=1e-9)


def test_parabola_crossing_refuses():
    from tline.measure import parabola_crossing
    controls = [0.3, 0.6, 0.9]
    line = [4.12e9, 4.0e9, 3.88e9]
    with pytest.raises(ValueError):
        parabola_crossing(controls, line, 4.2e9)
    with pytest.raises(ValueError):
        parabola_crossing([0.6, 0.3, 0.9], line, 4.0e9)
    with pytest.raises(ValueError):
        parabola_crossing(controls, [4.12e9, float("nan"), 3.88e9], 4.0e9)


def ring_like(frequency_hz, stop=6e-9, step=2.5e-12):
    """A fundamental with a third harmonic on a fixed step that does not divide the period."""
    omega = 2 * np.pi * frequency_hz
    time = np.arange(0.0, stop, step)
    return time, np.sin(omega * time) + 0.3 * np.sin(3 * omega * time + 0.7), omega


def exact_crossings(omega, edges):
    """Roots of the ring-like tone near each edge, by bisection to below an attosecond."""
    def function(t):
        return np.sin(omega * t) + 0.3 * np.sin(3 * omega * t + 0.7)

    low, high = edges - 5e-12, edges + 5e-12
    rising = function(high) > function(low)
    for _ in range(60):
        middle = (low + high) / 2
        above = function(middle) > 0
        move_high = above == rising
        high = np.where(move_high, middle, high)
        low = np.where(move_high, low, middle)
    return (low + high) / 2


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_cubic_crossings_beat_linear_on_a_fixed_step(edge):
    time, value, omega = ring_like(4.127e9)
    linear = crossings(time, value, 0.0, edge)
    cubic = crossings(time, value, 0.0, edge, cubic=True)
    exact = exact_crossings(omega, linear)
    assert cubic.size == linear.size == exact.size > 20
    linear_error = np.abs(linear - exact)[1:-1].max()
    cubic_error = np.abs(cubic - exact)[1:-1].max()
    print(f"{edge}: linear {linear_error * 1e15:.3f} fs, cubic {cubic_error * 1e15:.4f} fs")
    assert linear_error > 10 * cubic_error
    assert cubic_error < 0.2e-15


def test_cubic_half_windows_read_no_drift_on_a_fixed_step():
    time, value, _ = ring_like(4.127e9)
    linear = drift_ppm(*half_window_frequencies(time, value, 0.0, 2.5e-9, 5.5e-9))
    cubic = drift_ppm(*half_window_frequencies(time, value, 0.0, 2.5e-9, 5.5e-9, cubic=True))
    print(f"drift of a steady tone: linear {linear:.2f} ppm, cubic {cubic:.4f} ppm")
    assert abs(cubic) < 0.5
    assert abs(cubic) < abs(linear)
    assert frequency(time, value, 0.0, cubic=True) == approx(4.127e9, rel=1e-7)


def test_cubic_chirp_keeps_its_order():
    for start, stop in ((4.0e9, 4.4e9), (4.4e9, 4.0e9)):
        time, value = chirp(start, stop)
        first, second = half_window_frequencies(time, value, 0.0, 0.0, 8e-9, cubic=True)
        assert first == approx((3 * start + stop) / 4, rel=2e-3)
        assert second == approx((start + 3 * stop) / 4, rel=2e-3)


def test_cubic_crossings_reject_garbled_input():
    time, value, _ = ring_like(4.0e9)
    value[40] = np.nan
    with pytest.raises(ValueError):
        crossings(time, value, 0.0, "rise", cubic=True)
