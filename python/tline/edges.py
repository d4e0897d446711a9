# Edge timing for the logic bench

import math


def divider_edges(phase, frequency_hz, divide, start_s, length_s):
    """Rising and falling edge times of a divided clock over one interval.

    phase is the divided clock's phase in cycles at start_s (output high for a fractional
    part below one half). Returns (rises, falls, phase at the end of the interval).
    """
    if not (math.isfinite(phase) and math.isfinite(frequency_hz) and math.isfinite(start_s)):
        raise ValueError("divider phase, frequency and start must be finite")
    if frequency_hz <= 0 or divide <= 0 or length_s <= 0:
        raise ValueError(f"divider needs a positive frequency, ratio and length, got "
                         f"{frequency_hz}, {divide}, {length_s}")
    rate = frequency_hz / divide
    end_phase = phase + rate * length_s
    rises = [start_s + (count - phase) / rate for count in range(math.floor(phase) + 1, math.floor(end_phase) + 1)]
    falls = [start_s + (count + 0.5 - phase) / rate
             for count in range(math.floor(phase - 0.5) + 1, math.floor(end_phase - 0.5) + 1)]
    return rises, falls, end_phase


class PhaseDetector:
    """Tristate phase-frequency detector: up from a reference edge, down from a feedback edge.

    A second edge on the side already waiting is lost, as in the flip-flop detector, so a
    frequency error saturates the output instead of building up cycles.
    """

    def __init__(self):
        self.state = 0
        self.last_s = None

    def window(self, reference_s, feedback_s, start_s, stop_s):
        """Up time less down time over [start_s, stop_s), in seconds (positive: feedback late)."""
        if not stop_s > start_s:
            raise ValueError(f"window [{start_s}, {stop_s}) is empty")
        events = [(time, "reference") for time in reference_s] + [(time, "feedback") for time in feedback_s]
        for time, _ in events:
            if not (math.isfinite(time) and start_s <= time < stop_s):
                raise ValueError(f"edge at {time} s lies outside the window [{start_s}, {stop_s})")
        events.sort()

        net = 0.0
        last = start_s
        for time, kind in events:
            net += self.state * (time - last)
            last = time
            if kind == "reference":
                self.state = min(self.state + 1, 1)
            else:
                self.state = max(self.state - 1, -1)
        net += self.state * (stop_s - last)
        return net


def lock_time(times_s, locks, release_s):
    """Time from reset release to the first rise of lock."""
    if len(times_s) != len(locks) or not times_s:
        raise ValueError("lock trace is empty or its lengths differ")
    if any(later < earlier for earlier, later in zip(times_s, times_s[1:])):
        raise ValueError("lock trace goes backwards in time")
    previous = None
    for time, value in zip(times_s, locks):
        if value not in (0, 1):
            raise ValueError(f"lock is {value!r} at {time} s, not 0 or 1")
        if time >= release_s and value == 1 and previous == 0:
            return time - release_s
        if time >= release_s:
            previous = value
    raise ValueError("lock never rises after reset release")


def continued_phase(model_phase, extrapolated_phase):
    """Divided phase for the next interval, kept between the last edge placed and the next one.

    The edges of an interval are placed at the frequency of its start, and the model's phase
    at its end can differ slightly, so the phase is held so that no edge repeats or is lost.
    """
    if not (math.isfinite(model_phase) and math.isfinite(extrapolated_phase)):
        raise ValueError("divided phases must be finite")
    last_edge = math.floor(2 * extrapolated_phase) / 2
    return min(max(model_phase, last_edge), last_edge + 0.5 - 1e-9)
