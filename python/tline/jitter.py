# Random jitter estimate

import math

import numpy as np

from tline import model

BOLTZMANN = 1.380649e-23

# integration band and reference floor of the jitter row
BAND_HZ = (10e3, 62.5e6)
REFERENCE_FLOOR_DBC = -150.0

SOURCES = ("osc", "varactor_bias", "pump", "filter", "ref", "divider_pfd", "taps")


# Input checks

def _array(values, name, positive=False):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be numbers") from None
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{name} must be a non-empty list of numbers")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds a value that is not finite")
    if positive and np.any(values <= 0):
        raise ValueError(f"{name} must be positive")
    return values


def _positive(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive number, got {value!r}")
    return float(value)


def _spectrum(frequencies, density, name):
    frequencies = _array(frequencies, f"{name} frequencies", positive=True)
    density = _array(density, f"{name} density")
    if frequencies.size != density.size or frequencies.size < 2:
        raise ValueError(f"{name}: frequencies and density must match, with at least 2 points")
    if np.any(np.diff(frequencies) <= 0):
        raise ValueError(f"{name}: frequencies must rise")
    if np.any(density < 0):
        raise ValueError(f"{name}: a noise density cannot be negative")
    return frequencies, density


# Impulse sensitivity

def kick_responses(reference_edges, kicked_edges, kick_times, frequency_hz, after):
    """Phase step (rad) of each kick and the kick's phase in the cycle (rad, 0 at a rising edge).

    The edges are the rising zero crossings of the same node in the run without kicks and in the
    run with them. The phase at an edge is 2 pi f (reference - kicked), so an earlier edge is a
    phase advance. A kick's step is that phase `after` edges past the kick, less the phase at the
    last edge before it.
    """
    reference = _array(reference_edges, "reference edges")
    kicked = _array(kicked_edges, "kicked edges")
    kicks = _array(kick_times, "kick times")
    frequency_hz = _positive(frequency_hz, "frequency")
    if isinstance(after, bool) or int(after) != after or after < 1:
        raise ValueError(f"after must be a positive count, got {after!r}")
    period = 1 / frequency_hz
    count = min(reference.size, kicked.size)
    if abs(reference.size - kicked.size) > 1 or count < 2:
        raise ValueError(f"the runs give {reference.size} and {kicked.size} edges, which do not pair")
    reference, kicked = reference[:count], kicked[:count]
    if np.any(np.abs(kicked - reference) > period / 4):
        raise ValueError("an edge of the kicked run lies more than a quarter period from its reference")
    if np.any(np.diff(kicks) <= 0):
        raise ValueError("kick times must rise")
    phase = 2 * math.pi * frequency_hz * (reference - kicked)

    steps, phases = [], []
    for index, time in enumerate(kicks):
        before = int(np.searchsorted(reference, time)) - 1
        late = before + int(after)
        if before < 0 or late >= count:
            raise ValueError(f"kick {index} at {time:.4g} s has no edge before it or {after} edges after it")
        if index + 1 < kicks.size and reference[late] >= kicks[index + 1]:
            raise ValueError(f"kick {index + 1} comes before kick {index} has settled over {after} edges")
        steps.append(phase[late] - phase[before])
        phases.append(2 * math.pi * (time - reference[before]) / (reference[before + 1] - reference[before]))
    return np.array(steps), np.array(phases)


def fourier_fit(phases, values, harmonics):
    """Coefficients [a0, a1, b1, a2, b2, ...] of a0 + sum(a_h cos h x + b_h sin h x), least squares."""
    phases = _array(phases, "phases")
    values = _array(values, "values")
    if phases.size != values.size:
        raise ValueError("phases and values must match")
    if isinstance(harmonics, bool) or int(harmonics) != harmonics or harmonics < 0:
        raise ValueError(f"harmonics must be a count, got {harmonics!r}")
    if phases.size < 2 * harmonics + 2:
        raise ValueError(f"{phases.size} points cannot fit {harmonics} harmonics with a residual")
    basis = _basis(phases, int(harmonics))
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return coefficients


def _basis(phases, harmonics):
    columns = [np.ones_like(phases)]
    for h in range(1, harmonics + 1):
        columns += [np.cos(h * phases), np.sin(h * phases)]
    return np.column_stack(columns)


def fourier_value(coefficients, phases):
    coefficients = _array(coefficients, "coefficients")
    harmonics = (coefficients.size - 1) // 2
    return _basis(np.atleast_1d(np.asarray(phases, dtype=float)), harmonics) @ coefficients


def fourier_rms(coefficients):
    """RMS over a cycle of the fitted function."""
    coefficients = _array(coefficients, "coefficients")
    return math.sqrt(coefficients[0] ** 2 + 0.5 * float(np.sum(coefficients[1:] ** 2)))


# Device noise

def white_and_flicker(frequencies, density, lowest=1e4, highest=1e9):
    """White level W and flicker coefficient F of a density W + F/f, fitted by relative error."""
    frequencies, density = _spectrum(frequencies, density, "noise")
    keep = (frequencies >= lowest) & (frequencies <= highest) & (density > 0)
    if np.count_nonzero(keep) < 3:
        raise ValueError(f"fewer than 3 noise points from {lowest:g} to {highest:g} Hz")
    f, s = frequencies[keep], density[keep]
    basis = np.column_stack([np.ones_like(f), 1 / f]) / s[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(f), rcond=None)
    return max(float(white), 0.0), max(float(flicker), 0.0)


def gated_density(frequencies, density, duty, rate_hz, at_hz):
    """Density (units^2/Hz) at at_hz of stationary noise switched on for a share duty of each period.

    A rectangular gate of duty d at rate_hz has Fourier coefficients d sinc(k d), so the gated noise
    is d^2 times the sum over k of sinc^2(k d) S(|f + k rate|). Noise slow against the period passes
    as d^2 S, and white noise as d S.
    """
    frequencies, density = _spectrum(frequencies, density, "noise")
    if isinstance(duty, bool) or not isinstance(duty, (int, float)) or not 0 < duty <= 1:
        raise ValueError(f"duty must lie in (0, 1], got {duty!r}")
    rate_hz = _positive(rate_hz, "rate")
    at_hz = _array(at_hz, "offsets", positive=True)
    if frequencies[0] > at_hz[0] * (1 + 1e-9):
        raise ValueError(f"the noise starts at {frequencies[0]:g} Hz, above the first offset")
    log_f, log_s = np.log(frequencies), np.log(np.maximum(density, 1e-300))

    def at(values):
        values = np.maximum(np.abs(values), frequencies[0])
        inside = values <= frequencies[-1]
        return np.where(inside, np.exp(np.interp(np.log(values), log_f, log_s)), 0.0)

    total = np.zeros_like(at_hz)
    for k in range(-int(frequencies[-1] / rate_hz), int(frequencies[-1] / rate_hz) + 1):
        total += np.sinc(k * duty) ** 2 * at(at_hz + k * rate_hz)
    return duty ** 2 * total


def edge_jitter(integrated_v2, slew_v_per_s):
    """Timing jitter (s rms) of an edge from voltage noise at its switching point."""
    if integrated_v2 < 0:
        raise ValueError("integrated noise cannot be negative")
    return math.sqrt(integrated_v2) / _positive(abs(slew_v_per_s), "slew")


def integrated(frequencies, density):
    """Integral of a density over its frequencies (trapezoids in log frequency)."""
    frequencies, density = _spectrum(frequencies, density, "integrand")
    return float(np.trapezoid(density * frequencies, np.log(frequencies)))


def sampled_density(frequencies, timing_density, rate_hz, at_hz):
    """Timing noise density (s^2/Hz) at at_hz of edges sampled at rate_hz.

    Below half the rate the density counts as it is. Above it sampling folds the density back,
    and the folded power spreads evenly over 0 to rate/2.
    """
    frequencies, timing_density = _spectrum(frequencies, timing_density, "timing")
    rate_hz = _positive(rate_hz, "rate")
    at_hz = _array(at_hz, "offsets", positive=True)
    nyquist = rate_hz / 2
    if at_hz[-1] > nyquist * (1 + 1e-9):
        raise ValueError(f"offset {at_hz[-1]:g} Hz lies above half the sampling rate {rate_hz:g} Hz")
    if frequencies[0] > at_hz[0] * (1 + 1e-9) or frequencies[-1] < nyquist:
        raise ValueError("the timing noise does not cover the offsets and half the sampling rate")
    below = np.exp(np.interp(np.log(at_hz), np.log(frequencies), np.log(np.maximum(timing_density, 1e-300))))
    above = frequencies >= nyquist
    folded = integrated(frequencies[above], timing_density[above]) if np.count_nonzero(above) >= 2 else 0.0
    return below + folded / nyquist


# Oscillator

def oscillator_phase_noise(offsets_hz, white_term, flicker_term, q_max):
    """Free-running single-sideband phase noise L(f) (1/Hz), Hajimiri and Lee.

    L(f) = (Gamma_rms^2 i_n^2/df + Gamma_dc^2 i_f^2/f) / (2 q_max^2 (2 pi f)^2), where
    white_term = Gamma_rms^2 i_n^2/df (A^2/Hz) and flicker_term = Gamma_dc^2 i_f^2 (A^2), each
    already averaged over the cycle for a cyclostationary source.
    """
    offsets = _array(offsets_hz, "offsets", positive=True)
    if white_term < 0 or flicker_term < 0:
        raise ValueError("noise terms cannot be negative")
    q_max = _positive(q_max, "q_max")
    return (white_term + flicker_term / offsets) / (2 * q_max ** 2 * (2 * math.pi * offsets) ** 2)


def cycle_terms(gamma, white, flicker):
    """White and flicker terms of a cyclostationary source at points spread evenly over the cycle.

    The white term is the cycle mean of Gamma^2 times the white level; only the mean of Gamma times
    the flicker amplitude reaches low offsets, so the flicker term is its square.
    """
    gamma = _array(gamma, "gamma")
    white = _array(white, "white levels")
    flicker = _array(flicker, "flicker coefficients")
    if not gamma.size == white.size == flicker.size:
        raise ValueError("gamma, white levels and flicker coefficients must match")
    if np.any(white < 0) or np.any(flicker < 0):
        raise ValueError("noise levels cannot be negative")
    return float(np.mean(gamma ** 2 * white)), float(np.mean(gamma * np.sqrt(flicker)) ** 2)


def shift_ratios(coefficients, phases, white, flicker, shift):
    """Range (least, largest) of the white and of the flicker term of cycle_terms when Gamma is
    moved by +shift and by -shift (rad) against the bias points, each over its unshifted value."""
    phases = _array(phases, "phases")
    nominal = cycle_terms(fourier_value(coefficients, phases), white, flicker)
    if min(nominal) <= 0:
        raise ValueError("a term is zero, so it has no ratio")
    moved = [cycle_terms(fourier_value(coefficients, phases - sign * shift), white, flicker) for sign in (1, -1)]
    ranges = []
    for index in range(2):
        ratios = [terms[index] / nominal[index] for terms in moved]
        ranges.append((min(ratios), max(ratios)))
    return tuple(ranges)


def stationary_terms(coefficients, oscillation_hz, frequencies, difference, common):
    """White and flicker terms of a stationary source seen at node 0 of both sides.

    coefficients are the Fourier series of Gamma at the p side. The n side's is the same half a
    cycle later, so the odd harmonics act on the difference of the two nodes' noise currents and
    the even ones, Gamma_dc among them, on their sum. Harmonic h picks the noise at h times the
    oscillation, and Gamma_dc the noise at the offset itself, fitted as white plus flicker.
    """
    coefficients = _array(coefficients, "coefficients")
    oscillation_hz = _positive(oscillation_hz, "oscillation frequency")
    frequencies, difference = _spectrum(frequencies, difference, "difference")
    _, common = _spectrum(frequencies, common, "common")
    harmonics = (coefficients.size - 1) // 2
    if frequencies[-1] < harmonics * oscillation_hz:
        raise ValueError(f"the noise stops at {frequencies[-1]:g} Hz, below harmonic {harmonics}")
    white = 0.0
    for h in range(1, harmonics + 1):
        density = difference if h % 2 else common
        weight = coefficients[2 * h - 1] ** 2 + coefficients[2 * h] ** 2
        white += weight / 2 * float(np.interp(h * oscillation_hz, frequencies, density))
    common_white, common_flicker = white_and_flicker(frequencies, common)
    return white + coefficients[0] ** 2 * common_white, coefficients[0] ** 2 * common_flicker


# Loop shaping

def output_phase_noise(parameters, offsets_hz, sources):
    """Phase noise density (rad^2/Hz, one-sided) at the output clock from each source.

    sources maps a name to one of
      ("oscillator", L) free-running SSB phase noise (1/Hz), high-passed by the loop;
      ("reference", L) SSB phase noise at the reference input, times N^2 in band;
      ("current", S_i) current noise into vctrl (A^2/Hz), an equivalent reference phase error;
      ("control", S_v) voltage noise at the oscillator's control input (V^2/Hz), a frequency noise
        of Kvco^2 S_v, high-passed by the loop as the oscillator's own noise;
      ("feedback", S_t) timing noise of the divided edge (s^2/Hz), as a reference edge;
      ("output", S_t) timing noise of the output edge (s^2/Hz), white at the output.
    """
    p = parameters
    offsets = _array(offsets_hz, "offsets", positive=True)
    gain = model.open_loop(p, offsets)
    closed = model.closed_loop(p, offsets)
    error = np.abs(1 / (1 + gain)) ** 2
    tracking = np.abs(closed) ** 2
    output_hz = p.lock_hz
    result = {}
    for name, (kind, density) in sources.items():
        density = np.broadcast_to(_array(np.atleast_1d(density), f"{name} density"), offsets.shape)
        if kind == "oscillator":
            result[name] = error * 2 * density
        elif kind == "reference":
            result[name] = tracking * 2 * density
        elif kind == "control":
            result[name] = error * (p.kvco_hz_per_v / offsets) ** 2 * density
        elif kind == "current":
            result[name] = tracking * (2 * math.pi / p.pump_a) ** 2 * density
        elif kind == "feedback":
            result[name] = tracking * (2 * math.pi * p.reference_hz) ** 2 * density
        elif kind == "output":
            result[name] = (2 * math.pi * output_hz) ** 2 * density
        else:
            raise ValueError(f"{name}: unknown kind of source {kind!r}")
    return result


def density_at(frequencies, density, at_hz):
    """A density at at_hz, interpolated in log frequency and log density."""
    frequencies, density = _spectrum(frequencies, density, "noise")
    at_hz = _array(at_hz, "offsets", positive=True)
    if frequencies[0] > at_hz.min() * (1 + 1e-9) or frequencies[-1] < at_hz.max() * (1 - 1e-9):
        raise ValueError(f"the noise from {frequencies[0]:g} to {frequencies[-1]:g} Hz does not cover the offsets")
    if np.any(density <= 0):
        raise ValueError("a noise density to interpolate in log must be positive")
    return np.exp(np.interp(np.log(at_hz), np.log(frequencies), np.log(density)))


def reference_floor(dbc=REFERENCE_FLOOR_DBC):
    """SSB phase noise (1/Hz) of a reference floor in dBc/Hz."""
    return 10 ** (dbc / 10)


def white_timing_density(sigma_s, rate_hz):
    """One-sided density (s^2/Hz) of white edge jitter sigma_s sampled at rate_hz, over 0 to rate/2."""
    if sigma_s < 0:
        raise ValueError("jitter cannot be negative")
    return 2 * sigma_s ** 2 / _positive(rate_hz, "rate")


def rms_jitter(offsets_hz, phase_density, output_hz, band=BAND_HZ):
    """RMS jitter (s) of the output clock from its phase noise integrated over band."""
    offsets, density = _spectrum(offsets_hz, phase_density, "phase noise")
    low, high = band
    if offsets[0] > low * (1 + 1e-9) or offsets[-1] < high * (1 - 1e-9):
        raise ValueError(f"offsets {offsets[0]:g} to {offsets[-1]:g} Hz do not cover the band")
    keep = (offsets >= low * (1 - 1e-9)) & (offsets <= high * (1 + 1e-9))
    return math.sqrt(integrated(offsets[keep], density[keep])) / (2 * math.pi * _positive(output_hz, "output"))


def offsets(band=BAND_HZ, points=400):
    """Offsets spread evenly in log frequency over the band, ends included."""
    return np.geomspace(band[0], band[1], points)
