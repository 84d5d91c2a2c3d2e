# -----------------------------------------------------------------------------
# test_jitter.py    known answers of the jitter equations
# -----------------------------------------------------------------------------
import numpy as np
import pytest

from model import jitter

F0    = 5e9
T_REF = 3.2e-9


# -----------------------------------------------------------------------------
# Integration
# -----------------------------------------------------------------------------

def test_white_timing_noise_integrates_to_its_bandwidth():
    f = np.geomspace(1e3, 1e8, 300)
    level = 1e-30
    expected = np.sqrt(level * (jitter.F_HIGH - jitter.F_LOW))
    assert jitter.rms_jitter(f, np.full_like(f, level)) == pytest.approx(expected, rel=2e-3)


def test_one_over_f_squared_integrates_in_closed_form():
    f = np.geomspace(1e3, 1e8, 300)
    c = 1e-18
    expected = np.sqrt(c * (1 / jitter.F_LOW - 1 / jitter.F_HIGH))
    assert jitter.rms_jitter(f, c / f ** 2) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("f, psd", [
    (np.geomspace(2e4, 1e8, 50), np.ones(50)),          # starts above 10 kHz
    (np.geomspace(1e3, 1e7, 50), np.ones(50)),          # ends below 40 MHz
    (np.geomspace(1e3, 1e8, 50), -np.ones(50)),         # negative
    (np.geomspace(1e3, 1e8, 50)[::-1], np.ones(50)),    # falling offsets
    (np.geomspace(1e3, 1e8, 50), np.ones(49)),          # one value short
    (np.geomspace(1e3, 1e8, 50), np.full(50, np.nan)),
    (None, np.ones(50)),
])
def test_integration_refuses_bad_input(f, psd):
    with pytest.raises(jitter.JitterError):
        jitter.rms_jitter(f, psd)


# -----------------------------------------------------------------------------
# Ripple
# -----------------------------------------------------------------------------

# 0.15 %/% at 0.7 V and 5 GHz is 1.071 GHz/V: 10 mVpp at 1 MHz moves the edge
# 170.5 ps peak, and an error transfer of 0.041 leaves 4.94 ps rms.

def test_ripple_through_the_error_transfer():
    df_dvdd = 0.15 * F0 / 0.7
    rms = jitter.ripple_jitter(df_dvdd, 0.010, F0, 1e6, 0.041)
    assert rms == pytest.approx(4.943e-12, rel=1e-3)
    assert jitter.ripple_jitter(df_dvdd, 0.010, F0, 1e6, 1.0) * np.sqrt(2) == pytest.approx(170.5e-12, rel=1e-3)


def test_ripple_sign_of_sensitivity_does_not_matter():
    assert jitter.ripple_jitter(-1e9, 0.01, F0, 1e6, 0.05) == jitter.ripple_jitter(1e9, 0.01, F0, 1e6, 0.05)


def test_ripple_scales_inversely_with_its_frequency():
    slow = jitter.ripple_jitter(1e9, 0.01, F0, 1e6, 0.05)
    fast = jitter.ripple_jitter(1e9, 0.01, F0, 2e6, 0.05)
    assert slow == pytest.approx(2 * fast, rel=1e-9)


@pytest.mark.parametrize("args", [
    (1e9, 0.0, F0, 1e6, 0.05), (1e9, 0.01, F0, 0.0, 0.05), (np.nan, 0.01, F0, 1e6, 0.05),
    (1e9, 0.01, F0, 1e6, -0.05), (1e9, "0.01", F0, 1e6, 0.05),
])
def test_ripple_refuses_bad_input(args):
    with pytest.raises(jitter.JitterError):
        jitter.ripple_jitter(*args)


# -----------------------------------------------------------------------------
# Response at the ripple's peaks
# -----------------------------------------------------------------------------

# y = -0.0765 u - 0.4235 u^2 at u = -+0.752 % gives -0.182 and -0.297 %
PEAK_U = 0.005 / 0.665 * 100


def peak_points(a, b, u=PEAK_U):
    return [(-u, a * -u + b * u * u), (u, a * u + b * u * u)]


def test_response_through_the_peaks_in_either_order():
    points = peak_points(-0.0765, -0.4235)
    assert points[0][1] == pytest.approx(-0.1820, abs=2e-4) and points[1][1] == pytest.approx(-0.2970, abs=2e-4)
    for ordered in (points, points[::-1]):
        a, b = jitter.ripple_response(ordered)
        assert a == pytest.approx(-0.0765, rel=1e-12) and b == pytest.approx(-0.4235, rel=1e-12)


def test_response_of_unequal_sides():
    # 0.3 % and 1.2 % either side of 0, y = 2 u + 5 u^2
    points = [(-0.3, -0.6 + 0.45), (1.2, 2.4 + 7.2)]
    assert jitter.ripple_response(points) == pytest.approx((2.0, 5.0), rel=1e-12)
    assert jitter.ripple_response(points[::-1]) == pytest.approx((2.0, 5.0), rel=1e-12)


def test_response_swapped_sides_swap_the_sign_of_a_only():
    (low_u, low_y), (high_u, high_y) = peak_points(0.08, -0.4)
    a, b = jitter.ripple_response([(low_u, high_y), (high_u, low_y)])
    assert a == pytest.approx(-0.08, rel=1e-12) and b == pytest.approx(-0.4, rel=1e-12)


@pytest.mark.parametrize("points", [
    None, [], [(-0.75, -0.18)], [(-0.75, -0.18), (0.75, -0.30), (1.0, 0.0)],
    [(-0.75, np.nan), (0.75, -0.30)], [(-0.75, -0.18), (np.inf, -0.30)], [(-0.75, "-0.18"), (0.75, -0.30)],
    [(-0.75, -0.18), (0.75, None)], [(-0.75, -0.18), (0.75,)], [(-0.75, True), (0.75, -0.30)],
    [(0.0, -0.18), (0.75, -0.30)], [(0.75, -0.18), (0.75, -0.30)], "ab",
])
def test_response_refuses_missing_or_garbled_points(points):
    with pytest.raises(jitter.JitterError):
        jitter.ripple_response(points)


def test_ripple_supply_of_a_pure_b_term_is_rectified():
    # 312.5 reference cycles a ripple period; a b term alone repeats every half period
    supply = jitter.ripple_supply(0.0, -0.4, PEAK_U, 1e6, T_REF)
    k = np.arange(3125)
    values = np.array([supply(n) for n in k])
    assert np.mean(values) == pytest.approx(-0.4 * PEAK_U ** 2 / 2 / 100, rel=1e-6)
    spectrum = np.abs(np.fft.rfft(values - values.mean())) / len(k) * 2
    assert spectrum[10] < 1e-12
    assert spectrum[20] == pytest.approx(0.4 * PEAK_U ** 2 / 2 / 100, rel=1e-6)


def test_ripple_supply_of_a_linear_term_follows_the_sine():
    supply = jitter.ripple_supply(2.0, 0.0, PEAK_U, 1e6, T_REF)
    assert supply(0) == 0.0
    assert supply(78.125) == pytest.approx(2.0 * PEAK_U / 100, rel=1e-12)
    assert supply(3 * 78.125) == pytest.approx(-2.0 * PEAK_U / 100, rel=1e-12)


@pytest.mark.parametrize("args", [
    (np.nan, 0.0, PEAK_U, 1e6, T_REF), (0.1, None, PEAK_U, 1e6, T_REF), (0.1, 0.0, 0.0, 1e6, T_REF),
    (0.1, 0.0, PEAK_U, -1e6, T_REF), (0.1, 0.0, PEAK_U, 1e6, "3.2n"),
])
def test_ripple_supply_refuses_bad_input(args):
    with pytest.raises(jitter.JitterError):
        jitter.ripple_supply(*args)


def test_edge_jitter_about_the_window_mean():
    dt = np.concatenate([np.full(10, 1e-9), 5e-12 + 3e-12 * np.tile([1.0, -1.0], 50)])
    rms, mean, departure = jitter.edge_jitter(dt, 10, 110)
    assert rms == pytest.approx(3e-12, rel=1e-12)
    assert mean == pytest.approx(5e-12, rel=1e-12) and departure == pytest.approx(3e-12, rel=1e-12)


@pytest.mark.parametrize("dt, first, last", [
    (np.zeros(100), 10, 101), (np.zeros(100), -1, 50), (np.zeros(100), 50, 50), (np.zeros(100), 10.0, 50),
    (np.r_[np.zeros(99), np.nan], 10, 100), (None, 0, 10),
])
def test_edge_jitter_refuses_a_bad_window(dt, first, last):
    with pytest.raises(jitter.JitterError):
        jitter.edge_jitter(dt, first, last)


# -----------------------------------------------------------------------------
# Phase noise of a free oscillator
# -----------------------------------------------------------------------------

# L(f) = S_phi / 2 = f0^2 * S_tdot / (2 f^2), with S_tdot single-sided

def test_white_frequency_noise_falls_20_db_a_decade():
    f = np.array([1e5, 1e6])
    c = 1e-21
    level = jitter.phase_noise_dbc(f, jitter.timing_psd(f, np.full(2, c)), F0)
    assert level[0] - level[1] == pytest.approx(20.0, abs=1e-9)
    assert level[1] == pytest.approx(10 * np.log10(F0 ** 2 * c / 1e6 ** 2 / 2), abs=1e-9)


def test_vring_noise_through_its_gain():
    grid = np.array([1e4, 1e6, 1e8])
    psd = 1e-14 * 1e4 / grid                      # 1/f, exact under log-log interpolation
    f = np.array([1e5, 1e7])
    tdot = jitter.vring_timing_psd(f, grid, psd, 2e9, F0)
    assert tdot == pytest.approx((2e9 / F0) ** 2 * 1e-14 * 1e4 / f, rel=1e-9)


def test_vring_noise_refuses_offsets_beyond_its_grid():
    with pytest.raises(jitter.JitterError):
        jitter.vring_timing_psd(np.array([1e9]), np.array([1e4, 1e8]), np.ones(2), 1e9, F0)


# -----------------------------------------------------------------------------
# Ring from its ISF
# -----------------------------------------------------------------------------

GRID = np.array([1e4, 1e6, 1e8, 1e10])


def flat_isf(value):
    phases = np.linspace(0, 1, 16, endpoint=False)
    return phases, np.full(16, value)


def test_white_noise_through_a_flat_isf():
    phases, isf = flat_isf(2e11)
    spectra = {"mn": np.full((8, 4), 1e-22)}
    f = np.array([1e5, 1e6])
    tdot = jitter.ring_timing_psd(f, phases, isf, GRID, spectra, nodes=8, white_from=1e9)
    assert tdot == pytest.approx(8 * (2e11) ** 2 * 1e-22, rel=1e-9)


def test_flicker_through_a_flat_isf():
    phases, isf = flat_isf(2e11)
    spectrum = 1e-22 + 1e-18 / GRID
    spectra = {"mp": np.tile(spectrum, (8, 1))}
    f = np.array([1e6])
    tdot = jitter.ring_timing_psd(f, phases, isf, GRID, spectra, nodes=1, white_from=1e9)
    white = 1e-22 + 1e-18 / 1e10
    flicker = 1e-18 / 1e6 - 1e-18 / 1e10
    assert tdot[0] == pytest.approx((2e11) ** 2 * (white + flicker), rel=1e-6)


def test_flicker_cancels_under_a_balanced_isf():
    # equal and opposite lobes: white noise adds, flicker does not
    phases = (np.arange(16) + 0.5) / 16
    isf = np.where(phases < 0.5, 2e11, -2e11)
    spectrum = 1e-22 + 1e-18 / GRID
    spectra = {"mn": np.tile(spectrum, (16, 1))}
    tdot = jitter.ring_timing_psd(np.array([1e6]), phases, isf, GRID, spectra, nodes=1, white_from=1e9)
    white = 1e-22 + 1e-18 / 1e10
    assert tdot[0] == pytest.approx((2e11) ** 2 * white, rel=1e-6)


def test_devices_add_in_power():
    phases, isf = flat_isf(1e11)
    one = jitter.ring_timing_psd(np.array([1e6]), phases, isf, GRID, {"a": np.full((4, 4), 1e-22)})
    two = jitter.ring_timing_psd(np.array([1e6]), phases, isf, GRID,
                                 {"a": np.full((4, 4), 1e-22), "b": np.full((4, 4), 1e-22)})
    assert two == pytest.approx(2 * one, rel=1e-12)


@pytest.mark.parametrize("spectra", [
    {},
    {"mn": np.full((8, 3), 1e-22)},           # off the grid
    {"mn": np.full((8, 4), -1e-22)},          # negative
    {"mn": np.full(4, 1e-22)},                # no snapshots
])
def test_ring_refuses_bad_spectra(spectra):
    phases, isf = flat_isf(1e11)
    with pytest.raises(jitter.JitterError):
        jitter.ring_timing_psd(np.array([1e6]), phases, isf, GRID, spectra)


# -----------------------------------------------------------------------------
# ISF from kicks
# -----------------------------------------------------------------------------

PERIOD = 200e-12


def kicked_edges(phases, shifts, spacing=3, cycles_before=4):
    """Rising and falling crossings of a ring kicked once every few cycles."""
    kicks = np.array([(cycles_before + k * spacing + p) * PERIOD for k, p in enumerate(phases)])
    total = cycles_before + len(phases) * spacing + 4
    rising = np.arange(total) * PERIOD + 10e-12
    kicks += 10e-12
    falling = rising + PERIOD / 2
    for time, shift in zip(kicks, shifts):
        rising = np.where(rising > time, rising + shift, rising)
        falling = np.where(falling > time, falling + shift, falling)
    return rising, falling, kicks


def test_isf_recovers_known_shifts():
    phases = np.linspace(0.02, 0.98, 12)
    isf = 300 * np.sin(2 * np.pi * phases) + 50
    charge = 2e-15
    rising, falling, kicks = kicked_edges(phases, isf * charge)
    found_phases, found = jitter.isf_from_kicks(rising, falling, kicks, np.full(12, charge))
    # earlier kicks have moved the crossings the phase is counted from
    moved = np.concatenate([[0.0], np.cumsum(isf * charge)[:-1]]) / PERIOD
    assert found_phases == pytest.approx(phases - moved, abs=1e-9)
    assert found == pytest.approx(isf, rel=1e-6)


def test_isf_phase_counts_from_the_rising_crossing():
    # swapping the crossings moves every phase by half a cycle
    rising, falling, kicks = kicked_edges([0.25, 0.3], [1e-13, 1e-13])
    phases, _ = jitter.isf_from_kicks(rising, falling, kicks, [1e-15, 1e-15])
    assert phases == pytest.approx([0.25, 0.3], abs=1e-3)
    swapped, _ = jitter.isf_from_kicks(falling[:-1], rising[1:], kicks, [1e-15, 1e-15])
    assert swapped == pytest.approx([0.75, 0.8], abs=1e-3)


def test_isf_sign_follows_the_charge():
    rising, falling, kicks = kicked_edges([0.4], [2e-13])
    _, positive = jitter.isf_from_kicks(rising, falling, kicks, [1e-15])
    _, negative = jitter.isf_from_kicks(rising, falling, kicks, [-1e-15])
    assert positive[0] == pytest.approx(200.0, rel=1e-6)
    assert negative[0] == pytest.approx(-positive[0])


def test_isf_refuses_bad_input():
    rising, falling, kicks = kicked_edges([0.4, 0.6], [1e-13, 1e-13])
    with pytest.raises(jitter.JitterError):
        jitter.isf_from_kicks(rising, falling, kicks, [1e-15])
    with pytest.raises(jitter.JitterError):
        jitter.isf_from_kicks(rising, falling, kicks, [1e-15, 0.0])
    with pytest.raises(jitter.JitterError):
        jitter.isf_from_kicks(rising[:3], falling, kicks, [1e-15, 1e-15])
    with pytest.raises(jitter.JitterError):
        jitter.isf_from_kicks(rising, falling, kicks[::-1], [1e-15, 1e-15])
    with pytest.raises(jitter.JitterError):
        jitter.isf_from_kicks(rising, falling, kicks, [1e-15, 1e-15], settle_periods=4.0)


# -----------------------------------------------------------------------------
# Quantization
# -----------------------------------------------------------------------------

def test_tdc_quantization_holds_lsb_squared_over_12():
    lsb = 3e-12
    psd = jitter.tdc_quantization_psd(np.array([1e6]), lsb, T_REF)
    assert np.sqrt(psd[0] * 0.5 / T_REF) == pytest.approx(lsb / np.sqrt(12), rel=1e-12)


def test_dsm_quantization_shaping():
    f = np.array([1e6, 2e6])
    k_dco = 0.5e6
    psd = jitter.dsm_quantization_psd(f, k_dco, F0, T_REF, order=2)
    shaping = 4 * np.sin(np.pi * f * T_REF) ** 2
    assert psd == pytest.approx((k_dco * T_REF / F0) ** 2 * shaping * 2 * T_REF / 12, rel=1e-9)
    assert psd[1] / psd[0] == pytest.approx(4.0, rel=1e-3)
    first = jitter.dsm_quantization_psd(f, k_dco, F0, T_REF, order=1)
    assert first[0] == pytest.approx(first[1])


def test_quantization_refuses_bad_input():
    with pytest.raises(jitter.JitterError):
        jitter.tdc_quantization_psd(np.array([1e6]), 0.0, T_REF)
    with pytest.raises(jitter.JitterError):
        jitter.tdc_quantization_psd(np.array([2e8]), 3e-12, T_REF)
    with pytest.raises(jitter.JitterError):
        jitter.dsm_quantization_psd(np.array([1e6]), 0.5e6, F0, T_REF, order=0)


def test_ring_refuses_an_isf_that_misses_part_of_the_cycle():
    phases = np.linspace(0.6, 0.72, 24)
    with pytest.raises(jitter.JitterError):
        jitter.ring_timing_psd(np.array([1e6]), phases, np.ones(24), GRID, {"mn": np.full((8, 4), 1e-22)})


def test_phase_gap_wraps_the_cycle():
    assert jitter.phase_gap([0.1, 0.2, 0.9]) == pytest.approx(0.7)
    assert jitter.phase_gap([0.05, 0.95]) == pytest.approx(0.9)
    assert jitter.phase_gap(np.arange(16) / 16) == pytest.approx(1 / 16)
