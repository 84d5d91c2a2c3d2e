# ---------------------------------------------------------------------------
# test_supply_measure.py    supply bench measurements, known answers
# ---------------------------------------------------------------------------
import math

import pytest

from bench import spice, supply


# ---------------------------------------------------------------------------
# Code to lines
# ---------------------------------------------------------------------------

def test_code_lines_splits_row_column_fine():
    lines = supply.code_lines(256 * 5 + 8 * 3 + 2)
    assert sum(lines["row_n"]) == 5
    assert sum(lines["col_n"]) == 3
    assert sum(lines["fine_n"]) == 2
    assert lines["row_n"][:5] == [True] * 5 and not lines["row_n"][5]


def test_code_lines_ends():
    assert not any(any(bus) for bus in supply.code_lines(0).values())
    top = supply.code_lines(supply.CODE_MAX)
    assert all(top["row_n"]) and all(top["col_n"])
    assert top["fine_n"] == [True] * 7 + [False] * 8


@pytest.mark.parametrize("code", [-1, supply.CODE_MAX + 1])
def test_code_lines_out_of_range(code):
    with pytest.raises(ValueError):
        supply.code_lines(code)


@pytest.mark.parametrize("code", [12.0, "4096", None, True])
def test_code_lines_not_integer(code):
    with pytest.raises(TypeError):
        supply.code_lines(code)


# ---------------------------------------------------------------------------
# Sensitivity
# ---------------------------------------------------------------------------

def test_sensitivity_known_answer():
    # 0.2 % over a 2 % supply span is 0.1 %/%
    f_low, f_high = 4.995e9, 5.005e9
    assert supply.sensitivity(f_low, f_high) == pytest.approx(0.1, rel=1e-9)


def test_sensitivity_sign_follows_edge_order():
    assert supply.sensitivity(5.005e9, 4.995e9) == pytest.approx(-0.1, rel=1e-9)


def test_sensitivity_scales_with_step():
    assert supply.sensitivity(4.995e9, 5.005e9, step=0.02) == pytest.approx(0.05, rel=1e-9)


@pytest.mark.parametrize("args", [(0.0, 5e9), (5e9, -1.0), (math.nan, 5e9), (5e9, math.inf), (5e9, 5e9, 0)])
def test_sensitivity_rejects_garbage(args):
    with pytest.raises(ValueError):
        supply.sensitivity(*args)


# ---------------------------------------------------------------------------
# Slope and match
# ---------------------------------------------------------------------------

def test_slope_known_answer_both_orders():
    assert supply.slope(0.693, 0.326, 0.707, 0.354) == pytest.approx(2.0)
    assert supply.slope(0.707, 0.354, 0.693, 0.326) == pytest.approx(2.0)


def test_slope_rejects_equal_abscissae():
    with pytest.raises(ValueError):
        supply.slope(0.7, 0.3, 0.7, 0.4)


def test_match_known_answer():
    # g_m of 1/(2 R) with a gain of 2 cancels exactly
    assert supply.match(2.0, 1 / (2 * 250.0), 250.0) == pytest.approx(1.0)
    assert supply.match(2.0, 1e-3, 250.0) == pytest.approx(0.5)


@pytest.mark.parametrize("args", [(0, 1e-3, 250.0), (2.0, -1e-3, 250.0), (2.0, 1e-3, math.nan)])
def test_match_rejects_garbage(args):
    with pytest.raises(ValueError):
        supply.match(*args)


# ---------------------------------------------------------------------------
# Code search
# ---------------------------------------------------------------------------

def curve(code):
    # rising, bent like a DCR's hyperbolic VRING curve
    return 2.0e9 + 6.0e9 * code / (code + 3000)


def search(first):
    points = []
    code = first
    for _ in range(supply.SEARCH_RUNS):
        points.append((code, curve(code)))
        code = supply.next_code(points)
        if code is None:
            return min(points, key=lambda p: abs(p[1] / supply.F_TARGET_HZ - 1))
    raise AssertionError(points)


@pytest.mark.parametrize("first", [1000, 4096, 8000])
def test_search_finds_target_from_either_side(first):
    code, freq = search(first)
    exact = 3000
    assert abs(freq / supply.F_TARGET_HZ - 1) <= supply.SEARCH_TOLERANCE
    assert abs(code - exact) < 0.01 * exact


def test_search_stops_on_adjacent_codes():
    assert supply.next_code([(100, 4.9e9), (101, 5.1e9)]) is None


def test_search_moves_up_when_low_and_down_when_high():
    assert supply.next_code([(4096, 4.0e9)]) > 4096
    assert supply.next_code([(4096, 6.0e9)]) < 4096


def test_search_rejects_falling_curve():
    with pytest.raises(ValueError):
        supply.next_code([(4000, 5.5e9), (5000, 4.5e9)])


def test_search_rejects_unreachable_target():
    with pytest.raises(ValueError):
        supply.next_code([(supply.CODE_MAX, 4.0e9)])
    with pytest.raises(ValueError):
        supply.next_code([(0, 6.0e9)])


@pytest.mark.parametrize("points", [[], [(4096, math.nan)], [(4096.5, 5.1e9)], [(4096, -5e9)]])
def test_search_rejects_garbage(points):
    with pytest.raises(ValueError):
        supply.next_code(points)


# ---------------------------------------------------------------------------
# Figures of a run
# ---------------------------------------------------------------------------

def test_require_returns_named_figures():
    text = "f_hz = 5.01e9\nvring_v = 0.55\nnoise line\n"
    values = supply.require(spice.figures(text), ("f_hz", "vring_v"), "run")
    assert values == {"f_hz": 5.01e9, "vring_v": 0.55}


def test_require_raises_on_missing_figure():
    with pytest.raises(spice.SimulationError):
        supply.require(spice.figures("f_hz = 5e9\n"), ("f_hz", "vring_v"), "run")


def test_require_raises_on_garbled_figure():
    with pytest.raises(spice.SimulationError):
        supply.require(spice.figures("f_hz = 5e9x\nvring_v = 0.55\n"), ("f_hz", "vring_v"), "run")


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

SWITCHES = {"row": "l=220n nfin=32", "col": "l=220n nfin=1", "fine": "l=2.1u nfin=1"}
FAKE_LINES = {kind: [f"{kind}_n{k}" for k in range(count)] for kind, count in (("row", 31), ("col", 31), ("fine", 15))}
FAKE_DCR = "\n".join(f"N{line} vring {line} vdd vdd pmos_rvt {SWITCHES[kind]}"
                      for kind, lines in FAKE_LINES.items() for line in lines)
FAKE_SHUNT = "\n".join(f"Np{line} g{line} {line} vg vring pmos_rvt l=20n nfin=1\n"
                        f"Nc{line} vring g{line} vss vss nmos_rvt l=80n nfin={32 if kind == 'row' else 1}\n"
                        f"Cw{line} g{line} vss {{cwire}}"
                        for kind in ("row", "col") for line in FAKE_LINES[kind])

FAKE_NETLIST = """
.subckt ring vring band0 band1 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss
.ends
.subckt dcr vdd vring {rows} {cols} {fines}
{dcr}
.ends
.subckt shunt vring vg en {rows} {cols} vss
{shunt}
.ends
.subckt ssa vdd vg en vss
.ends
.subckt phase_mux ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sel0 sel1 sel2 out vdd vss
.ends
.subckt acbuf in out vdd vss
.ends
""".format(rows=" ".join(FAKE_LINES["row"]), cols=" ".join(FAKE_LINES["col"]), fines=" ".join(FAKE_LINES["fine"]),
           dcr=FAKE_DCR, shunt=FAKE_SHUNT)


@pytest.fixture
def fake_netlist(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setattr(supply, "netlist", lambda: FAKE_NETLIST)


def instance_line(deck, name):
    return next(line for line in deck.splitlines() if line.startswith(name + " "))


def test_deck_scales_supply_and_switches_enable(fake_netlist):
    on = supply.dco_deck("tt_25c", 1, 2 * 256 + 8, 1.01, True, supply.SEARCH_TIMING)
    off = supply.dco_deck("tt_25c", 1, 2 * 256 + 8, 0.99, False, supply.SEARCH_TIMING)
    assert "{vdd*1.01}" in instance_line(on, "Vsup")
    assert "{vdd*0.99}" in instance_line(off, "Vsup")
    assert instance_line(on, "Xen").split()[3] == "vdd"
    assert instance_line(off, "Xen").split()[3] == "0"


def test_deck_drives_dcr_and_shunt_rows_and_columns_alike(fake_netlist):
    deck = supply.dco_deck("tt_25c", 1, 2 * 256 + 8 + 3, 1.0, True, supply.SEARCH_TIMING)
    dcr = instance_line(deck, "Xdcr").split()[1:-1]
    shunt = instance_line(deck, "Xshunt").split()[1:-1]
    assert dcr[0] == "vdd_dcr" and shunt[-1] == "vss_shunt"
    assert dcr[2:64] == shunt[3:65]
    assert dcr[2:5] == ["line_on", "line_on", "line_off"]
    assert dcr[33:35] == ["line_on", "line_off"]


def test_deck_holds_the_upper_fine_cells_off(fake_netlist):
    deck = supply.dco_deck("tt_25c", 1, supply.CODE_MAX, 1.0, True, supply.SEARCH_TIMING)
    fines = instance_line(deck, "Xdcr").split()[1:-1][64:]
    assert len(fines) == 15
    assert fines == ["line_on"] * 7 + ["line_off"] * 8


def test_deck_refuses_netlist_without_shunt(monkeypatch):
    monkeypatch.setattr(supply, "netlist", lambda: FAKE_NETLIST.replace(".subckt shunt", ".subckt other"))
    with pytest.raises(KeyError):
        supply.dco_deck("tt_25c", 1, 1024, 1.0, True, supply.SEARCH_TIMING)


def test_deck_band_bits(fake_netlist):
    deck = supply.dco_deck("tt_25c", 2, 1024, 1.0, True, supply.SEARCH_TIMING)
    assert instance_line(deck, "Xband0").split()[3] == "0"
    assert instance_line(deck, "Xband1").split()[3] == "vdd"
    with pytest.raises(ValueError):
        supply.dco_deck("tt_25c", 4, 1024, 1.0, True, supply.SEARCH_TIMING)


def test_search_extrapolates_from_one_side():
    # secant step of 4319 codes, held to 2048
    assert supply.next_code([(8191, 6.127e9), (7167, 5.911e9)]) == 7167 - 2048
    assert supply.next_code([(4000, 4.9e9), (3000, 4.8e9)]) == 5000


# ---------------------------------------------------------------------------
# Start state
# ---------------------------------------------------------------------------

def test_runs_share_one_start_after_a_failure(monkeypatch):
    calls = []

    def fake_run(corner, workdir, band, code, scale, shunt_on, timing, start, state, preset):
        calls.append((scale, start, preset))
        if start != "latched" and scale > 1:
            raise spice.SimulationError("operating point")
        return {"f_hz": 5e9 * scale, "start": start, "preset": preset}

    monkeypatch.setattr(supply, "dco_run", fake_run)
    cases = [(0.99, True, supply.SEARCH_TIMING), (1.01, True, supply.SEARCH_TIMING)]
    results = supply.dco_runs("tt_25c", "/tmp", 1, 4096, cases)
    assert [(r["start"], r["preset"]) for r in results] == [("latched", "held")] * 2
    assert [r["f_hz"] for r in results] == [4.95e9, 5.05e9]
    assert [call[1:] for call in calls[::2]] == list(supply.START_PLANS)


def test_static_runs_preset_nothing_whatever_the_start(monkeypatch):
    calls = []

    def fake_run(corner, workdir, band, code, scale, shunt_on, timing, start, state, preset):
        calls.append((start, preset))
        if start == "kick":
            raise spice.SimulationError("operating point")
        return {"f_hz": 5e9}

    monkeypatch.setattr(supply, "dco_run", fake_run)
    supply.dco_runs("tt_25c", "/tmp", 1, 4096, [(1.0, True, supply.SEARCH_TIMING)], static=True)
    assert calls == [("kick", "static"), ("latched", "static")]


def test_runs_raise_when_every_start_fails(monkeypatch):
    def fake_run(*args, **kwargs):
        raise spice.SimulationError("operating point")

    monkeypatch.setattr(supply, "dco_run", fake_run)
    with pytest.raises(spice.SimulationError):
        supply.dco_runs("tt_25c", "/tmp", 1, 4096, [(1.0, True, supply.SEARCH_TIMING)])


def test_slow_run_is_repeated_longer(fake_netlist, monkeypatch, tmp_path):
    decks = []

    def fake_spice_run(deck, workdir, name):
        decks.append(deck)
        if len(decks) == 1:
            (tmp_path / f"{name}.log").write_text("Error: measure  t_last  when(WHEN) : out of interval\n")
            raise spice.SimulationError("measure failed")
        return "f_hz = 3e9\nvring_v = 0.5\nvg_v = 0.33\ni_dcr_a = 0.004\ni_shunt_a = 0.0005\n"

    monkeypatch.setattr(supply.spice, "run", fake_spice_run)
    result = supply.dco_run("tt_25c", tmp_path, 0, supply.CODE_MAX, timing=supply.SEARCH_TIMING)
    stops = [float(next(l for l in d.splitlines() if l.startswith(".tran")).split()[2].rstrip("n")) for d in decks]
    assert result["f_hz"] == 3e9
    assert len(decks) == 2 and stops[1] > 2 * stops[0]


def test_failed_run_is_not_repeated_without_cause(fake_netlist, monkeypatch, tmp_path):
    def fake_spice_run(deck, workdir, name):
        (tmp_path / f"{name}.log").write_text("Timestep too small\n")
        raise spice.SimulationError("aborted")

    monkeypatch.setattr(supply.spice, "run", fake_spice_run)
    with pytest.raises(spice.SimulationError):
        supply.dco_run("tt_25c", tmp_path, 0, supply.CODE_MAX, timing=supply.SEARCH_TIMING)


def test_deck_folds_the_cells_on_each_line_net(fake_netlist):
    deck = supply.dco_deck("tt_25c", 1, 2 * 256 + 8 + 3, 1.0, True, supply.SEARCH_TIMING)
    body = deck[deck.index(".subckt dcr_folded"):deck.index(".ends dcr_folded")].splitlines()[1:]
    assert body == ["Nrow_n0 vring row_n0 vdd vdd pmos_rvt l=220n nfin=64",
                    "Nrow_n2 vring row_n2 vdd vdd pmos_rvt l=220n nfin=928",
                    "Ncol_n0 vring col_n0 vdd vdd pmos_rvt l=220n nfin=1",
                    "Ncol_n1 vring col_n1 vdd vdd pmos_rvt l=220n nfin=30",
                    "Nfine_n0 vring fine_n0 vdd vdd pmos_rvt l=2.1u nfin=3",
                    "Nfine_n3 vring fine_n3 vdd vdd pmos_rvt l=2.1u nfin=12"]
    assert "Cwrow_n2 grow_n2 vss {29*(cwire)}" in deck
    assert instance_line(deck, "Xshunt").endswith(" shunt_folded")
