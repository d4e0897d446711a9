# Drift step factors

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import make_drift_steps  # noqa: E402


def steps_record(error=0.002):
    """Two conditions' keys, each with an error of 4 error at the coarse step and error at the fine."""
    runs = []
    for temperature, vdd in ((-40, 1.26), (125, 1.14)):
        for code, vctrl in ((2, 0.3), (2, 0.6), (5, 0.3)):
            true = 4.2e9 - 6e7 * code
            scale = error * (1 + code / 10) * (1 if temperature < 0 else -1)
            runs.append({"temperature": temperature, "vdd": vdd, "code": code, "vctrl": vctrl,
                         "coarse": true * (1 + 4 * scale), "fine": true * (1 + scale)})
    return {"corner": "tt", "every_key": True, "coarse_step": 4.5e-12, "fine_step": 2.25e-12, "runs": runs[::-1]}


def test_factors_take_each_key_to_its_zero_step_frequency():
    table = make_drift_steps.factors(steps_record())
    print("conditions:", sorted(table))
    assert sorted(table) == ["t+125_v1.14", "t-40_v1.26"]
    for entries in table.values():
        assert [(entry["code"], entry["vctrl"]) for entry in entries] == [(2, 0.3), (2, 0.6), (5, 0.3)]
        for entry in entries:
            assert entry["coarse"] * entry["factor"] == pytest.approx(4.2e9 - 6e7 * entry["code"], rel=1e-12)
    cold = {entry["code"]: entry["factor"] for entry in table["t-40_v1.26"] if entry["vctrl"] == 0.3}
    assert cold[5] < cold[2] < 1


def test_spread_gives_the_least_and_largest_error_in_both_orders():
    entries = [{"factor": 1.002}, {"factor": 0.995}]
    assert make_drift_steps.spread(entries) == pytest.approx((-0.5, 0.2))
    assert make_drift_steps.spread(entries[::-1]) == pytest.approx((-0.5, 0.2))


@pytest.mark.parametrize("garble", [
    lambda record: record.pop("runs"),
    lambda record: record.update(runs=[]),
    lambda record: record.update(every_key=False),
    lambda record: record.update(fine_step=2.5e-12),
    lambda record: record["runs"][0].pop("fine"),
    lambda record: record["runs"][0].update(coarse=-4.0e9),
    lambda record: record["runs"][0].update(vctrl="low"),
    lambda record: record["runs"].append(dict(record["runs"][0])),
])
def test_records_reject_garbled_or_partial_runs(tmp_path, garble):
    record = steps_record()
    garble(record)
    path = tmp_path / "drift_steps.json"
    path.write_text(json.dumps(record))
    with pytest.raises(ValueError):
        make_drift_steps.read_record(path)


def test_generator_writes_a_table_that_says_where_it_came_from(tmp_path, monkeypatch, capsys):
    run = tmp_path / "tt"
    (run / "spec/drift/tt").mkdir(parents=True)
    (run / "netlists").mkdir()
    (run / "netlists/varactor.schematic.spice").write_text("* varactor\n")
    (run / "netlists/xcpair.spice").write_text("* xcpair\n")
    (run / "spec/drift/tt/drift_steps.json").write_text(json.dumps(steps_record()))
    table = tmp_path / "drift_steps.json"
    monkeypatch.setattr(make_drift_steps, "TABLE", table)
    monkeypatch.setattr(sys, "argv", ["make_drift_steps.py", str(run)])
    make_drift_steps.main()
    print(capsys.readouterr().out)

    written = json.loads(table.read_text())
    assert written["generated"].startswith("by benches/make_drift_steps.py")
    assert "make drift-steps" in written["generated"]
    assert written["sources"]["tt"] == "bench drift with TLINE_DRIFT_STEPS=1, corner tt, schematic, with xcpair extracted"
    assert len(written["corners"]["tt"]["t-40_v1.26"]) == 3


def test_generator_fails_without_a_record(tmp_path, monkeypatch):
    monkeypatch.setattr(make_drift_steps, "TABLE", tmp_path / "drift_steps.json")
    monkeypatch.setattr(sys, "argv", ["make_drift_steps.py", str(tmp_path)])
    with pytest.raises(SystemExit, match="no drift_steps.json"):
        make_drift_steps.main()
    assert not (tmp_path / "drift_steps.json").exists()
