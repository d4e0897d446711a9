# Tests of the flow script's report reading

import importlib.util
import json
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "flow"
BASE = Path("ihp-sg13g2") / "tline_ctrl" / "base"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


@pytest.fixture
def run(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    return tmp_path / "run"


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def route_metrics(run):
    return run / "logs" / BASE / "5_2_route.json"


def final_metrics(run):
    return run / "logs" / BASE / "6_report.json"


def final_report(run):
    return run / "reports" / BASE / "6_finish.rpt"


# known answer

def test_known_answer(run):
    figures = flow.read_results(run)
    assert figures["route_violations"] == 3
    assert figures["setup_slack_ns"] == pytest.approx(1.25)
    assert figures["hold_slack_ns"] == pytest.approx(-0.0375)
    assert figures["core_area_um2"] == pytest.approx(18359.9)
    assert figures["die_area_um2"] == pytest.approx(51845)
    assert figures["cell_count"] == 1266
    assert figures["power_slow_mw"] == pytest.approx(2.01)
    assert figures["power_fast_mw"] == pytest.approx(3.08)
    assert figures["power_mw"] == pytest.approx(3.08)
    assert figures["power_corner"] == "fast"


# worst power in both orders

def test_worst_power_when_slow_is_higher(run):
    edit(final_report(run), "2.01e-03 100.0%", "4.40e-03 100.0%")
    figures = flow.read_results(run)
    assert figures["power_mw"] == pytest.approx(4.40)
    assert figures["power_corner"] == "slow"


def test_worst_power_with_corners_listed_the_other_way(run):
    text = final_report(run).read_text()
    head, sections = text.split("Corner: slow\n")
    slow, fast = sections.split("Corner: fast\n")
    final_report(run).write_text(head + "Corner: fast\n" + fast + "Corner: slow\n" + slow)
    figures = flow.read_results(run)
    assert figures["power_slow_mw"] == pytest.approx(2.01)
    assert figures["power_fast_mw"] == pytest.approx(3.08)
    assert figures["power_mw"] == pytest.approx(3.08)


# missing input

def test_missing_route_metrics_fail(run):
    route_metrics(run).unlink()
    with pytest.raises(flow.FlowError):
        flow.read_results(run)


def test_missing_final_report_fails(run):
    final_report(run).unlink()
    with pytest.raises(flow.FlowError):
        flow.read_results(run)


def test_missing_power_section_fails(run):
    edit(final_report(run), "finish report_power", "finish report_design_area")
    with pytest.raises(flow.FlowError):
        flow.read_results(run)


def test_missing_corner_fails(run):
    edit(final_report(run), "Corner: fast", "Corner: typical")
    with pytest.raises(flow.FlowError):
        flow.read_results(run)


@pytest.mark.parametrize("key", ["finish__timing__setup__ws", "finish__timing__hold__ws",
                                 "finish__design__instance__area__stdcell"])
def test_missing_metric_fails(run, key):
    metrics = json.loads(final_metrics(run).read_text())
    del metrics[key]
    final_metrics(run).write_text(json.dumps(metrics))
    with pytest.raises(flow.FlowError):
        flow.read_results(run)


# garbled input

@pytest.mark.parametrize("value", ['"1.25"', "NaN", "null", "true"])
def test_garbled_slack_fails(run, value):
    edit(final_metrics(run), '"finish__timing__setup__ws": 1.25', f'"finish__timing__setup__ws": {value}')
    with pytest.raises(flow.FlowError):
        flow.read_results(run)


def test_fractional_violation_count_fails(run):
    edit(route_metrics(run), '"detailedroute__route__drc_errors": 3', '"detailedroute__route__drc_errors": 2.5')
    with pytest.raises(flow.FlowError):
        flow.read_results(run)


def test_truncated_metrics_fail(run):
    text = final_metrics(run).read_text()
    final_metrics(run).write_text(text[: len(text) // 2])
    with pytest.raises(flow.FlowError):
        flow.read_results(run)


def test_garbled_power_total_fails(run):
    edit(final_report(run), "3.08e-03 100.0%", "3.O8e-03 100.0%")
    with pytest.raises(flow.FlowError):
        flow.read_results(run)


def test_short_power_total_fails(run):
    edit(final_report(run), "2.29e-03   7.93e-04   6.32e-07   3.08e-03 100.0%", "2.29e-03   3.08e-03")
    with pytest.raises(flow.FlowError):
        flow.read_results(run)


# flow that cannot run

def test_missing_flow_home_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    with pytest.raises(flow.FlowError):
        flow.run_flow(tmp_path / "work", 1)
