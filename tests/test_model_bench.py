# -----------------------------------------------------------------------------
# test_model_bench.py    measurement helpers of the model bench
# -----------------------------------------------------------------------------
import numpy as np
import pytest

from bench import dco
from bench import model as bench


# -----------------------------------------------------------------------------
# TDC thresholds from the line taps
# -----------------------------------------------------------------------------

def tap_waves(ref_ps, div_ps, vdd=0.7):
    time = np.arange(0, 1000e-12, 0.5e-12)
    waves = {}
    for side, arrivals in (("r", ref_ps), ("d", div_ps)):
        for k, arrival in enumerate(arrivals):
            waves[f"v(xdut.{side}{k})"] = vdd * np.clip((time - arrival * 1e-12) / 20e-12 + 0.5, 0, 1)
    return time, waves


def test_thresholds_are_ref_arrival_less_div_arrival():
    ref = 600 + 16.0 * np.arange(7)
    div = 602 + 13.0 * np.arange(7)
    time, waves = tap_waves(ref, div)
    thresholds = bench.line_thresholds(time, waves, 0.7, 500e-12)
    assert thresholds * 1e12 == pytest.approx(-2.0 + 3.0 * np.arange(7), abs=1e-6)


def test_thresholds_fall_when_the_lines_are_swapped():
    ref = 600 + 16.0 * np.arange(7)
    div = 600 + 13.0 * np.arange(7)
    time, waves = tap_waves(div, ref)
    assert np.all(np.diff(bench.line_thresholds(time, waves, 0.7, 500e-12)) < 0)


def test_thresholds_refuse_a_missing_tap_or_edge():
    time, waves = tap_waves(600 + 16.0 * np.arange(7), 600 + 13.0 * np.arange(7))
    del waves["v(xdut.d3)"]
    with pytest.raises(bench.ModelBenchError):
        bench.line_thresholds(time, waves, 0.7, 500e-12)
    time, waves = tap_waves(600 + 16.0 * np.arange(7), 600 + 13.0 * np.arange(7))
    with pytest.raises(bench.ModelBenchError):
        bench.line_thresholds(time, waves, 0.7, 900e-12)


# -----------------------------------------------------------------------------
# Network current against code and VRING
# -----------------------------------------------------------------------------

def linear_network():
    # I = 1 mA + 1 uA a code - 20 mS * (V - 0.5)
    codes = np.array([0, 4096, 8191])
    levels = np.linspace(0.4, 0.6, 41)
    table = [1e-3 + 1e-6 * c - 0.02 * (levels - 0.5) for c in codes]
    return bench.Network(codes, levels, table)


def test_network_reads_current_slope_and_code():
    network = linear_network()
    assert network.current(2048, 0.52) == pytest.approx(1e-3 + 2.048e-3 - 0.4e-3, rel=1e-9)
    assert network.slope_v(2048, 0.52) == pytest.approx(-0.02, rel=1e-6)
    assert network.code_at(0.5, 3e-3) == pytest.approx(2000, abs=1e-6)


def test_network_refuses_a_current_outside_its_codes():
    with pytest.raises(bench.ModelBenchError):
        linear_network().code_at(0.5, 20e-3)


def test_network_refuses_a_falling_code_curve():
    levels = np.linspace(0.4, 0.6, 5)
    network = bench.Network([0, 100], levels, [np.full(5, 2e-3), np.full(5, 1e-3)])
    with pytest.raises(bench.ModelBenchError):
        network.code_at(0.5, 1.5e-3)


def test_network_refuses_a_table_of_the_wrong_shape():
    with pytest.raises(bench.ModelBenchError):
        bench.Network([0, 100], np.linspace(0.4, 0.6, 5), [np.ones(4), np.ones(4)])


# -----------------------------------------------------------------------------
# Codes and run lengths
# -----------------------------------------------------------------------------

def test_fine_pair_steps_one_fine_line():
    low, high = bench.fine_code_pair(6000)
    before, after = dco.line_levels(low), dco.line_levels(high)
    changed = [line for line in before if before[line] != after[line]]
    assert high == low + 1 and len(changed) == 1 and changed[0].startswith("fine")


def test_fine_pair_steps_back_at_a_full_fine_bank():
    full = next(code for code in range(6000, 6100) if dco.split_code(code)[2] == dco.FINES)
    low, high = bench.fine_code_pair(full)
    assert high == full and low == full - 1


def test_frequency_floor_stays_under_the_ring_frequency():
    assert bench.frequency_floor(5e9, 2, 2, 0.52, 0.52) == pytest.approx(4.0e9)
    assert bench.frequency_floor(5e9, 2, 2, 0.45, 0.52) < 4.0e9 * np.exp(-0.6)
    assert bench.frequency_floor(5e9, 2, 2, 0.60, 0.52) == pytest.approx(4.0e9)
    slower = bench.BAND_RATIOS[0] / bench.BAND_RATIOS[2]
    assert bench.frequency_floor(5e9, 0, 2, 0.52, 0.52) == pytest.approx(4.0e9 * slower)
    assert bench.frequency_floor(5e9, 3, 2, 0.52, 0.52) == pytest.approx(4.0e9)


def test_solve_finds_a_rising_root_and_refuses_none():
    assert bench.solve(lambda v: v - 0.47, 0.4, 0.6) == pytest.approx(0.47, abs=1e-12)
    with pytest.raises(bench.ModelBenchError):
        bench.solve(lambda v: v - 0.7, 0.4, 0.6)


def test_cold_starts_refuse_a_plant_without_four_bands(tmp_path):
    local = {"curves": {"codes": [0, 4096, 8191], "f_hz": [[2e9, 3e9, 4e9]] * 3}}
    with pytest.raises(bench.ModelBenchError):
        bench.cold_starts(tmp_path, local, 3e-12, np.arange(7) * 3e-12, {})
