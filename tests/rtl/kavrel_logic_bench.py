# ---------------------------------------------------------------------------
# kavrel_logic_bench.py    cocotb cases for the logic top
# ---------------------------------------------------------------------------
import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from model import loop, measure, registers
from tests.logic.harness import (ADDR_BAND, ADDR_CALIBRATE, ADDR_KI, ADDR_KP, ADDR_N,
                                 ADDR_PRESET_CODE, ADDR_PRESET_INTEGRATOR, ADDR_SEL_CLK,
                                 ADDR_SEL_STROBE, ADDR_SHUNT_EN, OUTPUTS, T_REF_PS, gain_word,
                                 reset as start, thermometer, write_register as write)

PRESET_CODE = 4096

# plant of the closed-loop cases: tt_25c DCO gain at 5 GHz, N = 16, gains set
# for the design alpha and beta times the corner's loop gain
F_DCO     = 5e9
K_DCO     = 0.536e6
N_DIV     = 16
LOOP_CODE = 5000
DESIGN    = (0.197, 0.0095)
CORNERS   = {"ff_m40c": (1.83e-12, 1.64), "ss_125c": (4.75e-12, 0.63)}


def lines_on(value):
    return bin(value).count("1")


def unknown_outputs(dut):
    return [name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable]


async def cycle(dut, ones, early=0):
    """Drive one TDC result from a falling edge and return the code after the next rising edge."""
    dut.tdc.value = thermometer(ones)
    dut.early.value = early
    await RisingEdge(dut.clk)
    await ReadOnly()
    code = dut.code.value.to_unsigned()
    await FallingEdge(dut.clk)
    return code


# ---------------------------------------------------------------------------
# Reset
# ---------------------------------------------------------------------------

@cocotb.test()
async def reset_leaves_no_unknown_output(dut):
    await start(dut)
    assert unknown_outputs(dut) == []
    assert dut.code.value == PRESET_CODE
    assert (dut.row.value, dut.col.value, dut.fine.value) == \
        (thermometer(15), thermometer(31), thermometer(8))

    for ones in (4, 7, 7, 0, 3, 5, 1, 6, 2, 4, 4, 3, 0, 0, 7, 5, 4, 3):
        await cycle(dut, ones, early=int(ones < 4))
        assert unknown_outputs(dut) == []


# ---------------------------------------------------------------------------
# Latency
# ---------------------------------------------------------------------------

@cocotb.test()
async def one_cycle_from_comparison_to_code(dut):
    """kp = 2 fine codes per LSB, so a saturated TDC moves the code by exactly 7."""
    await start(dut, ones=7)
    assert await cycle(dut, 7) == PRESET_CODE + 7

    dut.tdc.value = thermometer(0)
    dut.early.value = 1
    await Timer(T_REF_PS // 2 - 10, unit="ps")
    assert dut.code.value == PRESET_CODE + 7

    await RisingEdge(dut.clk)
    await ReadOnly()
    assert dut.code.value == PRESET_CODE - 7
    assert lines_on(dut.row.value.to_unsigned()) == 15
    assert lines_on(dut.col.value.to_unsigned()) == 30
    assert lines_on(dut.fine.value.to_unsigned()) == 9


# ---------------------------------------------------------------------------
# Clamps through the modulator
# ---------------------------------------------------------------------------

@cocotb.test()
async def code_reaches_both_clamps_without_wrapping(dut):
    await start(dut)
    assert await write(dut, ADDR_KP, gain_word((16, 0)))
    assert await write(dut, ADDR_KI, gain_word((31, 15)))

    rising = [await cycle(dut, 6) for _ in range(80)]
    assert max(rising) == 8198 and min(rising[40:]) >= 8196
    assert all(later - earlier >= -4 for earlier, later in zip(rising, rising[1:]))

    falling = [await cycle(dut, 1, early=1) for _ in range(100)]
    assert min(falling) == 1 and max(falling[60:]) <= 3
    assert all(later - earlier <= 4 for earlier, later in zip(falling, falling[1:]))


# ---------------------------------------------------------------------------
# Registers
# ---------------------------------------------------------------------------

@cocotb.test()
async def out_of_range_writes_are_refused(dut):
    await start(dut)
    refused = [
        (ADDR_N, 9), (ADDR_N, 17), (ADDR_BAND, 4), (ADDR_PRESET_CODE, 7),
        (ADDR_PRESET_CODE, 8169), (ADDR_PRESET_INTEGRATOR, 8 * 2 ** 15 - 1),
        (ADDR_PRESET_INTEGRATOR, 8168 * 2 ** 15 + 1), (ADDR_KP, gain_word((15, 3))),
        (ADDR_KI, gain_word((16, 3)) | 1 << 9), (ADDR_SHUNT_EN, 2), (ADDR_SEL_CLK, 8),
        (ADDR_SEL_STROBE, 1 << 31), (ADDR_CALIBRATE, 2), (10, 0), (15, 1),
    ]
    for addr, wdata in refused:
        assert not await write(dut, addr, wdata), (addr, wdata)
    assert (dut.n.value, dut.band.value, dut.shunt_en.value) == (16, 0, 1)
    assert (dut.sel_clk.value, dut.sel_strobe.value) == (0, 2)

    accepted = [(ADDR_N, 10), (ADDR_BAND, 3), (ADDR_SHUNT_EN, 0), (ADDR_SEL_CLK, 5),
                (ADDR_SEL_STROBE, 7), (ADDR_KP, gain_word((31, 15)))]
    for addr, wdata in accepted:
        assert await write(dut, addr, wdata), (addr, wdata)
    assert (dut.n.value, dut.band.value, dut.shunt_en.value) == (10, 3, 0)
    assert (dut.sel_clk.value, dut.sel_strobe.value) == (5, 7)


@cocotb.test()
async def preset_write_restarts_the_loop(dut):
    await start(dut, ones=7)
    for _ in range(4):
        await cycle(dut, 6)
    assert dut.code.value != 8000

    dut.tdc.value = thermometer(4)
    assert await write(dut, ADDR_PRESET_INTEGRATOR, 8000 * 2 ** 15)
    assert await write(dut, ADDR_PRESET_CODE, 8000)
    assert await cycle(dut, 4) == 8000
    assert abs(await cycle(dut, 4) - 8001) <= 2


# ---------------------------------------------------------------------------
# Closed loop around the model's plant
# ---------------------------------------------------------------------------

def loop_gains(lsb, loop_gain=1.0):
    alpha, beta = DESIGN
    return registers.gain_registers(*loop.pi_gains(alpha * loop_gain, beta * loop_gain,
                                                   K_DCO, F_DCO, lsb))


async def preset(dut, kp_pair, ki_pair, code=LOOP_CODE):
    """Gains and preset written, then the restart: returns with the preset on the lines."""
    assert await write(dut, ADDR_KP, gain_word(kp_pair))
    assert await write(dut, ADDR_KI, gain_word(ki_pair))
    assert await write(dut, ADDR_PRESET_INTEGRATOR, code * 2 ** 15)
    assert await write(dut, ADDR_PRESET_CODE, code)
    assert await cycle(dut, 4) == code


async def closed_loop(dut, lsb, loop_gain, cycles, phase_error=20e-12, preset_error_ppm=0.0,
                      supply=None, sensitivity=0.0):
    """The logic between the model's DCO, divider and TDC, and the model's own run."""
    kp_pair, ki_pair = loop_gains(lsb, loop_gain)
    await preset(dut, kp_pair, ki_pair)

    lock_code = LOOP_CODE - preset_error_ppm * 1e-6 * F_DCO / K_DCO
    dco = loop.linear_dco(F_DCO, K_DCO, lock_code)
    plant = loop.Plant(dco, N_DIV, LOOP_CODE, phase_error, sensitivity=sensitivity,
                       supply=loop.supply_at(supply, 0))
    tdc = loop.Tdc(lsb)

    codes, e_lsb, dt, lines = [LOOP_CODE], [], [], []
    for k in range(cycles):
        dt.append(plant.edge_error())
        e_lsb.append(tdc.sample(dt[-1])[0])
        dut.tdc.value, dut.early.value = tdc.lines(dt[-1])
        await RisingEdge(dut.clk)
        await ReadOnly()
        codes.append(dut.code.value.to_unsigned())
        lines.append((lines_on(dut.row.value.to_unsigned()), lines_on(dut.col.value.to_unsigned()),
                      lines_on(dut.fine.value.to_unsigned())))
        await FallingEdge(dut.clk)
        plant.advance(codes[-1], loop.supply_at(supply, k + 1))

    kp, ki = registers.gains(kp_pair, ki_pair)
    model = loop.simulate(dco, N_DIV, LOOP_CODE, kp, ki, cycles=cycles, phase_error=phase_error,
                          lsb=lsb, supply=supply, sensitivity=sensitivity)
    assert codes[:cycles] == model.code.tolist()
    assert all(code == 256 * row + 8 * col + fine
               for code, (row, col, fine) in zip(codes[1:], lines))
    return np.array(e_lsb), np.array(dt), lines


def lock_cycle(e_lsb):
    return measure.lock_cycles(e_lsb, tolerance=1, hold_cycles=32)


@cocotb.test()
async def phase_steps_lock_within_40_cycles(dut):
    """Starts of +-20 ps at LSB of 2, 3 and 4.75 ps, design loop gain."""
    await start(dut)
    for lsb in (2e-12, 3e-12, 4.75e-12):
        for phase_error in (20e-12, -20e-12):
            e_lsb, _, lines = await closed_loop(dut, lsb, 1.0, 100, phase_error)
            lock = lock_cycle(e_lsb)
            assert lock <= 40, (lsb, phase_error, lock)

            # a locked loop dithers the fine lines alone
            held = lines[lock + 32:]
            assert len({(row, col) for row, col, _ in held}) == 1, (lsb, phase_error)
            assert len({fine for _, _, fine in held}) >= 2, (lsb, phase_error)


@cocotb.test()
async def preset_error_pulls_in_at_corner_gains(dut):
    """A preset 1500 ppm off, at the loop gains of ff_m40c and ss_125c."""
    await start(dut)
    for corner, (lsb, loop_gain) in sorted(CORNERS.items()):
        for preset_error_ppm in (1500, -1500):
            e_lsb, dt, _ = await closed_loop(dut, lsb, loop_gain, 240, 0.0, preset_error_ppm)
            assert lock_cycle(e_lsb) <= 200, (corner, preset_error_ppm)
            assert np.max(np.abs(dt)) < 120e-12, (corner, preset_error_ppm)


@cocotb.test()
async def supply_step_in_lock_returns(dut):
    """A 1 % supply step at cycle 40, 0.15 %/%, at the loop gains of ff_m40c and ss_125c."""
    await start(dut)
    for corner, (lsb, loop_gain) in sorted(CORNERS.items()):
        for step in (0.01, -0.01):
            def supply(k, step=step):
                return step if k >= 40 else 0.0
            e_lsb, dt, _ = await closed_loop(dut, lsb, loop_gain, 240, 0.0, supply=supply,
                                             sensitivity=0.15)
            assert np.max(np.abs(e_lsb[:40])) <= 1, corner
            assert np.sign(e_lsb[45]) == -np.sign(step), (corner, step)
            assert lock_cycle(e_lsb) <= 200, (corner, step)
            assert np.max(np.abs(dt)) < 120e-12, (corner, step)
