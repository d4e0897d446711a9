# Tests of the CPU table

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import cpu_table  # noqa: E402


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_sums_each_bench_by_run(tmp_path):
    write(tmp_path / "spec/osc/tt/command.log", "running\ncpu_minutes = 1.5\nfmax_ghz = 4.4\ncpu_minutes = 2.5\n")
    write(tmp_path / "spec/osc/ss_hot/command.log", "cpu_minutes = 4\n")
    write(tmp_path / "spec/flow/tt/command.log", "flow_cpu_minutes = 7.25\n")
    write(tmp_path / "faults/short/run/build/signoff/x/spec/osc/tt/command.log", "cpu_minutes = 3\n")
    rows = cpu_table.table(tmp_path)
    assert rows["sign-off", "osc"] == {"tt": 2.5, "ss_hot": 4.0}
    assert rows["sign-off", "flow"] == {"tt": 7.25}
    assert rows["faults/short/run/build/signoff/x", "osc"] == {"tt": 3.0}


def test_log_without_figure_reads_none(tmp_path):
    write(tmp_path / "spec/hold/tt/command.log", "settle_us = 0.3\n")
    assert cpu_table.table(tmp_path)["sign-off", "hold"] == {"tt": None}


def test_garbled_figure_fails(tmp_path):
    write(tmp_path / "spec/osc/tt/command.log", "cpu_minutes = lots\n")
    with pytest.raises(ValueError):
        cpu_table.table(tmp_path)


def test_missing_folder_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["cpu_table.py", str(tmp_path / "nowhere")])
    with pytest.raises(SystemExit):
        cpu_table.main()
