# Drift after calibration

import json
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from tline import drift  # noqa: E402

import drift as drift_bench  # noqa: E402

MIDS = {2: 4.12e9, 3: 4.06e9, 4: 4.00e9, 5: 3.94e9, 6: 3.88e9}


def test_picks_split_the_targets_half_way_between_bands():
    kept = drift.picks(MIDS)
    expected = [(2, 4.09e9, 4.10e9), (3, 4.03e9, 4.09e9), (4, 3.97e9, 4.03e9), (5, 3.91e9, 3.97e9),
                (6, 3.90e9, 3.91e9)]
    assert [code for code, _, _ in kept] == [code for code, _, _ in expected]
    for (_, bottom, top), (_, low, high) in zip(kept, expected):
        assert bottom == pytest.approx(low, rel=1e-12)
        assert top == pytest.approx(high, rel=1e-12)


def test_picks_leave_out_a_band_no_target_reaches():
    kept = drift.picks({1: 4.20e9, **MIDS})
    assert [code for code, _, _ in kept] == [2, 3, 4, 5, 6]
    assert kept[0][2] == pytest.approx(4.10e9)


@pytest.mark.parametrize("mids", [
    {},
    {3: 4.06e9, 4: 4.00e9, 5: 3.94e9, 6: 3.88e9},
    {2: 4.12e9, 3: 4.06e9, 4: 4.00e9, 5: 3.94e9},
    {2: 4.12e9, 4: 4.00e9, 5: 3.94e9, 6: 3.88e9},
    {2: 4.12e9, 3: 4.00e9, 4: 4.06e9, 5: 3.94e9, 6: 3.88e9},
    {**MIDS, 4: float("nan")},
    {**MIDS, 4: "fast"},
    {**MIDS, 4: -4.0e9},
])
def test_picks_reject_tables_that_cannot_decide(mids):
    with pytest.raises(ValueError):
        drift.picks(mids)


def test_margins_read_each_end_against_its_hardest_target():
    results = drift.margins([(4, 3.97e9, 4.03e9)], {4: {"low": 4.07e9, "high": 3.90e9}})
    by_end = {end: (margin, target) for margin, code, target, end in results}
    assert by_end["low"][0] == pytest.approx(100 * 0.04 / 4.03, rel=1e-9)
    assert by_end["low"][1] == pytest.approx(4.03e9)
    assert by_end["high"][0] == pytest.approx(100 * 0.07 / 3.97, rel=1e-9)
    assert by_end["high"][1] == pytest.approx(3.97e9)


def test_margins_go_negative_where_an_end_misses():
    results = drift.margins([(4, 3.97e9, 4.03e9)], {4: {"low": 4.00e9, "high": 3.99e9}})
    by_end = {end: margin for margin, code, target, end in results}
    assert by_end["low"] == pytest.approx(-100 * 0.03 / 4.03, rel=1e-9)
    assert by_end["high"] == pytest.approx(-100 * 0.02 / 3.97, rel=1e-9)


@pytest.mark.parametrize("ends", [
    {},
    {4: {}},
    {4: {"low": 4.07e9}},
    {4: {"low": 4.07e9, "middle": 4.0e9}},
    {4: {"low": 3.90e9, "high": 4.07e9}},
    {4: {"low": None, "high": 3.90e9}},
])
def test_margins_reject_missing_or_swapped_ends(ends):
    with pytest.raises(ValueError):
        drift.margins([(4, 3.97e9, 4.03e9)], ends)


def test_least_takes_the_smallest_in_both_orders():
    small, large = (-0.2, 3, 4.09e9, "low"), (0.5, 4, 3.97e9, "high")
    assert drift.least([small, large]) == small
    assert drift.least([large, small]) == small
    with pytest.raises(ValueError):
        drift.least([])


def test_tuning_ends_scale_each_mid_by_the_measured_ratios():
    mids = {3: 4.06e9, 4: 4.00e9, 5: 3.94e9}
    measured = {3: {"low": 4.06e9 * 1.03, "high": 4.06e9 * 0.97}, 5: {"low": 3.94e9 * 1.01, "high": 3.94e9 * 0.95}}
    ends = drift.tuning_ends([3, 4, 5], mids, measured)
    assert ends[4]["low"] == pytest.approx(4.00e9 * 1.02, rel=1e-12)
    assert ends[4]["high"] == pytest.approx(4.00e9 * 0.96, rel=1e-12)
    assert ends[3] == measured[3]
    assert ends[5]["high"] == pytest.approx(3.94e9 * 0.95, rel=1e-12)


def test_tuning_ends_hold_the_ratio_beyond_the_measured_codes():
    mids = {3: 4.06e9, 4: 4.00e9, 5: 3.94e9}
    ends = drift.tuning_ends([3, 4, 5], mids, {4: {"low": 4.08e9, "high": 3.92e9}})
    assert ends[3]["low"] == pytest.approx(4.06e9 * 1.02, rel=1e-12)
    assert ends[5]["high"] == pytest.approx(3.94e9 * 0.98, rel=1e-12)


@pytest.mark.parametrize("codes, mids, measured", [
    ([4], {4: 4.0e9}, {}),
    ([4, 5], {4: 4.0e9}, {4: {"low": 4.1e9, "high": 3.9e9}}),
    ([4], {4: 4.0e9}, {5: {"low": 4.1e9, "high": 3.9e9}}),
    ([4], {4: 4.0e9}, {4: {"low": 4.1e9}}),
    ([4], {4: 4.0e9}, {4: {"low": float("inf"), "high": 3.9e9}}),
])
def test_tuning_ends_reject_missing_or_garbled_runs(codes, mids, measured):
    with pytest.raises(ValueError):
        drift.tuning_ends(codes, mids, measured)


def shift_table(path, entry):
    name = drift_bench.condition_name(-40, 1.14)
    path.write_text(json.dumps({"corners": {"tt": {name: entry}}}))
    return path


def test_gate_shift_interpolates_in_control_and_code(tmp_path):
    path = shift_table(tmp_path / "shifts.json", {"controls": [0.3, 0.6], "codes": [4, 4],
                                                  "shifts": [[0.01, 0.02], [0.03, 0.0]],
                                                  "slopes": [[0.001, 0.0], [0.0, -0.002]]})
    assert drift_bench.gate_shift("tt", -40, 1.14, 0.45, 4, path) == pytest.approx((0.02, 0.01))
    assert drift_bench.gate_shift("tt", -40, 1.14, 0.1, 6, path) == pytest.approx((0.012, 0.02))
    assert drift_bench.gate_shift("tt", -40, 1.14, 0.9, 2, path) == pytest.approx((0.03, 0.004))
    assert drift_bench.gate_shift("tt", 125, 1.14, 0.45, 4, path) is None
    assert drift_bench.gate_shift("ss_hot", -40, 1.14, 0.45, 4, path) is None


@pytest.mark.parametrize("entry", [
    {"controls": [0.6, 0.3], "codes": [4, 4], "shifts": [[0, 0], [0, 0]], "slopes": [[0, 0], [0, 0]]},
    {"controls": [0.3, 0.6], "codes": [4, 4], "shifts": [[0, 0], [0, 0]]},
    {"controls": [0.3, 0.6], "codes": [4], "shifts": [[0, 0], [0, 0]], "slopes": [[0, 0], [0, 0]]},
    {"controls": [0.3, 0.6], "codes": [4, 4], "shifts": [[0, 0], [0]], "slopes": [[0, 0], [0, 0]]},
])
def test_gate_shift_rejects_a_garbled_table(tmp_path, entry):
    path = shift_table(tmp_path / "shifts.json", entry)
    with pytest.raises(ValueError):
        drift_bench.gate_shift("tt", -40, 1.14, 0.45, 4, path)


def test_hold_level_reads_one_printed_value(tmp_path):
    folder = tmp_path / "vmid"
    folder.mkdir()
    log = folder / "vmid.log"
    log.write_text("Circuit: hold\nv(vmid) = 5.717000e-01\n")
    assert drift_bench.hold_level(folder) == pytest.approx(0.5717)
    for text in ("Circuit: hold\n", "v(vmid) = 5.7e-01\nv(vmid) = 5.8e-01\n", "v(vmid) = 4.2e+00\n"):
        log.write_text(text)
        with pytest.raises(ValueError):
            drift_bench.hold_level(folder)


def gates_record(offsets=(0.0, 0.0)):
    runs = [{"condition": "t-40_v1.14", "temperature": -40, "vdd": 1.14, "code": code, "vctrl": vctrl,
             "levels": [0.17 + 0.01, 0.08 + 0.01], "shift": [0.01, 0.01], "offsets": list(offsets), "drift_ppm": 0.0}
            for code in (3, 4) for vctrl in (0.3, 0.57)]
    return {"corner": "tt", "runs": runs}


def test_drift_gate_shifts_keep_a_settled_start():
    import make_drift_gates
    shifts = make_drift_gates.shifts(gates_record())
    entry = shifts["t-40_v1.14"]
    assert entry["controls"] == [0.3, 0.57]
    assert entry["codes"] == [3.5, 3.5]
    assert entry["shifts"] == [[0.01, 0.01], [0.01, 0.01]]
    assert entry["slopes"] == [[0.0, 0.0], [0.0, 0.0]]


def test_drift_gate_shifts_move_against_a_common_offset():
    import make_drift_gates
    from make_gate_levels import COMMON_SHARE
    shifts = make_drift_gates.shifts(gates_record((0.002 * COMMON_SHARE, 0.002 * COMMON_SHARE)))
    for pair in shifts["t-40_v1.14"]["shifts"]:
        assert pair == pytest.approx([0.008, 0.008], abs=1e-5)


def test_drift_gate_shifts_take_a_slope_in_code():
    import make_drift_gates
    from make_gate_levels import COMMON_SHARE
    record = gates_record()
    for run in record["runs"]:
        offset = (0.001 if run["code"] == 4 else -0.001) * COMMON_SHARE
        run["offsets"] = [offset, offset]
    entry = make_drift_gates.shifts(record)["t-40_v1.14"]
    for pair, slopes in zip(entry["shifts"], entry["slopes"]):
        assert pair == pytest.approx([0.01, 0.01], abs=1e-5)
        assert slopes == pytest.approx([-0.002, -0.002], abs=1e-5)


@pytest.mark.parametrize("garble", [
    lambda record: record.pop("runs"),
    lambda record: record.update(runs=[]),
    lambda record: record["runs"][0].pop("offsets"),
    lambda record: record["runs"][0].update(levels=[0.17]),
    lambda record: record["runs"][0].update(vctrl="mid"),
])
def test_drift_gate_records_reject_garbled_files(tmp_path, garble):
    import make_drift_gates
    record = gates_record()
    garble(record)
    path = tmp_path / "drift_gates.json"
    path.write_text(json.dumps(record))
    with pytest.raises(ValueError):
        make_drift_gates.read_record(path)


def supply_bands(shift):
    """Bands at one supply: chosen cold, run hot slower by shift."""
    cold = {"codes": [2, 3, 4, 5, 6], "frequencies": [[mid * 1.02, mid, mid * 0.98] for mid in MIDS.values()]}
    hot = {"codes": [2, 3, 4, 5, 6], "frequencies": [[mid * (1.02 - shift), mid, mid * 0.98] for mid in MIDS.values()]}
    return cold, hot


@pytest.mark.parametrize("order", [(1.14, 1.26), (1.26, 1.14)])
def test_drift_cases_take_the_harder_supply_in_both_orders(order):
    sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
    import make_drift_cases
    bands = {}
    for vdd, shift in zip(order, (0.001, 0.012)):
        bands[make_drift_cases.COLD, vdd], bands[make_drift_cases.HOT, vdd] = supply_bands(shift)
    (margin, code, target, end), vdd = make_drift_cases.hardest(bands, make_drift_cases.COLD, make_drift_cases.HOT)
    assert vdd == order[1]
    assert (code, end) == (6, "low")
    assert margin == pytest.approx(100 * (3.88e9 * 1.008 - 3.91e9) / 3.91e9, rel=1e-9)


def test_steps_miss_counts_steps_a_cycle():
    assert drift_bench.steps_miss("run", 4.0e9, 4.5e-12, 50) is None
    assert "49.4 steps" in drift_bench.steps_miss("run", 4.5e9, 4.5e-12, 50)
    assert drift_bench.steps_miss("run", 4.0e9, 2.25e-12, 100) is None
    assert drift_bench.steps_miss("run", 4.0e9, 4.5e-12, 100) is not None
    for garbled in (float("nan"), 0.0, -4.0e9):
        assert drift_bench.steps_miss("run", garbled, 4.5e-12, 50) is not None


class FakeCorner:
    """Enough of a signoff corner for the bench to write decks."""

    def __init__(self, folder, name="ss_hot"):
        self.name, self.vdd, self.folder = name, 1.2, folder

    def includes(self):
        return "* no includes"


def model_frequency(temperature, vdd, code, vctrl):
    """Settled frequency of a made-up oscillator: faster cold and at low control."""
    hold = 0.5705 if vdd < 1.2 else 0.6325
    middle = 4.25e9 - 65e6 * code - (25e6 if temperature > 0 else 0.0) + (10e6 if vdd > 1.2 else 0.0)
    return middle * (1 - 0.09 * (vctrl - hold))


def deck_key(deck):
    code, vctrl = re.search(r"code (\d+), control (\S+) V", deck).groups()
    temperature = int(re.search(r"^\.temp (\S+)", deck, re.MULTILINE).group(1))
    vdd = float(re.search(r"^vdd vdd 0 (\S+)", deck, re.MULTILINE).group(1))
    step = float(re.search(r"^tran (\S+)", deck, re.MULTILINE).group(1))
    return (temperature, vdd, int(code), float(vctrl)), step


def test_bench_runs_each_key_once_and_removes_the_step_error(tmp_path, monkeypatch, capsys):
    names = []

    def run_all(corner, decks, workers):
        names.extend(decks)
        return {name: deck for name, deck in decks.items()}

    def settled_run(deck):
        key, step = deck_key(deck)
        # a step error that goes as the step squared, and differs with temperature and control
        error = (0.002 if key[0] < 0 else -0.001) * (1 + key[3]) * (step / 5e-12) ** 2
        return {"frequency": model_frequency(*key) * (1 + error), "drift_ppm": 0.0, "offset_p": 0.0, "offset_n": 0.0}

    monkeypatch.setattr(drift_bench.spice, "Corner", lambda: FakeCorner(tmp_path))
    monkeypatch.setattr(drift_bench.spice, "run_all", run_all)
    monkeypatch.setattr(drift_bench.spice, "simulation_minutes", lambda: 0.0)
    monkeypatch.setattr(drift_bench.oscillator, "settled_run", settled_run)
    monkeypatch.setattr(drift_bench, "hold_level",
                        lambda deck: 0.5705 if "vdd vdd 0 1.14" in deck else 0.6325)
    drift_bench.main()
    printed = capsys.readouterr().out

    assert len(names) == len(set(names))
    steps = [name for name in names if name.startswith("step_")]
    assert len(steps) == 12
    assert all(name[len("step_"):] in names for name in steps)

    # the least margin from the made-up oscillator's own frequencies
    expected = []
    for vdd in drift_bench.SUPPLIES:
        hold = {temperature: 0.5705 if vdd < 1.2 else 0.6325 for temperature in drift_bench.TEMPERATURES}
        for chosen, running in ((-40, 125), (125, -40)):
            kept = drift.picks({code: model_frequency(chosen, vdd, code, hold[chosen]) for code in range(16)
                                if 3.7e9 < model_frequency(chosen, vdd, code, hold[chosen]) < 4.3e9})
            ends = {code: {end: model_frequency(running, vdd, code, drift_bench.end_control(end, vdd))
                           for end in ("low", "high")} for code, _, _ in kept}
            expected.append(drift.least(drift.margins(kept, ends))[0])
    figure = float(re.search(r"^drift_margin_pct = (\S+)", printed, re.MULTILINE).group(1))
    assert figure == pytest.approx(min(expected), abs=2e-4)
    assert re.search(r"^drift_runs = (\d+)", printed, re.MULTILINE).group(1) == str(len(names) - 4)
