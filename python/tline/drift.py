# Drift after calibration

import math

# targets of the reference range, times the divide of 32
TARGET_LOW = 3.90e9
TARGET_HIGH = 4.10e9


def _frequency(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a frequency: {value!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} is not a positive frequency: {value!r}")
    return value


def condition_name(temperature, vdd):
    """Name of a temperature and supply in the drift bench's runs and tables."""
    return f"t{temperature:+d}_v{vdd:.2f}"


def step_key(temperature, vdd, code, vctrl):
    """Key of one run in the step table, rounded so that the bench and the table's generator agree."""
    return int(temperature), round(float(vdd), 4), int(code), round(float(vctrl), 4)


def step_factor(coarse, fine):
    """Factor that takes a frequency read at one time step to its value at zero step, from the same
    run at half the step, the error going as the step squared."""
    coarse = _frequency(coarse, "frequency at the coarse step")
    fine = _frequency(fine, "frequency at the fine step")
    return (fine + (fine - coarse) / 3) / coarse


def picks(mids, low=TARGET_LOW, high=TARGET_HIGH):
    """Each code the search keeps for some target in [low, high], with its interval of targets.

    mids maps code to the band's frequency at the hold level, and the kept code is the one whose
    count is nearest the target's (a tie keeps the lower code). The codes must be contiguous with
    frequencies falling as the code rises, and must bracket the targets, so that no code outside
    them could be nearer. Returns (code, lowest target, highest target) from the fastest band down.
    """
    if not mids:
        raise ValueError("no band frequency at the hold level")
    if not (math.isfinite(low) and math.isfinite(high)) or high <= low:
        raise ValueError(f"target range [{low}, {high}] is empty")
    codes = sorted(int(code) for code in mids)
    if codes != list(range(codes[0], codes[-1] + 1)):
        raise ValueError(f"codes {codes} are not contiguous")
    frequencies = [_frequency(mids[code], f"code {code}") for code in codes]
    if any(slower >= faster for faster, slower in zip(frequencies, frequencies[1:])):
        raise ValueError("band frequencies do not fall as the code rises")
    if frequencies[0] < high or frequencies[-1] > low:
        raise ValueError(f"codes {codes[0]} to {codes[-1]} run {frequencies[-1] / 1e9:.4f} to "
                         f"{frequencies[0] / 1e9:.4f} GHz and do not bracket {low / 1e9:.4f} to {high / 1e9:.4f} GHz")

    # boundaries half way between neighbours, each band's share clipped to the range
    kept = []
    for index, code in enumerate(codes):
        top = high if index == 0 else min(high, (frequencies[index - 1] + frequencies[index]) / 2)
        bottom = low if index == len(codes) - 1 else max(low, (frequencies[index] + frequencies[index + 1]) / 2)
        if top > bottom or (top == bottom and index == 0):
            kept.append((code, bottom, top))
    return kept


def margins(kept, ends):
    """Margin (% of the target) between each kept band's hardest targets and its tuning ends.

    ends maps code to {"low": f, "high": f}, the band's frequencies at the low and the high control,
    where the low control gives the higher frequency. A target above the band needs the low end and
    one below it the high end. Returns a list of (margin, code, target, end), negative where the
    end misses the target.
    """
    results = []
    for code, bottom, top in kept:
        band = ends.get(code)
        if not isinstance(band, dict) or set(band) != {"low", "high"}:
            raise ValueError(f"code {code}: ends {band!r}, expected low and high")
        fast = _frequency(band["low"], f"code {code} low end")
        slow = _frequency(band["high"], f"code {code} high end")
        if fast <= slow:
            raise ValueError(f"code {code}: the low end is not faster than the high end")
        results.append((100 * (fast - top) / top, code, top, "low"))
        results.append((100 * (bottom - slow) / bottom, code, bottom, "high"))
    if not results:
        raise ValueError("no margin to judge")
    return results


def least(results):
    """The smallest of a list of margins."""
    if not results:
        raise ValueError("no margin to pick the least of")
    return min(results, key=lambda result: result[0])


def tuning_ends(codes, mids, measured):
    """Both tuning ends of every code, from its frequency at the hold level and the tuning ratio
    (end over hold level) measured at other codes, linear in code between them and held beyond.

    mids maps code to frequency at the hold level; measured maps code to {"low": f, "high": f}
    and must hold at least one code with a frequency at the hold level. Returns code to ends.
    """
    ratios = {}
    for code, band in measured.items():
        if code not in mids:
            raise ValueError(f"no frequency at the hold level for measured code {code}")
        if set(band) != {"low", "high"}:
            raise ValueError(f"code {code}: ends {sorted(band)}, expected low and high")
        mid = _frequency(mids[code], f"code {code}")
        ratios[code] = {end: _frequency(band[end], f"code {code} {end} end") / mid for end in band}
    if not ratios:
        raise ValueError("no measured tuning end")
    known = sorted(ratios)
    result = {}
    for code in codes:
        if code not in mids:
            raise ValueError(f"no frequency at the hold level for code {code}")
        if code in measured:
            result[code] = {end: float(measured[code][end]) for end in ("low", "high")}
            continue
        below = max((value for value in known if value < code), default=known[0])
        above = min((value for value in known if value > code), default=known[-1])
        share = 0.0 if above == below else (code - below) / (above - below)
        mid = _frequency(mids[code], f"code {code}")
        result[code] = {end: mid * (ratios[below][end] + share * (ratios[above][end] - ratios[below][end]))
                        for end in ("low", "high")}
    return result
