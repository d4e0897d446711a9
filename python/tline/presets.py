# Band and start-up presets

import json
from pathlib import Path

# Band nearest 4.00 GHz at mid control, from the osc bench at each corner: the lock band of the model
# and loop benches and the whole core's start, which each run holds to reaching 4.00 GHz inside the
# control window.
BAND = {"tt": 4, "ss_hot": 3, "ff_cold": 2}

# tline_ctrl's first code of the search
SEARCH_START_CODE = 8

# reference for the loop and the taps
REFERENCE_HZ = 125e6
DIVIDE = 32

# time step, 100 a cycle near 4 GHz
STEP = 2.5e-12

# start-up kick on the ring, differential
KICK = 0.1

# supply pins of tline_osc by group, each fed through its own sense source, and the bias block's
OSCILLATOR_GROUPS = {"ring": "vddo", "recoverers": "vddr", "buffers": "vddb", "spines": "vdds", "divider": "vddd"}
OSCILLATOR_SUPPLIES = tuple(OSCILLATOR_GROUPS.values())
BIAS_SUPPLY = "vddi"

# settled varactor gate levels, from the osc bench
GATE_LEVELS = Path(__file__).with_name("gate_levels.json")


def bits(code):
    """Bank bits b3..b0 of a code."""
    if not 0 <= code <= 15:
        raise ValueError(f"band code {code} is outside 0..15")
    return [(code >> bit) & 1 for bit in (3, 2, 1, 0)]


def oscillator(corner, code, vctrl, name="xo", shift=(0.0, 0.0)):
    """Instance lines of tline_osc with its bias, bits and control held."""
    vdd = corner.vdd
    lines = [f"vdd vdd 0 {vdd}", f"vctl vctrl 0 {vctrl}"]
    lines += [f"{supply}_sense vdd {supply} 0" for supply in OSCILLATOR_SUPPLIES]
    for bit, value in zip((3, 2, 1, 0), bits(code)):
        lines.append(f"vb{bit} b{bit} 0 {vdd if value else 0}")
    lines += [
        f"{BIAS_SUPPLY}_sense vdd {BIAS_SUPPLY} 0",
        f"xbias vdd 0 vbn ipump vmid {BIAS_SUPPLY} 0 bias",
        "xpumpload ipump ipump 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1",
        f"{name} b3 b2 b1 b0 vctrl vbn clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 ck0 "
        + " ".join(OSCILLATOR_SUPPLIES) + " 0 tline_osc",
        settled_start(corner, code, vctrl, name, shift),
    ]
    return "\n".join(lines)


def gate_levels(corner_name, code, vctrl, path=None):
    """Start levels of the varactor's two gates that give their settled charge, for one corner.

    Linear in control between the measured controls and held at the ends.
    """
    bits(code)
    path = Path(path) if path else GATE_LEVELS
    try:
        table = json.loads(path.read_text())
        corner = table["corners"][corner_name]
        controls = [float(value) for value in corner["controls"]]
        levels = [[float(value) for value in pair] for pair in corner["levels"][code]]
    except FileNotFoundError:
        raise ValueError(f"{path} is missing") from None
    except (json.JSONDecodeError, KeyError, IndexError, TypeError, ValueError) as error:
        raise ValueError(f"{path}: no gate levels for {corner_name} code {code} ({error})") from None
    if (len(controls) < 2 or len(levels) != len(controls) or any(len(pair) != 2 for pair in levels)
            or any(b <= a for a, b in zip(controls, controls[1:]))):
        raise ValueError(f"{path}: garbled gate levels for {corner_name} code {code}")
    if vctrl <= controls[0]:
        return tuple(levels[0])
    for index in range(1, len(controls)):
        if vctrl <= controls[index]:
            share = (vctrl - controls[index - 1]) / (controls[index] - controls[index - 1])
            return tuple(low + share * (high - low) for low, high in zip(levels[index - 1], levels[index]))
    return tuple(levels[-1])


def settled_start(corner, code, vctrl, name="xo", shift=(0.0, 0.0)):
    """Initial conditions of an oscillator instance: the kick on node 0 and the varactor at its settled charge.

    The gates start apart by about the kick, so both coupling capacitors hold their settled charge
    once the gates' own capacitance to the control is counted. shift moves the table's two levels,
    for a control that is not held by a source.
    """
    vdd = corner.vdd
    gate_p, gate_n = (level + move for level, move in zip(gate_levels(corner.name, code, vctrl), shift))
    return "\n".join([
        f".ic v({name}.p0)={vdd / 2 + KICK / 2} v({name}.n0)={vdd / 2 - KICK / 2}",
        f".ic v({name}.xvar.gate_p)={gate_p:.5f} v({name}.xvar.gate_n)={gate_n:.5f}",
    ])
