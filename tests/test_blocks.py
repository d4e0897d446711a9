# Block measurement tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from tline import blocks, spice  # noqa: E402

PERIOD = 8e-9


def test_current_at_interpolates_and_refuses_outside():
    controls = [0.2, 0.4, 0.6]
    assert blocks.current_at(controls, [10e-6, 20e-6, 40e-6], 0.5) == pytest.approx(30e-6)
    with pytest.raises(ValueError):
        blocks.current_at(controls, [10e-6, 20e-6, 40e-6], 0.7)
    with pytest.raises(ValueError):
        blocks.current_at(controls, [10e-6, 20e-6], 0.3)


def test_worst_mismatch_in_both_orders():
    controls = [0.2, 0.3, 0.6, 0.9, 1.0]
    up = [-50e-6, -40e-6, -40e-6, -40e-6, -10e-6]
    down = [30e-6, 40e-6, 41e-6, 39e-6, 40e-6]
    # the rails at 0.2 and 1.0 V lie outside the window and must not count
    assert blocks.worst_mismatch(controls, up, down, 0.3, 0.9) == pytest.approx(200 / 79, rel=1e-9)
    assert blocks.worst_mismatch(controls, down, up, 0.3, 0.9) == pytest.approx(200 / 79, rel=1e-9)
    with pytest.raises(ValueError):
        blocks.worst_mismatch(controls, up, down, 1.1, 1.2)


def pulse_train(width, delay=0.0, cycles=4, edge=20e-12):
    """Pulses of the given width rising at delay + k PERIOD, mid-swing crossings exact."""
    times, values = [0.0], [0.0]
    for cycle in range(cycles):
        start = delay + cycle * PERIOD + PERIOD / 2
        times += [start - edge / 2, start + edge / 2, start + width - edge / 2, start + width + edge / 2]
        values += [0.0, 1.2, 1.2, 0.0]
    times.append(cycles * PERIOD + PERIOD)
    values.append(0.0)
    return np.array(times), np.array(values)


def test_pulse_widths_known_answer():
    time, value = pulse_train(420e-12)
    widths = blocks.pulse_widths(time, value, 0.6, PERIOD)
    assert widths.size == 3
    assert widths == pytest.approx(420e-12, rel=1e-9)
    with pytest.raises(ValueError):
        blocks.pulse_widths(time, np.zeros_like(value), 0.6, 0.0)


def test_reference_harmonic_and_net_charge_of_a_sine():
    time = np.linspace(0, 4 * PERIOD, 40001)
    amplitude = 3e-6
    current = 1e-6 + amplitude * np.cos(2 * math.pi * time / PERIOD - 0.3)
    harmonic = blocks.reference_harmonic(time, current, 0.0, PERIOD)
    assert abs(harmonic) == pytest.approx(amplitude, rel=1e-4)
    assert -np.angle(harmonic) == pytest.approx(0.3, abs=1e-4)
    assert blocks.net_charge(time, current, 0.0, PERIOD) == pytest.approx(1e-6 * PERIOD, rel=1e-4)
    with pytest.raises(ValueError):
        blocks.reference_harmonic(time, current, 3.5 * PERIOD, PERIOD)


def test_ripple_of_a_cancelled_pulse_is_zero_and_of_a_sine_is_its_amplitude():
    # a narrow pulse at the start of each period is the loop's own offset pulse: no ripple left
    time = np.linspace(0, 4 * PERIOD, 400001)
    pulse = np.where((time % PERIOD) < 10e-12, 40e-6, 0.0)
    harmonic = blocks.reference_harmonic(time, pulse, 0.0, PERIOD)
    charge = blocks.net_charge(time, pulse, 0.0, PERIOD)
    assert charge == pytest.approx(40e-6 * 10e-12, rel=2e-2)
    assert blocks.ripple_amplitude(harmonic, charge, PERIOD, 1e3) < 0.02 * abs(harmonic) * 1e3
    # a sine of zero mean passes through the impedance unchanged
    assert blocks.ripple_amplitude(2e-6, 0.0, PERIOD, 500.0) == pytest.approx(1e-3)


def admittance(r, c1, c2, frequencies):
    return 1 / blocks.filter_impedance(r, c1, c2, np.asarray(frequencies))


def test_fit_filter_recovers_known_values():
    frequencies = np.logspace(4, 10, 61)
    r, c1, c2 = blocks.fit_filter(frequencies, admittance(20e3, 41e-12, 1.8e-12, frequencies))
    assert r == pytest.approx(20e3, rel=0.02)
    assert c1 == pytest.approx(41e-12, rel=0.02)
    assert c2 == pytest.approx(1.8e-12, rel=0.02)
    # twice the resistance must show
    r2, _, _ = blocks.fit_filter(frequencies, admittance(40e3, 41e-12, 1.8e-12, frequencies))
    assert r2 == pytest.approx(40e3, rel=0.02)


def test_fit_filter_refuses_bad_input():
    frequencies = np.logspace(4, 10, 61)
    with pytest.raises(ValueError):
        blocks.fit_filter(frequencies[::-1], admittance(20e3, 41e-12, 1.8e-12, frequencies))
    with pytest.raises(ValueError):
        blocks.fit_filter(frequencies[:2], admittance(20e3, 41e-12, 1.8e-12, frequencies[:2]))
    with pytest.raises(ValueError):
        blocks.fit_filter(frequencies, -admittance(20e3, 41e-12, 1.8e-12, frequencies))


def ramps(time, toggles, first_level, vdd=1.2, edge=20e-12):
    """A logic waveform that starts at first_level and toggles at each time given, on 20 ps ramps."""
    value = np.full_like(time, first_level * vdd)
    level = first_level
    for toggle in toggles:
        step = np.clip((time - toggle + edge / 2) / edge, 0, 1) * vdd
        value += step if level == 0 else -step
        level = 1 - level
    return value


def divider_chain(delays, period=1.0e-9, first_edge=0.5e-9, stop=20e-9):
    """Clock, inverting input stage, two toggles on rising inputs and a last stage that rises once,
    on the 1 ns grid of the divider deck, with the given delay of each stage from the source."""
    time = np.linspace(0.0, stop, 40001)
    buffer, inverter, first_toggle, second_toggle, last = delays
    clock = first_edge + buffer + np.arange(0, 2 * stop / period) * period / 2
    clock = clock[clock < stop]
    falls = clock[::2]
    ck0 = clock + inverter
    div2 = (falls + inverter + first_toggle)
    div4 = div2[::2] + second_toggle
    # the last stage rises once, on the second rising edge of div4 after 3 ns
    rising = div4[::2]
    fb_edge = rising[rising > 3e-9][1] + last
    nodes = [ramps(time, clock, 1), ramps(time, ck0, 0),
             ramps(time, div2, 0), ramps(time, div4, 0), ramps(time, [fb_edge], 0)]
    return time, nodes, fb_edge


def test_chain_delay_known_answer_beyond_one_period():
    delays = (0.1e-9, 0.08e-9, 0.09e-9, 0.11e-9, 0.85e-9)
    time, nodes, fb_edge = divider_chain(delays)
    print("divided edge at", fb_edge)
    delay = blocks.chain_delay(time, nodes, 0.6, 1.0e-9, 0.5e-9, 3e-9)
    # the whole chain takes 1.23 ns, more than a clock period
    assert delay == pytest.approx(sum(delays), abs=1e-12)
    short = (0.1e-9, 0.08e-9, 0.09e-9, 0.11e-9, 0.2e-9)
    time, nodes, _ = divider_chain(short)
    assert blocks.chain_delay(time, nodes, 0.6, 1.0e-9, 0.5e-9, 3e-9) == pytest.approx(sum(short), abs=1e-12)


def test_chain_delay_refuses_a_rising_clock_edge_and_a_short_run():
    delays = (0.1e-9, 0.08e-9, 0.09e-9, 0.11e-9, 0.85e-9)
    time, nodes, fb_edge = divider_chain(delays)
    with pytest.raises(ValueError):
        blocks.chain_delay(time, [1.2 - nodes[0]] + nodes[1:], 0.6, 1.0e-9, 0.5e-9, 3e-9)
    with pytest.raises(ValueError):
        blocks.chain_delay(time, nodes, 0.6, 1.0e-9, 0.5e-9, fb_edge + 1e-12)
    with pytest.raises(ValueError):
        blocks.chain_delay(time, [nodes[0], np.zeros_like(time), nodes[4]], 0.6, 1.0e-9, 0.5e-9, 3e-9)
    with pytest.raises(ValueError):
        blocks.chain_delay(time, [nodes[4]], 0.6, 1.0e-9, 0.5e-9, 3e-9)
    with pytest.raises(ValueError):
        blocks.chain_delay(time[:-1], nodes, 0.6, 1.0e-9, 0.5e-9, 3e-9)


def test_chain_delay_refuses_a_clock_off_the_source_grid():
    # a spine buffer slower than half a period puts the clock edge off the source's grid
    time, nodes, _ = divider_chain((0.6e-9, 0.08e-9, 0.09e-9, 0.11e-9, 0.5e-9))
    with pytest.raises(ValueError):
        blocks.chain_delay(time, nodes, 0.6, 1.0e-9, 0.5e-9, 3e-9)


def test_settling_time_known_answer():
    time = np.linspace(0, 1e-6, 1001)
    value = 0.6 * (1 - np.exp(-time / 100e-9))
    settle = blocks.settling_time(time, value, 0.6, 1e-3)
    assert settle == pytest.approx(100e-9 * math.log(600), abs=2e-9)
    with pytest.raises(ValueError):
        blocks.settling_time(time, value, 0.7, 1e-3)


def test_ac_admittance_reads_and_refuses(tmp_path):
    path = tmp_path / "filter.txt"
    path.write_text(" 1e3 -1e-8 -6e-6\n 1e4 -1e-7 -6e-5\n 1e5 -1e-6 -6e-4\n")
    frequencies, values = spice.ac_admittance(path)
    assert frequencies == pytest.approx([1e3, 1e4, 1e5])
    assert values[0] == pytest.approx(1e-8 + 6e-6j)
    path.write_text(" 1e3 -1e-8\n 1e4 -1e-7\n 1e5 -1e-6\n")
    with pytest.raises(ValueError):
        spice.ac_admittance(path)
    path.write_text(" 1e3 -1e-8 x\n 1e4 -1e-7 -6e-5\n 1e5 -1e-6 -6e-4\n")
    with pytest.raises(ValueError):
        spice.ac_admittance(path)
    with pytest.raises(FileNotFoundError):
        spice.ac_admittance(tmp_path / "missing.txt")


def pump_cycles(errors, extra_down, current=40e-6, overlap=400e-12, vdd=1.2):
    """Reference, feedback and pump current of a PFD and ideal pump, one cycle a phase error.

    Each cycle's up pulse (sinking) runs from the reference edge and its down pulse (sourcing) from
    the feedback edge, both until the reset that follows the later edge by the overlap; the down
    pulse is extra_down longer, so the charge is zero at an error of extra_down.
    """
    edge = 20e-12
    stop = (len(errors) + 1) * PERIOD
    clocks = {"ref": [(0.0, 0.0)], "fb": [(0.0, 0.0)]}
    pulses = []
    for cycle, error in enumerate(errors):
        reference = (cycle + 1) * PERIOD
        feedback = reference + error
        reset = max(reference, feedback) + overlap
        for name, rise in (("ref", reference), ("fb", feedback)):
            clocks[name] += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd),
                             (rise + PERIOD / 2 - edge / 2, vdd), (rise + PERIOD / 2 + edge / 2, 0.0)]
        pulses += [(reference, reset, -current), (feedback, reset + extra_down, current)]

    # put a point either side of each step, so that the trapezoid rule is exact
    steps = np.array([time for start, finish, _ in pulses for time in (start, finish)])
    grid = np.unique(np.concatenate([np.linspace(0.0, stop, 40001), steps, steps + 1e-18]))
    pump = np.zeros_like(grid)
    for start, finish, level in pulses:
        pump += level * ((grid > start) & (grid <= finish))
    waves = [np.interp(grid, *zip(*(clocks[name] + [(stop, 0.0)]))) for name in ("ref", "fb")]
    return grid, waves[0], waves[1], pump


def test_static_offset_known_answer_in_both_orders():
    errors = [-40e-12, -10e-12, 20e-12, 50e-12]
    for order in (errors, errors[::-1]):
        time, reference, feedback, current = pump_cycles(order, 7.5e-12)
        found, charges = blocks.cycle_charges(time, reference, feedback, current, 0.6, PERIOD, 0.5 * PERIOD)
        assert sorted(found) == pytest.approx(sorted(order), abs=1e-15)
        # an ideal pump's charge is the current times the down pulse's excess
        assert charges[np.argmin(np.abs(found - 20e-12))] == pytest.approx(40e-6 * -12.5e-12, rel=1e-3)
        assert blocks.zero_charge_error(found, charges) == pytest.approx(7.5e-12, abs=0.02e-12)


def test_static_offset_sign_follows_the_longer_pulse():
    time, reference, feedback, current = pump_cycles([-40e-12, -10e-12, 20e-12, 50e-12], -7.5e-12)
    found, charges = blocks.cycle_charges(time, reference, feedback, current, 0.6, PERIOD, 0.5 * PERIOD)
    assert blocks.zero_charge_error(found, charges) == pytest.approx(-7.5e-12, abs=0.02e-12)


def test_static_offset_refuses_bad_input():
    # the charge keeps its sign over the errors run
    with pytest.raises(ValueError):
        blocks.zero_charge_error([10e-12, 20e-12, 30e-12], [1e-15, 0.5e-15, 0.2e-15])
    # a pump of the wrong sign: charge rising with the error
    with pytest.raises(ValueError):
        blocks.zero_charge_error([-10e-12, 10e-12], [-0.4e-15, 0.4e-15])
    with pytest.raises(ValueError):
        blocks.zero_charge_error([-10e-12, float("nan")], [0.4e-15, -0.4e-15])
    with pytest.raises(ValueError):
        blocks.zero_charge_error([-10e-12], [0.4e-15])
    time, reference, feedback, current = pump_cycles([-40e-12, 20e-12], 7.5e-12)
    with pytest.raises(ValueError):
        blocks.cycle_charges(time, reference, np.zeros_like(feedback), current, 0.6, PERIOD, 0.5 * PERIOD)
    with pytest.raises(ValueError):
        blocks.cycle_charges(time, reference, feedback, current, 0.6, PERIOD, time[-1])


class DeckCorner:
    vdd = 1.2

    def includes(self, core=False):
        return "* includes"


def pfd_run(folder, up_width, down_width, delay=300e-12, current=40e-6, vdd=1.2, stop=None):
    """A pfd.txt of the PFD deck's timing: buffered reference edges, up and down pulses after each,
    and the pump's current, sinking during up and sourcing during down."""
    period = 1 / blocks.presets.REFERENCE_HZ
    stop = stop or blocks.PFD_FIRST_EDGE + (blocks.PFD_SETTLE_CYCLES + 0.75) * period + 0.4e-9
    edge, buffer = 20e-12, 100e-12
    time = np.linspace(0.0, stop, 20001)
    reference, up, down, pump = (np.zeros_like(time) for _ in range(4))
    start = blocks.PFD_FIRST_EDGE + buffer
    while start < stop:
        reference += vdd * np.clip((time - start + edge / 2) / edge, 0, 1) * (time < start + period / 2)
        for wave, width in ((up, up_width), (down, down_width)):
            rise = start + delay
            wave += vdd * (np.clip((time - rise + edge / 2) / edge, 0, 1)
                           - np.clip((time - rise - width + edge / 2) / edge, 0, 1))
        pump += np.where((time > start + delay) & (time <= start + delay + up_width), -current, 0.0)
        pump += np.where((time > start + delay) & (time <= start + delay + down_width), current, 0.0)
        start += period
    rows = np.column_stack([column for wave in (reference, up, down, pump) for column in (time, wave)])
    np.savetxt(folder / "pfd.txt", rows)
    return folder


def test_pfd_figures_known_answer_in_both_orders(tmp_path):
    period = 1 / blocks.presets.REFERENCE_HZ
    for up_width, down_width in ((420e-12, 445e-12), (445e-12, 420e-12)):
        folder = pfd_run(tmp_path, up_width, down_width)
        overlap, delay, charge, harmonic = blocks.pfd_lock_figures(DeckCorner(), folder)
        ripple = blocks.ripple_amplitude(harmonic, charge, period, 1e3)
        assert overlap == pytest.approx(420e-12, rel=1e-3)
        assert delay == pytest.approx(300e-12, abs=0.5e-12)
        assert charge == pytest.approx(40e-6 * (down_width - up_width), rel=2e-2)
        assert ripple > 0


def test_pfd_figures_refuse_a_short_or_garbled_run(tmp_path):
    period = 1 / blocks.presets.REFERENCE_HZ
    folder = pfd_run(tmp_path, 420e-12, 445e-12, stop=blocks.PFD_FIRST_EDGE + (blocks.PFD_SETTLE_CYCLES + 0.5) * period)
    with pytest.raises(ValueError):
        blocks.pfd_lock_figures(DeckCorner(), folder)
    (tmp_path / "pfd.txt").write_text(" 0 0 0 0 0 0\n 1e-9 1 1e-9 1 1e-9 1\n")
    with pytest.raises(ValueError):
        blocks.pfd_lock_figures(DeckCorner(), tmp_path)
    (tmp_path / "pfd.txt").unlink()
    with pytest.raises(FileNotFoundError):
        blocks.pfd_lock_figures(DeckCorner(), tmp_path)


def tran_stop(deck):
    words = next(line for line in deck.splitlines() if line.startswith("tran ")).split()
    return float(words[2])


def test_divider_run_reaches_the_latest_divided_edge():
    # the divided edge comes at most 15.5 clock periods after the release, plus the chain's delay
    deck = blocks.divider_deck(DeckCorner())
    assert tran_stop(deck) >= blocks.DIVIDER_RELEASE + 15.5 * blocks.DIVIDER_PERIOD + 1.5e-9
    assert "wrdata divider.txt " + " ".join(f"v({node})" for node in blocks.DIVIDER_NODES) in deck


def test_pfd_run_holds_one_whole_cycle_after_settling():
    period = 1 / blocks.presets.REFERENCE_HZ
    stop = tran_stop(blocks.pfd_deck(DeckCorner(), 0.6))
    start = blocks.PFD_FIRST_EDGE + blocks.PFD_SETTLE_CYCLES * period - period / 4
    # a reference buffer of up to 0.3 ns still leaves the whole cycle inside the run
    assert start + 0.3e-9 + period <= stop < start + 2 * period
