# ---------------------------------------------------------------------------
# test_logic_measure.py    lock, hold and gain figures of the logic bench
# ---------------------------------------------------------------------------
import math

import pytest

from tests.logic.measure import BenchError, expected_bands, gain_error, hold, lock_cycle, step_runs

INSIDE, OUTSIDE, SATURATED = 0.5, 1.5, 3.5


# ---------------------------------------------------------------------------
# Lock cycle
# ---------------------------------------------------------------------------

def test_lock_after_a_saturated_start():
    assert lock_cycle([SATURATED] * 5 + [INSIDE, -INSIDE] * 16) == 5


def test_lock_needs_32_cycles_in_a_row():
    # a window of 16 would give 0 here
    errors = [INSIDE] * 20 + [-OUTSIDE] + [-INSIDE] * 32
    assert lock_cycle(errors) == 21


def test_an_error_of_either_sign_breaks_the_run():
    for sign in (1, -1):
        assert lock_cycle([INSIDE] * 10 + [sign * OUTSIDE] + [INSIDE] * 32) == 11


def test_no_lock_in_a_short_run():
    assert lock_cycle([INSIDE] * 31) is None
    assert lock_cycle([SATURATED] * 40 + [INSIDE] * 31) is None


@pytest.mark.parametrize("errors", [None, [], [[INSIDE] * 32], [INSIDE] * 31 + [math.nan], "abc"])
def test_lock_cycle_refuses_garbled_errors(errors):
    with pytest.raises((BenchError, ValueError)):
        lock_cycle(errors)


def test_lock_cycle_refuses_an_empty_window():
    with pytest.raises(BenchError):
        lock_cycle([INSIDE] * 40, window=0)


# ---------------------------------------------------------------------------
# Hold
# ---------------------------------------------------------------------------

def test_hold_takes_the_worst_error_after_start():
    errors = [SATURATED, INSIDE, -OUTSIDE, INSIDE, -SATURATED]
    assert hold(errors, 1, 3) == OUTSIDE
    assert hold(errors, 1, 4) == SATURATED


def test_hold_refuses_cycles_past_the_run():
    with pytest.raises(BenchError):
        hold([INSIDE] * 10, 5, 6)
    with pytest.raises(BenchError):
        hold([INSIDE] * 10, -1, 2)


# ---------------------------------------------------------------------------
# Gain error
# ---------------------------------------------------------------------------

# (16, 10) is kp = 1.0 and (24, 5) is ki = 0.046875 fine codes per LSB.
KP_ONE, KI_SMALL = (16, 10), (24, 5)


def test_gain_error_takes_kp_when_it_is_worse():
    # K = 0.2: kp reads +1.52 %, ki -1.32 %
    assert gain_error(KP_ONE, KI_SMALL, 0.2) == pytest.approx(0.2 / 0.197 - 1)


def test_gain_error_takes_ki_when_it_is_worse():
    # K = 0.197: kp reads exactly, ki -2.80 %
    assert gain_error(KP_ONE, KI_SMALL, 0.197) == pytest.approx(0.046875 * 0.197 / 0.0095 - 1)


def test_gain_error_of_a_gain_twice_too_high():
    assert gain_error((16, 11), (24, 6), 0.197) == pytest.approx(1.0)


@pytest.mark.parametrize("k_loop", [0, -0.2, math.nan, math.inf, None, "0.2"])
def test_gain_error_refuses_a_garbled_loop_gain(k_loop):
    with pytest.raises(BenchError):
        gain_error(KP_ONE, KI_SMALL, k_loop)


# ---------------------------------------------------------------------------
# Expected band
# ---------------------------------------------------------------------------

def test_band_is_the_first_whose_ceiling_clears_the_margin():
    assert expected_bands([0.9, 1.10, 1.3, 1.5]) == {1}
    assert expected_bands([1.2, 1.3, 1.4, 1.5]) == {0}
    assert expected_bands([0.5, 0.7, 0.9, 1.5]) == {3}


def test_band_within_a_count_of_the_margin_allows_both():
    assert expected_bands([1.06, 1.2, 1.4, 1.6]) == {0, 1}


def test_no_band_reaches():
    assert expected_bands([0.5, 0.6, 0.7, 0.8]) == set()


@pytest.mark.parametrize("ratios", [[1.1, 1.2, 1.3], [1.1, 0, 1.3, 1.4], []])
def test_expected_bands_refuses_garbled_ratios(ratios):
    with pytest.raises(BenchError):
        expected_bands(ratios)


# ---------------------------------------------------------------------------
# Step runs
# ---------------------------------------------------------------------------

def test_step_runs_in_order():
    assert step_runs([0, 0, 6, 6, 6, 1, 6, 0]) == [(0, 2), (6, 3), (1, 1), (6, 1), (0, 1)]
    assert step_runs([5]) == [(5, 1)]


@pytest.mark.parametrize("steps", [None, [], [0, 8], [0, -1], [0, 1.5], [True, 0], "06"])
def test_step_runs_refuses_garbled_codes(steps):
    with pytest.raises(BenchError):
        step_runs(steps)
