# ---------------------------------------------------------------------------
# test_logic_plant.py    DCO, divider and TDC of the logic bench
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from model.registers import SSA_WAIT_CYCLES
from tests.logic.plant import (Dco, Plant, PlantError, linear_bands, table_dco,
                               SENSITIVITY_SHUNT_ON, SHUNT_OFF_FACTOR)

CASES = Path(__file__).resolve().parent / "cases"
LSB   = 3e-12


def flat(f_hz):
    return linear_bands([f_hz] * 4, 0.0)


def outq_rises(plant, cycles, code=4096, band=0, n_div=16):
    rises, last = 0, 0
    for _ in range(cycles):
        _, _, outq, _ = plant.advance(code, band, 1, n_div)
        rises += outq and not last
        last = outq
    return rises


# ---------------------------------------------------------------------------
# Divided clock
# ---------------------------------------------------------------------------

def test_outq_runs_at_f_over_16_n():
    assert outq_rises(Plant(flat(5e9)), 1024) in (63, 64, 65)
    assert outq_rises(Plant(flat(10e9)), 1024) in (127, 128, 129)


def test_outq_follows_a_fast_dco_at_n10():
    # 9 GHz / 160 over 1024 reference cycles is 184.3 rises
    assert outq_rises(Plant(flat(9e9)), 1024, n_div=10) in (183, 184, 185)


def test_new_modulus_is_loaded_at_the_next_divided_edge():
    plant = Plant(flat(5e9))
    outq_rises(plant, 64)
    assert outq_rises(plant, 1024, n_div=10) in (101, 102, 103)


# ---------------------------------------------------------------------------
# TDC
# ---------------------------------------------------------------------------

def test_late_edge_saturates_high_with_early_low():
    tdc, early, _, dt = Plant(flat(5e9), LSB, phase_error=20e-12).advance(4096, 0, 1, 16)
    assert (tdc, early) == (0b1111111, 0)
    assert dt == pytest.approx(20e-12, abs=1e-15)


def test_early_edge_saturates_low_with_early_high():
    tdc, early, _, dt = Plant(flat(5e9), LSB, phase_error=-20e-12).advance(4096, 0, 1, 16)
    assert (tdc, early) == (0, 1)
    assert dt == pytest.approx(-20e-12, abs=1e-15)


def test_half_lsb_late_reads_four_ones():
    tdc, early, _, _ = Plant(flat(5e9), LSB, phase_error=1.5e-12).advance(4096, 0, 1, 16)
    assert (tdc, early) == (0b0001111, 0)


def test_pairing_takes_the_nearest_divided_edge():
    # 1.2 ns late at 5 GHz is 6 DCO cycles, short of the next edge's 3.2 ns
    _, early, _, dt = Plant(flat(5e9), LSB, phase_error=1.2e-9).advance(4096, 0, 1, 16)
    assert (early, dt) == (0, pytest.approx(1.2e-9, rel=1e-6))
    _, early, _, dt = Plant(flat(5e9), LSB, phase_error=2.0e-9).advance(4096, 0, 1, 16)
    assert (early, dt) == (1, pytest.approx(-1.2e-9, rel=1e-6))


def test_supply_step_moves_the_dco_by_its_sensitivity():
    plant = Plant(flat(5e9))
    plant.supply_step(0.01)
    assert plant.frequency(4096, 0) == pytest.approx(5e9 * (1 + 0.01 * SENSITIVITY_SHUNT_ON))


# ---------------------------------------------------------------------------
# SSA start
# ---------------------------------------------------------------------------

def enable_cycles(plant, enables, code=4096):
    return [plant.advance(code, 0, en, 16) for en in enables]


def test_enable_low_runs_the_shunt_off_and_its_rise_starts_vg():
    plant = Plant(flat(5e9), ssa_start=0.02, ssa_settling=1e-6)
    enable_cycles(plant, [0])
    assert plant.frequency(4096, 0, 0) == pytest.approx(5e9 * SHUNT_OFF_FACTOR)
    enable_cycles(plant, [1])
    assert plant.frequency(4096, 0) == pytest.approx(5e9 * (1.08 - 0.08 * math.exp(0.5)))
    enable_cycles(plant, [1] * 1000)
    assert plant.ssa.departure == pytest.approx(0.02 * math.exp(-1000 * 3.2e-9 / 1e-6))


def test_default_ssa_settles_within_the_wait():
    plant = Plant(flat(5e9))
    enable_cycles(plant, [0] * 32 + [1] * SSA_WAIT_CYCLES)
    assert plant.frequency(4096, 0) == pytest.approx(5e9, rel=20e-6)


def test_a_stalled_ring_gives_no_divided_edge():
    plant = Plant(flat(5e9), ssa_start=0.3, ssa_settling=math.inf)
    lines = enable_cycles(plant, [0] * 4 + [1] * 600)
    assert plant.frequency(4096, 0) == 0.0
    assert len({outq for _, _, outq, _ in lines[100:]}) == 1
    assert all(tdc in (0, 0b1111111) and math.isinf(dt) for tdc, _, _, dt in lines[200:])


def test_a_kick_of_vg_slows_the_ring_until_it_settles():
    plant = Plant(flat(5e9))
    enable_cycles(plant, [1] * 4)
    plant.kick_vg(0.03)
    assert plant.frequency(4096, 0) == pytest.approx(5e9 * (1.08 - 0.08 * math.exp(0.75)))
    enable_cycles(plant, [1] * 1500)
    assert plant.frequency(4096, 0) == pytest.approx(5e9, rel=1e-6)


# ---------------------------------------------------------------------------
# Oscillator curves
# ---------------------------------------------------------------------------

def test_loop_gain_of_a_linear_band():
    # 0.9375 MHz a code at 5 GHz and 3 ps is 0.2 LSB a code a cycle
    dco = linear_bands([5e9] * 4, 0.9375e6)
    assert dco.gain(4096, 2, LSB) == pytest.approx(0.2)
    assert dco.gain(4096, 2, 2 * LSB) == pytest.approx(0.1)


def test_row_step_adds_fine_codes_at_each_row():
    dco = linear_bands([5e9] * 4, 1e6, row_step=2.0)
    assert dco.frequency(5120, 1) - dco.frequency(5119, 1) == pytest.approx(3e6)
    assert dco.frequency(5121, 1, rows=20) - dco.frequency(5120, 1, rows=20) == pytest.approx(1e6)


def test_tuning_table_bands_rise_with_band_and_code():
    dco = table_dco()
    assert dco.frequency(5764, 0) < dco.frequency(5764, 1) < dco.frequency(5764, 3)
    assert dco.frequency(1000, 2) < dco.frequency(5000, 2)
    assert dco.code_for(dco.frequency(3000, 2), 2) == pytest.approx(3000, abs=1e-3)


def test_shunt_off_raises_the_frequency():
    dco = flat(5e9)
    assert dco.frequency(100, 0, shunt_en=0) > dco.frequency(100, 0, shunt_en=1)


@pytest.mark.parametrize("n_div", [9, 17])
def test_divider_refuses_n_out_of_range(n_div):
    with pytest.raises(PlantError):
        Plant(flat(5e9)).advance(4096, 0, 1, n_div)


def test_refuses_a_missing_band_or_table():
    with pytest.raises(PlantError):
        Dco([lambda code: 5e9] * 3)
    with pytest.raises(PlantError):
        flat(5e9).frequency(4096, 4)
    with pytest.raises(FileNotFoundError):
        table_dco(path=CASES / "no_such_table.json")


def test_refuses_a_table_out_of_order():
    with pytest.raises(PlantError):
        table_dco(path=CASES / "logic_tuning_garbled.json")


def test_code_for_refuses_a_frequency_out_of_the_band():
    with pytest.raises(PlantError):
        table_dco().code_for(20e9, 0)
