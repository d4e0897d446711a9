# Loop plant around tline_ctrl

import collections

import cocotb
from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from tline.edges import PhaseDetector, continued_phase, divider_edges
from tline.model import Loop

FEMTO = 1e-15
START_CODE = 8
STATUS = 2


def handle(dut, name):
    """A port of the logic; ref is an escaped name because it is a SystemVerilog keyword."""
    for candidate in (name, f"\\{name} "):
        try:
            return dut._id(candidate, extended=False)
        except (AttributeError, KeyError):
            continue
    raise AttributeError(f"tline_ctrl has no port {name}")


class Sample:
    """What the plant saw in one reference cycle."""
    __slots__ = ("time_s", "lock", "cal_fail", "hold", "div_rstb", "band", "state", "vctrl", "frequency_hz")

    def __init__(self, **values):
        for key, value in values.items():
            setattr(self, key, value)


class Plant:
    """Closes the logic's loops around the sampled loop model, one reference cycle at a time."""

    def __init__(self, dut, bands, parameters, reference_hz, vctrl=None, vzero=None):
        self.dut = dut
        self.ref = handle(dut, "ref")
        self.bands = bands
        self.parameters = parameters
        self.reference_hz = reference_hz
        self.period_s = 1.0 / reference_hz
        self.code = START_CODE
        self.offset = None

        # lowest and highest control at which each code's frequency was taken
        self.spans = {}
        start = parameters.vmid
        self.loop = Loop(parameters, self._oscillator,
                         start if vctrl is None else vctrl, start if vzero is None else vzero)
        self.detector = PhaseDetector()
        self.divider_phase = 0.5
        self.divider_origin = 0.0
        self.dividing = False
        self.feedback = collections.deque()
        self.time_s = 0.0
        self.origin_fs = None
        self.samples = []
        self.operations = collections.deque()
        self.cycles = 0

    # oscillator, unless a fault holds it off its target
    def _oscillator(self, vctrl):
        low, high = self.spans.get(self.code, (vctrl, vctrl))
        self.spans[self.code] = (min(low, vctrl), max(high, vctrl))
        return self.bands.frequency(self.code, vctrl)

    def oscillator_hz(self):
        if self.offset is not None:
            return self.reference_hz * self.parameters.divide * (1.0 + self.offset)
        return self.loop.frequency

    # register port, one operation a reference cycle
    def write(self, address, data):
        operation = {"address": address, "data": data, "write": True, "done": False, "value": None}
        self.operations.append(operation)
        return operation

    def read(self, address):
        operation = {"address": address, "data": 0, "write": False, "done": False, "value": None}
        self.operations.append(operation)
        return operation

    async def _wait(self, delay_fs):
        if delay_fs > 0:
            await Timer(delay_fs, unit="fs")

    def _now_s(self):
        return (get_sim_time("fs") - self.origin_fs) * FEMTO

    async def _until(self, time_s):
        target = self.origin_fs + round(time_s / FEMTO)
        await self._wait(target - get_sim_time("fs"))

    def start(self):
        self.dut.rst_n.value = 1
        self.dut.reg_we.value = 0
        self.dut.reg_addr.value = STATUS
        self.dut.reg_wdata.value = 0
        self.dut.div_clk.value = 0
        self.ref.value = 0
        return cocotb.start_soon(self.run())

    async def run(self):
        self.origin_fs = get_sim_time("fs")
        pending = None
        while True:
            start_s = self.time_s
            stop_s = start_s + self.period_s

            # logic outputs, settled since the last reference edge
            hold = int(self.dut.hold.value)
            div_rstb = int(self.dut.div_rstb.value)
            self.code = int(self.dut.band.value)
            status = int(self.dut.reg_rdata.value) if pending is None else None
            frequency = self.oscillator_hz()

            # divider: stopped in reset, restarts low
            if not div_rstb:
                self.dividing = False
                self.divider_phase = 0.5
                rises, falls = [], []
            else:
                if not self.dividing:
                    self.divider_phase = 0.5
                    self.divider_origin = self.loop.phase - 0.5 * self.parameters.divide
                self.dividing = True
                rises, falls, self.divider_phase = divider_edges(
                    self.divider_phase, frequency, self.parameters.divide, start_s, self.period_s)

            # phase detector on the delayed feedback
            self.feedback.extend(rise + self.parameters.delay_s for rise in rises)
            feedback = []
            while self.feedback and self.feedback[0] < stop_s:
                feedback.append(self.feedback.popleft())
            error = self.detector.window([start_s], feedback, start_s, stop_s)

            self.samples.append(Sample(
                time_s=start_s, lock=int(self.dut.lock.value), cal_fail=int(self.dut.cal_fail.value),
                hold=hold, div_rstb=div_rstb, band=self.code,
                state=None if status is None else (status >> 2) & 7,
                vctrl=self.loop.vctrl, frequency_hz=frequency))

            # drive this cycle's edges
            events = [(start_s, "ref", 1), (start_s + self.period_s / 2, "ref", 0)]
            events += [(time, "div", 1) for time in rises] + [(time, "div", 0) for time in falls]
            events.sort(key=lambda event: event[0])
            for time, name, value in events:
                await self._until(time)
                if name == "ref":
                    self.ref.value = value
                    if value == 0:
                        pending = self._register_port(pending)
                else:
                    self.dut.div_clk.value = value

            # the model integrates the oscillator's phase over the cycle; a held-off oscillator keeps its own
            self.loop.cycle(error, bool(hold), self.period_s)
            if self.dividing and self.offset is None:
                self.divider_phase = continued_phase(
                    (self.loop.phase - self.divider_origin) / self.parameters.divide, self.divider_phase)
            elif self.dividing:
                self.divider_origin = self.loop.phase - self.divider_phase * self.parameters.divide
            self.time_s = stop_s
            self.cycles += 1
            await self._until(stop_s)

    def _register_port(self, pending):
        """On the falling reference edge: finish the last operation and set up the next."""
        if pending is not None:
            if not pending["write"]:
                pending["value"] = int(self.dut.reg_rdata.value)
            pending["done"] = True
        if self.operations:
            operation = self.operations.popleft()
            self.dut.reg_addr.value = operation["address"]
            self.dut.reg_wdata.value = operation["data"]
            self.dut.reg_we.value = 1 if operation["write"] else 0
            return operation
        self.dut.reg_addr.value = STATUS
        self.dut.reg_we.value = 0
        return None
