# Committed band table

import json
import math
from pathlib import Path

from tline.model import Bands

# every code at three controls, from the osc bench at each corner
TABLE = Path(__file__).with_name("band_table.json")


def read(corner_name, path=None):
    """The committed bands of one corner; fails on a missing corner or a garbled table."""
    path = Path(path) if path else TABLE
    try:
        table = json.loads(path.read_text())
        sources = table["sources"]
        entry = table["corners"][corner_name]
        source = sources[corner_name]
        codes, controls, frequencies = entry["codes"], entry["controls"], entry["frequencies"]
    except FileNotFoundError:
        raise ValueError(f"{path} is missing") from None
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ValueError(f"{path}: no bands for {corner_name} ({error!r})") from None
    if not all(isinstance(value, list) for value in (codes, controls, frequencies)):
        raise ValueError(f"{path}: codes, controls and frequencies of {corner_name} must be lists")
    if list(codes) != list(range(16)):
        raise ValueError(f"{path}: {corner_name} holds codes {codes}, the table needs all 16")
    if not all(isinstance(row, list) for row in frequencies):
        raise ValueError(f"{path}: frequencies of {corner_name} must be a list of rows")
    try:
        return Bands(tuple(codes), tuple(controls), tuple(tuple(row) for row in frequencies),
                     f"committed band table, {source}")
    except ValueError as error:
        raise ValueError(f"{path}: {corner_name}: {error}") from None


def control_index(bands, vctrl):
    """Index of one of the table's own controls; fails unless exactly one matches vctrl."""
    matches = [index for index, value in enumerate(bands.controls) if math.isclose(value, vctrl, abs_tol=1e-6)]
    if len(matches) != 1:
        raise ValueError(f"the band table has no control at {vctrl} V; it holds {list(bands.controls)}")
    return matches[0]


def largest_difference_ppm(bands, controls, frequencies):
    """Name and signed difference (ppm of the table's value) of the measured frequency farthest from the table.

    frequencies maps (code, end) to Hz, and controls maps each end to its control voltage, which must
    be one of the table's own controls.
    """
    differences = {}
    for end, vctrl in controls.items():
        column = control_index(bands, vctrl)
        for code in bands.codes:
            if (code, end) not in frequencies:
                raise ValueError(f"no measured frequency for code {code} at the {end} control")
            measured = float(frequencies[code, end])
            if not measured > 0 or not math.isfinite(measured):
                raise ValueError(f"code {code} at the {end} control has no frequency ({measured})")
            listed = bands.frequencies[bands.codes.index(code)][column]
            differences[f"c{code:02d}_{end}"] = 1e6 * (measured - listed) / listed
    if len(differences) != len(frequencies):
        raise ValueError(f"{len(frequencies)} measured frequencies against {len(differences)} in the table")
    name = max(differences, key=lambda key: abs(differences[key]))
    return name, differences[name]
