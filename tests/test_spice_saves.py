# ---------------------------------------------------------------------------
# test_spice_saves.py    save lists and solver fallback of the runner
# ---------------------------------------------------------------------------
import re

import pytest

from bench import spice


def test_saves_lists_every_vector_read_once_in_order():
    control = ["run", "let dph = v(ph0) - v(ph4)", "meas tran a avg v(vring) from=1n to=2n",
               "wrdata w.txt dph v(vring) v(xssa.hold) i(vdd)", "print a", "let b = i(Vdd) * v(ph0)"]
    assert spice.saves(control) == [".save v(ph0) v(ph4) v(vring) v(xssa.hold) i(vdd) i(Vdd)"]


def test_saves_splits_long_lists_and_refuses_none():
    control = [f"let x{k} = v(n{k})" for k in range(11)]
    lines = spice.saves(control)
    assert [len(line.split()) - 1 for line in lines] == [8, 3]
    assert lines[1].split()[1:] == ["v(n8)", "v(n9)", "v(n10)"]
    for control in ([], ["run", "print dph", "echo run_done"]):
        with pytest.raises(ValueError):
            spice.saves(control)


def fake_runs(monkeypatch, logs):
    """spice.run writing each given log in turn, raising where it holds no run_done."""
    calls = []

    def fake(deck, workdir, name="deck", expect_end=True):
        text = logs[len(calls)]
        calls.append(deck)
        (workdir / f"{name}.log").write_text(text)
        if "run_done" not in text:
            raise spice.SimulationError(text)
        return text

    monkeypatch.setattr(spice, "run", fake)
    return calls


def test_run_first_moves_on_only_after_a_solver_failure(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, ["Timestep too small", "run_done"])
    assert spice.run_first(["a", "b"], tmp_path, "x") == "run_done"
    assert calls == ["a", "b"] and (tmp_path / "x.try1.log").read_text() == "Timestep too small"

    calls = fake_runs(monkeypatch, ["Error: Transient op failed", "doAnalyses: Timestep too small", "run_done"])
    assert spice.run_first(["a", "b", "c"], tmp_path, "y") == "run_done"
    assert calls == ["a", "b", "c"]

    calls = fake_runs(monkeypatch, ["run_done"])
    assert spice.run_first(["a", "b"], tmp_path, "z") == "run_done" and calls == ["a"]


def test_run_first_raises_on_other_failures_and_on_the_last_deck(monkeypatch, tmp_path):
    for text in ("Error: measure out of interval",
                 "Warning: singular matrix: check node ph0\nWarning: Dynamic gmin stepping failed\n"
                 "Note: Source stepping completed\nError: measure t_last out of interval"):
        calls = fake_runs(monkeypatch, [text])
        with pytest.raises(spice.SimulationError):
            spice.run_first(["a", "b"], tmp_path, "x")
        assert calls == ["a"]
    calls = fake_runs(monkeypatch, ["Timestep too small", "Timestep too small"])
    with pytest.raises(spice.SimulationError):
        spice.run_first(["a", "b"], tmp_path, "y")
    assert calls == ["a", "b"]
    with pytest.raises(ValueError):
        spice.run_first([], tmp_path, "z")


DECK = "* d\nR1 a 0 1k\n.control\nop\necho run_done\n.endc\n.end\n"


def test_from_gmin_and_ssa_options_go_before_the_control_block_once():
    for make, line in ((spice.from_gmin, ".option noopiter"), (spice.with_ssa_options, spice.SSA_OPTIONS)):
        deck = make(DECK)
        assert deck.count(line) == 1 and deck.index(line) < deck.index(".control")
        assert deck.replace(line + "\n", "") == DECK
    with pytest.raises(ValueError):
        spice.from_gmin("* d\nR1 a 0 1k\n.end\n")


def test_run_or_from_gmin_reruns_from_gmin_only_after_a_solver_failure(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, ["Transient solution failed", "run_done"])
    assert spice.run_or_from_gmin(DECK, tmp_path, "x") == "run_done"
    assert calls == [DECK, spice.from_gmin(DECK)]
    calls = fake_runs(monkeypatch, ["Error: measure out of interval"])
    with pytest.raises(spice.SimulationError):
        spice.run_or_from_gmin(DECK, tmp_path, "y")
    assert calls == [DECK]


def test_a_failed_transient_solution_fails_the_run():
    assert any(re.search(p, "\nTransient solution failed -\n") for p in spice.FAILED)
    assert spice.SOLVER_TROUBLE.search("Transient solution failed")
    assert not any(re.search(p, "Initial Transient Solution\nrun_done\n") for p in spice.FAILED)
