#!/usr/bin/env python3
# Taps bench: skew, duty, swing and core power at the band nearest 4.00 GHz

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from tline import measure, presets, spice  # noqa: E402

SETTLE = 5e-9
WINDOW = 5e-9
TAPS = [1, 2, 3, 4, 12, 13, 14, 15]


def deck(corner, code):
    clocks = " ".join(f"v(clk{index})" for index in range(8))
    rings = " ".join(f"v(xo.p{node},xo.n{node})" for node in [0] + TAPS)
    return f"""* taps at code {code}, mid control
{corner.includes()}
{presets.oscillator(corner, code, corner.vdd / 2)}
.options method=trap
.control
tran {presets.STEP} {SETTLE + WINDOW} 0 {presets.STEP}
wrdata clocks.txt {clocks}
wrdata ring.txt {rings}
wrdata supply.txt i(vddo_sense)
.endc
.end
"""


def main():
    corner = spice.Corner()
    code = presets.BAND[corner.name]
    folder = spice.run(corner, "taps", deck(corner, code))

    # edges of the buffered taps
    time, clocks = spice.waveforms(folder / "clocks.txt", [f"v(clk{index})" for index in range(8)])
    keep = time >= SETTLE
    time, clocks = time[keep], [clock[keep] for clock in clocks]
    level = corner.vdd / 2
    edges = [measure.crossings(time, clock, level, "rise") for clock in clocks]

    # drop the reference's first and last edge so that every tap has a partner
    edges[0] = edges[0][1:-1]
    spice.figure("skew_ps", measure.skew(edges) * 1e12)
    duties = [measure.duty_cycle(time, clock, level, skip=1) for clock in clocks]
    spice.figure("duty_min_pct", min(duties))
    spice.figure("duty_max_pct", max(duties))
    spice.figure("frequency_ghz", measure.frequency(time, clocks[0], level, skip=1) / 1e9)

    # swing at the recoverer inputs against node 0
    names = [f"v(xo.p{node},xo.n{node})" for node in [0] + TAPS]
    time, rings = spice.waveforms(folder / "ring.txt", names)
    keep = time >= SETTLE
    amplitudes = [measure.half_swing(ring[keep]) for ring in rings]
    if amplitudes[0] <= 0:
        raise SystemExit("error: the ring does not oscillate")
    spice.figure("swing_ratio_min", min(amplitudes[1:]) / amplitudes[0])
    spice.figure("node0_amplitude_v", amplitudes[0])

    # oscillator and recoverers, from their own supply
    time, (current,) = spice.waveforms(folder / "supply.txt", ["i(vddo_sense)"])
    spice.figure("core_power_mw", abs(measure.average(time, current, SETTLE, SETTLE + WINDOW)) * corner.vdd * 1e3)


if __name__ == "__main__":
    main()
