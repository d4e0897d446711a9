# Bank quality bench tests

import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches/bank.sp"
CASES = ROOT / "tests/cases"
FIGURE = re.compile(r"^q_min = (\S+)$", re.MULTILINE)


def run_bench(folder, case):
    """Run the bench deck on a stand-in bank, with the supply that signoff's header would give."""
    title, body = BENCH.read_text().split("\n", 1)
    include = f".include {CASES / case}\n" if case else ""
    deck = folder / "bank.sp"
    deck.write_text(f"{title}\n.param vdd=1.2\n{include}{body}")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    print(f"bank bench on {case or 'no bank'}: exit {result.returncode}")
    return result.returncode, FIGURE.findall(result.stdout)


@pytest.mark.parametrize("case", ["bank_rc.sp", "bank_rc_swapped.sp"])
def test_known_quality(tmp_path, case):
    code, figures = run_bench(tmp_path, case)
    expected = 1 / (2 * math.pi * 4e9 * 5 * 400e-15)
    assert code == 0
    assert len(figures) == 1
    assert float(figures[0]) == pytest.approx(expected, rel=2e-3)


def test_lossless_bank_fails(tmp_path):
    code, figures = run_bench(tmp_path, "bank_lossless.sp")
    assert code != 0
    assert figures == []


def test_missing_bank_fails(tmp_path):
    code, figures = run_bench(tmp_path, None)
    assert code != 0
    assert figures == []
