#!/usr/bin/env python3
"""Join a drawn block's parallel fingers into one device each, for simulation.

Magic extracts every finger of a drawn transistor, and every unit of a MIM array, as its own
device. Fingers of one model and size between the same nets are one device with m fingers: the
joined device carries the fingers' mean diffusion areas and perimeters, so that every junction
keeps its total area and perimeter, and every capacitance line is kept as it was. A transistor's
drain and source are interchangeable (the kit's MOS model is symmetric), so a finger drawn the other
way round joins with its areas and perimeters swapped. A MIM's plates are not interchangeable.

    python3 layout/join_fingers.py build/extracted/xcpair.spice build/extracted/xcpair.joined.spice
"""

import argparse
import re
import sys
from pathlib import Path

MOS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")
UNIT = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)$")
DIFFUSION = ("ad", "as", "pd", "ps")


def value(text):
    """A SPICE number with an optional unit prefix."""
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match[1]) * UNIT[match[2]]


def parse_device(fields):
    """(name, nets, model, parameters) of an X line; the model is the last field without '='."""
    positional = [field for field in fields if "=" not in field]
    parameters = {}
    for field in fields[len(positional):]:
        if "=" not in field:
            raise ValueError(f"positional field {field!r} after parameters in {' '.join(fields)!r}")
        key, text = field.split("=", 1)
        parameters[key.lower()] = text
    if len(positional) < 3:
        raise ValueError(f"device line with no nets or model: {' '.join(fields)!r}")
    return positional[0], positional[1:-1], positional[-1], parameters


def group_key(nets, model, parameters):
    """Key that parallel fingers share, and whether this finger is drawn the other way round."""
    others = tuple(sorted((key, text) for key, text in parameters.items() if key not in DIFFUSION + ("m",)))
    if MOS.match(model):
        if len(nets) != 4:
            raise ValueError(f"{model} with {len(nets)} nets")
        drain, gate, source, bulk = nets
        swapped = source < drain
        ends = (source, drain) if swapped else (drain, source)
        return (model, (ends[0], gate, ends[1], bulk), others), swapped
    return (model, tuple(nets), others), False


def join(lines):
    """Lines of a netlist with each subcircuit's parallel devices joined; other lines unchanged."""
    out, groups, inside = [], {}, False
    for line in lines:
        fields = line.split()
        head = fields[0].lower() if fields else ""
        if head.startswith("+"):
            raise ValueError("continuation lines are not read; the extraction writes none")
        if head == ".subckt":
            inside, groups = True, {}
            out.append(line)
            continue
        if head == ".ends":
            if not inside:
                raise ValueError(".ends outside a subcircuit")
            out.extend(write_groups(groups))
            inside = False
            out.append(line)
            continue
        if inside and head.startswith("x"):
            name, nets, model, parameters = parse_device(fields)
            key, swapped = group_key(nets, model, parameters)
            multiplier = value(parameters.get("m", "1"))
            diffusion = {}
            if MOS.match(model):
                missing = [key_ for key_ in DIFFUSION if key_ not in parameters]
                if missing:
                    raise ValueError(f"{name}: no {', '.join(missing)}")
                diffusion = {key_: value(parameters[key_]) for key_ in DIFFUSION}
                if swapped:
                    diffusion = {"ad": diffusion["as"], "as": diffusion["ad"], "pd": diffusion["ps"], "ps": diffusion["pd"]}
            group = groups.setdefault(key, {"name": name, "count": 0.0, "sums": dict.fromkeys(diffusion, 0.0)})
            group["count"] += multiplier
            for key_, amount in diffusion.items():
                group["sums"][key_] += amount * multiplier
            continue
        out.append(line)
    if inside:
        raise ValueError("a subcircuit has no .ends")
    return out


def write_groups(groups):
    """One device line a group, named after its first finger, drain and source in the key's order."""
    lines = []
    for (model, nets, others), group in groups.items():
        sums = group["sums"]
        fields = [group["name"], *nets, model]
        fields += [f"{key}={sums[key] / group['count']:.6g}" for key in DIFFUSION if key in sums]
        fields += [f"{key}={text}" for key, text in others]
        fields.append(f"m={group['count']:g}")
        lines.append(" ".join(fields))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("extracted")
    parser.add_argument("joined")
    arguments = parser.parse_args(argv)
    source = Path(arguments.extracted)
    lines = source.read_text().splitlines()
    if not any(line.split()[:1] and line.split()[0].lower() == ".subckt" for line in lines):
        raise SystemExit(f"error: {source} holds no subcircuit")
    header = [f"* generated by layout/join_fingers.py from {source.name} (Magic's extraction): parallel fingers joined"]
    Path(arguments.joined).write_text("\n".join(header + join(lines)) + "\n")


if __name__ == "__main__":
    sys.exit(main())
