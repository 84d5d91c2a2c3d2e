# -----------------------------------------------------------------------------
# test_model_bench.py    measurement helpers of the model bench
# -----------------------------------------------------------------------------
import json

import numpy as np
import pytest

from bench import model as bench


# -----------------------------------------------------------------------------
# TDC thresholds from the line taps
# -----------------------------------------------------------------------------

def tap_waves(ref_ps, div_ps, vdd=0.7):
    time = np.arange(0, 1000e-12, 0.5e-12)
    waves = {}
    for side, arrivals in (("r", ref_ps), ("d", div_ps)):
        for k, arrival in enumerate(arrivals):
            waves[f"v(xdut.{side}{k})"] = vdd * np.clip((time - arrival * 1e-12) / 20e-12 + 0.5, 0, 1)
    return time, waves


def test_thresholds_are_ref_arrival_less_div_arrival():
    ref = 600 + 16.0 * np.arange(7)
    div = 602 + 13.0 * np.arange(7)
    time, waves = tap_waves(ref, div)
    thresholds = bench.line_thresholds(time, waves, 0.7, 500e-12)
    assert thresholds * 1e12 == pytest.approx(-2.0 + 3.0 * np.arange(7), abs=1e-6)


def test_thresholds_fall_when_the_lines_are_swapped():
    ref = 600 + 16.0 * np.arange(7)
    div = 600 + 13.0 * np.arange(7)
    time, waves = tap_waves(div, ref)
    assert np.all(np.diff(bench.line_thresholds(time, waves, 0.7, 500e-12)) < 0)


def test_thresholds_refuse_a_missing_tap_or_edge():
    time, waves = tap_waves(600 + 16.0 * np.arange(7), 600 + 13.0 * np.arange(7))
    del waves["v(xdut.d3)"]
    with pytest.raises(bench.ModelBenchError):
        bench.line_thresholds(time, waves, 0.7, 500e-12)
    time, waves = tap_waves(600 + 16.0 * np.arange(7), 600 + 13.0 * np.arange(7))
    with pytest.raises(bench.ModelBenchError):
        bench.line_thresholds(time, waves, 0.7, 900e-12)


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
