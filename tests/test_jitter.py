# Jitter estimate tests

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))
from jitter import decks  # noqa: E402
from tline import jitter, model  # noqa: E402

F0 = 4e9
PERIOD = 1 / F0

# first transistor loop at tt, as in the model's tests
LOOP = model.Parameters(
    reference_hz=125e6, divide=32, vdd=1.2, vmid=0.6, kvco_hz_per_v=-425e6, kvco_slope_hz_per_v2=0.0,
    lock_vctrl=0.6, up_a=40e-6, down_a=40e-6, overlap_s=0.0, r_ohm=20e3, c1_f=41e-12, c2_f=1.79e-12,
    delay_s=0.5e-9, hold_tau_s=0.15e-6, control_low=0.3, control_high=0.9)


# Integration

def test_white_phase_noise_integrates_to_its_rms():
    level = 1e-12
    offsets = jitter.offsets()
    expected = math.sqrt(level * (62.5e6 - 10e3)) / (2 * math.pi * F0)
    assert jitter.rms_jitter(offsets, np.full(offsets.size, level), F0) == pytest.approx(expected, rel=1e-3)
    assert jitter.rms_jitter(offsets, np.full(offsets.size, 4 * level), F0) == pytest.approx(2 * expected, rel=1e-3)


def test_integral_of_one_over_f_squared():
    offsets = np.geomspace(1e3, 1e8, 2000)
    assert jitter.integrated(offsets, 1 / offsets ** 2) == pytest.approx(1e-3 - 1e-8, rel=1e-4)


def test_offsets_must_cover_the_band():
    offsets = np.geomspace(1e5, 62.5e6, 100)
    with pytest.raises(ValueError, match="do not cover"):
        jitter.rms_jitter(offsets, np.ones(100), F0)


def test_garbled_phase_noise_fails():
    offsets = jitter.offsets()
    density = np.ones(offsets.size)
    density[3] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        jitter.rms_jitter(offsets, density, F0)
    with pytest.raises(ValueError, match="negative"):
        jitter.rms_jitter(offsets, -density ** 0, F0)
    with pytest.raises(ValueError, match="must match"):
        jitter.rms_jitter(offsets, np.ones(offsets.size - 1), F0)


# Impulse sensitivity

def kicked_run(steps, phases, settle=0.0):
    """Reference and kicked edges: each kick advances every later edge by step / (2 pi f0), and the
    first edge after it by settle more."""
    reference = np.arange(80) * PERIOD
    kicks = (4 * np.arange(len(steps)) + 2 + np.asarray(phases) / (2 * math.pi)) * PERIOD
    kicked = reference.copy()
    for step, time in zip(steps, kicks):
        later = reference > time
        kicked[later] -= step / (2 * math.pi * F0)
        kicked[np.argmax(later)] -= settle / (2 * math.pi * F0)
    return reference, kicked, kicks


def test_known_steps_and_phases_come_back():
    steps = [2e-3, -1e-3, 0.5e-3, 0.0]
    phases = [0.3, 1.7, 3.1, 5.9]
    measured, measured_phases = jitter.kick_responses(*kicked_run(steps, phases), F0, 4)
    assert measured == pytest.approx(steps, abs=1e-9)
    assert measured_phases == pytest.approx(phases, abs=1e-9)


def test_an_earlier_edge_is_a_phase_advance():
    measured, _ = jitter.kick_responses(*kicked_run([1e-3], [1.0]), F0, 4)
    assert measured[0] > 0


def test_the_step_is_read_after_the_first_edges_settle():
    measured, _ = jitter.kick_responses(*kicked_run([1e-3, 2e-3], [1.0, 2.0], settle=5e-4), F0, 2)
    assert measured == pytest.approx([1e-3, 2e-3], abs=1e-9)


def test_kicks_too_close_fail():
    reference, kicked, kicks = kicked_run([1e-3, 1e-3], [1.0, 1.0])
    with pytest.raises(ValueError, match="settled"):
        jitter.kick_responses(reference, kicked, kicks, F0, 6)


def test_edges_that_do_not_pair_fail():
    reference, kicked, kicks = kicked_run([1e-3], [1.0])
    with pytest.raises(ValueError, match="do not pair"):
        jitter.kick_responses(reference, kicked[:-5], kicks, F0, 4)
    with pytest.raises(ValueError, match="quarter period"):
        jitter.kick_responses(reference, kicked + PERIOD / 2, kicks, F0, 4)


def test_fourier_fit_gives_rms_and_mean():
    phases = np.linspace(0, 2 * math.pi, 16, endpoint=False) + 0.1
    values = 0.1 + 0.5 * np.cos(phases) + 0.2 * np.sin(2 * phases)
    coefficients = jitter.fourier_fit(phases, values, 5)
    assert coefficients[0] == pytest.approx(0.1)
    assert jitter.fourier_rms(coefficients) == pytest.approx(math.sqrt(0.01 + 0.125 + 0.02))
    assert jitter.fourier_value(coefficients, [0.0])[0] == pytest.approx(0.6)


def test_fourier_fit_needs_more_points_than_terms():
    with pytest.raises(ValueError, match="cannot fit"):
        jitter.fourier_fit(np.arange(10.0), np.ones(10), 5)


# Oscillator phase noise

def test_hajimiri_lee_white_level():
    # Gamma_rms 1, 1e-22 A^2/Hz, q_max 1 pC, at 1 MHz
    expected = 1e-22 / (2 * 1e-24 * (2 * math.pi * 1e6) ** 2)
    assert jitter.oscillator_phase_noise([1e6], 1e-22, 0.0, 1e-12)[0] == pytest.approx(expected)


def test_flicker_doubles_the_noise_at_its_corner():
    white = jitter.oscillator_phase_noise([2e5], 1e-22, 0.0, 1e-12)[0]
    both = jitter.oscillator_phase_noise([2e5], 1e-22, 1e-22 * 2e5, 1e-12)[0]
    assert both == pytest.approx(2 * white)


def test_cycle_terms_of_a_stationary_source():
    phases = np.linspace(0, 2 * math.pi, 8, endpoint=False)
    gamma = 0.2 + np.cos(phases)
    white, flicker = jitter.cycle_terms(gamma, np.full(8, 3.0), np.full(8, 5.0))
    assert white == pytest.approx(3.0 * (0.04 + 0.5))
    assert flicker == pytest.approx(5.0 * 0.04)


def test_cycle_terms_of_flicker_that_follows_gamma():
    phases = np.linspace(0, 2 * math.pi, 8, endpoint=False)
    _, flicker = jitter.cycle_terms(np.cos(phases), np.zeros(8), (1 + np.cos(phases)) ** 2)
    assert flicker == pytest.approx(0.25)
    _, flicker = jitter.cycle_terms(np.cos(phases), np.zeros(8), (1 - np.cos(phases)) ** 2)
    assert flicker == pytest.approx(0.25)


@pytest.mark.parametrize("point", [1, 7])
def test_shift_ratios_of_noise_at_one_point(point):
    # Gamma = cos, noise only at 45 or 315 degrees: a 15 degree move gives cos^2 of 30 and 60
    # degrees over cos^2 of 45, whichever way the point lies
    phases = np.linspace(0, 2 * math.pi, 8, endpoint=False)
    noise = np.zeros(8)
    noise[point] = 4.0
    gamma = [0.0, 1.0, 0.0]
    white, flicker = jitter.shift_ratios(gamma, phases, noise, noise, math.radians(15))
    assert white == pytest.approx((0.5, 1.5))
    assert flicker == pytest.approx((0.5, 1.5))


def test_shift_ratios_of_flicker_across_a_sign_change():
    # Gamma = sin with flicker at 0 and 45 degrees: a 15 degree move takes the weighted mean
    # sin(-s) + sin(45 - s) across zero's side, to 0.12 or 2.53 of the term
    phases = np.linspace(0, 2 * math.pi, 8, endpoint=False)
    flicker = np.zeros(8)
    flicker[[0, 1]] = 1.0
    _, ranges = jitter.shift_ratios([0.0, 0.0, 1.0], phases, np.ones(8), flicker, math.radians(15))
    nominal = math.sin(math.radians(45)) ** 2
    expected = sorted((math.sin(math.radians(-s)) + math.sin(math.radians(45 - s))) ** 2 / nominal for s in (15, -15))
    assert ranges == pytest.approx(tuple(expected))
    assert expected[0] == pytest.approx(0.1163, abs=1e-4) and expected[1] == pytest.approx(2.5305, abs=1e-4)


def test_shift_ratios_refuse_a_zero_term_or_garbled_input():
    phases = np.linspace(0, 2 * math.pi, 8, endpoint=False)
    with pytest.raises(ValueError, match="zero"):
        jitter.shift_ratios([0.0, 1.0, 0.0], phases, np.ones(8), np.zeros(8), 0.1)
    with pytest.raises(ValueError, match="must match"):
        jitter.shift_ratios([0.0, 1.0, 0.0], phases, np.ones(7), np.ones(7), 0.1)
    bad = np.ones(8)
    bad[2] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        jitter.shift_ratios([0.0, 1.0, 0.0], phases, bad, np.ones(8), 0.1)


def test_split_devices_keep_the_flicker_that_one_source_cancels():
    # two devices on at opposite halves of Gamma = cos: alone each weighs in, lumped they cancel
    phases = np.linspace(0, 2 * math.pi, 8, endpoint=False)
    gamma = np.cos(phases)
    first = np.where(np.cos(phases) > 0.5, 1.0, 0.0)
    second = np.where(np.cos(phases) < -0.5, 1.0, 0.0)
    _, lumped = jitter.cycle_terms(gamma, np.zeros(8), first + second)
    split = sum(jitter.cycle_terms(gamma, np.zeros(8), device)[1] for device in (first, second))
    assert lumped == pytest.approx(0.0, abs=1e-15)
    assert split == pytest.approx(2 * ((1 + 2 * math.cos(math.pi / 4)) / 8) ** 2)


def test_stationary_terms_take_odd_harmonics_from_the_difference():
    frequencies = np.geomspace(1e3, 32e9, 200)
    difference = np.where(frequencies < 6e9, 2.0, 7.0)
    common = np.where(frequencies < 6e9, 3.0, 11.0)
    first = [0.0, 0.5, 0.0] + [0.0] * 8
    second = [0.0, 0.0, 0.0, 0.0, 0.5] + [0.0] * 6
    white, flicker = jitter.stationary_terms(first, F0, frequencies, difference, common)
    assert white == pytest.approx(0.125 * 2.0, rel=1e-6)
    assert flicker == 0
    white, _ = jitter.stationary_terms(second, F0, frequencies, difference, common)
    assert white == pytest.approx(0.125 * 11.0, rel=1e-6)
    white, _ = jitter.stationary_terms(second, F0, frequencies, common, difference)
    assert white == pytest.approx(0.125 * 7.0, rel=1e-6)


def test_stationary_terms_need_noise_at_every_harmonic():
    frequencies = np.geomspace(1e3, 10e9, 50)
    with pytest.raises(ValueError, match="below harmonic"):
        jitter.stationary_terms([0.0] + [0.1] * 10, F0, frequencies, np.ones(50), np.ones(50))


def test_white_and_flicker_fit():
    frequencies = np.geomspace(1e3, 1e10, 71)
    white, flicker = jitter.white_and_flicker(frequencies, 2e-22 + 3e-15 / frequencies)
    assert white == pytest.approx(2e-22, rel=1e-6)
    assert flicker == pytest.approx(3e-15, rel=1e-6)


# Switched and sampled noise

def test_gated_white_noise_keeps_the_duty():
    frequencies = np.geomspace(1e3, 1e12, 400)
    density = jitter.gated_density(frequencies, np.full(400, 1e-22), 0.05, 1e8, [1e5, 1e7])
    assert density == pytest.approx([0.05 * 1e-22] * 2, rel=0.01)


def test_gated_slow_noise_keeps_the_duty_squared():
    frequencies = np.geomspace(1e3, 1e12, 400)
    slow = 1e-22 * (frequencies < 1e6)
    density = jitter.gated_density(frequencies, slow, 0.05, 1e8, [1e4, 1e5])
    assert density == pytest.approx([0.0025 * 1e-22] * 2, rel=0.01)


def test_sampled_density_folds_into_half_the_rate():
    frequencies = np.geomspace(1e3, 1e11, 400)
    density = jitter.sampled_density(frequencies, np.full(400, 1e-30), F0, [1e6])
    assert density[0] == pytest.approx(1e-30 * (1 + (1e11 - 2e9) / 2e9), rel=1e-3)


def test_sampled_density_refuses_offsets_past_half_the_rate():
    frequencies = np.geomspace(1e3, 1e11, 400)
    with pytest.raises(ValueError, match="half the sampling"):
        jitter.sampled_density(frequencies, np.ones(400), 125e6, [70e6])


def test_white_edge_jitter_over_half_the_rate():
    sigma = 1e-13
    density = jitter.white_timing_density(sigma, 125e6)
    assert density * 62.5e6 == pytest.approx(sigma ** 2)


def test_edge_jitter_from_noise_and_slew():
    assert jitter.edge_jitter(1e-6, 1e10) == pytest.approx(1e-13)
    assert jitter.edge_jitter(1e-6, -1e10) == pytest.approx(1e-13)
    with pytest.raises(ValueError):
        jitter.edge_jitter(1e-6, 0.0)


# Loop shaping

def test_reference_tracked_times_n_squared_in_band():
    floor = jitter.reference_floor()
    assert floor == pytest.approx(1e-15)
    shaped = jitter.output_phase_noise(LOOP, [1e4], {"ref": ("reference", floor)})
    assert shaped["ref"][0] == pytest.approx(2 * floor * 32 ** 2, rel=1e-3)


def test_oscillator_high_passed():
    shaped = jitter.output_phase_noise(LOOP, [1e4, 40e6], {"osc": ("oscillator", 1.0)})
    assert shaped["osc"][0] < 1e-3
    assert shaped["osc"][1] == pytest.approx(2.0, rel=0.2)


def test_pump_current_as_reference_phase():
    shaped = jitter.output_phase_noise(LOOP, [1e4], {"pump": ("current", 1e-24)})
    expected = 32 ** 2 * (2 * math.pi / 40e-6) ** 2 * 1e-24
    assert shaped["pump"][0] == pytest.approx(expected, rel=1e-3)


def test_divided_and_output_edges():
    shaped = jitter.output_phase_noise(LOOP, [1e4], {"fb": ("feedback", 1e-30), "out": ("output", 1e-30)})
    assert shaped["fb"][0] == pytest.approx(32 ** 2 * (2 * math.pi * 125e6) ** 2 * 1e-30, rel=1e-3)
    assert shaped["out"][0] == pytest.approx((2 * math.pi * 4e9) ** 2 * 1e-30)


def test_control_noise_is_the_oscillator_frequency_noise():
    # S_v at the control moves the frequency by Kvco^2 S_v, an SSB L of Kvco^2 S_v / (2 f^2)
    offsets = np.geomspace(1e4, 62.5e6, 50)
    level = 1e-16
    shaped = jitter.output_phase_noise(LOOP, offsets, {
        "control": ("control", level),
        "osc": ("oscillator", 425e6 ** 2 * level / (2 * offsets ** 2))})
    assert shaped["control"] == pytest.approx(shaped["osc"], rel=1e-12)
    assert shaped["control"][-1] == pytest.approx(425e6 ** 2 * level / 62.5e6 ** 2, rel=0.2)
    assert shaped["control"][0] < 1e-3 * 425e6 ** 2 * level / 1e4 ** 2


def test_unknown_source_kind_fails():
    with pytest.raises(ValueError, match="unknown kind"):
        jitter.output_phase_noise(LOOP, [1e4], {"x": ("voltage", 1.0)})


# Readers

def test_density_at_follows_a_power_law():
    frequencies = np.geomspace(1e3, 1e9, 13)
    density = 2e-12 / frequencies
    assert jitter.density_at(frequencies, density, [3e5, 7e7]) == pytest.approx([2e-12 / 3e5, 2e-12 / 7e7])


def test_density_at_refuses_offsets_outside_or_garbled_noise():
    frequencies = np.geomspace(1e3, 1e9, 13)
    with pytest.raises(ValueError, match="does not cover"):
        jitter.density_at(frequencies, np.ones(13), [5e2])
    with pytest.raises(ValueError, match="does not cover"):
        jitter.density_at(frequencies, np.ones(13), [2e9])
    with pytest.raises(ValueError, match="positive"):
        jitter.density_at(frequencies, np.zeros(13), [1e6])
    with pytest.raises(ValueError, match="must match"):
        jitter.density_at(frequencies, np.ones(12), [1e6])


ELEMENTS = {"onoise_n.xpair.x2.nsg13_lv_nmos": 3e-12, "onoise_n.xpair.x2.nsg13_lv_nmos_flicker": 2e-12,
            "onoise_n.xpair.x2.nsg13_lv_nmos_idid": 2e-12, "onoise_n.xpair.x6.nsg13_lv_pmos": 4e-12,
            "onoise_n.xpair.x6.nsg13_lv_pmos_flicker": 4e-12, "inoise_spectrum": 1.0, "onoise_spectrum": 5e-12}


def element_file(path, vectors, rows=3):
    names = " ".join(f"frequency {name}" for name in ["frequency"] + list(vectors))
    lines = [names]
    for row in range(rows):
        frequency = 10.0 ** (3 + row)
        lines.append(" ".join(f"{frequency:e} {value:e}" for value in [frequency] + list(vectors.values())))
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_element_noise_takes_each_share_once(tmp_path, order):
    vectors = dict(list(ELEMENTS.items())[::order])
    frequencies, elements = decks.element_noise(element_file(tmp_path / "pair.txt", vectors))
    assert frequencies == pytest.approx([1e3, 1e4, 1e5])
    assert sorted(elements) == ["x2.nsg13_lv_nmos", "x6.nsg13_lv_pmos"]
    assert elements["x2.nsg13_lv_nmos"] == pytest.approx([9e-24] * 3)
    assert elements["x6.nsg13_lv_pmos"] == pytest.approx([16e-24] * 3)


def test_element_noise_fails_when_the_shares_miss_the_total(tmp_path):
    vectors = {**ELEMENTS, "onoise_spectrum": 6e-12}
    with pytest.raises(ValueError, match="add up"):
        decks.element_noise(element_file(tmp_path / "pair.txt", vectors))


def test_element_noise_fails_on_garbled_files(tmp_path):
    path = element_file(tmp_path / "pair.txt", ELEMENTS)
    lines = path.read_text().splitlines()
    with pytest.raises(OSError):
        decks.element_noise(tmp_path / "absent.txt")
    path.write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(ValueError, match="header"):
        decks.element_noise(path)
    path.write_text("\n".join(lines[:2] + [lines[2].replace("4.000000e-12", "lots", 1)]) + "\n")
    with pytest.raises(ValueError, match="not a number"):
        decks.element_noise(path)
    path.write_text("\n".join(lines[:2] + [lines[2] + " 1.0"]) + "\n")
    with pytest.raises(ValueError, match="header"):
        decks.element_noise(path)
    vectors = {name: value for name, value in ELEMENTS.items() if name != "onoise_spectrum"}
    with pytest.raises(ValueError, match="onoise_spectrum"):
        decks.element_noise(element_file(path, vectors))
    with pytest.raises(ValueError, match="inside xpair"):
        decks.element_noise(element_file(path, {"onoise_r.xother.r1": 1e-12, "onoise_spectrum": 1e-12}))


def test_noise_density_squares_the_spectrum(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" 1e3 2e-11\n 1e4 1e-11\n")
    frequencies, density = decks.noise_density(path)
    assert frequencies == pytest.approx([1e3, 1e4])
    assert density == pytest.approx([4e-22, 1e-22])


def test_missing_or_garbled_noise_fails(tmp_path):
    with pytest.raises(OSError):
        decks.noise_density(tmp_path / "absent.txt")
    path = tmp_path / "noise.txt"
    path.write_text(" 1e3 2e-11\n 1e4 lots\n")
    with pytest.raises(ValueError):
        decks.noise_density(path)
    path.write_text(" 1e3 2e-11\n 1e4 -1e-11\n")
    with pytest.raises(ValueError, match="negative"):
        decks.noise_density(path)


@pytest.mark.parametrize("rows", [[(1e6, 4e-3, 1e-3), (1e8, 2e-3, 1e-4)], [(1e6, 2e-3, 1e-4), (1e8, 4e-3, 1e-3)]])
def test_midband_gain_is_the_largest(tmp_path, rows):
    path = tmp_path / "taps.txt"
    path.write_text("".join(f" {f} {out} {f} {ref}\n" for f, out, ref in rows))
    _, _, gain = decks.midband_referred(path)
    assert gain == pytest.approx(20.0)


def test_slew_of_a_sine():
    time = np.linspace(0, 4 * PERIOD, 4001)
    value = 0.5 * np.sin(2 * math.pi * F0 * time + 0.3)
    assert decks.slew(time, value, 0.0) == pytest.approx(0.5 * 2 * math.pi * F0, rel=1e-3)


def test_bias_points_follow_the_cycle():
    time = np.linspace(0, 4 * PERIOD, 4001)
    plus = 0.6 + 0.5 * np.sin(2 * math.pi * F0 * time)
    minus = 0.6 - 0.5 * np.sin(2 * math.pi * F0 * time)
    edges = np.arange(4) * PERIOD
    points, phases = decks.bias_points(time, plus, minus, edges, 4)
    assert phases == pytest.approx([0, math.pi / 2, math.pi, 3 * math.pi / 2])
    assert points[1] == pytest.approx((1.1, 0.1), abs=1e-4)
    assert points[3] == pytest.approx((0.1, 1.1), abs=1e-4)


# Kick plan and twin decks

class Corner:
    name = "tt"
    vdd = 1.2

    def includes(self):
        return ".include models"


def test_kicks_keep_their_spacing():
    plan = decks.kick_plan(F0)
    times = np.array([time for _, time in plan])
    assert len(plan) == decks.NODE0_KICKS + decks.TAP_KICKS >= 20
    assert times[0] == pytest.approx(decks.KICK_START)
    assert np.min(np.diff(times)) >= decks.CYCLES_APART * PERIOD * (1 - 1e-9)


def test_node0_kicks_cover_the_cycle_in_order():
    plan = decks.kick_plan(F0, start=1e-9, cycles_apart=3)
    node0 = [time for node, time in plan if node == "xo.p0"]
    shares = [((time - 1e-9) / PERIOD) % 1 for time in node0]
    assert shares == pytest.approx(np.arange(decks.NODE0_KICKS) / decks.NODE0_KICKS, abs=1e-9)
    assert [node for node, _ in plan][decks.NODE0_KICKS:] == ["xo.p1"] * decks.TAP_KICKS


def test_twin_decks_differ_only_in_kick_height():
    plan = decks.kick_plan(F0)
    reference = decks.isf_deck(Corner(), 4, 0.6, plan, 0.0).splitlines()
    kicked = decks.isf_deck(Corner(), 4, 0.6, plan, decks.KICK_CHARGE).splitlines()
    changed = [(a, b) for a, b in zip(reference, kicked) if a != b]
    assert len(reference) == len(kicked)
    assert len(changed) == len(plan) + 1
    height = 2 * decks.KICK_CHARGE / decks.KICK_WIDTH
    assert all(b == a.replace(f" {0.0:.6e} ", f" {height:.6e} ") for a, b in changed[1:])


def test_twin_decks_run_at_the_isf_step_with_a_fixed_step():
    deck = decks.isf_deck(Corner(), 4, 0.6, decks.kick_plan(F0), 0.0)
    assert f"tran {decks.ISF_STEP} " in deck and deck.rstrip().endswith(".end")
    assert "trtol=" in deck
    assert decks.ISF_STEP <= PERIOD / 50


# input networks of the tank deck's recoverers

def test_tap_networks_follow_the_oscillator_netlist():
    networks = decks.tap_networks()
    assert sorted(networks) == list(range(8))
    assert networks[0] == networks[7] and networks[3] == networks[4]
    assert networks[0] != networks[3]
    assert all("rin_l=" in network and "cin_w=" in network for network in networks.values())


def test_tap_networks_read_a_known_netlist(tmp_path):
    lines = [f"xrec{index} p n vbn rec{index} vddr vss recoverer rin_l={7 - index}u cin_w=5u" for index in range(8)]
    path = tmp_path / "osc.sp"
    path.write_text("* known\n" + "\n".join(reversed(lines)) + "\n")
    networks = decks.tap_networks(path)
    assert networks[0] == "rin_l=7u cin_w=5u"
    assert networks[7] == "rin_l=0u cin_w=5u"


def test_tap_networks_fail_on_a_missing_network(tmp_path):
    lines = [f"xrec{index} p n vbn rec{index} vddr vss recoverer rin_l=7u" for index in range(8)]
    lines[5] = "xrec5 p n vbn rec5 vddr vss recoverer"
    path = tmp_path / "osc.sp"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="no input network on xrec5"):
        decks.tap_networks(path)


def test_tap_networks_fail_on_a_missing_recoverer_or_file(tmp_path):
    path = tmp_path / "osc.sp"
    path.write_text("\n".join(f"xrec{index} p n vbn r vddr vss recoverer rin_l=7u" for index in range(7)) + "\n")
    with pytest.raises(ValueError, match="expected 0 to 7"):
        decks.tap_networks(path)
    with pytest.raises(ValueError, match="is missing"):
        decks.tap_networks(tmp_path / "none.sp")


# Noise decks on stand-in cells

KT4 = 4 * 1.380649e-23 * 300.15


class StandIn:
    """A corner whose includes are stand-in cells, run in a test's own folder."""
    name = "tt"
    vdd = 1.2

    def __init__(self, cells):
        self.cells = cells

    def includes(self):
        return self.cells


def run_deck(folder, deck):
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 0


def test_pair_deck_splits_known_resistors(tmp_path):
    # 1k to vss and 4k to vdd at lp put 4kT/1k and 4kT/4k into the held p side
    cells = """.subckt xcpair lp ln vdd vss
rdown lp vss 1k
rup lp vdd 4k
rcross ln vss 2k
.ends"""
    run_deck(tmp_path, decks.pair_deck(StandIn(cells), [(0.6, 0.6), (0.9, 0.3)]))
    for index in range(2):
        frequencies, elements = decks.element_noise(tmp_path / f"pair_{index}.txt")
        assert sorted(elements) == ["rcross", "rdown", "rup"]
        assert elements["rdown"][0] == pytest.approx(KT4 / 1e3, rel=2e-3)
        assert elements["rup"][0] == pytest.approx(KT4 / 4e3, rel=2e-3)
        assert elements["rcross"][0] == pytest.approx(0.0, abs=1e-30)


def test_varactor_deck_reads_each_gate_and_their_mean(tmp_path):
    # 10k from each gate to a bias held by 2k: each gate sees 4kT 12k, their mean 4kT (2k + 10k/2)
    cells = """.subckt varactor lp ln vctrl vss
rgp gate_p vbias 10k
rgn gate_n vbias 10k
rbias vbias vss 2k
rline lp vctrl 1meg
.ends"""
    run_deck(tmp_path, decks.varactor_deck(StandIn(cells), 0.6, 0.6))
    expected = {"gate_p": 12e3, "gate_n": 12e3, "mean": 7e3}
    for name, resistance in expected.items():
        frequencies, density = decks.noise_density(tmp_path / f"varactor_{name}.txt")
        assert jitter.density_at(frequencies, density, [1e6])[0] == pytest.approx(KT4 * resistance, rel=2e-3)
