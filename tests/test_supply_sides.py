# ---------------------------------------------------------------------------
# test_supply_sides.py    supply sides against nominal, known answers
# ---------------------------------------------------------------------------
import math

import pytest

from bench import settle, supply
from tests.test_supply_pair import fake_record

STATE = {"p": 0.168, "vg": 0.336}


# ---------------------------------------------------------------------------
# Side differences
# ---------------------------------------------------------------------------

def test_side_differences_known_answer_against_nominal():
    # a 0.2 % rise is 0.002 of nominal, where the mean of the two would give 0.001998
    assert supply.side_differences([5.0e9, 4.0e9], [5.01e9, 3.99e9]) == pytest.approx([0.002, -0.0025], rel=1e-12)


def test_side_differences_order_of_arguments():
    assert supply.side_differences([5.01e9], [5.0e9]) == pytest.approx([-0.01 / 5.01], rel=1e-12)


@pytest.mark.parametrize("nominal, side", [([5e9], [5e9, 5e9]), ([], []), ([5e9], [math.nan]), ([0.0], [5e9]),
                                           ([5e9], [-5e9]), ([5e9], ["5e9"]), ([math.inf], [5e9]), ([True], [5e9])])
def test_side_differences_refuse_garbage(nominal, side):
    with pytest.raises(ValueError):
        supply.side_differences(nominal, side)


# ---------------------------------------------------------------------------
# Side sensitivity
# ---------------------------------------------------------------------------

def test_side_sensitivity_known_answers():
    # the fall on both sides that the shunt's even-order term gives at tt_25c
    assert supply.side_sensitivity(5.0e9, 5.0e9 * (1 - 0.00289)) == pytest.approx(-0.289, rel=1e-9)
    assert supply.side_sensitivity(5.0e9, 5.0e9 * (1 - 0.00346)) == pytest.approx(-0.346, rel=1e-9)
    # a DCO that follows the supply by 0.1 %/%
    assert supply.side_sensitivity(5.0e9, 4.995e9) == pytest.approx(-0.1, rel=1e-9)
    assert supply.side_sensitivity(5.0e9, 5.005e9) == pytest.approx(0.1, rel=1e-9)


def test_side_sensitivity_is_per_step():
    assert supply.side_sensitivity(5.0e9, 5.005e9, step=0.02) == pytest.approx(0.05, rel=1e-9)


@pytest.mark.parametrize("args", [(0.0, 5e9), (5e9, -1.0), (math.nan, 5e9), (5e9, math.inf), (5e9, 5e9, 0),
                                  (5e9, 5e9, -0.01), ("5e9", 5e9), (5e9, None), (True, 5e9)])
def test_side_sensitivity_rejects_garbage(args):
    with pytest.raises(ValueError):
        supply.side_sensitivity(*args)


# ---------------------------------------------------------------------------
# Settled windows of both sides
# ---------------------------------------------------------------------------

def test_settled_windows_wait_for_the_later_side():
    low = [-0.00290, -0.00289, -0.00289, -0.00289]
    high = [-0.0050, -0.0040, -0.00346, -0.00346]
    assert supply.settled_windows([low, high], 50.0, 0.02) == 3
    assert supply.settled_windows([high, low], 50.0, 0.02) == 3
    assert supply.settled_windows([low], 50.0, 0.02) == 1


def test_settled_windows_need_both_sides_in_the_same_window():
    # the low side agrees at window 1 only and the high side at window 3 only
    low = [0.0010, 0.0010, 0.0014, 0.0018]
    high = [0.0010, 0.0014, 0.0018, 0.0018]
    with pytest.raises(settle.NotSettled):
        supply.settled_windows([low, high], 50.0)


def test_settled_windows_share_of_a_large_difference():
    # 55 ppm apart at 0.3 %: inside 2 % of it, outside 1 % and outside 50 ppm
    sides = [[-0.00300, -0.002945], [-0.00346, -0.00346]]
    assert supply.settled_windows(sides, 50.0, 0.02) == 1
    with pytest.raises(settle.NotSettled):
        supply.settled_windows(sides, 50.0, 0.01)


@pytest.mark.parametrize("series, agree, share", [([], 50.0, 0.0), ([[0.001, 0.001], [0.001]], 50.0, 0.0),
                                                  ([[0.001, math.nan], [0.001, 0.001]], 50.0, 0.0),
                                                  ([[0.001, None]], 50.0, 0.0), ([[0.001, "0.001"]], 50.0, 0.0),
                                                  ([[0.001, 0.001]], 0.0, 0.0), ([[0.001, 0.001]], 50.0, 1.0),
                                                  ([[0.001, 0.001]], 50.0, -0.1)])
def test_settled_windows_refuse_garbage(series, agree, share):
    with pytest.raises(ValueError):
        supply.settled_windows(series, agree, share)


def test_settled_windows_refuse_a_single_window():
    with pytest.raises(settle.NotSettled):
        supply.settled_windows([[0.001], [0.002]], 50.0)


# ---------------------------------------------------------------------------
# Side runs
# ---------------------------------------------------------------------------

def fake_runs(monkeypatch, change, drift_per_s=None, fail_kick=False):
    """record_run stand-in whose frequency moves by change[scale] of nominal, a fraction."""
    calls = []

    def fake_run(corner, workdir, band, code, scale, shunt_on, timing, start, state, preset):
        calls.append({"scale": scale, "shunt_on": shunt_on, "windows": timing["windows"], "start": start,
                      "state": state, "preset": preset, "max_step": timing["max_step"]})
        if fail_kick and start == "kick" and scale == 1.0:
            raise supply.spice.SimulationError("operating point")
        stop = timing["skip"] + timing["windows"] * timing["window"] + 0.1e-9
        drift = (drift_per_s or {}).get(scale, 0.0)
        return fake_record(5.0e9 * (1 + change[scale]), 0.5 * scale, stop, drift_per_s=drift)

    monkeypatch.setattr(supply, "record_run", fake_run)
    return calls


def test_side_readings_keep_the_three_runs_apart(monkeypatch):
    calls = fake_runs(monkeypatch, {0.99: -0.00289, 1.0: 0.0, 1.01: -0.00346})
    low, nominal, high, runs = supply.side_readings("tt_25c", "/tmp", 2, 3476, STATE)
    assert [call["scale"] for call in calls] == [0.99, 1.0, 1.01]
    assert all(call["shunt_on"] and call["preset"] == "held" and call["state"] is STATE for call in calls)
    assert {call["max_step"] for call in calls} == {supply.PAIR_TIMING["max_step"]}
    assert nominal["f_hz"] == pytest.approx(5.0e9, rel=1e-7)
    assert supply.side_sensitivity(nominal["f_hz"], low["f_hz"]) == pytest.approx(-0.289, rel=1e-3)
    assert supply.side_sensitivity(nominal["f_hz"], high["f_hz"]) == pytest.approx(-0.346, rel=1e-3)
    assert (low["vring_v"], nominal["vring_v"], high["vring_v"]) == pytest.approx((0.495, 0.5, 0.505))
    assert runs == {"settled_ns": pytest.approx(2.0), "windows": 3}


def test_side_readings_share_one_start(monkeypatch):
    calls = fake_runs(monkeypatch, {0.99: -0.001, 1.0: 0.0, 1.01: 0.001}, fail_kick=True)
    supply.side_readings("tt_25c", "/tmp", 2, 3476, STATE)
    assert [(call["scale"], call["start"]) for call in calls] == [(0.99, "kick"), (1.0, "kick"), (0.99, "latched"),
                                                                  (1.0, "latched"), (1.01, "latched")]


@pytest.mark.parametrize("drifting", [0.99, 1.0, 1.01])
def test_side_readings_rerun_longer_then_refuse_either_side(monkeypatch, drifting):
    # one run drifts 200 ppm a nanosecond against the other two
    calls = fake_runs(monkeypatch, {0.99: -0.003, 1.0: 0.0, 1.01: -0.003}, drift_per_s={drifting: 2e5})
    with pytest.raises(settle.NotSettled):
        supply.side_readings("tt_25c", "/tmp", 2, 3476, STATE)
    assert [call["windows"] for call in calls] == [3, 3, 3, 6, 6, 6]


def test_side_readings_refuse_a_record_without_edges(monkeypatch):
    def fake_run(corner, workdir, band, code, scale, shunt_on, timing, start, state, preset):
        time, values = fake_record(5.0e9, 0.5, 2.6e-9)
        if scale == 1.0:
            values["dph"] = values["dph"] * 0 - 1
        return time, values

    monkeypatch.setattr(supply, "record_run", fake_run)
    with pytest.raises(supply.waveform.MeasurementError):
        supply.side_readings("tt_25c", "/tmp", 2, 3476, STATE)


# ---------------------------------------------------------------------------
# Point
# ---------------------------------------------------------------------------

@pytest.fixture
def fake_static(monkeypatch):
    monkeypatch.setattr(supply, "static_deck", lambda corner, code, vring, vg: f"* static {vring:.4f} {vg:.4f}")
    monkeypatch.setattr(supply.spice, "run", lambda deck, workdir, name: "r_dcr_ohm = 40\ngm_shunt_s = 0.0125\n")


def test_supply_point_reads_each_side_against_nominal(monkeypatch, fake_static):
    fake_runs(monkeypatch, {0.99: -0.00289, 1.0: 0.0, 1.01: -0.00346})
    point = supply.supply_point("tt_25c", "/tmp", 2, 3476, STATE)
    assert point["sensitivity_low"] == pytest.approx(-0.289, rel=1e-3)
    assert point["sensitivity_high"] == pytest.approx(-0.346, rel=1e-3)
    assert point["sensitivity_centred"] == pytest.approx(-0.0286, rel=1e-2)
    assert point["f_ghz"] == pytest.approx(5.0, rel=1e-7)
    assert point["drop_v"] == pytest.approx(supply.spice.corner("tt_25c")["vdd"] - 0.5)
    assert point["ssa_gain"] == pytest.approx(0.01 / (0.02 * supply.spice.corner("tt_25c")["vdd"]))
    assert point["shunt_share"] == pytest.approx(0.125)


def test_supply_point_keeps_a_linear_response_signed(monkeypatch, fake_static):
    fake_runs(monkeypatch, {0.99: -0.001, 1.0: 0.0, 1.01: 0.001})
    point = supply.supply_point("tt_25c", "/tmp", 2, 3476, STATE)
    assert point["sensitivity_low"] == pytest.approx(-0.1, rel=1e-3)
    assert point["sensitivity_high"] == pytest.approx(0.1, rel=1e-3)
    assert point["sensitivity_centred"] == pytest.approx(0.1, rel=1e-3)


def test_supply_point_refuses_a_missing_static_figure(monkeypatch, fake_static):
    fake_runs(monkeypatch, {0.99: -0.001, 1.0: 0.0, 1.01: 0.001})
    monkeypatch.setattr(supply.spice, "run", lambda deck, workdir, name: "r_dcr_ohm = 40\n")
    with pytest.raises(supply.spice.SimulationError):
        supply.supply_point("tt_25c", "/tmp", 2, 3476, STATE)
