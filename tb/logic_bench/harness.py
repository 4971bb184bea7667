"""Logic harness: reference clock, divider, APB3 and pins"""

import json
import os
import time as clock_time

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, First, ReadOnly, RisingEdge, Timer, ValueChange

from arkspread import model
import replay
from plant import HIGH_PERIODS, REFERENCE_PERIOD, Codes, thermometer

FS = 1e-15
REFERENCE_FS = 10_000_000

# register addresses
CONTROL, FREQUENCY, TRAINING, SPREAD = 0x00, 0x04, 0x08, 0x0C
ACQUIRE_GAINS, TRACK_GAINS, DTC_GAINS, BRANCH_GAINS = 0x10, 0x14, 0x18, 0x1C
PRESET, LOCK, TRIM_RULE, GAIN_PRESETS, MONITOR_LIMITS = 0x20, 0x24, 0x28, 0x2C, 0x30
STATUS, MONITOR, MEASURED, SEARCH, FINE_LMS, BRANCH_LMS = 0x40, 0x44, 0x48, 0x4C, 0x50, 0x54

LOCKED, FAILED, ACQUIRE = 10, 15, 5


class BenchError(RuntimeError):
    """The bench cannot go on: an unknown value, a refused legal write, a clock out of order."""


def say(message):
    print(f"logic bench: {message}", flush=True)


def value_of(handle):
    value = handle.value
    try:
        return int(value)
    except ValueError:
        raise BenchError(f"{handle._path} is unknown ({value})") from None


def control_word(enable=True, preset=False, spread=False, bias_wait=32, clear=False):
    return int(enable) | int(preset) << 1 | int(spread) << 2 | int(clear) << 4 | bias_wait << 8


def settings(belief, n=model.PRODUCT_N, preset=None, lock_count=64, fine_offset=32):
    """Register writes, as (address, word), made from the block figures the user believes."""
    period = 1 / (n * model.REFERENCE_HZ)
    fine_gain = round(period / belief.fine_dtc_lsb_s * 16)
    dco_gain = round(model.REFERENCE_HZ / belief.fine_hz_per_code[16] * 16)
    tdc_gain = round(belief.tadr_gain * belief.fine_dtc_lsb_s / belief.tdc_lsb_s * 4096)
    writes = [
        (FREQUENCY, model.word_of(n)),
        (DTC_GAINS, fine_offset << 16 | fine_gain),
        (BRANCH_GAINS, fine_gain << 16 | fine_gain),
        (GAIN_PRESETS, tdc_gain << 16 | dco_gain),
        (LOCK, 10 << 16 | lock_count),
    ]
    if preset is not None:
        band, code = preset
        ratio = dco_gain * (1 << 24) // (tdc_gain * fine_gain)
        writes += [
            (PRESET, 1 << 31 | code << 16 | 8 << 8 | band),
            (ACQUIRE_GAINS, (205 * ratio >> 16) << 16 | 6554 * ratio >> 16),
        ]
    return writes


class Status:
    FIELDS = {"state": (0, 4), "failure": (4, 4), "lock": (8, 1), "lol": (9, 1), "refused": (10, 1),
              "fine_end": (11, 1), "mean_flag": (12, 1), "square_flag": (13, 1), "lms_failed": (14, 1),
              "ref_stopped": (15, 1), "dco_stopped": (16, 1)}

    def __init__(self, word):
        self.word = word
        for name, (low, width) in self.FIELDS.items():
            setattr(self, name, word >> low & ((1 << width) - 1))


class Harness:
    """The logic with the plant closed around it, one run at a time."""

    def __init__(self, dut):
        self.dut = dut
        self.clock = None
        self.origin = 0
        self.plant = None
        self.comparisons = []
        self.pins = []
        self.lock_fb_rises = 0
        self.fb_running = False
        self.fb_last = None
        self.generation = 0
        self.outputs = [dut.modulus, dut.coarse, dut.sign, dut.fine_dtc, dut.dco_fine, dut.band,
                        dut.trim, dut.trim_mode]
        self.ready = dut.core.ready
        self.states = []
        self.recorder = None    # handles to sample after every clk_fb rise, when set
        self.trace = []

    # time
    def now(self):
        return (get_sim_time("fs") - self.origin) * FS

    def _until(self, time):
        steps = round(time / FS) + self.origin - get_sim_time("fs")
        if steps <= 0:
            raise BenchError(f"edge at {time:.4e} s is already past")
        return steps

    async def cycles(self, count):
        await Timer(count * REFERENCE_FS, "fs")

    # runs
    async def begin(self, plant, writes, control):
        dut = self.dut
        await self.end()
        dut.rst.value = 1
        dut.ref_clk.value = 0
        dut.clk_fb.value = 0
        dut.q.value = thermometer(0)
        dut.ramp_time.value = 0
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        await Timer(20, "ns")

        # ref_clk rises at the run's origin
        self.origin = get_sim_time("fs")
        self.clock = Clock(dut.ref_clk, REFERENCE_FS, "fs", impl="gpi")
        self.clock.start()
        self.plant = plant
        self.comparisons = []
        self.pins = []
        self.lock_fb_rises = 0
        self.fb_last = None
        self.states = [(0.0, value_of(dut.steps.state))]
        self.trace = []
        await Timer(25, "ns")
        dut.rst.value = 0
        self.fb_running = True
        self.generation += 1
        for task in (self._divider, self._watch, self._watch_lock_fb, self._watch_state):
            cocotb.start_soon(task(self.generation))
        await self.cycles(2)
        for address, word in writes:
            await self.write(address, word)
        await self.write(CONTROL, control)

    async def end(self):
        # Tasks of the run see the new generation and return at their next wake.
        self.generation += 1
        self.fb_running = False
        if self.clock is not None:
            self.clock.stop()
            self.clock = None

    def stop_reference(self):
        stop = self.now()
        self.plant.stop_reference(stop)
        self.clock.stop()
        self.clock = None
        return self.plant.last_reference_edge()

    def stop_divider(self):
        self.fb_running = False

    # divider, comparisons and the TDC word
    def _codes(self):
        return Codes(*(value_of(handle) for handle in self.outputs))

    async def _divider(self, generation):
        dut = self.dut
        while value_of(dut.bias_en) != 1:
            await RisingEdge(dut.bias_en)
            if generation != self.generation:
                return
        if self.plant.dead:
            return
        self.plant.previous = self._codes()
        time = self.now() + 1e-9
        pending = None
        while True:
            await Timer(self._until(time), "fs")
            if not self.fb_running or generation != self.generation:
                return
            dut.clk_fb.value = 1
            self.fb_last = time
            await Timer(500_000, "fs")
            if pending is not None:
                dut.q.value, dut.ramp_time.value = pending
            if self.recorder is not None:
                self.trace.append(replay.sample(self.recorder))
            comparison, following = self.plant.edge(time, self._codes(), value_of(self.ready))
            self.comparisons.append(comparison)
            pending = (thermometer(comparison.error), comparison.ramp)
            await Timer(self._until(time + HIGH_PERIODS * comparison.period), "fs")
            if generation != self.generation:
                return
            dut.clk_fb.value = 0
            time = following

    async def _watch(self, generation):
        dut = self.dut
        while True:
            await First(ValueChange(dut.lock), ValueChange(dut.lol))
            if generation != self.generation:
                return
            self.pins.append((self.now(), value_of(dut.lock), value_of(dut.lol)))

    async def _watch_state(self, generation):
        while True:
            await ValueChange(self.dut.steps.state)
            if generation != self.generation:
                return
            self.states.append((self.now(), value_of(self.dut.steps.state)))

    async def _watch_lock_fb(self, generation):
        while True:
            await RisingEdge(self.dut.lock_fb)
            if generation != self.generation:
                return
            self.lock_fb_rises += 1

    def pin_rose(self, name, after=0.0):
        """Time the lock or lol pin first rose after a time, else None."""
        column = 1 if name == "lock" else 2
        for entry in self.pins:
            if entry[0] >= after and entry[column]:
                return entry[0]
        return None

    async def wait_pin(self, name, cycles):
        """Wait up to cycles reference periods for a pin to be high; return the time it rose."""
        handle = getattr(self.dut, name)
        if value_of(handle):
            return self.now()
        rise = RisingEdge(handle)
        fired = await First(rise, Timer(cycles * REFERENCE_FS, "fs"))
        return self.now() if fired is rise else None

    # APB3
    async def access(self, write, address, data=0):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.psel.value = 1
        dut.pwrite.value = int(write)
        dut.paddr.value = address
        dut.pwdata.value = data
        await RisingEdge(dut.ref_clk)
        await FallingEdge(dut.ref_clk)
        dut.penable.value = 1
        await ReadOnly()
        read, refused = value_of(dut.prdata), value_of(dut.pslverr)
        await RisingEdge(dut.ref_clk)
        await FallingEdge(dut.ref_clk)
        dut.psel.value = 0
        dut.penable.value = 0
        return read, refused

    async def write(self, address, data, refusal=False):
        _, refused = await self.access(True, address, data)
        if refused and not refusal:
            raise BenchError(f"write of {data:#x} to {address:#04x} was refused")
        return refused

    async def read(self, address):
        word, _ = await self.access(False, address)
        return word

    async def status(self):
        return Status(await self.read(STATUS))

    async def wait_state(self, states, cycles, every=64):
        """Poll STATUS until the state is one of states or cycles have passed; return the last."""
        start = self.now()
        last = None
        while True:
            status = await self.status()
            if status.state != last:
                say(f"  {self.now() * 1e6:8.2f} us  state {status.state}"
                    + (f", failure {status.failure}" if status.state == FAILED else ""))
                last = status.state
            if status.state in states or self.now() - start > cycles * REFERENCE_PERIOD:
                return status
            await self.cycles(every)

    def errors_after(self, time):
        return [comparison.error for comparison in self.comparisons if comparison.time >= time]


class Report:
    """Checks and figures of one case, written as one JSON line when the case finishes."""

    def __init__(self, name):
        self.name = name
        self.checks = []
        self.figures = {}
        self.started = clock_time.process_time()
        say(f"case {name}")

    def check(self, passed, what):
        passed = bool(passed)
        self.checks.append([what, passed])
        say(f"  {'pass' if passed else 'MISS'}  {what}")
        return passed

    def figure(self, name, value):
        self.figures[name] = float(value)
        say(f"  figure {name} is {value:.4g}")

    def write(self):
        path = os.environ.get("LOGIC_RESULTS", "logic_results.jsonl")
        with open(path, "a") as results:
            results.write(json.dumps({"case": self.name, "checks": self.checks, "figures": self.figures}) + "\n")
        failed = sum(1 for _, passed in self.checks if not passed)
        say(f"case {self.name} done: {len(self.checks) - failed} of {len(self.checks)} checks pass, "
            f"{clock_time.process_time() - self.started:.1f} CPU s")
