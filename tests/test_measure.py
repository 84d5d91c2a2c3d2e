# -----------------------------------------------------------------------------
# test_measure.py    known answers and refused inputs of measure.py
# -----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from model import measure
from model.measure import MeasurementError, NotLocked

CASES = Path(__file__).parent / "cases"
T_REF = 3.2e-9
PS    = 1e-12


# -----------------------------------------------------------------------------
# Crossings, period and frequency
# -----------------------------------------------------------------------------

def sine(f, amplitude=0.3, offset=0.35, step=1 * PS, duration=4e-9):
    time = np.arange(0, duration, step)
    return time, offset + amplitude * np.sin(2 * np.pi * f * time)


def test_sine_period_and_frequency():
    time, value = sine(1.25e9)
    rising = measure.crossings(time, value, 0.35, "rising")
    assert measure.period(rising) == pytest.approx(0.8e-9, abs=0.01 * PS)
    assert measure.frequency(rising) == pytest.approx(1.25e9, rel=1e-5)


def test_rising_and_falling_at_threshold():
    # sin crosses +0.5 at one twelfth of its period going up, five twelfths going down
    time, value = sine(1e9, amplitude=0.2, offset=0.0)
    rising = measure.crossings(time, value, 0.1, "rising")
    falling = measure.crossings(time, value, 0.1, "falling")
    assert rising[0] == pytest.approx(1e-9 / 12, abs=0.05 * PS)
    assert falling[0] == pytest.approx(5e-9 / 12, abs=0.05 * PS)
    assert len(rising) == len(falling) == 4


def test_trapezoid_edges():
    time = np.array([0, 100, 140, 400, 440, 600]) * PS
    value = np.array([0.0, 0.0, 0.7, 0.7, 0.0, 0.0])
    assert measure.crossings(time, value, 0.35, "rising") == pytest.approx([120 * PS])
    assert measure.crossings(time, value, 0.35, "falling") == pytest.approx([420 * PS])
    assert measure.crossings(time, value, 0.175, "rising") == pytest.approx([110 * PS])


@pytest.mark.parametrize("time, value, edge", [
    (None, [0, 1], "rising"),
    ([], [], "rising"),
    ([0, 1, 2], [0, 1], "rising"),
    ([0, 2, 1], [0, 1, 0], "rising"),
    ([0, 1, 2], [0, np.nan, 1], "rising"),
    ([0, 1, 2], ["0", "x", "1"], "rising"),
    ([0, 1, 2], [0, 1, 0], "up"),
    ([0, 1, 2], [0.0, 0.2, 0.1], "rising"),
])
def test_crossings_refuse(time, value, edge):
    with pytest.raises(MeasurementError):
        measure.crossings(time, value, 0.35, edge)


@pytest.mark.parametrize("edges", [None, [], [1e-9], [2e-9, 1e-9], [1e-9, 1e-9]])
def test_period_refuses(edges):
    with pytest.raises(MeasurementError):
        measure.period(edges)


# -----------------------------------------------------------------------------
# Phase error
# -----------------------------------------------------------------------------

REF_EDGES = np.arange(10) * T_REF


@pytest.mark.parametrize("skew", [7 * PS, -7 * PS])
def test_phase_error_skew(skew):
    dt = measure.phase_error(REF_EDGES + skew, REF_EDGES)
    assert dt == pytest.approx(np.full(10, skew), abs=1e-6 * PS)


def test_phase_error_per_cycle_sign():
    skew = np.where(np.arange(10) < 5, 7 * PS, -7 * PS)
    assert measure.phase_error(REF_EDGES + skew, REF_EDGES) == pytest.approx(skew, abs=1e-6 * PS)
    assert measure.phase_error(REF_EDGES, REF_EDGES + skew) == pytest.approx(-skew, abs=1e-6 * PS)


def test_phase_error_pairs_nearest_edge():
    assert measure.phase_error([T_REF + 1.5e-9], REF_EDGES) == pytest.approx([1.5e-9])
    assert measure.phase_error([T_REF + 1.7e-9], REF_EDGES) == pytest.approx([-1.5e-9])


@pytest.mark.parametrize("t_div, t_ref", [
    (None, REF_EDGES),
    ([], REF_EDGES),
    ([1e-9], [0.0]),
    ([1 * PS, 2 * PS], REF_EDGES),
    ([2 * T_REF, T_REF], REF_EDGES),
    ([-1.7e-9, T_REF], REF_EDGES),
    ([T_REF, 9 * T_REF + 1.7e-9], REF_EDGES),
])
def test_phase_error_refuses(t_div, t_ref):
    with pytest.raises(MeasurementError):
        measure.phase_error(t_div, t_ref)


# -----------------------------------------------------------------------------
# TDC code, lock and hold
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("bits, e", [
    ([0, 0, 0, 0, 0, 0, 0], -3.5),
    ([1, 0, 0, 0, 0, 0, 0], -2.5),
    ([1, 1, 1, 0, 0, 0, 0], -0.5),
    ([1, 1, 1, 1, 0, 0, 0], 0.5),
    ([1, 1, 1, 1, 1, 1, 1], 3.5),
])
def test_tdc_code(bits, e):
    assert measure.tdc_code(bits) == e


def test_tdc_code_per_cycle():
    bits = [[1, 1, 1, 1, 1, 0, 0], [True, True, False, False, False, False, False]]
    assert list(measure.tdc_code(bits)) == [1.5, -1.5]


def test_tdc_code_bubble():
    bubble = [1, 1, 0, 1, 0, 0, 0]
    with pytest.raises(MeasurementError):
        measure.tdc_code(bubble)
    assert measure.tdc_code(bubble, allow_bubbles=True) == -0.5


@pytest.mark.parametrize("bits", [
    None,
    [],
    [1, 1, 1, 0, 0, 0],
    [1, 1, 1, 0, 0, 0, 0, 0],
    [1, 1, 2, 0, 0, 0, 0],
    [0, 0, 0, 0, 1, 1, 1],
    "1110000",
])
def test_tdc_code_refuses(bits):
    with pytest.raises(MeasurementError):
        measure.tdc_code(bits)


def settling_at_23():
    e = np.array([3.5] * 8 + [2.5, 2.5, 1.5, 0.5, -0.5, -1.5, -0.5, 0.5]
                 + [0.5, -0.5, 1.5, 0.5, -0.5, 0.5, -1.5] + [0.5, -0.5] * 20)
    assert len(e) == 63 and e[22] == -1.5
    return e


def test_lock_cycles():
    e = settling_at_23()
    assert measure.lock_cycles(e) == 23
    assert measure.lock_cycles(e, tolerance=2) == 10
    assert measure.lock_cycles(e, tolerance=1.5) == 10
    assert measure.lock_cycles(-e) == 23
    assert measure.lock_cycles(np.full(20, 0.5)) == 0


def test_lock_cycles_not_locked():
    with pytest.raises(NotLocked):
        measure.lock_cycles(np.full(64, 3.5))
    with pytest.raises(NotLocked):
        measure.lock_cycles([3.5] * 60 + [0.5] * 7)
    assert measure.lock_cycles([3.5] * 60 + [0.5] * 8) == 60


@pytest.mark.parametrize("sequence", [None, [], [0.5, np.nan, 0.5], [[0.5, 0.5]], "0.5"])
def test_lock_cycles_refuses(sequence):
    with pytest.raises(MeasurementError):
        measure.lock_cycles(sequence)


def test_tdc_hold_both_orders():
    head = [3.5, 3.5, 2.5]
    assert measure.tdc_hold(head + [0.5, -1.5, 0.5], 3) == 1.5
    assert measure.tdc_hold(head + [-0.5, 1.5, -0.5], 3) == 1.5
    assert measure.tdc_hold(head + [-2.5, 0.5], 3) == 2.5
    assert measure.tdc_hold(head + [0.5, -2.5], 3) == 2.5
    assert measure.tdc_hold(head + [0.5, -0.5], 2) == 2.5


@pytest.mark.parametrize("sequence, lock_index", [
    (None, 0),
    ([], 0),
    ([0.5, 0.5], 2),
    ([0.5, 0.5], -1),
    ([0.5, 0.5], 1.0),
    ([0.5, 0.5], None),
])
def test_tdc_hold_refuses(sequence, lock_index):
    with pytest.raises(MeasurementError):
        measure.tdc_hold(sequence, lock_index)


# -----------------------------------------------------------------------------
# Power
# -----------------------------------------------------------------------------

def supply(duration=6 * T_REF, step=2 * PS):
    time = np.arange(0, duration + step / 2, step)
    current = 2e-3 + 1e-3 * np.sin(2 * np.pi * 3 / T_REF * time)
    return time, np.full_like(time, 0.7), current


def test_average_power():
    time, voltage, current = supply()
    assert measure.average_power(time, voltage, current, 0.0, 4) == pytest.approx(1.4e-3, rel=1e-4)
    assert measure.average_power(time, voltage, current, 1.003e-9, 1) == pytest.approx(1.4e-3, rel=1e-4)


def test_average_power_window():
    # a current ramp of 1 mA a cycle has a mean of 1 mA over the first cycle
    # and 2 mA over the first two
    time = np.linspace(0, 3 * T_REF, 301)
    current = 1e-3 * time / T_REF
    voltage = np.full_like(time, 0.7)
    assert measure.average_power(time, voltage, current, 0.0, 1) == pytest.approx(0.35e-3, rel=1e-6)
    assert measure.average_power(time, voltage, current, 0.0, 2) == pytest.approx(0.7e-3, rel=1e-6)


def test_average_power_refuses_source_sign():
    time, voltage, current = supply()
    with pytest.raises(MeasurementError):
        measure.average_power(time, voltage, -current, 0.0, 4)


@pytest.mark.parametrize("change", ["cycles_half", "cycles_zero", "late_window",
                                    "early_window", "short_current", "nan_voltage"])
def test_average_power_refuses(change):
    time, voltage, current = supply()
    t_start, cycles = 0.0, 4
    if change == "cycles_half":
        cycles = 1.5
    elif change == "cycles_zero":
        cycles = 0
    elif change == "late_window":
        t_start = 3 * T_REF
    elif change == "early_window":
        t_start = -1e-12
    elif change == "short_current":
        current = current[:-1]
    elif change == "nan_voltage":
        voltage[10] = np.nan
    with pytest.raises(MeasurementError):
        measure.average_power(time, voltage, current, t_start, cycles)


# -----------------------------------------------------------------------------
# ngspice wrdata
# -----------------------------------------------------------------------------

def test_wrdata_case():
    time, vectors = measure.read_wrdata(CASES / "wrdata_sine.txt")
    assert list(vectors) == ["v(a)", "v(b)"]
    assert time[-1] == pytest.approx(4e-9)

    sine_rising = measure.crossings(time, vectors["v(a)"], 0.35, "rising")
    sine_falling = measure.crossings(time, vectors["v(a)"], 0.35, "falling")
    assert sine_rising[0] == pytest.approx(0.91667e-9, abs=0.1 * PS)
    assert sine_falling[0] == pytest.approx(0.41667e-9, abs=0.1 * PS)
    assert measure.period(sine_rising) == pytest.approx(1e-9, abs=0.1 * PS)

    assert measure.crossings(time, vectors["v(b)"], 0.35, "rising") == pytest.approx([0.22e-9, 2.22e-9])
    assert measure.crossings(time, vectors["v(b)"], 0.35, "falling") == pytest.approx([0.82e-9, 2.82e-9])


def test_wrdata_without_header(tmp_path):
    path = tmp_path / "plain.txt"
    path.write_text(" 0.0 1.0 0.0 -1.0\n 1e-12 2.0 1e-12 -2.0\n")
    time, vectors = measure.read_wrdata(path, names=["x", "y"])
    assert list(time) == [0.0, 1e-12]
    assert list(vectors["x"]) == [1.0, 2.0]
    assert list(vectors["y"]) == [-1.0, -2.0]


@pytest.mark.parametrize("text, names", [
    ("", None),
    (" time v(a)\n", None),
    (" 0.0 1.0 0.0 -1.0\n 1e-12 2.0 1e-12 -2.0\n", None),
    (" 0.0 1.0 0.0 -1.0\n 1e-12 2.0 1e-12 -2.0\n", ["x"]),
    (" time v(a) time v(b)\n 0.0 1.0 0.0 2.0\n 1e-12 1.0 1e-12 2.0\n", ["v(b)", "v(a)"]),
    (" time v(a) v(b)\n 0.0 1.0 2.0\n 1e-12 1.0 2.0\n", None),
    (" time v(a) time v(b)\n 0.0 1.0 0.0 2.0\n 1e-12 1.0 1e-12\n", None),
    (" time v(a) time v(b)\n 0.0 1.0 0.0 2.0\n 1e-12 1.0 2e-12 2.0\n", None),
    (" time v(a) time v(b)\n 0.0 1.0 0.0 2.0\n 1e-12 nan? 1e-12 2.0\n", None),
    (" time v(a)\n 1e-12 1.0\n 0.0 1.0\n", None),
])
def test_wrdata_refuses(tmp_path, text, names):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        measure.read_wrdata(path, names)


def test_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        measure.read_wrdata(tmp_path / "absent.txt")


# -----------------------------------------------------------------------------
# Lock, hold and code agreement of the transistor loop
# -----------------------------------------------------------------------------

def test_lock_start_is_the_first_stay_of_32():
    # out at 3, a stay of 10 from 4, out at 14, a stay of 40 from 15
    e = [3.5, 2.5, 1.5, -1.5] + [0.5] * 10 + [1.5] + [-0.5, 0.5] * 20
    assert measure.lock_start(e) == 15
    assert measure.lock_start(-np.array(e)) == 15
    assert measure.lock_start(e, stay=10) == 4
    assert measure.lock_start(e, tolerance=1.5, stay=32) == 2


def test_lock_start_ignores_a_later_excursion():
    e = [3.5] * 5 + [0.5] * 32 + [2.5] + [0.5] * 10
    assert measure.lock_start(e) == 5


@pytest.mark.parametrize("sequence", [[3.5, -3.5] * 40, [0.5] * 31, [1.5] + [0.5] * 31])
def test_lock_start_refuses_a_run_that_never_settles(sequence):
    with pytest.raises(NotLocked):
        measure.lock_start(sequence)


@pytest.mark.parametrize("sequence", [None, [], "0.5", [[0.5, 0.5]], [0.5, np.nan] * 20])
def test_lock_start_refuses_garbled_input(sequence):
    with pytest.raises(MeasurementError):
        measure.lock_start(sequence)


def test_edge_hold_reads_the_16_cycles_after_the_stay():
    lsb = 3e-12
    dt = np.zeros(60)
    dt[2 + 31] = 9e-12           # inside the stay, not judged
    dt[2 + 32 + 5] = 2.4e-12
    dt[2 + 32 + 9] = -1.2e-12
    dt[2 + 48] = 12e-12          # after the window, not judged
    assert measure.edge_hold(dt, lsb, 2) == pytest.approx(0.8)
    dt[2 + 32 + 9] = -3.3e-12
    assert measure.edge_hold(dt, lsb, 2) == pytest.approx(1.1)
    assert measure.edge_hold(-dt, lsb, 2) == pytest.approx(1.1)
    assert measure.edge_hold(dt, 2 * lsb, 2) == pytest.approx(0.55)


def test_edge_hold_refuses_a_short_record_and_bad_input():
    with pytest.raises(MeasurementError):
        measure.edge_hold(np.zeros(49), 3e-12, 2)
    for lsb in (0, -3e-12, None, np.nan):
        with pytest.raises(MeasurementError):
            measure.edge_hold(np.zeros(60), lsb, 2)
    for lock in (-1, 1.0, None, True):
        with pytest.raises(MeasurementError):
            measure.edge_hold(np.zeros(60), 3e-12, lock)


def test_code_agreement_known_answers():
    lsb = 3e-12
    # 20 ps saturates the code, 1 ps is in the bin above zero, -2 ps below
    e = [3.5, 0.5, -0.5]
    assert measure.code_agreement(e, [20e-12, 1e-12, -2e-12], lsb) == pytest.approx(1 / 6)
    # a code one cycle stale against a falling error
    late = measure.code_agreement([3.5, 2.5, 1.5], [7.5e-12, 4.5e-12, 1.5e-12], lsb)
    assert late == pytest.approx(1.0)
    stale = measure.code_agreement([3.5, 3.5, 2.5], [7.5e-12, 4.5e-12, 1.5e-12], lsb)
    assert stale == pytest.approx(2.0)
    # a swapped sign is caught in both orders
    assert measure.code_agreement([0.5, -2.5], [1e-12, 7e-12], lsb) > 4
    assert measure.code_agreement([-2.5, 0.5], [7e-12, 1e-12], lsb) > 4


def test_code_agreement_refuses_bad_input():
    with pytest.raises(MeasurementError):
        measure.code_agreement([0.5, 0.5], [1e-12], 3e-12)
    with pytest.raises(MeasurementError):
        measure.code_agreement([0.4], [1e-12], 3e-12)
    with pytest.raises(MeasurementError):
        measure.code_agreement([4.5], [1e-12], 3e-12)
    with pytest.raises(MeasurementError):
        measure.code_agreement([0.5], [1e-12], 0)


def test_toggles_per_cycle_counts_every_group():
    rows = [22, 22, 22, 23, 22]
    cols = [31, 31, 30, 0, 31]
    fine = [7, 6, 8, 7, 6]
    # changes a cycle: 1, 1 + 2, 1 + 30 + 1, 1 + 31 + 1
    assert measure.toggles_per_cycle({"row": rows, "col": cols, "fine": fine}, 0, 5) == pytest.approx(17.25)
    assert measure.toggles_per_cycle({"fine": fine}, 0, 5) == pytest.approx(1.25)
    assert measure.toggles_per_cycle({"fine": fine}, 1, 3) == pytest.approx(2.0)


def test_toggles_per_cycle_refuses_bad_input():
    with pytest.raises(MeasurementError):
        measure.toggles_per_cycle({}, 0, 2)
    with pytest.raises(MeasurementError):
        measure.toggles_per_cycle({"fine": [1, 2.5, 3]}, 0, 3)
    with pytest.raises(MeasurementError):
        measure.toggles_per_cycle({"fine": [1, 2, 3]}, 0, 4)
    with pytest.raises(MeasurementError):
        measure.toggles_per_cycle({"fine": [1, 2, 3]}, 2, 3)


def test_rms_difference_known_answer():
    measured = np.full(40, 20e-12)
    modelled = measured.copy()
    modelled[:10] += 4e-12          # RMS of 2 ps over 40 cycles
    assert measure.rms_difference_pct(measured, modelled, 20e-12) == pytest.approx(10.0)
    assert measure.rms_difference_pct(modelled, measured, -20e-12) == pytest.approx(10.0)
    longer = np.concatenate([modelled, np.full(20, 1e-9)])
    assert measure.rms_difference_pct(measured, longer, 20e-12) == pytest.approx(10.0)


def test_rms_difference_refuses_short_or_bad_input():
    with pytest.raises(MeasurementError):
        measure.rms_difference_pct(np.zeros(39), np.zeros(40), 20e-12)
    with pytest.raises(MeasurementError):
        measure.rms_difference_pct(np.zeros(40), np.zeros(40), 0)
    with pytest.raises(MeasurementError):
        measure.rms_difference_pct(None, np.zeros(40), 20e-12)


def test_window_frequencies_and_settling():
    # 5 GHz falling to 4.99 GHz with a 3 ns time constant, then flat
    t, edges, f = 0.0, [], []
    while t < 20e-9:
        freq = 4.99e9 + 0.01e9 * np.exp(-t / 3e-9) if t < 12e-9 else 4.99e9
        t += 1 / freq
        edges.append(t)
    values = measure.window_frequencies(edges, 0, 3.2e-9, 6)
    assert values[0] > values[1] > values[2]
    assert values[-1] == pytest.approx(4.99e9, rel=1e-6)
    k = measure.settled_window(values)
    assert abs(values[k + 1] / values[k] - 1) <= 50e-6
    assert abs(values[k - 1] / values[k] - 1) > 50e-6


def test_settled_window_both_orders_and_refusals():
    assert measure.settled_window([4.9e9, 4.95e9, 4.9999e9, 5.0e9]) == 2
    assert measure.settled_window([5.1e9, 5.05e9, 5.0001e9, 5.0e9]) == 2
    with pytest.raises(measure.NotSettled):
        measure.settled_window([4.9e9, 4.95e9, 4.99e9])
    with pytest.raises(MeasurementError):
        measure.settled_window([5e9])
    with pytest.raises(MeasurementError):
        measure.window_frequencies([1e-9, 2e-9], 0, 3.2e-9, 1)


def test_window_frequencies_overlap_by_their_hop():
    # 5 GHz for 6.4 ns, then 5.01 GHz
    t, edges = 0.0, []
    while t < 16e-9:
        t += 1 / (5e9 if t < 6.4e-9 else 5.01e9)
        edges.append(t)
    values = measure.window_frequencies(edges, 0, 6.4e-9, 3, hop=3.2e-9)
    assert values[0] == pytest.approx(5e9, rel=1e-5)
    # the middle window holds one period of each
    assert values[1] == pytest.approx(5.005e9, rel=2e-4) and values[1] > 5.002e9
    assert values[2] == pytest.approx(5.01e9, rel=1e-5)
    with pytest.raises(MeasurementError):
        measure.window_frequencies(edges, 0, 6.4e-9, 3, hop=0)


def test_settled_window_compares_windows_a_gap_apart():
    # neighbours agree, windows two apart do not until the last pair
    values = [5.0e9, 5.0002e9, 5.0004e9, 5.0005e9, 5.0005e9, 5.00051e9]
    assert measure.settled_window(values) == 0
    assert measure.settled_window(values, gap=2) == 2
    assert measure.settled_window(values[::-1], gap=2) == 0
    with pytest.raises(measure.NotSettled):
        measure.settled_window(values[:4], gap=2)
    with pytest.raises(MeasurementError):
        measure.settled_window(values[:2], gap=2)
    with pytest.raises(MeasurementError):
        measure.settled_window(values, gap=0)


def test_lock_kept_is_lock_start_when_the_tdc_stays():
    e = [3, -2, 2, 0.5, -0.5] + [0.5, -0.5] * 30
    assert measure.lock_kept(e) == 3
    assert measure.lock_kept(e, stay=10) == 3


def test_lock_kept_refuses_a_later_excursion_of_either_sign():
    for sign in (1, -1):
        e = [3, 0.5] + [0.5] * 40 + [sign * 1.5] + [0.5] * 5
        with pytest.raises(measure.NotLocked, match="cycle 42"):
            measure.lock_kept(e)


@pytest.mark.parametrize("sequence", [[], [np.nan] * 40, "garbled"])
def test_lock_kept_refuses_garbled_input(sequence):
    with pytest.raises((measure.MeasurementError, measure.NotLocked)):
        measure.lock_kept(sequence)
