# Tests of the logic and reset runners' result parsing

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def runner(name):
    spec = importlib.util.spec_from_file_location(f"{name}_run", ROOT / f"benches/{name}/run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic = runner("logic")
reset = runner("reset")


# logic cases

def test_count_cases_known_answer():
    records = [{"case": "a", "passed": True}, {"case": "b", "passed": False}, {"case": "c", "passed": True}]
    assert logic.count_cases(records) == (1, 3)


def test_count_cases_refuses_garbled_records():
    with pytest.raises(ValueError):
        logic.count_cases([])
    with pytest.raises(ValueError):
        logic.count_cases([{"case": "a", "passed": "yes"}])
    with pytest.raises(ValueError):
        logic.count_cases({"case": "a", "passed": True})


# lock time

def test_lock_time_known_answer():
    assert logic.lock_time_us({"lock": True, "lock_time_s": 15.5e-6}) == pytest.approx(15.5)


def test_lock_time_fails_without_lock():
    with pytest.raises(ValueError):
        logic.lock_time_us({"lock": False, "cal_fail": True})


def test_lock_time_refuses_garbled_record():
    with pytest.raises(ValueError):
        logic.lock_time_us({"lock": True, "lock_time_s": float("nan")})
    with pytest.raises(ValueError):
        logic.lock_time_us({"lock": True})
    with pytest.raises(ValueError):
        logic.lock_time_us(["lock"])


# reset

def test_unknown_outputs_known_answer():
    log = "unknown bit 3 at 100 ps\nsamples = 5000\nunknown_bits = 1\n"
    assert reset.unknown_outputs(log) == 1


def test_unknown_outputs_refuses_short_or_garbled_log():
    with pytest.raises(ValueError):
        reset.unknown_outputs("samples = 5000\n")
    with pytest.raises(ValueError):
        reset.unknown_outputs("samples = 10\nunknown_bits = 0\n")
    with pytest.raises(ValueError):
        reset.unknown_outputs("samples = 5000\nunknown_bits = x\n")
