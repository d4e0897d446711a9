# Taps bench tests

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import taps  # noqa: E402

PERIOD = 250e-12
PS = 1e-12
START = 7e-9

TT = {"SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27", "SIGNOFF_QLINE": "11"}
SS_HOT = {"SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.14", "SIGNOFF_TEMP": "125", "SIGNOFF_QLINE": "10"}
SS_COLD = dict(SS_HOT, SIGNOFF_TEMP="-40")
FF_COLD = {"SIGNOFF_PROCESS": "ff", "SIGNOFF_VDD": "1.26", "SIGNOFF_TEMP": "-40", "SIGNOFF_QLINE": "12"}
FF_WCS = dict(FF_COLD, SIGNOFF_QLINE="10")


class Corner:
    name = "tt"
    vdd = 1.2

    def includes(self):
        return ".include header.spice"


def trains(shifts, cycles=8):
    """clk0 through the window, and taps whose delay from it steps by shift at the window's middle."""
    reference = START + PERIOD / 4 + np.arange(cycles) * PERIOD
    lists = [reference]
    for delay, shift in shifts:
        lists.append(reference + delay + shift * (reference >= START + taps.WINDOW / 2))
    return lists


# starts by condition

@pytest.mark.parametrize("environment, key", [
    (TT, ("tt", 1.2, 27, 11)), (SS_HOT, ("ss", 1.14, 125, 10)),
    (FF_COLD, ("ff", 1.26, -40, 12)), (SS_COLD, ("ss", 1.14, -40, 10))])
def test_each_locked_condition_takes_its_own_start(environment, key):
    print(f"condition {key}")
    assert taps.start_for(taps.condition(environment)) == taps.STARTS[key]


def test_cold_slow_run_differs_from_ss_hot():
    assert taps.start_for(taps.condition(SS_COLD)) != taps.start_for(taps.condition(SS_HOT))


def test_unlisted_condition_takes_the_longest_start():
    start, sped_up = taps.start_for(taps.condition(FF_WCS))
    assert (start, sped_up) == taps.OTHER_START and not sped_up
    assert start >= max(entry[0] for entry in taps.STARTS.values())


def test_speedup_ends_before_every_window():
    for key, (start, sped_up) in taps.STARTS.items():
        if sped_up:
            assert taps.SPEEDUP_HOLD < taps.SPEEDUP_END <= start, key


def test_condition_reads_signed_and_decimal_numbers():
    assert taps.condition(dict(SS_COLD, SIGNOFF_TEMP="-40.0")) == ("ss", 1.14, -40.0, 10.0)


def test_condition_fails_without_qline():
    environment = dict(TT)
    del environment["SIGNOFF_QLINE"]
    with pytest.raises(ValueError, match="SIGNOFF_QLINE"):
        taps.condition(environment)


def test_condition_fails_on_a_garbled_temperature():
    with pytest.raises(ValueError, match="not a number"):
        taps.condition(dict(TT, SIGNOFF_TEMP="hot"))


# deck

def test_sped_up_deck_holds_a_source_across_each_stage():
    deck = taps.deck(Corner(), 4, 5e-9, True)
    sources = re.findall(r"^bspeedup\S+ (\S+) (\S+) i=v\((\S+),(\S+)\)\*v\(speedup\)\*(\S+)$", deck, re.M)
    assert len(sources) == 8 * len(taps.STAGES)
    assert all(node_in == left and node_out == right for node_in, node_out, left, right, _ in sources)
    assert {float(siemens) for *_, siemens in sources} == {taps.SPEEDUP_SIEMENS}
    assert ("xo.xrec5.slice", "xo.rec5") in {(node_in, node_out) for node_in, node_out, *_ in sources}
    assert f"pwl(0 1 {taps.SPEEDUP_HOLD} 1 {taps.SPEEDUP_END} 0)" in deck


def test_plain_deck_has_no_speedup_and_runs_its_own_window():
    deck = taps.deck(Corner(), 4, 9e-9, False)
    assert "speedup" not in deck
    assert f"tran {taps.STEP} {9e-9 + taps.WINDOW} {9e-9} {taps.STEP}" in deck


# edge drift

def test_window_holds_four_cycles_a_half():
    assert np.count_nonzero(trains([])[0] < START + taps.WINDOW / 2) == 4


def test_edge_drift_reads_the_change_between_halves():
    name, drift = taps.edge_drift(trains([(2 * PS, 0.0), (5 * PS, 0.2 * PS)]), START)
    assert name == "clk2" and drift == pytest.approx(0.2 * PS, rel=1e-6)


def test_edge_drift_keeps_the_sign():
    assert taps.edge_drift(trains([(5 * PS, -0.15 * PS)]), START)[1] == pytest.approx(-0.15 * PS, rel=1e-6)


def test_edge_drift_splits_at_its_own_start():
    with pytest.raises(ValueError, match="too few"):
        taps.edge_drift(trains([(5 * PS, -0.15 * PS)]), START - taps.WINDOW / 2)


@pytest.mark.parametrize("order", [1, -1])
def test_edge_drift_picks_the_worst_in_either_order(order):
    shifts = [(3 * PS, 0.1 * PS), (4 * PS, -0.3 * PS)][::order]
    name, drift = taps.edge_drift(trains(shifts), START)
    assert drift == pytest.approx(-0.3 * PS, rel=1e-6)
    assert name == ("clk2" if order == 1 else "clk1")


def test_edge_drift_fails_with_a_half_too_short():
    edges = [edges[:5] for edges in trains([(2 * PS, 0.0)])]
    with pytest.raises(ValueError, match="too few"):
        taps.edge_drift(edges, START)


def test_deck_saves_each_tail_saturation_voltage():
    deck = taps.deck(Corner(), 4, 5e-9, True)
    save = next(line for line in deck.splitlines() if line.startswith(".save"))
    assert save.split()[1] == "all"
    for index in range(8):
        assert f"@n.xo.xrec{index}.xmt.nsg13_lv_nmos[vdss]" in save
        assert f"v(xo.xrec{index}.tail)" in deck


# spine peak

def spines(peaks, samples=49):
    phase = np.linspace(0, 4 * np.pi, samples)
    return [0.5 * peak * (1 - np.cos(phase)) for peak in peaks]


def test_spine_peak_is_a_share_of_vdd():
    print("spine peaks 1.14 and 1.10 V at vdd 1.14 V")
    assert taps.spine_peak(spines([1.14, 1.10]), 1.14) == pytest.approx(100 * 1.10 / 1.14)


@pytest.mark.parametrize("order", [1, -1])
def test_spine_peak_picks_the_least_in_either_order(order):
    assert taps.spine_peak(spines([1.2, 1.02, 1.17][::order]), 1.2) == pytest.approx(85.0)


@pytest.mark.parametrize("clocks", [[], [np.array([0.5])], [np.array([0.1, np.nan, 1.1])]])
def test_spine_peak_fails_on_missing_or_garbled_spines(clocks):
    with pytest.raises(ValueError):
        taps.spine_peak(clocks, 1.2)


# tail margin

TAIL_TIME = np.linspace(0, 1e-9, 101)
TAIL_EDGES = np.array([0.0, 0.25e-9, 0.5e-9, 0.75e-9, 1e-9])


def ripple(level):
    return level + 0.05 * np.sin(2 * np.pi * 4e9 * TAIL_TIME)


def test_tail_margin_is_the_cycle_mean_of_vds_less_vdsat():
    print("drain 0.30 V over a saturation voltage of 0.22 V with a ripple")
    name, margin = taps.tail_margin(TAIL_TIME, [ripple(0.30)], [np.full_like(TAIL_TIME, 0.22)], TAIL_EDGES)
    assert name == "xrec0.xmt" and margin == pytest.approx(0.08, abs=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_tail_margin_picks_the_least_in_either_order(order):
    drains = [ripple(0.35), ripple(0.21)][::order]
    saturations = [np.full_like(TAIL_TIME, 0.25)] * 2
    name, margin = taps.tail_margin(TAIL_TIME, drains, saturations, TAIL_EDGES)
    assert margin == pytest.approx(-0.04, abs=1e-4)
    assert name == ("xrec1.xmt" if order == 1 else "xrec0.xmt")


def test_tail_margin_keeps_the_sign_of_a_tail_in_triode():
    name, margin = taps.tail_margin(TAIL_TIME, [ripple(0.18)], [np.full_like(TAIL_TIME, 0.25)], TAIL_EDGES)
    assert margin == pytest.approx(-0.07, abs=1e-4)


def test_tail_margin_fails_on_missing_or_garbled_tails():
    with pytest.raises(ValueError):
        taps.tail_margin(TAIL_TIME, [ripple(0.3)], [], TAIL_EDGES)
    with pytest.raises(ValueError):
        taps.tail_margin(TAIL_TIME, [], [], TAIL_EDGES)
    broken = ripple(0.3)
    broken[40] = np.nan
    with pytest.raises(ValueError):
        taps.tail_margin(TAIL_TIME, [broken], [np.full_like(TAIL_TIME, 0.2)], TAIL_EDGES)


# latency

LINE = START + np.arange(8) * PERIOD


def test_latency_reads_line_crossing_to_spine():
    print("spine edges 200 ps after each line crossing")
    assert taps.latency(LINE, LINE + 200 * PS) == pytest.approx(200 * PS)


def test_latency_is_not_the_spine_edge_before_the_crossing():
    assert taps.latency(LINE, LINE[1:] - 50 * PS) == pytest.approx(200 * PS)


def test_latency_skips_spine_edges_outside_the_crossings():
    spine = np.concatenate([[LINE[0] - 30 * PS], LINE + 120 * PS])
    assert taps.latency(LINE, spine) == pytest.approx(120 * PS)


@pytest.mark.parametrize("line, spine", [(LINE[:1], LINE + 100 * PS), (LINE, np.array([])),
                                         (LINE, LINE[:1] - 10 * PS)])
def test_latency_fails_without_edges_to_pair(line, spine):
    with pytest.raises(ValueError):
        taps.latency(line, spine)


# modes

def test_an_unknown_mode_fails():
    with pytest.raises(SystemExit, match="usage"):
        taps.main(["nominals"])
