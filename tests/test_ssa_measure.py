# ---------------------------------------------------------------------------
# test_ssa_measure.py    SSA bench gain, settling and record reading
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from bench import ssa
from model import measure as waveform

BAND = np.logspace(3, 7, 21)


# ---------------------------------------------------------------------------
# Gain error
# ---------------------------------------------------------------------------

def test_flat_gain_error_known_answer():
    assert ssa.gain_error_pct(BAND, np.full(BAND.size, 2.02)) == pytest.approx(1.0)
    assert ssa.gain_error_pct(BAND, np.full(BAND.size, 4.0)) == pytest.approx(100.0)


def test_gain_error_keeps_the_sign_of_the_worst_in_either_order():
    gains = np.full(BAND.size, 2.0)
    gains[0], gains[-1] = 1.95, 2.04
    assert ssa.gain_error_pct(BAND, gains) == pytest.approx(-2.5)
    assert ssa.gain_error_pct(BAND, gains[::-1].copy()) == pytest.approx(-2.5)
    gains[0], gains[-1] = 2.06, 1.97
    assert ssa.gain_error_pct(BAND, gains) == pytest.approx(3.0)


def test_gain_error_reads_magnitude_of_complex_gains():
    gains = 2.04 * np.exp(1j * np.linspace(0, 1, BAND.size))
    assert ssa.gain_error_pct(BAND, gains) == pytest.approx(2.0)


def test_gain_error_ignores_points_outside_the_band():
    frequency = np.concatenate(([100.0], BAND, [1e8]))
    gains = np.concatenate(([1.0], np.full(BAND.size, 2.0), [1.0]))
    assert ssa.gain_error_pct(frequency, gains) == pytest.approx(0.0)


@pytest.mark.parametrize("frequency", [np.logspace(3.3, 7, 10), np.logspace(3, 6.5, 10)])
def test_gain_error_refuses_a_record_short_of_the_band(frequency):
    with pytest.raises(waveform.MeasurementError):
        ssa.gain_error_pct(frequency, np.full(frequency.size, 2.0))


def test_gain_error_refuses_garbage():
    with pytest.raises(waveform.MeasurementError):
        ssa.gain_error_pct(BAND, np.full(BAND.size - 1, 2.0))
    gains = np.full(BAND.size, 2.0)
    gains[3] = math.nan
    with pytest.raises(waveform.MeasurementError):
        ssa.gain_error_pct(BAND, gains)
    with pytest.raises(waveform.MeasurementError):
        ssa.gain_error_pct(BAND[::-1], np.full(BAND.size, 2.0))


# ---------------------------------------------------------------------------
# Worst of several
# ---------------------------------------------------------------------------

def test_worst_signed_in_either_order():
    assert ssa.worst_signed([1.0, -3.0, 2.0]) == -3.0
    assert ssa.worst_signed([-3.0, 1.0]) == -3.0
    assert ssa.worst_signed([1.0, -3.0]) == -3.0
    assert ssa.worst_signed([4.0, -3.0]) == 4.0


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [True], ["1.0"], [None]])
def test_worst_signed_refuses_garbage(values):
    with pytest.raises(ValueError):
        ssa.worst_signed(values)


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------

TIME = np.linspace(0, 4e-6, 40001)
TAU = 0.1e-6
T_EN = 1e-6


def approach(sign=1.0, step=0.01, target=0.335):
    value = np.where(TIME < T_EN, 0.0, target + sign * step * np.exp(-(TIME - T_EN) / TAU))
    return value


def test_settle_time_of_an_exponential():
    settle = ssa.settle_time(TIME, approach(), T_EN, 0.335, 1e-3)
    assert settle == pytest.approx(TAU * math.log(10), rel=2e-3)


def test_settle_time_from_below_as_from_above():
    settle = ssa.settle_time(TIME, approach(-1.0), T_EN, 0.335, 1e-3)
    assert settle == pytest.approx(TAU * math.log(10), rel=2e-3)


def test_settle_time_takes_the_last_exit_from_the_band():
    value = approach()
    late = (TIME > 2.0e-6) & (TIME < 2.2e-6)
    value[late] += 2e-3
    assert ssa.settle_time(TIME, value, T_EN, 0.335, 1e-3) == pytest.approx(1.2e-6, abs=2e-10)


def test_settle_time_counts_from_the_start_given():
    assert ssa.settle_time(TIME, approach(), 1.1e-6, 0.335, 1e-3) == pytest.approx(
        TAU * math.log(10) - 0.1e-6, rel=5e-3)


def test_settle_time_is_zero_when_already_inside():
    value = np.full(TIME.size, 0.3352)
    assert ssa.settle_time(TIME, value, T_EN, 0.335, 1e-3) == 0.0


def test_settle_time_is_none_for_a_value_still_outside_at_the_end():
    value = approach(step=0.01)
    value[-10:] = 0.34
    assert ssa.settle_time(TIME, value, T_EN, 0.335, 1e-3) is None
    value[-10:] = 0.33
    assert ssa.settle_time(TIME, value, T_EN, 0.335, 1e-3) is None


def test_settle_figures_of_a_settled_start():
    figures = ssa.settle_figures(1.0e-6, 4.0e-6, 4.5e-6)
    assert figures["settle_ratio"] == pytest.approx(0.25)
    assert figures["settle_us"] == pytest.approx(1.0)
    assert figures["wait_us"] == pytest.approx(4.0)
    assert figures["settled"] == 1


def test_settle_figures_of_an_unsettled_start_exceed_the_wait():
    figures = ssa.settle_figures(None, 4.0e-6, 4.5e-6)
    assert figures["settle_ratio"] == pytest.approx(1.125)
    assert figures["settle_us"] == pytest.approx(4.5)
    assert figures["settled"] == 0


def test_settle_figures_refuse_a_short_record_or_a_bad_time():
    with pytest.raises(ValueError):
        ssa.settle_figures(None, 4.0e-6, 3.0e-6)
    with pytest.raises(ValueError):
        ssa.settle_figures(5.0e-6, 4.0e-6, 4.5e-6)
    with pytest.raises(ValueError):
        ssa.settle_figures(-1e-9, 4.0e-6, 4.5e-6)
    with pytest.raises(ValueError):
        ssa.settle_figures(1e-6, 0.0, 4.5e-6)


def test_settle_time_refuses_a_start_outside_the_record():
    with pytest.raises(waveform.MeasurementError):
        ssa.settle_time(TIME, approach(), 5e-6, 0.335, 1e-3)


def test_settle_time_refuses_garbage():
    with pytest.raises(ValueError):
        ssa.settle_time(TIME, approach(), T_EN, 0.335, 0.0)
    with pytest.raises(waveform.MeasurementError):
        ssa.settle_time(TIME[::-1], approach(), T_EN, 0.335, 1e-3)


# ---------------------------------------------------------------------------
# AC record
# ---------------------------------------------------------------------------

NAMES = ("v(vg)", "i(vrs)")


def write_record(path, rows, header=None):
    header = header or " ".join(f"frequency {name} {name}" for name in NAMES)
    path.write_text(header + "\n" + "\n".join(" ".join(f"{x:.8e}" for x in row) for row in rows) + "\n")


def test_record_known_answer(tmp_path):
    rows = [(f, 2.0, -0.01 * k, f, 1e-3, 2e-5) for k, f in enumerate((1e3, 1e4, 1e5))]
    write_record(tmp_path / "r.txt", rows)
    frequency, vectors = ssa.read_ac_record(tmp_path / "r.txt", NAMES)
    assert list(frequency) == [1e3, 1e4, 1e5]
    assert vectors["v(vg)"][2] == pytest.approx(2.0 - 0.02j)
    assert vectors["i(vrs)"][0] == pytest.approx(1e-3 + 2e-5j)


def test_record_refuses_other_vectors(tmp_path):
    write_record(tmp_path / "r.txt", [(1e3, 2.0, 0.0, 1e3, 1.0, 0.0)] * 2,
                 header="frequency v(vg) v(vg) frequency i(vrd) i(vrd)")
    with pytest.raises(waveform.MeasurementError):
        ssa.read_ac_record(tmp_path / "r.txt", NAMES)


def test_record_refuses_a_garbled_row(tmp_path):
    (tmp_path / "r.txt").write_text("frequency v(vg) v(vg) frequency i(vrs) i(vrs)\n"
                                    "1e3 2.0 0.0 1e3 1e-3 0.0\n1e4 2.0 x 1e4 1e-3 0.0\n")
    with pytest.raises(waveform.MeasurementError):
        ssa.read_ac_record(tmp_path / "r.txt", NAMES)


def test_record_refuses_mismatched_frequencies(tmp_path):
    write_record(tmp_path / "r.txt", [(1e3, 2.0, 0.0, 1e3, 1.0, 0.0), (1e4, 2.0, 0.0, 2e4, 1.0, 0.0)])
    with pytest.raises(waveform.MeasurementError):
        ssa.read_ac_record(tmp_path / "r.txt", NAMES)


def test_record_missing_raises(tmp_path):
    with pytest.raises(waveform.MeasurementError):
        ssa.read_ac_record(tmp_path / "none.txt", NAMES)


# ---------------------------------------------------------------------------
# Deck parameters
# ---------------------------------------------------------------------------

DECK = "* deck\n.param row  = 27\n.param drop = 0.2\nV1 a 0 {row}\n"


def test_set_params_replaces_the_values():
    text = ssa.set_params(DECK, {"row": 11, "drop": 0.235})
    assert ".param row  = 11\n" in text and ".param drop = 0.235\n" in text
    assert "V1 a 0 {row}" in text


def test_set_params_refuses_an_unknown_name():
    with pytest.raises(KeyError):
        ssa.set_params(DECK, {"rows": 11})


def test_both_decks_carry_the_parameters_the_bench_sets():
    ssa.set_params(ssa.AC_DECK.read_text(), {"row": 11, "drop": 0.2})
    ssa.set_params(ssa.START_DECK.read_text(), {"drop": 0.2, "t_ramp": 1e-6, "t_en": 1e-6, "t_stop": 5e-6})


# ---------------------------------------------------------------------------
# Start levels
# ---------------------------------------------------------------------------

def test_nodeset_lines_take_the_instance_alone():
    levels = {"xssa.p": 0.1671503, "xssa.vgi": 0.335883, "xshunt.g0": 0.3, "vg": 0.33}
    lines = ssa.nodeset_lines(levels)
    assert lines == [".nodeset v(xssa.p)=0.167150 v(xssa.vgi)=0.335883"]


def test_nodeset_lines_wrap():
    levels = {f"xssa.n{k}": 0.1 * k for k in range(8)}
    lines = ssa.nodeset_lines(levels, per_line=3)
    assert len(lines) == 3 and all(line.startswith(".nodeset ") for line in lines)
    assert sum(line.count("=") for line in lines) == 8


@pytest.mark.parametrize("levels", [{}, {"vg": 0.3}, {"xssa.p": math.nan}])
def test_nodeset_lines_refuse_missing_or_broken_levels(levels):
    with pytest.raises(ssa.spice.SimulationError):
        ssa.nodeset_lines(levels)
