# -----------------------------------------------------------------------------
# test_model_bench.py    measurement helpers of the model bench
# -----------------------------------------------------------------------------
import json
from pathlib import Path

import numpy as np
import pytest

from bench import model as bench
from bench import settle, spice, supply, tdc
from model import band_rule, calibration, measure
from model import loop as loop_model


# -----------------------------------------------------------------------------
# TDC thresholds from the tdc bench
# -----------------------------------------------------------------------------

RISING_PS = [-9.0, -6.0, -3.25, -0.5, 2.5, 5.5, 8.5]


def test_tdc_curve_takes_the_bench_thresholds_in_seconds(tmp_path, monkeypatch):
    calls = []

    def bench_curve(corner, workdir, step_ps):
        calls.append((corner, Path(workdir), step_ps))
        return list(RISING_PS)

    monkeypatch.setattr(tdc, "tdc_curve", bench_curve)
    thresholds, step = bench.tdc_curve("ss_125c", tmp_path)
    assert thresholds == pytest.approx(np.array(RISING_PS) * 1e-12, abs=1e-18)
    assert step == tdc.STEP_PS
    assert calls == [("ss_125c", tmp_path / "step4", tdc.STEP_PS)]


def test_tdc_curve_runs_again_at_the_fallback_step_where_the_deck_stops(tmp_path, monkeypatch):
    def bench_curve(corner, workdir, step_ps):
        if step_ps > tdc.FALLBACK_PS:
            raise spice.SimulationError("timestep too small")
        return [t * 2 for t in RISING_PS]

    monkeypatch.setattr(tdc, "tdc_curve", bench_curve)
    thresholds, step = bench.tdc_curve("ff_m40c", tmp_path)
    assert step == tdc.FALLBACK_PS
    assert thresholds[6] == pytest.approx(17e-12, abs=1e-18)


@pytest.mark.parametrize("curve", [RISING_PS[:6], RISING_PS[:3] + [float("nan")] + RISING_PS[4:], None])
def test_tdc_curve_refuses_a_short_or_garbled_curve(tmp_path, monkeypatch, curve):
    monkeypatch.setattr(tdc, "tdc_curve", lambda corner, workdir, step_ps: curve)
    with pytest.raises(bench.ModelBenchError):
        bench.tdc_curve("tt_25c", tmp_path)


def test_tdc_curve_passes_a_bench_failure_on(tmp_path, monkeypatch):
    def bench_curve(corner, workdir, step_ps):
        raise tdc.TdcBenchError("threshold 4A lies beyond 3 widenings of its bracket")

    monkeypatch.setattr(tdc, "tdc_curve", bench_curve)
    with pytest.raises(tdc.TdcBenchError):
        bench.tdc_curve("tt_25c", tmp_path)


# -----------------------------------------------------------------------------
# Cold-start plant
# -----------------------------------------------------------------------------

def test_cold_starts_refuse_a_plant_without_four_bands(tmp_path):
    local = {"curves": {"codes": [0, 4096, 8191], "f_hz": [[2e9, 3e9, 4e9]] * 3}}
    with pytest.raises(bench.ModelBenchError):
        bench.cold_starts(tmp_path, local, 3e-12, np.arange(7) * 3e-12, {})


# -----------------------------------------------------------------------------
# Band search in the cold starts
# -----------------------------------------------------------------------------

def test_searched_bands_read_every_divider(tmp_path):
    path = tmp_path / "summary.json"
    path.write_text(json.dumps({f"n{n}_search_band": (2 if n > 13 else 1) for n in range(10, 17)} | {"n10_search_band": -1}))
    bands = bench.searched_bands(path)
    assert bands[16] == 2 and bands[13] == 1 and bands[10] == -1


@pytest.mark.parametrize("summary", [
    {f"n{n}_search_band": 2 for n in range(10, 16)},
    {f"n{n}_search_band": 2 for n in range(10, 17)} | {"n12_search_band": None},
    {f"n{n}_search_band": 2 for n in range(10, 17)} | {"n12_search_band": 4},
    {f"n{n}_search_band": 2 for n in range(10, 17)} | {"n12_search_band": "2"},
    [2, 2, 2],
])
def test_searched_bands_refuse_a_missing_or_garbled_summary(tmp_path, summary):
    path = tmp_path / "summary.json"
    path.write_text(json.dumps(summary))
    with pytest.raises(bench.ModelBenchError):
        bench.searched_bands(path)


def test_searched_bands_refuse_an_absent_or_cut_file(tmp_path):
    with pytest.raises(bench.ModelBenchError):
        bench.searched_bands(tmp_path / "none.json")
    (tmp_path / "cut.json").write_text('{"n10_search_band": 1, ')
    with pytest.raises(bench.ModelBenchError):
        bench.searched_bands(tmp_path / "cut.json")


# -----------------------------------------------------------------------------
# Slow supply change on a known network
# -----------------------------------------------------------------------------

# probe codes that the known answers below are worked out for
KNOWN_SEARCH = band_rule.Search(window=1024, top_count=68, bottom_count=60, floor_code=132,
                                top_codes=(5764, 5764, 5764, 6828))

class LinearNetwork:
    # I = 1 mA + 1 uA a code - 20 mS (V - 0.5) + 30 mA a unit of supply change
    def current(self, code, v, delta=0.0):
        return 1e-3 + 1e-6 * code - 0.02 * (v - 0.5) + 0.03 * delta

    def slope_v(self, code, v):
        return -0.02


class ScaledRing:
    # I = 4 mA + 40 mS (V - 0.5), f = scale * 5 GHz * exp(10 (V - 0.5))
    def __init__(self, scale):
        self.scale = scale

    def f(self, v):
        return self.scale * 5e9 * np.exp(10 * (v - 0.5))

    def f_slope(self, v):
        return 10 * self.f(v)

    def i(self, v):
        return 4e-3 + 0.04 * (v - 0.5)

    def i_slope(self, v):
        return 0.04


def test_slow_supply_limits_of_a_known_network(monkeypatch, tmp_path):
    monkeypatch.setattr(band_rule, "search_constants", lambda root=None: KNOWN_SEARCH)
    network = LinearNetwork()
    deltas = np.round(np.arange(-0.2, 0.2001, 0.005), 9)

    def supply_currents(corner, workdir, text, codes, vrings):
        return deltas, [{code: network.current(code, v, deltas) for code in codes} for v in vrings]

    monkeypatch.setattr(bench.estimate, "supply_currents", supply_currents)
    ring = {2: ScaledRing(0.8), 3: ScaledRing(1.0)}
    v16, v10 = 0.5 + np.log(1.25) / 10, 0.5 + np.log(0.625) / 10
    points = {(16, 2): {"vring": v16}, (10, 3): {"vring": v10}}
    local = {"network": network, "ring": ring, "code": 3000, "band": 2,
             "slopes": {"base": {"f_hz": 5e9, "i_ring": 4e-3}, "supply": {"f_hz": 5e9, "i_ring": 4e-3}}}
    figures = {}
    bench.slow_supply("tt_25c", tmp_path, "", points, local, figures)

    # N = 16, band 2: floor code 132 reaches the ring's need 14.0 % up, top code 5764 falls to it 4.75 % down
    need16 = ring[2].i(v16)
    up16 = (need16 - network.current(132, v16)) / 0.03
    down16 = (network.current(5764, v16) - need16) / 0.03
    assert figures["n16_slow_supply_up_pct"] == pytest.approx(100 * up16, abs=1e-6)
    assert figures["n16_slow_supply_down_pct"] == pytest.approx(100 * down16, abs=1e-6)
    assert 100 * up16 == pytest.approx(14.02, abs=0.01) and 100 * down16 == pytest.approx(4.75, abs=0.01)

    # N = 10, band 3: 0.16 % up, and beyond the 20 % span down
    up10 = (ring[3].i(v10) - network.current(132, v10)) / 0.03
    assert figures["n10_slow_supply_up_pct"] == pytest.approx(100 * up10, abs=1e-6)
    assert figures["n10_slow_supply_down_pct"] == pytest.approx(20.0)
    assert figures["slow_supply_up_pct"] == pytest.approx(100 * up10) and figures["slow_supply_up_n"] == 10
    assert figures["slow_supply_down_pct"] == pytest.approx(100 * down16) and figures["slow_supply_down_n"] == 16
    assert figures["slow_supply_up_beyond_span"] == 0 and figures["slow_supply_down_beyond_span"] == 0

    # static: 30 mA a unit over 60 mS is 0.5 V a unit, times 10 /V
    assert figures["static_sensitivity"] == pytest.approx(5.0, rel=1e-6)


def test_slow_supply_takes_the_worse_of_two_legal_bands_in_either_order(monkeypatch, tmp_path):
    # band 2 then band 3 sets the limit down, as the slower ring moves between them
    network = LinearNetwork()
    deltas = np.round(np.arange(-0.2, 0.2001, 0.005), 9)
    monkeypatch.setattr(bench.estimate, "supply_currents", lambda corner, workdir, text, codes, vrings: (
        deltas, [{code: network.current(code, v, deltas) for code in codes} for v in vrings]))
    slopes = {"base": {"f_hz": 5e9, "i_ring": 4e-3}, "supply": {"f_hz": 5e9, "i_ring": 4e-3}}
    for ring in ({2: ScaledRing(0.8), 3: ScaledRing(1.0)}, {2: ScaledRing(1.0), 3: ScaledRing(0.8)}):
        v = {band: 0.5 + np.log(1 / ring[band].scale) / 10 for band in ring}
        figures = {}
        local = {"network": network, "ring": ring, "code": 3000, "band": 2, "slopes": slopes}
        bench.slow_supply("tt_25c", tmp_path, "", {(16, band): {"vring": v[band]} for band in ring}, local, figures)
        down = {band: (network.current(search_top(band), v[band]) - ring[band].i(v[band])) / 0.03 for band in ring}
        worst = min(down, key=down.get)
        assert figures["n16_slow_supply_down_pct"] == pytest.approx(100 * down[worst], abs=1e-6)
        assert figures["n16_slow_supply_down_band"] == worst


def search_top(band):
    return bench.band_rule.search_constants().codes(band)[1]


def test_slow_supply_refuses_a_lock_code_outside_its_band(monkeypatch, tmp_path):
    network = LinearNetwork()
    deltas = np.round(np.arange(-0.2, 0.2001, 0.005), 9)
    monkeypatch.setattr(bench.estimate, "supply_currents", lambda corner, workdir, text, codes, vrings: (
        deltas, [{code: network.current(code, v, deltas) for code in codes} for v in vrings]))
    # band 0's ring needs more than its top code gives at the corner's supply
    ring = {0: ScaledRing(0.3)}
    v = 0.5 + np.log(1 / 0.3) / 10
    local = {"network": network, "ring": ring, "code": 9000, "band": 0,
             "slopes": {"base": {"f_hz": 5e9, "i_ring": 4e-3}, "supply": {"f_hz": 5e9, "i_ring": 4e-3}}}
    with pytest.raises(bench.ModelBenchError, match="N = 16"):
        bench.slow_supply("tt_25c", tmp_path, "", {(16, 0): {"vring": v}}, local, {})


# -----------------------------------------------------------------------------
# DCO response at the ripple's peaks
# -----------------------------------------------------------------------------

F_NOMINAL = 5.0e9


def peak_record(scale, vdd, a, b, timing, transient=0.0):
    """dph of a DCO whose frequency follows y = a*u + b*u^2 in %, u = (scale - 1) * 100,
    with a transient that dies within the first window."""
    u = 100 * (scale - 1)
    f_hz = F_NOMINAL * (1 + (a * u + b * u * u) / 100)
    stop = timing["skip"] + timing["windows"] * timing["window"] + 20e-12
    time = np.arange(0.0, stop, 1e-12)
    tau = 0.2e-9
    phase = f_hz * time + transient * u * f_hz * tau * (1 - np.exp(-time / tau))
    values = {name: np.zeros(len(time)) for name in supply.RECORD_VECTORS}
    values["dph"] = np.sin(2 * np.pi * phase + 0.3)
    return time, values


def test_peak_response_recovers_a_and_b(monkeypatch, tmp_path):
    vdd = spice.corner("ss_m40c")["vdd"]
    calls = []

    def record_run(corner, workdir, band, code, scale, shunt_on, timing, start, state, preset):
        calls.append((corner, band, code, scale, shunt_on, start, state["p"], preset))
        return peak_record(scale, vdd, -0.0765, -0.4235, timing, transient=0.01)

    monkeypatch.setattr(supply, "record_run", record_run)
    peak = bench.peak_response("ss_m40c", tmp_path, 3, 3061, {"p": 0.18, "vg": 0.36}, True, bench.PEAK_TIMING)
    assert peak["a"] == pytest.approx(-0.0765, abs=0.002)
    assert peak["b"] == pytest.approx(-0.4235, abs=0.004)
    assert peak["low_pct"] == pytest.approx(-0.182, abs=0.001)
    assert peak["high_pct"] == pytest.approx(-0.297, abs=0.001)
    step = 0.005 / vdd
    assert [call[3] for call in calls] == pytest.approx([1 - step, 1.0, 1 + step], rel=1e-12)
    assert {call[:3] + call[4:] for call in calls} == {("ss_m40c", 3, 3061, True, "kick", 0.18, "held")}


def test_peak_response_of_a_rising_linear_term(monkeypatch, tmp_path):
    vdd = spice.corner("ss_125c")["vdd"]
    monkeypatch.setattr(supply, "record_run", lambda corner, workdir, band, code, scale, shunt_on, timing, start,
                        state, preset: peak_record(scale, vdd, 1.82, 0.0, timing))
    peak = bench.peak_response("ss_125c", tmp_path, 3, 5054, {"p": 0.18, "vg": 0.36}, False,
                               bench.PEAK_OFF_TIMING)
    assert peak["a"] == pytest.approx(1.82, abs=0.02)
    assert peak["b"] == pytest.approx(0.0, abs=0.03)
    assert peak["low_pct"] < 0 < peak["high_pct"]


def test_peak_response_takes_the_latched_start_where_the_kick_fails(monkeypatch, tmp_path):
    vdd = spice.corner("ss_m40c")["vdd"]
    starts = []

    def record_run(corner, workdir, band, code, scale, shunt_on, timing, start, state, preset):
        starts.append(start)
        if start == "kick" and scale > 1:
            raise spice.SimulationError("gmin stepping failed")
        return peak_record(scale, vdd, 0.1, -0.3, timing)

    monkeypatch.setattr(supply, "record_run", record_run)
    peak = bench.peak_response("ss_m40c", tmp_path, 3, 3061, {"p": 0.18, "vg": 0.36}, True, bench.PEAK_TIMING)
    assert starts == ["kick"] * 3 + ["latched"] * 3
    assert peak["a"] == pytest.approx(0.1, abs=0.002) and peak["b"] == pytest.approx(-0.3, abs=0.004)


def test_peak_response_reruns_longer_then_refuses(monkeypatch, tmp_path):
    vdd = spice.corner("ss_m40c")["vdd"]
    windows = []

    def record_run(corner, workdir, band, code, scale, shunt_on, timing, start, state, preset):
        windows.append(timing["windows"])
        time, values = peak_record(scale, vdd, 0.1, -0.3, timing)
        # the high run drifts 400 ppm a nanosecond against the others
        if scale > 1:
            values["dph"] = np.sin(2 * np.pi * F_NOMINAL * (time + 0.5 * 4e5 * time ** 2) + 0.3)
        return time, values

    monkeypatch.setattr(supply, "record_run", record_run)
    with pytest.raises(bench.ModelBenchError, match="shunt on"):
        bench.peak_response("ss_m40c", tmp_path, 3, 3061, {"p": 0.18, "vg": 0.36}, True, bench.PEAK_TIMING)
    assert windows == [3, 3, 3, 6, 6, 6]


def test_peak_response_refuses_a_garbled_record(monkeypatch, tmp_path):
    vdd = spice.corner("ss_m40c")["vdd"]

    def record_run(corner, workdir, band, code, scale, shunt_on, timing, start, state, preset):
        time, values = peak_record(scale, vdd, 0.1, -0.3, timing)
        values["dph"][100] = np.nan
        return time, values

    monkeypatch.setattr(supply, "record_run", record_run)
    with pytest.raises(measure.MeasurementError):
        bench.peak_response("ss_m40c", tmp_path, 3, 3061, {"p": 0.18, "vg": 0.36}, True, bench.PEAK_TIMING)


# -----------------------------------------------------------------------------
# Ripple rows from the edge model
# -----------------------------------------------------------------------------

def test_loop_gains_are_the_registers_that_the_loop_model_takes():
    figures = {}
    points = {16: {"kdco_hz": 0.522e6, "band": 3, "code": 3061}}
    loops = bench.loop_at_every_n(points, 3.41e-12, 3.0e-12, figures)
    kp, ki = loop_model.register_gains(calibration.ALPHA, calibration.BETA, 0.522e6, 5e9, 3.41e-12)
    assert (loops[16]["kp"], loops[16]["ki"]) == (kp, ki)
    assert loops[16]["alpha"] == pytest.approx(kp * loop_model.code_gain(0.522e6, 5e9, 3.0e-12), rel=1e-12)


def ripple_figures(monkeypatch, tmp_path, responses, corner="ss_m40c"):
    monkeypatch.setattr(supply, "ssa_state", lambda corner, workdir: {"p": 0.18, "vg": 0.36})
    seen = []

    def peak_response(corner, workdir, band, code, state, shunt_on, timing):
        seen.append((band, code, shunt_on, timing["max_step"]))
        a, b = responses[shunt_on]
        return {"a": a, "b": b, "low_pct": 0.0, "high_pct": 0.0, "settled_ns": 2.0, "windows": 3}

    monkeypatch.setattr(bench, "peak_response", peak_response)
    lsb = 3.41e-12
    kp, ki = loop_model.register_gains(calibration.ALPHA, calibration.BETA, 0.522e6, 5e9, lsb)
    local = {"band": 3, "code": 3061, "kdco_hz": 0.522e6}
    figures = {}
    bench.ripple(corner, tmp_path, local, {"kp": kp, "ki": ki}, (np.arange(7) - 3) * lsb, lsb, figures)
    assert seen == [(3, 3061, True, 1e-12), (3, 3061, False, 4e-12)]
    return figures


def test_ripple_rows_of_the_cold_slow_corner(monkeypatch, tmp_path):
    # the DCO's response at ss_m40c as measured by hand: 129 ps, 4758 saturated cycles
    figures = ripple_figures(monkeypatch, tmp_path, {True: (-0.0765, -0.4235), False: (2.49, 0.0)})
    assert figures["ripple_jitter_ps"] == pytest.approx(129, rel=0.05)
    assert figures["ripple_saturated_on"] == pytest.approx(4758, abs=100)
    assert figures["ripple_jitter_off_ps"] > 1000
    assert figures["ripple_ratio"] == pytest.approx(figures["ripple_jitter_ps"] / figures["ripple_jitter_off_ps"])
    assert figures["ripple_cycles"] == 5000
    assert (figures["ripple_a_on"], figures["ripple_b_off"]) == (-0.0765, 0.0)


def test_ripple_rows_of_a_linear_response_in_either_state(monkeypatch, tmp_path):
    # 0.15 %/% on 5 mV peaks at 0.665 V is 5.13 ps through the error transfer at 1 MHz
    figures = ripple_figures(monkeypatch, tmp_path, {True: (0.075, 0.0), False: (0.15, 0.0)}, corner="ss_125c")
    assert figures["ripple_jitter_off_ps"] == pytest.approx(5.13, rel=0.1)
    assert figures["ripple_ratio"] == pytest.approx(0.5, rel=0.15)
    assert figures["ripple_saturated_on"] == 0 and figures["ripple_saturated_off"] == 0


def test_ripple_rows_run_only_where_they_hold(monkeypatch, tmp_path, capsys):
    calls = []
    monkeypatch.setattr(bench, "ripple", lambda corner, *args: calls.append(corner))
    for corner in ("tt_25c", "ff_m40c", "ss_125c", "ss_m40c"):
        cpu = {}
        bench.ripple_rows(corner, tmp_path, {}, {}, None, 3e-12, {}, cpu)
        assert ("ripple" in cpu) == (corner in ("ss_125c", "ss_m40c"))
    assert calls == ["ss_125c", "ss_m40c"]
    notes = capsys.readouterr().err.splitlines()
    assert len(notes) == 2 and all(line.startswith("note: ") for line in notes)
    assert "tt_25c" in notes[0] and "ff_m40c" in notes[1]
