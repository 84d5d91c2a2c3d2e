# ---------------------------------------------------------------------------
# calibrating_cases.py    logic bench cases that start by calibrating
# ---------------------------------------------------------------------------
import cocotb
from cocotb.triggers import FallingEdge, Timer

from tests.logic import harness, plant as plants
from tests.logic.harness import (ADDR_N, ADDR_SHUNT_EN, PARK, PROBE_FINE, STEP_BAND, Loop,
                                 check, check_result, record_summary, reset, settle_calibration,
                                 target, unknown_bits)

CALIBRATION_CYCLES = 40000
NOMINAL_K          = 0.2
LSB                = 3e-12


def linear_for_gain(k_scale, f_centers, lsb=LSB, row_step=0.0):
    """Linear bands whose gain at 5 GHz is k_scale times the nominal K."""
    k_dco = NOMINAL_K * k_scale * 5e9 * lsb / 3.2e-9
    return plants.linear_bands([f * 1e9 for f in f_centers], k_dco, row_step=row_step)


def report(misses):
    assert not misses, "; ".join(misses)


async def cold_start(dut, dco, n_div, lsb=LSB):
    await reset(dut)
    loop = Loop(dut, plants.Plant(dco, lsb=lsb))
    if n_div != 16:
        await loop.write(ADDR_N, n_div)
    return loop


# ---------------------------------------------------------------------------
# Reset
# ---------------------------------------------------------------------------

@cocotb.test()
async def reset_leaves_no_unknown_output(dut):
    dut.rst_n.value = 0
    await Timer(1, unit="ps")
    seen = unknown_bits(dut)
    await reset(dut)
    for name, bits in unknown_bits(dut).items():
        seen.setdefault(name, []).extend(bits)

    loop = Loop(dut, plants.Plant(plants.table_dco()))
    for _ in range(64):
        await loop.step()
        for name, bits in unknown_bits(dut).items():
            seen.setdefault(name, []).extend(bits)

    count = sum(len(set(bits)) for bits in seen.values())
    record_summary("unknown_after_reset_calibrating", count)
    assert count == 0, f"unknown output bits {seen}"


# ---------------------------------------------------------------------------
# Cold start at every N
# ---------------------------------------------------------------------------

@cocotb.test()
@cocotb.parametrize(n_div=list(range(10, 17)))
async def cold_start_locks(dut, n_div):
    loop = await cold_start(dut, plants.table_dco(), n_div)
    misses = []
    if await settle_calibration(loop, CALIBRATION_CYCLES, misses) is not None:
        k_loop, error = check_result(loop, misses)
        dut._log.info(f"N {n_div}: band {loop.cycles[-1].band}, loop gain {k_loop:.3f} LSB a code,"
                      f" gain error {100 * error:+.1f} %, {len(loop.cycles)} cycles")
    report(misses)


# ---------------------------------------------------------------------------
# Calibration that can't succeed
# ---------------------------------------------------------------------------

@cocotb.test()
async def unreachable_target_fails_and_parks(dut):
    """At half the tuning curves no band reaches 5 GHz."""
    loop = await cold_start(dut, plants.table_dco(scale=0.5), 16)
    misses = []
    failed = await loop.run(8000, until=lambda cycle: cycle.cal_fail)
    check(failed, "cal_fail not raised within 8000 cycles", misses)
    await loop.run(200)
    parked = loop.cycles[-200:]
    check(all(cycle.cal_fail and cycle.step == STEP_BAND for cycle in parked),
          "cal_fail or its step (band search) not held", misses)
    check(all(cycle.code == PARK * 8 + PROBE_FINE and cycle.band == 0 for cycle in parked[1:]),
          f"DCR not parked at its code in band 0 ({parked[0].code}, band {parked[0].band})", misses)
    check(not any(cycle.lock for cycle in loop.cycles), "lock asserted", misses)
    report(misses)


# ---------------------------------------------------------------------------
# Mode changes
# ---------------------------------------------------------------------------

async def write_and_relock(loop, addr, value, misses, label):
    await loop.write(addr, value)
    after = await loop.step()
    check(not after.lock and after.step != harness.STEP_TRACK,
          f"{label}: lock held or tracking kept after the write", misses)
    loop.lock_outside_track = 0
    if await settle_calibration(loop, CALIBRATION_CYCLES, misses, f"{label}: ") is not None:
        check_result(loop, misses, f"{label}: ")


@cocotb.test()
async def n_written_both_ways_while_locked(dut):
    loop = await cold_start(dut, plants.table_dco(), 12)
    misses = []
    await settle_calibration(loop, CALIBRATION_CYCLES, misses, "N = 12: ")
    if not misses:
        await write_and_relock(loop, ADDR_N, 16, misses, "N 12 to 16")
    if not misses:
        await write_and_relock(loop, ADDR_N, 10, misses, "N 16 to 10")
    report(misses)


@cocotb.test()
async def shunt_enable_toggled(dut):
    loop = await cold_start(dut, plants.table_dco(), 14)
    misses = []
    await settle_calibration(loop, CALIBRATION_CYCLES, misses, "shunt on: ")
    if not misses:
        await write_and_relock(loop, ADDR_SHUNT_EN, 0, misses, "shunt off")
    if not misses:
        await write_and_relock(loop, ADDR_SHUNT_EN, 1, misses, "shunt on again")
    report(misses)


# ---------------------------------------------------------------------------
# Loop gain spread
# ---------------------------------------------------------------------------

async def calibrates(dut, dco, n_div, lsb=LSB):
    loop = await cold_start(dut, dco, n_div, lsb)
    misses = []
    if await settle_calibration(loop, CALIBRATION_CYCLES, misses) is not None:
        k_loop, error = check_result(loop, misses)
        dut._log.info(f"band {loop.cycles[-1].band}, loop gain {k_loop:.3f} LSB a code,"
                      f" gain error {100 * error:+.1f} %")
    report(misses)
    return loop


@cocotb.test()
@cocotb.parametrize(k_scale=[0.25, 4.0])
async def dco_gain_spread(dut, k_scale):
    centers = (4.0, 5.0, 6.0, 7.0) if k_scale < 1 else (3.2, 4.5, 6.0, 7.5)
    await calibrates(dut, linear_for_gain(k_scale, centers), 16)


@cocotb.test()
@cocotb.parametrize(lsb_ps=[2.0, 4.5])
async def tdc_lsb_spread(dut, lsb_ps):
    await calibrates(dut, plants.table_dco(), 16, lsb_ps * 1e-12)


# ---------------------------------------------------------------------------
# Fast band at N = 10 and a row boundary
# ---------------------------------------------------------------------------

@cocotb.test()
async def dco_above_6p25_ghz_at_n10(dut):
    """Band 0 runs from below 2.9 GHz to 6.3 GHz at its ceiling, where outq is 40 MHz."""
    dco = plants.linear_bands([3.0e9, 4.0e9, 5.0e9, 6.0e9], 2.0e6)
    loop = await calibrates(dut, dco, 10)
    fastest = max(f for band, code, f in loop.probes)
    assert fastest > 6.25e9, f"band search never ran the DCO above 6.25 GHz ({fastest / 1e9:.2f} GHz)"


@cocotb.test()
async def lock_code_at_row_boundary(dut):
    """Band 1 reaches 5 GHz at code 5120, the first code of row 20, and every
    row adds two fine codes of step."""
    k_dco = NOMINAL_K * 5e9 * LSB / 3.2e-9
    center = 5e9 - k_dco * (5120 + 2 * 20 - 4096)
    dco = plants.linear_bands([center - 1e9, center, center + 1e9, center + 2e9], k_dco, row_step=2.0)
    loop = await calibrates(dut, dco, 16)
    held = loop.cycles[-64:]
    codes = [cycle.code for cycle in held]
    assert abs(sum(codes) / len(codes) - 5120) < 16, \
        f"lock codes {min(codes)} to {max(codes)} are not at the row boundary"
    assert len({cycle.rows for cycle in held}) == 1, "a row line toggles in lock"
