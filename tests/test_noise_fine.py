# ---------------------------------------------------------------------------
# test_noise_fine.py    fine code step from two DCR copies
# ---------------------------------------------------------------------------
import shutil

import numpy as np
import pytest

from bench import dco, noise, spice

LINES = " ".join(dco.line_levels(0))
NETLIST = (f".subckt dcr vdd vring {LINES}\n.ends\n"
           f".subckt shunt vring vg en {' '.join(l for l in dco.line_levels(0) if not l.startswith('fine'))} vss\n.ends\n"
           ".subckt ssa vdd vg en vss\n.ends\n")
LEVELS = np.array([0.35, 0.355, 0.36])


# Deck
# ---------------------------------------------------------------------------

def test_fine_deck_puts_the_higher_code_on_copy_one():
    deck = noise.fine_deck("tt_25c", NETLIST, (4096, 4097), LEVELS)
    assert "Xd0_fine_n0 0 vdd 0 l0_fine_n0" in deck
    assert "Xd1_fine_n0 0 vdd vdd l1_fine_n0" in deck
    assert "Xd0_row_n15 0 vdd vdd l0_row_n15" in deck and "Xd1_row_n15 0 vdd vdd l1_row_n15" in deck
    assert "let fine_step = i(vamm1) - i(vamm0)" in deck
    assert deck.count("dc Vring 0.35000 0.36000 0.00500") == 1
    assert "Xssa" not in deck and "Xshunt" not in deck


def test_fine_deck_settles_far_under_the_step_and_takes_klu_only_when_asked():
    plain = noise.fine_deck("tt_25c", NETLIST, (4096, 4097), LEVELS)
    klu = noise.fine_deck("tt_25c", NETLIST, (4096, 4097), LEVELS, klu=True)
    assert plain.index(".option reltol=1e-06") < plain.index(".control")
    assert ".options klu" not in plain and klu.replace(".options klu\n", "") == plain


def test_fine_lines_refuse_a_pair_that_reaches_the_shunt_or_switches_nothing():
    assert noise.fine_lines(NETLIST, (4096, 4097)) == ["fine_n0"]
    with pytest.raises(noise.BenchError):
        noise.fine_lines(NETLIST, (4095, 4096))
    with pytest.raises(noise.BenchError):
        noise.fine_lines(NETLIST, (4096, 4096))
    shared = NETLIST.replace("vg en row_n0", "vg en fine_n0 row_n0")
    with pytest.raises(noise.BenchError):
        noise.fine_lines(shared, (4096, 4097))


# Reading
# ---------------------------------------------------------------------------

def _write_step(tmp_path, rows, name="fine_step"):
    text = f"v-sweep {name} v-sweep i(vamm0)\n"
    text += "".join(f"{v:.4f} {step:.6e} {v:.4f} 1e-3\n" for v, step in rows)
    (tmp_path / "fine.txt").write_text(text)


def test_fine_currents_read_the_step_at_each_level(monkeypatch, tmp_path):
    def run(deck, workdir, name="deck", expect_end=True):
        _write_step(tmp_path, [(v, 3e-7 - 1e-6 * (v - 0.35)) for v in LEVELS])
        return "run_done"

    monkeypatch.setattr(spice, "run", run)
    step = noise.fine_currents("tt_25c", tmp_path, NETLIST, (4096, 4097), LEVELS)
    assert step == pytest.approx([3e-7, 2.95e-7, 2.9e-7], rel=1e-6)


def test_fine_currents_retry_once_on_klu(monkeypatch, tmp_path):
    decks = []

    def run(deck, workdir, name="deck", expect_end=True):
        decks.append(deck)
        (tmp_path / f"{name}.log").write_text("Error: Transient op failed, timestep too small\n")
        if ".options klu" not in deck:
            raise spice.SimulationError("op failed")
        _write_step(tmp_path, [(v, 4e-7) for v in LEVELS])
        return "run_done"

    monkeypatch.setattr(spice, "run", run)
    assert noise.fine_currents("tt_25c", tmp_path, NETLIST, (4096, 4097), LEVELS) == pytest.approx([4e-7] * 3)
    assert len(decks) == 2 and (tmp_path / "fine.try1.log").exists()


@pytest.mark.parametrize("rows, name", [([(0.35, 3e-7), (0.355, 3e-7)], "fine_step"),
                                        ([(0.35, 3e-7), (0.355, 3e-7), (0.37, 3e-7)], "fine_step"),
                                        ([(v, 3e-7) for v in LEVELS], "i(vamm1)"),
                                        ([(0.35, 3e-7), (0.355, float("nan")), (0.36, 3e-7)], "fine_step")])
def test_fine_currents_refuse_a_short_shifted_unnamed_or_garbled_sweep(monkeypatch, tmp_path, rows, name):
    def run(deck, workdir, name_="deck", expect_end=True):
        _write_step(tmp_path, rows, name)
        return "run_done"

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(noise.BenchError):
        noise.fine_currents("tt_25c", tmp_path, NETLIST, (4096, 4097), LEVELS)


# Known answer in ngspice
# ---------------------------------------------------------------------------

def test_fine_step_of_a_known_dcr_in_ngspice(tmp_path):
    """A base of 158 ohm and a fine line that adds 2 uS times its gate's drop below VDD
    times the DCR drop, so the step is 2e-6 * VDD * (VDD - VRING) beside milliamps."""
    assert shutil.which("ngspice"), "ngspice must be installed"
    dcr = (f".subckt dcr vdd vring {LINES}\n"
           "Rbase vdd vring 158\n"
           "Bfine vdd vring I = 2e-6 * (v(vdd) - v(fine_n0)) * (v(vdd) - v(vring))\n"
           "Bcol  vdd vring I = 1e-3 * (v(vdd) - v(col_n0))\n"
           ".ends\n")
    text = dcr + NETLIST.split(".ends\n", 1)[1] + spice.kit_cell("INVx1_ASAP7_75t_R")
    vdd = spice.corner("tt_25c")["vdd"]
    levels = np.arange(0.40, 0.551, 0.05)
    step = noise.fine_currents("tt_25c", tmp_path, text, (8, 9), levels)
    assert step == pytest.approx(2e-6 * vdd * (vdd - levels), rel=1e-4)
