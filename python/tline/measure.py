# Waveform measurements

from pathlib import Path

import numpy as np


# Input checks

def _waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.ndim != 1:
        raise ValueError("time and value must be one-dimensional")
    if time.size != value.size:
        raise ValueError(f"time has {time.size} samples but value has {value.size}")
    if time.size < 2:
        raise ValueError(f"a waveform needs at least 2 samples, got {time.size}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("waveform holds a non-finite sample")
    if np.any(np.diff(time) < 0):
        raise ValueError("time goes backwards")
    return time, value


def _edges(edges, name="edges"):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if edges.size == 0:
        raise ValueError(f"{name} holds no edge")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{name} holds a non-finite time")
    if np.any(np.diff(edges) < 0):
        raise ValueError(f"{name} are not in time order")
    return edges


def _skip(skip):
    if int(skip) != skip or skip < 0:
        raise ValueError(f"skip must be a count of edges, got {skip}")
    return int(skip)


def _window(start, stop):
    if not (np.isfinite(start) and np.isfinite(stop)) or stop <= start:
        raise ValueError(f"window [{start}, {stop}) is empty")


# ngspice wrdata files

def _numbers(words, path, line_number):
    try:
        numbers = [float(word) for word in words]
    except ValueError:
        raise ValueError(f"{path}:{line_number}: not a number in {' '.join(words)!r}") from None
    if not all(np.isfinite(numbers)):
        raise ValueError(f"{path}:{line_number}: non-finite value")
    return numbers


def is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def read_wrdata(path):
    """Read an ngspice wrdata file.

    Without a header line, returns a list of (time, value) pairs, one per vector.
    With a header line of names (set wr_vecnames), returns a dict that maps the
    scale name (time) and each vector name to its column.
    """
    path = Path(path)
    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), 1)]
    lines = [(number, words) for number, words in lines if words]
    if not lines:
        raise ValueError(f"{path}: file is empty")

    # Take an optional header of names
    names = None
    if not is_number(lines[0][1][0]):
        names = lines[0][1]
        lines = lines[1:]
    if not lines:
        raise ValueError(f"{path}: no data rows")

    # Parse rows of equal, even width
    width = len(lines[0][1])
    if width % 2:
        raise ValueError(f"{path}:{lines[0][0]}: {width} columns, expected pairs of time and value")
    if names is not None and len(names) != width:
        raise ValueError(f"{path}: header names {len(names)} columns but rows hold {width}")
    rows = []
    for number, words in lines:
        if len(words) != width:
            raise ValueError(f"{path}:{number}: {len(words)} columns, expected {width}")
        rows.append(_numbers(words, path, number))
    columns = np.array(rows).T
    if columns.shape[1] < 2:
        raise ValueError(f"{path}: a waveform needs at least 2 rows, got {columns.shape[1]}")
    pairs = [(columns[index], columns[index + 1]) for index in range(0, width, 2)]
    if names is None:
        return pairs

    # Name columns from the header
    scale = names[0]
    vectors = names[1::2]
    if any(name != scale for name in names[0::2]):
        raise ValueError(f"{path}: scale columns are named {names[0::2]}, expected all {scale!r}")
    if len(set(vectors)) != len(vectors) or scale in vectors:
        raise ValueError(f"{path}: repeated vector name in {vectors}")
    if any(not np.array_equal(time, pairs[0][0]) for time, _ in pairs):
        raise ValueError(f"{path}: vectors do not share one {scale} scale")
    named = {scale: pairs[0][0]}
    for name, (_, value) in zip(vectors, pairs):
        named[name] = value
    return named


# Edges

def crossings(time, value, level, edge, cubic=False):
    """Times (s) where value crosses level on a "rise" or "fall" edge, interpolated linearly.

    With cubic, each time comes from the cubic through the two samples either side of the crossing
    (linear where the waveform ends there). On a fixed time step a linear crossing's error repeats
    with the step's phase against the period, which reads as a slow frequency wander of some ppm.
    """
    time, value = _waveform(time, value)
    if not np.isfinite(level):
        raise ValueError(f"level must be a finite number, got {level}")
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")

    # Find sample pairs that change side
    high = value >= level
    change = np.diff(high.astype(int))
    index = np.flatnonzero(change == (1 if edge == "rise" else -1))

    # Interpolate between the pair
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    linear = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    if not cubic:
        return linear
    return np.array([_cubic_crossing(time, value, level, i, guess) for i, guess in zip(index, linear)])


def _cubic_crossing(time, value, level, i, guess):
    """Root of the cubic through samples i-1 to i+2 between samples i and i+1, or the linear guess."""
    if i < 1 or i + 2 >= time.size:
        return guess
    t0, t1 = time[i], time[i + 1]
    scale = t1 - t0
    x = (time[i - 1:i + 3] - t0) / scale
    coefficients = np.polyfit(x, value[i - 1:i + 3] - level, 3)
    slope = np.polyder(coefficients)

    # Newton from the linear guess, kept inside the pair
    root = (guess - t0) / scale
    for _ in range(8):
        derivative = np.polyval(slope, root)
        if derivative == 0:
            return guess
        root -= np.polyval(coefficients, root) / derivative
    if not 0.0 <= root <= 1.0 or abs(np.polyval(coefficients, root)) > 1e-9 * np.abs(value).max():
        return guess
    return t0 + root * scale


def frequency(time, value, level, skip=0, cubic=False):
    """Mean frequency (Hz) from the rising crossings after the first skip."""
    rises = crossings(time, value, level, "rise", cubic)[_skip(skip):]
    if rises.size < 2:
        raise ValueError(f"frequency needs at least 2 rising edges after skip, got {rises.size}")
    return (rises.size - 1) / (rises[-1] - rises[0])


def duty_cycle(time, value, level, skip=0):
    """Mean high time over period (percent), over whole cycles from rise to rise."""
    rises = crossings(time, value, level, "rise")[_skip(skip):]
    falls = crossings(time, value, level, "fall")
    if rises.size < 2:
        raise ValueError(f"duty cycle needs at least 2 rising edges after skip, got {rises.size}")

    # Take the first fall inside each cycle
    cycle_falls = falls[np.searchsorted(falls, rises[:-1], side="right")]
    high = np.sum(cycle_falls - rises[:-1])
    period = rises[-1] - rises[0]
    return 100.0 * high / period


# Edge trains

def _nearest(edges, targets):
    """Edges nearest to each target time."""
    right = np.clip(np.searchsorted(edges, targets), 0, edges.size - 1)
    left = np.clip(right - 1, 0, edges.size - 1)
    closer_left = np.abs(edges[left] - targets) <= np.abs(edges[right] - targets)
    return np.where(closer_left, edges[left], edges[right])


def skew(edge_lists, reference_index=0):
    """Largest spread (s) of rising edges paired cycle by cycle with the reference's edges."""
    edge_lists = [_edges(edges, f"edge list {index}") for index, edges in enumerate(edge_lists)]
    if len(edge_lists) < 2:
        raise ValueError(f"skew needs at least 2 edge lists, got {len(edge_lists)}")
    if not 0 <= reference_index < len(edge_lists):
        raise ValueError(f"reference index {reference_index} is outside {len(edge_lists)} lists")
    reference = edge_lists[reference_index]
    if reference.size < 2:
        raise ValueError("the reference needs at least 2 edges to set its period")
    half_period = np.median(np.diff(reference)) / 2

    # Pair every signal with each reference edge
    paired = []
    for index, edges in enumerate(edge_lists):
        nearest = _nearest(edges, reference)
        if np.any(np.abs(nearest - reference) >= half_period):
            raise ValueError(f"edge list {index} has no edge within half a period of every reference edge")
        paired.append(nearest)

    # Spread of each cycle
    paired = np.array(paired)
    return np.max(paired.max(axis=0) - paired.min(axis=0))


def edge_errors(reference_edges, feedback_edges):
    """Signed errors (s), feedback minus reference, for each reference edge and its nearest feedback edge."""
    reference = _edges(reference_edges, "reference edges")
    feedback = _edges(feedback_edges, "feedback edges")
    return _nearest(feedback, reference) - reference


def lock_error(reference_edges, feedback_edges, last):
    """Largest error magnitude (s) over the last reference edges."""
    errors = edge_errors(reference_edges, feedback_edges)
    if int(last) != last or last < 1:
        raise ValueError(f"last must be a positive count of edges, got {last}")
    if errors.size < last:
        raise ValueError(f"lock error needs {last} edge pairs, got {errors.size}")
    return np.max(np.abs(errors[-int(last):]))


def slipped_cycles(reference_edges, feedback_edges, start, stop):
    """Magnitude of feedback edges minus reference edges in [start, stop)."""
    reference = _edges(reference_edges, "reference edges")
    feedback = _edges(feedback_edges, "feedback edges")
    _window(start, stop)

    # Count edges inside the window
    reference_count = np.count_nonzero((reference >= start) & (reference < stop))
    feedback_count = np.count_nonzero((feedback >= start) & (feedback < stop))
    if reference_count == 0:
        raise ValueError(f"no reference edge in window [{start}, {stop})")
    return abs(int(feedback_count) - int(reference_count))


# Averages

def average(time, value, start, stop):
    """Time average of value over [start, stop] by the trapezoid rule."""
    time, value = _waveform(time, value)
    _window(start, stop)
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window [{start}, {stop}] is outside the waveform [{time[0]}, {time[-1]}]")

    # Clip the waveform to the window
    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_value = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))

    # Integrate by trapezoids
    area = np.sum((window_value[1:] + window_value[:-1]) / 2 * np.diff(window_time))
    return area / (stop - start)


# Tuning curves

def band_overlap(faster, slower):
    """Overlap (percent of the step at mid control) of two adjacent bands.

    Each band is (f at the low control end, f at mid control, f at the high control end).
    Frequency falls as control rises, so the faster band's bottom is its high-control end
    and the slower band's top is its low-control end.
    """
    faster, slower = _band(faster, "faster"), _band(slower, "slower")
    step = faster[1] - slower[1]
    if step <= 0:
        raise ValueError(f"the slower band ({slower[1]:.6g} Hz) is not below the faster ({faster[1]:.6g} Hz) at mid control")
    return 100.0 * (slower[0] - faster[2]) / step


def least_overlap(bands):
    """Least overlap (percent of step) over every adjacent pair of bands, fastest band first."""
    if len(bands) < 2:
        raise ValueError(f"overlap needs at least 2 bands, got {len(bands)}")
    return min(band_overlap(faster, slower) for faster, slower in zip(bands[:-1], bands[1:]))


def _band(band, name):
    band = np.asarray(band, dtype=float)
    if band.shape != (3,) or not np.all(np.isfinite(band)) or np.any(band <= 0):
        raise ValueError(f"{name} band must be three positive frequencies, got {band}")
    if not band[0] >= band[1] >= band[2]:
        raise ValueError(f"{name} band does not fall as control rises: {band}")
    return band


# Dividers

def edges_per_period(clock_edges, divided_edges):
    """Clock edges within each period of the divided clock, rise to rise.

    Each window starts half a clock period before a divided edge, because the divider's
    latency can put its edges right on a clock edge.
    """
    clock_edges = _edges(clock_edges, "clock edges")
    divided_edges = _edges(divided_edges, "divided edges")
    if clock_edges.size < 2:
        raise ValueError(f"a clock period needs 2 edges, got {clock_edges.size}")
    if divided_edges.size < 2:
        raise ValueError(f"a divided period needs 2 edges, got {divided_edges.size}")
    half_period = np.median(np.diff(clock_edges)) / 2
    windows = divided_edges - half_period
    if clock_edges[0] > windows[0] or clock_edges[-1] < windows[-1]:
        raise ValueError("the clock edges do not span the divided edges")
    starts = np.searchsorted(clock_edges, windows[:-1], side="left")
    stops = np.searchsorted(clock_edges, windows[1:], side="left")
    return [int(count) for count in stops - starts]


# Amplitude

def half_swing(value):
    """Half the peak-to-peak of a waveform."""
    value = np.asarray(value, dtype=float)
    if value.ndim != 1 or value.size < 2 or not np.all(np.isfinite(value)):
        raise ValueError("half swing needs at least 2 finite samples")
    return 0.5 * (np.max(value) - np.min(value))


def full_swings(time, value, low, high):
    """Count of rising swings from below low to above high, each after a fall below low."""
    time, value = _waveform(time, value)
    if not (np.isfinite(low) and np.isfinite(high)) or high <= low:
        raise ValueError(f"swing bounds must be finite with low below high, got {low} and {high}")

    # Walk the samples that leave the band between the bounds
    state = 0
    count = 0
    for sample in value:
        if sample <= low:
            state = -1
        elif sample >= high:
            if state == -1:
                count += 1
            state = 1
    return count


def toggling(time, value, vdd, cycles):
    """True when value swings from 10% to 90% of vdd on at least cycles rising edges."""
    if not np.isfinite(vdd) or vdd <= 0:
        raise ValueError(f"vdd must be a positive number, got {vdd}")
    if int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a positive count, got {cycles}")
    return full_swings(time, value, 0.1 * vdd, 0.9 * vdd) >= cycles


# Settling

def half_window_frequencies(time, value, level, start, stop, cubic=False):
    """Mean frequency (Hz) over the first and the second half of [start, stop], from rising crossings."""
    time, value = _waveform(time, value)
    _window(start, stop)
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window [{start}, {stop}] is outside the waveform [{time[0]}, {time[-1]}]")
    rises = crossings(time, value, level, "rise", cubic)
    middle = (start + stop) / 2
    halves = []
    for first, last in ((start, middle), (middle, stop)):
        inside = rises[(rises >= first) & (rises <= last)]
        if inside.size < 3:
            raise ValueError(f"half window [{first}, {last}] holds {inside.size} rising edges, needs 3")
        halves.append((inside.size - 1) / (inside[-1] - inside[0]))
    return tuple(halves)


def drift_ppm(first, second):
    """Change (ppm) from the first to the second of two positive frequencies."""
    if not (np.isfinite(first) and np.isfinite(second)) or first <= 0 or second <= 0:
        raise ValueError(f"drift needs two positive frequencies, got {first} and {second}")
    return 1e6 * (second - first) / first


def cycle_mean(time, value, edges):
    """Time average of value over the whole cycles from the first to the last edge."""
    edges = _edges(edges)
    if edges.size < 2:
        raise ValueError(f"a whole cycle needs 2 edges, got {edges.size}")
    return average(time, value, edges[0], edges[-1])


def worst(figures):
    """Name and value of the figure of largest magnitude in a dict of figures."""
    if not figures:
        raise ValueError("no figure to pick the worst of")
    values = {name: float(value) for name, value in figures.items()}
    bad = [name for name, value in values.items() if not np.isfinite(value)]
    if bad:
        raise ValueError(f"non-finite figure for {', '.join(bad)}")
    name = max(values, key=lambda key: abs(values[key]))
    return name, values[name]


def tuning_gain(controls, frequencies):
    """Slope (Hz/V) and its derivative (Hz/V^2) at the middle of three points on a tuning curve.

    The parabola through the three points gives both, so unequal steps are allowed.
    """
    controls = np.asarray(controls, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if controls.shape != (3,) or frequencies.shape != (3,):
        raise ValueError("tuning gain needs three controls and three frequencies")
    if not (np.all(np.isfinite(controls)) and np.all(np.isfinite(frequencies))):
        raise ValueError("tuning gain got a non-finite value")
    if not (controls[0] < controls[1] < controls[2]):
        raise ValueError(f"controls must rise: {controls}")
    low, mid, high = controls
    left = (frequencies[1] - frequencies[0]) / (mid - low)
    right = (frequencies[2] - frequencies[1]) / (high - mid)
    curvature = 2 * (right - left) / (high - low)
    slope = left + curvature * (mid - low) / 2
    return slope, curvature


def parabola_crossing(controls, frequencies, target):
    """Control (V) where the parabola through three tuning points reaches target, within their span."""
    controls = np.asarray(controls, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if controls.shape != (3,) or frequencies.shape != (3,):
        raise ValueError("the crossing needs three controls and three frequencies")
    if not (np.all(np.isfinite(controls)) and np.all(np.isfinite(frequencies)) and np.isfinite(target)):
        raise ValueError("the crossing got a non-finite value")
    if not (controls[0] < controls[1] < controls[2]):
        raise ValueError(f"controls must rise: {controls}")
    curve = np.polyfit(controls, frequencies, 2)
    curve[-1] -= target
    roots = [root.real for root in np.roots(curve) if abs(root.imag) < 1e-12]
    inside = [root for root in roots if controls[0] <= root <= controls[2]]
    if len(inside) != 1:
        raise ValueError(f"{target:.6g} Hz is reached {len(inside)} times between {controls[0]} and {controls[2]} V")
    return float(inside[0])
