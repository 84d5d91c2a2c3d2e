# ---------------------------------------------------------------------------
# model_cold_start.py    cold starts of the logic around a corner's plant
# ---------------------------------------------------------------------------
import json
import os
from pathlib import Path

import cocotb

from tests.logic import plant as plants
from tests.logic.calibrating_cases import CALIBRATION_CYCLES, report
from tests.logic.harness import (ADDR_N, STEP_BAND, STEP_CODE, Loop, check_result, record_summary, reset,
                                 settle_calibration)


def corner_plant():
    """Band curves, TDC step and thresholds that the model bench measured."""
    record = json.loads(Path(os.environ["MODEL_PLANT"]).read_text())
    bands = [plants.Curve(record["codes"], f_hz) for f_hz in record["f_hz"]]
    return plants.Dco(bands), record["lsb"], record["thresholds"]


@cocotb.test()
@cocotb.parametrize(n_div=list(range(10, 17)))
async def cold_start_at_corner(dut, n_div):
    dco, lsb, thresholds = corner_plant()
    await reset(dut)
    loop = Loop(dut, plants.Plant(dco, lsb=lsb, thresholds=thresholds))
    if n_div != 16:
        await loop.write(ADDR_N, n_div)

    misses = []
    if await settle_calibration(loop, CALIBRATION_CYCLES, misses) is not None:
        k_loop, error = check_result(loop, misses)
        dut._log.info(f"N {n_div}: band {loop.cycles[-1].band}, loop gain {k_loop:.3f} LSB a code,"
                      f" gain error {100 * error:+.1f} %, {len(loop.cycles)} cycles")
    record_summary(f"n{n_div}_search_band", searched_band(loop))
    report(misses)


def searched_band(loop):
    """Band that the first band search took, -1 where it failed and None where it never ended."""
    for cycle in loop.cycles:
        if cycle.step == STEP_CODE:
            return cycle.band
        if cycle.cal_fail and cycle.step == STEP_BAND:
            return -1
    return None
