# Loop study tests

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from tline import loop_study  # noqa: E402
from tline.loop_study import LoopValues  # noqa: E402

AS_BUILT = LoopValues(20e3, 41e-12, 1.2e-12, 40e-6)


def test_centred_pump_sits_between_the_window_ends():
    centred = loop_study.centred(AS_BUILT)
    low, high = loop_study.bandwidth_range(centred)
    assert math.sqrt(low * high) == pytest.approx(math.sqrt(1.5e6 * 3.0e6), rel=0.005)
    assert low / 1.5e6 == pytest.approx(3.0e6 / high, rel=0.01)
    assert centred.pump_a < AS_BUILT.pump_a


def test_mismatch_sign_puts_down_above_up():
    p = loop_study.parameters(AS_BUILT, mismatch=0.02)
    assert p.down_a > p.up_a
    assert (p.down_a - p.up_a) / loop_study.PUMP_A == pytest.approx(0.02)


def test_lock_errors_mirror_with_the_mismatch():
    rows = loop_study.lock_errors(AS_BUILT, 0.59e-9, gains=(1.0,))
    by_pump = {(varactor, mismatch): (positive, negative) for _, varactor, mismatch, positive, negative in rows}
    for varactor in loop_study.VARACTOR_F:
        up_high = by_pump[(varactor, -0.02)]
        down_high = by_pump[(varactor, 0.02)]
        assert up_high[0] == pytest.approx(down_high[1], abs=0.2e-12)
        assert up_high[0] > up_high[1]


def test_bandwidth_room():
    assert loop_study.bandwidth_room(1.65e6, 2.7e6) == pytest.approx(0.1)
    assert loop_study.bandwidth_room(1.4e6, 2.0e6) < 0
    assert loop_study.bandwidth_room(1.6e6, 3.3e6) < 0
