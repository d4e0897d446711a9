# Committed block table

import json
import math
from pathlib import Path

from tline import band_table

# the lock band, divider, PFD, hold and ISF figures of the loop bench's block runs at each corner
TABLE = Path(__file__).with_name("block_table.json")

# The loop bench fails when a live figure departs from the table by more than this many ppm of the
# entry's largest value. Reruns of one deck give the same figures to every printed digit.
DEPARTURE_PPM = 10

SCALARS = {
    "pfd": ("overlap_s", "delay_s", "charge_c"),
    "hold": ("tau_s", "settle_s", "vmid_v"),
    "isf": ("frequency_hz", "capacitance_f", "amplitude_v", "common_mode_v", "ring_slew_v_per_s"),
}
LISTS = {
    "pfd": ("harmonic_a",),
    "isf": ("steps_rad", "phases_rad", "earlier_rad", "tap_shift_s_per_c", "point_phases_rad"),
}


def conditions(header):
    """Temperature (C) and supply (V) of a corner header's .temp and vdd lines."""
    found = {}
    for line in header.splitlines():
        words = line.lower().split()
        if len(words) == 2 and words[0] == ".temp":
            found["temp_c"] = words[1]
        elif len(words) == 2 and words[0] == ".param" and words[1].startswith("vdd="):
            found["vdd_v"] = words[1][4:]
    try:
        return {name: float(found[name]) for name in ("temp_c", "vdd_v")}
    except (KeyError, ValueError):
        raise ValueError(f"the corner header gives no number for .temp or vdd ({found})") from None


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} is not a finite number ({value!r})")
    return float(value)


def _numbers(values, name, length=None):
    if not isinstance(values, list) or not values:
        raise ValueError(f"{name} is not a list of numbers ({values!r})")
    if length is not None and len(values) != length:
        raise ValueError(f"{name} holds {len(values)} values, expected {length}")
    return [_number(value, f"{name}[{index}]") for index, value in enumerate(values)]


def check_entry(entry, name="entry", with_run=True):
    """Every field of one corner's entry, checked for kind and length; fails on the first wrong one."""
    if not isinstance(entry, dict):
        raise ValueError(f"{name} is not an object")
    try:
        code = entry["code"]
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 15:
            raise ValueError(f"{name}.code {code!r} is not a band code")
        if with_run:
            _number(entry["temp_c"], f"{name}.temp_c")
            _number(entry["vdd_v"], f"{name}.vdd_v")
        _numbers(entry["controls"], f"{name}.controls", 3)
        _numbers(entry["lock_band_hz"], f"{name}.lock_band_hz", 3)
        if with_run:
            _numbers(entry["band_table_hz"], f"{name}.band_table_hz", 3)
        _number(entry["divider_delay_s"], f"{name}.divider_delay_s")
        for group in ("pfd", "hold", "isf"):
            if not isinstance(entry[group], dict):
                raise ValueError(f"{name}.{group} is not an object")
            for field in SCALARS[group]:
                _number(entry[group][field], f"{name}.{group}.{field}")
            for field in LISTS.get(group, ()):
                _numbers(entry[group][field], f"{name}.{group}.{field}")
        _numbers(entry["pfd"]["harmonic_a"], f"{name}.pfd.harmonic_a", 2)
        isf = entry["isf"]
        kicks = len(isf["steps_rad"])
        for field in ("phases_rad", "earlier_rad"):
            _numbers(isf[field], f"{name}.isf.{field}", kicks)
        points = isf["bias_points_v"]
        if not isinstance(points, list) or len(points) != len(isf["point_phases_rad"]):
            raise ValueError(f"{name}.isf.bias_points_v must hold one pair a point phase")
        for index, point in enumerate(points):
            _numbers(point, f"{name}.isf.bias_points_v[{index}]", 2)
    except KeyError as error:
        raise ValueError(f"{name} has no field {error}") from None
    except TypeError as error:
        raise ValueError(f"{name} is garbled ({error})") from None
    return entry


def read(corner_name, path=None):
    """The committed block figures of one corner with their source; fails on a missing corner or a
    garbled table."""
    path = Path(path) if path else TABLE
    try:
        table = json.loads(path.read_text())
        entry = table["corners"][corner_name]
        source = table["sources"][corner_name]
    except FileNotFoundError:
        raise ValueError(f"{path} is missing") from None
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ValueError(f"{path}: no block figures for {corner_name} ({error!r})") from None
    if not isinstance(source, str) or not source:
        raise ValueError(f"{path}: {corner_name} names no source")
    check_entry(entry, f"{path.name}: {corner_name}")
    return {**entry, "source": f"block table, {source}"}


def band_table_row(bands, code, controls):
    """The band table's frequencies of one code at the given controls."""
    if code not in bands.codes:
        raise ValueError(f"the band table has no code {code}")
    row = bands.frequencies[bands.codes.index(code)]
    return [float(row[band_table.control_index(bands, vctrl)]) for vctrl in controls]


def band_table_changes(entry, bands):
    """Each lock band frequency that the band table no longer holds exactly, as text.

    bands is the band table's Bands of the same corner, which the block table was made against.
    """
    try:
        row = band_table_row(bands, entry["code"], entry["controls"])
    except ValueError as error:
        return [str(error)]
    return [f"code {entry['code']} at {vctrl:.3f} V reads {now / 1e9:.6f} GHz in the band table,"
            f" {recorded / 1e9:.6f} GHz when the block table was made"
            for vctrl, now, recorded in zip(entry["controls"], row, entry["band_table_hz"]) if now != recorded]


def _flat(entry):
    """{name: value} of every number of the divider, PFD, hold and ISF groups that an entry holds."""
    values = {}
    if "divider_delay_s" in entry:
        values["divider_delay_s"] = entry["divider_delay_s"]
    for group in SCALARS:
        if group not in entry:
            continue
        for field, value in entry[group].items():
            if field == "bias_points_v":
                for index, pair in enumerate(value):
                    values[f"{group}.{field}[{index}]"] = pair
            else:
                values[f"{group}.{field}"] = value
    return values


def largest_departure_ppm(entry, measured):
    """Name and signed departure of the measured figure farthest from the table, in ppm of the
    table entry's largest magnitude.

    measured holds some of the entry's groups (divider_delay_s, pfd, hold, isf), each laid out as
    the table lays it out; every number it holds must have its counterpart in the entry.
    """
    listed, found = _flat(entry), _flat(measured)
    if not found:
        raise ValueError("no measured figure to compare")
    departures = {}
    for name, value in found.items():
        if name not in listed:
            raise ValueError(f"the table has no {name}")
        table_values = listed[name] if isinstance(listed[name], list) else [listed[name]]
        values = value if isinstance(value, list) else [value]
        if len(values) != len(table_values):
            raise ValueError(f"{name} holds {len(values)} values against {len(table_values)} in the table")
        table_values = [_number(item, f"table {name}") for item in table_values]
        values = [_number(item, f"measured {name}") for item in values]
        scale = max(abs(item) for item in table_values)
        for index, (got, want) in enumerate(zip(values, table_values)):
            key = name if len(values) == 1 and not isinstance(value, list) else f"{name}[{index}]"
            if scale == 0:
                departures[key] = 0.0 if got == 0 else math.copysign(math.inf, got)
            else:
                departures[key] = 1e6 * (got - want) / scale
    name = max(sorted(departures), key=lambda key: abs(departures[key]))
    return name, departures[name]
