# ---------------------------------------------------------------------------
# loop_filter_bench.py    cocotb cases for the PI loop filter
# ---------------------------------------------------------------------------
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from tests.logic.harness import T_REF_PS, gain_word, thermometer

SCALE       = 2 ** 15
LOW         = 1 * SCALE
HIGH        = 8198 * SCALE
PRESET      = 1000
PERSISTENCE = 8

KP_4       = (16, 12)
KI_0P3125  = (20, 8)
KP_SMALL   = (16, 0)
GAIN_LARGE = (31, 15)


async def start(dut, kp=KP_4, ki=KI_0P3125):
    dut.tdc.value = thermometer(4)
    dut.early.value = 0
    dut.kp.value = gain_word(kp)
    dut.ki.value = gain_word(ki)
    dut.load.value = 0
    dut.load_integrator.value = PRESET * SCALE
    dut.rst_n.value = 0
    Clock(dut.clk, T_REF_PS, unit="ps").start()
    await Timer(2 * T_REF_PS, unit="ps")
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1


async def step(dut, ones, early=0, load=0):
    """One reference cycle from a falling edge: the output before the rising edge
    and the integrator after it."""
    dut.tdc.value = thermometer(ones)
    dut.early.value = early
    dut.load.value = load
    await Timer(T_REF_PS // 4, unit="ps")
    code = dut.code_out.value.to_unsigned()
    await RisingEdge(dut.clk)
    await ReadOnly()
    integrator = dut.integrator.value.to_unsigned()
    await FallingEdge(dut.clk)
    return code, integrator


# ---------------------------------------------------------------------------
# Step response
# ---------------------------------------------------------------------------

@cocotb.test()
async def step_response(dut):
    """kp = 4 and ki = 0.3125 fine codes per LSB, e from -0.5 to +1.5 LSB."""
    await start(dut)
    expected = [  # (ones, code_out, integrator) in fine codes, worked by hand
        (3,  997.84375,  999.84375),
        (3,  997.6875,   999.6875),
        (5, 1006.15625, 1000.15625),
        (5, 1006.625,   1000.625),
        (5, 1007.09375, 1001.09375),
        (5, 1007.5625,  1001.5625),
    ]
    for ones, code, integrator in expected:
        got = await step(dut, ones)
        assert got == (code * SCALE, integrator * SCALE), (ones, got)


# ---------------------------------------------------------------------------
# Saturation
# ---------------------------------------------------------------------------

@cocotb.test()
async def saturation_integrates_after_persistence(dut):
    """ki times 3.5 LSB is 1.09375 fine codes, taken from the eighth saturated cycle of one sign."""
    await start(dut)
    integrator = PRESET
    for cycle in range(1, 11):
        if cycle >= PERSISTENCE:
            integrator += 1.09375
        got = await step(dut, 7)
        assert got == ((integrator + 14) * SCALE, integrator * SCALE), cycle

    # a change of sign starts the count again
    for cycle in range(1, 11):
        if cycle >= PERSISTENCE:
            integrator -= 1.09375
        got = await step(dut, 0, early=1)
        assert got == ((integrator - 14) * SCALE, integrator * SCALE), cycle


@cocotb.test()
async def linear_sample_restarts_the_count(dut):
    await start(dut)
    for _ in range(PERSISTENCE - 1):
        assert await step(dut, 7) == ((PRESET + 14) * SCALE, PRESET * SCALE)
    assert await step(dut, 6) == ((PRESET + 10.78125) * SCALE, (PRESET + 0.78125) * SCALE)
    for _ in range(PERSISTENCE - 1):
        assert await step(dut, 7) == ((PRESET + 14.78125) * SCALE, (PRESET + 0.78125) * SCALE)


@cocotb.test()
async def persistent_flag(dut):
    """Read before each rising edge, the flag rises with the eighth saturated cycle."""
    await start(dut)
    flags = []
    for ones, early in [(7, 0)] * 9 + [(0, 1)] * 2 + [(4, 0)] + [(0, 1)] * 8:
        dut.tdc.value = thermometer(ones)
        dut.early.value = early
        await Timer(T_REF_PS // 4, unit="ps")
        flags.append((int(dut.saturated.value), int(dut.persistent.value)))
        await RisingEdge(dut.clk)
        await FallingEdge(dut.clk)
    assert flags == ([(1, 0)] * 7 + [(1, 1)] * 2 + [(1, 0)] * 2 + [(0, 0)]
                     + [(1, 0)] * 7 + [(1, 1)])


@cocotb.test()
async def load_restarts_the_count(dut):
    await start(dut)
    for _ in range(PERSISTENCE - 1):
        await step(dut, 7)
    _, integrator = await step(dut, 7, load=1)
    assert integrator == PRESET * SCALE
    for _ in range(PERSISTENCE - 1):
        assert await step(dut, 7) == ((PRESET + 14) * SCALE, PRESET * SCALE)


# ---------------------------------------------------------------------------
# Clamps
# ---------------------------------------------------------------------------

async def run_to_clamp(dut, ones, early, cycles):
    codes, integrators = [], []
    for _ in range(cycles):
        code, integrator = await step(dut, ones, early)
        codes.append(code)
        integrators.append(integrator)
    return codes, integrators


@cocotb.test()
async def integrator_reaches_both_clamps_without_wrapping(dut):
    """ki times 3.5 LSB is 217 fine codes a cycle once saturation has persisted."""
    await start(dut, kp=KP_SMALL, ki=GAIN_LARGE)

    codes, integrators = await run_to_clamp(dut, 7, 0, 60)
    assert integrators[:PERSISTENCE - 1] == [PRESET * SCALE] * (PERSISTENCE - 1)
    assert integrators[PERSISTENCE - 1] == (PRESET + 217) * SCALE
    assert integrators == sorted(integrators)
    assert max(integrators) == HIGH and integrators[-20:] == [HIGH] * 20
    assert all(LOW <= code <= HIGH for code in codes)
    assert codes[-1] == HIGH

    codes, integrators = await run_to_clamp(dut, 0, 1, 70)
    assert integrators[:PERSISTENCE - 1] == [HIGH] * (PERSISTENCE - 1)
    assert integrators[PERSISTENCE - 1] == HIGH - 217 * SCALE
    assert integrators == sorted(integrators, reverse=True)
    assert min(integrators) == LOW and integrators[-20:] == [LOW] * 20
    assert all(LOW <= code <= HIGH for code in codes)
    assert codes[-1] == LOW


@cocotb.test()
async def proportional_path_stops_the_integrator_at_the_clamp(dut):
    """With kp times 3.5 LSB at 217 fine codes the code reaches the clamp first."""
    await start(dut, kp=GAIN_LARGE, ki=GAIN_LARGE)

    codes, integrators = await run_to_clamp(dut, 7, 0, 60)
    top = integrators[-1]
    assert integrators[-20:] == [top] * 20
    assert HIGH - 217 * SCALE <= top < HIGH
    assert codes[-20:] == [HIGH] * 20

    code, integrator = await step(dut, 0, early=1)
    assert integrator == top
    assert code == top - 217 * SCALE

    codes, integrators = await run_to_clamp(dut, 0, 1, 70)
    assert all(LOW <= value <= HIGH for value in codes + integrators)
    assert codes[-20:] == [LOW] * 20
    bottom = integrators[-1]
    assert integrators[-20:] == [bottom] * 20
    assert LOW < bottom <= LOW + 217 * SCALE
