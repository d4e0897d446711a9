# Figures of the tline_pll run

import numpy as np

from tline import measure

# a logic level is decided only outside the middle of the rail
LOW_SHARE = 0.3
HIGH_SHARE = 0.7
# the counter settles within this after a div_clk edge
COUNTER_SETTLE = 1e-9
# toggling is judged over the run's last stretch
TOGGLE_WINDOW = 20e-9


class Waves:
    """Named columns of one wrdata file with its time scale."""

    def __init__(self, columns):
        if "time" not in columns:
            raise ValueError("no time column")
        self.time = np.asarray(columns["time"], dtype=float)
        self.columns = columns

    def __getitem__(self, name):
        if name not in self.columns:
            raise ValueError(f"no vector {name}")
        return np.asarray(self.columns[name], dtype=float)


def level(time, value, vdd, at):
    """Logic level (0 or 1) of a net at one time; fails between the thresholds."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if not time[0] <= at <= time[-1]:
        raise ValueError(f"time {at:.4g} s is outside the waveform")
    sample = float(np.interp(at, time, value))
    if sample <= LOW_SHARE * vdd:
        return 0
    if sample >= HIGH_SHARE * vdd:
        return 1
    raise ValueError(f"undecided level {sample:.3f} V at {at:.4g} s")


def word(bits):
    """Integer of bits given most significant first."""
    value = 0
    for bit in bits:
        if bit not in (0, 1):
            raise ValueError(f"bit {bit!r} is not 0 or 1")
        value = (value << 1) | bit
    return value


def binary_of_gray(gray):
    """Binary value of a Gray code."""
    if gray < 0:
        raise ValueError(f"negative Gray code {gray}")
    value = 0
    while gray:
        value ^= gray
        gray >>= 1
    return value


def first_rise(time, value, vdd, after=None):
    """Time of the first rise through vdd/2, after a time if given; fails if there is none."""
    edges = measure.crossings(time, value, vdd / 2, "rise")
    if after is not None:
        edges = edges[edges > after]
    if edges.size == 0:
        raise ValueError("no rising edge")
    return float(edges[0])


def counter_agreement(time, fb, gray_bits, vdd, start):
    """The Gray counter read half way between fb's rising edges, against the edges counted here.

    gray_bits holds the counter's waveforms least significant first. Returns the fb edges seen
    after start, the counter's last reading and the number of readings that disagree.
    """
    edges = measure.crossings(time, fb, vdd / 2, "rise")
    edges = edges[edges > start]
    if edges.size == 0:
        raise ValueError("fb never rises after the counter's reset release")
    marks = list((edges[:-1] + edges[1:]) / 2)
    expected = list(range(1, edges.size))
    if time[-1] - edges[-1] > COUNTER_SETTLE:
        marks.append((edges[-1] + time[-1]) / 2)
        expected.append(edges.size)
    if not marks:
        raise ValueError("the run ends before the counter settles after its only fb edge")
    readings = [binary_of_gray(word([level(time, bit, vdd, at) for bit in reversed(gray_bits)]))
                for at in marks]
    wrong = sum(reading != count for reading, count in zip(readings, expected))
    return int(edges.size), readings[-1], expected[-1], wrong


def toggles(time, value, vdd, stop, window=TOGGLE_WINDOW):
    """Rising edges through vdd/2 in the window before stop, and the rising swings there from
    below 10% to above 90% of vdd."""
    inside = (time >= stop - window) & (time <= stop)
    if inside.sum() < 2:
        raise ValueError("no samples in the toggle window")
    edges = measure.crossings(time[inside], value[inside], vdd / 2, "rise")
    swings = measure.full_swings(time[inside], value[inside], 0.1 * vdd, 0.9 * vdd)
    return int(edges.size), int(swings)


def state_figures(waves, vdd, period, release):
    """Bank code and hold after reset release."""
    time = waves.time
    figures = {}
    start = first_rise(time, waves["v(ref)"], vdd, release)
    figures["first_ref_edge_ns"] = round(start * 1e9, 3)

    # bank code and hold from release to the end, once a reference cycle
    marks = np.arange(release + period / 2, time[-1], period)
    codes = [word([level(time, waves[f"v(xpll.b{bit})"], vdd, at) for bit in (3, 2, 1, 0)]) for at in marks]
    holds = [level(time, waves["v(xpll.hold)"], vdd, at) for at in marks]
    figures["band_code_after_release"] = codes[0]
    figures["band_code_at_end"] = codes[-1]
    figures["band_code_changes"] = sum(a != b for a, b in zip(codes, codes[1:]))
    figures["hold_after_release"] = holds[0]
    figures["hold_at_end"] = holds[-1]
    figures["hold_changes"] = sum(a != b for a, b in zip(holds, holds[1:]))
    return figures


def enable_figures(waves, vdd, period, release):
    """Divider reset release and bias enable, in reference cycles from the first edge."""
    time = waves.time
    figures = {}
    start = first_rise(time, waves["v(ref)"], vdd, release)
    for name, vector in (("div_rstb", "v(xpll.rstb)"), ("bias_en", "v(xpll.en)")):
        figures[f"{name}_rise_cycles"] = round((first_rise(time, waves[vector], vdd, release) - start) / period, 3)
    return figures


def counter_figures(waves, vdd, release, counter):
    """The Gray counter against the fb edges counted here, from the counter's reset release."""
    time = waves.time
    counter_start = first_rise(time, waves["v(xpll.rstb)"], vdd, release)
    edges, reading, expected, wrong = counter_agreement(time, waves["v(xpll.fb)"], [waves[name] for name in counter],
                                                        vdd, counter_start)
    return {"fb_rising_edges": edges, "counter_last_reading": reading,
            "fb_edges_before_last_reading": expected, "counter_readings_wrong": wrong}


def register_figures(waves, vdd, read_times):
    """reg_rdata at each read, as hex."""
    figures = {}
    for name, at in read_times.items():
        value = word([level(waves.time, waves[f"v(reg_rdata_{bit})"], vdd, at) for bit in range(7, -1, -1)])
        figures[f"read {name} at {at * 1e9:.1f} ns"] = f"0x{value:02x}"
    return figures


def output_figures(waves, vdd, release):
    """lock, cal_fail and the taps at the end, vctrl's range and the supply power."""
    time = waves.time
    figures = {"lock_at_end": level(time, waves["v(lock)"], vdd, time[-1]),
               "cal_fail_at_end": level(time, waves["v(cal_fail)"], vdd, time[-1])}
    for index in range(8):
        count, swings = toggles(time, waves[f"v(clk_{index})"], vdd, time[-1])
        figures[f"clk_{index}_edges_last_20ns"] = count
        figures[f"clk_{index}_full_swings_last_20ns"] = swings
    after = time >= release
    figures["vctrl_min_v"] = round(float(waves["v(xpll.vctrl)"][after].min()), 4)
    figures["vctrl_max_v"] = round(float(waves["v(xpll.vctrl)"][after].max()), 4)
    current = -measure.average(time, waves["i(vdd)"], time[-1] - TOGGLE_WINDOW, time[-1])
    figures["supply_power_mw_last_20ns"] = round(current * vdd * 1e3, 3)
    return figures


def summary(waves, vdd, period, release, counter, read_times, partial=False):
    """Every figure of the run, by name.

    With partial, for a run still going, a group that cannot be measured yet is named with its
    reason instead of failing.
    """
    groups = [("state", lambda: state_figures(waves, vdd, period, release)),
              ("enable", lambda: enable_figures(waves, vdd, period, release)),
              ("counter", lambda: counter_figures(waves, vdd, release, counter)),
              ("registers", lambda: register_figures(waves, vdd, read_times)),
              ("outputs", lambda: output_figures(waves, vdd, release))]
    figures = {}
    for name, group in groups:
        try:
            figures.update(group())
        except ValueError as error:
            if not partial:
                raise
            figures[f"{name} figures"] = f"not measured yet: {error}"
    return figures
