# ---------------------------------------------------------------------------
# calibrating_cases.py    logic bench cases that start by calibrating
# ---------------------------------------------------------------------------
import math

import cocotb

from model.registers import SSA_WAIT_CYCLES
from tests.logic import measure, plant as plants
from tests.logic.harness import (ADDR_N, ADDR_SHUNT_EN, PARK, PROBE_FINE, STEP_BAND, STEP_START,
                                 STEP_TRACK, STEP_WAIT, Loop, check, check_waits, recalibrates,
                                 report, reset, unknown_after_reset)

CALIBRATION_CYCLES = 40000

# vg far too high at the enable's rise stalls the ring (it stops beyond about
# 104 mV), as the SSA's slow node did when it started near the supply.
SSA_HIGH_START = 0.3
NOMINAL_K          = 0.2
LSB                = 3e-12


def linear_for_gain(k_scale, f_centers, lsb=LSB, row_step=0.0):
    """Linear bands whose gain at 5 GHz is k_scale times the nominal K."""
    k_dco = NOMINAL_K * k_scale * 5e9 * lsb / 3.2e-9
    return plants.linear_bands([f * 1e9 for f in f_centers], k_dco, row_step=row_step)


async def cold_start(dut, dco, n_div, lsb=LSB, **ssa):
    await reset(dut)
    loop = Loop(dut, plants.Plant(dco, lsb=lsb, **ssa))
    if n_div != 16:
        await loop.write(ADDR_N, n_div)
    return loop


async def calibrates(dut, dco, n_div, lsb=LSB):
    """Cold start checked through to its band, code and gains; returns the loop and the misses."""
    loop = await cold_start(dut, dco, n_div, lsb)
    misses = []
    result = await recalibrates(loop, CALIBRATION_CYCLES, misses)
    if result is not None:
        k_loop, error = result
        dut._log.info(f"N {n_div}: band {loop.cycles[-1].band}, loop gain {k_loop:.3f} LSB a code,"
                      f" gain error {100 * error:+.1f} %, {len(loop.cycles)} cycles")
    return loop, misses


# ---------------------------------------------------------------------------
# Reset
# ---------------------------------------------------------------------------

@cocotb.test()
async def reset_leaves_no_unknown_output(dut):
    await unknown_after_reset(dut, "unknown_after_reset_calibrating")


# ---------------------------------------------------------------------------
# Cold start at every N
# ---------------------------------------------------------------------------

# The cold starts at N = 12 and 14 open the mode-change cases below.
@cocotb.test()
@cocotb.parametrize(n_div=[10, 11, 13, 15, 16])
async def cold_start_locks(dut, n_div):
    _, misses = await calibrates(dut, plants.table_dco(), n_div)
    report(misses)


# ---------------------------------------------------------------------------
# Calibration that can't succeed
# ---------------------------------------------------------------------------

async def fails_and_parks(loop, cycles, step, misses):
    """cal_fail with the failing step and the DCR parked, held for 200 cycles."""
    failed = await loop.run(cycles, until=lambda cycle: cycle.cal_fail)
    check(failed, f"cal_fail not raised within {cycles} cycles", misses)
    await loop.run(200)
    parked = loop.cycles[-200:]
    check(all(cycle.cal_fail and cycle.step == step for cycle in parked),
          f"cal_fail or its step ({step}) not held", misses)
    check(all(cycle.code == PARK * 8 + PROBE_FINE and cycle.band == 0 for cycle in parked[1:]),
          f"DCR not parked at its code in band 0 ({parked[0].code}, band {parked[0].band})", misses)
    check(not any(cycle.lock for cycle in loop.cycles), "lock asserted", misses)


@cocotb.test()
async def unreachable_target_fails_and_parks(dut):
    """At half the tuning curves no band reaches 5 GHz. Band search fails,
    is tried once more after the SSA's wait, and fails again."""
    loop = await cold_start(dut, plants.table_dco(scale=0.5), 16)
    misses = []
    await fails_and_parks(loop, 20000, STEP_BAND, misses)
    check_waits(loop, 0, misses, retries=1)
    report(misses)


# ---------------------------------------------------------------------------
# SSA start
# ---------------------------------------------------------------------------

@cocotb.test()
async def ssa_wait_matches_the_model(dut):
    await reset(dut)
    loop = Loop(dut, plants.Plant(plants.table_dco()))
    assert loop.ssa_wait == SSA_WAIT_CYCLES, f"SSA_WAIT {loop.ssa_wait}, the model has {SSA_WAIT_CYCLES}"


@cocotb.test()
async def ssa_enable_low_until_the_wait(dut):
    """The SSA's enable is low in reset and through START, and rises with the
    wait's first cycle."""
    await reset(dut)
    misses = []
    check(int(dut.shunt_en.value) == 0, "the SSA's enable is high in reset", misses)
    loop = Loop(dut, plants.Plant(plants.table_dco()))
    await loop.run(loop.ssa_off + 8)
    runs = loop.step_runs()
    first_wait = runs[0][1]
    check(runs[0][0] == STEP_START and runs[1][0] == STEP_WAIT,
          f"steps {runs[:2]} after reset, not START and the wait", misses)
    check(not any(cycle.ssa_en for cycle in loop.cycles[:first_wait]), "the enable rose in START", misses)
    check(all(cycle.ssa_en for cycle in loop.cycles[first_wait:]), "the enable is low in the wait", misses)
    report(misses)


@cocotb.test()
async def ssa_ready_late_calibrates(dut):
    """vg starts 0.3 V high and settles with a 2 us time constant, so the ring
    is stalled for 2.1 us, still 1 % slow at 8 us and 0.1 % slow at 11 us,
    after the 3.3 us wait. The readiness check must hold band search until
    the ring has settled, without a retry, and the calibration must lock."""
    loop = await cold_start(dut, plants.table_dco(), 16, ssa_start=SSA_HIGH_START, ssa_settling=2e-6)
    misses = []
    result = await recalibrates(loop, CALIBRATION_CYCLES, misses)
    waited = [length for step, length in loop.step_runs() if step == STEP_WAIT]
    dut._log.info(f"wait and readiness check {waited} cycles")
    if result is not None:
        dut._log.info(f"band {loop.cycles[-1].band}, loop gain {result[0]:.3f} LSB a code,"
                      f" gain error {100 * result[1]:+.1f} %, {len(loop.cycles)} cycles")
    check(waited and waited[0] > loop.ssa_wait + 2 * loop.ready_window,
          f"ready after {waited} cycles, before the stalled ring had settled", misses)
    report(misses)


@cocotb.test()
async def ssa_never_ready_fails_and_parks(dut):
    """vg stays 0.3 V high, so the ring never runs. The readiness check times
    out, the SSA is dropped and waited for once more, and calibration fails in
    the wait with the DCR parked."""
    loop = await cold_start(dut, plants.table_dco(), 16, ssa_start=SSA_HIGH_START,
                            ssa_settling=math.inf)
    misses = []
    timeout = loop.ssa_wait + loop.ready_windows * loop.ready_window
    await fails_and_parks(loop, 2 * (loop.ssa_off + timeout) + 100, STEP_WAIT, misses)
    # the first START began in reset and is seen only in part
    runs = measure.step_runs([cycle.step for cycle in loop.cycles if not cycle.cal_fail])
    check(runs[0][0] == STEP_START and runs[1:] == [(STEP_WAIT, timeout), (STEP_START, loop.ssa_off),
                                                     (STEP_WAIT, timeout)],
          f"steps {runs}, not two starts each followed by a wait that times out", misses)
    check(not any(cycle.step == STEP_BAND for cycle in loop.cycles), "band search started", misses)
    report(misses)


# ---------------------------------------------------------------------------
# Mode changes
# ---------------------------------------------------------------------------

async def relock_after_writes(dut, n_div, writes):
    """Cold start, then each write in lock must drop lock and calibrate again."""
    loop, misses = await calibrates(dut, plants.table_dco(), n_div)
    for addr, value, label in writes:
        if misses:
            break
        await loop.write(addr, value)
        after = await loop.step()
        check(not after.lock and after.step != STEP_TRACK,
              f"{label}: lock held or tracking kept after the write", misses)
        await recalibrates(loop, CALIBRATION_CYCLES, misses, f"{label}: ")
    report(misses)


@cocotb.test()
async def n_written_both_ways_while_locked(dut):
    await relock_after_writes(dut, 12, [(ADDR_N, 16, "N 12 to 16"), (ADDR_N, 10, "N 16 to 10")])


@cocotb.test()
async def shunt_enable_toggled(dut):
    await relock_after_writes(dut, 14, [(ADDR_SHUNT_EN, 0, "shunt off"),
                                        (ADDR_SHUNT_EN, 1, "shunt on again")])


# ---------------------------------------------------------------------------
# Loop gain spread
# ---------------------------------------------------------------------------

@cocotb.test()
@cocotb.parametrize(k_scale=[0.25, 4.0])
async def dco_gain_spread(dut, k_scale):
    centers = (4.0, 5.0, 6.0, 7.0) if k_scale < 1 else (3.2, 4.5, 6.0, 7.5)
    _, misses = await calibrates(dut, linear_for_gain(k_scale, centers), 16)
    report(misses)


@cocotb.test()
@cocotb.parametrize(lsb_ps=[2.0, 4.5])
async def tdc_lsb_spread(dut, lsb_ps):
    _, misses = await calibrates(dut, plants.table_dco(), 16, lsb_ps * 1e-12)
    report(misses)


# ---------------------------------------------------------------------------
# Column step under the code search's resolution
# ---------------------------------------------------------------------------

@cocotb.test()
@cocotb.parametrize(lock_code=[4000.0, 4007.0])
async def column_under_search_resolution(dut, lock_code):
    """A column moves band 1 by 400 ppm, 0.41 of the 1/1024 that code search
    resolves, so the code held while closing can run slow or fast by most of a
    column and one nudge leaves a slow drift. The align step must nudge by a
    column after every ALIGN_CYCLES without a crossing, up to two columns from
    the code found. Whether it nudges at all depends on the divided edge's
    phase when the step begins."""
    dco = plants.linear_bands([4e9, 5e9, 6e9, 7e9], 250e3, code_center=lock_code)
    loop, misses = await calibrates(dut, dco, 16)
    align_cycles = int(dut.u_sequencer.ALIGN_CYCLES.value)
    held = [code for index, code in enumerate(loop.aligned)
            if index == 0 or code != loop.aligned[index - 1]]
    changes = [index for index in range(1, len(loop.aligned)) if loop.aligned[index] != loop.aligned[index - 1]]
    dut._log.info(f"coarse counts held while closing: {held}, {len(loop.aligned)} cycles")
    check(all(index % align_cycles == 0 for index in changes),
          f"the align step nudged at cycles {changes}, not at multiples of {align_cycles}", misses)
    check(len(loop.aligned) <= align_cycles or len(held) >= 2,
          f"the align step held {held} for {len(loop.aligned)} cycles without a nudge", misses)
    check(all(abs(code - held[0]) <= 2 for code in held),
          f"the align step held {held}, beyond two columns of the code found", misses)
    report(misses)


# ---------------------------------------------------------------------------
# Fast band at N = 10 and a row boundary
# ---------------------------------------------------------------------------

@cocotb.test()
async def dco_above_6p25_ghz_at_n10(dut):
    """Band 0 runs from below 2.9 GHz to 6.3 GHz at its ceiling, where outq is 40 MHz."""
    dco = plants.linear_bands([3.0e9, 4.0e9, 5.0e9, 6.0e9], 2.0e6)
    loop, misses = await calibrates(dut, dco, 10)
    fastest = max(f for band, code, f in loop.probes)
    check(fastest > 6.25e9, f"band search never ran the DCO above 6.25 GHz ({fastest / 1e9:.2f} GHz)",
          misses)
    report(misses)


@cocotb.test()
async def lock_code_at_row_boundary(dut):
    """Band 1 reaches 5 GHz at code 5120, the first code of row 20, and every
    row adds two fine codes of step."""
    k_dco = NOMINAL_K * 5e9 * LSB / 3.2e-9
    center = 5e9 - k_dco * (5120 + 2 * 20 - 4096)
    dco = plants.linear_bands([center - 1e9, center, center + 1e9, center + 2e9], k_dco, row_step=2.0)
    loop, misses = await calibrates(dut, dco, 16)
    if not misses:
        held = loop.cycles[-64:]
        codes = [cycle.code for cycle in held]
        check(abs(sum(codes) / len(codes) - 5120) < 16,
              f"lock codes {min(codes)} to {max(codes)} are not at the row boundary", misses)
        check(len({cycle.rows for cycle in held}) == 1, "a row line toggles in lock", misses)
    report(misses)
