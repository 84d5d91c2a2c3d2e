# ---------------------------------------------------------------------------
# test_settle.py    known answers for the settled frequency and code search
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from bench import settle, spice
from model import measure

CORNER = {"name": "tt_25c", "process": "tt", "vdd": 0.7, "temp": 25.0,
          "rscale": 1.0, "cscale": 1.0, "cwire": 1.5e-16}


def waveform(frequency_of_time, stop_s, step_s=1e-12):
    """Sine of a given instantaneous frequency, with VRING at 0.5 V."""
    time = np.arange(0, stop_s, step_s)
    phase = 2 * np.pi * np.cumsum(frequency_of_time(time)) * step_s
    return time, 0.3 * np.sin(phase), np.full(len(time), 0.5)


def step_to(f_start, f_end, t_step):
    return lambda t: np.where(t < t_step, f_start, f_end)


# ---------------------------------------------------------------------------
# Two-window rule
# ---------------------------------------------------------------------------

def test_windows_are_whole_periods_of_about_a_nanosecond():
    edges = np.arange(0, 41) * 200e-12
    frequencies, starts, ends = settle.window_frequencies(edges, 1e-9)
    assert len(frequencies) == 8
    assert np.allclose(frequencies, 5e9)
    assert np.allclose(ends - starts, 1e-9)


def test_settle_index_is_the_first_agreeing_pair():
    assert settle.settle_index([5.1e9, 5.05e9, 5.0e9, 5.0001e9, 5.0e9]) == 3
    assert settle.settle_index([5.0e9, 5.0002e9]) == 1
    assert settle.settle_index([5.0e9, 5.0003e9, 5.0006e9, 5.00062e9]) == 3


def test_settle_index_rule_is_50_ppm_either_way():
    assert settle.settle_index([5e9, 5e9 * (1 + 49e-6)]) == 1
    assert settle.settle_index([5e9, 5e9 * (1 - 49e-6)]) == 1
    with pytest.raises(settle.NotSettled):
        settle.settle_index([5e9, 5e9 * (1 + 51e-6)])
    with pytest.raises(settle.NotSettled):
        settle.settle_index([5e9 * (1 + 51e-6), 5e9])


def test_a_run_that_never_settles_raises():
    creeping = [5e9 * (1 + 80e-6 * k) for k in range(20)]
    with pytest.raises(settle.NotSettled):
        settle.settle_index(creeping)


def test_reading_after_a_frequency_step():
    time, dph, vring = waveform(step_to(5.1e9, 5.0e9, 2.05e-9), 8e-9)
    reading = settle.settled_reading(time, dph, vring, window_s=1e-9)
    assert reading["f_hz"] == pytest.approx(5.0e9, rel=20e-6)
    assert 3.0 < reading["settled_ns"] < 5.0
    assert settle.settled_reading(time, dph, vring, window_s=0.5e-9)["settled_ns"] < reading["settled_ns"]
    assert reading["vring_v"] == pytest.approx(0.5)
    assert abs(reading["drift_ppm"]) < 5


def test_reading_at_half_the_frequency():
    time, dph, vring = waveform(step_to(2.5e9, 2.5e9, 0), 10e-9)
    assert settle.settled_reading(time, dph, vring)["f_hz"] == pytest.approx(2.5e9, rel=20e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_drift_after_settling_keeps_its_sign(sign):
    # flat to 6 ns, then 300 ppm more over the tail
    time, dph, vring = waveform(step_to(5.0e9, 5.0e9 * (1 + sign * 300e-6), 6e-9), 12e-9)
    reading = settle.settled_reading(time, dph, vring, window_s=1e-9, tail_windows=5)
    assert reading["f_hz"] == pytest.approx(5.0e9, rel=20e-6)
    assert reading["drift_ppm"] == pytest.approx(sign * 300, abs=30)


def test_tail_windows_missing_raise():
    time, dph, vring = waveform(step_to(5.0e9, 5.0e9, 0), 4e-9)
    with pytest.raises(settle.NotSettled):
        settle.settled_reading(time, dph, vring, window_s=1e-9, tail_windows=5)


def test_garbled_waveforms_raise():
    time, dph, vring = waveform(step_to(5.0e9, 5.0e9, 0), 4e-9)
    broken = dph.copy()
    broken[100] = np.nan
    with pytest.raises(measure.MeasurementError):
        settle.settled_reading(time, broken, vring)
    with pytest.raises(measure.MeasurementError):
        settle.settled_reading(time, dph, vring[:-5])
    with pytest.raises(measure.MeasurementError):
        settle.settled_reading(time, np.zeros(len(time)) + 0.1, vring)


# ---------------------------------------------------------------------------
# Settled runs, with ngspice replaced by written waveforms
# ---------------------------------------------------------------------------

def fake_run(frequency_of_time, calls):
    def run(deck, workdir, name="deck", expect_end=True):
        calls.append(name)
        stop_ns = float(deck.split(".tran 1p ")[1].split("n")[0])
        time, dph, vring = waveform(frequency_of_time, stop_ns * 1e-9)
        rows = "\n".join(f"{t:.9e} {d:.9e} {t:.9e} {v:.9e} {t:.9e} -4e-3" for t, d, v in zip(time, dph, vring))
        (workdir / f"{name}.txt").write_text(" time dph time v(vring) time i(vdd)\n" + rows + "\n")
        return "run_done\n"
    return run


@pytest.fixture
def quiet(monkeypatch, tmp_path):
    settle._cache.clear()
    monkeypatch.setattr(settle, "_deck", lambda code, band, name, f, windows, start, klu=False, grouped=False, folded=None:
                        f".tran 1p {settle.SKIP_NS + settle.run_length_ns(windows, 5e9):.4f}n 0 4p\nwave.txt\n.control\n")
    yield tmp_path
    settle._cache.clear()


def test_settled_run_reads_the_waveform(monkeypatch, quiet):
    calls = []
    monkeypatch.setattr(spice, "run", fake_run(step_to(5.02e9, 5.0e9, 1.0e-9), calls))
    reading = settle.settled_frequency(CORNER, quiet, 1, 6000)
    assert reading["f_hz"] == pytest.approx(5.0e9, rel=20e-6)
    assert reading["drop_v"] == pytest.approx(0.2)
    assert reading["power_mw"] == pytest.approx(2.8)
    assert len(calls) == 1


def test_a_run_that_never_settles_is_refused_after_the_window_limit(monkeypatch, quiet):
    calls = []
    monkeypatch.setattr(spice, "run", fake_run(lambda t: 5.0e9 * (1 + 2e5 * t), calls))
    with pytest.raises(settle.NotSettled):
        settle.settled_frequency(CORNER, quiet, 1, 6000)
    assert [int(call.split("_w")[-1]) for call in calls] == [6, 12]
    assert settle.MAX_WINDOWS == 12


def test_garbled_record_raises(monkeypatch, quiet):
    def run(deck, workdir, name="deck", expect_end=True):
        (workdir / f"{name}.txt").write_text(" time dph time v(vring)\n1e-12 0.1 1e-12\n")
        return "run_done\n"
    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(measure.MeasurementError):
        settle.settled_frequency(CORNER, quiet, 1, 6000)


def test_a_repeat_of_the_stop_time_is_dropped():
    header = " time dph time v(vring) time i(vdd)"
    rows = [header, "0 0.1 0 0.5 0 -4e-3", "1e-12 0.2 1e-12 0.5 1e-12 -4e-3",
            "2e-12 0.3 2e-12 0.51 2e-12 -4.5846e-3", "2.0e-12 0.30 2e-12 0.510 2e-12 -4.6066e-3"]
    assert settle.drop_repeated_row(rows) == rows[:-1]
    # the stop time written three times, the last with another current
    thrice = rows + [rows[-1], "2.0e-12 0.30 2e-12 0.510 2e-12 -4.6101e-3"]
    assert settle.drop_repeated_row(thrice) == rows[:-1]
    # a repeated time with another voltage is left for the reader to refuse
    garbled = rows[:-1] + ["2e-12 0.31 2e-12 0.51 2e-12 -4.6e-3"]
    assert settle.drop_repeated_row(garbled) == garbled
    garbled = rows[:-1] + ["2e-12 0.3 2e-12 0.52 2e-12 -4.6e-3"]
    assert settle.drop_repeated_row(garbled) == garbled
    # a repeat inside the record, or a record without a header, is not touched
    inner = rows[:3] + [rows[2], rows[3]]
    assert settle.drop_repeated_row(inner) == inner
    assert settle.drop_repeated_row(rows[1:]) == rows[1:]


def test_a_record_ending_on_a_repeated_sample_reads(monkeypatch, quiet):
    calls = []
    run = fake_run(step_to(5.0e9, 5.0e9, 0), calls)

    def repeated(deck, workdir, name="deck", expect_end=True):
        run(deck, workdir, name)
        path = workdir / f"{name}.txt"
        text = path.read_text()
        path.write_text(text + text.splitlines()[-1] + "\n")
        return "run_done\n"

    monkeypatch.setattr(spice, "run", repeated)
    reading = settle.settled_frequency(CORNER, quiet, 1, 6000)
    assert reading["f_hz"] == pytest.approx(5.0e9, rel=20e-6)

    def garbled(deck, workdir, name="deck", expect_end=True):
        run(deck, workdir, name)
        path = workdir / f"{name}.txt"
        last = path.read_text().splitlines()[-1].split()
        last[3] = "0.123"
        path.write_text(path.read_text() + " ".join(last) + "\n")
        return "run_done\n"

    settle._cache.clear()
    monkeypatch.setattr(spice, "run", garbled)
    with pytest.raises(measure.MeasurementError):
        settle.settled_frequency(CORNER, quiet, 1, 6000)


@pytest.mark.parametrize("corner", [None, "tt_25c", {"vdd": 0.7, "temp": 25}, {"name": "tt_25c", "vdd": "x", "temp": 25}])
def test_garbled_corner_raises(corner):
    with pytest.raises(ValueError):
        settle.corner_name(corner)


# ---------------------------------------------------------------------------
# Code search on a known tuning curve
# ---------------------------------------------------------------------------

def curve(code, f0=3.0e9, rise=0.55):
    """A tuning curve of the DCO's shape: power law in code plus the base segment."""
    return f0 * ((code + settle.BASE_CODES) / settle.BASE_CODES) ** rise


def nearest_code(f_target):
    codes = np.arange(0, settle.CODE_MAX + 1)
    return int(codes[np.argmin(np.abs(curve(codes) / f_target - 1))])


def test_ceiling_code_known_answer_in_both_orders():
    # 0.15 V exactly at code 5000, falling 0.1 V for every e-fold of code + base
    drops = {code: 0.15 + 0.1 * math.log(7500 / (code + settle.BASE_CODES)) for code in (2000, 6000, 8191)}
    expected = 5000
    assert abs(settle.ceiling_code(drops) - expected) <= 1
    assert abs(settle.ceiling_code(dict(reversed(list(drops.items())))) - expected) <= 1
    assert settle.ceiling_code({6000: 0.2, 8191: 0.16}) == 8191
    with pytest.raises(settle.SearchError):
        settle.ceiling_code({6000: 0.12, 8191: 0.10})


def fake_steps(monkeypatch, frequency=None, guesses=None):
    """settled_codes on the known curve, logging each run's codes and, if given a list, its frequency guess."""
    runs = []
    guesses = [] if guesses is None else guesses
    frequency = frequency or curve

    def fake(corner, workdir, band, codes, first_windows=settle.FIRST_WINDOWS, step_windows=settle.STEP_WINDOWS,
             strict=True, f_guess_hz=None, grouped=False):
        runs.append(list(codes))
        guesses.append(f_guess_hz)
        readings = []
        for code in codes:
            vring = 0.35 + 0.2 * code / settle.CODE_MAX
            readings.append({"f_hz": frequency(code), "vring_v": vring, "drop_v": 0.7 - vring, "vg_v": 0.3,
                             "drift_ppm": 3.0, "settled_ns": 5.0, "power_mw": 3.0})
        return readings

    monkeypatch.setattr(settle, "settled_codes", fake)
    return runs


def estimate_near(f_target, offset_ppm, gain_share=1.0, band=1):
    """An estimate whose code sits offset_ppm off the curve, with its gain scaled by gain_share."""
    code = nearest_code(f_target * (1 + offset_ppm * 1e-6))
    gain = (curve(code + 1) - curve(code - 1)) / 2 * gain_share
    return {"band": band, "code": code, "kdco_hz": gain, "ceilings": {band: 7600}}


@pytest.mark.parametrize("offset_ppm, gain_share", [(0, 1.0), (8000, 1.0), (-8000, 1.0), (8000, 0.6), (-6000, 1.7)])
def test_lock_code_on_a_known_curve(monkeypatch, tmp_path, offset_ppm, gain_share):
    guesses = []
    runs = fake_steps(monkeypatch, guesses=guesses)
    guess = estimate_near(5.0e9, offset_ppm, gain_share)
    result = settle.lock_code(CORNER, tmp_path, 5.0e9, estimate=guess)
    assert result["band"] == 1 and result["ceiling"] == 7600
    assert abs(result["code"] - nearest_code(5.0e9)) <= 1
    assert result["error_ppm"] == pytest.approx((curve(result["code"]) / 5e9 - 1) * 1e6)
    assert result["vring_v"] == pytest.approx(0.35 + 0.2 * result["code"] / settle.CODE_MAX)
    # one code a run, the estimate's first, and a gain from a reading four or more codes away
    assert runs[0] == [guess["code"]]
    assert all(len(codes) == 1 for codes in runs) and len(runs) <= settle.LOCK_RUNS + 1
    local = (curve(result["code"] + 8) - curve(result["code"] - 8)) / 16
    assert result["kdco_hz"] == pytest.approx(local, rel=0.05)
    if offset_ppm == 0:
        assert runs == [[guess["code"]], [settle.column_partner(guess["code"])]]
    # only the first run is sized from the target
    assert guesses[0] == pytest.approx(settle.GUESS_SHARE * 5.0e9) and not any(guesses[1:])


def test_an_estimate_gain_seven_percent_high_takes_two_runs(monkeypatch, tmp_path):
    # 3000 ppm low at about 87 ppm a code: the whole gain would stop 2 codes short
    runs = fake_steps(monkeypatch)
    guess = estimate_near(5.0e9, -3000, 1.07)
    result = settle.lock_code(CORNER, tmp_path, 5.0e9, estimate=guess)
    assert len(runs) == 2 and abs(result["error_ppm"]) <= settle.AIM_PPM
    assert abs(result["code"] - nearest_code(5.0e9)) <= 1
    assert runs[1][0] - runs[0][0] > 33


def test_lock_code_refuses_a_code_left_beyond_the_tolerance(monkeypatch, tmp_path):
    fake_steps(monkeypatch)
    with pytest.raises(settle.SearchError):
        settle.lock_code(CORNER, tmp_path, 5.0e9, estimate=estimate_near(5.0e9, 3000), runs=1)
    assert abs(settle.lock_code(CORNER, tmp_path, 5.0e9, estimate=estimate_near(5.0e9, 600), runs=1)
               ["error_ppm"]) <= 600 + 10
    # a band whose codes stop 2 % short of the target
    fake_steps(monkeypatch, lambda code: min(curve(code), 4.9e9 + code * 1e3))
    with pytest.raises(settle.SearchError):
        settle.lock_code(CORNER, tmp_path, 5.0e9, estimate=estimate_near(5.0e9, 0))


def test_lock_code_refuses_a_wrong_band_or_a_garbled_estimate(monkeypatch, tmp_path):
    fake_steps(monkeypatch)
    guess = estimate_near(5.0e9, 0)
    with pytest.raises(settle.SearchError):
        settle.lock_code(CORNER, tmp_path, 5.0e9, band=2, estimate=guess)
    for key in ("band", "code", "kdco_hz"):
        with pytest.raises(settle.SearchError):
            settle.lock_code(CORNER, tmp_path, 5.0e9, estimate={k: v for k, v in guess.items() if k != key})
    with pytest.raises(settle.SearchError):
        settle.lock_code(CORNER, tmp_path, 5.0e9, estimate=dict(guess, kdco_hz=-1.0))


def test_search_steps_known_answers():
    assert settle.column_partner(7055) == 7048
    assert settle.column_partner(7049) == 7055
    assert settle.column_partner(8191) == 8184
    assert settle.column_partner(0) == 7
    points = {7000: 5.0e9, 7007: 5.002e9, 7100: 5.03e9}
    assert settle.slope_hz(points, 7000) == pytest.approx(2e6 / 7)
    assert settle.slope_hz(points, 7100) == pytest.approx(28e6 / 93)
    with pytest.raises(settle.SearchError):
        settle.slope_hz({7000: 5.0e9, 7002: 5.001e9}, 7000)
    # 1 MHz short at 0.25 MHz a code is four codes up, and 1 MHz over four codes down
    assert settle.secant_code({7000: 4.999e9, 7300: 5.1e9}, 5.0e9, 0.25e6) == 7004
    assert settle.secant_code({7000: 5.001e9, 6000: 4.7e9}, 5.0e9, 0.25e6) == 6996
    assert settle.secant_code({8190: 4.9e9}, 5.0e9, 0.25e6) == settle.CODE_MAX
    with pytest.raises(settle.SearchError):
        settle.secant_code({7000: 4.9e9}, 5.0e9, -0.25e6)


def test_lock_code_refuses_a_garbled_target(tmp_path):
    for target in (None, -5e9, "5e9", True):
        with pytest.raises(ValueError):
            settle.lock_code(CORNER, tmp_path, target, band=1, estimate=estimate_near(5.0e9, 0))


# ---------------------------------------------------------------------------
# Codes stepped within one run
# ---------------------------------------------------------------------------

def test_schedule_times_known_answer():
    # at 5 GHz a 1 ns window is 5 periods and a 0.5 ns one is sized 3
    starts, guards, stop = settle.schedule_times([6000, 6007, 6300, 0], 5e9, first_windows=3, step_windows=2)
    first = settle.SKIP_NS + (2 + 3 * 5 + 2) * 0.2
    step = (2 * 3 + 2) * 0.2
    assert guards == [0.0, 0.3, 4.0, 4.0]
    assert starts == pytest.approx([0, first, first + 0.3 + step, first + 4.3 + 2 * step])
    assert stop == pytest.approx(first + 8.3 + 3 * step)
    # each segment sized by its own code's frequency: 0.5 ns is 2 periods at 2.5 GHz
    starts, guards, stop = settle.schedule_times([8191, 0], [5e9, 2.5e9], first_windows=3, step_windows=2)
    assert stop == pytest.approx(first + 4.0 + (2 * 2 + 2) * 0.4)
    assert settle.step_guard_ns(7055, 7048) == settle.FINE_GUARD_NS
    assert settle.step_guard_ns(7055, 7056) == settle.COLUMN_GUARD_NS
    assert settle.step_guard_ns(6911, 6912) == settle.ROW_GUARD_NS
    with pytest.raises(ValueError):
        settle.schedule_times([8191, 0], [5e9])
    assert settle.run_length_ns(2, 3e9) == pytest.approx((2 + 2 * 3 + 2) / 3)
    with pytest.raises(ValueError):
        settle.schedule_times([], 5e9)


def test_segments_read_each_code_in_order():
    starts, guards, stop = settle.schedule_times([6000, 6001, 6200], 5e9)
    levels = [5.0e9, 5.0005e9, 4.98e9]

    def frequency(t):
        return np.select([t < starts[1] * 1e-9, t < starts[2] * 1e-9], levels[:2], levels[2])

    time, dph, vring = waveform(frequency, stop * 1e-9)
    readings = settle.segment_readings(time, dph, vring, starts, guards, stop)
    assert [r["f_hz"] for r in readings] == pytest.approx(levels, rel=20e-6)
    step_ppm = (readings[1]["f_hz"] / readings[0]["f_hz"] - 1) * 1e6
    assert step_ppm == pytest.approx(100, abs=25)


def test_a_segment_that_does_not_settle_raises():
    starts, guards, stop = settle.schedule_times([6000, 6300], 5e9)

    def frequency(t):
        return np.where(t < starts[1] * 1e-9, 5.0e9, 5.0e9 * (1 + 3e5 * (t - starts[1] * 1e-9)))

    time, dph, vring = waveform(frequency, stop * 1e-9)
    with pytest.raises(settle.NotSettled):
        settle.segment_readings(time, dph, vring, starts, guards, stop)
    loose = settle.segment_readings(time, dph, vring, starts, guards, stop, strict=False)
    assert loose[0]["f_hz"] == pytest.approx(5.0e9, rel=20e-6) and loose[1] is None
    with pytest.raises(ValueError):
        settle.segment_readings(time, dph, vring, starts, guards[:1], stop)


# ---------------------------------------------------------------------------
# Band ceiling on a known drop curve
# ---------------------------------------------------------------------------

def fake_drops(monkeypatch, drop_of_code):
    calls = []
    settle._ceilings.clear()

    def fake(corner, workdir, band, code, tail_windows=0, f_guess_hz=None):
        calls.append(code)
        return {"f_hz": curve(code), "drop_v": drop_of_code(code), "vring_v": 0.7 - drop_of_code(code)}

    monkeypatch.setattr(settle, "settled_frequency", fake)
    return calls


def test_band_ceiling_finds_the_last_code_with_the_drop(monkeypatch, tmp_path):
    def drop(code):
        return 0.22 - 0.09 * code / 8191
    calls = fake_drops(monkeypatch, drop)
    code, reading = settle.band_ceiling(CORNER, tmp_path, 3)
    assert drop(code) >= settle.DROP_MIN_V
    assert drop(code) < settle.DROP_MIN_V + settle.DROP_SPARE_V + 0.09 * settle.FINES / 8191
    assert abs(code - 6371) <= 200
    assert reading["drop_v"] == pytest.approx(drop(code))
    assert len(calls) <= 5


def test_band_ceiling_is_the_top_code_where_the_drop_allows(monkeypatch, tmp_path):
    calls = fake_drops(monkeypatch, lambda code: 0.30 - 0.1 * code / 8191)
    assert settle.band_ceiling(CORNER, tmp_path, 3)[0] == settle.CODE_MAX
    assert calls == [settle.CODE_MAX]


def test_band_ceiling_refuses_a_band_without_the_drop(monkeypatch, tmp_path):
    fake_drops(monkeypatch, lambda code: 0.12 - 0.01 * code / 8191)
    with pytest.raises(settle.SearchError):
        settle.band_ceiling(CORNER, tmp_path, 3)


def test_a_bench_deck_is_kept_apart_under_its_tag(monkeypatch, quiet):
    calls = []
    monkeypatch.setattr(spice, "run", fake_run(step_to(5.0e9, 5.0e9, 0), calls))
    decks = []

    def deck(stop_ns, start, record):
        decks.append((stop_ns, start, record))
        return f".tran 1p {stop_ns:.4f}n 0 1p\n{record}\n.control\n"

    reading = settle.settled_frequency(CORNER, quiet, 1, 6000, deck=deck, tag="low")
    assert reading["f_hz"] == pytest.approx(5.0e9, rel=20e-6)
    assert decks[0][1] == "run" and decks[0][2].endswith("_low.txt")
    assert settle.band_points("tt_25c", 1) == {}
    with pytest.raises(ValueError):
        settle.settled_frequency(CORNER, quiet, 1, 6000, deck=deck)


# ---------------------------------------------------------------------------
# Search runs of two windows
# ---------------------------------------------------------------------------

def test_search_runs_are_sized_for_two_windows(monkeypatch, tmp_path):
    sizes = []

    def fake(corner, workdir, band, codes, first_windows=settle.FIRST_WINDOWS, step_windows=settle.STEP_WINDOWS,
             strict=True, f_guess_hz=None, grouped=False):
        sizes.append(first_windows)
        return [{"f_hz": curve(code), "vring_v": 0.5, "drop_v": 0.2, "vg_v": 0.3, "drift_ppm": 0.0,
                 "settled_ns": 5.0, "power_mw": 3.0} for code in codes]

    monkeypatch.setattr(settle, "settled_codes", fake)
    settle.lock_code(CORNER, tmp_path, 5.0e9, estimate=estimate_near(5.0e9, 3000))
    assert sizes and set(sizes) == {settle.SEARCH_WINDOWS} and settle.SEARCH_WINDOWS == 2


def test_two_windows_read_what_three_read(monkeypatch, tmp_path):
    """A run settled at its second window reads the same window however long it runs."""
    settle._cache.clear()
    start = lambda t: 5.0e9 * (1 - 4000e-6 * np.exp(-t / 0.5e-9) - 10e-6 * t / 1e-9)
    readings = {}
    for windows in (3, 2):
        settle._cache.clear()
        monkeypatch.setattr(spice, "run", fake_run(start, []))
        (tmp_path / f"w{windows}").mkdir()
        readings[windows] = settle.settled_codes(CORNER, tmp_path / f"w{windows}", 1, [6000], first_windows=windows,
                                                 f_guess_hz=5.0e9)[0]
    settle._cache.clear()
    assert readings[2]["index"] == readings[3]["index"] == 1
    assert readings[2]["f_hz"] == readings[3]["f_hz"]
    assert readings[2]["f_hz"] == pytest.approx(5.0e9 * (1 - 45e-6), rel=10e-6)
    assert len(readings[3]["windows"]) == 3 and len(readings[2]["windows"]) == 2
