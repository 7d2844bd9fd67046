import math

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

PERIOD_US = 10
VWH = 0.945
VWL = 0.855
HYSTERESIS = 0.002
CLOCKS_TO_PASS = 87
CODES = range(16)


def clocks_to_done(code):
    """Clocks from TM rising to DONE when `code` is the first one to fail."""
    return 2 + 4 + 5 * (code + 1) + 1


def sample_edge(code):
    """Clock edge, counted from TM rising, at which the window seen by `code` is captured."""
    return 9 + 5 * code


# SINK, REGULATOR AND WINDOW MODEL
class Plant:
    sink_unit_ua = 12.5
    nominal_v = 0.905
    output_resistance_kohm = 0.1    # load regulation, mV/uA
    low_v = 0.800
    high_v = 0.990

    def __init__(self, dut, failing=(), high=(), tau_us=2.0, undershoot_v=0.0):
        self.dut = dut
        self.failing = set(failing)
        self.high = set(high)
        self.tau_us = tau_us
        self.undershoot_v = undershoot_v
        self.outage = False
        self.code = 0
        self.start_v = self.target(0)
        self.changed_us = get_sim_time("us")
        self.okh = 1
        self.okl = 1
        dut.OKH.value = 1
        dut.OKL.value = 1

    def target(self, code):
        if code in self.failing:
            return self.high_v if code in self.high else self.low_v
        return self.nominal_v - self.output_resistance_kohm * 1e-3 * self.sink_unit_ua * code

    def vout(self):
        if self.outage:
            return self.low_v
        elapsed = get_sim_time("us") - self.changed_us
        return self.target(self.code) + (self.start_v - self.target(self.code)) * math.exp(-elapsed / self.tau_us)

    def update(self):
        bits = str(self.dut.CODE.value)
        code = int(bits, 2) if set(bits) <= {"0", "1"} else 0
        if code != self.code:
            self.start_v = self.vout()
            if self.undershoot_v:
                self.start_v = self.target(code) - self.undershoot_v
            self.code = code
            self.changed_us = get_sim_time("us")
        vout = self.vout()
        if vout > VWH + HYSTERESIS / 2:
            self.okh = 0
        elif vout < VWH - HYSTERESIS / 2:
            self.okh = 1
        if vout < VWL - HYSTERESIS / 2:
            self.okl = 0
        elif vout > VWL + HYSTERESIS / 2:
            self.okl = 1
        self.dut.OKH.value = self.okh
        self.dut.OKL.value = self.okl

    async def run(self, step_us=0.5):
        while True:
            self.update()
            await Timer(step_us, unit="us")


# HELPERS
def outputs(dut):
    """CODE, PASS, DONE and FAIL as integers; any unknown bit fails the test."""
    values = {}
    for name in ("CODE", "PASS", "DONE", "FAIL"):
        bits = str(getattr(dut, name).value)
        assert set(bits) <= {"0", "1"}, f"{name} is {bits} at {get_sim_time('us')} us"
        values[name] = int(bits, 2)
    return values


async def start(dut, plant=None, **model):
    """Clock running, TM low for three clocks, outputs cleared; returns the plant."""
    dut.TM.value = 0
    dut.OKH.value = 1
    dut.OKL.value = 1
    cocotb.start_soon(Clock(dut.CLK, PERIOD_US, unit="us").start())
    plant = plant or Plant(dut, **model)
    cocotb.start_soon(plant.run())
    for _ in range(3):
        await RisingEdge(dut.CLK)
    await ReadOnly()
    assert outputs(dut) == {"CODE": 0, "PASS": 0, "DONE": 0, "FAIL": 0}
    return plant


async def raise_tm(dut):
    """TM rises halfway between two clock edges."""
    await RisingEdge(dut.CLK)
    await Timer(PERIOD_US / 2, unit="us")
    dut.TM.value = 1
    return get_sim_time("us")


async def run_to_done(dut, limit=120):
    """Counts rising edges after TM rises until DONE; checks the outputs at every edge."""
    history = []
    for edge in range(1, limit + 1):
        await RisingEdge(dut.CLK)
        await ReadOnly()
        values = outputs(dut)
        history.append(values)
        if values["DONE"]:
            return edge, values, history
    raise AssertionError(f"DONE not asserted within {limit} clocks")


def check_steps(history, last_code):
    """Each code from 0 to the last is held for a whole slot, in order."""
    codes = [values["CODE"] for values in history]
    for code in range(last_code + 1):
        held = [edge for edge, value in enumerate(codes, start=1) if value == code]
        first = 1 if code == 0 else 6 + 5 * code
        last = len(codes) if code == last_code else 10 + 5 * code
        assert held == list(range(first, last + 1)), f"code {code} held at edges {held}"
    assert max(codes) == last_code


# CLEAN PASS
@cocotb.test()
async def clean_pass(dut):
    await start(dut)
    await raise_tm(dut)
    clocks, values, history = await run_to_done(dut)
    assert clocks == CLOCKS_TO_PASS, f"PASS after {clocks} clocks"
    assert values == {"CODE": 15, "PASS": 1, "DONE": 1, "FAIL": 0}
    assert all(not step["PASS"] and not step["DONE"] for step in history[:-1])
    check_steps(history, 15)

    for _ in range(20):
        await RisingEdge(dut.CLK)
        await ReadOnly()
        assert outputs(dut) == values


# FIRST FAILING CODE
@cocotb.test()
@cocotb.parametrize(code=list(CODES))
async def first_fail(dut, code):
    # Odd codes push VOUT above the window and even codes below it. From code 8 on, every later
    # code fails too, as at a drive limit; before it only the one code fails.
    failing = set(range(code, 16)) if code >= 8 else {code, 15}
    high = {c for c in failing if c % 2}
    await start(dut, failing=failing, high=high)
    await raise_tm(dut)
    clocks, values, history = await run_to_done(dut)
    assert values == {"CODE": code, "PASS": 0, "DONE": 1, "FAIL": code}, f"{values}"
    assert clocks == clocks_to_done(code), f"DONE after {clocks} clocks"
    check_steps(history, code)

    for _ in range(20):
        await RisingEdge(dut.CLK)
        await ReadOnly()
        assert outputs(dut) == values


# SETTLING WITHIN THE SLOT
@cocotb.test()
async def late_settling(dut):
    # Every code change throws VOUT 100 mV below its new target, and it re-enters the window
    # at most 28 us later: the sample, taken 30 us after the change, must still pass.
    reenter_us = 28.0
    margin = Plant.nominal_v - 15 * Plant.sink_unit_ua * Plant.output_resistance_kohm * 1e-3 - VWL
    tau_us = reenter_us / math.log(0.1 / (margin - HYSTERESIS / 2))
    await start(dut, tau_us=tau_us, undershoot_v=0.1)
    await raise_tm(dut)
    clocks, values, _ = await run_to_done(dut)
    assert values == {"CODE": 15, "PASS": 1, "DONE": 1, "FAIL": 0}, f"{values}"
    assert clocks == CLOCKS_TO_PASS


@cocotb.test()
async def settling_past_sample(dut):
    # The same regulator re-entering 32 us after the change is out of the window at the sample
    # of code 1, the first code that follows a change.
    reenter_us = 32.0
    margin = Plant.nominal_v - Plant.sink_unit_ua * Plant.output_resistance_kohm * 1e-3 - VWL
    tau_us = reenter_us / math.log(0.1 / (margin - HYSTERESIS / 2))
    await start(dut, tau_us=tau_us, undershoot_v=0.1)
    await raise_tm(dut)
    clocks, values, _ = await run_to_done(dut)
    assert values == {"CODE": 1, "PASS": 0, "DONE": 1, "FAIL": 1}, f"{values}"


# TM DROPPED AND RAISED AGAIN
@cocotb.test()
@cocotb.parametrize(drop_edge=[1, 4, 40, 86, 100])
async def tm_drop(dut, drop_edge):
    # Edge 86 leaves the controller in its judging state, and at edge 100 a failed run has ended.
    plant = await start(dut, failing={15})
    await raise_tm(dut)
    for _ in range(drop_edge):
        await RisingEdge(dut.CLK)
    await Timer(3, unit="us")
    dut.TM.value = 0
    await ReadOnly()
    assert outputs(dut) == {"CODE": 0, "PASS": 0, "DONE": 0, "FAIL": 0}

    for _ in range(4):
        await RisingEdge(dut.CLK)
        await ReadOnly()
        assert outputs(dut) == {"CODE": 0, "PASS": 0, "DONE": 0, "FAIL": 0}

    plant.failing = set()
    await raise_tm(dut)
    clocks, values, _ = await run_to_done(dut)
    assert clocks == CLOCKS_TO_PASS, f"PASS after {clocks} clocks on the rerun"
    assert values == {"CODE": 15, "PASS": 1, "DONE": 1, "FAIL": 0}, f"{values}"


# WINDOW CHANGING NEAR A SAMPLE
OFFSETS_US = [-9.99, -5.0, -0.5, -0.01, 0.0, 0.01, 0.5, 5.0, 9.99]
NEAR_CODE = 7


def edge_time(tm_us, edge, offset_us=0.0):
    """Time of a rising edge counted from TM, which rises halfway between two edges."""
    return tm_us + (edge - 0.5) * PERIOD_US + offset_us


async def set_outage(plant, at_us, value):
    await Timer(round(at_us - get_sim_time("us"), 2), unit="us")
    plant.outage = value
    plant.update()


def expect(offset_us, before, after):
    if offset_us < 0:
        return [before]
    if offset_us > 0:
        return [after]
    return [before, after]


@cocotb.test()
@cocotb.parametrize(offset_us=OFFSETS_US)
async def window_leaves_near_sample(dut, offset_us):
    # VOUT drops out of the window near the edge that captures the sample of code 7 and stays
    # out. Before that edge code 7 fails; after it code 7 passes and code 8 fails.
    plant = await start(dut)
    tm_us = await raise_tm(dut)
    leave_us = edge_time(tm_us, sample_edge(NEAR_CODE), offset_us)
    cocotb.start_soon(set_outage(plant, leave_us, True))
    _, values, _ = await run_to_done(dut)
    assert values["PASS"] == 0 and values["DONE"] == 1, f"{values}"
    assert values["FAIL"] in expect(offset_us, NEAR_CODE, NEAR_CODE + 1), f"{values}"
    assert values["CODE"] == values["FAIL"]


@cocotb.test()
@cocotb.parametrize(offset_us=OFFSETS_US)
async def window_returns_near_sample(dut, offset_us):
    # VOUT leaves the window just after the sample of code 6 is captured and returns near the
    # edge that captures the sample of code 7. Before that edge the run passes; after it code 7
    # fails.
    plant = await start(dut)
    tm_us = await raise_tm(dut)
    leave_us = edge_time(tm_us, sample_edge(NEAR_CODE - 1), 1.0)
    return_us = edge_time(tm_us, sample_edge(NEAR_CODE), offset_us)
    cocotb.start_soon(set_outage(plant, leave_us, True))
    cocotb.start_soon(set_outage(plant, return_us, False))
    clocks, values, _ = await run_to_done(dut)
    passed = {"CODE": 15, "PASS": 1, "DONE": 1, "FAIL": 0}
    failed = {"CODE": NEAR_CODE, "PASS": 0, "DONE": 1, "FAIL": NEAR_CODE}
    assert values in expect(offset_us, passed, failed), f"{values}"
    assert clocks == (CLOCKS_TO_PASS if values["PASS"] else clocks_to_done(NEAR_CODE))
