#!/usr/bin/env python3
# Loop study of the first transistor loop

import dataclasses
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tline.model import (  # noqa: E402
    Parameters,
    bandwidth_hz,
    phase_margin_deg,
    settling_cycles,
    two_sign_lock_errors,
    unity_gain_hz,
)

PS = 1e-12

# first loop as built (schematic benches at tt)
REFERENCE_HZ = 125e6
DIVIDE = 32
KVCO_HZ_PER_V = (-400e6, -425e6, -450e6)
KVCO_MIDDLE = -425e6
VARACTOR_F = (0.34e-12, 0.84e-12)
PUMP_A = 40e-6
R_OHM = 20e3
C1_F = 41e-12
C2_F = 1.2e-12
DELAY_S = 0.5e-9

# limits and budgets the study is held to
BANDWIDTH_LOW = 1.5e6
BANDWIDTH_HIGH = 3.0e6
MARGIN_DEG = 55.0
LOCK_LIMIT_S = 40 * PS
TAIL_BUDGET_S = 26 * PS
GAIN_SPREAD = 0.25
MISMATCH = 0.02
OVERLAP_S = {"tt": 0.42e-9, "ss_hot": 0.59e-9}
START_S = 185 * PS
CYCLES = 55
LAST = 8

# filter choice: room asked of the bandwidth and the phase margin, and the largest R
BANDWIDTH_ROOM = 0.05
MARGIN_ROOM_DEG = 3.0
R_MOST_OHM = 30e3
C1_MOST_F = 60e-12

# kit densities at typical (rppd sheet, cap_cmim area and perimeter)
RPPD_OHM_PER_SQUARE = 260.0
CMIM_F_PER_UM2 = 1.5e-15
CMIM_F_PER_UM = 40e-18
CMIM_UNIT_UM = 40.0


@dataclasses.dataclass(frozen=True)
class LoopValues:
    """Filter values (C2 without the varactor) and the pump current."""
    r_ohm: float
    c1_f: float
    c2_f: float
    pump_a: float

    def label(self):
        return (f"R {self.r_ohm / 1e3:.0f} kohm, C1 {self.c1_f * 1e12:.0f} pF, C2 {self.c2_f * 1e12:.1f} pF"
                f" (+ varactor), Icp {self.pump_a * 1e6:.1f} uA")


def parameters(values, kvco=KVCO_MIDDLE, varactor=VARACTOR_F[0], overlap=0.0, mismatch=0.0, gain=1.0):
    """Loop parameters; mismatch > 0 puts the down current above the up current."""
    return Parameters(
        reference_hz=REFERENCE_HZ, divide=DIVIDE, vdd=1.2, vmid=0.6, kvco_hz_per_v=kvco * gain,
        kvco_slope_hz_per_v2=0.0, lock_vctrl=0.6,
        up_a=values.pump_a * (1 - mismatch / 2), down_a=values.pump_a * (1 + mismatch / 2),
        overlap_s=overlap, r_ohm=values.r_ohm, c1_f=values.c1_f, c2_f=values.c2_f + varactor,
        delay_s=DELAY_S, hold_tau_s=0.15e-6, control_low=0.3, control_high=0.9)


def spread(values, gains=(1 - GAIN_SPREAD, 1 + GAIN_SPREAD)):
    """Parameters over the gain spread and the varactor's range."""
    return [parameters(values, gain=gain, varactor=varactor) for gain in gains for varactor in VARACTOR_F]


def bandwidth_range(values):
    low = min(bandwidth_hz(p) for p in spread(values, (1 - GAIN_SPREAD,)))
    high = max(bandwidth_hz(p) for p in spread(values, (1 + GAIN_SPREAD,)))
    return low, high


def least_margin(values):
    return min(phase_margin_deg(p) for p in spread(values, (1 - GAIN_SPREAD, 1.0, 1 + GAIN_SPREAD)))


def bandwidth_room(low, high):
    return min(low / BANDWIDTH_LOW, BANDWIDTH_HIGH / high) - 1


def centred(values):
    """The same filter with the pump current that centres the bandwidth in its window over the spread.

    The bandwidth grows a little faster than the loop gain, so a few scaled steps settle it.
    """
    target = math.sqrt(BANDWIDTH_LOW * BANDWIDTH_HIGH)
    for _ in range(8):
        low, high = bandwidth_range(values)
        scale = (target / math.sqrt(low * high)) ** 1.1
        values = dataclasses.replace(values, pump_a=values.pump_a * scale)
    return values


def lock_errors(values, overlap, gains=(1 - GAIN_SPREAD, 1.0, 1 + GAIN_SPREAD)):
    """Lock errors (s) by gain, varactor and mismatch sign: (gain, varactor, mismatch, +start, -start)."""
    rows = []
    for gain in gains:
        for varactor in VARACTOR_F:
            for mismatch in (-MISMATCH, MISMATCH):
                p = parameters(values, gain=gain, varactor=varactor, overlap=overlap, mismatch=mismatch)
                rows.append((gain, varactor, mismatch) + two_sign_lock_errors(p, START_S, CYCLES, LAST))
    return rows


def worst_lock(values, overlap=max(OVERLAP_S.values())):
    return max(max(row[3:]) for row in lock_errors(values, overlap))


# Reports

def report_loop(values):
    print(f"  {'Kvco MHz/V':>10} {'C2 pF':>6} {'unity MHz':>9} {'-3 dB MHz':>9} {'margin deg':>10}")
    for kvco in KVCO_HZ_PER_V:
        for varactor in VARACTOR_F:
            p = parameters(values, kvco=kvco, varactor=varactor)
            print(f"  {kvco / 1e6:10.0f} {p.c2_f * 1e12:6.2f} {unity_gain_hz(p) / 1e6:9.3f}"
                  f" {bandwidth_hz(p) / 1e6:9.3f} {phase_margin_deg(p):10.1f}", flush=True)


def report_spread(values):
    low, high = bandwidth_range(values)
    print(f"  over gain x{1 - GAIN_SPREAD:.2f} to x{1 + GAIN_SPREAD:.2f} and the varactor's range:"
          f" bandwidth {low / 1e6:.2f} to {high / 1e6:.2f} MHz (room {100 * bandwidth_room(low, high):.1f}%),"
          f" least phase margin {least_margin(values):.1f} deg", flush=True)


def report_lock(values):
    for corner, overlap in OVERLAP_S.items():
        print(f"  {corner}, overlap {overlap * 1e9:.2f} ns, lock error over the last {LAST} of {CYCLES} cycles (ps)")
        print(f"    {'gain':>5} {'C2 pF':>6} {'pump':>10} {'+start':>7} {'-start':>7}")
        for gain, varactor, mismatch, positive, negative in lock_errors(values, overlap):
            pump = "down +2%" if mismatch > 0 else "up +2%"
            print(f"    {gain:5.2f} {(values.c2_f + varactor) * 1e12:6.2f} {pump:>10}"
                  f" {positive / PS:7.1f} {negative / PS:7.1f}", flush=True)
        print(f"    worst {worst_lock(values, overlap) / PS:.1f} ps against {LOCK_LIMIT_S / PS:.0f}")
    p = parameters(values, varactor=VARACTOR_F[1])
    offset = MISMATCH * max(OVERLAP_S.values()) / (1 - MISMATCH / 2)
    tail = max(two_sign_lock_errors(p, START_S, CYCLES, LAST))
    budget_case = parameters(values, gain=1 - GAIN_SPREAD, varactor=VARACTOR_F[1])
    budget_tail = max(two_sign_lock_errors(budget_case, 150 * PS, CYCLES, LAST))
    print(f"  without mismatch, varactor {VARACTOR_F[1] * 1e12:.2f} pF: tail {tail / PS:.1f} ps at gain x1,"
          f" {budget_tail / PS:.1f} ps at gain"
          f" x{1 - GAIN_SPREAD:.2f} from 150 ps (budget {TAIL_BUDGET_S / PS:.0f});"
          f" the ss_hot static offset alone is {offset / PS:.1f} ps")
    for bound in (TAIL_BUDGET_S, 10 * PS):
        print(f"  cycles to stay within {bound / PS:.0f} ps from +{START_S / PS:.0f} ps:"
              f" {settling_cycles(p, bound, START_S)}", flush=True)


def report_devices(values):
    squares = values.r_ohm / RPPD_OHM_PER_SQUARE
    unit = CMIM_F_PER_UM2 * CMIM_UNIT_UM ** 2 + CMIM_F_PER_UM * 4 * CMIM_UNIT_UM
    units = round(values.c1_f / unit)
    side = (-4 * CMIM_F_PER_UM + math.sqrt((4 * CMIM_F_PER_UM) ** 2 + 4 * CMIM_F_PER_UM2 * values.c2_f)) / (
        2 * CMIM_F_PER_UM2)
    print(f"  rppd w=1u l={squares:.1f}u ({RPPD_OHM_PER_SQUARE:.0f} ohm a square at typical, heads not counted);"
          f" C1 cap_cmim {CMIM_UNIT_UM:.0f}u x {CMIM_UNIT_UM:.0f}u m={units} ({units * unit * 1e12:.1f} pF);"
          f" C2 cap_cmim {side:.1f}u x {side:.1f}u")


def search():
    """Filters from rppd and cap_cmim that meet the bandwidth, margin and lock error with room."""
    found = []
    for r in (15e3, 20e3, 25e3, 30e3, 35e3, 40e3):
        for c1 in (41e-12, 50e-12, 60e-12):
            for c2 in (0.2e-12, 0.4e-12, 0.6e-12, 0.8e-12, 1.0e-12, 1.2e-12, 1.5e-12, 2.0e-12):
                candidate = centred(LoopValues(r, c1, c2, PUMP_A))
                low, high = bandwidth_range(candidate)
                margin = least_margin(candidate)
                if margin < MARGIN_DEG or bandwidth_room(low, high) < 0:
                    continue
                found.append((candidate, bandwidth_room(low, high), margin, worst_lock(candidate)))
        print(f"  R {r / 1e3:.0f} kohm searched", flush=True)
    return found


def main():
    as_built = LoopValues(R_OHM, C1_F, C2_F, PUMP_A)

    print(f"First loop as built: {as_built.label()}, N {DIVIDE}, reference {REFERENCE_HZ / 1e6:.0f} MHz,"
          f" delay {DELAY_S * 1e9:.1f} ns (model)", flush=True)
    report_loop(as_built)
    report_spread(as_built)

    print("\nPump current that centres the bandwidth in 1.5 to 3.0 MHz over the spread, as-built filter")
    pump = centred(as_built)
    product = pump.pump_a * abs(KVCO_MIDDLE)
    print(f"  Icp*|Kvco| = {product * 1e-3:.2f} uA*GHz/V: Icp {pump.pump_a * 1e6:.1f} uA at -425 MHz/V"
          f" ({product / 400e6 * 1e6:.1f} uA at -400, {product / 450e6 * 1e6:.1f} uA at -450);"
          f" Icp*R*|Kvco| = {product * pump.r_ohm * 1e-6:.1f} MHz")
    nominal = parameters(pump)
    print(f"  bandwidth at gain x1: {bandwidth_hz(nominal) / 1e6:.2f} MHz (C2 {nominal.c2_f * 1e12:.2f} pF)")
    report_spread(pump)

    print("\nLock error, as built at 40 uA")
    report_lock(as_built)
    print("\nLock error, as-built filter at the centred pump current")
    report_lock(pump)

    print("\nFilters that meet the window over the spread (pump current centred for each), ss_hot overlap")
    found = search()
    found.sort(key=lambda row: row[3])
    roomy = [row for row in found if row[1] >= BANDWIDTH_ROOM and row[2] >= MARGIN_DEG + MARGIN_ROOM_DEG]
    print(f"  {len(found)} filters meet the window; those with {100 * BANDWIDTH_ROOM:.0f}% bandwidth room and"
          f" {MARGIN_DEG + MARGIN_ROOM_DEG:.0f} deg margin, least lock error first:")
    print(f"  {'R kohm':>6} {'C1 pF':>5} {'C2 pF':>5} {'Icp uA':>6} {'Icp*R V':>7} {'bw room':>7}"
          f" {'margin':>6} {'lock ps':>7}")
    for candidate, room, margin, lock in roomy[:15]:
        print(f"  {candidate.r_ohm / 1e3:6.0f} {candidate.c1_f * 1e12:5.0f} {candidate.c2_f * 1e12:5.1f}"
              f" {candidate.pump_a * 1e6:6.1f} {candidate.pump_a * candidate.r_ohm:7.3f} {100 * room:6.1f}%"
              f" {margin:6.1f} {lock / PS:7.1f}")

    # Choose the least lock error with that room, R at most 30 kohm, and again with R kept
    chosen = [row[0] for row in roomy if row[0].r_ohm <= R_MOST_OHM and row[0].c1_f <= C1_MOST_F]
    kept = [candidate for candidate in chosen if candidate.r_ohm == R_OHM]
    if not chosen:
        print("\nNo filter met the bandwidth and margin room")
        return 1
    best = chosen[0]
    for title, candidate in (("Chosen", best), ("With R kept at 20 kohm", kept[0] if kept else None)):
        if candidate is None:
            print(f"\n{title}: none met the room")
            continue
        print(f"\n{title}: {candidate.label()}")
        report_devices(candidate)
        report_loop(candidate)
        report_spread(candidate)
        report_lock(candidate)

    print("\nChosen filter at the rppd and cap_cmim corners (0.9 and 1.1 of typical), Icp*R held by the pump reference")
    for r_scale in (0.9, 1.1):
        for c_scale in (0.9, 1.1):
            corner = LoopValues(best.r_ohm * r_scale, best.c1_f * c_scale, best.c2_f * c_scale, best.pump_a / r_scale)
            low, high = bandwidth_range(corner)
            print(f"  R x{r_scale:.1f}, C x{c_scale:.1f}: bandwidth {low / 1e6:.2f} to {high / 1e6:.2f} MHz,"
                  f" least margin {least_margin(corner):.1f} deg, worst lock error {worst_lock(corner) / PS:.1f} ps",
                  flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
