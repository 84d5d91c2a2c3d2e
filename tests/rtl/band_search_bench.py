# ---------------------------------------------------------------------------
# band_search_bench.py    band search on synthetic curves against the rule
# ---------------------------------------------------------------------------
import math

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

from model import band_rule
from tests.logic.harness import ADDR_N, STEP_BAND, STEP_CODE, T_REF_PS, thermometer, write_register

T_REF = 1 / band_rule.F_REF
# the SSA's wait, its readiness windows and band search, twice for the retry
CYCLES = 24000

# Top and floor frequencies of bands 0 to 3 in GHz. The counts at N = 16 are
# 64 f / 5 GHz, at N = 10 64 f / 3.125 GHz.
TT_LIKE   = ([3.60, 4.642, 5.90, 7.50], [1.95, 2.40, 3.10, 4.05])
SLOW_LIKE = ([2.60, 3.30, 4.20, 5.45], [1.35, 1.70, 2.20, 2.85])
FAST_LIKE = ([4.60, 5.80, 7.40, 9.60], [2.76, 3.30, 4.30, 5.60])
NONE_HIGH = ([2.60, 3.30, 4.20, 4.90], [1.35, 1.70, 2.20, 2.85])
FAST_LOW  = ([4.60, 5.80, 7.40, 9.60], [3.10, 3.30, 4.30, 5.60])

# Decisive cases: every count at least 1.5 from its threshold.
DECISIVE = [
    ("tt_like_n16",   16, TT_LIKE),
    ("tt_like_n10",   10, TT_LIKE),
    ("tt_like_n12",   12, TT_LIKE),
    ("slow_like_n16", 16, SLOW_LIKE),
    ("slow_like_n11", 11, SLOW_LIKE),
    ("fast_like_n10", 10, FAST_LIKE),
    ("fast_like_n16", 16, FAST_LIKE),
    ("none_reaches",  16, NONE_HIGH),
    ("floor_too_fast", 10, FAST_LOW),
]

# Band 1's top at N = 14 counts 67.5, so outq's phase decides between bands
# 1 and 2. Band 0's floor at N = 10 counts 60.5, between band 0 and a failed
# search.
AMBIGUOUS = [("tt_like_n14_top", 14, ([3.60, 4.6143, 5.90, 7.50], [1.95, 2.40, 3.10, 4.05]), {1, 2}),
             ("fast_like_n10_floor", 10, ([4.60, 5.80, 7.40, 9.60], [2.9541, 3.30, 4.30, 5.60]), {0, None})]
PHASES    = [k / 8 for k in range(8)]


def frequency_hz(curve, band, code, search):
    """Linear in code between a band's floor and top codes."""
    tops, floors = curve
    floor_code, top_code = search.codes(band)
    share = (code - floor_code) / (top_code - floor_code)
    return 1e9 * (floors[band] + share * (tops[band] - floors[band]))


async def start(dut):
    """Inputs idle and the reference clock running, in reset."""
    dut.tdc.value = thermometer(4)
    dut.early.value = 0
    dut.outq.value = 0
    dut.we.value = 0
    dut.addr.value = 0
    dut.wdata.value = 0
    dut.rst_n.value = 0
    await Timer(1, unit="ps")
    Clock(dut.clk, T_REF_PS, unit="ps").start()


async def band_search(dut, n_div, curve, phase, search):
    """Band that band search takes for one curve, or None where it fails."""
    dut.rst_n.value = 0
    dut.outq.value = 0
    for _ in range(2):
        await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    if n_div != 16:
        assert await write_register(dut, ADDR_N, n_div)

    # outq toggles at f / (16 N), advanced one reference cycle at a time
    cycles = 0
    while cycles < CYCLES:
        code, band = dut.code.value.to_unsigned(), dut.band.value.to_unsigned()
        phase += frequency_hz(curve, band, code, search) * T_REF / (band_rule.OUTQ_DIVIDE * n_div)
        dut.outq.value = int(phase - math.floor(phase) < 0.5)
        await FallingEdge(dut.clk)
        cycles += 1
        step = dut.step.value.to_unsigned()
        if int(dut.cal_fail.value):
            assert step == STEP_BAND, f"calibration failed in step {step}"
            return None
        if step == STEP_CODE:
            return dut.band.value.to_unsigned()
    raise AssertionError(f"band search did not end within {CYCLES} cycles")


def rule_choice(n_div, curve, search):
    tops, floors = curve
    return band_rule.select(n_div, {b: 1e9 * f for b, f in enumerate(tops)},
                            {b: 1e9 * f for b, f in enumerate(floors)}, search)


@cocotb.test()
async def decisive_curves_agree(dut):
    """Where no count lies near its threshold, band search takes exactly the rule's band."""
    search = band_rule.search_constants()
    await start(dut)
    for name, n_div, curve in DECISIVE:
        choice = rule_choice(n_div, curve, search)
        assert not choice.ambiguous, f"{name} is meant to be decisive: {choice}"
        for phase in (0.0, 0.5):
            found = await band_search(dut, n_div, curve, phase, search)
            assert found == choice.band, f"{name}, phase {phase}: band search took {found}, the rule {choice.band}"


@cocotb.test()
async def ambiguous_counts_take_either_outcome(dut):
    """A count within one of its threshold goes either way with outq's phase, each way legal under the rule."""
    search = band_rule.search_constants()
    await start(dut)
    for name, n_div, curve, outcomes in AMBIGUOUS:
        choice = rule_choice(n_div, curve, search)
        assert set(choice.legal) == outcomes, f"{name}: {choice}"
        found = set()
        for phase in PHASES:
            band = await band_search(dut, n_div, curve, phase, search)
            assert band in choice.legal, f"{name}, phase {phase}: {band} is not legal under the rule"
            found.add(band)
        assert found == outcomes, f"{name}: outq's phase gave only {found}"
