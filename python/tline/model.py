# Sampled loop model

import bisect
import dataclasses
import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BANK_CODES = range(16)

# sub-steps of the filter's evolution over the rest of a reference period, and within a pump pulse
REST_STEPS = 8
PULSE_STEPS = 2


# Input checks

def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value}")
    return value


def _positive(value, name):
    value = _number(value, name)
    if value <= 0:
        raise ValueError(f"{name} must be positive, got {value}")
    return value


def _rising(values, name):
    if len(values) < 2:
        raise ValueError(f"{name} needs at least 2 values, got {len(values)}")
    if any(later <= earlier for earlier, later in zip(values[:-1], values[1:])):
        raise ValueError(f"{name} must rise strictly, got {values}")


def _read_json(path, fields, kind, optional=()):
    """Fields of a JSON object; every field required, and only 'source' and the optional ones may be added."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise ValueError(f"{path}: expected a JSON object of {kind} fields")
    missing = [name for name in fields if name not in data]
    if missing:
        raise ValueError(f"{path}: missing {kind} field(s) {', '.join(missing)}")
    unknown = [name for name in data if name not in fields and name != "source" and name not in optional]
    if unknown:
        raise ValueError(f"{path}: unknown {kind} field(s) {', '.join(unknown)}")
    source = data.get("source", "")
    if not isinstance(source, str):
        raise ValueError(f"{path}: source must be text, got {source!r}")
    return data, source


def _write_json(path, data):
    Path(path).write_text(json.dumps(data, indent=2) + "\n")


# Monotone cubic interpolation

def _pchip_slopes(x, y):
    """End and knot slopes of a Fritsch-Carlson monotone cubic."""
    h = np.diff(x)
    delta = np.diff(y) / h
    if x.size == 2:
        return np.array([delta[0], delta[0]])
    slopes = np.zeros_like(y)

    # Weighted harmonic mean inside, zero at a local extremum
    for k in range(1, x.size - 1):
        if delta[k - 1] * delta[k] > 0:
            w1 = 2 * h[k] + h[k - 1]
            w2 = h[k] + 2 * h[k - 1]
            slopes[k] = (w1 + w2) / (w1 / delta[k - 1] + w2 / delta[k])

    # Three-point ends, kept monotone
    for end, (h0, h1, d0, d1) in ((0, (h[0], h[1], delta[0], delta[1])),
                                  (-1, (h[-1], h[-2], delta[-1], delta[-2]))):
        slope = ((2 * h0 + h1) * d0 - h0 * d1) / (h0 + h1)
        if slope * d0 <= 0:
            slope = 0.0
        elif d0 * d1 < 0 and abs(slope) > 3 * abs(d0):
            slope = 3 * d0
        slopes[end] = slope
    return slopes


def _pchip(x, y, slopes, at):
    k = min(max(bisect.bisect_right(x, at) - 1, 0), len(x) - 2)
    h = x[k + 1] - x[k]
    t = (at - x[k]) / h
    h00 = (1 + 2 * t) * (1 - t) ** 2
    h10 = t * (1 - t) ** 2
    h01 = t * t * (3 - 2 * t)
    h11 = t * t * (t - 1)
    return float(h00 * y[k] + h10 * h * slopes[k] + h01 * y[k + 1] + h11 * h * slopes[k + 1])


# Oscillator bands

# A held point counts as measured only this close to its own control; the loop holds vctrl at the
# hold level exactly, and 1 uV is about 0.3 kHz on the steepest band.
HELD_TOLERANCE_V = 1e-6


def _code(code):
    if isinstance(code, bool) or not isinstance(code, (int, float)) or int(code) != code or code not in BANK_CODES:
        raise ValueError(f"band code {code!r} is not an integer in 0..15")
    return int(code)


@dataclass(frozen=True)
class Bands:
    """Oscillator frequency by band code and control, fitted to settled oscillator runs at one corner.

    Codes in codes have a row at every control. A held point (code, control, frequency) is a code
    measured at one control only, the hold level at which the search compares it.
    """
    codes: tuple
    controls: tuple
    frequencies: tuple
    source: str = ""
    held: tuple = ()

    def __post_init__(self):
        try:
            codes = tuple(self.codes)
            controls = tuple(_number(value, "a control") for value in self.controls)
            rows = tuple(tuple(_positive(value, "a frequency") for value in row) for row in self.frequencies)
            held = tuple((_code(code), _number(vctrl, "a held control"), _positive(frequency, "a held frequency"))
                         for code, vctrl, frequency in self.held)
        except TypeError:
            raise ValueError("codes, controls, frequencies and held points must be lists") from None
        except ValueError as error:
            raise ValueError(f"held points must be (code, control, frequency): {error}") from None
        for code in codes:
            if isinstance(code, bool) or not isinstance(code, int) or code not in BANK_CODES:
                raise ValueError(f"band code {code!r} is not an integer in 0..15")

        # one row with held points beside it still spans two codes
        if not (len(codes) == 1 and held):
            _rising(codes, "codes")
        _rising(controls, "controls")
        if len(rows) != len(codes) or any(len(row) != len(controls) for row in rows):
            raise ValueError(f"frequencies must be {len(codes)} rows of {len(controls)}, one row a code")
        held_codes = [code for code, _, _ in held]
        if len(set(held_codes)) != len(held_codes) or set(held_codes) & set(codes):
            raise ValueError(f"held codes {held_codes} repeat or have rows")
        if not isinstance(self.source, str):
            raise ValueError(f"source must be text, got {self.source!r}")
        object.__setattr__(self, "codes", codes)
        object.__setattr__(self, "controls", controls)
        object.__setattr__(self, "frequencies", rows)
        object.__setattr__(self, "held", tuple(sorted(held)))

    def frequency(self, code, vctrl):
        """Frequency (Hz) at a band code and control voltage.

        Between measured codes 1/f^2 is linear in code (capacitance linear in code);
        beyond them the end segments extend. Along the control a monotone cubic runs
        through the measured controls, and it clamps at the measured ends because the
        varactor saturates there. A held point gives its own frequency at its control;
        elsewhere it and every unmeasured code take the estimate.
        """
        code = _code(code)
        vctrl = _number(vctrl, "vctrl")
        for held_code, held_vctrl, frequency in self.held:
            if held_code == code and abs(vctrl - held_vctrl) <= HELD_TOLERANCE_V:
                return frequency
        vctrl = min(max(vctrl, self.controls[0]), self.controls[-1])
        if self.held and code not in self.codes:
            return self._estimate(code, vctrl)
        row, slopes = self._tuning(code)
        return _pchip(self.controls, row, slopes, vctrl)

    def measured(self, code, vctrl):
        """Whether the frequency at code and vctrl comes from a measured row or held point."""
        code = _code(code)
        if code in self.codes:
            return True
        return any(held_code == code and abs(vctrl - held_vctrl) <= HELD_TOLERANCE_V
                   for held_code, held_vctrl, _ in self.held)

    def _estimate(self, code, vctrl):
        """1/f^2 linear in code through every measured code at vctrl. A held point takes the tuning
        of the row nearest in code, moved to pass through its own frequency."""
        points = {}
        for known in self.codes:
            row, slopes = self._tuning(known)
            points[known] = 1.0 / _pchip(self.controls, row, slopes, vctrl) ** 2
        for held_code, held_vctrl, frequency in self.held:
            nearest = min(self.codes, key=lambda known: (abs(known - held_code), known))
            row, slopes = self._tuning(nearest)
            at = min(max(held_vctrl, self.controls[0]), self.controls[-1])
            points[held_code] = (1.0 / frequency ** 2 + 1.0 / _pchip(self.controls, row, slopes, vctrl) ** 2
                                 - 1.0 / _pchip(self.controls, row, slopes, at) ** 2)
        codes = np.array(sorted(points), dtype=float)
        values = np.array([points[known] for known in sorted(points)])
        k = int(np.clip(np.searchsorted(codes, code, side="right") - 1, 0, codes.size - 2))
        value = values[k] + (code - codes[k]) / (codes[k + 1] - codes[k]) * (values[k + 1] - values[k])
        if value <= 0:
            raise ValueError(f"code {code} lies beyond the fitted bank")
        return float(1.0 / math.sqrt(value))

    def _tuning(self, code):
        """Frequencies at the measured controls for one code, with their cubic's slopes (kept per code)."""
        cache = self.__dict__.setdefault("_cache", {})
        if code in cache:
            return cache[code]

        # Take a measured code's own row, else interpolate 1/f^2 in code at each measured control
        if code in self.codes:
            row = np.array(self.frequencies[self.codes.index(code)])
        else:
            codes = np.array(self.codes, dtype=float)
            inverse_square = 1.0 / np.array(self.frequencies) ** 2
            k = int(np.clip(np.searchsorted(codes, code, side="right") - 1, 0, codes.size - 2))
            share = (code - codes[k]) / (codes[k + 1] - codes[k])
            at_code = inverse_square[k] + share * (inverse_square[k + 1] - inverse_square[k])
            if np.any(at_code <= 0):
                raise ValueError(f"code {code} lies beyond the fitted bank")
            row = 1.0 / np.sqrt(at_code)
        cache[code] = (row, _pchip_slopes(np.array(self.controls), row))
        return cache[code]

    @classmethod
    def from_json(cls, path):
        data, source = _read_json(path, ("codes", "controls", "frequencies"), "band", optional=("held",))
        for name in ("codes", "controls", "frequencies"):
            if not isinstance(data[name], list):
                raise ValueError(f"{path}: {name} must be a list")
        if not all(isinstance(row, list) for row in data["frequencies"]):
            raise ValueError(f"{path}: frequencies must be a list of rows")
        held = data.get("held", [])
        if not isinstance(held, list) or not all(isinstance(point, list) and len(point) == 3 for point in held):
            raise ValueError(f"{path}: held must be a list of [code, control, frequency]")
        try:
            return cls(tuple(data["codes"]), tuple(data["controls"]),
                       tuple(tuple(row) for row in data["frequencies"]), source,
                       tuple(tuple(point) for point in held))
        except ValueError as error:
            raise ValueError(f"{path}: {error}") from None

    def to_json(self, path):
        data = {"codes": list(self.codes), "controls": list(self.controls),
                "frequencies": [list(row) for row in self.frequencies]}
        if self.held:
            data["held"] = [list(point) for point in self.held]
        if self.source:
            data["source"] = self.source
        _write_json(path, data)


def bands_to_measure(bands, spans, hold_vctrl):
    """Codes that a run reached beyond what bands measured: (codes that need a row, codes that need
    a point at the hold level). spans maps each code that the run drove to the lowest and highest
    control at which it was evaluated."""
    rows, points = set(), set()
    for code, (low, high) in spans.items():
        if low > high:
            raise ValueError(f"code {code}: span {low} to {high} runs backwards")
        if bands.measured(code, low) and bands.measured(code, high):
            continue
        if abs(low - hold_vctrl) <= HELD_TOLERANCE_V and abs(high - hold_vctrl) <= HELD_TOLERANCE_V:
            points.add(_code(code))
        else:
            rows.add(_code(code))
    return sorted(rows), sorted(points)


# Loop parameters

@dataclass(frozen=True)
class Parameters:
    """Loop parameters at one corner, each from a block bench (or a written case for tests)."""
    reference_hz: float
    divide: int
    vdd: float
    vmid: float
    kvco_hz_per_v: float
    kvco_slope_hz_per_v2: float
    lock_vctrl: float
    up_a: float
    down_a: float
    overlap_s: float
    r_ohm: float
    c1_f: float
    c2_f: float
    delay_s: float
    hold_tau_s: float
    control_low: float = 0.0
    control_high: float = None
    source: str = ""

    def __post_init__(self):
        for field in dataclasses.fields(self):
            if field.name in ("divide", "source") or (field.name == "control_high" and self.control_high is None):
                continue
            object.__setattr__(self, field.name, _number(getattr(self, field.name), field.name))
        if isinstance(self.divide, bool) or not isinstance(self.divide, int) or self.divide < 1:
            raise ValueError(f"divide must be a positive integer, got {self.divide!r}")
        if self.control_high is None:
            object.__setattr__(self, "control_high", self.vdd)
        if not isinstance(self.source, str):
            raise ValueError(f"source must be text, got {self.source!r}")

        # Positive quantities
        for name in ("reference_hz", "vdd", "up_a", "down_a", "r_ohm", "c1_f", "c2_f", "hold_tau_s"):
            _positive(getattr(self, name), name)
        for name in ("overlap_s", "delay_s"):
            if getattr(self, name) < 0:
                raise ValueError(f"{name} must not be negative, got {getattr(self, name)}")

        # Signs and ranges the loop relies on
        if self.kvco_hz_per_v >= 0:
            raise ValueError("kvco_hz_per_v must be negative (frequency falls as vctrl rises),"
                             f" got {self.kvco_hz_per_v}")
        if self.delay_s + self.overlap_s >= self.period_s:
            raise ValueError("delay_s plus overlap_s must be shorter than a reference period")
        if not self.control_low < self.control_high:
            raise ValueError(f"control_low {self.control_low} must lie below control_high {self.control_high}")
        for name in ("vmid", "lock_vctrl"):
            if not self.control_low <= getattr(self, name) <= self.control_high:
                raise ValueError(f"{name} {getattr(self, name)} lies outside the pump's rails")

    @property
    def period_s(self):
        return 1.0 / self.reference_hz

    @property
    def pump_a(self):
        """Mean of the up and down currents, the small-signal pump current."""
        return 0.5 * (self.up_a + self.down_a)

    @property
    def lock_hz(self):
        return self.divide * self.reference_hz

    @classmethod
    def from_json(cls, path):
        names = tuple(field.name for field in dataclasses.fields(cls) if field.name != "source")
        data, source = _read_json(path, names, "loop")
        try:
            return cls(**{name: data[name] for name in names}, source=source)
        except (TypeError, ValueError) as error:
            raise ValueError(f"{path}: {error}") from None

    def to_json(self, path):
        data = dataclasses.asdict(self)
        if not self.source:
            del data["source"]
        _write_json(path, data)


def oscillator_near_lock(parameters):
    """Oscillator frequency (Hz) from Kvco and its slope around the lock point."""
    p = parameters

    def frequency(vctrl):
        offset = vctrl - p.lock_vctrl
        return p.lock_hz + p.kvco_hz_per_v * offset + 0.5 * p.kvco_slope_hz_per_v2 * offset * offset

    return frequency


# Sampled loop

class Loop:
    """Sampled loop: one update per reference cycle.

    The filter is R from vctrl to the C1 node (vzero), C1 to vss and C2 across, solved
    exactly over each sub-step. The up current (feedback late) pulls vctrl down, and the
    oscillator's gain is negative, so a late feedback edge speeds the oscillator up.
    The loop also counts oscillator cycles (phase) against time, so a caller can place
    the divided edges.
    """

    def __init__(self, parameters, frequency_of_vctrl, vctrl, vzero):
        self.parameters = parameters
        self.frequency_of_vctrl = frequency_of_vctrl
        self.vctrl = _number(vctrl, "vctrl")
        self.vzero = _number(vzero, "vzero")
        self.time = 0.0
        self.phase = 0.0
        self._track = [(0.0, 0.0)]

    @property
    def frequency(self):
        return self.frequency_of_vctrl(self.vctrl)

    def cycle(self, error_s, hold, period_s):
        """One reference period from its reference edge."""
        p = self.parameters
        error_s = _number(error_s, "error_s")
        period_s = _positive(period_s, "period_s")
        self._track = [(self.time, self.phase)]

        # Hold: pump off, both nodes relax to vmid
        if hold:
            self._advance(period_s, REST_STEPS, self._hold_step, 0.0)
            return

        # Pump pulse of the error, then the overlap's net charge, then the filter alone
        overlap = min(p.overlap_s, period_s)
        width = min(abs(error_s), period_s - overlap)
        current = -p.up_a if error_s > 0 else p.down_a
        if width > 0:
            self._advance(width, PULSE_STEPS, self._pump_step(current), current)
        if overlap > 0:
            net = p.down_a - p.up_a
            self._advance(overlap, PULSE_STEPS, self._pump_step(net), net)
        rest = period_s - width - overlap
        if rest > 0:
            self._advance(rest, REST_STEPS, self._pump_step(0.0), 0.0)

    def time_of_phase(self, phase):
        """Time (s) at which the oscillator's cycle count reaches phase.

        Interpolated within the last period, extrapolated beyond it at the present
        frequency and before it at the period's first frequency.
        """
        times, phases = zip(*self._track)
        if phase >= phases[-1] or len(times) < 2:
            return times[-1] + (phase - phases[-1]) / self.frequency
        if phase <= phases[0]:
            first = (phases[1] - phases[0]) / (times[1] - times[0])
            return times[0] + (phase - phases[0]) / first
        return float(np.interp(phase, phases, times))

    # Filter steps

    def _pump_step(self, current):
        """Exact step of the RC network under a constant pump current into vctrl."""
        p = self.parameters
        total = p.c1_f + p.c2_f
        tau = p.r_ohm * p.c1_f * p.c2_f / total
        settled = current * p.r_ohm * p.c1_f / total

        def step(vctrl, vzero, h):
            charge = p.c1_f * vzero + p.c2_f * vctrl + current * h
            across = settled + (vctrl - vzero - settled) * math.exp(-h / tau)
            return (charge + p.c1_f * across) / total, (charge - p.c2_f * across) / total

        return step

    def _hold_step(self, vctrl, vzero, h):
        p = self.parameters
        decay = math.exp(-h / p.hold_tau_s)
        return p.vmid + (vctrl - p.vmid) * decay, p.vmid + (vzero - p.vmid) * decay

    def _beyond(self, vctrl, current):
        """Whether vctrl lies past the rail that the current pushes toward."""
        p = self.parameters
        return (current < 0 and vctrl < p.control_low) or (current > 0 and vctrl > p.control_high)

    def _limited(self, step, current, vctrl, vzero, h):
        """One step with the pump stopping where vctrl reaches its rail.

        A node already past a rail is left to the filter alone, because the pump has no
        headroom to push it further.
        """
        result = step(vctrl, vzero, h)
        if not self._beyond(result[0], current):
            return result
        passive = self._pump_step(0.0)
        if self._beyond(vctrl, current):
            return passive(vctrl, vzero, h)

        # Find where the rail is reached, then let the filter run alone
        low, high = 0.0, h
        for _ in range(40):
            middle = 0.5 * (low + high)
            if self._beyond(step(vctrl, vzero, middle)[0], current):
                high = middle
            else:
                low = middle
        return passive(*step(vctrl, vzero, low), h - low)

    def _advance(self, duration, steps, step, current):
        """Advance the filter and the oscillator's phase (Simpson's rule) over duration."""
        h = duration / steps
        for _ in range(steps):
            start = self.frequency_of_vctrl(self.vctrl)
            middle = self.frequency_of_vctrl(self._limited(step, current, self.vctrl, self.vzero, h / 2)[0])
            self.vctrl, self.vzero = self._limited(step, current, self.vctrl, self.vzero, h)
            end = self.frequency_of_vctrl(self.vctrl)
            self.phase += h / 6 * (start + 4 * middle + end)
            self.time += h
            self._track.append((self.time, self.phase))


# Time-domain runs

def step_response(parameters, start_error_s, cycles):
    """Edge errors (s), one a reference cycle, from lock frequency and a start phase error."""
    return step_run(parameters, start_error_s, cycles)[0]


def step_run(parameters, start_error_s, cycles, start_hz=None):
    """Edge errors (s) and the control (V) at the end of each cycle, from a start phase error.

    The loop starts with vctrl and the C1 node where the oscillator runs at start_hz (lock
    frequency by default). The feedback edge reaches the PFD delay_s after the divider's edge, so
    the divider's edge k falls where the oscillator has run N*k cycles past its first edge.
    controls[0] is the start and controls[k] the control just before reference edge k.
    """
    p = parameters
    start_error_s = _number(start_error_s, "start_error_s")
    if isinstance(cycles, bool) or int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a positive count, got {cycles!r}")
    period = p.period_s
    start = p.lock_vctrl
    if start_hz is not None:
        start += (_positive(start_hz, "start_hz") - p.lock_hz) / p.kvco_hz_per_v
    loop = Loop(p, oscillator_near_lock(p), start, start)

    # First divider edge in oscillator cycles from the first reference edge
    first_edge = (start_error_s - p.delay_s) * loop.frequency
    errors = [start_error_s]
    controls = [loop.vctrl]
    for k in range(1, int(cycles)):
        loop.cycle(errors[-1], False, period)
        controls.append(loop.vctrl)
        edge = loop.time_of_phase(first_edge + p.divide * k) + p.delay_s
        errors.append(edge - k * period)
    return errors, controls


def lock_error(errors, last=8):
    """Largest |error| (s) over the last cycles."""
    errors = [_number(error, "an error") for error in errors]
    if isinstance(last, bool) or int(last) != last or last < 1:
        raise ValueError(f"last must be a positive count, got {last!r}")
    if len(errors) < last:
        raise ValueError(f"lock error needs {last} errors, got {len(errors)}")
    return max(abs(error) for error in errors[-int(last):])


def two_sign_lock_errors(parameters, start_error_s, cycles, last):
    """Lock errors (s) after a start of +start_error_s and of -start_error_s."""
    magnitude = abs(_number(start_error_s, "start_error_s"))
    return tuple(lock_error(step_response(parameters, sign * magnitude, cycles), last) for sign in (1, -1))


def settling_cycles(parameters, bound_s, start_error_s, most=4000):
    """Cycles after the start until every later |error| stays within bound_s.

    The run lasts `most` cycles, and its end must stay within the bound for five of the
    filter zero's time constants, because the zero's slow tail can leave the bound again.
    """
    p = parameters
    bound_s = _positive(bound_s, "bound_s")
    hold_on = int(math.ceil(5 * p.r_ohm * p.c1_f / p.period_s)) + 20
    errors = step_response(p, start_error_s, most)
    outside = [k for k, error in enumerate(errors) if abs(error) > bound_s]
    if not outside:
        return 0
    settled = outside[-1] + 1
    if len(errors) - settled < hold_on:
        raise ValueError(f"the error does not stay within {bound_s * 1e12:.1f} ps within {most} cycles")
    return settled


# Sampled open loop

def open_loop(parameters, frequency_hz):
    """Sampled open-loop gain G on the unit circle, with error = input - G error.

    A charge of I*e at reference edge k moves vctrl by the impulse response of C2 and the
    R-C1 branch. The divider's edge m senses the oscillator's phase up to mT - delay, so the
    gain from e_k to e_(k+m) is g_m = (T*|Kvco|*I/N) times the integral of that impulse
    response from 0 to mT - delay. G is the sum of g_m z^-m, here in closed form.
    Takes one frequency (returns a complex) or an array of them.
    """
    p = parameters
    period = p.period_s
    total = p.c1_f + p.c2_f
    tau = p.r_ohm * p.c1_f * p.c2_f / total
    pole = math.exp(-period / tau)
    gain = period * abs(p.kvco_hz_per_v) * p.pump_a / p.divide

    # Sum the ramp, step and decay of the integrated response
    back = np.exp(-2j * np.pi * np.asarray(frequency_hz, dtype=float) * period)
    ramp = period * back / (1 - back) ** 2 - p.delay_s * back / (1 - back)
    step = back / (1 - back)
    decay = math.exp(p.delay_s / tau) * pole * back / (1 - pole * back)
    result = gain * (ramp / total + p.c1_f * tau / (p.c2_f * total) * (step - decay))
    return complex(result) if result.ndim == 0 else result


def closed_loop(parameters, frequency_hz):
    """Reference-to-output phase transfer N G/(1+G)."""
    gain = open_loop(parameters, frequency_hz)
    return parameters.divide * gain / (1 + gain)


def _grid(parameters):
    """Log-spaced frequencies from far below the loop to half the reference."""
    return np.geomspace(parameters.reference_hz * 1e-6, parameters.reference_hz / 2 * 0.999, 2000)


def _first_below(function, frequencies, level):
    """Lowest frequency where function falls below level, refined by bisection."""
    below = np.flatnonzero(function(frequencies) < level)
    if below.size == 0 or below[0] == 0:
        raise ValueError("no crossing of the level between the grid's ends")
    low, high = frequencies[below[0] - 1], frequencies[below[0]]
    for _ in range(50):
        middle = math.sqrt(low * high)
        if function(middle) < level:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


def bandwidth_hz(parameters):
    """The -3 dB point of the reference-to-output phase transfer."""
    level = parameters.divide / math.sqrt(2)
    return _first_below(lambda frequency: np.abs(closed_loop(parameters, frequency)), _grid(parameters), level)


def unity_gain_hz(parameters):
    return _first_below(lambda frequency: np.abs(open_loop(parameters, frequency)), _grid(parameters), 1.0)


def phase_margin_deg(parameters):
    """180 deg plus the phase of the sampled open loop at unity gain, delay included."""
    crossing = unity_gain_hz(parameters)
    frequencies = _grid(parameters)
    frequencies = np.append(frequencies[frequencies < crossing], crossing)
    phase = np.unwrap(np.angle(open_loop(parameters, frequencies)))

    # Take the double integrator's -180 deg far below the loop
    phase -= 2 * math.pi * round((phase[0] + math.pi) / (2 * math.pi))
    return 180.0 + math.degrees(phase[-1])


# Spur

def spur_dbc(parameters, ripple_v):
    """Reference sidebands (dBc) of a control ripple of amplitude ripple_v at the reference rate."""
    ripple_v = _positive(ripple_v, "ripple_v")
    index = abs(parameters.kvco_hz_per_v) * ripple_v / parameters.reference_hz
    return 20 * math.log10(index / 2)
