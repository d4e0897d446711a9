# Logic bench cases

import dataclasses
import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import ClockCycles, Timer

from plant import Plant
from tline.edges import lock_time
from tline.model import Bands, Parameters

CASES = Path(os.environ.get("TLINE_CASES", Path(__file__).resolve().parents[2] / "tests/cases"))
CORNERS = ("tt", "ss_hot", "ff_cold")
REFERENCE_ENDS = (121.875e6, 128.125e6)
LOCK_LIMIT_S = 20e-6
HELD_CYCLES = 1000
TRACK_LIMIT = 512
DRIFT_CYCLES = 3000
STOPPED, TRACK, LOCKED, SEARCH, PICK, SETTLE = 6, 4, 5, 2, 3, 1


class Miss(Exception):
    """A case's check that did not hold."""


def check(condition, message):
    if not condition:
        raise Miss(message)


def corner(name, reference_hz):
    bands = Bands.from_json(CASES / f"bands_{name}.json")
    parameters = dataclasses.replace(Parameters.from_json(CASES / f"loop_{name}.json"), reference_hz=reference_hz)
    return bands, parameters


class Bench:
    """One plant at a time around the logic, from reset."""

    def __init__(self, dut):
        self.dut = dut
        self.plant = None
        self.task = None

    async def start(self, bands, parameters, vctrl=None, vzero=None):
        if self.task is not None:
            self.task.cancel()
        self.dut.rst_n.value = 0
        await Timer(3, unit="ns")
        self.plant = Plant(self.dut, bands, parameters, parameters.reference_hz, vctrl, vzero)
        self.task = self.plant.start()
        await self.cycles(4)
        await self.release()
        return self.plant

    async def cycles(self, count):
        await ClockCycles(self.plant.ref, count)

    async def release(self):
        # release away from the reference edges
        await Timer(1300, unit="ps")
        self.dut.rst_n.value = 1
        self.release_s = self.plant._now_s()

    async def until(self, condition, limit_cycles):
        """Run until condition(sample) holds; the sample, or None at the limit."""
        for _ in range(limit_cycles):
            await self.cycles(1)
            if condition(self.plant.samples[-1]):
                return self.plant.samples[-1]
        return None

    async def register(self, operation):
        while not operation["done"]:
            await self.cycles(1)
        return operation["value"]

    def lock_time_s(self):
        samples = [sample for sample in self.plant.samples if sample.time_s >= self.release_s]
        return lock_time([sample.time_s for sample in samples], [sample.lock for sample in samples], self.release_s)


# reset to lock, then held
async def reach_lock(bench, bands, parameters, vctrl=None, vzero=None):
    plant = await bench.start(bands, parameters, vctrl, vzero)
    limit = int(LOCK_LIMIT_S * parameters.reference_hz) + 50
    seen = await bench.until(lambda sample: sample.lock or sample.cal_fail, limit)
    check(seen is not None, f"no lock within {LOCK_LIMIT_S * 1e6:.0f} us")
    check(not seen.cal_fail, f"cal_fail on code {seen.band}")
    locked = bench.lock_time_s()
    band = seen.band
    start = len(plant.samples)
    await bench.cycles(HELD_CYCLES)
    held = plant.samples[start:]
    check(all(sample.lock for sample in held), "lock dropped within the held cycles")
    check(all(sample.band == band for sample in held), "band changed while locked")
    low, high = 0.30, parameters.vdd - 0.30
    check(low <= held[-1].vctrl <= high, f"control {held[-1].vctrl:.3f} V outside {low:.2f} to {high:.2f} V")
    return band, locked, held[-1].vctrl


async def target(bench, name, reference_hz):
    bands, parameters = corner(name, reference_hz)
    band, locked, vctrl = await reach_lock(bench, bands, parameters)
    return f"code {band}, lock after {locked * 1e6:.2f} us, control {vctrl:.3f} V"


async def uncovered(bench, reference_hz):
    bands, parameters = corner("tt", reference_hz)
    plant = await bench.start(bands, parameters)
    seen = await bench.until(lambda sample: sample.cal_fail or sample.lock, 3000)
    check(seen is not None and seen.cal_fail, "no cal_fail")
    check(not seen.lock, "lock asserted")
    start = len(plant.samples)
    await bench.cycles(600)
    after = plant.samples[start:]
    check(all(sample.cal_fail and sample.hold and not sample.lock for sample in after), "sequencer did not stay stopped")
    check(len({sample.band for sample in after}) == 1, "band moved after cal_fail")
    states = {sample.state for sample in after if sample.state is not None}
    check(states == {STOPPED}, f"states {sorted(states)} after cal_fail")
    return f"cal_fail on code {seen.band}, stopped"


async def code_zero(bench, ratio, expected):
    bands, _ = corner("tt", 125e6)
    reference = bands.frequency(0, bands.controls[len(bands.controls) // 2]) * ratio / 32
    bands, parameters = corner("tt", reference)
    band, locked, vctrl = await reach_lock(bench, bands, parameters)
    picks = {sample.band for sample in bench.plant.samples if sample.state == PICK}
    check(picks == {0, 1}, f"pick counted codes {sorted(picks)}, not 0 and 1")
    check(band == expected, f"kept code {band}, expected {expected}")
    return f"reference {reference / 1e6:.3f} MHz, code {band}, lock after {locked * 1e6:.2f} us"


async def held_off(bench):
    bands, parameters = corner("tt", 125e6)
    await reach_lock(bench, bands, parameters)
    plant = bench.plant

    # hold the oscillator 0.25% fast, past the rail's reach
    plant.offset = 0.0025
    start = len(plant.samples)
    await bench.cycles(4000)
    held = plant.samples[start:]
    first_drop = next((index for index, sample in enumerate(held) if not sample.lock), None)
    check(first_drop is not None and first_drop < 1000, "lock held 1000 cycles into the offset")
    longest = run = 0
    for sample in held:
        run = run + 1 if sample.lock else 0
        longest = max(longest, run)
    check(longest < 1000, f"lock held {longest} cycles in a row while off")
    check(any(sample.state == SETTLE for sample in held), "no relock through SETTLE")

    # release: lock must return and hold
    plant.offset = None
    release = len(plant.samples)
    # a band chosen under the fault costs one TRACK time-out before the new search
    limit = TRACK_LIMIT + int(LOCK_LIMIT_S * parameters.reference_hz)
    seen = await bench.until(lambda sample: sample.lock, limit)
    check(seen is not None, f"no relock within {limit} cycles of release")
    relock = (seen.time_s - plant.samples[release].time_s) * 1e6
    start = len(plant.samples)
    await bench.cycles(HELD_CYCLES)
    check(all(sample.lock for sample in plant.samples[start:]), "relock did not hold")
    return f"lock dropped {first_drop} cycles into the offset, longest lock {longest} cycles, relock {relock:.2f} us after release"


async def bank_ignored(bench):
    bands, parameters = corner("tt", 125e6)
    plant = await bench.start(bands, parameters)

    # hold the oscillator on the target whatever the code
    plant.offset = 0.0
    seen = await bench.until(lambda sample: sample.state == SEARCH, 400)
    check(seen is not None, "no search")

    # clear en in the search: RESET must follow once the search has ended
    await bench.register(plant.write(0, 0x00))
    seen = await bench.until(lambda sample: not sample.div_rstb, 2000)
    check(seen is not None, "en low did not reach RESET after the search")

    # search again without auto_relock
    start = len(plant.samples)
    await bench.register(plant.write(0, 0x01))
    seen = await bench.until(lambda sample: sample.cal_fail or sample.lock, 2000)
    check(seen is not None and seen.cal_fail, "no cal_fail")
    await bench.cycles(600)
    after = plant.samples[start:]
    check(not any(sample.lock for sample in after), "lock asserted")
    states = {sample.state for sample in after if sample.state is not None}
    check(not states & {TRACK, LOCKED}, f"tracked a band the oscillator did not follow (states {sorted(states)})")
    last = plant.samples[-300:]
    check(all(sample.cal_fail and sample.hold and sample.state in (STOPPED, None) for sample in last),
          "sequencer did not stop")
    return f"cal_fail on code {seen.band}, stopped, states {sorted(states)}"


async def settled(bench, results):
    bands, parameters = corner("tt", 123e6)
    band, locked, _ = await reach_lock(bench, bands, parameters)
    results["settled_band"] = band
    return f"code {band}, lock after {locked * 1e6:.2f} us"


async def cold_start(bench, results, level):
    bands, parameters = corner("tt", 123e6)
    voltage = {"0 V": 0.0, "0.30 V": 0.30, "vdd - 0.30 V": parameters.vdd - 0.30}[level]
    band, locked, _ = await reach_lock(bench, bands, parameters, voltage, voltage)
    check("settled_band" in results, "no settled start to compare with")
    check(band == results["settled_band"], f"code {band}, settled start chose {results['settled_band']}")
    return f"code {band}, lock after {locked * 1e6:.2f} us"


async def reset_in_search(bench, results):
    bands, parameters = corner("tt", 123e6)
    plant = await bench.start(bands, parameters)
    await bench.until(lambda sample: sample.state == SEARCH, 400)
    await bench.cycles(300)
    check(plant.samples[-1].state == SEARCH, "not in the search when reset")
    bench.dut.rst_n.value = 0
    start = len(plant.samples)
    await bench.cycles(10)
    during = plant.samples[start + 1:]
    check(all(sample.hold and not sample.div_rstb and sample.band == 8 and not sample.lock and not sample.cal_fail
              for sample in during), "outputs in reset are not hold, divider reset, code 8")
    await bench.release()
    limit = int(LOCK_LIMIT_S * parameters.reference_hz)
    seen = await bench.until(lambda sample: sample.lock or sample.cal_fail, limit)
    check(seen is not None and seen.lock, "no lock after the reset")
    check(seen.band == results.get("settled_band"), f"code {seen.band}, settled start chose {results.get('settled_band')}")
    return f"code {seen.band}, lock after {bench.lock_time_s() * 1e6:.2f} us"


async def unused_writes(bench, results):
    bands, parameters = corner("tt", 123e6)
    plant = await bench.start(bands, parameters)
    await bench.cycles(3)

    # reset values
    ctrl = await bench.register(plant.read(0))
    manual = await bench.register(plant.read(1))
    check(ctrl == 0x03, f"ctrl resets to {ctrl:#04x}")
    check(manual == 0x08, f"band_manual resets to {manual:#04x}")

    # writes to read-only and unused addresses
    for address in (2, 3, 4, 5, 6, 7):
        await bench.register(plant.write(address, 0xFF))
    reads = {address: await bench.register(plant.read(address)) for address in range(8)}
    check(all(reads[address] == 0 for address in (5, 6, 7)), f"unused addresses read {reads}")
    check(reads[0] == 0x03 and reads[1] == 0x08, f"writes reached ctrl or band_manual: {reads}")
    check(reads[3] == 8, f"band reads {reads[3]}")
    seen = await bench.until(lambda sample: sample.lock or sample.cal_fail, int(LOCK_LIMIT_S * parameters.reference_hz))
    check(seen is not None and seen.lock, "no lock after the writes")
    check(seen.band == results.get("settled_band"), f"code {seen.band}, settled start chose {results.get('settled_band')}")
    band = await bench.register(plant.read(3))
    count = await bench.register(plant.read(4))
    check(band == seen.band, f"band register reads {band}, bank has {seen.band}")
    check(abs(count * 2 - 256) <= 8, f"count register reads {count}")
    return f"unused read 0, read-only unchanged, code {seen.band}, count register {count}"


async def ctrl_in_search(bench, results):
    bands, parameters = corner("tt", 123e6)
    plant = await bench.start(bands, parameters)
    await bench.until(lambda sample: sample.state == SEARCH, 400)
    manual = results.get("settled_band", 8) + 1
    await bench.register(plant.write(1, manual))
    await bench.register(plant.write(0, 0x07))

    # the running search ignores the write
    seen = await bench.until(lambda sample: sample.lock or sample.cal_fail, int(LOCK_LIMIT_S * parameters.reference_hz))
    check(seen is not None and seen.lock, "no lock after the write")
    check(seen.band == results.get("settled_band"), f"code {seen.band}, settled start chose {results.get('settled_band')}")
    ctrl = await bench.register(plant.read(0))
    check(ctrl == 0x07, f"ctrl reads {ctrl:#04x}")

    # through RESET the manual band takes over
    await bench.register(plant.write(0, 0x06))
    await bench.cycles(4)
    check(plant.samples[-1].hold and not plant.samples[-1].div_rstb, "en low did not reach RESET")
    start = len(plant.samples)
    await bench.register(plant.write(0, 0x07))
    seen = await bench.until(lambda sample: sample.state in (TRACK, STOPPED), 400)
    after = plant.samples[start:]
    check(seen is not None and seen.state == TRACK, "manual band did not go to TRACK")
    check(not any(sample.state in (SEARCH, PICK) for sample in after), "searched with manual_band set")
    check(all(sample.band == manual for sample in after if sample.state in (SETTLE, TRACK)),
          f"bank not on band_manual {manual}")
    return f"search kept code {results.get('settled_band')}, manual code {manual} after RESET"


class Drift:
    """Bands that move from one temperature's runs to the other's as share goes from 0 to 1."""

    def __init__(self, start, end):
        self.start = start
        self.end = end
        self.share = 0.0

    def frequency(self, code, vctrl):
        return (1 - self.share) * self.start.frequency(code, vctrl) + self.share * self.end.frequency(code, vctrl)


def drift_bands(table, source):
    return Bands(tuple(table["codes"]), tuple(table["controls"]), tuple(tuple(row) for row in table["frequencies"]),
                 source)


async def drift(bench, name, index):
    record = json.loads((CASES / f"drift_{name}.json").read_text())
    case = record["cases"][index]
    chosen, running = (drift_bands(case[key], record["source"]) for key in ("chosen", "run"))
    _, parameters = corner(name, case["reference_hz"])
    parameters = dataclasses.replace(parameters, vdd=case["vdd"], vmid=case["chosen"]["hold_level"],
                                     control_high=case["vdd"])

    # choose and lock at the first temperature
    band, locked, start_vctrl = await reach_lock(bench, chosen, parameters)
    check(band == case["code"], f"kept code {band}, the counts should keep code {case['code']}")
    plant = bench.plant

    # move to the other temperature's bands, then hold there
    moving = Drift(chosen, running)
    plant.bands = moving
    start = len(plant.samples)
    for cycle in range(1, DRIFT_CYCLES + 1):
        moving.share = cycle / DRIFT_CYCLES
        await bench.cycles(1)
    await bench.cycles(HELD_CYCLES)
    after = plant.samples[start:]
    low, high = 0.30, parameters.vdd - 0.30
    drop = next((index for index, sample in enumerate(after) if not sample.lock), None)
    check(drop is None, f"code {band}: lock dropped {drop} cycles into the drift, control "
                        f"{min(sample.vctrl for sample in after):.3f} to {max(sample.vctrl for sample in after):.3f} V")
    check(all(sample.band == band for sample in after), "band changed during the drift")
    check(low <= after[-1].vctrl <= high, f"control {after[-1].vctrl:.3f} V outside {low:.2f} to {high:.2f} V")
    return (f"code {band}, lock after {locked * 1e6:.2f} us, control {start_vctrl:.3f} V at "
            f"{case['chosen']['temperature']} C and {after[-1].vctrl:.3f} V at {case['run']['temperature']} C")


def listed():
    cases = []
    for name in CORNERS:
        for reference in REFERENCE_ENDS:
            cases.append((f"target {reference / 1e6:.3f} MHz at {name}",
                          lambda bench, results, name=name, reference=reference: target(bench, name, reference)))
    cases += [
        ("target above the bank (145 MHz, tt)", lambda bench, results: uncovered(bench, 145e6)),
        ("target below the bank (100 MHz, tt)", lambda bench, results: uncovered(bench, 100e6)),
        ("search ends on code 0, keeps code 0", lambda bench, results: code_zero(bench, 0.998, 0)),
        ("search ends on code 0, keeps code 1", lambda bench, results: code_zero(bench, 0.988, 1)),
        ("loop held 0.25% off, then released", lambda bench, results: held_off(bench)),
        ("settled start (123 MHz, tt)", settled),
    ]
    for level in ("0 V", "0.30 V", "vdd - 0.30 V"):
        cases.append((f"start with control and C1 at {level}",
                      lambda bench, results, level=level: cold_start(bench, results, level)))
    cases += [
        ("reset in the middle of the search", reset_in_search),
        ("writes to read-only and unused addresses", unused_writes),
        ("ctrl written during the search", ctrl_in_search),
        ("oscillator held on the target whatever the code, no auto_relock", lambda bench, results: bank_ignored(bench)),
    ]
    for name in CORNERS:
        for index, title in enumerate(drift_titles(name)):
            cases.append((f"{title} at {name}", lambda bench, results, name=name, index=index: drift(bench, name, index)))
    return cases


def drift_titles(name):
    """A title for each drift case of a corner, from its case file."""
    record = json.loads((CASES / f"drift_{name}.json").read_text())
    return [f"band chosen at {case['chosen']['temperature']} C, run at {case['run']['temperature']} C, "
            f"{case['vdd']:.2f} V, {case['reference_hz'] / 1e6:.3f} MHz" for case in record["cases"]]


@cocotb.test()
async def cases(dut):
    """Every case, each a pass or a miss."""
    bench = Bench(dut)
    results = {}
    records = []
    cases = listed()
    for number, (name, case) in enumerate(cases, 1):
        try:
            detail = await case(bench, results)
            passed = True
        except Miss as miss:
            detail, passed = str(miss), False
        except Exception as error:  # a crash is a miss too
            detail, passed = f"{type(error).__name__}: {error}", False
        records.append({"case": name, "passed": passed, "detail": detail})
        print(f"case {number}/{len(cases)} {'pass' if passed else 'FAIL'}: {name}: {detail}", flush=True)
    Path(os.environ["TLINE_RESULTS"]).write_text(json.dumps(records, indent=2) + "\n")


@cocotb.test()
async def lock_from_reset(dut):
    """Reset to lock once, with the given bands and loop."""
    bands = Bands.from_json(os.environ["TLINE_BANDS"])
    parameters = dataclasses.replace(Parameters.from_json(os.environ["TLINE_PARAMETERS"]),
                                     reference_hz=float(os.environ["TLINE_REFERENCE"]))
    bench = Bench(dut)
    await bench.start(bands, parameters)
    limit = int(4 * LOCK_LIMIT_S * parameters.reference_hz)
    seen = await bench.until(lambda sample: sample.lock or sample.cal_fail, limit)
    record = {"lock": bool(seen is not None and seen.lock), "cal_fail": bool(seen is not None and seen.cal_fail)}
    if record["lock"]:
        record["lock_time_s"] = bench.lock_time_s()
        record["band"] = seen.band
        record["vctrl"] = seen.vctrl

    # every code that the search and the pick drove, with the controls it was taken at
    record["spans"] = {str(code): list(span) for code, span in sorted(bench.plant.spans.items())}
    print(f"lock run: {record}", flush=True)
    Path(os.environ["TLINE_RESULTS"]).write_text(json.dumps(record) + "\n")
