# -----------------------------------------------------------------------------
# test_model_bench.py    measurement helpers of the model bench
# -----------------------------------------------------------------------------
import json
from pathlib import Path

import numpy as np
import pytest

from bench import model as bench
from bench import spice, tdc
from model import band_rule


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
