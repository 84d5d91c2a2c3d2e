# ---------------------------------------------------------------------------
# test_dco_runs.py    dco bench search and gain against a stand-in simulator
# ---------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from bench import dco, spice

NETLIST = (".subckt dcr vdd vring " + " ".join(dco.line_levels(0)) + "\n.ends\n"
           ".subckt ring vring band0 band1 " + " ".join(f"ph{k}" for k in range(8)) + " vdd vss\n.ends\n")


def model_ghz(code, band):
    """A smooth rising curve, 2 GHz at code 0 of band 0, 1.25x a band."""
    return 2.0 * 1.25 ** band * (1 + 1.5 * code / dco.CODE_MAX) ** 0.8


class FakeSpice:
    """Answers a dco deck with crossings for model_ghz, or a measure error when it is too short."""

    def __init__(self, model=model_ghz, drop_figure=None):
        self.model, self.drop_figure, self.decks = model, drop_figure, []

    def __call__(self, deck, workdir, name="deck", expect_end=True):
        self.decks.append(deck)
        code, band = map(int, re.search(r"code (\d+), band (\d+)", deck).groups())
        tstop = float(re.search(r"^\.tran 1p (\S+)n", deck, re.M).group(1)) * 1e-9
        period = 1e-9 / self.model(code, band)
        t_first = 0.03e-9 + dco.SKIP_RISES * period
        last_rise = int(re.search(r"t_last when dph=0 rise=(\d+)", deck).group(1))
        t_last = t_first + (last_rise - dco.SKIP_RISES) * period
        if t_last > tstop:
            (Path(workdir) / f"{name}.log").write_text("Error: measure t_last when(WHEN) : out of interval\n")
            raise spice.SimulationError("'^Error' in the log")
        figures = {"t_first": t_first, "t_last": t_last, "vring_avg": 0.5, "idd_ma": 3.0}
        figures.pop(self.drop_figure, None)
        return "\n".join(f"{key} = {value:.9e}" for key, value in figures.items()) + "\nrun_done\n"


@pytest.fixture
def fake(monkeypatch, tmp_path):
    simulator = FakeSpice()
    monkeypatch.setattr(spice, "run", simulator)
    monkeypatch.setattr(dco, "_netlist", lambda: NETLIST)
    monkeypatch.setattr(dco, "_results", {})
    monkeypatch.setattr(dco, "RUN_LOG", [])
    return simulator


def test_frequency_and_drop(fake, tmp_path):
    result = dco.dco_run(4096, 2, "tt_25c", tmp_path)
    assert result["f_ghz"] == pytest.approx(model_ghz(4096, 2), rel=1e-6)
    assert result["drop"] == pytest.approx(0.2)
    assert result["power_mw"] == pytest.approx(2.1)


def test_results_are_kept(fake, tmp_path):
    dco.dco_frequency(100, 0, "tt_25c", tmp_path)
    dco.dco_frequency(100, 0, "tt_25c", tmp_path)
    assert len(fake.decks) == 1


def test_short_run_is_retried_longer(fake, tmp_path, monkeypatch):
    monkeypatch.setattr(dco, "GUESS_SHARE", 1.8)
    assert dco.dco_frequency(0, 3, "tt_25c", tmp_path) == pytest.approx(model_ghz(0, 3), rel=1e-6)
    assert len(fake.decks) == 2


def test_missing_figure_raises(fake, tmp_path):
    fake.drop_figure = "vring_avg"
    with pytest.raises(spice.SimulationError):
        dco.dco_run(0, 0, "tt_25c", tmp_path)


def test_op_failure_retries_from_one_path_low(fake, tmp_path, monkeypatch):
    calls = []

    # the kick start fails on KLU, on the default solver and from gmin stepping alike
    def failing_thrice(deck, workdir, name="deck", expect_end=True):
        calls.append(deck)
        if len(calls) <= 3:
            (Path(workdir) / f"{name}.log").write_text("Error: Transient op failed, timestep too small\n")
            raise spice.SimulationError("'^Error' in the log")
        return fake(deck, workdir, name)

    monkeypatch.setattr(spice, "run", failing_thrice)
    result = dco.dco_run(2000, 0, "tt_25c", tmp_path)
    assert all("Ikick" in deck for deck in calls[:3])
    assert " klu" in calls[0] and " klu" not in calls[1] and " klu" not in calls[2] and " klu" in calls[3]
    assert ".option noopiter" in calls[2] and ".option noopiter" not in calls[1] + calls[3]
    assert re.search(r"^\.ic v\(ph0\)=0 v\(ph4\)=\S+$", calls[3], re.M)
    assert result["start"][1] == "edge"


def test_pair_copies_length_and_start(fake, tmp_path):
    dco.dco_frequency(0, 1, "tt_25c", tmp_path)
    dco.dco_frequency(dco.CODE_MAX, 1, "tt_25c", tmp_path)
    low, high = dco.dco_pair(3000, 3007, 1, "tt_25c", tmp_path)
    first, second = fake.decks[-2:]
    tran = re.compile(r"^\.tran .*$|^\.ic .*$|^Ikick .*$", re.M)
    assert tran.findall(first) == tran.findall(second)
    assert high["f_ghz"] > low["f_ghz"]


def test_gain_is_read_in_one_settled_run(monkeypatch, tmp_path):
    from bench import settle
    runs = []

    def settled_codes(corner, workdir, band, codes, first_windows=settle.FIRST_WINDOWS, strict=True):
        runs.append((corner["name"], band, list(codes)))
        return [{"f_hz": model_ghz(code, band) * 1e9} for code in codes]

    monkeypatch.setattr(settle, "settled_codes", settled_codes)
    gain = dco.dco_gain(3005, 1, "tt_25c", tmp_path)
    assert runs == [("tt_25c", 1, [3000, 3007])]
    assert gain == pytest.approx((model_ghz(3007, 1) - model_ghz(3000, 1)) * 1e9 / 7, rel=1e-9)
    assert 1e5 < gain < 1e7


def test_find_code_lands_on_the_target(fake, tmp_path):
    target = model_ghz(5000, 1)
    band, code = dco.find_code(target, 1, "tt_25c", tmp_path)
    assert band == 1
    assert abs(model_ghz(code, 1) / target - 1) < dco.CODE_TOLERANCE


def test_find_code_needs_a_band(fake, tmp_path):
    with pytest.raises(ValueError):
        dco.find_code(5.0, None, "tt_25c", tmp_path)
    with pytest.raises(ValueError):
        dco.find_code(5.0, 4, "tt_25c", tmp_path)


def test_row_step_is_measured_across_the_boundary(fake, tmp_path):
    step = dco.row_step_pct(31, 3, "tt_25c", tmp_path)
    expected = (model_ghz(7936, 3) / model_ghz(7935, 3) - 1) * 100
    assert step == pytest.approx(expected, rel=1e-3)
    with pytest.raises(ValueError):
        dco.row_step_pct(0, 3, "tt_25c", tmp_path)
