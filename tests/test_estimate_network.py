# ---------------------------------------------------------------------------
# test_estimate_network.py    network sweep and its fine step
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from bench import dco, estimate, noise


def test_network_sweep_takes_its_fine_step_from_the_dcr_copies(monkeypatch, tmp_path):
    calls = {}

    def dc_currents(corner, workdir, text, codes, levels):
        calls["codes"] = list(codes)
        return np.array([1e-3 * (1 + code / dco.CODE_MAX) * np.ones(len(levels)) for code in codes])

    def fine_currents(corner, workdir, text, pair, levels):
        calls["pair"] = pair
        calls["levels"] = np.asarray(levels)
        return 3e-7 + 1e-6 * (np.asarray(levels) - levels[0])

    monkeypatch.setattr(noise, "dc_currents", dc_currents)
    monkeypatch.setattr(noise, "fine_currents", fine_currents)
    network = estimate.network_sweep("tt_25c", tmp_path, "")
    grid = [0, 1024, 2048, 3072, 4096, 5120, 6144, 7168, 8191]
    assert calls["codes"] == grid and list(network.codes) == grid
    assert calls["pair"] == (4096, 4097)
    assert np.array_equal(calls["levels"], network.levels)
    assert network.fine_step(network.levels[0]) == pytest.approx(3e-7)
    assert network.fine_step(network.levels[10]) == pytest.approx(3e-7 + 1e-6 * 0.05)
    assert network.current(8191, 0.4) == pytest.approx(2e-3)


def test_network_sweep_fails_when_the_fine_step_fails(monkeypatch, tmp_path):
    def fine_currents(corner, workdir, text, pair, levels):
        raise noise.BenchError("fine.txt holds no fine_step")

    monkeypatch.setattr(noise, "dc_currents", lambda c, w, t, codes, levels: np.ones((len(codes), len(levels))))
    monkeypatch.setattr(noise, "fine_currents", fine_currents)
    with pytest.raises(noise.BenchError):
        estimate.network_sweep("tt_25c", tmp_path, "")
