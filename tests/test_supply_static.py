# ---------------------------------------------------------------------------
# test_supply_static.py    static runs carried from the other side's solution
# ---------------------------------------------------------------------------
import re

import numpy as np
import pytest

from bench import spice, supply
from tests.test_supply_measure import FAKE_NETLIST

SOLUTION_LOG = """\
Circuit: * supply bench, band 3, code 3359, supply x1.01, shunt on

Last Node Voltages
------------------

Node                                   Last Voltage        Previous Iter
----                                   ------------        -------------
vring                                           nan                  nan

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                    0.67165
line_on                             8.3972e-07
vring                                 0.531556
XSSA.P                                0.203405
vg                                      0.4092
vsup#branch                        -0.00270255

 Reference value :  0.00000e+00
run_done
"""

SOLUTION = {"vdd": 0.67165, "line_on": 8.3972e-07, "vring": 0.531556, "xssa.p": 0.203405, "vg": 0.4092}


@pytest.fixture
def fake_netlist(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setattr(supply, "netlist", lambda: FAKE_NETLIST)


def nodeset_values(deck):
    lines = [line for line in deck.splitlines() if line.startswith(".nodeset")]
    return {node: float(value) for node, value in re.findall(r"v\(([^)]+)\)=(\S+)", " ".join(lines))}


# ---------------------------------------------------------------------------
# Initial solution
# ---------------------------------------------------------------------------

def test_initial_solution_reads_nodes_and_leaves_branches_out():
    assert supply.initial_solution(SOLUTION_LOG) == SOLUTION


@pytest.mark.parametrize("log", [
    SOLUTION_LOG.replace("Initial Transient Solution", "Initial Solution"),
    SOLUTION_LOG.replace("0.531556", "0.53x"),
    SOLUTION_LOG.replace("0.531556", "nan"),
    SOLUTION_LOG.replace("vring                                 0.531556", "vring"),
    SOLUTION_LOG.replace("----                                   -------\n", ""),
    SOLUTION_LOG.split("Initial Transient")[0],
    "",
])
def test_initial_solution_refuses_a_missing_or_garbled_table(log):
    with pytest.raises(spice.SimulationError):
        supply.initial_solution(log)


def test_initial_solution_refuses_an_empty_table():
    log = SOLUTION_LOG.split("vdd      ")[0].rstrip(" \n") + "\n\nrun_done\n"
    with pytest.raises(spice.SimulationError):
        supply.initial_solution(log)


# ---------------------------------------------------------------------------
# Carried nodeset
# ---------------------------------------------------------------------------

def test_carried_nodeset_skips_what_the_deck_sets():
    deck = "\n".join([".subckt ssa vdd vg", "Vin in 0 0.1", ".nodeset v(p)=0.2", ".ends",
                      "Vsup vdd 0 0.665", "Vshunt vss_shunt 0 0", ".nodeset v(line_on)=0", ".ic v(ph4)=0.005"])
    solution = {"vdd": 0.67, "vss_shunt": 0.0, "line_on": 1e-6, "ph4": 0.26, "p": 0.21, "in": 0.3,
                "vring": 0.53, "xssa.p": 0.2034}
    lines = supply.carried_nodeset(deck, solution)
    assert nodeset_values("\n".join(lines)) == {"p": 0.21, "in": 0.3, "vring": 0.53, "xssa.p": 0.2034}


def test_carried_nodeset_splits_long_lines():
    solution = {f"n{k}": 0.01 * k for k in range(13)}
    lines = supply.carried_nodeset("", solution)
    assert [line.count("v(") for line in lines] == [6, 6, 1]
    assert nodeset_values("\n".join(lines)) == pytest.approx(solution)


@pytest.mark.parametrize("solution", [None, [("vring", 0.5)], {"vring": float("nan")}, {"vring": "0.5"},
                                      {"vring": True}, {"v ring": 0.5}, {"vdd": 0.67}, {}])
def test_carried_nodeset_refuses_garbage(solution):
    with pytest.raises(ValueError):
        supply.carried_nodeset("Vsup vdd 0 0.665", solution)


def test_deck_carries_the_nodeset_before_the_analysis(fake_netlist):
    deck = supply.dco_deck("ss_m40c", 1, 7000, 0.99, True, supply.OFF_TIMING, preset="static", record="x.txt",
                           nodeset=SOLUTION)
    values = nodeset_values(deck)
    assert values["vring"] == pytest.approx(0.531556) and values["xssa.p"] == pytest.approx(0.203405)
    assert "vdd" not in values and values["line_on"] == 0
    lines = deck.splitlines()
    carried = max(k for k, line in enumerate(lines) if "v(xssa.p)=" in line)
    assert carried < next(k for k, line in enumerate(lines) if line.startswith(".tran"))
    assert "v(xssa.p)" not in supply.dco_deck("ss_m40c", 1, 7000, 0.99, True, supply.OFF_TIMING, preset="static",
                                              record="x.txt")


# ---------------------------------------------------------------------------
# Static pair
# ---------------------------------------------------------------------------

CASES = [(0.99, True, supply.OFF_TIMING), (1.01, True, supply.OFF_TIMING)]


def fake_static_run(calls, tmp_path, converges):
    """record_run stand-in that writes a log and a record where converges(scale, start, nodeset) holds."""
    def run(corner, workdir, band, code, scale, shunt_on, timing, start, state=None, preset="held", nodeset=None):
        calls.append((scale, start, preset, nodeset))
        name = supply.record_name(band, code, scale, shunt_on, timing, start, preset, nodeset is not None)
        if not converges(scale, start, nodeset):
            (tmp_path / f"{name}.log").write_text("Transient solution failed -\n")
            raise spice.SimulationError("op failed")
        (tmp_path / f"{name}.log").write_text(SOLUTION_LOG.replace("0.531556", f"{0.53 * scale:.6f}"))
        time = np.arange(3.0)
        return time, {"scale": scale, "start": start}
    return run


def test_static_pair_from_one_start_runs_no_nodeset(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(supply, "record_run", fake_static_run(calls, tmp_path, lambda s, start, n: start == "latched"))
    records = supply.static_records("ss_m40c", tmp_path, 3, 3359, CASES)
    assert [values for _, values in records] == [{"scale": 0.99, "start": "latched"},
                                                 {"scale": 1.01, "start": "latched"}]
    assert [call[:2] for call in calls] == [(0.99, "kick"), (1.01, "kick"), (0.99, "latched"), (1.01, "latched")]
    assert all(call[2] == "static" and call[3] is None for call in calls)


@pytest.mark.parametrize("failing", [0.99, 1.01])
def test_static_pair_carries_the_other_side(monkeypatch, tmp_path, failing):
    calls = []
    other = 2.0 - failing
    monkeypatch.setattr(supply, "record_run",
                        fake_static_run(calls, tmp_path, lambda s, start, n: s != failing or n is not None))
    records = supply.static_records("ss_m40c", tmp_path, 3, 3359, CASES)
    assert [values["scale"] for _, values in records] == [0.99, 1.01]
    assert [values["start"] for _, values in records] == ["kick", "kick"]
    carried = [call for call in calls if call[3] is not None]
    assert [call[:3] for call in carried] == [(failing, "kick", "static")]
    assert carried[0][3] == dict(SOLUTION, vring=pytest.approx(0.53 * other))


def test_static_pair_fails_when_the_carried_run_fails(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(supply, "record_run", fake_static_run(calls, tmp_path, lambda s, start, n: s > 1))
    with pytest.raises(spice.SimulationError, match="initial solution"):
        supply.static_records("ss_m40c", tmp_path, 3, 3359, CASES)
    assert [(call[0], call[1]) for call in calls if call[3] is not None] == [(0.99, "kick"), (0.99, "latched")]


def test_static_pair_fails_when_no_side_converges(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(supply, "record_run", fake_static_run(calls, tmp_path, lambda s, start, n: False))
    with pytest.raises(spice.SimulationError, match="every start"):
        supply.static_records("ss_m40c", tmp_path, 3, 3359, CASES)
    assert len(calls) == 4 and all(call[3] is None for call in calls)


def test_static_pair_fails_on_a_converged_log_without_its_solution(monkeypatch, tmp_path):
    calls = []
    run = fake_static_run(calls, tmp_path, lambda s, start, n: s > 1)

    def truncating(*args, **kwargs):
        result = run(*args, **kwargs)
        for log in tmp_path.glob("*1p01*.log"):
            log.write_text("run_done\n")
        return result

    monkeypatch.setattr(supply, "record_run", truncating)
    with pytest.raises(spice.SimulationError, match="no initial transient solution"):
        supply.static_records("ss_m40c", tmp_path, 3, 3359, CASES)
