# Oscillator measurements

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from tline import oscillator  # noqa: E402

PERIOD = 250e-12


def gates(offset_p, offset_n):
    time = np.linspace(0, 20 * PERIOD, 20001)
    swing = 0.5 * np.sin(2 * np.pi * time / PERIOD)
    bias = 0.12 + 0.01 * np.sin(4 * np.pi * time / PERIOD)
    edges = np.arange(1, 19) * PERIOD
    return time, bias + offset_p + swing, bias + offset_n - swing, bias, edges


def test_gate_offsets_read_each_gate_against_the_bias():
    offset_p, offset_n = oscillator.gate_offsets(*gates(-0.004, 0.002))
    assert offset_p == pytest.approx(-0.004, abs=2e-5)
    assert offset_n == pytest.approx(0.002, abs=2e-5)


def test_gate_offsets_follow_the_gates_in_both_orders():
    offset_p, offset_n = oscillator.gate_offsets(*gates(0.002, -0.004))
    assert offset_p == pytest.approx(0.002, abs=2e-5)
    assert offset_n == pytest.approx(-0.004, abs=2e-5)


def test_gate_offsets_need_a_whole_cycle():
    time, gate_p, gate_n, bias, edges = gates(0.0, 0.0)
    with pytest.raises(ValueError):
        oscillator.gate_offsets(time, gate_p, gate_n, bias, edges[:1])
    with pytest.raises(ValueError):
        oscillator.gate_offsets(time[:10], gate_p, gate_n, bias, edges)
