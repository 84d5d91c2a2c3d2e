# ---------------------------------------------------------------------------
# preset_cases.py    logic bench cases that start from a preset
# ---------------------------------------------------------------------------
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

from model.loop import T_REF
from tests.logic import measure, plant as plants
from tests.logic.harness import (ADDR_BAND, ADDR_CALIBRATE, ADDR_KI, ADDR_KP, ADDR_N,
                                 ADDR_PRESET_CODE, ADDR_PRESET_INTEGRATOR, ADDR_SEL_CLK,
                                 ADDR_SEL_STROBE, ADDR_SHUNT_EN, STEP_START, STEP_TRACK, T_REF_PS, Loop,
                                 check, gain_word, load_preset, preset_of, recalibrates, report,
                                 reset, unknown_after_reset)

N_DIV = 16
LSB   = 3e-12


async def preset_start(dut, lsb=LSB, phase_error=0.0, offset_ppm=0.0, dco=None):
    """Preset of a calibration at this plant, written with the plant held, then
    the plant started settled at the preset code with the given phase error.
    offset_ppm moves the plant, so the preset runs that far off."""
    dco = dco or plants.table_dco()
    await reset(dut)
    loop = Loop(dut, plants.Plant(dco, lsb=lsb, phase_error=phase_error))
    preset = preset_of(dco, N_DIV, lsb, ceilings=loop.ceilings)
    check_writes = await load_preset(loop, preset, N_DIV)
    assert check_writes, "a preset write was refused"
    if offset_ppm:
        scaled = [lambda code, band=band: band(code) * (1 + offset_ppm * 1e-6) for band in dco.bands]
        loop.plant.dco = plants.Dco(scaled, dco.row_step)
    return loop, preset


# ---------------------------------------------------------------------------
# Reset
# ---------------------------------------------------------------------------

@cocotb.test()
async def reset_leaves_no_unknown_output(dut):
    await unknown_after_reset(dut, "unknown_after_reset_preset")


@cocotb.test()
async def ssa_enabled_through_a_held_reset(dut):
    """A preset start keeps the SSA's enable high through a long reset with
    the clock running and after its release, as the loop bench's deck needs."""
    dut.rst_n.value = 0
    await Timer(1, unit="ps")
    held = [int(dut.shunt_en.value)]
    Clock(dut.clk, T_REF_PS, unit="ps").start()
    for _ in range(16):
        await FallingEdge(dut.clk)
        held.append(int(dut.shunt_en.value))
    dut.rst_n.value = 1
    after = []
    for _ in range(16):
        await FallingEdge(dut.clk)
        after.append(int(dut.shunt_en.value))
    assert held == [1] * 17 and after == [1] * 16, f"the enable read {held} in reset and {after} after"


# ---------------------------------------------------------------------------
# Phase steps from a preset
# ---------------------------------------------------------------------------

@cocotb.test()
@cocotb.parametrize(lsb_ps=[2.0, 3.0, 4.75], phase_ps=[20.0, -20.0])
async def phase_step_locks_within_40_cycles(dut, lsb_ps, phase_ps):
    loop, _ = await preset_start(dut, lsb_ps * 1e-12, phase_ps * 1e-12)
    await loop.run(40 + 32 + 16)
    errors = loop.errors()
    lock = measure.lock_cycle(errors)
    dut._log.info(f"lock cycle {lock}")
    misses = []
    check(lock is not None and lock <= 40, f"lock cycle {lock}, more than 40", misses)
    if lock is not None:
        check(measure.hold(errors, lock + 32, 16) <= 1.0, "TDC left +/-1 LSB after lock", misses)
        flags = [cycle.lock for cycle in loop.cycles]
        check(flags.index(1) == lock + 31 if 1 in flags else False,
              f"lock flag at {flags.index(1) if 1 in flags else None}, expected {lock + 31}", misses)
    check(all(cycle.step == STEP_TRACK for cycle in loop.cycles), "the loop left tracking", misses)
    report(misses)


# ---------------------------------------------------------------------------
# Frequency steps from a preset and in lock
# ---------------------------------------------------------------------------

@cocotb.test()
@cocotb.parametrize(offset_ppm=[1500.0, -1500.0])
async def preset_off_in_frequency_returns(dut, offset_ppm):
    loop, preset = await preset_start(dut, offset_ppm=offset_ppm)
    await loop.run(240)
    errors = loop.errors()
    lock = measure.lock_cycle(errors)
    dut._log.info(f"lock cycle {lock}, worst edge error {max(abs(c.dt) for c in loop.cycles) * 1e12:.1f} ps")
    misses = []
    check(lock is not None and lock <= 200, f"no return within +/-1 LSB for 32 cycles by cycle 200"
          f" (lock cycle {lock})", misses)
    check(max(abs(cycle.dt) for cycle in loop.cycles) < 120e-12, "the phase ran away", misses)
    check(all(cycle.step == STEP_TRACK for cycle in loop.cycles), "the loop left tracking", misses)
    check(loop.cycles[-1].lock, "lock not asserted at the end", misses)
    report(misses)


@cocotb.test()
@cocotb.parametrize(step=[0.01, -0.01])
async def supply_step_in_lock_returns(dut, step):
    loop, preset = await preset_start(dut)
    await loop.run(80)
    misses = []
    check(loop.cycles[-1].lock, "no lock before the step", misses)
    before = sum(cycle.code for cycle in loop.cycles[-32:]) / 32

    start = len(loop.cycles)
    loop.plant.supply_step(step)
    await loop.run(240)
    errors = loop.errors(start)
    lock = measure.lock_cycle(errors)
    check(lock is not None and lock <= 200, f"no return within +/-1 LSB by cycle 200 after the step"
          f" (lock cycle {lock})", misses)
    check(max(abs(cycle.dt) for cycle in loop.cycles[start:]) < 120e-12, "the phase ran away", misses)
    check(all(cycle.step == STEP_TRACK and cycle.lock for cycle in loop.cycles[start:]),
          "lock dropped or tracking left during the recovery", misses)

    # the code moves by the step's frequency change
    after = sum(cycle.code for cycle in loop.cycles[-32:]) / 32
    dut._log.info(f"back within +/-1 LSB from cycle {lock} after the step, code moved {after - before:+.1f}")
    expected = -step * plants.SENSITIVITY_SHUNT_ON * T_REF / (preset["k_loop"] * loop.plant.lsb)
    check(abs((after - before) - expected) <= 0.25 * abs(expected) + 1,
          f"code moved {after - before:+.1f}, expected {expected:+.1f}", misses)
    report(misses)


# ---------------------------------------------------------------------------
# Loss of lock
# ---------------------------------------------------------------------------

async def loses_lock_and_recalibrates(loop, disturb, misses):
    """Lock from a preset, a disturbance, then loss of lock, the SSA dropped
    and waited for, and a calibration through to lock."""
    await loop.run(80)
    check(loop.cycles[-1].lock, "no lock before the disturbance", misses)

    start = len(loop.cycles)
    disturb(loop.plant)
    lost = await loop.run(400, until=lambda cycle: not cycle.lock)
    check(lost, "lock held through the disturbance", misses)
    lost_after = len(loop.cycles) - start
    if lost:
        last = loop.cycles[-1]
        check(last.step == STEP_START and not last.ssa_en,
              f"step {last.step} with the SSA's enable at {last.ssa_en} after the loss,"
              f" not START with it low", misses)
        saturated = sum(abs(cycle.e_lsb) == 3.5 for cycle in loop.cycles[start:])
        check(saturated >= 16, f"lock lost after {saturated} saturated cycles", misses)
        await recalibrates(loop, 40000, misses, "after the loss: ")
    return lost_after


@cocotb.test()
async def loss_of_lock_recalibrates_through_the_wait(dut):
    """A 4 % frequency jump in lock slips cycles, so lock is lost and the
    logic calibrates again."""
    loop, _ = await preset_start(dut)
    misses = []
    await loses_lock_and_recalibrates(loop, lambda plant: plant.supply_step(
        0.04 / plants.SENSITIVITY_SHUNT_ON), misses)
    report(misses)


@cocotb.test()
async def loss_of_lock_while_ssa_disturbed(dut):
    """vg kicked 0.15 V high in lock stalls the ring until the SSA has pulled
    it back, so lock is lost. The logic drops the SSA's enable, waits for it
    and calibrates again."""
    loop, _ = await preset_start(dut)
    misses = []
    stalled = []

    def kick(plant):
        plant.kick_vg(0.15)
        stalled.append(plant.ssa.factor() == 0.0)

    lost_after = await loses_lock_and_recalibrates(loop, kick, misses)
    check(stalled == [True], "the kick did not stall the ring", misses)
    dut._log.info(f"lock lost {lost_after} cycles after the kick")
    report(misses)


# ---------------------------------------------------------------------------
# Preset path rule
# ---------------------------------------------------------------------------

@cocotb.test()
async def preset_lock_rule(dut):
    """An explicit preset start asserts lock after 32 cycles within +/-1 LSB.
    Setting the calibrate bit in lock drops it, and it stays low through band
    search, code search, the safe-gain loop and normalisation, although the
    TDC is in range for more than 32 cycles in the safe-gain loop."""
    loop, _ = await preset_start(dut)
    await loop.run(40)
    misses = []
    flags = [cycle.lock for cycle in loop.cycles]
    lock = measure.lock_cycle(loop.errors())
    check(lock is not None and 1 in flags and flags.index(1) == lock + 31,
          f"preset lock flag at {flags.index(1) if 1 in flags else None}, TDC lock cycle {lock}", misses)

    await loop.write(ADDR_CALIBRATE, 1)
    after = await loop.step()
    check(not after.lock, "lock held after the calibrate bit was set", misses)
    await recalibrates(loop, 40000, misses, "calibrating: ")
    report(misses)


# ---------------------------------------------------------------------------
# Registers
# ---------------------------------------------------------------------------

@cocotb.test()
async def out_of_range_writes_refused(dut):
    loop, preset = await preset_start(dut)
    await loop.run(40)
    misses = []
    check(loop.cycles[-1].lock, "no lock before the writes", misses)

    def fields():
        registers = dut.u_registers
        return tuple(int(str(getattr(registers, name).value), 2) for name in
                     ("n_q", "band_q", "preset_code_q", "preset_integrator_q", "kp_mantissa_q",
                      "kp_shift_q", "ki_mantissa_q", "ki_shift_q", "shunt_en_q", "sel_clk_q",
                      "sel_strobe_q", "calibrate_q"))

    held = fields()
    refused = [(ADDR_N, 9), (ADDR_N, 17), (ADDR_BAND, 4), (ADDR_PRESET_CODE, 7),
               (ADDR_PRESET_CODE, 8169), (ADDR_PRESET_INTEGRATOR, 8 * 2 ** 15 - 1),
               (ADDR_PRESET_INTEGRATOR, 8168 * 2 ** 15 + 1), (ADDR_KP, gain_word((15, 3))),
               (ADDR_KI, gain_word((16, 3)) | 1 << 9), (ADDR_SHUNT_EN, 2), (ADDR_SEL_CLK, 8),
               (ADDR_SEL_STROBE, 1 << 31), (ADDR_CALIBRATE, 2), (10, 0), (15, 1)]
    for addr, value in refused:
        accepted = await loop.write(addr, value)
        check(not accepted, f"write of {value} to {addr} accepted", misses)
    await loop.run(2)
    check(fields() == held, "a refused write changed a register", misses)
    check(all(cycle.lock for cycle in loop.cycles[-len(refused) - 2:]),
          "a refused write dropped lock", misses)

    accepted = await loop.write(ADDR_SEL_CLK, 5)
    await loop.run(2)
    check(accepted and dut.sel_clk.value.to_unsigned() == 5, "sel_clk write refused", misses)
    check(loop.cycles[-1].lock, "a phase select write dropped lock", misses)

    accepted = await loop.write(ADDR_N, N_DIV)
    after = await loop.step()
    check(accepted and not after.lock, "a write of N kept lock", misses)
    report(misses)
