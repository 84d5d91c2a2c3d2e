# ---------------------------------------------------------------------------
# test_dco_helpers.py    known answers for the dco bench measurements
# ---------------------------------------------------------------------------
import math

import pytest

from bench import dco


# ---------------------------------------------------------------------------
# Code split and line levels
# ---------------------------------------------------------------------------

def test_split_code_known_answers():
    assert dco.split_code(0) == (0, 0, 0)
    assert dco.split_code(8191) == (31, 31, 7)
    assert dco.split_code(256 * 5 + 8 * 3 + 6) == (5, 3, 6)
    assert dco.split_code(256 * 3 + 8 * 5 + 2) == (3, 5, 2)


@pytest.mark.parametrize("code", [-1, 8192])
def test_split_code_out_of_range_raises(code):
    with pytest.raises(ValueError):
        dco.split_code(code)


@pytest.mark.parametrize("code", [12.0, "12", None, True])
def test_split_code_not_an_int_raises(code):
    with pytest.raises(TypeError):
        dco.split_code(code)


def test_line_levels_are_thermometer_counts():
    levels = dco.line_levels(256 * 2 + 8 * 30 + 1)
    assert [levels[f"row_n{k}"] for k in range(4)] == [True, True, False, False]
    assert sum(levels[f"col_n{k}"] for k in range(31)) == 30
    assert levels["col_n29"] and not levels["col_n30"]
    assert [levels[f"fine_n{k}"] for k in range(7)] == [True] + [False] * 6
    assert len(levels) == 31 + 31 + 7


def test_line_levels_full_and_empty_codes():
    assert not any(dco.line_levels(0).values())
    assert all(dco.line_levels(8191).values())


# ---------------------------------------------------------------------------
# Frequency and steps
# ---------------------------------------------------------------------------

def test_frequency_from_crossings():
    assert dco.frequency_ghz(1.0e-9, 1.6e-9, 3) == pytest.approx(5.0)
    assert dco.frequency_ghz(0.5e-9, 1.3e-9, 2) == pytest.approx(2.5)


@pytest.mark.parametrize("first, last, periods", [(1.6e-9, 1.0e-9, 3), (1e-9, 1e-9, 3),
                                                  (0.0, 1e-9, 3), (1e-9, 2e-9, 0)])
def test_frequency_rejects_swapped_or_empty_crossings(first, last, periods):
    with pytest.raises(ValueError):
        dco.frequency_ghz(first, last, periods)


def test_step_pct_sign_and_scale():
    assert dco.step_pct(5.0, 5.0035, 7) == pytest.approx(0.01)
    assert dco.step_pct(4.0, 3.96) == pytest.approx(-1.0)


@pytest.mark.parametrize("before, after, steps", [(0.0, 1.0, 1), (1.0, -1.0, 1), (1.0, 2.0, 0)])
def test_step_pct_rejects_bad_input(before, after, steps):
    with pytest.raises(ValueError):
        dco.step_pct(before, after, steps)


# ---------------------------------------------------------------------------
# Band overlap and choice
# ---------------------------------------------------------------------------

def test_overlap_uses_the_narrower_span():
    # overlap 1.0 GHz against spans of 2.0 and 4.0 GHz
    assert dco.overlap_pct([(2.0, 4.0), (3.0, 7.0)]) == pytest.approx(50.0)
    assert dco.overlap_pct([(2.0, 6.0), (5.0, 7.0)]) == pytest.approx(50.0)


def test_overlap_takes_the_worst_pair_in_either_order():
    low_first = [(2.0, 4.0), (3.0, 7.0), (6.8, 9.0)]
    low_last = [(2.0, 4.0), (3.8, 7.0), (5.0, 9.0)]
    assert dco.overlap_pct(low_first) == pytest.approx(0.2 / 2.2 * 100)
    assert dco.overlap_pct(low_last) == pytest.approx(0.2 / 2.0 * 100)


def test_overlap_gap_is_negative():
    assert dco.overlap_pct([(2.0, 3.0), (3.5, 5.0)]) == pytest.approx(-50.0)


@pytest.mark.parametrize("edges", [[(2.0, 4.0)], [(4.0, 2.0), (3.0, 5.0)], [(0.0, 2.0), (1.0, 3.0)]])
def test_overlap_rejects_bad_edges(edges):
    with pytest.raises(ValueError):
        dco.overlap_pct(edges)


def test_choose_band_takes_the_slowest_band_with_margin():
    edges = [(2.0, 4.6), (2.4, 5.6), (3.1, 6.9), (4.1, 8.8)]
    assert dco.choose_band(edges, 3.125) == 0
    assert dco.choose_band(edges, 5.0) == 1
    assert dco.choose_band(edges, 5.4) == 2
    assert dco.choose_band(edges, 8.0) == 3


def test_choose_band_raises_outside_every_band():
    with pytest.raises(ValueError):
        dco.choose_band([(2.0, 4.6), (2.4, 5.6)], 5.5)
    with pytest.raises(ValueError):
        dco.choose_band([(2.0, 4.6)], 0.0)


# ---------------------------------------------------------------------------
# Code interpolation
# ---------------------------------------------------------------------------

def test_interpolation_is_exact_on_a_power_law():
    # f = k * (code + base)^0.5 is a straight line in log f against log conductance
    def f(code):
        return 0.05 * math.sqrt(code + dco.BASE_CODES)
    points = {0: f(0), 8191: f(8191)}
    assert dco.interpolate_code(points, f(3000)) == 3000
    assert dco.interpolate_code(points, f(6100)) == 6100


def test_interpolation_picks_the_bracketing_pair():
    points = {0: 2.0, 4000: 4.0, 8191: 5.0}
    assert 0 < dco.interpolate_code(points, 3.0) < 4000
    assert 4000 < dco.interpolate_code(points, 4.5) < 8191


def test_interpolation_raises_outside_or_on_falling_points():
    with pytest.raises(ValueError):
        dco.interpolate_code({0: 2.0, 8191: 5.0}, 5.5)
    with pytest.raises(ValueError):
        dco.interpolate_code({0: 2.0, 8191: 1.5}, 1.8)
    with pytest.raises(ValueError):
        dco.interpolate_code({0: 2.0}, 2.0)


# ---------------------------------------------------------------------------
# Row and column steps around a lock code
# ---------------------------------------------------------------------------

def test_step_codes_known_answers():
    into, column, out = dco.step_codes(256 * 23 + 8 * 12 + 5)
    assert into == (256 * 23 - 1, 256 * 23)
    assert out == (256 * 24 - 1, 256 * 24)
    assert column == (256 * 23 + 96, 256 * 23 + 103, 256 * 23 + 104)


def test_step_codes_at_the_ends():
    into, column, out = dco.step_codes(5)
    assert into is None and out == (255, 256) and column == (0, 7, 8)
    into, column, out = dco.step_codes(8191)
    assert out is None and into == (7935, 7936)
    assert column == (8176, 8183, 8184)


def frequencies_for(code, fine_hz, column_fine, into_fine, out_fine, f0=5e9):
    into, column, out = dco.step_codes(code)
    values = {column[0]: f0, column[1]: f0 + 7 * fine_hz, column[2]: f0 + (7 + column_fine) * fine_hz}
    values.update({into[0]: f0, into[1]: f0 + into_fine * fine_hz})
    values.update({out[0]: f0, out[1]: f0 + out_fine * fine_hz})
    return values


def test_row_steps_in_fine_codes():
    steps = dco.row_steps(frequencies_for(6000, 250e3, 1.5, 3.0, 0.5), 6000)
    assert steps["fine_hz"] == pytest.approx(250e3)
    assert steps["column_fine"] == pytest.approx(1.5)
    assert steps["into_fine"] == pytest.approx(3.0)
    assert steps["out_fine"] == pytest.approx(0.5)
    assert steps["error_fine"] == pytest.approx(1.5)


@pytest.mark.parametrize("into, out", [(12.0, 2.0), (2.0, 12.0)])
def test_row_step_error_is_the_worse_side_in_both_orders(into, out):
    assert dco.row_steps(frequencies_for(6000, 250e3, 1.5, into, out), 6000)["error_fine"] == pytest.approx(10.5)


def test_a_row_step_that_lowers_the_frequency_counts_in_full():
    steps = dco.row_steps(frequencies_for(6000, 250e3, 1.5, -3.0, 1.5), 6000)
    assert steps["into_fine"] == pytest.approx(-3.0)
    assert steps["error_fine"] == pytest.approx(4.5)


def test_row_steps_refuse_missing_or_falling_points():
    values = frequencies_for(6000, 250e3, 1.5, 3.0, 0.5)
    del values[dco.step_codes(6000)[2][1]]
    with pytest.raises(KeyError):
        dco.row_steps(values, 6000)
    with pytest.raises(ValueError):
        dco.row_steps(frequencies_for(6000, -250e3, 1.5, 3.0, 0.5), 6000)


# ---------------------------------------------------------------------------
# Lock figures from settled readings
# ---------------------------------------------------------------------------

def band_base(band):
    return 2.6e9 * 1.15 ** band


def linear_band(band, code):
    """A tuning curve with 45 ppm a fine code and 3 fine codes more at every row boundary."""
    return band_base(band) * (1 + 45e-6 * (code + 3 * (code // 256)))


def test_lock_figures_read_each_row_and_band(monkeypatch, tmp_path):
    from bench import settle

    runs = []

    def reading(band, code):
        return {"band": band, "code": code, "f_hz": linear_band(band, code), "drop_v": 0.18, "power_mw": 3.0}

    def settled_codes(corner, workdir, band, codes, first_windows=settle.FIRST_WINDOWS, strict=True):
        runs.append((band, list(codes)))
        assert all(a != b for a, b in zip(codes, codes[1:]))
        # a drift of 20 ppm a segment, which the out-and-back reads must remove
        readings = [dict(reading(band, code), drift_ppm=5.0) for code in codes]
        for index, value in enumerate(readings):
            value["f_hz"] *= 1 + 20e-6 * index
        for code, value in zip(codes, readings):
            settle._cache.setdefault((corner["name"], band, code), value)
        return readings

    def lock_code(*args, **kwargs):
        raise AssertionError("every lock code should land within 1000 ppm of its target")

    monkeypatch.setattr(settle, "_cache", {("tt_25c", band, code): reading(band, code)
                                           for band in range(dco.BANDS) for code in (0, 8191)})
    monkeypatch.setattr(settle, "settled_codes", settled_codes)
    monkeypatch.setattr(settle, "lock_code", lock_code)
    table = {band: {"low": {"f_hz": linear_band(band, 0)}, "high": {"f_hz": linear_band(band, 8191)},
                    "ceiling": 8191} for band in range(dco.BANDS)}
    locks = dco.lock_figures({"name": "tt_25c", "vdd": 0.7, "temp": 25.0}, tmp_path, table)

    assert sorted(locks) == list(dco.DIVIDERS)
    used = sorted({lock["band"] for lock in locks.values()})
    assert sorted({band for band, _ in runs}) == used
    assert len(runs) <= len(used) * (dco.SEARCH_DECKS + 1)
    for divider, lock in locks.items():
        target = divider * dco.REFERENCE_GHZ * 1e9
        assert linear_band(lock["band"], 0) * 1.05 <= target <= linear_band(lock["band"], 8191) / 1.05
        assert abs(lock["error_ppm"]) <= 1000
        assert lock["f_hz"] == pytest.approx(linear_band(lock["band"], lock["code"]), rel=2e-3)
        steps = lock["steps"]
        assert steps["fine_hz"] == pytest.approx(45e-6 * band_base(lock["band"]), rel=0.01)
        assert steps["column_fine"] == pytest.approx(1.0, abs=0.05)
        for side in ("into", "out"):
            if steps[f"{side}_fine"] is not None:
                assert steps[f"{side}_fine"] == pytest.approx(4.0, abs=0.05)
        assert steps["error_fine"] == pytest.approx(3.0, abs=0.1)
        assert lock["fine_step_pct"] == pytest.approx(steps["fine_hz"] / lock["f_hz"] * 100)
    assert locks[16]["drift_ppm"] == 5.0


def test_read_order_goes_out_and_back():
    order = dco.read_order(256 * 23 + 8 * 12 + 5)
    assert order[0] == 256 * 23 + 8 * 12 + 5
    assert order[1:4] == [256 * 23 - 1, 256 * 23, 256 * 23 - 1]
    assert order[4:9] == [256 * 23 + 96, 256 * 23 + 103, 256 * 23 + 104, 256 * 23 + 103, 256 * 23 + 96]
    assert order[9:] == [256 * 24 - 1, 256 * 24, 256 * 24 - 1]
    assert dco.read_order(8191)[-1] == 8176


def test_mean_frequencies_cancel_a_linear_drift():
    codes = [100, 101, 100]
    readings = [{"f_hz": 5.0e9}, {"f_hz": 5.0e9 + 2e5 + 1e5}, {"f_hz": 5.0e9 + 2e5}]
    means = dco.mean_frequencies(codes, readings)
    assert means[101] - means[100] == pytest.approx(2e5)
    with pytest.raises(ValueError):
        dco.mean_frequencies(codes, readings[:2])
