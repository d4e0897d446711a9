# Block measurements for the loop model

import cmath
import math

import numpy as np

from tline import measure, presets, spice

PUMP_STEP = 0.01
# The PFD run settles one reference cycle and measures the second (first edges at 1 ns, stop 15.4 ns,
# 1333 steps a cycle). The PSP devices give ngspice's truncation-error control nothing to act on, so
# the step is fixed. At ss_hot the net charge comes out 0.2% higher at 6 ps than at 2 ps. At tt a
# second settling cycle moves the net charge by 1.2% and the ripple by 0.4%, and no other figure.
PFD_STEP = 6e-12
PFD_FIRST_EDGE = 1e-9
PFD_SETTLE_CYCLES = 1
# The divider's delay is timed at 1 GHz, where the bench's buffer drives the spine to full swing at
# every corner; each stage's delay is set by its own edges, not by the clock rate.
DIVIDER_PERIOD = 1.0e-9
DIVIDER_FIRST_EDGE = 0.5e-9
DIVIDER_RELEASE = DIVIDER_FIRST_EDGE + 2.5 * DIVIDER_PERIOD
# The divided edge comes 12.5 to 15.5 clock periods after the release, as div4 then stands, plus the
# chain's delay of up to 1.3 ns, so the run stops 17 periods after the release (stop 20 ns, 100 steps
# a clock period).
DIVIDER_STEP = 10e-12
DIVIDER_AFTER_RELEASE = 17
# chain nodes from the spine to the divided clock, each the next stage's input
DIVIDER_NODES = ("clk", "ck0", "div2", "div4", "fb")
FILTER_FREQUENCIES = (1e4, 125e6, 10)
HOLD_RUN = 1.5e-6
HOLD_STEP = 1e-9
# The PFD and divider decks go straight from Newton's method to source stepping. Gmin stepping fails
# on their flip-flops at tt and took a fifth of a divider run, and source stepping reaches the same
# operating point at every corner.
FLIP_FLOP_OPTIONS = "method=trap gminsteps=0"
# The static offset run advances the reference by these steps, one a cycle after a settling cycle,
# so that the phase error at the PFD's pins steps through zero whatever the reference buffer's delay.
# The zero lies between the first two cycles at tt and ff_cold and between the last two at ss_hot
# (first clock at 2 ns, stop 33.2 ns, 1143 steps a cycle). The cycles before the zero's also settle
# the pump's bias. At tt the offset reads 1.07 ps with an earlier cycle at no shift and a 5 ps step,
# 1.12 ps without that cycle, and 1.16 ps without it at 7 ps.
OFFSET_SHIFTS = (50e-12, 100e-12, 150e-12)
OFFSET_FIRST_CLOCK = 2e-9
OFFSET_STEP = 7e-12


# Decks

def _drive(name, node, vdd, level):
    """A logic level through two kit inverters, as the PFD drives the pump."""
    return (f"v{name}in {name}in 0 {vdd if level else 0}\n"
            f"x{name}inv {name}b {name}in vdd 0 sg13g2_inv_1\n"
            f"x{name}buf {node} {name}b vdd 0 sg13g2_inv_1")


def _supply_and_bias(vdd, hold):
    """Supply, the bias block with the recoverers' tail gates on vbn, and the hold level."""
    return (f"vdd vdd 0 {vdd}\n"
            "xbias vdd hold vbn ipump vmid vdd 0 bias\n"
            "xbnload 0 vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1\n"
            f"vhold hold 0 {vdd if hold else 0}")


def pump_deck(corner):
    """Pump currents over the control range, up alone and down alone, from the bias block's reference."""
    vdd = corner.vdd
    return f"""* pump currents over the control range
{corner.includes()}
{_supply_and_bias(vdd, hold=False)}
{_drive("up", "up", vdd, True)}
{_drive("dn", "dn", vdd, False)}
vctl vctrl 0 {vdd / 2}
xpump up upb dn dnb hold ipump vctrl vzero vmid vdd 0 cpump
xlpf vctrl vzero 0 lpf
.control
dc vctl 0.2 {vdd - 0.2:.4f} {PUMP_STEP}
wrdata up.txt i(vctl)
alter vupin dc = 0
alter vdnin dc = {vdd}
dc vctl 0.2 {vdd - 0.2:.4f} {PUMP_STEP}
wrdata down.txt i(vctl)
.endc
.end
"""


def pfd_deck(corner, vctrl):
    """PFD and pump in lock: reference and feedback rise together, control held at the lock point."""
    vdd = corner.vdd
    period = 1 / presets.REFERENCE_HZ
    stop = PFD_FIRST_EDGE + (PFD_SETTLE_CYCLES + 0.75) * period + 0.4e-9
    return f"""* PFD and pump at zero phase error
{corner.includes()}
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
xbias vdd hold vbn ipump vmid vdd 0 bias
xbnload 0 vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
vhold hold 0 0
vrefsrc ref_in 0 pulse(0 {vdd} {PFD_FIRST_EDGE} 50p 50p {period / 2 - 50e-12} {period})
vfbsrc fb_in 0 pulse(0 {vdd} {PFD_FIRST_EDGE} 50p 50p {period / 2 - 50e-12} {period})
xrefbuf ref ref_in vbench 0 sg13g2_buf_4
xfbbuf fb fb_in vbench 0 sg13g2_buf_4
xpfd ref fb up upb dn dnb vdd 0 pfd
xpump up upb dn dnb hold ipump vctrl vzero vmid vdd 0 cpump
vctl vctrl 0 {vctrl}
xlpf vctrl vzero 0 lpf
.options {FLIP_FLOP_OPTIONS}
.control
tran {PFD_STEP} {stop:.6e} 0 {PFD_STEP}
wrdata pfd.txt v(ref) v(up) v(dn) i(vctl)
.endc
.end
"""


def offset_deck(corner, vctrl):
    """PFD and pump with the loop's own edges: the reference through a kit buffer as the loop bench
    drives it, the feedback from a flop as the divider's last stage drives it.

    A twin flop makes the reference, and its clock runs OFFSET_SHIFTS ahead cycle by cycle.
    """
    vdd = corner.vdd
    period = 1 / presets.REFERENCE_HZ
    clock = ["0 0"]
    for cycle in range(len(OFFSET_SHIFTS) + 1):
        shift = OFFSET_SHIFTS[max(cycle - 1, 0)]
        for half in range(2):
            rise = OFFSET_FIRST_CLOCK + (2 * cycle + half) * period / 2 - shift
            clock.append(f"{rise - 25e-12:.6e} 0 {rise + 25e-12:.6e} {vdd}"
                         f" {rise + period / 4 - 25e-12:.6e} {vdd} {rise + period / 4 + 25e-12:.6e} 0")
    stop = OFFSET_FIRST_CLOCK + (len(OFFSET_SHIFTS) + 0.9) * period
    return f"""* PFD and pump at the loop's edges, phase error stepped through zero
{corner.includes()}
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
xbias vdd hold vbn ipump vmid vdd 0 bias
xbnload 0 vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
vhold hold 0 0
vrstsrc rst_in 0 pwl(0 0 1n 0 1.05n {vdd})
xrstbuf rstd rst_in vbench 0 sg13g2_buf_2
vclksrc clk_in 0 pulse(0 {vdd} {OFFSET_FIRST_CLOCK - 25e-12} 50p 50p {period / 4 - 50e-12} {period / 2})
xclkbuf clk clk_in vbench 0 sg13g2_buf_2
xfbdiv fb fbn clk fbn rstd vdd 0 sg13g2_dfrbp_1
vrclksrc rclk_in 0 pwl({" ".join(clock)})
xrclkbuf rclk rclk_in vbench 0 sg13g2_buf_2
xrefdiv refq refqn rclk refqn rstd vbench 0 sg13g2_dfrbp_1
xrefbuf ref refq vbench 0 sg13g2_buf_4
xpfd ref fb up upb dn dnb vdd 0 pfd
xpump up upb dn dnb hold ipump vctrl vzero vmid vdd 0 cpump
vctl vctrl 0 {vctrl}
xlpf vctrl vzero 0 lpf
.options method=trap
.control
tran {OFFSET_STEP} {stop:.6e} 0 {OFFSET_STEP}
wrdata offset.txt v(ref) v(fb) i(vctl)
.endc
.end
"""


def divider_deck(corner):
    """Divider chain on a spine driven like tap 1, reset released between edges.

    The input stage inverts, so the chain counts the spine's falling edges, and the clock's first
    edge falls at DIVIDER_FIRST_EDGE.
    """
    vdd = corner.vdd
    period = DIVIDER_PERIOD
    stop = DIVIDER_RELEASE + DIVIDER_AFTER_RELEASE * period
    return f"""* divider chain delay, clock period {period}
{corner.includes()}
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vclksrc clk_in 0 pulse({vdd} 0 {DIVIDER_FIRST_EDGE - 15e-12} 30p 30p {period / 2 - 30e-12} {period})
xclkbuf clk clk_in vbench 0 sg13g2_buf_8
xspine clk 0 cparasitic c=150f
vrst rst_in 0 pwl(0 0 {DIVIDER_RELEASE} 0 {DIVIDER_RELEASE + 50e-12} {vdd})
xrstbuf rstb rst_in vbench 0 sg13g2_buf_2
xdivin clk ck0 vdd 0 divin
xdiv2a ck0 div2 vdd 0 div2
xdiv2b div2 div4 vdd 0 div2
xdiv8 div4 rstb fb vdd 0 div8
xpfdload ref fb up upb dn dnb vdd 0 pfd
vref ref 0 0
.options {FLIP_FLOP_OPTIONS}
.control
tran {DIVIDER_STEP} {stop:.6e} 0 {DIVIDER_STEP}
wrdata divider.txt {" ".join(f"v({node})" for node in DIVIDER_NODES)}
.endc
.end
"""


def filter_deck(corner, vctrl):
    """Admittance at the control pin: filter, varactor control pin and the idle pump."""
    vdd = corner.vdd
    start, stop, points = FILTER_FREQUENCIES
    return f"""* control-pin admittance at {vctrl:.4f} V
{corner.includes()}
{_supply_and_bias(vdd, hold=False)}
vupsrc upb 0 {vdd}
vupbsrc up 0 0
vdnsrc dn 0 0
vdnbsrc dnb 0 {vdd}
vline line 0 {vdd / 2}
vctl vctrl 0 dc {vctrl} ac 1
xpump up upb dn dnb hold ipump vctrl vzero vmid vdd 0 cpump
xlpf vctrl vzero 0 lpf
xvar line line vctrl 0 varactor
.control
ac dec {points} {start} {stop}
wrdata filter.txt i(vctl)
.endc
.end
"""


def hold_deck(corner, start):
    """Hold level settling from a given start of vctrl and the C1 node, pump held off."""
    vdd = corner.vdd
    return f"""* hold level from {start} V
{corner.includes()}
{_supply_and_bias(vdd, hold=True)}
{_drive("up", "up", vdd, False)}
{_drive("dn", "dn", vdd, False)}
vline line 0 {vdd / 2}
xpump up upb dn dnb hold ipump vctrl vzero vmid vdd 0 cpump
xlpf vctrl vzero 0 lpf
xvar line line vctrl 0 varactor
.ic v(vctrl)={start} v(vzero)={start}
.options method=trap
.control
tran {HOLD_STEP} {HOLD_RUN} 0 {HOLD_STEP}
wrdata hold.txt v(vctrl) v(vmid)
.endc
.end
"""


# Measurements

def current_at(controls, currents, vctrl):
    """Current (A) at one control voltage, interpolated in a DC sweep."""
    controls = np.asarray(controls, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if controls.size < 2 or controls.size != currents.size:
        raise ValueError("a sweep needs matching control and current points")
    if not controls[0] <= vctrl <= controls[-1]:
        raise ValueError(f"{vctrl} V is outside the sweep {controls[0]} to {controls[-1]} V")
    return float(np.interp(vctrl, controls, currents))


def worst_mismatch(controls, up, down, low, high):
    """Largest |up - down| over their mean (percent) within [low, high]."""
    controls = np.asarray(controls, dtype=float)
    keep = (controls >= low - 1e-9) & (controls <= high + 1e-9)
    if not np.any(keep):
        raise ValueError(f"no sweep point within {low} to {high} V")
    up = np.abs(np.asarray(up, dtype=float)[keep])
    down = np.abs(np.asarray(down, dtype=float)[keep])
    return float(np.max(200 * np.abs(up - down) / (up + down)))


def pulse_widths(time, value, level, start):
    """Widths (s) of each high pulse of value that rises after start."""
    rises = measure.crossings(time, value, level, "rise")
    falls = measure.crossings(time, value, level, "fall")
    widths = []
    for rise in rises[rises > start]:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    if not widths:
        raise ValueError(f"no whole pulse after {start} s")
    return np.array(widths)


def reference_harmonic(time, current, start, period):
    """Complex amplitude (A) of current's component at 1/period over whole periods from start."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    cycles = int((time[-1] - start) / period + 1e-9)
    if cycles < 1:
        raise ValueError("no whole reference period after the start")
    stop = start + cycles * period
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    sampled = np.interp(grid, time, current)
    phasor = np.exp(-2j * math.pi * (grid - start) / period)
    return complex(2 * np.trapezoid(sampled * phasor, grid) / (stop - start))


def net_charge(time, current, start, period):
    """Mean charge (C) a reference period over whole periods from start."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    cycles = int((time[-1] - start) / period + 1e-9)
    if cycles < 1:
        raise ValueError("no whole reference period after the start")
    return measure.average(time, current, start, start + cycles * period) * period


def cycle_charges(time, reference, feedback, current, level, period, settle):
    """Phase error (s, feedback minus reference) and net charge (C) of each reference cycle after settle.

    A cycle runs from a quarter period before its reference edge to three quarters after, and its
    error is taken to the nearest feedback edge.
    """
    time = np.asarray(time, dtype=float)
    reference_edges = measure.crossings(time, reference, level, "rise")
    feedback_edges = measure.crossings(time, feedback, level, "rise")
    if feedback_edges.size == 0:
        raise ValueError("no feedback edge")
    errors, charges = [], []
    for edge in reference_edges[reference_edges > settle]:
        start, stop = edge - period / 4, edge + 3 * period / 4
        if stop > time[-1]:
            break
        errors.append(feedback_edges[np.argmin(np.abs(feedback_edges - edge))] - edge)
        charges.append(measure.average(time, current, start, stop) * period)
    if len(errors) < 2:
        raise ValueError(f"{len(errors)} whole reference cycles after {settle} s, at least 2 needed")
    return np.array(errors), np.array(charges)


def zero_charge_error(errors, charges):
    """Phase error (s) at which the net charge a cycle is zero, interpolated between the two cycles
    nearest in error whose charges differ in sign.

    A late feedback edge lengthens the pump's up pulse, so the charge must fall as the error rises.
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.size < 2 or errors.size != charges.size or not np.all(np.isfinite(errors) & np.isfinite(charges)):
        raise ValueError("the offset needs at least 2 finite cycles of matching error and charge")
    order = np.argsort(errors)
    errors, charges = errors[order], charges[order]
    if np.any(np.diff(charges) >= 0):
        raise ValueError("the net charge does not fall as the feedback edge comes later")
    change = np.flatnonzero((charges[:-1] > 0) & (charges[1:] <= 0))
    if change.size == 0:
        raise ValueError(f"the charge keeps its sign over errors {errors[0] * 1e12:.1f} to {errors[-1] * 1e12:.1f} ps")
    k = change[0]
    return float(errors[k] + charges[k] * (errors[k + 1] - errors[k]) / (charges[k] - charges[k + 1]))


def ripple_amplitude(harmonic_a, charge_c, period, impedance):
    """Control ripple (V) at the reference rate once the loop's offset pulse cancels the net charge.

    In lock the loop adds a narrow pump pulse at the edge that cancels the net charge, and a
    narrow pulse of charge Q has a component of 2 Q / T at the reference rate.
    """
    return abs((harmonic_a - 2 * charge_c / period) * impedance)


def filter_impedance(r_ohm, c1_f, c2_f, frequency_hz):
    """Impedance of R in series with C1, with C2 across."""
    s = 2j * math.pi * frequency_hz
    return 1 / (s * c2_f + 1 / (r_ohm + 1 / (s * c1_f)))


def fit_filter(frequencies, admittances):
    """R, C1 and C2 of Y = s C2 + 1 / (R + 1 / (s C1)) from an admittance sweep.

    C1 + C2 comes from the lowest point, C2 from the highest point's susceptance, and R from
    the series branch at the frequency where its resistance and reactance are closest.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    admittances = np.asarray(admittances, dtype=complex)
    if frequencies.size < 3 or frequencies.size != admittances.size:
        raise ValueError("the fit needs at least 3 matching points")
    if np.any(np.diff(frequencies) <= 0):
        raise ValueError("frequencies must rise")
    omega = 2 * math.pi * frequencies
    total = admittances[0].imag / omega[0]
    c2 = admittances[-1].imag / omega[-1]
    c1 = total - c2
    if not (c1 > 0 and c2 > 0):
        raise ValueError(f"fit gives C1 {c1:.3g} F and C2 {c2:.3g} F, not positive")
    branch = 1 / (admittances - 1j * omega * c2)
    balance = np.abs(np.abs(branch.real) - np.abs(branch.imag)) / np.abs(branch)
    index = int(np.argmin(balance))
    r = branch[index].real
    if not r > 0:
        raise ValueError(f"fit gives R {r:.3g} ohm, not positive")
    return float(r), float(c1), float(c2)


def chain_delay(time, nodes, level, period, first_edge, start):
    """Delay (s) of the first divided edge after start from the clock edge that set it off.

    nodes holds the chain's voltages from the clock to the divided output, each the next stage's
    input. Walking back from the divided edge, each stage was set off by its input's latest
    transition before its own edge, which holds while every stage is faster than half its input's
    period. The walk must end on a falling clock edge, and the clock's source edges fall at
    first_edge + k period, so the delay includes the spine's buffer.
    """
    if len(nodes) < 2:
        raise ValueError("the chain needs a clock and an output")
    divided = measure.crossings(time, nodes[-1], level, "rise")
    moment = _first_after(divided, start)
    edge = moment
    for node in reversed(nodes[:-1]):
        rises = measure.crossings(time, node, level, "rise")
        falls = measure.crossings(time, node, level, "fall")
        rises, falls = rises[rises < moment], falls[falls < moment]
        if rises.size == 0 and falls.size == 0:
            raise ValueError(f"a stage input has no transition before {moment:.4g} s")
        falling = falls.size > 0 and (rises.size == 0 or falls[-1] > rises[-1])
        moment = falls[-1] if falling else rises[-1]
    if not falling:
        raise ValueError(f"the divided edge at {edge:.4g} s traces back to a rising clock edge")
    count = round((moment - first_edge) / period)
    if not 0 <= moment - first_edge - count * period < period / 2:
        raise ValueError(f"the clock edge at {moment:.4g} s lies off the source's edges")
    return float(edge - first_edge - count * period)


def _first_after(edges, start):
    edges = np.asarray(edges, dtype=float)
    later = edges[edges > start]
    if later.size == 0:
        raise ValueError(f"no divided edge after {start} s")
    return float(later[0])


def settling_time(time, value, final, band):
    """Last time (s) at which value is outside final +- band; the start when it never is."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    outside = np.nonzero(np.abs(value - final) > band)[0]
    if outside.size == 0:
        return float(time[0])
    if outside[-1] == time.size - 1:
        raise ValueError("the value has not settled by the end of the run")
    return float(time[outside[-1] + 1])


# Runs

def pump_currents(corner, folder, vctrl):
    """Up and down current magnitudes (A) at vctrl, and their worst mismatch over the window."""
    time_up, (up,) = spice.waveforms(folder / "up.txt", ["i(vctl)"])
    time_down, (down,) = spice.waveforms(folder / "down.txt", ["i(vctl)"])
    if not np.allclose(time_up, time_down):
        raise ValueError("the up and down sweeps do not share their points")
    # up sinks from vctrl (current into the source's + node from the circuit is negative of i(vctl))
    up_a = abs(current_at(time_up, up, vctrl))
    down_a = abs(current_at(time_down, down, vctrl))
    mismatch = worst_mismatch(time_up, up, down, 0.30, corner.vdd - 0.30)
    return up_a, down_a, mismatch


def pfd_lock_figures(corner, folder):
    """Reset overlap, PFD delay, net charge and the pump current's reference harmonic from the
    lock-point run, which with the filter's impedance give the ripple."""
    period = 1 / presets.REFERENCE_HZ
    time, (reference, up, down, current) = spice.waveforms(
        folder / "pfd.txt", ["v(ref)", "v(up)", "v(dn)", "i(vctl)"])
    level = corner.vdd / 2
    settle = PFD_FIRST_EDGE + (PFD_SETTLE_CYCLES - 0.5) * period
    overlap = float(np.mean(np.minimum(pulse_widths(time, up, level, settle),
                                       pulse_widths(time, down, level, settle))))
    reference_edges = measure.crossings(time, reference, level, "rise")
    up_edges = measure.crossings(time, up, level, "rise")
    start = reference_edges[reference_edges > settle][0]
    delay = float(up_edges[up_edges > start][0] - start)
    start -= period / 4
    harmonic = reference_harmonic(time, current, start, period)
    charge = net_charge(time, current, start, period)
    return overlap, delay, charge, harmonic


def static_offset(corner, folder):
    """Phase error (s) at the PFD's pins at which the pump's net charge a cycle is zero."""
    period = 1 / presets.REFERENCE_HZ
    time, (reference, feedback, current) = spice.waveforms(folder / "offset.txt", ["v(ref)", "v(fb)", "i(vctl)"])
    errors, charges = cycle_charges(time, reference, feedback, current, corner.vdd / 2, period,
                                    OFFSET_FIRST_CLOCK + period / 2)
    return zero_charge_error(errors, charges)
