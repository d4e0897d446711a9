#!/usr/bin/env python3
# Loop bench: the whole core on transistors, started near lock with a phase error

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from tline import measure, presets, spice  # noqa: E402

STEP = 5e-12
GAIN_RUN = 100e-9
GAIN_SETTLE = 80e-9
GAIN_SPAN = 0.1
RESET_RELEASE = 100e-9
SETTLE_RUN = RESET_RELEASE + 14e-9
SETTLE_WINDOW = 20e-9
START_ERROR = 185e-12
CYCLES = 55
LAST = 8
SLIP_WINDOW = 10
LOOP_VECTORS = ["v(ref)", "v(fb)", "v(vctrl)", "i(vdd)", "v(xcore.vzero)"]


def oscillator_deck(corner, code, vctrl):
    return f"""* oscillator alone, code {code}, control {vctrl:.4f} V
{corner.includes()}
{presets.oscillator(corner, code, vctrl)}
.options method=trap
.control
tran {STEP} {GAIN_RUN} 0 {STEP}
wrdata ring.txt v(xo.p0,xo.n0) v(xo.xvar.gate_p) v(xo.xvar.gate_n)
.endc
.end
"""


def settled_oscillator(folder):
    """Frequency and the varactor's gate levels once the gates' rectified level has settled."""
    time, (ring, gate_p, gate_n) = spice.waveforms(
        folder / "ring.txt", ["v(xo.p0,xo.n0)", "v(xo.xvar.gate_p)", "v(xo.xvar.gate_n)"])
    keep = time >= GAIN_SETTLE
    frequency = measure.frequency(time[keep], ring[keep], 0.0)
    gates = [measure.average(time, gate, GAIN_SETTLE, time[-1]) for gate in (gate_p, gate_n)]
    return frequency, gates


def preset_control(corner, code):
    """Control voltage and varactor gate levels that put the band on 32 times the reference.

    Two runs of the oscillator alone either side of mid control, then one secant step,
    because the tuning curve bends by several MHz over 0.2 V.
    """
    target = presets.DIVIDE * presets.REFERENCE_HZ
    controls = [corner.vdd / 2 - GAIN_SPAN, corner.vdd / 2 + GAIN_SPAN]
    decks = {f"gain_{index}": oscillator_deck(corner, code, vctrl) for index, vctrl in enumerate(controls)}
    folders = spice.run_all(corner, decks, 2)
    results = [settled_oscillator(folders[name]) for name in decks]
    frequencies = [frequency for frequency, _ in results]
    print(f"oscillator alone: {frequencies[0] / 1e9:.5f} and {frequencies[1] / 1e9:.5f} GHz at {controls} V", flush=True)

    # secant step
    gain = (frequencies[1] - frequencies[0]) / (controls[1] - controls[0])
    if gain >= 0:
        raise SystemExit(f"error: oscillator gain {gain / 1e6:.1f} MHz/V is not negative")
    estimate = controls[1] + (target - frequencies[1]) / gain
    if not 0.30 <= estimate <= corner.vdd - 0.30:
        raise SystemExit(f"error: band {code} needs {estimate:.3f} V, outside the pump's compliance")
    frequency, gates = settled_oscillator(spice.run(corner, "gain_2", oscillator_deck(corner, code, estimate)))
    closer = min(range(2), key=lambda index: abs(frequencies[index] - target))
    gain = (frequency - frequencies[closer]) / (estimate - controls[closer])
    vctrl = estimate + (target - frequency) / gain
    print(f"oscillator alone: {frequency / 1e9:.5f} GHz at {estimate:.4f} V, gain {gain / 1e6:.1f} MHz/V,"
          f" control {vctrl:.4f} V, gates {gates[0]:.4f} and {gates[1]:.4f} V", flush=True)
    return vctrl, gain, gates


def core_deck(corner, code, vctrl, gates, first_reference, stop):
    """The whole core; the reference starts at first_reference, or never when it is None.

    The varactor's gates start at their settled levels, so the run does not begin with
    the gates' rectified charge flowing through the filter.
    """
    vdd = corner.vdd
    period = 1 / presets.REFERENCE_HZ
    if first_reference is None:
        reference = "vrefsrc ref_in 0 0"
    else:
        reference = (f"vrefsrc ref_in 0 pulse(0 {vdd} {first_reference - 25e-12} 50p 50p"
                     f" {period / 2 - 50e-12} {period})")
    reset = f"vrst rst_in 0 pwl(0 0 {RESET_RELEASE} 0 {RESET_RELEASE + 50e-12} {vdd})"
    bits = presets.bits(code)
    band = " ".join(f"b{bit}" for bit in (3, 2, 1, 0))
    levels = "\n".join(f"vb{bit} b{bit} 0 {vdd if value else 0}" for bit, value in zip((3, 2, 1, 0), bits))
    return f"""* whole core, code {code}, control preset {vctrl:.4f} V
{corner.includes(core=True)}
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
{levels}
vhold hold 0 0
ven en 0 {vdd}
* reference and reset through kit buffers
{reference}
xrefbuf ref ref_in vbench 0 sg13g2_buf_4
{reset}
xrstbuf rstb rst_in vbench 0 sg13g2_buf_2
* reference buffer delay, on a copy that loads nothing
vprobe probe_in 0 pulse(0 {vdd} 1n 50p 50p 2n 8n)
xprobebuf probe probe_in vbench 0 sg13g2_buf_4
xprobeload probe_load probe vbench 0 sg13g2_buf_4
xcore ref {band} hold rstb en clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 fb vctrl vdd 0 tline_core
.ic v(vctrl)={vctrl} v(xcore.vzero)={vctrl}
.ic v(xcore.xosc.p0)={vdd / 2 + presets.KICK / 2} v(xcore.xosc.n0)={vdd / 2 - presets.KICK / 2}
.ic v(xcore.xosc.xvar.gate_p)={gates[0]} v(xcore.xosc.xvar.gate_n)={gates[1]}
{pfd_clear()}
.options method=trap
.control
tran {STEP} {stop} 0 {STEP}
wrdata loop.txt {" ".join(LOOP_VECTORS)}
wrdata probe.txt v(probe_in) v(probe)
wrdata clock.txt v(clk0)
.endc
.end
"""


def pfd_clear():
    """Initial conditions that start the PFD with both outputs low."""
    return ".ic v(xcore.xpfd.rstb)=0"


def main():
    corner = spice.Corner()
    code = presets.BAND[corner.name]
    period = 1 / presets.REFERENCE_HZ
    vctrl, gain, gates = preset_control(corner, code)

    # whole core with the divider in reset, so the varactor settles with the filter as its source
    folder = spice.run(corner, "settle", core_deck(corner, code, vctrl, gates, None, SETTLE_RUN))
    time, (clock,) = spice.waveforms(folder / "clock.txt", ["v(clk0)"])
    window = (time >= RESET_RELEASE - SETTLE_WINDOW) & (time <= RESET_RELEASE)
    settled = measure.frequency(time[window], clock[window], corner.vdd / 2)
    vctrl += (presets.DIVIDE * presets.REFERENCE_HZ - settled) / gain
    print(f"whole core before reset release: {settled / 1e9:.5f} GHz, control preset now {vctrl:.4f} V", flush=True)

    # first divided edge after reset release
    time, (_, feedback, _, _, _) = spice.waveforms(folder / "loop.txt", LOOP_VECTORS)
    edges = measure.crossings(time, feedback, corner.vdd / 2, "rise")
    edges = edges[edges > RESET_RELEASE]
    if edges.size == 0:
        raise SystemExit("error: no divided edge after reset")
    time, (probe_in, probe) = spice.waveforms(folder / "probe.txt", ["v(probe_in)", "v(probe)"])
    buffer_delay = (measure.crossings(time, probe, corner.vdd / 2, "rise")[0]
                    - measure.crossings(time, probe_in, corner.vdd / 2, "rise")[0])
    first_reference = edges[0] - START_ERROR - buffer_delay
    print(f"first divided edge {edges[0] * 1e9:.4f} ns, reference buffer {buffer_delay * 1e12:.1f} ps", flush=True)

    # closed loop
    stop = first_reference + (CYCLES + 0.5) * period
    folder = spice.run(corner, "loop", core_deck(corner, code, vctrl, gates, first_reference, stop))
    time, (reference, feedback, _, current, integral) = spice.waveforms(folder / "loop.txt", LOOP_VECTORS)
    level = corner.vdd / 2
    reference_edges = measure.crossings(time, reference, level, "rise")
    feedback_edges = measure.crossings(time, feedback, level, "rise")
    feedback_edges = feedback_edges[feedback_edges > RESET_RELEASE]
    if reference_edges.size < CYCLES:
        raise SystemExit(f"error: {reference_edges.size} reference edges, expected {CYCLES}")
    errors = measure.edge_errors(reference_edges, feedback_edges)
    print("edge errors, ps: " + " ".join(f"{error * 1e12:.1f}" for error in errors), flush=True)

    spice.figure("start_error_ps", abs(errors[0]) * 1e12)
    spice.figure("lock_error_ps", measure.lock_error(reference_edges, feedback_edges, LAST) * 1e12)
    window = (reference_edges[-SLIP_WINDOW] - period / 4, reference_edges[-1] + period / 4)
    spice.figure("slipped_cycles", measure.slipped_cycles(reference_edges, feedback_edges, *window))
    spice.figure("power_mw", abs(measure.average(time, current, *window)) * corner.vdd * 1e3)
    spice.figure("integral_end_v", float(np.interp(reference_edges[-1], time, integral)))
    spice.figure("preset_vctrl_v", vctrl)
    spice.figure("kvco_mhz_per_v", gain / 1e6)


if __name__ == "__main__":
    main()
