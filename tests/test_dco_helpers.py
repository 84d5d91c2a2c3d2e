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

EDGES  = [(2.0, 4.6), (2.4, 5.6), (3.1, 6.9), (4.1, 8.8)]

# probe frequencies: at N = 16 band 1's top counts 69.1, within 1.5 of 68,
# so band 1 is band search's band and band 2 is legal too
TOPS   = {0: 4.0e9, 1: 5.4e9, 2: 6.5e9, 3: 8.0e9}
FLOORS = {0: 2.05e9, 1: 2.45e9, 2: 3.15e9, 3: 4.15e9}


def stand_in_code(band, target):
    return int(500 * band + target / 2e6)


def fake_rows(monkeypatch, drifts, excess, estimate_band=1, code_of=stand_in_code):
    import sys
    import types
    from bench import settle

    search = dco.band_rule.search_constants()
    static = types.ModuleType("bench.estimate")
    static.lock_point = lambda network, curve, band, target: {
        "code": code_of(band, target) + 0.4, "vring": 0.4 + target / 1e11, "band": band}

    class Probes(dict):
        def __init__(self, network, curves, which):
            super().__init__(TOPS if which == "top" else FLOORS)

    static.Probes = Probes
    monkeypatch.setitem(sys.modules, "bench.estimate", static)
    import bench
    monkeypatch.setattr(bench, "estimate", static, raising=False)
    ceilings = {band: {"code_int": 8191 - band, "f_hz": high * 1e9} for band, (_, high) in enumerate(EDGES)}
    monkeypatch.setattr(settle, "lock_estimate", lambda corner, workdir, target, band=None: {
        "band": estimate_band, "ceilings": ceilings, "network": "network",
        "curves": {band: f"curve{band}" for band in range(4)}})
    runs, probes = [], []

    def settled_frequency(corner, workdir, band, code, tail_windows=0, first_windows=settle.FIRST_WINDOWS,
                          f_guess_hz=None, grouped=False, folded=None):
        assert f_guess_hz == pytest.approx(settle.GUESS_SHARE * 5.0e9)
        assert grouped and folded is False
        runs.append((band, code, tail_windows))
        return {"f_hz": 5.0e9 * (1 + 20e-6 * band), "drop_v": 0.2, "vring_v": 0.47, "vg_v": 0.33,
                "drift_ppm": drifts[band]}

    def settled_codes(corner, workdir, band, codes, first_windows=settle.FIRST_WINDOWS, f_guess_hz=None,
                      max_step_ps=settle.MAX_STEP_PS, grouped=False):
        assert grouped
        (code,) = codes
        which = "top" if code == search.top_codes[band] else "floor"
        assert code == (search.top_codes[band] if which == "top" else search.floor_code)
        assert f_guess_hz == pytest.approx(dco.PROBE_GUESS[which] * (TOPS if which == "top" else FLOORS)[band])
        probes.append((which, band, first_windows, max_step_ps))
        return [{"f_hz": (TOPS if which == "top" else FLOORS)[band]}]

    monkeypatch.setattr(settle, "settled_frequency", settled_frequency)
    monkeypatch.setattr(settle, "settled_codes", settled_codes)
    seen = {}

    def row_step_figures(corner, workdir, points, vg):
        seen.update(points=points, vg=vg)
        return {code: {"into": {"row_fine": 1.0 + excess.get(code, 0.0), "column_fine": 1.0},
                       "out": None, "error_fine": abs(excess.get(code, 0.0))} for code in points}

    monkeypatch.setattr(dco, "row_step_figures", row_step_figures)
    return runs, seen, probes


def printed(capsys):
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return figures


CORNER = {"name": "tt_25c", "vdd": 0.7, "temp": 25.0}


@pytest.mark.parametrize("drifts", [{1: 12.0, 2: -80.0, 3: 30.0}, {1: 80.0, 2: -12.0, 3: 30.0}])
def test_lock_rows_read_drift_in_every_band_whose_legal_codes_hold_5_ghz(monkeypatch, capsys, tmp_path, drifts):
    runs, seen, probes = fake_rows(monkeypatch, drifts, {})
    dco.lock_rows(CORNER, tmp_path, EDGES)
    figures = printed(capsys)
    # band 0's top runs under 5 GHz, so bands 1 to 3 run, each four windows past settling
    assert sorted(band for band, _, _ in runs) == [1, 2, 3]
    assert all(tail == 4 for _, _, tail in runs)
    assert dict((band, code) for band, code, _ in runs) == {band: stand_in_code(band, 5.0e9) for band in (1, 2, 3)}
    assert figures["settle_drift_ppm"] == pytest.approx(80.0)
    assert figures["band2_ceiling_code"] == 8189


def test_lock_rows_take_band_search_s_band_from_settled_probes(monkeypatch, capsys, tmp_path):
    runs, seen, probes = fake_rows(monkeypatch, {1: 5.0, 2: 5.0, 3: 5.0}, {})
    dco.lock_rows(CORNER, tmp_path, EDGES)
    figures = printed(capsys)
    assert figures["n16_rule_band"] == 1 and figures["n16_rule_ambiguous"] == 1
    assert figures["n16_rule_other0_band"] == 2
    assert figures["n16_rule_margin_counts"] == pytest.approx(64 * 5.4 / 5 - 68, abs=1e-3)
    assert figures["n10_rule_band"] == 0 and figures["n10_band"] == 0
    assert figures["n16_estimate_band"] == 1
    assert figures["band1_probe_top_ghz"] == pytest.approx(5.4)
    # the frequency plan's margins: band 3's top at N = 16, band 0's floor at N = 10
    assert figures["top_margin_counts"] == pytest.approx(64 * 8.0 / 5 - 68, abs=1e-3)
    assert figures["bottom_margin_counts"] == pytest.approx(60 - 64 * 2.05 / 3.125, abs=1e-3)
    # settled at the 2 ps step, each probe once
    assert all(step == dco.PROBE_STEP_PS for *_, step in probes)
    assert len(probes) == len(set(probes))


def test_lock_rows_take_the_settled_operating_point_at_n16(monkeypatch, capsys, tmp_path):
    n16 = stand_in_code(1, 5.0e9)
    n10 = stand_in_code(0, 3.125e9)
    runs, seen, probes = fake_rows(monkeypatch, {1: 5.0, 2: 5.0, 3: 5.0}, {n16: 0.3, n10: -1.7})
    dco.lock_rows(CORNER, tmp_path, EDGES)
    figures = printed(capsys)
    assert seen["vg"] == 0.33
    assert seen["points"][n16] == 0.47
    assert seen["points"][n10] == pytest.approx(0.4 + 3.125e9 / 1e11)
    assert len(seen["points"]) == 7
    assert figures["n16_band"] == 1 and figures["n10_band"] == 0 and figures["n15_band"] == 1
    assert figures["row_step_error_fine"] == pytest.approx(1.7)
    assert figures["n16_settled_error_ppm"] == pytest.approx(20.0)
    assert figures["n16_vring_estimate_error_mv"] == pytest.approx((0.45 - 0.47) * 1e3)


def test_lock_rows_refuse_an_estimate_band_that_band_search_cannot_take(monkeypatch, capsys, tmp_path):
    fake_rows(monkeypatch, {1: 5.0, 2: 5.0, 3: 5.0}, {}, estimate_band=3)
    with pytest.raises(ValueError, match="band 3"):
        dco.lock_rows(CORNER, tmp_path, EDGES)


def test_lock_rows_refuse_a_code_above_the_band_s_top(monkeypatch, capsys, tmp_path):
    fake_rows(monkeypatch, {1: 5.0, 2: 5.0, 3: 5.0}, {}, code_of=lambda band, target: 6000)
    with pytest.raises(ValueError, match="legal codes"):
        dco.lock_rows(CORNER, tmp_path, EDGES)


def test_lock_rows_refuse_bands_out_of_order(monkeypatch, capsys, tmp_path):
    fake_rows(monkeypatch, {1: 5.0, 2: 5.0, 3: 5.0}, {})
    with pytest.raises(ValueError, match="faster"):
        dco.lock_rows(CORNER, tmp_path, [(2.0, 4.6), (2.4, 5.6), (2.3, 6.9), (4.1, 8.8)])


class Near(dict):
    """Probe values read through near(), remembering which bands were asked for."""

    def __init__(self, values):
        super().__init__(values)
        self.read = set()

    def near(self, band, f_hz):
        self.read.add(band)
        return self[band]


@pytest.mark.parametrize("lowest", [0, 1, 3])
def test_holds_target_reads_only_the_floor_above_the_lowest_band(lowest):
    tops, floors = Near(TOPS), Near(FLOORS)
    found = [dco.holds_target(tops, floors, band, lowest, 5.0e9) for band in range(4)]
    assert found == [False, True, True, True]
    assert tops.read == {band for band in range(4) if band <= lowest}


def test_holds_target_in_both_directions_of_the_codes():
    assert not dco.holds_target(Near({0: 4.9e9}), Near({0: 2.0e9}), 0, 0, 5.0e9)
    assert not dco.holds_target(Near({0: 9.0e9}), Near({0: 5.1e9}), 0, 0, 5.0e9)
    assert dco.holds_target(Near({0: 5.1e9}), Near({0: 4.9e9}), 0, 0, 5.0e9)


def probe_readings(monkeypatch, tmp_path, estimates, settled, which="top"):
    from bench import settle
    runs = []

    def settled_codes(corner, workdir, band, codes, first_windows=settle.FIRST_WINDOWS, f_guess_hz=None,
                      max_step_ps=settle.MAX_STEP_PS, grouped=False):
        assert grouped
        runs.append((band, codes[0], f_guess_hz, max_step_ps))
        return [{"f_hz": settled[band]}]

    monkeypatch.setattr(settle, "settled_codes", settled_codes)
    return dco.ProbeReadings(CORNER, tmp_path, which, estimates), runs


def test_probe_far_from_its_threshold_keeps_the_estimate(monkeypatch, tmp_path):
    # at N = 16 the top threshold is 5.3125 GHz; 6.0 GHz counts 76.8, 8.8 over
    probes, runs = probe_readings(monkeypatch, tmp_path, {2: 6.0e9}, {2: 5.9e9})
    probes.n_div = 16
    assert probes[2] == 6.0e9 and runs == [] and probes.source(2) == "estimate"


def test_probe_near_its_threshold_is_read_settled_once(monkeypatch, tmp_path):
    # 5.6 GHz counts 71.7 at N = 16, within 5 of 68
    probes, runs = probe_readings(monkeypatch, tmp_path, {1: 5.6e9}, {1: 5.45e9})
    probes.n_div = 16
    assert probes[1] == 5.45e9 and probes.source(1) == "settled"
    top_code = dco.band_rule.search_constants().codes(1)[1]
    assert runs == [(1, top_code, pytest.approx(0.95 * 5.6e9), dco.PROBE_STEP_PS)]
    # once settled, every later use takes the reading, far or near
    probes.n_div = 10
    assert probes[1] == 5.45e9 and len(runs) == 1


def test_floor_probe_uses_the_floor_threshold_and_code(monkeypatch, tmp_path):
    # the floor threshold at N = 10 is 2.9297 GHz; 2.8 GHz counts 57.3, within 5 of 60
    probes, runs = probe_readings(monkeypatch, tmp_path, {0: 2.8e9, 1: 2.4e9}, {0: 2.85e9, 1: 2.3e9}, "floor")
    probes.n_div = 10
    assert probes[0] == 2.85e9 and probes[1] == 2.4e9
    floor_code = dco.band_rule.search_constants().floor_code
    assert runs == [(0, floor_code, pytest.approx(0.90 * 2.8e9), dco.PROBE_STEP_PS)]


def test_probe_refuses_a_missing_divider_or_band(monkeypatch, tmp_path):
    probes, runs = probe_readings(monkeypatch, tmp_path, {0: 4.0e9}, {0: 4.0e9})
    with pytest.raises(ValueError):
        probes[0]
    probes.n_div = 16
    with pytest.raises(KeyError):
        probes[4]
    with pytest.raises(ValueError):
        dco.ProbeReadings(CORNER, tmp_path, "middle", {})


def test_row_step_decks_solve_an_operating_point_with_klu(monkeypatch, tmp_path):
    decks = fake_dc(monkeypatch, Network(0.3))
    dco.row_step_figures("tt_25c", tmp_path, {7055: 0.53}, 0.31)
    options = [line.split()[1:] for line in decks[0].splitlines() if line.startswith(".options")]
    assert options == [["klu"]]
    assert re.search(r"^op$", decks[0], re.M) and ".noise" not in decks[0] and ".tran" not in decks[0]


def test_cpu_parts_add_up_each_block_and_keep_a_failed_one(monkeypatch):
    clock = iter([10.0, 14.5, 20.0, 21.0, 30.0, 32.0])
    monkeypatch.setattr(dco, "_cpu_seconds", lambda: next(clock))
    monkeypatch.setattr(dco, "CPU_PARTS", {})
    with dco.cpu_part("drift"):
        pass
    with dco.cpu_part("edges"):
        pass
    with pytest.raises(RuntimeError):
        with dco.cpu_part("drift"):
            raise RuntimeError("run failed")
    assert dco.CPU_PARTS == {"drift": pytest.approx(6.5), "edges": pytest.approx(1.0)}
