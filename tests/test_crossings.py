# Crossing summary tests

import importlib.util
from pathlib import Path

import pytest

FOLDER = Path(__file__).resolve().parents[1] / "benches" / "crossings"


def load(name):
    """A crossing script as a module of its own name, so that it cannot meet another bench's run.py."""
    spec = importlib.util.spec_from_file_location(f"crossing_{name}", FOLDER / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


blocks = load("blocks")
run = load("run")

PUMP_LOG = """Note: no compatibility mode selected!
FAIL: hold does not idle the pump
mismatch_pct_max = 1.5
hold_up = 2.0E-07
hold_dn = -3.0e-09
ratio_0p6 = 4.05
failed = 1
"""


def test_parse_reads_figures_and_own_failures():
    figures, own = blocks.parse(PUMP_LOG)
    assert figures["mismatch_pct_max"] == pytest.approx(1.5)
    assert figures["hold_up"] == pytest.approx(2e-7)
    assert figures["hold_dn"] == pytest.approx(-3e-9)
    assert own == ["FAIL: hold does not idle the pump"]
    # an own failure is a result, not a broken run
    assert blocks.broken("pump", 0, PUMP_LOG, figures, own) is None


def test_parse_names_braced_and_dotted_figures():
    figures, _ = blocks.parse("cctrl_1meg_v{0.3} = 3.6e-13\ncctrl_1meg_v0.6 = 8.1e-13\n")
    assert set(figures) == {"cctrl_1meg_v0p3", "cctrl_1meg_v0p6"}


def test_parse_refuses_a_garbled_value():
    with pytest.raises(ValueError):
        blocks.parse("hold_up = 1.2e-0.7\n")


def test_broken_run_is_caught():
    figures, own = blocks.parse("mismatch_pct_max = 1.5\n")
    assert "missing" in blocks.broken("pump", 0, "", figures, own)
    figures, own = blocks.parse(PUMP_LOG)
    log = PUMP_LOG + "Error: Could not find include file cpump.spice\n"
    assert "Could not find" in blocks.broken("pump", 0, log, figures, own)
    # a non-zero exit with no failed check of the deck's own
    figures, own = blocks.parse(PUMP_LOG.replace("FAIL: hold does not idle the pump\n", ""))
    assert blocks.broken("pump", 1, PUMP_LOG, figures, own) is not None


def test_static_offset_known_answer():
    # 0.4 fC a cycle at 40 uA is 10 ps, whatever the sign of the charge
    values = run.derived({"pfd_q_0": 0.4e-15, "pfd_icp_slope": 40e-6})
    assert values["pfd_static_offset_ps"] == pytest.approx(10.0)
    values = run.derived({"pfd_q_0": -0.8e-15, "pfd_icp_slope": 40e-6})
    assert values["pfd_static_offset_ps"] == pytest.approx(20.0)
    # a slope that is not positive gives no offset
    assert "pfd_static_offset_ps" not in run.derived({"pfd_q_0": 0.4e-15, "pfd_icp_slope": -40e-6})


def test_hold_idle_takes_the_worse_side_in_both_orders():
    first = run.derived({"pump_hold_up": 0.2e-6, "pump_hold_dn": -0.05e-6})
    second = run.derived({"pump_hold_up": 0.05e-6, "pump_hold_dn": -0.2e-6})
    assert first["pump_hold_idle_ua"] == pytest.approx(0.2)
    assert second["pump_hold_idle_ua"] == pytest.approx(0.2)


def test_varactor_range_in_both_orders():
    rising = run.derived({"varactor_cctrl_1meg_v0p3": 0.3e-12, "varactor_cctrl_1meg_v0p6": 0.6e-12,
                          "varactor_cctrl_1meg_v0p9": 0.9e-12})
    falling = run.derived({"varactor_cctrl_1meg_v0p3": 0.9e-12, "varactor_cctrl_1meg_v0p6": 0.6e-12,
                           "varactor_cctrl_1meg_v0p9": 0.3e-12})
    for values in (rising, falling):
        assert values["varactor_cmin_pf"] == pytest.approx(0.3)
        assert values["varactor_cmax_pf"] == pytest.approx(0.9)


def test_loop_gain_takes_the_least_of_four_codes():
    values = run.derived({"start_loopgain_c0": 2.5, "start_loopgain_c7": 1.4, "start_loopgain_c8": 2.0,
                          "start_loopgain_c15": 1.6})
    assert values["start_loopgain_min"] == pytest.approx(1.4)
    # a code that did not print leaves no least gain, so the check finds no figure
    assert "start_loopgain_min" not in run.derived({"start_loopgain_c0": 2.5, "start_loopgain_c7": 1.4})


def test_judge_bounds():
    assert run.judge(8.0, 8.0, None) == "pass"
    assert run.judge(7.9, 8.0, None) == "fail"
    assert run.judge(0.0, None, 0) == "pass"
    assert run.judge(1.0, None, 0) == "fail"
    assert run.judge(44.9, 45, 55) == "fail"
    assert run.judge(55.1, 45, 55) == "fail"
    assert run.judge(None, 45, 55) == "no figure"
    assert run.judge(3.0, None, None) == "shown"
    assert run.judge(float("nan"), 45, 55) == "no figure"


def test_figures_of_a_missing_run(tmp_path):
    (tmp_path / "runs" / "taps_slow_cold").mkdir(parents=True)
    values, view = run.figures(tmp_path, "taps", "slow_cold")
    assert values == {}
    assert view == "0 run logs"



def test_figures_read_a_run_log(tmp_path):
    folder = tmp_path / "runs" / "divider_ss_bcs" / "spec" / "divider" / "ss_bcs"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("running div_c00_low\ndivide_errors = 1\nfmax_ghz = 4.71\n")
    netlists = tmp_path / "runs" / "divider_ss_bcs" / "netlists"
    netlists.mkdir()
    for name in ("xcpair.spice", "capbank.spice", "div2.schematic.spice"):
        (netlists / name).write_text("")
    values, view = run.figures(tmp_path, "divider", "ss_bcs")
    assert values == {"divide_errors": 1.0, "fmax_ghz": 4.71}
    assert view == "schematic, with capbank and xcpair extracted"


def test_rows_read_the_locked_bounds():
    limits = run.rows()
    assert limits["pair_negative_conductance"] == (8.0, None)
    assert limits["tap_duty_low"][0] == 45
    assert limits["hold_settling"] == (None, 1.0)
    assert limits["divider_range"] == (None, 0)


def test_shunt_goes_on_the_options_line_once():
    divider = load("divider")
    deck = divider.shunted("* deck\n.options method=trap\n.control\n")
    assert ".options method=trap rshunt=1e12\n" in deck
    with pytest.raises(ValueError):
        divider.shunted("* deck\n.options method=gear\n")
