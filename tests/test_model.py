# Loop model tests

import dataclasses
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from tline.model import (  # noqa: E402
    Bands,
    Loop,
    bands_to_measure,
    Parameters,
    bandwidth_hz,
    lock_error,
    open_loop,
    oscillator_near_lock,
    phase_margin_deg,
    settling_cycles,
    spur_dbc,
    step_response,
    step_run,
    two_sign_lock_errors,
    unity_gain_hz,
)

PS = 1e-12

# first transistor loop at tt, varactor at mid range
FIRST = Parameters(
    reference_hz=125e6, divide=32, vdd=1.2, vmid=0.6, kvco_hz_per_v=-425e6, kvco_slope_hz_per_v2=0.0,
    lock_vctrl=0.6, up_a=40e-6, down_a=40e-6, overlap_s=0.0, r_ohm=20e3, c1_f=41e-12, c2_f=1.79e-12,
    delay_s=0.5e-9, hold_tau_s=0.15e-6, control_low=0.3, control_high=0.9)

# a slow loop (unity gain near 0.36 MHz against 125 MHz), where sampling hardly matters
SLOW = dataclasses.replace(FIRST, kvco_hz_per_v=-400e6, up_a=10e-6, down_a=10e-6, c1_f=400e-12, c2_f=10e-12,
                           delay_s=0.0)


def replace(parameters, **changes):
    return dataclasses.replace(parameters, **changes)


# Continuous-time type-II third-order loop

def continuous(parameters):
    """Unity gain (Hz), phase margin (deg) and -3 dB bandwidth (Hz) of K(1+s/wz)/(s^2 (1+s/wp))."""
    p = parameters
    total = p.c1_f + p.c2_f
    k = p.pump_a * abs(p.kvco_hz_per_v) / (p.divide * total)
    wz = 1 / (p.r_ohm * p.c1_f)
    wp = total / (p.r_ohm * p.c1_f * p.c2_f)

    def positive_root(coefficients):
        roots = [root.real for root in np.roots(coefficients) if abs(root.imag) < 1e-9 * abs(root) and root.real > 0]
        assert len(roots) == 1
        return math.sqrt(roots[0])

    # |L|^2 = 1 and |1 + L|^2 = 2 |L|^2, each a cubic in w^2
    wc = positive_root([1 / wp ** 2, 1, -k ** 2 / wz ** 2, -k ** 2])
    wb = positive_root([1 / wp ** 2, 1 - 2 * k / (wz * wp), -2 * k - k ** 2 / wz ** 2, -k ** 2])
    margin = math.degrees(math.atan(wc / wz) - math.atan(wc / wp))
    return wc / (2 * math.pi), margin, wb / (2 * math.pi)


def impulse_gain(parameters, m):
    """Error at cycle k+m per unit error at cycle k: T|Kvco|I/N times the integrated filter response."""
    p = parameters
    total = p.c1_f + p.c2_f
    tau = p.r_ohm * p.c1_f * p.c2_f / total
    t = m * p.period_s - p.delay_s
    integral = t / total + p.c1_f * tau / (p.c2_f * total) * (1 - math.exp(-t / tau))
    return p.period_s * abs(p.kvco_hz_per_v) * p.pump_a / p.divide * integral


# Open loop, bandwidth and phase margin

def test_slow_loop_matches_continuous_time():
    crossing, margin, bandwidth = continuous(SLOW)
    print(f"continuous: unity {crossing:.0f} Hz, margin {margin:.2f} deg, bandwidth {bandwidth:.0f} Hz")
    assert unity_gain_hz(SLOW) == pytest.approx(crossing, rel=0.01)
    assert phase_margin_deg(SLOW) == pytest.approx(margin, rel=0.02)
    assert bandwidth_hz(SLOW) == pytest.approx(bandwidth, rel=0.02)


def test_first_loop_near_continuous_time():
    crossing, margin, bandwidth = continuous(replace(FIRST, delay_s=0.0))
    assert bandwidth_hz(FIRST) == pytest.approx(bandwidth, rel=0.05)
    assert phase_margin_deg(FIRST) == pytest.approx(margin, abs=3.0)
    assert phase_margin_deg(FIRST) < margin


def test_open_loop_far_below_the_loop():
    p = FIRST
    frequency = 1e4
    s = 2j * math.pi * frequency
    total = p.c1_f + p.c2_f
    impedance = (1 + s * p.r_ohm * p.c1_f) / (s * total * (1 + s * p.r_ohm * p.c1_f * p.c2_f / total))
    expected = p.pump_a * abs(p.kvco_hz_per_v) * impedance / (p.divide * s)
    assert abs(open_loop(p, frequency)) == pytest.approx(abs(expected), rel=1e-3)
    assert math.degrees(np.angle(open_loop(p, frequency) / expected)) == pytest.approx(0.0, abs=0.1)


def test_delay_costs_its_phase():
    delayed = replace(SLOW, delay_s=4e-9)
    lost = phase_margin_deg(SLOW) - phase_margin_deg(delayed)
    assert lost == pytest.approx(360 * unity_gain_hz(SLOW) * 4e-9, rel=0.05)


def test_bandwidth_follows_pump_current():
    doubled = replace(SLOW, up_a=20e-6, down_a=20e-6)
    assert bandwidth_hz(doubled) / bandwidth_hz(SLOW) == pytest.approx(continuous(doubled)[2] / continuous(SLOW)[2],
                                                                       rel=0.02)


# Step response

@pytest.mark.parametrize("sign", [1, -1])
def test_late_feedback_speeds_the_oscillator(sign):
    errors = step_response(FIRST, sign * 185 * PS, 30)
    print("errors (ps): " + " ".join(f"{error / PS:.1f}" for error in errors[:12]))
    assert errors[0] == sign * 185 * PS
    assert sign * errors[1] < sign * errors[0]
    assert all(sign * later < sign * earlier for earlier, later in zip(errors[:20], errors[1:20]))
    assert abs(errors[-1]) < 30 * PS


@pytest.mark.parametrize("offset", [1e6, -1e6])
def test_start_frequency_offset_moves_the_first_edge(offset):
    # a start 1 MHz slow at 4 GHz puts the next divided edge 32 * 1 MHz / (4 GHz)^2 = 2 ps later
    errors, controls = step_run(FIRST, 0.0, 3, start_hz=FIRST.lock_hz - offset)
    assert errors[1] == pytest.approx(2 * PS * offset / 1e6, rel=0.05)
    assert controls[0] == pytest.approx(FIRST.lock_vctrl + offset / 425e6, rel=1e-9)
    assert step_run(FIRST, 0.0, 3)[0][1] == pytest.approx(0.0, abs=1e-3 * PS)


def test_step_settles_to_zero_without_mismatch():
    errors = step_response(FIRST, 185 * PS, 2000)
    assert abs(errors[-1]) < 0.01 * PS


@pytest.mark.parametrize("delay", [0.0, 0.5e-9, 4e-9])
def test_small_step_matches_linear_recursion(delay):
    p = replace(FIRST, delay_s=delay)
    start = 1 * PS
    expected = [start]
    for k in range(1, 60):
        expected.append(start - sum(impulse_gain(p, m) * expected[k - m] for m in range(1, k + 1)))
    errors = step_response(p, start, 60)
    assert np.max(np.abs(np.array(errors) - expected)) < 1e-4 * start


def test_step_uses_kvco_slope():
    bent = replace(FIRST, kvco_slope_hz_per_v2=-2e9)
    assert step_response(bent, 185 * PS, 20)[-1] != pytest.approx(step_response(FIRST, 185 * PS, 20)[-1], rel=1e-6)


# Static offset

@pytest.mark.parametrize("up, down", [(40.4e-6, 39.6e-6), (39.6e-6, 40.4e-6)])
def test_static_offset_from_mismatch_and_overlap(up, down):
    overlap = 0.59e-9
    p = replace(FIRST, up_a=up, down_a=down, overlap_s=overlap)
    acting = down if up > down else up
    expected = (down - up) * overlap / acting
    errors = step_response(p, expected, 400)
    print(f"up {up * 1e6:.1f} uA, down {down * 1e6:.1f} uA:"
          f" offset {errors[-1] / PS:.3f} ps, expected {expected / PS:.3f}")
    assert errors[-1] == pytest.approx(expected, rel=1e-3)
    assert np.sign(errors[-1]) == (-1 if up > down else 1)


def test_offset_is_reached_from_lock():
    p = replace(FIRST, up_a=40.4e-6, down_a=39.6e-6, overlap_s=0.42e-9)
    expected = -0.8e-6 * 0.42e-9 / 39.6e-6
    assert step_response(p, 0.0, 2000)[-1] == pytest.approx(expected, rel=1e-3)


# One cycle of the filter

def charge(loop):
    return loop.parameters.c1_f * loop.vzero + loop.parameters.c2_f * loop.vctrl


@pytest.mark.parametrize("error, sign", [(1e-9, -1), (-1e-9, 1)])
def test_cycle_charge_and_sign(error, sign):
    p = replace(FIRST, up_a=41e-6, down_a=39e-6)
    loop = Loop(p, oscillator_near_lock(p), 0.6, 0.6)
    before = charge(loop)
    loop.cycle(error, False, p.period_s)
    current = p.up_a if error > 0 else p.down_a
    assert charge(loop) - before == pytest.approx(sign * current * abs(error), rel=1e-9)
    assert np.sign(loop.vctrl - 0.6) == sign
    assert np.sign(loop.frequency - p.lock_hz) == -sign


def test_cycle_overlap_net_charge():
    p = replace(FIRST, up_a=41e-6, down_a=39e-6, overlap_s=0.5e-9)
    loop = Loop(p, oscillator_near_lock(p), 0.6, 0.6)
    before = charge(loop)
    loop.cycle(0.0, False, p.period_s)
    assert charge(loop) - before == pytest.approx((p.down_a - p.up_a) * p.overlap_s, rel=1e-9)


def test_cycle_filter_relaxes_with_its_pole():
    p = FIRST
    width = 1e-9
    loop = Loop(p, oscillator_near_lock(p), 0.6, 0.6)
    loop.cycle(width, False, p.period_s)
    total = p.c1_f + p.c2_f
    tau = p.r_ohm * p.c1_f * p.c2_f / total
    settled = -p.up_a * p.r_ohm * p.c1_f / total
    across = settled * (1 - math.exp(-width / tau)) * math.exp(-(p.period_s - width) / tau)
    assert loop.vctrl - loop.vzero == pytest.approx(across, rel=1e-9)


def test_cycle_phase_in_lock():
    loop = Loop(FIRST, oscillator_near_lock(FIRST), 0.6, 0.6)
    loop.cycle(0.0, False, FIRST.period_s)
    assert loop.phase == pytest.approx(FIRST.divide, rel=1e-12)
    assert loop.time_of_phase(16.0) == pytest.approx(FIRST.period_s / 2, rel=1e-9)
    assert loop.time_of_phase(40.0) == pytest.approx(1.25 * FIRST.period_s, rel=1e-9)


def test_hold_relaxes_to_vmid():
    p = FIRST
    loop = Loop(p, oscillator_near_lock(p), 0.3, 1.0)
    loop.cycle(500e-12, True, p.period_s)
    decay = math.exp(-p.period_s / p.hold_tau_s)
    assert loop.vctrl == pytest.approx(0.6 - 0.3 * decay, rel=1e-12)
    assert loop.vzero == pytest.approx(0.6 + 0.4 * decay, rel=1e-12)


def test_control_stops_at_the_rails():
    p = FIRST
    for error, rail in ((4e-9, p.control_low), (-4e-9, p.control_high)):
        loop = Loop(p, oscillator_near_lock(p), 0.6, 0.6)
        for _ in range(2000):
            loop.cycle(error, False, p.period_s)
            assert p.control_low - 1e-12 <= loop.vctrl <= p.control_high + 1e-12
        assert loop.vctrl == pytest.approx(rail, abs=1e-4)
        assert loop.vzero == pytest.approx(rail, abs=1e-4)


def test_pump_does_not_push_beyond_a_rail():
    p = FIRST
    loop = Loop(p, oscillator_near_lock(p), 0.1, 0.1)
    loop.cycle(2e-9, False, p.period_s)
    assert loop.vctrl >= 0.1 - 1e-12
    loop.cycle(-2e-9, False, p.period_s)
    assert loop.vctrl > 0.1


# Lock error

def test_lock_error_picks_worst_in_both_orders():
    assert lock_error([100 * PS, 3 * PS, -5 * PS], last=2) == 5 * PS
    assert lock_error([100 * PS, -5 * PS, 3 * PS], last=2) == 5 * PS
    assert lock_error([1 * PS, 7 * PS, -2 * PS], last=3) == 7 * PS


def test_lock_error_rejects_bad_input():
    with pytest.raises(ValueError):
        lock_error([1 * PS], last=2)
    with pytest.raises(ValueError):
        lock_error([1 * PS, 2 * PS], last=0)
    with pytest.raises(ValueError):
        lock_error([1 * PS, float("nan")], last=2)


def test_two_sign_lock_errors():
    p = replace(FIRST, up_a=40.4e-6, down_a=39.6e-6, overlap_s=0.59e-9)
    positive, negative = two_sign_lock_errors(p, 185 * PS, 55, 8)
    assert positive == lock_error(step_response(p, 185 * PS, 55), 8)
    assert negative == lock_error(step_response(p, -185 * PS, 55), 8)
    assert positive > negative
    assert two_sign_lock_errors(p, -185 * PS, 55, 8) == (positive, negative)


def test_two_signs_agree_without_mismatch():
    positive, negative = two_sign_lock_errors(FIRST, 185 * PS, 55, 8)
    assert positive == pytest.approx(negative, rel=1e-3)
    bent = replace(FIRST, kvco_slope_hz_per_v2=-3e9)
    positive, negative = two_sign_lock_errors(bent, 185 * PS, 55, 8)
    assert positive != pytest.approx(negative, rel=1e-2)


def test_settling_cycles():
    bound = 26 * PS
    cycles = settling_cycles(FIRST, bound, 185 * PS)
    errors = step_response(FIRST, 185 * PS, 1000)
    assert abs(errors[cycles - 1]) > bound
    assert max(abs(error) for error in errors[cycles:]) <= bound


def test_settling_fails_below_the_offset():
    p = replace(FIRST, up_a=40.4e-6, down_a=39.6e-6, overlap_s=0.59e-9)
    with pytest.raises(ValueError):
        settling_cycles(p, 5 * PS, 185 * PS, most=1000)


# Spur

def test_spur_of_known_ripple():
    # 1 mV at 125 MHz through 400 MHz/V: index 3.2e-3, sidebands at half of it
    p = replace(FIRST, kvco_hz_per_v=-400e6)
    assert spur_dbc(p, 1e-3) == pytest.approx(20 * math.log10(1.6e-3), abs=1e-9)
    assert spur_dbc(p, 2e-3) - spur_dbc(p, 1e-3) == pytest.approx(6.0206, abs=1e-3)
    with pytest.raises(ValueError):
        spur_dbc(p, 0.0)


# Bands

CODES = (0, 5, 15)
CONTROLS = (0.3, 0.6, 0.9)


def band_table(codes=CODES, controls=CONTROLS):
    """1/f^2 linear in code, tuning falling with control."""
    shape = {0.3: 1.03, 0.45: 1.02, 0.6: 1.0, 0.75: 0.985, 0.9: 0.975}
    return tuple(tuple(shape[control] / math.sqrt(1 / 4.5e9 ** 2 + code * 2.1e-21) for control in controls)
                 for code in codes)


BANDS = Bands(CODES, CONTROLS, band_table())


def test_bands_reproduce_measured_points():
    for i, code in enumerate(CODES):
        for j, control in enumerate(CONTROLS):
            assert BANDS.frequency(code, control) == BANDS.frequencies[i][j]


def test_bands_fit_inverse_square_in_code():
    expected = band_table(codes=(10,))[0]
    for j, control in enumerate(CONTROLS):
        assert BANDS.frequency(10, control) == pytest.approx(expected[j], rel=1e-12)
    assert BANDS.frequency(2, 0.6) > BANDS.frequency(3, 0.6) > BANDS.frequency(4, 0.6)


def test_bands_tuning_shape_between_controls():
    controls = np.linspace(0.3, 0.9, 25)
    measured = [BANDS.frequency(5, control) / BANDS.frequency(5, 0.6) for control in controls]
    assert all(later < earlier for earlier, later in zip(measured[:-1], measured[1:]))
    for code in (2, 10):
        shape = [BANDS.frequency(code, control) / BANDS.frequency(code, 0.6) for control in controls]
        assert shape == pytest.approx(measured, rel=1e-12)


def test_bands_clamp_outside_the_controls():
    assert BANDS.frequency(5, 0.0) == BANDS.frequency(5, 0.3)
    assert BANDS.frequency(5, 1.2) == BANDS.frequency(5, 0.9)


def test_bands_reject_bad_tables():
    with pytest.raises(ValueError):
        Bands((5, 0, 15), CONTROLS, band_table())
    with pytest.raises(ValueError):
        Bands(CODES, (0.3, 0.6), band_table())
    with pytest.raises(ValueError):
        Bands((0, 5, 16), CONTROLS, band_table())
    with pytest.raises(ValueError):
        Bands(CODES, CONTROLS, band_table()[:2])
    with pytest.raises(ValueError):
        BANDS.frequency(16, 0.6)
    with pytest.raises(ValueError):
        BANDS.frequency(2.5, 0.6)


def test_bands_json_round_trip(tmp_path):
    path = tmp_path / "bands.json"
    BANDS.to_json(path)
    assert Bands.from_json(path) == BANDS


@pytest.mark.parametrize("field", ["codes", "controls", "frequencies"])
def test_bands_json_missing_field(tmp_path, field):
    data = {"codes": list(CODES), "controls": list(CONTROLS), "frequencies": [list(row) for row in band_table()]}
    del data[field]
    path = tmp_path / "bands.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match=field):
        Bands.from_json(path)


@pytest.mark.parametrize("change", [
    {"codes": "0 5 15"},
    {"controls": [0.3, "0.6", 0.9]},
    {"frequencies": [[4e9, 4e9, 4e9]]},
    {"frequencies": 4e9},
    {"codes": [0, 5.5, 15]},
    {"extra": 1},
])
def test_bands_json_garbled_field(tmp_path, change):
    data = {"codes": list(CODES), "controls": list(CONTROLS), "frequencies": [list(row) for row in band_table()]}
    data.update(change)
    path = tmp_path / "bands.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        Bands.from_json(path)


def test_bands_json_not_json(tmp_path):
    path = tmp_path / "bands.json"
    path.write_text('{"codes": [0, 5, 15], "controls": ')
    with pytest.raises(ValueError):
        Bands.from_json(path)
    with pytest.raises(OSError):
        Bands.from_json(tmp_path / "absent.json")



# Held points

def additive_table(codes):
    """1/f^2 as a fixed, a code's and a control's capacitance added together."""
    varactor = {0.3: -2.0e-21, 0.6: 0.0, 0.9: 1.5e-21}
    return tuple(tuple(1 / math.sqrt(1 / 4.5e9 ** 2 + code * 2.1e-21 + varactor[control]) for control in CONTROLS)
                 for code in codes)


def held_bands(held):
    """Code 5's row alone, with points measured at 0.6 V only."""
    return Bands((5,), CONTROLS, additive_table((5,)), held=held)


def test_held_point_gives_its_own_frequency_at_its_control():
    bands = held_bands(((8, 0.6, 3.7e9),))
    assert bands.frequency(8, 0.6) == 3.7e9
    assert bands.measured(8, 0.6)
    assert not bands.measured(8, 0.6 + 1e-5)
    assert bands.measured(5, 0.9)
    assert not bands.measured(2, 0.6)


def test_held_point_takes_the_nearest_rows_tuning():
    exact = additive_table((8,))[0]
    bands = held_bands(((8, 0.6, exact[1]),))

    # capacitances add, so the estimate is exact
    for j, control in enumerate(CONTROLS):
        assert bands.frequency(8, control) == pytest.approx(exact[j], rel=1e-12)
    assert bands.frequency(12, 0.6) == pytest.approx(additive_table((12,))[0][1], rel=1e-12)
    assert bands.frequency(12, 0.3) == pytest.approx(additive_table((12,))[0][0], rel=1e-12)
    assert bands.frequency(2, 0.6) > bands.frequency(5, 0.6) > bands.frequency(8, 0.6)


def test_held_point_moves_the_estimate_by_its_own_frequency():
    exact = additive_table((8,))[0][1]
    low = held_bands(((8, 0.6, 0.99 * exact),))
    high = held_bands(((8, 0.6, 1.01 * exact),))
    assert low.frequency(8, 0.9) < high.frequency(8, 0.9)
    assert low.frequency(8, 0.9) / high.frequency(8, 0.9) == pytest.approx(0.99 / 1.01, rel=2e-3)


@pytest.mark.parametrize("held", [
    ((5, 0.6, 4e9),),
    ((8, 0.6, 4e9), (8, 0.9, 4e9)),
    ((16, 0.6, 4e9),),
    ((8, 0.6, -4e9),),
    ((8, 0.6),),
])
def test_held_points_reject_bad_points(held):
    with pytest.raises(ValueError):
        held_bands(held)


def test_held_points_need_a_row():
    with pytest.raises(ValueError):
        Bands((), CONTROLS, (), held=((8, 0.6, 4e9),))
    with pytest.raises(ValueError):
        Bands((5,), CONTROLS, additive_table((5,)))


def test_held_points_json_round_trip(tmp_path):
    bands = held_bands(((8, 0.6, 3.7e9), (2, 0.6, 4.4e9)))
    path = tmp_path / "bands.json"
    bands.to_json(path)
    assert Bands.from_json(path) == bands
    data = json.loads(path.read_text())
    data["held"] = [[8, 0.6]]
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        Bands.from_json(path)


def test_bands_to_measure_sorts_rows_from_points():
    bands = held_bands(((8, 0.6, 3.7e9),))
    spans = {5: (0.3, 0.9), 8: (0.6, 0.6), 4: (0.6, 0.6), 6: (0.55, 0.62), 7: (0.6, 0.6 + 1e-5), 9: (0.5, 0.5)}
    assert bands_to_measure(bands, spans, 0.6) == ([6, 7, 9], [4])
    assert bands_to_measure(bands, {5: (0.3, 0.9), 8: (0.6, 0.6)}, 0.6) == ([], [])

    # a held point reached off its control needs a row
    assert bands_to_measure(bands, {8: (0.5, 0.6)}, 0.6) == ([8], [])
    with pytest.raises(ValueError):
        bands_to_measure(bands, {6: (0.7, 0.5)}, 0.6)

# Loop around the bands

def test_loop_locks_a_band_from_hold():
    p = FIRST
    period = 1 / 128.125e6
    loop = Loop(p, lambda vctrl: BANDS.frequency(5, vctrl), 0.6, 0.6)

    # Divided edges from the loop's own phase, as the logic bench's plant places them
    next_edge = p.divide
    errors = []
    for k in range(1, 1500):
        error = errors[-1] if errors else 0.0
        loop.cycle(error, k < 20, period)
        edge = loop.time_of_phase(next_edge) + p.delay_s
        next_edge += p.divide
        errors.append(edge - k * period)
    assert abs(errors[-1]) < 0.1 * PS
    assert loop.frequency == pytest.approx(p.divide / period, rel=1e-7)
    assert 0.3 < loop.vctrl < 0.9


# Parameters

def test_parameters_json_round_trip(tmp_path):
    path = tmp_path / "loop.json"
    p = replace(FIRST, source="written for a test")
    p.to_json(path)
    assert Parameters.from_json(path) == p


def test_parameters_default_rail_is_vdd():
    fields = {field.name: getattr(FIRST, field.name) for field in dataclasses.fields(Parameters)}
    del fields["control_high"]
    assert Parameters(**fields).control_high == FIRST.vdd


def first_loop_data():
    data = dataclasses.asdict(FIRST)
    del data["source"]
    return data


@pytest.mark.parametrize("field", list(first_loop_data()))
def test_parameters_json_missing_field(tmp_path, field):
    data = first_loop_data()
    del data[field]
    path = tmp_path / "loop.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match=field):
        Parameters.from_json(path)


@pytest.mark.parametrize("change", [
    {"r_ohm": "20k"},
    {"c1_f": None},
    {"divide": 32.0},
    {"divide": True},
    {"kvco_hz_per_v": 425e6},
    {"up_a": -40e-6},
    {"delay_s": 8e-9},
    {"lock_vctrl": 1.0},
    {"source": 3},
    {"kvco": -425e6},
])
def test_parameters_json_garbled_field(tmp_path, change):
    data = first_loop_data()
    data.update(change)
    path = tmp_path / "loop.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        Parameters.from_json(path)


def test_parameters_json_not_a_number(tmp_path):
    path = tmp_path / "loop.json"
    path.write_text(json.dumps(first_loop_data()).replace('"r_ohm": 20000.0', '"r_ohm": NaN'))
    with pytest.raises(ValueError, match="r_ohm"):
        Parameters.from_json(path)
    path.write_text("[1, 2, 3]")
    with pytest.raises(ValueError):
        Parameters.from_json(path)
