# ---------------------------------------------------------------------------
# test_supply_pair.py    pair windows of the supply bench, known answers
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from bench import settle, supply
from model import measure
from tests.test_supply_measure import FAKE_NETLIST

F_HZ = 5.0e9


def sine(f_hz, stop_s=3e-9, step_s=3e-12, phase=0.3, offset_s=0.7e-12):
    time = np.arange(offset_s, stop_s, step_s)
    return time, np.sin(2 * math.pi * f_hz * time + phase)


def exact_rises(f_hz, time, phase=0.3):
    first = math.ceil((f_hz * time[0] + phase / (2 * math.pi)))
    last = math.floor((f_hz * time[-1] + phase / (2 * math.pi)))
    return (np.arange(first, last + 1) - phase / (2 * math.pi)) / f_hz


# ---------------------------------------------------------------------------
# Edges
# ---------------------------------------------------------------------------

def test_rising_edges_of_a_sine_within_a_femtosecond():
    time, value = sine(F_HZ)
    edges = supply.rising_edges(time, value)
    exact = exact_rises(F_HZ, time)
    exact = exact[(exact > time[1]) & (exact < time[-2])]
    assert len(edges) == len(exact)
    assert np.max(np.abs(edges - exact)) < 1e-15


def test_rising_edges_beat_a_straight_line():
    time, value = sine(F_HZ, step_s=4e-12)
    exact = exact_rises(F_HZ, time)
    exact = exact[(exact > time[1]) & (exact < time[-2])]
    cubic = np.max(np.abs(supply.rising_edges(time, value) - exact))
    linear = measure.crossings(time, value, 0.0, "rising")
    linear = np.max(np.abs(linear[(linear > time[1]) & (linear < time[-2])] - exact))
    assert cubic < 0.1 * linear


def test_rising_edges_skip_falling_ones():
    time, value = sine(F_HZ)
    rises = supply.rising_edges(time, value)
    falls = supply.rising_edges(time, -value)
    assert abs((falls[0] - rises[0]) % (1 / F_HZ) - 0.5 / F_HZ) < 1e-15


@pytest.mark.parametrize("time, value", [([0, 1e-12, 2e-12], [1, 2, 3]), ([0, 1e-12, 1e-12, 3e-12], [-1, -1, 1, 1]),
                                         ([0, 1e-12, 2e-12, 3e-12], [-1, math.nan, 1, 1]), ([0, 1e-12], [-1])])
def test_rising_edges_refuse_garbage(time, value):
    with pytest.raises(measure.MeasurementError):
        supply.rising_edges(time, value)


# ---------------------------------------------------------------------------
# Windows
# ---------------------------------------------------------------------------

def stepped_edges(f_first, f_second, switch_s=1.5e-9, stop_s=2.6e-9):
    edges, t = [], 0.0
    while t < stop_s:
        edges.append(t)
        t += 1 / (f_first if t < switch_s else f_second)
    return np.array(edges)


def test_window_frequencies_known_answer():
    frequencies = supply.window_frequencies(stepped_edges(5.0e9, 5.01e9), 0.5e-9, 0.5e-9, 4)
    assert frequencies[:2] == pytest.approx([5.0e9, 5.0e9], rel=1e-12)
    assert frequencies[3] == pytest.approx(5.01e9, rel=1e-12)


def test_window_frequencies_refuse_an_empty_window():
    with pytest.raises(measure.MeasurementError):
        supply.window_frequencies(stepped_edges(5e9, 5e9, stop_s=1.2e-9), 0.5e-9, 0.5e-9, 2)


@pytest.mark.parametrize("skip, window, count", [(1e-9, 0.0, 2), (-1e-9, 0.5e-9, 2), (1e-9, 0.5e-9, 0),
                                                 (1e-9, 0.5e-9, 2.0), (1e-9, 0.5e-9, True)])
def test_window_frequencies_refuse_bad_windows(skip, window, count):
    with pytest.raises(ValueError):
        supply.window_frequencies(stepped_edges(5e9, 5e9), skip, window, count)


def test_pair_differences_known_answer_and_sign():
    up = supply.pair_differences([5.0e9, 5.0e9], [5.01e9, 5.002e9])
    down = supply.pair_differences([5.01e9, 5.002e9], [5.0e9, 5.0e9])
    assert up == pytest.approx([0.01 / 5.005, 0.002 / 5.001], rel=1e-9)
    assert down == pytest.approx([-0.01 / 5.005, -0.002 / 5.001], rel=1e-9)


@pytest.mark.parametrize("low, high", [([5e9], [5e9, 5e9]), ([], []), ([5e9], [math.nan]), ([0.0], [5e9]),
                                       ([5e9], ["5e9"])])
def test_pair_differences_refuse_garbage(low, high):
    with pytest.raises(ValueError):
        supply.pair_differences(low, high)


def test_settled_window_first_agreeing_pair():
    assert supply.settled_window([0.0040, 0.0030, 0.00297, 0.00296], 50.0) == 2
    assert supply.settled_window([0.0030, 0.00297, 0.0040], 50.0) == 1


def test_settled_window_tolerance_is_in_ppm():
    # 40 ppm apart: inside 50 ppm, outside 20 ppm
    assert supply.settled_window([0.00100, 0.00104], 50.0) == 1
    with pytest.raises(settle.NotSettled):
        supply.settled_window([0.00100, 0.00104], 20.0)


def test_settled_window_share_of_a_large_difference():
    # 210 ppm apart at 3.18 %: inside 2 % of it, outside 0.5 % and outside 50 ppm
    assert supply.settled_window([0.031876, 0.031666], 50.0, 0.02) == 1
    with pytest.raises(settle.NotSettled):
        supply.settled_window([0.031876, 0.031666], 50.0, 0.005)
    with pytest.raises(settle.NotSettled):
        supply.settled_window([0.031876, 0.031666], 50.0)
    # a small difference keeps the ppm floor
    assert supply.settled_window([-0.00100, -0.00104], 50.0, 0.02) == 1


def test_settled_window_refuses_a_drifting_pair():
    with pytest.raises(settle.NotSettled):
        supply.settled_window([0.0010, 0.0012, 0.0014, 0.0016], 50.0)
    with pytest.raises(settle.NotSettled):
        supply.settled_window([0.0010], 50.0)


@pytest.mark.parametrize("values, agree, share", [([0.001, math.nan], 50.0, 0.0), ([0.001, None], 50.0, 0.0),
                                                  ([0.001, 0.001], 0.0, 0.0), ([0.001, 0.001], 50.0, -0.1),
                                                  ([0.001, 0.001], 50.0, 1.0)])
def test_settled_window_refuses_garbage(values, agree, share):
    with pytest.raises(ValueError):
        supply.settled_window(values, agree, share)


def test_window_mean_of_a_ramp_with_uneven_samples():
    time = np.array([0.0, 0.1, 0.15, 0.6, 1.0])
    assert supply.window_mean(time, 2 * time + 1, 0.2, 0.8) == pytest.approx(2.0)
    assert supply.window_mean(time, np.full(5, 0.52), 0.05, 0.95) == pytest.approx(0.52)


def test_window_mean_refuses_a_window_outside_the_record():
    time = np.linspace(0, 1, 11)
    with pytest.raises(measure.MeasurementError):
        supply.window_mean(time, time, 0.5, 1.2)
    with pytest.raises(measure.MeasurementError):
        supply.window_mean(time, time, 0.6, 0.4)


# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------

def write_record(path, rows, names=supply.RECORD_VECTORS):
    header = " ".join(f"time {name}" for name in names)
    body = ["  ".join(f"{row[0]:.6e} {value:.6e}" for value in row[1:]) for row in rows]
    path.write_text(header + "\n" + "\n".join(body) + "\n")


def rows(count=4):
    return [[k * 1e-12] + [0.1 * k + j for j in range(len(supply.RECORD_VECTORS))] for k in range(count)]


def test_read_record_known_answer(tmp_path):
    write_record(tmp_path / "r.txt", rows())
    time, values = supply.read_record(tmp_path / "r.txt")
    assert time == pytest.approx([0, 1e-12, 2e-12, 3e-12])
    assert values["v(vg)"] == pytest.approx([2.0, 2.1, 2.2, 2.3])


def test_read_record_drops_a_repeated_last_row(tmp_path):
    data = rows()
    write_record(tmp_path / "r.txt", data + [data[-1]])
    time, values = supply.read_record(tmp_path / "r.txt")
    assert len(time) == 4 and len(values["dph"]) == 4


def test_read_record_refuses_a_step_back(tmp_path):
    data = rows()
    data[-1][0] = 1e-12
    write_record(tmp_path / "r.txt", data)
    with pytest.raises(measure.MeasurementError):
        supply.read_record(tmp_path / "r.txt")


def test_read_record_refuses_missing_or_garbled_files(tmp_path):
    with pytest.raises(measure.MeasurementError):
        supply.read_record(tmp_path / "none.txt")
    write_record(tmp_path / "names.txt", [row[:-1] for row in rows()], supply.RECORD_VECTORS[:-1])
    with pytest.raises(measure.MeasurementError):
        supply.read_record(tmp_path / "names.txt")
    write_record(tmp_path / "text.txt", rows())
    text = (tmp_path / "text.txt").read_text().replace("3.000000e-12", "3.0e-1x", 1)
    (tmp_path / "text.txt").write_text(text)
    with pytest.raises(measure.MeasurementError):
        supply.read_record(tmp_path / "text.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(measure.MeasurementError):
        supply.read_record(tmp_path / "empty.txt")


# ---------------------------------------------------------------------------
# Pair runs
# ---------------------------------------------------------------------------

def fake_record(f_hz, vring, stop_s, drift_per_s=0.0):
    time = np.arange(0.0, stop_s, 1e-12)
    phase = 2 * math.pi * f_hz * (time + 0.5 * drift_per_s * time ** 2)
    values = {"dph": np.sin(phase + 0.3), "v(vring)": np.full(len(time), vring),
              "v(vg)": np.full(len(time), vring - 0.2), "i(vdcr)": np.full(len(time), 4e-3),
              "i(vshunt)": np.full(len(time), 0.5e-3)}
    return time, values


def test_pair_readings_keep_low_and_high_apart(monkeypatch):
    calls = []

    def fake_run(corner, workdir, band, code, scale, shunt_on, timing, start, state, preset):
        calls.append((scale, timing["windows"]))
        stop = timing["skip"] + timing["windows"] * timing["window"] + 0.1e-9
        return fake_record(5.0e9 * (1 + 0.1 * (scale - 1)), 0.5 * scale, stop)

    monkeypatch.setattr(supply, "record_run", fake_run)
    low, high, pair = supply.pair_readings("tt_25c", "/tmp", 1, 7000, {"p": 0.15, "vg": 0.3})
    assert low["f_hz"] == pytest.approx(4.995e9, rel=1e-7)
    assert high["f_hz"] == pytest.approx(5.005e9, rel=1e-7)
    assert supply.sensitivity(low["f_hz"], high["f_hz"]) == pytest.approx(0.1, rel=1e-4)
    assert (low["vring_v"], high["vring_v"]) == pytest.approx((0.495, 0.505))
    assert pair["settled_ns"] == pytest.approx(2.0)
    assert [scale for scale, _ in calls] == [0.99, 1.01]


def test_pair_readings_rerun_longer_then_refuse(monkeypatch):
    calls = []

    def fake_run(corner, workdir, band, code, scale, shunt_on, timing, start, state, preset):
        calls.append(timing["windows"])
        stop = timing["skip"] + timing["windows"] * timing["window"] + 0.1e-9
        # the high run drifts 200 ppm a nanosecond against the low one
        return fake_record(5.0e9, 0.5, stop, drift_per_s=(2e5 if scale > 1 else 0.0))

    monkeypatch.setattr(supply, "record_run", fake_run)
    with pytest.raises(settle.NotSettled):
        supply.pair_readings("tt_25c", "/tmp", 1, 7000, {"p": 0.15, "vg": 0.3})
    assert calls == [3, 3, 6, 6]


# ---------------------------------------------------------------------------
# Record deck
# ---------------------------------------------------------------------------

@pytest.fixture
def fake_netlist(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setattr(supply, "netlist", lambda: FAKE_NETLIST)


def test_record_deck_writes_the_vectors_and_measures_nothing(fake_netlist):
    deck = supply.dco_deck("tt_25c", 1, 7000, 1.01, True, supply.PAIR_TIMING, record="pair.txt")
    assert "wrdata pair.txt dph v(vring) v(vg) i(vdcr) i(vshunt)" in deck
    assert "meas tran" not in deck
    stop_ns = float(next(l for l in deck.splitlines() if l.startswith(".tran")).split()[2].rstrip("n"))
    assert stop_ns == pytest.approx(2.52, abs=1e-4)
    assert next(l for l in deck.splitlines() if l.startswith(".tran")).split()[4] == "1p"
