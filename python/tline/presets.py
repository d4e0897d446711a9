# Band and start-up presets

# band nearest 4.00 GHz at mid control, from the osc bench at each corner
BAND = {"tt": 5, "ss_hot": 3, "ff_cold": 7}

# reference for the loop and the taps
REFERENCE_HZ = 125e6
DIVIDE = 32

# time step, 100 a cycle near 4 GHz
STEP = 2.5e-12

# start-up kick on the ring, differential
KICK = 0.1


def bits(code):
    """Bank bits b3..b0 of a code."""
    if not 0 <= code <= 15:
        raise ValueError(f"band code {code} is outside 0..15")
    return [(code >> bit) & 1 for bit in (3, 2, 1, 0)]


def oscillator(corner, code, vctrl, name="xo"):
    """Instance lines of tline_osc with its bias, bits and control held."""
    vdd = corner.vdd
    lines = [f"vdd vdd 0 {vdd}", "vddo_sense vdd vddo 0", f"vctl vctrl 0 {vctrl}"]
    for bit, value in zip((3, 2, 1, 0), bits(code)):
        lines.append(f"vb{bit} b{bit} 0 {vdd if value else 0}")
    lines += [
        "xbias vdd vbn ipump vmid vdd 0 bias",
        "xpumpload ipump ipump 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1",
        f"{name} b3 b2 b1 b0 vctrl vbn clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 vddo vdd 0 tline_osc",
        f".ic v({name}.p0)={vdd / 2 + KICK / 2} v({name}.n0)={vdd / 2 - KICK / 2}",
    ]
    return "\n".join(lines)
