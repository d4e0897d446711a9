# Estimated wire loads

import math
import re
from collections import defaultdict

FF_PER_UM = 0.1
TERMINAL_UM = 3.0
FINGER_UM = 0.5
SUPPLIES = {"vdd", "vdds", "vss", "0"}
MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
RESISTOR_MODELS = {"rppd", "rhigh", "rsil"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def number(text, params):
    """A SPICE value or the name of a .param in the subcircuit."""
    text = text.strip("'{}")
    if text in params:
        return number(params[text], params)
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)", text)
    if not match:
        raise ValueError(f"unparsed value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse(text):
    """Devices of one xschem subcircuit as (name, nodes, model, keywords), and its params."""
    params = {}
    devices = []
    subcircuits = 0
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            subcircuits += 1
        elif words[0].lower() == ".param":
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                params[name] = value
        elif words[0][0] in "Xx":
            keywords = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            positional = [word for word in words[1:] if "=" not in word]
            devices.append((words[0], positional[:-1], positional[-1], keywords))
        elif not words[0].startswith("."):
            raise ValueError(f"unparsed line {line!r}")
    if subcircuits != 1:
        raise ValueError(f"expected one subcircuit, found {subcircuits}")
    return devices, params


def estimated_lengths(text):
    """Estimated wire length in um of every net but the supplies, from the devices on it."""
    devices, params = parse(text)
    lengths = defaultdict(float)
    for name, nodes, model, keywords in devices:
        if model in MOS_MODELS:
            # d, g, s and b; a bulk on a supply is a tie and does not count
            fingers = round(number(keywords.get("ng", "1"), params) * number(keywords.get("m", "1"), params))
            per_terminal = TERMINAL_UM + (FINGER_UM * fingers if fingers > 1 else 0.0)
            for node in nodes[:4]:
                lengths[node] += per_terminal
        elif model == "cap_cmim":
            side_um = math.sqrt(number(keywords["w"], params) * number(keywords["l"], params)) * 1e6
            plates = round(number(keywords.get("m", "1"), params))
            for node in nodes[:2]:
                lengths[node] += plates * (TERMINAL_UM + side_um)
        elif model in RESISTOR_MODELS:
            for node in nodes[:2]:
                lengths[node] += TERMINAL_UM
        elif model.startswith("sg13g2_"):
            # a standard cell's pin counts as one terminal
            for node in nodes:
                lengths[node] += TERMINAL_UM
        elif model != "cparasitic":
            raise ValueError(f"{name}: no wire rule for model {model}")
    return {net: length for net, length in lengths.items() if net not in SUPPLIES}


def load_ff(length_um):
    """0.1 fF per um, rounded half up to 0.1 fF."""
    return math.floor(length_um * FF_PER_UM * 10 + 0.5 + 1e-9) / 10


def check(text):
    """Misses of the wire-load rule in one netlist: a net without its CW_<net>, a second one,
    a load on the wrong net or to the wrong node, or a value off the estimate."""
    devices, params = parse(text)
    lengths = estimated_lengths(text)
    loads = defaultdict(list)
    misses = []
    for name, nodes, model, keywords in devices:
        if model != "cparasitic" or not name[1:].startswith("CW_"):
            continue
        net = name[4:]
        if nodes != [net, "vss"]:
            misses.append(f"{name} sits on {' '.join(nodes)}, not {net} to vss")
            continue
        loads[net].append(number(keywords.get("C", "nan"), params) * 1e15)
    for net in sorted(lengths):
        if not loads[net]:
            misses.append(f"{net}: no CW_{net}")
        elif len(loads[net]) > 1:
            misses.append(f"{net}: {len(loads[net])} loads")
        elif not math.isclose(loads[net][0], load_ff(lengths[net]), abs_tol=1e-6):
            misses.append(f"{net}: CW_{net} is {loads[net][0]:g} fF, the estimate {load_ff(lengths[net]):g} fF "
                          f"({lengths[net]:g} um)")
    for net in sorted(set(loads) - set(lengths)):
        misses.append(f"CW_{net}: no device on {net}")
    return misses
