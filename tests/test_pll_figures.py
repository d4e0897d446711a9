# tline_pll run figures

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches/pll"))

from figures import (  # noqa: E402
    Waves,
    binary_of_gray,
    counter_agreement,
    level,
    summary,
    toggles,
    word,
)

VDD = 1.2
STEP = 10e-12


def square(time, period, delay=0.0, stop=None):
    """A full-swing square wave with 20 ps edges, low before delay and after stop."""
    phase = np.mod(time - delay, period) / period
    wave = np.where(phase < 0.5, VDD, 0.0)
    wave = np.where(time < delay, 0.0, wave)
    if stop is not None:
        wave = np.where(time > stop, 0.0, wave)
    return np.convolve(wave, np.ones(2) / 2, mode="same")


def counter_waves(time, edges, width=10, gray=True, swap=False):
    """Counter bits, least significant first, stepping 300 ps after each edge."""
    counts = np.searchsorted(np.asarray(edges) + 300e-12, time, side="right")
    codes = counts ^ (counts >> 1) if gray else counts
    bits = [np.where((codes >> bit) & 1, VDD, 0.0) for bit in range(width)]
    return bits[::-1] if swap else bits


def test_level_decides_and_refuses_mid_rail():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 0.6, 1.2])
    assert level(time, value, VDD, 0.0) == 0
    assert level(time, value, VDD, 2.0) == 1
    with pytest.raises(ValueError, match="undecided"):
        level(time, value, VDD, 1.0)
    with pytest.raises(ValueError, match="outside"):
        level(time, value, VDD, 3.0)


def test_word_is_most_significant_first():
    assert word([1, 0, 0, 0]) == 8
    assert word([0, 0, 0, 1]) == 1
    with pytest.raises(ValueError):
        word([1, 2])


def test_gray_decoding_known_answers():
    assert [binary_of_gray(code) for code in (0, 1, 3, 2, 6, 7, 5, 4, 12)] == list(range(9))
    assert binary_of_gray(0b1000000000) == 1023
    with pytest.raises(ValueError):
        binary_of_gray(-1)


def test_counter_agreement_known_answer():
    time = np.arange(0, 200e-9, STEP)
    fb = square(time, 8e-9, delay=30e-9)
    edges = np.arange(30e-9, 200e-9, 8e-9)
    edges_seen, reading, expected, wrong = counter_agreement(time, fb, counter_waves(time, edges), VDD, 20e-9)
    assert edges_seen == edges.size == 22
    assert reading == expected == 22
    assert wrong == 0


def test_counter_agreement_catches_a_halved_count_and_swapped_bits():
    time = np.arange(0, 200e-9, STEP)
    fb = square(time, 8e-9, delay=30e-9)
    edges = np.arange(30e-9, 200e-9, 8e-9)
    halved = counter_waves(time, edges[::2])
    assert counter_agreement(time, fb, halved, VDD, 20e-9)[3] > 5
    swapped = counter_waves(time, edges, swap=True)
    assert counter_agreement(time, fb, swapped, VDD, 20e-9)[3] > 5
    plain = counter_waves(time, edges, gray=False)
    assert counter_agreement(time, fb, plain, VDD, 20e-9)[3] > 5


def test_counter_agreement_ignores_edges_before_start_and_fails_without_edges():
    time = np.arange(0, 200e-9, STEP)
    fb = square(time, 8e-9, delay=30e-9)
    edges = np.arange(30e-9, 200e-9, 8e-9)
    late = edges[edges > 100e-9]
    assert counter_agreement(time, fb, counter_waves(time, late), VDD, 100e-9)[:3] == (late.size, late.size, late.size)
    with pytest.raises(ValueError, match="never rises"):
        counter_agreement(time, np.zeros_like(time), counter_waves(time, []), VDD, 20e-9)


def test_toggles_counts_edges_and_swing():
    time = np.arange(0, 100e-9, 5e-12)
    clock = square(time, 0.25e-9)
    assert toggles(time, clock, VDD, time[-1]) == (80, 80)
    small = 0.6 + 0.4 * np.sin(2 * np.pi * 4e9 * time)
    assert toggles(time, small, VDD, time[-1]) == (80, 0)
    assert toggles(time, np.full_like(time, VDD), VDD, time[-1]) == (0, 0)
    late = np.where(time > 90e-9, clock, 0.0)
    assert toggles(time, late, VDD, time[-1]) == (40, 40)


def synthetic_run(code=8, swap_bits=False, drop=None):
    """Waveforms of a run from reset release at 2 ns with 125 MHz reference edges at 4 ns."""
    period = 8e-9
    time = np.arange(0, 164e-9, STEP)
    ones = np.full_like(time, VDD)
    zeros = np.zeros_like(time)
    columns = {"time": time, "v(ref)": square(time, period, delay=4e-9)}
    rise = 4e-9 + 3 * period + 0.3e-9
    columns["v(xpll.rstb)"] = np.where(time > rise, VDD, 0.0)
    columns["v(xpll.en)"] = np.where(time > rise, VDD, 0.0)
    columns["v(xpll.hold)"] = ones
    bits = [(code >> bit) & 1 for bit in (3, 2, 1, 0)]
    if swap_bits:
        bits = bits[::-1]
    for bit, value in zip((3, 2, 1, 0), bits):
        columns[f"v(xpll.b{bit})"] = ones if value else zeros
    fb = square(time, period, delay=rise + 4e-9)
    columns["v(xpll.fb)"] = fb
    edges = np.arange(rise + 4e-9, time[-1], period)
    counter = [f"v(xpll.xctrl.div_gray_{bit}_)" for bit in range(10)]
    for name, wave in zip(counter, counter_waves(time, edges)):
        columns[name] = wave
    for bit in range(8):
        columns[f"v(reg_rdata_{bit})"] = np.where(time > 30e-9, VDD if bit == 2 else 0.0, 0.0)
    columns["v(lock)"] = zeros
    columns["v(cal_fail)"] = zeros
    for index in range(8):
        columns[f"v(clk_{index})"] = square(time, 0.25e-9) if index != 5 else ones
    columns["v(xpll.vctrl)"] = np.full_like(time, 0.6)
    columns["i(vdd)"] = np.full_like(time, -20e-3)
    if drop:
        del columns[drop]
    return Waves(columns), counter


def test_summary_known_answer():
    waves, counter = synthetic_run()
    result = summary(waves, VDD, 8e-9, 2e-9, counter, {"status": 60e-9, "status in reset": 20e-9})
    assert result["band_code_after_release"] == result["band_code_at_end"] == 8
    assert result["band_code_changes"] == 0
    assert result["hold_after_release"] == result["hold_at_end"] == 1
    assert result["div_rstb_rise_cycles"] == pytest.approx(3.04, abs=0.01)
    assert result["fb_rising_edges"] == result["counter_last_reading"] == 17
    assert result["counter_readings_wrong"] == 0
    assert result["read status at 60.0 ns"] == "0x04"
    assert result["read status in reset at 20.0 ns"] == "0x00"
    assert result["clk_0_full_swings_last_20ns"] == result["clk_0_edges_last_20ns"] == 80
    assert result["clk_5_edges_last_20ns"] == 0
    assert result["supply_power_mw_last_20ns"] == pytest.approx(24.0)


def test_summary_reads_the_bank_code_in_its_own_order():
    waves, counter = synthetic_run(code=1)
    assert summary(waves, VDD, 8e-9, 2e-9, counter, {})["band_code_after_release"] == 1
    waves, counter = synthetic_run(code=1, swap_bits=True)
    assert summary(waves, VDD, 8e-9, 2e-9, counter, {})["band_code_after_release"] == 8


@pytest.mark.parametrize("vector", ["v(xpll.fb)", "v(xpll.b2)", "v(xpll.xctrl.div_gray_3_)", "v(clk_7)", "i(vdd)"])
def test_summary_fails_on_a_missing_vector(vector):
    waves, counter = synthetic_run(drop=vector)
    with pytest.raises(ValueError, match="no vector"):
        summary(waves, VDD, 8e-9, 2e-9, counter, {})


def test_summary_fails_on_a_garbled_level():
    waves, counter = synthetic_run()
    waves.columns["v(xpll.hold)"] = np.full_like(waves.time, 0.6)
    with pytest.raises(ValueError, match="undecided"):
        summary(waves, VDD, 8e-9, 2e-9, counter, {})


def test_waves_need_a_time_scale():
    with pytest.raises(ValueError, match="time"):
        Waves({"v(ref)": np.zeros(3)})


def test_summary_of_a_run_still_going_names_what_is_missing():
    waves, counter = synthetic_run()
    for name in list(waves.columns):
        waves.columns[name] = waves.columns[name][waves.time < 30e-9]
    waves.time = waves.columns["time"]
    result = summary(waves, VDD, 8e-9, 2e-9, counter, {}, partial=True)
    assert result["band_code_after_release"] == 8
    assert result["counter figures"].startswith("not measured yet")
    with pytest.raises(ValueError):
        summary(waves, VDD, 8e-9, 2e-9, counter, {})
