# Settled oscillator runs

import numpy as np

from tline import measure, presets, spice

# Each tuning run reads a 3 ns window from 2 ns after the kick, when the ring's per-cycle frequency is
# within about 20 ppm of its final value at every corner. The window stays at 3 ns because on 5 ps steps
# the halves' frequencies wobble by about 5 ppm with the step's phase against the period, which a
# 2 ns window and its bound of 13.3 ppm leave too little room for at ff_cold, code 0.
SETTLE = 2e-9
WINDOW = 3e-9

# settling criterion of every tuning run
# The gates relax with a time constant near 30 ns, so a 20 ppm change between the window's halves
# (1.5 ns apart) means about 400 ppm still to go. The bound scales with the halves' spacing, so a
# window of another length needs its own. Once settled no DC flows through a gate's feed
# resistor, so its mean equals the bias node's. A 1 mV offset leaves the gates about 1.5 mV from
# settled, about 0.7 MHz at the steepest measured gain.
# Crossings are cubic: linear ones on the fixed step wander by up to 20 ppm over a few ns at ff_cold.
DRIFT_PPM = 20
GATE_OFFSET_MV = 1.0
GATE_VECTORS = ["v(xo.xvar.gate_p)", "v(xo.xvar.gate_n)", "v(xo.xvar.vbias)"]


def drift_bound(window):
    """Drift bound in ppm for a window of another length, at the same drift rate as DRIFT_PPM over WINDOW."""
    if not window > 0:
        raise ValueError(f"a window of {window} s has no drift bound")
    return DRIFT_PPM * window / WINDOW


def frequency_deck(corner, code, vctrl, temperature=None, shift=(0.0, 0.0), step=presets.STEP, settle=SETTLE,
                   window=WINDOW):
    """Tuning run of the oscillator alone. A temperature moves the corner's own, and corner.vdd
    sets the supply; shift moves the gates' start from the table's levels."""
    moved = f"\n.temp {temperature}" if temperature is not None else ""
    return f"""* oscillator frequency, code {code}, control {vctrl} V
{corner.includes()}{moved}
{presets.oscillator(corner, code, vctrl, shift=shift)}
.options method=trap
.control
tran {step} {settle + window} {settle} {step}
wrdata ring.txt v(xo.p0,xo.n0) {" ".join(GATE_VECTORS)}
.endc
.end
"""


def settled_run(folder, start=None, stop=None):
    """Frequency over the window, its drift between the halves, and the gates' offsets from their bias.

    The window runs from the first sample to the last, or from start and to stop for a run that
    was written from earlier or goes on past it.
    """
    time, (ring, *gates) = spice.waveforms(folder / "ring.txt", ["v(xo.p0,xo.n0)"] + GATE_VECTORS)
    if start is not None or stop is not None:
        time, ring, *gates = window_cut(start, stop, time, ring, *gates)

    # Leave out the first and last sample intervals. A crossing there has no sample beyond it, so it
    # is read linearly, and on 5 ps steps that alone moved a 2 ns window's drift by up to 30 ppm.
    inner = (time[1], time[-2])
    rises = measure.crossings(time, ring, 0.0, "rise", cubic=True)
    rises = rises[(rises >= inner[0]) & (rises <= inner[1])]
    if rises.size < 2:
        raise ValueError(f"{folder}: {rises.size} rising edges in the window, the frequency needs 2")
    frequency = (rises.size - 1) / (rises[-1] - rises[0])
    first, second = measure.half_window_frequencies(time, ring, 0.0, *inner, cubic=True)

    offset_p, offset_n = gate_offsets(time, *gates, measure.crossings(time, ring, 0.0, "rise"))
    return {"frequency": frequency, "drift_ppm": measure.drift_ppm(first, second),
            "offset_p": offset_p, "offset_n": offset_n}


def window_cut(start, stop, time, *values):
    """The samples from start and up to stop, either of them None for the run's own end; fails when
    the run starts after start or ends before stop."""
    inside = np.ones(time.size, dtype=bool)
    if start is not None:
        if time[0] > start * (1 + 1e-9):
            raise ValueError(f"the run starts at {time[0]:.4g} s, after the window's start at {start:.4g} s")
        inside &= time >= start * (1 - 1e-9)
    if stop is not None:
        if time[-1] < stop * (1 - 1e-9):
            raise ValueError(f"the run ends at {time[-1]:.4g} s, before the window's end at {stop:.4g} s")
        inside &= time <= stop * (1 + 1e-9)
    return [time[inside]] + [value[inside] for value in values]


def gate_offsets(time, gate_p, gate_n, bias, edges):
    """Mean offsets of the two gates from their bias node over the whole cycles between edges."""
    gate_p, gate_n, bias = (measure.cycle_mean(time, value, edges) for value in (gate_p, gate_n, bias))
    return gate_p - bias, gate_n - bias


def unsettled(runs, drift_ppm=DRIFT_PPM):
    """Each run of a name-to-settled_run mapping that misses the settling criterion, as text.
    drift_ppm is the bound for the runs' own window (drift_bound)."""
    misses = []
    for name, run in runs.items():
        if abs(run["drift_ppm"]) > drift_ppm:
            misses.append(f"{name} drifts {run['drift_ppm']:.1f} ppm between the window's halves"
                          f" (at most {drift_ppm:.1f})")
        for side in ("p", "n"):
            if abs(run[f"offset_{side}"]) * 1e3 > GATE_OFFSET_MV:
                misses.append(f"{name} gate_{side} is {run[f'offset_{side}'] * 1e3:.2f} mV off its bias level"
                              f" (at most {GATE_OFFSET_MV})")
    return misses
