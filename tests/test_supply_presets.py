# ---------------------------------------------------------------------------
# test_supply_presets.py    SSA slow-node presets in the supply bench
# ---------------------------------------------------------------------------
import math
import re

import pytest

from bench import spice, supply
from tests.test_supply_measure import FAKE_NETLIST

STATE = {"p": 0.168, "vg": 0.336}


@pytest.fixture
def fake_netlist(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setattr(supply, "netlist", lambda: FAKE_NETLIST)


def ic_values(deck):
    values = {}
    for line in deck.splitlines():
        if line.startswith(".ic"):
            for word in line.split()[1:]:
                node, value = word.split("=")
                values[node] = float(value)
    return values


# ---------------------------------------------------------------------------
# Preset values
# ---------------------------------------------------------------------------

def test_p_follows_the_supply_both_ways():
    high = supply.slow_presets(STATE, 0.70, 1.01)
    low = supply.slow_presets(STATE, 0.70, 0.99)
    assert high == pytest.approx({"xssa.p": 0.175})
    assert low == pytest.approx({"xssa.p": 0.161})


def test_p_step_scales_with_the_corner_supply():
    assert supply.slow_presets({"p": 0.12}, 0.735, 1.01) == pytest.approx({"xssa.p": 0.12735})


def test_presets_at_nominal_supply_are_the_state():
    assert supply.slow_presets(STATE, 0.665, 1.0) == pytest.approx({"xssa.p": 0.168})


@pytest.mark.parametrize("state", [None, {}, {"hold": 0.33}, {"p": math.nan}, {"p": "0.16"}, {"p": True}])
def test_presets_refuse_a_broken_state(state):
    with pytest.raises(ValueError):
        supply.slow_presets(state, 0.70, 1.01)


@pytest.mark.parametrize("vdd, scale", [(0.0, 1.01), (0.7, 0.0), (math.inf, 1.0), (0.7, -1.01)])
def test_presets_refuse_a_broken_supply(vdd, scale):
    with pytest.raises(ValueError):
        supply.slow_presets(STATE, vdd, scale)


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def test_every_run_of_a_pair_gets_its_own_preset(fake_netlist):
    vdd = spice.corner("tt_25c")["vdd"]
    high = supply.dco_deck("tt_25c", 1, 6477, 1.01, True, supply.SEARCH_TIMING, state=STATE)
    low = supply.dco_deck("tt_25c", 1, 6477, 0.99, True, supply.SEARCH_TIMING, state=STATE)
    assert ic_values(high) == pytest.approx({"v(xssa.p)": 0.168 + 0.01 * vdd}, abs=2e-6)
    assert ic_values(low) == pytest.approx({"v(xssa.p)": 0.168 - 0.01 * vdd}, abs=2e-6)
    assert "rshunt=1e9" in high and "rshunt=1e9" in low


def test_static_runs_preset_nothing_and_leave_rshunt_out(fake_netlist):
    deck = supply.dco_deck("tt_25c", 1, 6477, 1.01, True, supply.SEARCH_TIMING, state=STATE, preset="static")
    assert not any(node.startswith("v(xssa.") for node in ic_values(deck))
    assert "rshunt" not in deck


def test_static_runs_with_the_shunt_off_keep_rshunt(fake_netlist):
    # the disabled shunt's unit gates float at DC without it
    deck = supply.dco_deck("tt_25c", 1, 6477, 1.01, False, supply.SEARCH_TIMING, preset="static")
    assert not any(node.startswith("v(xssa.") for node in ic_values(deck))
    assert "rshunt=1e9" in deck


def test_unknown_preset_is_refused(fake_netlist):
    with pytest.raises(ValueError):
        supply.dco_deck("tt_25c", 1, 6477, 1.01, True, supply.SEARCH_TIMING, state=STATE, preset="both")


def test_shunt_off_runs_start_from_the_same_state(fake_netlist):
    on = supply.dco_deck("tt_25c", 1, 6477, 1.01, True, supply.SEARCH_TIMING, state=STATE)
    off = supply.dco_deck("tt_25c", 1, 6477, 1.01, False, supply.SEARCH_TIMING, state=STATE)
    assert ic_values(on) == ic_values(off)


def test_deck_without_state_leaves_the_loop_to_its_operating_point(fake_netlist):
    deck = supply.dco_deck("tt_25c", 1, 6477, 1.0, True, supply.SEARCH_TIMING)
    assert not any(node.startswith("v(xssa.") for node in ic_values(deck))


def test_state_deck_holds_only_the_ssa(fake_netlist):
    deck = supply.ssa_state_deck("tt_25c")
    instances = [line for line in deck.splitlines() if line.startswith("X")]
    assert instances == ["Xssa vdd vg vdd 0 ssa"]
    assert "let p_v = v(xssa.p)" in deck and "let vg_v = v(vg)" in deck


def test_state_deck_refuses_a_netlist_without_ssa(monkeypatch):
    monkeypatch.setattr(supply, "netlist", lambda: FAKE_NETLIST.replace(".subckt ssa", ".subckt other"))
    with pytest.raises(KeyError):
        supply.ssa_state_deck("tt_25c")


# ---------------------------------------------------------------------------
# State run
# ---------------------------------------------------------------------------

def test_state_reads_both_levels(fake_netlist, monkeypatch, tmp_path):
    monkeypatch.setattr(supply.spice, "run", lambda deck, *args: "p_v = 0.1521\nvg_v = 0.3041\nrun_done\n")
    assert supply.ssa_state("ff_125c", tmp_path) == {"p": 0.1521, "vg": 0.3041}


def test_state_falls_back_to_gmin_stepping_after_a_solver_failure(fake_netlist, monkeypatch, tmp_path):
    decks = []

    def run(deck, workdir, name, expect_end=True):
        decks.append(deck)
        if ".option noopiter" not in deck:
            (tmp_path / f"{name}.log").write_text("Error: Transient op failed, timestep too small\n")
            raise spice.SimulationError("op failed")
        return "p_v = 0.2019\nvg_v = 0.4063\nrun_done\n"

    monkeypatch.setattr(supply.spice, "run", run)
    assert supply.ssa_state("ss_m40c", tmp_path) == {"p": 0.2019, "vg": 0.4063}
    assert len(decks) == 2 and decks[1].index(".option noopiter") < decks[1].index(".control")


def test_state_raises_when_both_solvers_fail(fake_netlist, monkeypatch, tmp_path):
    def run(deck, workdir, name, expect_end=True):
        (tmp_path / f"{name}.log").write_text("Error: Transient op failed, timestep too small\n")
        raise spice.SimulationError("op failed")

    monkeypatch.setattr(supply.spice, "run", run)
    with pytest.raises(spice.SimulationError):
        supply.ssa_state("ss_m40c", tmp_path)


@pytest.mark.parametrize("log", ["vg_v = 0.3041\nrun_done\n", "p_v = 0.15\nrun_done\n",
                                 "vg_v = 0.30x\np_v = 0.15\nrun_done\n"])
def test_state_raises_on_a_missing_level(fake_netlist, monkeypatch, tmp_path, log):
    monkeypatch.setattr(supply.spice, "run", lambda deck, *args: log)
    with pytest.raises(spice.SimulationError):
        supply.ssa_state("ff_125c", tmp_path)


# ---------------------------------------------------------------------------
# Ring start
# ---------------------------------------------------------------------------

def kick_line(deck):
    return [line for line in deck.splitlines() if line.startswith("Ikick")]


def test_kick_start_leaves_the_ring_to_its_operating_point(fake_netlist):
    deck = supply.dco_deck("tt_25c", 1, 6477, 1.0, True, supply.SEARCH_TIMING, state=STATE)
    assert not any(node.startswith("v(ph") or node == "v(vring)" for node in ic_values(deck))
    words = kick_line(deck)[0].split()
    assert words[1:3] == ["ph0", "0"] and words[3] == "pulse(0"


def test_latched_start_forces_vring_below_the_scaled_supply(fake_netlist):
    vdd = spice.corner("ss_125c")["vdd"]
    high = supply.dco_deck("ss_125c", 3, 4537, 1.01, True, supply.SEARCH_TIMING, start="latched")
    low = supply.dco_deck("ss_125c", 3, 4537, 0.99, True, supply.SEARCH_TIMING, start="latched")
    assert ic_values(high)["v(vring)"] == pytest.approx(1.01 * vdd - 0.2, abs=1e-4)
    assert ic_values(low)["v(vring)"] == pytest.approx(0.99 * vdd - 0.2, abs=1e-4)
    assert not kick_line(high)


def test_latched_start_alternates_along_the_loop(fake_netlist):
    values = ic_values(supply.dco_deck("tt_25c", 1, 6477, 1.0, True, supply.SEARCH_TIMING, start="latched"))
    assert values["v(ph0)"] == 0.0 and values["v(ph5)"] == pytest.approx(values["v(vring)"])
    assert values["v(ph4)"] == pytest.approx(0.005)


def test_unknown_start_is_refused(fake_netlist):
    with pytest.raises(ValueError):
        supply.dco_deck("tt_25c", 1, 6477, 1.0, True, supply.SEARCH_TIMING, start="cold")


# ---------------------------------------------------------------------------
# Solver and saved vectors
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("shunt_on, timing, record", [(True, supply.SEARCH_TIMING, None),
                                                      (True, supply.PAIR_TIMING, "pair.txt"),
                                                      (False, supply.OFF_TIMING, "pair.txt")])
def test_every_vector_read_is_saved_on_the_default_solver(fake_netlist, shunt_on, timing, record):
    deck = supply.dco_deck("tt_25c", 1, 6477, 1.01, shunt_on, timing, state=STATE, record=record)
    save = [line for line in deck.splitlines() if line.startswith(".save ")]
    assert len(save) == 1
    read = set(re.findall(r"\b[vi]\(\w+\)", deck[deck.index(".control"):]))
    assert read and read == set(save[0].split()[1:])
    options = next(line for line in deck.splitlines() if line.startswith(".options"))
    assert "klu" not in options.split() and "method=trap" in options.split()
