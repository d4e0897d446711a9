# Pair bench tests

import re
import subprocess
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "pair.sp"

# stand-ins of known admittance across lp and ln, with 1.2 mA through vdd and lp held at 3/4 of vdd
RESISTOR = """.subckt xcpair lp ln vdd vss
Rcross lp ln {resistance}
Ccross lp ln 150f
Rup lp vdd 1meg
Rdown lp vss 3meg
Rload vdd vss 1k
.ends
"""
INDUCTOR = """.subckt xcpair lp ln vdd vss
Lcross lp ln 10n
Rup lp vdd 1meg
Rdown lp vss 3meg
Rload vdd vss 1k
.ends
"""


def run_bench(tmp_path, cell):
    """Run the bench with a stand-in cell at 1.2 V and return its figures and output."""
    title, body = BENCH.read_text().split("\n", 1)
    deck = tmp_path / "pair.sp"
    deck.write_text(f"{title}\n.param vdd=1.2\n{cell}{body}")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    output = result.stdout + result.stderr
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    return figures, output


@pytest.mark.parametrize("resistance, expected", [(-100, 10.0), (100, -10.0), (-200, 5.0)])
def test_known_conductance_and_its_sign(tmp_path, resistance, expected):
    figures, output = run_bench(tmp_path, RESISTOR.format(resistance=resistance))
    print(output)
    assert figures["fails"] == 0
    assert figures["gneg_ms"] == pytest.approx(expected, rel=2e-3)
    assert figures["cpair_ff"] == pytest.approx(150.0, rel=1e-3)
    assert figures["ipair_ma"] == pytest.approx(1.2 + 1.2 / 4e6 * 1e3, rel=1e-4)
    assert figures["trip_offset_mv"] == pytest.approx(300.0, rel=1e-3)


def test_inductor_reads_at_4_ghz(tmp_path):
    # an inductor reads as -1/(w^2 L), which a wrong frequency would move by its square
    figures, output = run_bench(tmp_path, INDUCTOR)
    print(output)
    omega = 2 * 3.141592653589793 * 4e9
    assert figures["cpair_ff"] == pytest.approx(-1e15 / (omega**2 * 10e-9), rel=2e-3)
    assert abs(figures["gneg_ms"]) < 0.01


def test_missing_cell_gives_no_figure(tmp_path):
    figures, output = run_bench(tmp_path, "")
    assert "gneg_ms" not in figures


def test_cell_without_supply_current_gives_no_figure(tmp_path):
    cell = RESISTOR.format(resistance=-100).replace("Rload vdd vss 1k\n", "")
    cell = cell.replace("Rup lp vdd 1meg", "Rup lp vss 1meg")
    figures, output = run_bench(tmp_path, cell)
    assert "FAIL: no supply current" in output
    assert "gneg_ms" not in figures
