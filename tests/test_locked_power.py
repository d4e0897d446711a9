# Tests of the locked-power measurement's readers

import importlib.util
import json
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "locked_power"

spec = importlib.util.spec_from_file_location("locked_power", ROOT / "flow" / "locked_power.py")
power = importlib.util.module_from_spec(spec)
spec.loader.exec_module(power)

CELL = """`timescale 1ns/10ps
`celldefine
module cell_dff (Q, CLK, D);
\toutput Q;
\tinput CLK, D;
\treg notifier;
\twire delayed_D, delayed_CLK;

\tcell_udp (Q, notifier, delayed_CLK, delayed_D);

\tspecify
\t\t(posedge CLK => (Q : D)) = (0.0,0.0);
\t\t$setuphold (posedge CLK, posedge D, 0.0, 0.0, notifier,,, delayed_CLK, delayed_D);
\tendspecify
endmodule
`endcelldefine
"""


@pytest.fixture
def run(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    return tmp_path / "run"


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# cell models

def test_models_lose_specify_and_delayed_nets():
    text = power.functional_models(CELL)
    assert "specify" not in text and "delayed_" not in text
    assert "cell_udp (Q, notifier, CLK, D);" in text
    assert "input CLK, D;" in text


def test_models_without_specify_fail():
    with pytest.raises(power.PowerError):
        power.functional_models(CELL.replace("specify", "").replace("endspecify", ""))


def test_models_without_modules_fail():
    with pytest.raises(power.PowerError):
        power.functional_models("")


def test_kit_flop_captures_and_resets(tmp_path):
    kit = power.kit_paths()
    (tmp_path / "cells.v").write_text(power.functional_models(kit["cells"].read_text()))
    (tmp_path / "tb.v").write_text("""`timescale 1ns/1ps
module tb;
  reg clk = 0, d = 0, rb = 0;
  wire q;
  sg13g2_dfrbpq_1 flop (.Q(q), .CLK(clk), .D(d), .RESET_B(rb));
  always #5 clk = !clk;
  initial begin
    #1 $display("reset %b", q);
    #11 rb = 1; d = 1;
    #2 $display("before %b", q);
    #10 $display("after %b", q);
    d = 0;
    #10 $display("cleared %b", q);
    $finish;
  end
endmodule
""")
    subprocess.run(["iverilog", "-g2005", "-o", "tb.vvp", "tb.v", "cells.v", str(kit["primitives"])],
                   cwd=tmp_path, check=True)
    output = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=tmp_path, check=True, capture_output=True, text=True).stdout
    assert output.splitlines()[:4] == ["reset 0", "before 0", "after 1", "cleared 0"]


# testbench log

def test_run_known_answer(run):
    figures = power.read_run((run / "run.log").read_text())
    assert figures["lock_cycle"] == 1709
    assert figures["window_start_ps"] == 13849875
    assert figures["window_end_ps"] == 29824275
    assert figures["window_cycles"] == figures["locked_cycles"] == 2048


@pytest.mark.parametrize("old, new", [("lock = 1", "lock = 0"), ("cal_fail = 0", "cal_fail = 1"),
                                      ("locked_cycles = 2048", "locked_cycles = 2047"),
                                      ("window_cycles = 2048", "window_cycles = 1024"),
                                      ("window_end_ps = 29824275", "window_end_ps = 13849875"),
                                      ("lock_cycle = 1709", "lock_cycle = 17O9"),
                                      ("band = 9", "error: no lock within 4000 reference cycles")])
def test_run_garbled_or_unlocked_fails(run, old, new):
    edit(run / "run.log", old, new)
    with pytest.raises(power.PowerError):
        power.read_run((run / "run.log").read_text())


@pytest.mark.parametrize("line", ["window_start_ps = 13849875\n", "locked_cycles = 2048\n"])
def test_run_missing_line_fails(run, line):
    edit(run / "run.log", line, "")
    with pytest.raises(power.PowerError):
        power.read_run((run / "run.log").read_text())


def test_run_repeated_line_fails(run):
    edit(run / "run.log", "band = 9\n", "band = 9\nlock_cycle = 1800\n")
    with pytest.raises(power.PowerError):
        power.read_run((run / "run.log").read_text())


# slip run

def test_slip_known_answer(run):
    assert power.read_slip((run / "slip.log").read_text()) == 5


@pytest.mark.parametrize("old, new", [("lock_after_slip = 0", "lock_after_slip = 1"),
                                      ("slip_cycles = 5", "slip_cycles = 16"), ("lock = 1", "lock = 0"),
                                      ("slip_cycles = 5\n", "")])
def test_slip_held_or_garbled_fails(run, old, new):
    edit(run / "slip.log", old, new)
    with pytest.raises(power.PowerError):
        power.read_slip((run / "slip.log").read_text())


# dump span

def test_span_known_answer(run):
    start, end = power.vcd_span(run / "locked.vcd")
    assert start == pytest.approx(13849875e-12)
    assert end == pytest.approx(29824275e-12)


def test_span_follows_the_timescale(run):
    edit(run / "locked.vcd", "\t1ps\n", "\t10 ns\n")
    start, end = power.vcd_span(run / "locked.vcd")
    assert start == pytest.approx(13849875e-8)
    assert end == pytest.approx(29824275e-8)


def test_span_matches_the_window(run):
    figures = power.read_run((run / "run.log").read_text())
    power.check_span(power.vcd_span(run / "locked.vcd"), figures)


@pytest.mark.parametrize("old, new", [("#13849875\n", "#0\n"), ("#29824275\n", "#29816475\n")])
def test_span_off_the_window_fails(run, old, new):
    edit(run / "locked.vcd", old, new)
    figures = power.read_run((run / "run.log").read_text())
    with pytest.raises(power.PowerError):
        power.check_span(power.vcd_span(run / "locked.vcd"), figures)


@pytest.mark.parametrize("old, new", [("\t1ps\n", "\tsoon\n"), ("#13855600\n", "#13855600x\n"),
                                      ("#13855600\n", "#13000000\n")])
def test_span_garbled_dump_fails(run, old, new):
    edit(run / "locked.vcd", old, new)
    with pytest.raises(power.PowerError):
        power.vcd_span(run / "locked.vcd")


def test_span_missing_or_empty_dump_fails(run):
    (run / "locked.vcd").write_text("")
    with pytest.raises(power.PowerError):
        power.vcd_span(run / "locked.vcd")
    (run / "locked.vcd").unlink()
    with pytest.raises(power.PowerError):
        power.vcd_span(run / "locked.vcd")


def test_span_of_an_untimed_dump_fails(run):
    text = (run / "locked.vcd").read_text()
    (run / "locked.vcd").write_text(text.split("$comment")[0])
    with pytest.raises(power.PowerError):
        power.vcd_span(run / "locked.vcd")


# annotation

def test_annotation_known_answer(run):
    counts = power.read_annotation((run / "annotation.rpt").read_text())
    assert counts == {"vcd": 4182, "unannotated": 0}
    assert power.annotated_share(counts) == 1.0


def test_share_just_above_and_below_the_minimum():
    assert power.annotated_share({"vcd": 99, "unannotated": 1}) == pytest.approx(0.99)
    with pytest.raises(power.PowerError):
        power.annotated_share({"vcd": 97, "unannotated": 3})


def test_share_counts_other_origins_as_missing():
    with pytest.raises(power.PowerError):
        power.annotated_share({"vcd": 90, "propagated": 10, "unannotated": 0})


def test_no_annotation_fails():
    with pytest.raises(power.PowerError):
        power.annotated_share(power.read_annotation("unannotated  4182\n"))


@pytest.mark.parametrize("text", ["", "vcd 4489\n", "vcd 4489\nunannotated 0\nvcd 12\n",
                                  "vcd 4489\nunannotated 0\nUnannotated pins:\n ref\n", "vcd 44.89\nunannotated 0\n"])
def test_garbled_annotation_fails(text):
    with pytest.raises(power.PowerError):
        power.read_annotation(text)


# power report

def test_power_known_answer(run):
    assert power.read_power((run / "power.json").read_text()) == pytest.approx(1.8132e-3)


@pytest.mark.parametrize("total", ["1.8e-3", float("nan"), -1.8e-3, 0, None, True])
def test_garbled_power_total_fails(run, total):
    report = json.loads((run / "power.json").read_text())
    report["Total"]["total"] = total
    with pytest.raises(power.PowerError):
        power.read_power(json.dumps(report))


def test_power_without_total_fails(run):
    report = json.loads((run / "power.json").read_text())
    del report["Total"]
    with pytest.raises(power.PowerError):
        power.read_power(json.dumps(report))


def test_truncated_power_report_fails(run):
    text = (run / "power.json").read_text()
    with pytest.raises(power.PowerError):
        power.read_power(text[: len(text) // 2])


# whole measurement

def test_measurement_known_answer(run):
    figures = power.read_measurement(run)
    assert figures["logic_power_mw"] == pytest.approx(1.8132)
    assert figures["logic_power_annotated_pct"] == pytest.approx(100.0)
    assert figures["logic_power_lock_cycle"] == 1709
    assert figures["logic_slip_cycles"] == 5
    assert figures["logic_power_window_us"] == pytest.approx(15.9744)


@pytest.mark.parametrize("name", ["run.log", "slip.log", "locked.vcd", "annotation.rpt", "power.json"])
def test_measurement_with_a_missing_file_fails(run, name):
    (run / name).unlink()
    with pytest.raises(power.PowerError):
        power.read_measurement(run)


def test_measurement_without_the_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(power.PowerError):
        power.measure(tmp_path / "locked", tmp_path / "results")
