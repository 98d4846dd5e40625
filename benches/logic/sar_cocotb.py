"""Trim SAR against its reference model."""

import json
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from mast_quiet.sar import BITS, SarTrim, search

PERIOD_US = 20
CODES = range(1 << BITS)
SEARCH_PERIODS = BITS + 3

RESULTS = {}


def level(handle):
    """The signal's value as an integer, or None while any bit is x or z."""
    text = str(handle.value)
    if not text or set(text) - {"0", "1"}:
        return None
    return int(text, 2)


class Bench:
    """Drives the SAR with a comparator that decides its own code against a target, beside the model."""

    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.model = SarTrim()
        self.target = 0
        self.start = 0
        self.in_reset = False
        self.mismatches = 0
        self.tried = []

    def miss(self, what):
        self.mismatches += 1
        self.dut._log.error("%s: %s", self.name, what)

    def compare(self, when):
        trim, done = level(self.dut.trim), level(self.dut.done)
        expected = (self.model.trim, int(self.model.done))
        if (trim, done) != expected:
            self.miss(f"{when}: trim, done = {trim}, {done}, model {expected[0]}, {expected[1]}")

    async def power_up(self):
        self.dut.rst_n.value = 0
        self.dut.start.value = 0
        self.dut.cmp.value = 0
        Clock(self.dut.clk, PERIOD_US, unit="us").start(start_high=True)
        self.in_reset = True
        await Timer(1, unit="ns")
        self.model.reset()
        self.compare("power-up reset")

    async def period(self, start=None, reset=None):
        """One clock period from the rising edge: comparator decision, inputs, then the falling edge."""
        await RisingEdge(self.dut.clk)

        # decide on the code that the SAR drives, a little after the edge
        await Timer(1, unit="us")
        code = level(self.dut.trim)
        if code is None:
            self.miss("trim unknown at the comparator's edge")
            above = 0
        else:
            above = int(code > self.target)
        self.dut.cmp.value = above

        # apply start and reset between the edges
        if start is not None:
            self.start = start
            self.dut.start.value = start
        if reset is not None and reset != self.in_reset:
            self.in_reset = reset
            self.dut.rst_n.value = int(not reset)
            if reset:
                await Timer(1, unit="ns")
                self.model.reset()
                self.compare("reset asserted mid-period")

        # step the model on the same falling edge
        await FallingEdge(self.dut.clk)
        if self.model.trial and not self.in_reset:
            self.tried.append(code)
        if self.in_reset:
            self.model.reset()
        else:
            self.model.falling_edge(self.start, above)
        await ReadOnly()
        self.compare(f"falling edge, target {self.target}")

    async def search(self, target, periods=SEARCH_PERIODS, held=False):
        """A whole search started by a one-period pulse, or with start held high."""
        self.target = target
        self.tried = []
        await self.period(start=1)
        for index in range(periods - 1):
            await self.period(start=1 if held else 0)
        self.check_result()

    def check_result(self):
        expected, tried = search(lambda code: code > self.target)
        if level(self.dut.done) != 1:
            self.miss(f"no done after the search for target {self.target}")
        if level(self.dut.trim) != expected:
            self.miss(f"target {self.target}: final code {level(self.dut.trim)}, model {expected}")
        if self.tried != tried:
            self.miss(f"target {self.target}: codes tried {self.tried}, model {tried}")

    def record(self):
        RESULTS[self.name] = self.mismatches
        path = os.environ.get("SAR_RESULTS")
        if path:
            Path(path).write_text(json.dumps(RESULTS, indent=1) + "\n")
        self.dut._log.info("%s: %d mismatches", self.name, self.mismatches)
        assert self.mismatches == 0, f"{self.mismatches} mismatches against the model"


@cocotb.test()
async def every_target(dut):
    bench = Bench(dut, "every_target")
    await bench.power_up()
    await bench.period(reset=False)

    # search each target code in turn, each started by a fresh pulse
    for target in CODES:
        dut._log.info("target %d", target)
        await bench.search(target)
    bench.record()


@cocotb.test()
async def reset_mid_search(dut):
    bench = Bench(dut, "reset_mid_search")
    await bench.power_up()
    await bench.period(reset=False)

    # reset after each number of decisions, then search again from a pulse
    for decisions in range(1, BITS + 1):
        for target in (5, 22):
            dut._log.info("reset after %d decisions, target %d", decisions, target)
            bench.target = target
            await bench.period(start=1)
            for index in range(decisions):
                await bench.period(start=0)
            if level(dut.done) == 1 and decisions < BITS:
                bench.miss(f"done after {decisions} decisions")
            await bench.period(reset=True)
            await bench.period(reset=False)
            await bench.search(target)

    # reset with start held high, which begins a search on release
    bench.target = 13
    await bench.period(start=1)
    await bench.period()
    await bench.period(reset=True)
    bench.tried = []
    await bench.period(reset=False)
    for index in range(SEARCH_PERIODS):
        await bench.period()
    bench.check_result()
    bench.record()


@cocotb.test()
async def start_held_high(dut):
    bench = Bench(dut, "start_held_high")
    await bench.power_up()
    await bench.period(reset=False)

    # one search only while start stays high
    await bench.search(9, held=True)
    code = level(dut.trim)
    for index in range(10):
        await bench.period(start=1)
        if level(dut.trim) != code or level(dut.done) != 1:
            bench.miss("the code moved with start held high after done")
    bench.record()


@cocotb.test()
async def start_pulsed_twice(dut):
    bench = Bench(dut, "start_pulsed_twice")
    await bench.power_up()
    await bench.period(reset=False)

    # a second pulse during the search is ignored
    for target in (0, 19, 31):
        bench.target = target
        bench.tried = []
        await bench.period(start=1)
        await bench.period(start=0)
        await bench.period(start=1)
        for index in range(SEARCH_PERIODS - 3):
            await bench.period(start=0)
        bench.check_result()

    # two pulses after done give two whole searches
    for target in (26, 3):
        await bench.search(target)
    bench.record()
