# -----------------------------------------------------------------------------
# test_model_estimate.py    pure steps of the DC lock estimate
# -----------------------------------------------------------------------------
import numpy as np
import pytest

from bench import dco
from bench import estimate


# -----------------------------------------------------------------------------
# Known network and ring
# -----------------------------------------------------------------------------

def linear_network(fine=True):
    # I = 1 mA + 1 uA a code - 20 mS * (V - 0.5)
    codes = np.array([0, 4096, 8191])
    levels = np.linspace(0.4, 0.6, 41)
    table = [1e-3 + 1e-6 * c - 0.02 * (levels - 0.5) for c in codes]
    return estimate.Network(codes, levels, table, fine_current=np.full(41, 1e-6) if fine else None)


class LinearRing:
    # I = 4 mA + 40 mS * (V - 0.5), f = 5 GHz * exp(10 * (V - 0.5))
    def f(self, v):
        return 5e9 * np.exp(10 * (v - 0.5))

    def f_slope(self, v):
        return 10 * self.f(v)

    def i(self, v):
        return 4e-3 + 0.04 * (v - 0.5)

    def i_slope(self, v):
        return 0.04


def test_network_reads_current_slope_and_code():
    network = linear_network()
    assert network.current(2048, 0.52) == pytest.approx(1e-3 + 2.048e-3 - 0.4e-3, rel=1e-9)
    assert network.slope_v(2048, 0.52) == pytest.approx(-0.02, rel=1e-6)
    assert network.code_at(0.5, 3e-3) == pytest.approx(2000, abs=1e-6)
    assert network.fine_step(0.47) == pytest.approx(1e-6)


def test_network_refuses_a_current_outside_its_codes():
    with pytest.raises(estimate.EstimateError):
        linear_network().code_at(0.5, 20e-3)


def test_network_code_below_a_fall_at_the_top_codes():
    levels = np.linspace(0.4, 0.6, 5)
    rows = [np.full(5, value) for value in (1e-3, 2e-3, 3e-3, 2.9e-3)]
    network = estimate.Network([0, 100, 200, 300], levels, rows)
    assert network.code_at(0.5, 2.5e-3) == pytest.approx(150, abs=1e-9)
    assert network.code_at(0.5, 1.2e-3) == pytest.approx(20, abs=1e-9)
    with pytest.raises(estimate.EstimateError):
        network.code_at(0.5, 3.05e-3)


def test_network_refuses_a_falling_code_curve():
    levels = np.linspace(0.4, 0.6, 5)
    network = estimate.Network([0, 100], levels, [np.full(5, 2e-3), np.full(5, 1e-3)])
    with pytest.raises(estimate.EstimateError):
        network.code_at(0.5, 1.5e-3)


def test_network_refuses_a_garbled_table_or_fine_step():
    with pytest.raises(estimate.EstimateError):
        estimate.Network([0, 100], np.linspace(0.4, 0.6, 5), [np.ones(4), np.ones(4)])
    with pytest.raises(estimate.EstimateError):
        estimate.Network([0, 100], np.linspace(0.4, 0.6, 5), [np.ones(5), [1, 1, np.nan, 1, 1]])
    with pytest.raises(estimate.EstimateError):
        estimate.Network([0, 100], np.linspace(0.4, 0.6, 5), [np.ones(5), np.ones(5)], fine_current=np.ones(4))
    with pytest.raises(estimate.EstimateError):
        linear_network(fine=False).fine_step(0.5)


# -----------------------------------------------------------------------------
# Lock point of a known network
# -----------------------------------------------------------------------------

def test_lock_point_of_a_known_network():
    # At 5 GHz V = 0.5, the ring draws 4 mA, so the code is 3000.
    # k_dco = 50 GHz/V * 1 uA / (40 mS + 20 mS) = 833.3 kHz a code.
    point = estimate.lock_point(linear_network(), LinearRing(), 2, 5e9)
    assert point["band"] == 2
    assert point["vring"] == pytest.approx(0.5, abs=1e-9)
    assert point["code"] == pytest.approx(3000, abs=1e-3)
    assert point["kdco_hz"] == pytest.approx(50e9 * 1e-6 / 0.06, rel=1e-3)
    assert point["f_hz"] == pytest.approx(5e9, rel=1e-9)


def test_lock_point_moves_with_the_target():
    # 5.5 GHz: V = 0.5 + ln(1.1)/10, the ring's current rises by 40 mS of it
    v = 0.5 + np.log(1.1) / 10
    point = estimate.lock_point(linear_network(), LinearRing(), 2, 5.5e9)
    assert point["vring"] == pytest.approx(v, abs=1e-9)
    assert point["code"] == pytest.approx((4e-3 + 0.04 * (v - 0.5) - 1e-3 + 0.02 * (v - 0.5)) / 1e-6, abs=1e-2)


def test_lock_point_refuses_a_target_outside_the_band():
    with pytest.raises(estimate.EstimateError):
        estimate.lock_point(linear_network(), LinearRing(), 2, 20e9)


def test_band_ceiling_of_a_known_network():
    # With VDD 0.72 the ceiling is 0.57 V, where the ring draws 6.8 mA
    # and the network at code c gives 1 mA + c uA - 1.4 mA, so c = 7200.
    ceiling = estimate.band_ceiling(linear_network(), LinearRing(), 0.72)
    assert ceiling["code"] == pytest.approx(7200, abs=1.0)
    assert ceiling["code_int"] == int(np.floor(ceiling["code"]))
    assert ceiling["vring_v"] == pytest.approx(0.57, abs=1e-4)
    assert ceiling["f_hz"] == pytest.approx(5e9 * np.exp(0.7), rel=1e-3)


# -----------------------------------------------------------------------------
# Ceiling of a drop curve
# -----------------------------------------------------------------------------

def test_ceiling_of_a_known_drop_curve():
    codes = [0, 1000, 2000, 3000]
    drops = [0.30, 0.20, 0.10, 0.05]
    assert estimate.ceiling_code(codes, drops) == pytest.approx(1500)
    assert estimate.ceiling_code(codes, drops, drop_min=0.25) == pytest.approx(500)


def test_ceiling_is_the_top_code_when_every_code_keeps_the_drop():
    assert estimate.ceiling_code([0, 1000, 8191], [0.40, 0.30, 0.20]) == 8191


def test_ceiling_refuses_a_rising_or_short_or_garbled_curve():
    with pytest.raises(estimate.EstimateError):
        estimate.ceiling_code([0, 1000, 2000], [0.10, 0.20, 0.30])
    with pytest.raises(estimate.EstimateError):
        estimate.ceiling_code([0, 1000, 2000], [0.10, 0.08, 0.05])
    with pytest.raises(estimate.EstimateError):
        estimate.ceiling_code([0, 1000], [0.3, 0.2, 0.1])
    with pytest.raises(estimate.EstimateError):
        estimate.ceiling_code([0, 1000, 2000], [0.3, np.nan, 0.1])
    with pytest.raises(estimate.EstimateError):
        estimate.ceiling_code([0], [0.3])


# -----------------------------------------------------------------------------
# Band choice
# -----------------------------------------------------------------------------

def test_slowest_band_that_clears_the_margin():
    ceilings = {0: 3.0e9, 1: 5.1e9, 2: 5.3e9, 3: 7.0e9}
    assert estimate.slowest_band(ceilings, 5e9) == 2
    assert estimate.slowest_band({3: 7.0e9, 2: 5.3e9, 1: 5.1e9, 0: 3.0e9}, 5e9) == 2
    assert estimate.slowest_band(ceilings, 4.5e9) == 1
    with pytest.raises(estimate.EstimateError):
        estimate.slowest_band(ceilings, 6.9e9)


def test_estimate_refuses_a_band_that_does_not_exist(tmp_path):
    with pytest.raises(estimate.EstimateError):
        estimate.lock_estimate("tt_25c", tmp_path, band=dco.BANDS)


def test_estimate_refuses_an_unknown_corner(tmp_path):
    with pytest.raises(KeyError):
        estimate.lock_estimate("nokit_25c", tmp_path, band=3, text="")


# -----------------------------------------------------------------------------
# Codes and run lengths
# -----------------------------------------------------------------------------

def test_fine_pair_steps_one_fine_line():
    low, high = estimate.fine_code_pair(6000)
    before, after = dco.line_levels(low), dco.line_levels(high)
    changed = [line for line in before if before[line] != after[line]]
    assert high == low + 1 and len(changed) == 1 and changed[0].startswith("fine")


def test_fine_pair_steps_back_at_a_full_fine_bank():
    full = next(code for code in range(6000, 6100) if dco.split_code(code)[2] == dco.FINES)
    low, high = estimate.fine_code_pair(full)
    assert high == full and low == full - 1


def test_frequency_floor_stays_under_the_ring_frequency():
    assert estimate.frequency_floor(5e9, 2, 2, 0.52, 0.52) == pytest.approx(4.0e9)
    below = 4.0e9 * np.exp(-estimate.LOG_SLOPE * 0.07)
    assert estimate.frequency_floor(5e9, 2, 2, 0.45, 0.52) == pytest.approx(below)
    assert estimate.LOG_SLOPE > 5.0
    assert estimate.frequency_floor(5e9, 2, 2, 0.60, 0.52) == pytest.approx(4.0e9)
    slower = estimate.BAND_RATIOS[0] / estimate.BAND_RATIOS[2]
    assert estimate.frequency_floor(5e9, 0, 2, 0.52, 0.52) == pytest.approx(4.0e9 * slower)
    assert estimate.frequency_floor(5e9, 3, 2, 0.52, 0.52) == pytest.approx(4.0e9)


def test_solve_finds_a_rising_root_and_refuses_none():
    assert estimate.solve(lambda v: v - 0.47, 0.4, 0.6) == pytest.approx(0.47, abs=1e-12)
    with pytest.raises(estimate.EstimateError):
        estimate.solve(lambda v: v - 0.7, 0.4, 0.6)


# -----------------------------------------------------------------------------
# Ring curve through its points
# -----------------------------------------------------------------------------

def ring_points(levels, vdd_scale=1.0):
    return [{"vring": v, "f_hz": 5e9 * np.exp(10 * (v - 0.5) - 20 * (v - 0.5) ** 2),
             "i_ring": 4e-3 * np.exp(5 * (v - 0.5)), "vdd_scale": vdd_scale} for v in levels]


def test_ring_curve_passes_through_every_point():
    points = ring_points([0.42, 0.47, 0.505, 0.51, 0.55])
    curve = estimate.RingCurve(points[::-1])
    for point in points:
        assert curve.f(point["vring"]) == pytest.approx(point["f_hz"], rel=1e-9)
        assert curve.i(point["vring"]) == pytest.approx(point["i_ring"], rel=1e-9)


def test_ring_curve_slope_between_close_points():
    # between 0.505 and 0.51 the slope is the secant's within its curvature
    curve = estimate.RingCurve(ring_points([0.42, 0.47, 0.505, 0.51, 0.55]))
    v = 0.5075
    exact = 5e9 * np.exp(10 * (v - 0.5) - 20 * (v - 0.5) ** 2) * (10 - 40 * (v - 0.5))
    assert curve.f_slope(v) == pytest.approx(exact, rel=0.01)
    assert curve.i_slope(v) == pytest.approx(5 * 4e-3 * np.exp(5 * (v - 0.5)), rel=0.01)


def test_ring_curve_extends_along_its_end_slopes():
    curve = estimate.RingCurve(ring_points([0.45, 0.50, 0.55]))
    below, end = curve.f(0.40), curve.f(0.45)
    rate = curve.f_slope(0.45) / end
    assert below == pytest.approx(end * np.exp(-0.05 * rate), rel=1e-9)
    assert curve.f(0.60) > curve.f(0.55)


def test_ring_curve_of_two_points_is_straight_in_log():
    curve = estimate.RingCurve(ring_points([0.45, 0.55]))
    f_low, f_high = ring_points([0.45, 0.55])[0]["f_hz"], ring_points([0.45, 0.55])[1]["f_hz"]
    assert curve.f(0.50) == pytest.approx(np.sqrt(f_low * f_high), rel=1e-9)


def test_ring_curve_refuses_a_garbled_set_of_points():
    with pytest.raises(estimate.EstimateError):
        estimate.RingCurve(ring_points([0.5]))
    with pytest.raises(estimate.EstimateError):
        estimate.RingCurve(ring_points([0.5, 0.5, 0.55]))
    points = ring_points([0.45, 0.50, 0.55])
    points[1]["f_hz"] = -1.0
    with pytest.raises(estimate.EstimateError):
        estimate.RingCurve(points)


def test_other_band_takes_the_reference_shape_through_its_points():
    reference = estimate.RingCurve(ring_points([0.42, 0.47, 0.505, 0.51, 0.55]))
    slower = [{"vring": v, "f_hz": 0.5 * float(reference.f(v)), "i_ring": 0.8 * float(reference.i(v))}
              for v in (0.49, 0.55)]
    curve = estimate.RingCurve(slower, reference=reference)
    for v in (0.42, 0.47, 0.52):
        assert curve.f(v) == pytest.approx(0.5 * reference.f(v), rel=1e-9)
        assert curve.i(v) == pytest.approx(0.8 * reference.i(v), rel=1e-9)
        assert curve.f_slope(v) == pytest.approx(0.5 * reference.f_slope(v), rel=1e-9)
