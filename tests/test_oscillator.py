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


def write_wrdata(path, time, *values):
    """A plain wrdata file: time and value columns for each vector."""
    rows = [" ".join(f"{stamp:.12e} {value[index]:.12e}" for value in values) for index, stamp in enumerate(time)]
    path.write_text("\n".join(" " + row for row in rows) + "\n")


def ring_run(folder, first_hz, second_hz, switch, stop, step=5e-12):
    """A run whose ring steps from one frequency to another, with both gates on their bias."""
    time = np.arange(2e-9, stop + step / 2, step)
    phase = 2 * np.pi * np.where(time < switch, first_hz * (time - switch), second_hz * (time - switch))
    bias = np.full_like(time, 0.12)
    write_wrdata(folder / "ring.txt", time, np.sin(phase), bias, bias, bias)


def test_settled_run_reads_only_the_window_before_stop(tmp_path):
    ring_run(tmp_path, 4.0e9, 3.6e9, 4e-9, 9e-9)
    run = oscillator.settled_run(tmp_path, stop=4e-9)
    assert run["frequency"] == pytest.approx(4.0e9, rel=2e-6)
    assert abs(run["drift_ppm"]) < 1.0
    assert run["offset_p"] == pytest.approx(0.0, abs=1e-9)
    whole = oscillator.settled_run(tmp_path)
    assert whole["frequency"] < 3.8e9
    assert whole["drift_ppm"] < -5e4


def test_settled_run_reads_a_late_window_in_both_orders(tmp_path):
    ring_run(tmp_path, 3.6e9, 4.0e9, 4e-9, 4e-9)
    assert oscillator.settled_run(tmp_path, stop=4e-9)["frequency"] == pytest.approx(3.6e9, rel=2e-6)


def test_settled_run_reads_only_the_window_from_start_to_stop(tmp_path):
    time = np.arange(0.0, 9e-9, 5e-12)
    phase = 2 * np.pi * np.where(time < 2e-9, 3.6e9 * (time - 2e-9), np.where(time < 4.5e-9, 4.0e9 * (time - 2e-9),
                                 4.0e9 * 2.5e-9 + 3.6e9 * (time - 4.5e-9)))
    bias = np.full_like(time, 0.12)
    write_wrdata(tmp_path / "ring.txt", time, np.sin(phase), bias, bias, bias)
    run = oscillator.settled_run(tmp_path, 2e-9, 4.5e-9)
    assert run["frequency"] == pytest.approx(4.0e9, rel=2e-6)
    assert abs(run["drift_ppm"]) < 1.0
    assert oscillator.settled_run(tmp_path, stop=4.5e-9)["drift_ppm"] > 5e4


def test_settled_run_fails_when_the_run_starts_after_start(tmp_path):
    ring_run(tmp_path, 4.0e9, 4.0e9, 3e-9, 6e-9)
    with pytest.raises(ValueError):
        oscillator.settled_run(tmp_path, 1.5e-9, 4.5e-9)


def test_settled_run_fails_when_the_run_ends_before_stop(tmp_path):
    ring_run(tmp_path, 4.0e9, 4.0e9, 3e-9, 4e-9)
    with pytest.raises(ValueError):
        oscillator.settled_run(tmp_path, stop=4.5e-9)


def test_settled_run_fails_on_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        oscillator.settled_run(tmp_path)
    (tmp_path / "ring.txt").write_text(" 0.0 1.0 0.0\n 1.0 1.0 1.0\n")
    with pytest.raises(ValueError):
        oscillator.settled_run(tmp_path)


def test_settled_run_reads_no_drift_whatever_the_window_ends_on(tmp_path):
    frequency = 4.3e9
    drifts = []
    for stop in np.linspace(4e-9, 4e-9 + 1 / frequency, 50):
        time = np.arange(2e-9, stop + 1e-15, 5e-12)
        phase = 2 * np.pi * frequency * time
        ring = np.sin(phase) + 0.3 * np.sin(3 * phase + 0.7)
        bias = np.full_like(time, 0.12)
        write_wrdata(tmp_path / "ring.txt", time, ring, bias, bias, bias)
        run = oscillator.settled_run(tmp_path)
        assert run["frequency"] == pytest.approx(frequency, rel=2e-6)
        drifts.append(run["drift_ppm"])
    print(f"drift of a steady tone over 50 window ends: {min(drifts):.3f} to {max(drifts):.3f} ppm")
    assert max(abs(drift) for drift in drifts) < 2.0


@pytest.mark.parametrize("window, bound", [(3e-9, 20.0), (2.5e-9, 50 / 3), (1.5e-9, 10.0)])
def test_drift_bound_keeps_the_drift_rate(window, bound):
    assert oscillator.drift_bound(window) == pytest.approx(bound)


@pytest.mark.parametrize("window", [0.0, -2.5e-9, float("nan")])
def test_drift_bound_rejects_a_garbled_window(window):
    with pytest.raises(ValueError):
        oscillator.drift_bound(window)


@pytest.mark.parametrize("drift, bound, misses", [(15.0, 20.0, 0), (15.0, 11.7, 1), (-15.0, 11.7, 1), (11.0, 11.7, 0)])
def test_unsettled_holds_each_run_to_the_given_bound(drift, bound, misses):
    runs = {"f_c05_mid": {"drift_ppm": drift, "offset_p": 0.0, "offset_n": 0.0}}
    found = oscillator.unsettled(runs, bound)
    assert len(found) == misses
    assert all("f_c05_mid" in miss for miss in found)


def test_unsettled_keeps_the_three_nanosecond_bound_by_default():
    runs = {"a": {"drift_ppm": 19.0, "offset_p": 0.0, "offset_n": 0.0},
            "b": {"drift_ppm": 21.0, "offset_p": 0.0, "offset_n": 0.0}}
    assert [miss.split()[0] for miss in oscillator.unsettled(runs)] == ["b"]
