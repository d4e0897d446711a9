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


def test_divide_ok_skips_a_divided_edge_before_the_first_tap_edge(tmp_path):
    divider_run(tmp_path, 32, 2)
    rows = (tmp_path / "divider.txt").read_text().splitlines()
    time = np.array([float(row.split()[0]) for row in rows])
    early = time < osc.SETTLE + 60e-12
    (tmp_path / "divider.txt").write_text("\n".join(
        f" {stamp:.12e} 0.0 {stamp:.12e} {VDD if stamp > osc.SETTLE + 20e-12 else 0.0}" if inside else row
        for stamp, inside, row in zip(time, early, rows)) + "\n")
    assert osc.divide_ok(tmp_path, VDD)
    (tmp_path / "divider.txt").write_text("\n".join(f" {stamp:.12e} 0.0 {stamp:.12e} 0.0" for stamp in time) + "\n")
    assert not osc.divide_ok(tmp_path, VDD)


@pytest.mark.parametrize("corner, code", [(corner, code) for corner in ("tt", "ss_hot", "ff_cold") for code in (0, 15)])
def test_divider_runs_last_past_the_window_and_the_count(corner, code):
    first_edge = osc.FIRST_DIVIDED_EDGE[corner][code]
    assert 1 <= osc.EDGES_LEFT[corner][code] <= 8
    assert 0 < first_edge < osc.LATE_CHAIN_START
    for frequency in (3.4e9, 4.4e9):
        stop = osc.divider_stop(frequency, first_edge)
        assert stop >= osc.SETTLE + osc.TUNING_WINDOW
        assert stop == pytest.approx(max(first_edge + 32 / frequency, osc.SETTLE + osc.TUNING_WINDOW))
        assert osc.divider_stop(frequency) == pytest.approx(osc.LATE_CHAIN_START + 50 / frequency)
    assert osc.divider_stop(3.4e9, first_edge) > osc.divider_stop(4.4e9, first_edge)


def chain_state(levels):
    """Outputs of both TSPC stages and the three flops from the chain's start levels."""
    return [1 - levels["xdiv2a.fb"], 1 - levels["xdiv2b.fb"]] + [levels[f"xdiv8.x{index}.net5"] for index in (1, 2, 3)]


def edges_to_divided_edge(state):
    """ck0 rising edges until the ripple chain's output rises, from its five outputs."""
    state = list(state)
    for edge in range(1, 65):
        # each stage toggles on its clock's rise: ck0, div2, div4, then each flop on the one before falling
        before = list(state)
        state[0] ^= 1
        if state[0] > before[0]:
            state[1] ^= 1
        if state[1] > before[1]:
            state[2] ^= 1
        if state[2] < before[2]:
            state[3] ^= 1
        if state[3] < before[3]:
            state[4] ^= 1
        if state[4] > before[4]:
            return edge
    raise AssertionError("no divided edge in 64 ck0 edges")


@pytest.mark.parametrize("edges_left", [1, 2, 3, 4, 5, 8, 17, 31, 32])
def test_chain_levels_put_the_divided_edge_where_asked(edges_left):
    levels = osc.chain_levels(edges_left)
    assert set(levels.values()) <= {0, 1}
    assert edges_to_divided_edge(chain_state(levels)) == edges_left


def test_chain_levels_one_edge_before_a_divided_edge():
    levels = osc.chain_levels(1)
    assert chain_state(levels) == [0, 0, 1, 1, 0]
    # ck0 high: the first stage holds n1 low and n2 at its output; div2 low: the second precharges n2
    assert (levels["xdiv2a.n1"], levels["xdiv2a.n2"]) == (0, 0)
    assert (levels["xdiv2b.n1"], levels["xdiv2b.n2"]) == (0, 1)
    # every flop's clock is low, so each master already holds its next state
    assert [levels[f"xdiv8.x{index}.net6"] for index in (1, 2, 3)] == [1, 1, 0]


@pytest.mark.parametrize("edges_left", [0, 33, -1])
def test_chain_levels_reject_a_count_outside_the_chain(edges_left):
    with pytest.raises(ValueError):
        osc.chain_levels(edges_left)


class Corner:
    name = "tt"
    vdd = VDD

    def includes(self):
        return "* includes"


def tran_words(deck):
    tran = [line.split() for line in deck.splitlines() if line.startswith("tran ")]
    assert len(tran) == 1
    return [float(word) for word in tran[0][1:]]


@pytest.mark.parametrize("code, frequency", [(0, 4.397e9), (15, 3.454e9)])
def test_divider_deck_starts_the_chain_preset_and_out_of_reset(code, frequency):
    step = osc.TUNING_STEP
    first_edge = osc.FIRST_DIVIDED_EDGE["tt"][code]
    deck = osc.divider_deck(Corner(), code, 0.3, frequency, step, osc.EDGES_LEFT["tt"][code], first_edge)
    assert tran_words(deck) == pytest.approx([step, osc.divider_stop(frequency, first_edge), 0, step], rel=1e-3)
    assert f"vrst rst_in 0 {VDD}" in deck.splitlines()
    assert "pwl" not in deck
    preset = [line for line in deck.splitlines() if line.startswith(".ic v(xdiv2a.")]
    assert len(preset) == 1 and "v(xdiv8.x3.net5)=0" in preset[0] and f"v(xdiv8.x1.net5)={VDD:.4g}" in preset[0]
    assert "divider.txt v(clk0) v(fb)" in deck


def test_divider_deck_without_a_preset_starts_from_the_reset():
    deck = osc.divider_deck(Corner(), 0, 0.3, 3.9e9)
    assert f"pwl(0 0 {osc.RESET_RELEASE}" in deck
    assert ".ic v(xdiv" not in deck
    assert tran_words(deck)[1] == pytest.approx(osc.divider_stop(3.9e9), rel=1e-3)


def test_divider_deck_needs_both_halves_of_a_preset():
    with pytest.raises(ValueError):
        osc.divider_deck(Corner(), 0, 0.3, 3.9e9, osc.TUNING_STEP, edges_left=2)
    with pytest.raises(ValueError):
        osc.divider_deck(Corner(), 0, 0.3, 3.9e9, osc.TUNING_STEP, first_edge=2e-9)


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
