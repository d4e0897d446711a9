# Bank quality bench tests

import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def run_bench(folder, case, bench="bank"):
    """Run a bench deck on a stand-in bank, with the supply that signoff's header would give."""
    title, body = (ROOT / f"benches/{bench}.sp").read_text().split("\n", 1)
    include = f".include {CASES / case}\n" if case else ""
    deck = folder / f"{bench}.sp"
    deck.write_text(f"{title}\n.param vdd=1.2\n{include}{body}")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    print(f"{bench} bench on {case or 'no bank'}: exit {result.returncode}")
    return result.returncode, dict(FIGURE.findall(result.stdout))


@pytest.mark.parametrize("case", ["bank_rc.sp", "bank_rc_swapped.sp"])
def test_known_quality(tmp_path, case):
    code, figures = run_bench(tmp_path, case)
    expected = 1 / (2 * math.pi * 4e9 * 5 * 400e-15)
    assert code == 0
    assert list(figures) == ["q_min"]
    assert float(figures["q_min"]) == pytest.approx(expected, rel=2e-3)


def test_lossless_bank_fails(tmp_path):
    code, figures = run_bench(tmp_path, "bank_lossless.sp")
    assert code != 0
    assert figures == {}


def test_missing_bank_fails(tmp_path):
    code, figures = run_bench(tmp_path, None)
    assert code != 0
    assert figures == {}


def test_capacitance_on_and_off(tmp_path):
    code, figures = run_bench(tmp_path, "bank_switched.sp", "bank_c")
    assert code == 0
    assert float(figures["c_on_ff"]) == pytest.approx(700, rel=1e-3)
    assert float(figures["c_off_ff"]) == pytest.approx(100, rel=1e-3)


def test_capacitance_without_bank_fails(tmp_path):
    code, figures = run_bench(tmp_path, None, "bank_c")
    assert code != 0
    assert figures == {}
