# Settled oscillator runs

from tline import measure, presets, spice

SETTLE = 2.5e-9
WINDOW = 3e-9

# settling criterion of every tuning run
# The gates relax with a time constant near 30 ns, so a 20 ppm change between the window's halves
# (1.5 ns apart) means about 400 ppm still to go. Once settled no DC flows through a gate's feed
# resistor, so its mean equals the bias node's. A 1 mV offset leaves the gates about 1.5 mV from
# settled, about 0.7 MHz at the steepest measured gain.
# Crossings are cubic: linear ones on the fixed step wander by up to 20 ppm over a few ns at ff_cold.
DRIFT_PPM = 20
GATE_OFFSET_MV = 1.0
GATE_VECTORS = ["v(xo.xvar.gate_p)", "v(xo.xvar.gate_n)", "v(xo.xvar.vbias)"]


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


def settled_run(folder):
    """Frequency over the window, its drift between the halves, and the gates' offsets from their bias."""
    time, (ring, *gates) = spice.waveforms(folder / "ring.txt", ["v(xo.p0,xo.n0)"] + GATE_VECTORS)
    frequency = measure.frequency(time, ring, 0.0, cubic=True)
    first, second = measure.half_window_frequencies(time, ring, 0.0, time[0], time[-1], cubic=True)
    offset_p, offset_n = gate_offsets(time, *gates, measure.crossings(time, ring, 0.0, "rise"))
    return {"frequency": frequency, "drift_ppm": measure.drift_ppm(first, second),
            "offset_p": offset_p, "offset_n": offset_n}


def gate_offsets(time, gate_p, gate_n, bias, edges):
    """Mean offsets of the two gates from their bias node over the whole cycles between edges."""
    gate_p, gate_n, bias = (measure.cycle_mean(time, value, edges) for value in (gate_p, gate_n, bias))
    return gate_p - bias, gate_n - bias


def unsettled(runs):
    """Each run of a name-to-settled_run mapping that misses the settling criterion, as text."""
    misses = []
    for name, run in runs.items():
        if abs(run["drift_ppm"]) > DRIFT_PPM:
            misses.append(f"{name} drifts {run['drift_ppm']:.1f} ppm between the window's halves (at most {DRIFT_PPM})")
        for side in ("p", "n"):
            if abs(run[f"offset_{side}"]) * 1e3 > GATE_OFFSET_MV:
                misses.append(f"{name} gate_{side} is {run[f'offset_{side}'] * 1e3:.2f} mV off its bias level"
                              f" (at most {GATE_OFFSET_MV})")
    return misses
