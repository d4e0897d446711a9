# Decks and readers of the jitter estimate

import math
import re
from pathlib import Path

import numpy as np

from tline import measure, presets, spice

OSCILLATOR = spice.ROOT / "spice/tline_osc.sp"

# kicks of the impulse sensitivity run
KICK_CHARGE = 5e-15
KICK_WIDTH = 10e-12
NODE0_KICKS = 16
TAP_KICKS = 4
# A kick's phase is read at its start, and its charge's centre comes half its width later, 7.2 degrees
# at 4 GHz. The estimate takes the centre, and prints how far each weighted term moves with Gamma
# moved by this much either way against the bias points.
PHASE_SHIFT = math.radians(7.0)
# Kicks come three cycles apart, and each phase step is read on the third edge after the last edge
# before its kick, because the line's other modes take that long to decay. In the model bench at tt
# (extracted pair and bank) the rms step moved by 7% from the first edge to the second and by 1.5% from
# the second to the third, and single steps by up to a fifth. The bench prints how far the rms moves
# from the second edge to the third.
CYCLES_APART = 3
SETTLED_EDGES = 3
# The ring's swing is within 0.2% of its final value from 0.6 ns. Kicks from 1 ns instead of 2.5 ns moved
# the rms sensitivity by 0.1% at tt.
KICK_START = 1.0e-9
# 50 steps a cycle (5 ps). Against 100 steps at tt the rms sensitivity rose by 1.7%, and with the earlier
# start as well the jitter fell from 0.541 to 0.539 ps.
ISF_STEP = 2 * presets.STEP
ISF_VECTORS = ["v(xo.p0,xo.n0)", "v(xo.p0)", "v(xo.n0)", "v(xo.p1,xo.n1)", "v(clk0)"]

# Bias points of the pair over one cycle. Each device's flicker weight changes sign inside its
# conduction window, and 8 points read the pair's flicker 1 to 36% above 32 points.
PAIR_POINTS = 32

# noise sweeps, reaching past the fifth harmonic of the oscillation
NOISE_SWEEP = "dec 10 1e3 32e9"

# Gate transitions from tap 1's spine to the PFD's outputs, each a kit inverter's worth of
# timing noise: the input stage 3, two TSPC stages 2 each, three flip-flops of the ripple
# divider 5 each (clock buffers, slave, output), and in the PFD a flip-flop and its output
# path for each of ref and fb, 7 each.
DIVIDER_PFD_GATES = 36
# inverters after the recoverer's pair stage: slicer, the buffer's pre-driver and spine driver
TAP_GATES = 3


def kick_plan(frequency_hz, start=KICK_START, cycles_apart=CYCLES_APART):
    """(node, time) of each kick: node 0 over sixteen phases of the cycle, then the tap over four."""
    period = 1 / frequency_hz
    plan = []
    for index in range(NODE0_KICKS + TAP_KICKS):
        if index < NODE0_KICKS:
            node, share = "xo.p0", index / NODE0_KICKS
        else:
            # one more cycle where the phases restart, so that no two kicks come closer than cycles_apart
            node, share = "xo.p1", 1 + (index - NODE0_KICKS + 0.5) / TAP_KICKS
        plan.append((node, start + (index * cycles_apart + share) * period))
    return plan


def isf_deck(corner, code, vctrl, plan, charge, step=ISF_STEP, cycles_apart=CYCLES_APART):
    """Settled oscillator with charge kicks into ring nodes; charge 0 keeps every breakpoint."""
    height = 2 * charge / KICK_WIDTH
    sources = []
    for index, (node, time) in enumerate(plan):
        sources.append(f"ikick{index} 0 {node} pwl(0 0 {time:.6e} 0 {time + KICK_WIDTH / 2:.6e} {height:.6e}"
                       f" {time + KICK_WIDTH:.6e} 0)")
    stop = plan[-1][1] + (cycles_apart + 1) / presets.REFERENCE_HZ / presets.DIVIDE
    first = min(time for _, time in plan)

    # A kick must never shorten a step, so that both runs keep the same time points. The trtol option
    # lifts the truncation error bound, and the fixed step still bounds every step.
    return f"""* oscillator kicked by {charge * 1e15:.1f} fC, code {code}, control {vctrl:.4f} V
{corner.includes()}
{presets.oscillator(corner, code, vctrl)}
{chr(10).join(sources)}
.options method=trap trtol=1000
.control
tran {step} {stop:.6e} {first / 2:.6e} {step}
wrdata isf.txt {" ".join(ISF_VECTORS)}
.endc
.end
"""


def _noise_runs(runs, by_element=False):
    """Control lines of noise runs, each (alter lines, output, input source, file) written from
    its own spectrum plot; by_element writes every element's share too, under a header of names."""
    lines = ["set wr_vecnames"] if by_element else []
    for index, (alters, output, source, name) in enumerate(runs):
        lines += alters
        lines.append(f"noise {output} {source} {NOISE_SWEEP}" + (" 1" if by_element else ""))
        lines.append(f"setplot noise{2 * index + 1}")
        lines.append(f"wrdata {name} " + ("all" if by_element else "onoise_spectrum"))
    return "\n".join(lines)


def pair_deck(corner, points):
    """Noise current into node 0's p side with the pair held at each bias point of the cycle, with
    each device's share."""
    first_p, first_n = points[0]
    runs = [([f"alter vlp dc={p:.5f}", f"alter vln dc={n:.5f}"], "v(sense)", "vlp", f"pair_{index}.txt")
            for index, (p, n) in enumerate(points)]
    return f"""* pair noise over the cycle
{corner.includes()}
vdd vdd 0 {corner.vdd}
vlp lp 0 dc {first_p:.5f} ac 1
vln ln 0 dc {first_n:.5f}
xpair lp ln vdd 0 xcpair
hsense sense 0 vlp 1
.options sparse
.control
{_noise_runs(runs, by_element=True)}
.endc
.end
"""


def tap_networks(path=OSCILLATOR):
    """Each recoverer's input network parameters, as its instance in tline_osc sets them."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise ValueError(f"{path} is missing") from None
    networks = {}
    for line in text.splitlines():
        words = line.split()
        if words and re.fullmatch(r"xrec\d", words[0]) and "recoverer" in words:
            settings = words[words.index("recoverer") + 1:]
            if not settings or not all(re.fullmatch(r"\w+=\S+", word) for word in settings):
                raise ValueError(f"{path}: no input network on {words[0]}")
            networks[int(words[0][4:])] = " ".join(settings)
    if sorted(networks) != list(range(8)):
        raise ValueError(f"{path}: recoverers {sorted(networks)} found, expected 0 to 7")
    return networks


def tank_deck(corner, code, vctrl, common_mode):
    """Noise currents into node 0 from the line, bank, varactor and recoverer inputs, both sides held.

    The varactor and bank sit at their bias with the line at its mean, not over the cycle.
    """
    vdd = corner.vdd
    bits = presets.bits(code)
    levels = "\n".join(f"vb{bit} b{bit} 0 {vdd if value else 0}" for bit, value in zip((3, 2, 1, 0), bits))
    taps = [("p1", "n1"), ("p2", "n2"), ("p3", "n3"), ("p4", "n4"),
            ("n12", "p12"), ("n13", "p13"), ("n14", "p14"), ("n15", "p15")]
    networks = tap_networks()
    recoverers = "\n".join(f"xrec{index} {plus} {minus} vbn rec{index} vdd 0 recoverer {networks[index]}"
                           for index, (plus, minus) in enumerate(taps))
    ring = " ".join(f"p{node}" for node in range(16)) + " " + " ".join(f"n{node}" for node in range(16))
    return f"""* tank noise at node 0, code {code}, control {vctrl:.4f} V
{corner.includes()}
vdd vdd 0 {vdd}
vctl vctrl 0 {vctrl:.5f}
{levels}
xbias vdd 0 vbn ipump vmid vdd 0 bias
xpumpload ipump ipump 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
vp p0 0 dc {common_mode:.5f} ac 1
vn n0 0 dc {common_mode:.5f}
xring {ring} 0 tline_ring qline={{qline}}
xbank p0 n0 b3 b2 b1 b0 vdd 0 capbank
xvar p0 n0 vctrl 0 varactor
{recoverers}
hp sensep 0 vp 1
hn sensen 0 vn 1
bsum sum 0 v=v(sensep)+v(sensen)
.options sparse
.control
{_noise_runs([([], "v(sensep,sensen)", "vp", "tank_difference.txt"), ([], "v(sum)", "vp", "tank_common.txt")])}
.endc
.end
"""


def pump_deck(corner, vctrl):
    """Noise current into vctrl held at the lock point: pump on (both sources, as in the PFD's
    reset overlap) and off, with the bias block's reference, the filter and the varactor's pin."""
    vdd = corner.vdd
    runs = [([], "v(sense)", "vctl", "pump_on.txt"),
            (["alter vupin dc=0", "alter vdnin dc=0"], "v(sense)", "vctl", "pump_off.txt")]
    return f"""* pump and filter noise at {vctrl:.4f} V
{corner.includes()}
vdd vdd 0 {vdd}
xbias vdd hold vbn ipump vmid vdd 0 bias
xbnload 0 vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
vhold hold 0 0
vupin upin 0 {vdd}
xupinv upb upin vdd 0 sg13g2_inv_1
xupbuf up upb vdd 0 sg13g2_inv_1
vdnin dnin 0 {vdd}
xdninv dnb dnin vdd 0 sg13g2_inv_1
xdnbuf dn dnb vdd 0 sg13g2_inv_1
vctl vctrl 0 dc {vctrl:.5f} ac 1
xpump up upb dn dnb hold ipump vctrl vzero vmid vdd 0 cpump
xlpf vctrl vzero 0 lpf
vline line 0 {vdd / 2}
xvar line line vctrl 0 varactor
hsense sense 0 vctl 1
.options sparse
.control
{_noise_runs(runs)}
.endc
.end
"""


def varactor_deck(corner, vctrl, common_mode):
    """Noise of the varactor's gates at the lock point, each and their mean, with the line held at
    the ring's mean level and vctrl held.

    At offsets in the loop's band the line is a low impedance held by the pair, and the gates' mean
    acts as minus vctrl (see jitter_estimate).
    """
    runs = [([], f"v(xvar.{gate})", "vctl", f"varactor_{gate}.txt") for gate in ("gate_p", "gate_n")]
    runs.append(([], "v(mean)", "vctl", "varactor_mean.txt"))
    return f"""* varactor gate bias noise at {vctrl:.4f} V
{corner.includes()}
vctl vctrl 0 dc {vctrl:.5f} ac 1
vline line 0 {common_mode:.5f}
xvar line line vctrl 0 varactor
bmean mean 0 v=(v(xvar.gate_p)+v(xvar.gate_n))/2
.options sparse
.control
{_noise_runs(runs)}
.endc
.end
"""


def taps_deck(corner, common_mode):
    """Recoverer with balanced inputs driving its buffer and a spine; the noise at the pair stage's
    output is referred to the input by the midband gain."""
    vdd = corner.vdd
    return f"""* recoverer noise at its crossing
{corner.includes()}
vdd vdd 0 {vdd}
xbias vdd 0 vbn ipump vmid vdd 0 bias
xpumpload ipump ipump 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
vcm cm 0 {common_mode:.5f}
vin inp cm dc 0 ac 1
xrec inp cm vbn rec vdd 0 recoverer
xbuf rec clk vdd vdd 0 clkbuf
xspine clk 0 cparasitic c=150f
xdummy clk vdd 0 spine_dummy
.options sparse
.control
noise v(xrec.pair) vin {NOISE_SWEEP}
setplot noise1
wrdata taps_noise.txt onoise_spectrum inoise_spectrum
.endc
.end
"""


def gate_deck(corner):
    """A kit inverter driving a like gate: its edges in a chain, and its noise at its trip point.

    The trip point comes from a noiseless feedback resistor with the input held by a large
    capacitor, which fixes the bias and shorts the input at every swept frequency.
    """
    vdd = corner.vdd
    return f"""* kit inverter edge and trip-point noise
{corner.includes()}
vdd vdd 0 dc {vdd} ac 1
vbench vbench 0 {vdd}
vsrc src 0 pulse(0 {vdd} 100p 30p 30p 470p 1n)
xdrive a src vbench 0 sg13g2_inv_1
xfirst b a vdd 0 sg13g2_inv_1
xgate c b vdd 0 sg13g2_inv_1
xload d c vdd 0 sg13g2_inv_1
xtrip tout tin vdd 0 sg13g2_inv_1
xtripload tload tout vdd 0 sg13g2_inv_1
rbias tin tout 1e9 noisy=0
cbias tin 0 1
.options sparse
.control
tran 1p 2n 0 1p
wrdata gate_edges.txt v(c)
noise v(tout) vdd {NOISE_SWEEP}
setplot noise1
wrdata gate_noise.txt onoise_spectrum
.endc
.end
"""


# Readers

def noise_density(path):
    """Frequencies and noise power density (units^2/Hz) of a wrdata onoise_spectrum file."""
    columns = measure.read_wrdata(path)
    if isinstance(columns, dict) or len(columns) < 1:
        raise ValueError(f"{path}: expected frequency and density columns")
    frequencies, amplitude = columns[0]
    if np.any(amplitude < 0) or not np.all(np.isfinite(amplitude)):
        raise ValueError(f"{path}: a noise amplitude is negative or not finite")
    return frequencies, amplitude ** 2


def element_noise(path, instance="xpair"):
    """Frequencies and the noise power density of each noisy element inside instance, from a
    wrdata file of a noise plot's every vector (_noise_runs with by_element).

    ngspice names an element's share onoise_<element> and each of its generators
    onoise_<element>_<generator>, where <element> is the element's path, for example
    n.xpair.x6.nsg13_lv_pmos. The elements' powers must add up to the total.
    """
    path = Path(path)
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: expected a header of names and at least 2 rows")
    names, rows = lines[0], lines[1:]
    if all(measure.is_number(word) for word in names):
        raise ValueError(f"{path}: no header of names")
    if len(names) % 2 or any(len(row) != len(names) for row in rows):
        raise ValueError(f"{path}: the rows do not match the header's {len(names)} columns")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise ValueError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: a value is not finite")
    if any(name != "frequency" for name in names[0::2]):
        raise ValueError(f"{path}: a scale column is not frequency")
    frequencies = table[:, 0]
    columns = dict(zip(names[1::2], table[:, 1::2].T))
    if "onoise_spectrum" not in columns:
        raise ValueError(f"{path}: no onoise_spectrum")

    # keep each element's share, leaving out its generators
    marker = f".{instance}."
    inside = [name for name in columns if name.startswith("onoise_") and marker in name]
    shares = [name for name in inside if not any(name.startswith(other + "_") for other in inside)]
    if not shares:
        raise ValueError(f"{path}: no noise from inside {instance}")
    elements = {}
    for name in shares:
        label = name.split(marker, 1)[1]
        if np.any(columns[name] < 0):
            raise ValueError(f"{path}: a noise amplitude of {label} is negative")
        elements[label] = columns[name] ** 2

    # check that the shares hold all the noise and no generator twice
    if not np.allclose(sum(elements.values()), columns["onoise_spectrum"] ** 2, rtol=1e-3, atol=0):
        raise ValueError(f"{path}: the elements' noise does not add up to the total")
    return frequencies, elements


def midband_referred(path):
    """Frequencies, output noise density, and the largest gain from the input, of the taps run."""
    columns = measure.read_wrdata(path)
    if isinstance(columns, dict) or len(columns) != 2:
        raise ValueError(f"{path}: expected the output and input noise spectra")
    (frequencies, output), (_, referred) = columns
    if np.any(referred <= 0) or np.any(output < 0):
        raise ValueError(f"{path}: a noise amplitude is not positive")
    return frequencies, output ** 2, float(np.max(output / referred))


def slew(time, value, level):
    """Mean |dv/dt| (V/s) of value at its crossings of level, rising and falling."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    high = value >= level
    index = np.flatnonzero(np.diff(high.astype(int)) != 0)
    if index.size < 2:
        raise ValueError(f"fewer than 2 crossings of {level} V")
    return float(np.mean(np.abs((value[index + 1] - value[index]) / (time[index + 1] - time[index]))))


def bias_points(time, plus, minus, edges, count):
    """(plus, minus) voltages at count phases spread evenly over the last whole cycle, and the phases."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise ValueError("a bias point needs a whole cycle")
    start, stop = edges[-2], edges[-1]
    phases = 2 * math.pi * np.arange(count) / count
    times = start + (stop - start) * phases / (2 * math.pi)
    points = [(float(np.interp(t, time, plus)), float(np.interp(t, time, minus))) for t in times]
    return points, phases
