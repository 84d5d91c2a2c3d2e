# -----------------------------------------------------------------------------
# test_model_calibration.py    known answers of normalisation and DCO fits
# -----------------------------------------------------------------------------
import numpy as np
import pytest

from model import calibration, loop, zdomain


# -----------------------------------------------------------------------------
# TDC
# -----------------------------------------------------------------------------

def test_uniform_tdc_has_one_lsb():
    mean, central = calibration.tdc_lsb(3e-12 * (np.arange(7) - 3))
    assert mean == pytest.approx(3e-12)
    assert central == pytest.approx(3e-12)


def test_central_lsb_differs_from_the_mean():
    thresholds = np.array([-10, -7, -4, 0, 2, 6, 10]) * 1e-12
    mean, central = calibration.tdc_lsb(thresholds)
    assert mean == pytest.approx(20e-12 / 6)
    assert central == pytest.approx(3e-12)


@pytest.mark.parametrize("thresholds", [
    None, [1, 2, 3, 4, 5, 6], [1, 2, 3, 4, 5, 6, 5], [1, 2, 3, np.nan, 5, 6, 7], "1234567",
])
def test_tdc_refuses_bad_thresholds(thresholds):
    with pytest.raises(calibration.CalibrationError):
        calibration.tdc_lsb(thresholds)


# -----------------------------------------------------------------------------
# Normalisation
# -----------------------------------------------------------------------------

def test_loop_gain_matches_the_edge_model():
    k = calibration.loop_gain_lsb(0.5e6, 5e9, 16, 3e-12)
    assert k == pytest.approx(16 * 0.5e6 / 25e18 / 3e-12)
    assert k == pytest.approx(loop.code_gain(0.5e6, 5e9, 3e-12, 16 / 5e9))


def test_loop_gain_refuses_bad_input():
    for args in [(0.0, 5e9, 16, 3e-12), (0.5e6, 5e9, 9, 3e-12), (0.5e6, 5e9, 16.0, 3e-12),
                 (0.5e6, np.nan, 16, 3e-12), (0.5e6, 5e9, True, 3e-12)]:
        with pytest.raises(calibration.CalibrationError):
            calibration.loop_gain_lsb(*args)


@pytest.mark.parametrize("k_seen", [0.0123, 0.1, 0.37])
def test_registers_hold_the_gains_within_the_mantissa_step(k_seen):
    kp, ki = calibration.normalised_gains(k_seen)
    assert kp * k_seen == pytest.approx(calibration.ALPHA, rel=1 / 31)
    assert ki * k_seen == pytest.approx(calibration.BETA, rel=1 / 31)


def test_matched_loop_meets_the_design():
    figures = calibration.loop_figures(0.1, 0.1)
    assert 16e6 < figures["bw_hz"] < 24e6
    assert figures["pm_deg"] > 50


def test_loop_normalised_to_half_its_gain_is_twice_as_fast():
    matched = calibration.loop_figures(0.1, 0.1)
    doubled = calibration.loop_figures(0.1, 0.2)
    assert doubled["alpha"] == pytest.approx(2 * matched["alpha"])
    assert doubled["bw_hz"] > 1.6 * matched["bw_hz"]
    assert doubled["pm_deg"] < matched["pm_deg"]


def test_loop_figures_follow_the_z_domain_analysis():
    figures = calibration.loop_figures(0.2, 0.23)
    assert figures["bw_hz"] == pytest.approx(zdomain.bandwidth(figures["alpha"], figures["beta"]))


# -----------------------------------------------------------------------------
# DCO from ring and network
# -----------------------------------------------------------------------------

def test_log_fit_recovers_an_exponential():
    v = np.linspace(0.4, 0.6, 5)
    value, slope = calibration.fit_log(v, 2e9 * np.exp(8 * v))
    assert value(0.5) == pytest.approx(2e9 * np.exp(4.0), rel=1e-9)
    assert slope(0.5) == pytest.approx(8 * 2e9 * np.exp(4.0), rel=1e-9)


def test_log_fit_refuses_too_few_or_negative_points():
    with pytest.raises(calibration.CalibrationError):
        calibration.fit_log([0.4, 0.5], [1.0, 2.0], degree=2)
    with pytest.raises(calibration.CalibrationError):
        calibration.fit_log([0.4, 0.5, 0.6], [1.0, -2.0, 3.0])


def test_vring_settles_where_currents_balance():
    # DCR: 10 mA/V of drop from 0.7 V; ring: 8 mA/V
    v = calibration.settle_vring(lambda x: 0.01 * (0.7 - x), lambda x: 0.008 * x, 0.2, 0.7)
    assert v == pytest.approx(0.7 * 0.01 / 0.018, abs=1e-9)


def test_vring_refuses_an_unbracketed_balance():
    with pytest.raises(calibration.CalibrationError):
        calibration.settle_vring(lambda x: 0.01 * (0.7 - x), lambda x: 0.008 * x, 0.5, 0.7)


def test_dco_gain_from_slopes():
    # 10 GHz/V, 2 uA a code, 20 mS on the node: 1 MHz a code
    assert calibration.dco_gain(10e9, 15e-3, 2e-6, -5e-3) == pytest.approx(1e6)
    with pytest.raises(calibration.CalibrationError):
        calibration.dco_gain(10e9, -15e-3, 2e-6, 5e-3)
    with pytest.raises(calibration.CalibrationError):
        calibration.dco_gain(10e9, 15e-3, -2e-6, -5e-3)
