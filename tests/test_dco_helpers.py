# ---------------------------------------------------------------------------
# test_dco_helpers.py    known answers for the dco bench measurements
# ---------------------------------------------------------------------------
import math
import re

import pytest

from bench import dco, spice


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
# Row steps from DC currents
# ---------------------------------------------------------------------------

def currents_for(row, fine_a, column_fine, row_fine, base=1e-3):
    """Net VRING current at the four boundary codes of a row, steps given in fine codes."""
    before_column, after_column, before_row, after_row = dco.boundary_codes(row)
    return {before_column: base, after_column: base + column_fine * fine_a,
            before_row: base + (column_fine + 7) * fine_a, after_row: base + (column_fine + 7 + row_fine) * fine_a}


def test_boundary_codes_known_answers():
    assert dco.boundary_codes(27) == (6903, 6904, 6911, 6912)
    assert dco.boundary_codes(1) == (247, 248, 255, 256)
    for row in (0, 32, True, 5.0):
        with pytest.raises(ValueError):
            dco.boundary_codes(row)


def test_boundary_steps_in_fine_codes():
    steps = dco.boundary_steps(27, currents_for(27, 2e-7, 1.1, 3.0))
    assert steps["column_fine"] == pytest.approx(1.1)
    assert steps["row_fine"] == pytest.approx(3.0)
    assert steps["error_fine"] == pytest.approx(1.9)
    # a row step under the column step keeps its sign
    assert dco.boundary_steps(27, currents_for(27, 2e-7, 3.0, 1.1))["error_fine"] == pytest.approx(-1.9)


def test_boundary_steps_refuse_missing_falling_or_garbled_currents():
    currents = currents_for(27, 2e-7, 1.0, 1.0)
    with pytest.raises(KeyError):
        dco.boundary_steps(27, {k: v for k, v in currents.items() if k != 6912})
    with pytest.raises(ValueError):
        dco.boundary_steps(27, currents_for(27, -2e-7, 1.0, 1.0))
    with pytest.raises(ValueError):
        dco.boundary_steps(27, {**currents, 6912: float("nan")})


def test_lock_rows_of_a_code():
    assert dco.lock_rows_of(7055) == [27, 28]
    assert dco.lock_rows_of(100) == [1]
    assert dco.lock_rows_of(8191) == [31]


def test_lock_band_takes_the_slowest_band_under_its_ceiling():
    edges = [(2.0, 4.6), (2.4, 5.6), (3.1, 6.9), (4.1, 8.8)]
    ceilings = {0: 4.6e9, 1: 5.6e9, 2: 6.9e9, 3: 8.8e9}
    assert dco.lock_band(edges, ceilings, 3.125e9) == 0
    assert dco.lock_band(edges, ceilings, 5.0e9) == 1
    # band 1's ceiling cut to 5.2 GHz moves 5 GHz up a band
    assert dco.lock_band(edges, {**ceilings, 1: 5.2e9}, 5.0e9) == 2
    # a band without a ceiling is passed over
    assert dco.lock_band(edges, {b: c for b, c in ceilings.items() if b != 1}, 5.0e9) == 2
    with pytest.raises(ValueError):
        dco.lock_band(edges, ceilings, 9.5e9)
    with pytest.raises(ValueError):
        dco.lock_band(edges, ceilings, 0.0)


class Network:
    """DC currents with a given row step excess at every row, a little larger at higher VRING."""

    def __init__(self, excess):
        self.excess = excess

    def current(self, code, vring):
        fine_a = 2e-7 * (1 + vring)
        row, column, fine = dco.split_code(code)
        extra = self.excess * (1 + 5 * (vring - 0.5))
        return 1e-3 + fine_a * (code + extra * row)


def fake_dc(monkeypatch, network, drop=None):
    decks = []

    def run(deck, workdir, name="deck", expect_end=True):
        decks.append(deck)
        levels = {int(m.group(1)): float(m.group(2)) for m in re.finditer(r"^Vring(\d+)\s+\S+\s+0\s+(\S+)", deck, re.M)}
        lines = []
        for m in re.finditer(r"^print i_(\d+)_(\d+)", deck, re.M):
            level, code = int(m.group(1)), int(m.group(2))
            if f"i_{level}_{code}" != drop:
                lines.append(f"i_{level}_{code} = {network.current(code, levels[level]):.12e}")
        return "\n".join(lines) + "\nrun_done\n"

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(dco, "_netlist", lambda: DC_NETLIST)
    monkeypatch.setattr(dco, "RUN_LOG", [])
    return decks


DC_NETLIST = (".subckt dcr vdd vring " + " ".join(dco.line_levels(0)) + "\n.ends\n"
              ".subckt shunt vring vss vg en " + " ".join(dco.line_levels(0)) + "\n.ends\n")


def test_row_step_figures_read_each_code_at_its_own_vring(monkeypatch, tmp_path):
    decks = fake_dc(monkeypatch, Network(0.3))
    result = dco.row_step_figures("tt_25c", tmp_path, {7055: 0.53, 3000: 0.45}, 0.31)
    assert len(decks) == 2
    assert [re.findall(r"^Vring0\s+\S+\s+0\s+(\S+)", deck, re.M) for deck in decks] == [["0.450000"], ["0.530000"]]
    assert all("Vg     vg   0  0.310000" in deck for deck in decks)
    # the excess grows with VRING in the stand-in network
    assert result[7055]["error_fine"] == pytest.approx(0.3 * (1 + 5 * 0.03), rel=1e-6)
    assert result[3000]["error_fine"] == pytest.approx(0.3 * (1 - 5 * 0.05), rel=1e-6)
    assert result[7055]["into"]["column_fine"] == pytest.approx(1.0, rel=1e-6)
    assert result[7055]["into"]["row_fine"] == pytest.approx(1.345, rel=1e-6)
    # the top row has no step out of it
    assert dco.row_step_figures("tt_25c", tmp_path, {8000: 0.52}, 0.31)[8000]["out"] is None


@pytest.mark.parametrize("excess", [(0.2, 1.5), (1.5, 0.2)])
def test_row_step_error_is_the_worse_side_in_both_orders(monkeypatch, tmp_path, excess):
    class Sided(Network):
        def current(self, code, vring):
            row = dco.split_code(code)[0]
            return 1e-3 + 2e-7 * (code + sum(excess[k] for k, r in enumerate((27, 28)) if row >= r))

    fake_dc(monkeypatch, Sided(0.0))
    result = dco.row_step_figures("tt_25c", tmp_path, {7055: 0.52}, 0.31)[7055]
    assert result["error_fine"] == pytest.approx(1.5, rel=1e-6)
    assert result["into"]["error_fine"] == pytest.approx(excess[0], rel=1e-6)


def test_row_step_figures_refuse_a_missing_current(monkeypatch, tmp_path):
    fake_dc(monkeypatch, Network(0.3), drop="i_0_6912")
    with pytest.raises(spice.SimulationError):
        dco.row_step_figures("tt_25c", tmp_path, {7055: 0.52}, 0.31)


# ---------------------------------------------------------------------------
# Settled rows on a stand-in estimate
# ---------------------------------------------------------------------------

EDGES = [(2.0, 4.6), (2.4, 5.6), (3.1, 6.9), (4.1, 8.8)]


def stand_in_code(band, target):
    return int(1000 * band + target / 1e6)


def fake_rows(monkeypatch, drifts, excess):
    import sys
    import types
    from bench import settle

    static = types.ModuleType("bench.estimate")
    static.lock_point = lambda network, curve, band, target: {
        "code": stand_in_code(band, target) + 0.4, "vring": 0.4 + target / 1e11, "band": band}
    monkeypatch.setitem(sys.modules, "bench.estimate", static)
    import bench
    monkeypatch.setattr(bench, "estimate", static, raising=False)
    ceilings = {band: {"code_int": 8191 - band, "f_hz": high * 1e9} for band, (_, high) in enumerate(EDGES)}
    monkeypatch.setattr(settle, "lock_estimate", lambda corner, workdir, target, band=None: {
        "ceilings": ceilings, "network": "network", "curves": {band: f"curve{band}" for band in range(4)}})
    runs = []

    def settled_frequency(corner, workdir, band, code, tail_windows=0, first_windows=settle.FIRST_WINDOWS,
                          f_guess_hz=None):
        assert f_guess_hz == pytest.approx(settle.GUESS_SHARE * 5.0e9)
        runs.append((band, code, tail_windows))
        return {"f_hz": 5.0e9 * (1 + 20e-6 * band), "drop_v": 0.2, "vring_v": 0.47, "vg_v": 0.33,
                "drift_ppm": drifts[band]}

    monkeypatch.setattr(settle, "settled_frequency", settled_frequency)
    seen = {}

    def row_step_figures(corner, workdir, points, vg):
        seen.update(points=points, vg=vg)
        return {code: {"into": {"row_fine": 1.0 + excess.get(code, 0.0), "column_fine": 1.0},
                       "out": None, "error_fine": abs(excess.get(code, 0.0))} for code in points}

    monkeypatch.setattr(dco, "row_step_figures", row_step_figures)
    return runs, seen


def printed(capsys):
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return figures


@pytest.mark.parametrize("drifts", [{1: 12.0, 2: -80.0, 3: 30.0}, {1: 80.0, 2: -12.0, 3: 30.0}])
def test_lock_rows_read_drift_in_every_band_reaching_5_ghz(monkeypatch, capsys, tmp_path, drifts):
    runs, seen = fake_rows(monkeypatch, drifts, {})
    dco.lock_rows({"name": "tt_25c", "vdd": 0.7, "temp": 25.0}, tmp_path, EDGES)
    figures = printed(capsys)
    # band 0 tops out under 5.25 GHz, so bands 1 to 3 run, each four windows past settling
    assert sorted(band for band, _, _ in runs) == [1, 2, 3]
    assert all(tail == 4 for _, _, tail in runs)
    assert dict((band, code) for band, code, _ in runs) == {band: stand_in_code(band, 5.0e9) for band in (1, 2, 3)}
    assert figures["settle_drift_ppm"] == pytest.approx(80.0)
    assert figures["band2_ceiling_code"] == 8189


def test_lock_rows_take_the_settled_operating_point_at_n16(monkeypatch, capsys, tmp_path):
    n16 = stand_in_code(1, 5.0e9)
    n10 = stand_in_code(0, 3.125e9)
    runs, seen = fake_rows(monkeypatch, {1: 5.0, 2: 5.0, 3: 5.0}, {n16: 0.3, n10: -1.7})
    dco.lock_rows({"name": "tt_25c", "vdd": 0.7, "temp": 25.0}, tmp_path, EDGES)
    figures = printed(capsys)
    assert seen["vg"] == 0.33
    assert seen["points"][n16] == 0.47
    assert seen["points"][n10] == pytest.approx(0.4 + 3.125e9 / 1e11)
    assert len(seen["points"]) == 7
    assert figures["n16_band"] == 1 and figures["n10_band"] == 0 and figures["n15_band"] == 1
    assert figures["row_step_error_fine"] == pytest.approx(1.7)
    assert figures["n16_settled_error_ppm"] == pytest.approx(20.0)
    assert figures["n16_vring_estimate_error_mv"] == pytest.approx((0.45 - 0.47) * 1e3)


def test_row_step_decks_solve_an_operating_point_with_klu(monkeypatch, tmp_path):
    decks = fake_dc(monkeypatch, Network(0.3))
    dco.row_step_figures("tt_25c", tmp_path, {7055: 0.53}, 0.31)
    options = [line.split()[1:] for line in decks[0].splitlines() if line.startswith(".options")]
    assert options == [["klu"]]
    assert re.search(r"^op$", decks[0], re.M) and ".noise" not in decks[0] and ".tran" not in decks[0]
