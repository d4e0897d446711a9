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


def step_error(key, step):
    """A step error that goes as the step squared and differs with temperature, control and band."""
    temperature, vdd, code, vctrl = key
    return (0.002 if temperature < 0 else -0.001) * (1 + vctrl) * (1 + 0.1 * code) * (step / 5e-12) ** 2


def fake_bench(tmp_path, monkeypatch, steps, table=None, moved=None):
    """The bench on the made-up oscillator; returns the deck names run and the printed text. moved
    adds to the step error of one key at the fine step."""
    names = []
    folder = tmp_path / ("steps" if steps else "ci")
    folder.mkdir(exist_ok=True)

    def run_all(corner, decks, workers):
        names.extend(decks)
        return {name: deck for name, deck in decks.items()}

    def settled_run(deck):
        key, step = deck_key(deck)
        error = step_error(key, step)
        if moved and key == moved[0] and step < drift_bench.STEP:
            error += moved[1]
        return {"frequency": model_frequency(*key) * (1 + error), "drift_ppm": 0.0, "offset_p": 0.0, "offset_n": 0.0}

    monkeypatch.setattr(drift_bench.spice, "Corner", lambda: FakeCorner(folder))
    monkeypatch.setattr(drift_bench.spice, "run_all", run_all)
    monkeypatch.setattr(drift_bench.spice, "simulation_minutes", lambda: 0.0)
    monkeypatch.setattr(drift_bench.oscillator, "settled_run", settled_run)
    monkeypatch.setattr(drift_bench, "hold_level", lambda deck: 0.5705 if "vdd vdd 0 1.14" in deck else 0.6325)
    monkeypatch.setattr(drift_bench, "STEPS", steps)
    monkeypatch.setattr(drift_bench, "STEP_FACTORS", table or tmp_path / "no_table.json")
    return names, folder


def model_margin():
    """The least margin from the made-up oscillator's own frequencies."""
    expected = []
    for vdd in drift_bench.SUPPLIES:
        hold = 0.5705 if vdd < 1.2 else 0.6325
        for chosen, running in ((-40, 125), (125, -40)):
            kept = drift.picks({code: model_frequency(chosen, vdd, code, hold) for code in range(16)
                                if 3.7e9 < model_frequency(chosen, vdd, code, hold) < 4.3e9})
            ends = {code: {end: model_frequency(running, vdd, code, drift_bench.end_control(end, vdd))
                           for end in ("low", "high")} for code, _, _ in kept}
            expected.append(drift.least(drift.margins(kept, ends))[0])
    return min(expected)


def printed(text, name):
    return float(re.search(rf"^{name} = (\S+)", text, re.MULTILINE).group(1))


def step_table_from(folder, tmp_path):
    """The step table that the generator writes from a steps run's record."""
    import make_drift_steps
    record = make_drift_steps.read_record(folder / "drift_steps.json")
    path = tmp_path / "drift_steps.json"
    path.write_text(json.dumps({"corners": {record["corner"]: make_drift_steps.factors(record)}}))
    return path


def test_steps_run_takes_every_key_at_both_steps(tmp_path, monkeypatch, capsys):
    names, folder = fake_bench(tmp_path, monkeypatch, steps=True)
    drift_bench.main()
    text = capsys.readouterr().out
    print("steps run:", len(names), "decks")

    assert len(names) == len(set(names))
    coarse = [name for name in names if name.startswith("f_")]
    fine = [name for name in names if name.startswith("step_")]
    assert sorted(fine) == sorted(f"step_{name}" for name in coarse)
    assert printed(text, "drift_margin_pct") == pytest.approx(model_margin(), abs=1e-6)
    assert printed(text, "drift_runs") == len(coarse) + len(fine)
    record = json.loads((folder / "drift_steps.json").read_text())
    assert record["every_key"] is True and len(record["runs"]) == len(coarse)


def test_ci_run_takes_the_table_and_checks_its_largest_error(tmp_path, monkeypatch, capsys):
    names, folder = fake_bench(tmp_path, monkeypatch, steps=True)
    drift_bench.main()
    table = step_table_from(folder, tmp_path)
    capsys.readouterr()
    names, _ = fake_bench(tmp_path, monkeypatch, steps=False, table=table)
    drift_bench.main()
    text = capsys.readouterr().out
    print("CI run:", len(names), "decks")

    assert len(names) == len(set(names))
    fine = [name for name in names if name.startswith("step_")]
    assert len(fine) == 1
    keys = [deck_key_of(name) for name in names if name.startswith("f_")]
    worst = max(keys, key=lambda key: abs(step_error(key, drift_bench.STEP)))
    assert fine == [f"step_{drift_bench.run_name(worst)}"]
    assert printed(text, "drift_margin_pct") == pytest.approx(model_margin(), abs=1e-6)
    assert printed(text, "drift_runs") == len(names) - 4
    assert printed(text, "drift_check_change_pct") == pytest.approx(0.0, abs=1e-9)


def deck_key_of(name):
    """The key of a coarse run's name, with the control to the millivolt."""
    temperature, vdd, code, millivolts = re.fullmatch(r"f_t([-+]\d+)_v(\S+)_c(\d+)_(\d+)mv", name).groups()
    return int(temperature), float(vdd), int(code), int(millivolts) / 1000


def test_ci_run_fails_on_a_stale_table(tmp_path, monkeypatch, capsys):
    names, folder = fake_bench(tmp_path, monkeypatch, steps=True)
    drift_bench.main()
    table = step_table_from(folder, tmp_path)
    names, _ = fake_bench(tmp_path, monkeypatch, steps=False, table=table)
    drift_bench.main()
    check = next(name for name in names if name.startswith("step_"))
    key = next(key for key in drift_bench.step_table("ss_hot", table) if f"step_{drift_bench.run_name(key)}" == check)
    bound = drift_bench.check_bound(drift_bench.step_table("ss_hot", table), key)
    capsys.readouterr()

    # move the fine run's frequency, which moves the factor by four thirds of that
    for sign in (1, -1):
        fake_bench(tmp_path, monkeypatch, steps=False, table=table, moved=(key, sign * 1.5 * bound))
        with pytest.raises(SystemExit, match="stale, run make drift-steps"):
            drift_bench.main()
    capsys.readouterr()
    fake_bench(tmp_path, monkeypatch, steps=False, table=table, moved=(key, 0.5 * bound))
    drift_bench.main()
    assert abs(printed(capsys.readouterr().out, "drift_check_change_pct")) < 100 * bound


def test_ci_run_fails_naming_the_target_without_a_factor(tmp_path, monkeypatch):
    names, folder = fake_bench(tmp_path, monkeypatch, steps=True)
    drift_bench.main()
    table = step_table_from(folder, tmp_path)
    record = json.loads(table.read_text())
    entries = record["corners"]["ss_hot"]["t+125_v1.26"]
    record["corners"]["ss_hot"]["t+125_v1.26"] = [entry for entry in entries if entry["vctrl"] > 0.5]
    table.write_text(json.dumps(record))
    names, _ = fake_bench(tmp_path, monkeypatch, steps=False, table=table)
    with pytest.raises(SystemExit, match="no step factor for f_t\\+125_v1.26_c.*run make drift-steps"):
        drift_bench.main()
    assert not [name for name in names if name.startswith("f_t+125_v1.26") and name.endswith("_300mv")]


def table_entry(code, vctrl, factor, temperature=-40, vdd=1.26):
    return {"temperature": temperature, "vdd": vdd, "code": code, "vctrl": vctrl,
            "coarse": 4.0e9, "fine": 4.0e9, "factor": factor}


def test_step_table_reads_each_key_and_rejects_a_garbled_one(tmp_path):
    path = tmp_path / "steps.json"
    assert drift_bench.step_table("tt", path) == {}
    good = [table_entry(2, 0.3, 1.004), table_entry(5, 0.3, 1.001)]
    path.write_text(json.dumps({"corners": {"tt": {"t-40_v1.26": good}}}))
    table = drift_bench.step_table("tt", path)
    assert table[(-40, 1.26, 2, 0.3)]["factor"] == 1.004
    assert drift_bench.step_table("ss_hot", path) == {}
    for garbled in ([table_entry(2, 0.3, 1.004), table_entry(2, 0.3, 1.001)],
                    [table_entry(2, 0.3, 1.004, temperature=125)],
                    [table_entry(2, 0.3, "fast")],
                    [table_entry(2, 0.3, 4.0)],
                    [{"code": 2, "vctrl": 0.3, "factor": 1.0}]):
        path.write_text(json.dumps({"corners": {"tt": {"t-40_v1.26": garbled}}}))
        with pytest.raises(ValueError):
            drift_bench.step_table("tt", path)


def test_check_takes_the_largest_error_in_both_orders_and_signs():
    table = {(-40, 1.26, 2, 0.3): {"factor": 1.004}, (-40, 1.26, 5, 0.3): {"factor": 0.995},
             (125, 1.14, 3, 0.3): {"factor": 1.001}}
    keys = [(-40, 1.26, 2, 0.3), (-40, 1.26, 5, 0.3), (125, 1.14, 3, 0.3)]
    assert drift_bench.check_key(table, keys) == (-40, 1.26, 5, 0.3)
    assert drift_bench.check_key(table, keys[::-1]) == (-40, 1.26, 5, 0.3)
    table[-40, 1.26, 5, 0.3]["factor"] = 0.997
    assert drift_bench.check_key(table, keys) == (-40, 1.26, 2, 0.3)
    assert drift_bench.check_key(table, keys[::-1]) == (-40, 1.26, 2, 0.3)
    with pytest.raises(ValueError):
        drift_bench.check_key(table, [(125, 1.26, 3, 0.3)])


def test_check_bound_is_a_tenth_of_the_spread_over_codes():
    table = {(-40, 1.26, 2, 0.3): {"factor": 1.004}, (-40, 1.26, 5, 0.3): {"factor": 0.998},
             (-40, 1.26, 5, 0.96): {"factor": 1.02}, (125, 1.26, 3, 0.3): {"factor": 0.95}}
    assert drift_bench.check_bound(table, (-40, 1.26, 2, 0.3)) == pytest.approx(0.0006, rel=1e-9)
    with pytest.raises(ValueError):
        drift_bench.check_bound(table, (-40, 1.26, 5, 0.96))


def test_step_factor_removes_an_error_that_goes_as_the_step_squared():
    true, error = 4.0e9, 0.003
    coarse, fine = true * (1 + 4 * error), true * (1 + error)
    assert coarse * drift.step_factor(coarse, fine) == pytest.approx(true, rel=1e-12)
    assert coarse * drift.step_factor(coarse, true * (1 + 2 * error)) == pytest.approx(true * (1 + 4 * error / 3), rel=1e-12)
    assert coarse * drift.step_factor(fine, coarse) != pytest.approx(true, rel=1e-3)


@pytest.mark.parametrize("coarse, fine", [(None, 4.0e9), (4.0e9, float("nan")), (0.0, 4.0e9), (4.0e9, -4.0e9)])
def test_step_factor_rejects_a_missing_frequency(coarse, fine):
    with pytest.raises(ValueError):
        drift.step_factor(coarse, fine)


def test_sweep_runs_the_keys_beyond_the_table_at_both_steps(tmp_path, monkeypatch, capsys):
    names, folder = fake_bench(tmp_path, monkeypatch, steps=True)
    drift_bench.main()
    table = step_table_from(folder, tmp_path)
    names, _ = fake_bench(tmp_path, monkeypatch, steps=False, table=table)
    monkeypatch.setattr(drift_bench, "SWEEP", True)
    drift_bench.main()
    text = capsys.readouterr().out
    known = {drift_bench.run_name(key) for key in drift_bench.step_table("ss_hot", table)}
    print("sweep run:", len(names), "decks,", len(known), "keys in the table")

    assert len(names) == len(set(names))
    coarse = [name for name in names if name.startswith("f_")]
    fine = {name[len("step_"):] for name in names if name.startswith("step_")}
    beyond = {name for name in coarse if name not in known}
    assert beyond and fine - beyond and len(fine - beyond) == 1
    assert beyond <= fine
    assert printed(text, "drift_margin_direct_pct") == pytest.approx(model_margin(), abs=1e-6)
