# ---------------------------------------------------------------------------
# test_dco_deck.py    dco bench deck wiring
# ---------------------------------------------------------------------------
import re

import pytest

from bench import dco, spice

DCR_PORTS = (["vdd", "vring"] + [f"row_n{k}" for k in range(31)] + [f"col_n{k}" for k in range(31)]
             + [f"fine_n{k}" for k in range(7)])
RING_PORTS = ["vring", "band0", "band1"] + [f"ph{k}" for k in range(8)] + ["vdd", "vss"]
SHUNT_PORTS = ["vring", "vg", "en"] + [f"row_n{k}" for k in range(31)] + ["vss"]


def subckt(name, ports, params=""):
    head = ports[:3]
    rest = [ports[k:k + 8] for k in range(3, len(ports), 8)]
    text = f".subckt {name} " + " ".join(head) + "\n"
    text += "".join("+ " + " ".join(group) + "\n" for group in rest)
    if params:
        text += f"+ params: {params}\n"
    return text + ".ends\n"


NETLIST = subckt("dcr", DCR_PORTS, "companion=4") + subckt("ring", RING_PORTS)
WITH_SHUNT = NETLIST + subckt("shunt", SHUNT_PORTS) + subckt("ssa", ["vdd", "vg", "en", "vss"])


def instance_nets(deck, name):
    line = next(line for line in deck.splitlines() if line.startswith(name + " "))
    return line.split()[1:-1]


# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

def test_subckt_ports_reads_continuations_and_stops_at_params():
    assert dco.subckt_ports(NETLIST, "dcr") == DCR_PORTS
    assert dco.subckt_ports(NETLIST, "ring") == RING_PORTS
    assert dco.subckt_ports(NETLIST, "shunt") is None


def test_instance_raises_on_an_unknown_port():
    with pytest.raises(KeyError):
        dco.instance("Xa", "ring", ["vring", "mystery"], {"vring": "vring"})


# ---------------------------------------------------------------------------
# Static deck
# ---------------------------------------------------------------------------

def driver_input(deck, line):
    match = re.search(rf"^X_{line} 0 vdd (\S+) ln_{line} INVx1_ASAP7_75t_R$", deck, re.M)
    assert match, f"no driver for {line}"
    return match.group(1)


def test_every_dcr_line_has_its_own_inverter_set_by_the_code():
    deck = dco.dco_deck(256 * 2 + 8 * 3 + 5, 1, "tt_25c", NETLIST, 2.0)
    nets = dict(zip(DCR_PORTS, instance_nets(deck, "Xdcr")))
    assert all(nets[port] == f"ln_{port}" for port in DCR_PORTS[2:])
    for on, off in (("row_n1", "row_n2"), ("col_n2", "col_n3"), ("fine_n4", "fine_n5")):
        assert driver_input(deck, on) == "vdd" and driver_input(deck, off) == "0"
    assert len(re.findall(r"^X_\w+ .*INVx1_ASAP7_75t_R$", deck, re.M)) == 69


def test_extra_lines_enter_the_deck_once_before_the_start_state():
    extra = ["Cw1_top ph0 0 {cwire}", "Cw2_top ph1 0 {cwire}"]
    deck = dco.dco_deck(600, 1, "tt_25c", NETLIST, 2.0, extra=extra)
    assert all(deck.count(line) == 1 for line in extra)
    assert deck.index(extra[-1]) < deck.index("Ikick")
    assert "_top" not in dco.dco_deck(600, 1, "tt_25c", NETLIST, 2.0)


def test_a_schedule_drives_only_the_changing_lines_by_pwl():
    schedule = [(0, 256 * 3 - 1), (2.0, 256 * 3)]
    deck = dco.dco_deck(256 * 3 - 1, 1, "tt_25c", NETLIST, 4.0, schedule=schedule)
    assert driver_input(deck, "row_n2") == "in_row_n2"
    assert driver_input(deck, "col_n30") == "in_col_n30"
    assert driver_input(deck, "row_n0") == "vdd" and driver_input(deck, "row_n3") == "0"
    assert "Vin_row_n2 in_row_n2 0 pwl(0 0 2.0000n 0 2.0200n 0.7)" in deck
    assert "Vin_col_n30 in_col_n30 0 pwl(0 0.7 2.0000n 0.7 2.0200n 0)" in deck
    with pytest.raises(ValueError):
        dco.dco_deck(5, 1, "tt_25c", NETLIST, 4.0, schedule=[(0, 6), (2.0, 5)])
    with pytest.raises(ValueError):
        dco.dco_deck(5, 1, "tt_25c", NETLIST, 4.0, schedule=[(0, 5), (2.0, 6), (1.0, 7)])


@pytest.mark.parametrize("band, bit0, bit1", [(1, "vdd", "0"), (2, "0", "vdd")])
def test_band_bits_through_buffers(band, bit0, bit1):
    deck = dco.dco_deck(0, band, "tt_25c", NETLIST, 2.0)
    assert re.search(rf"^Xband0 0  vdd  {bit0}  band0 ", deck, re.M)
    assert re.search(rf"^Xband1 0  vdd  {bit1}  band1 ", deck, re.M)


def test_ring_phases_and_ground():
    deck = dco.dco_deck(0, 0, "tt_25c", NETLIST, 2.0)
    nets = instance_nets(deck, "Xring")
    assert nets[3:11] == [f"ph{k}" for k in range(8)]
    assert nets[-1] == "0"


def test_shunt_only_when_both_blocks_exist():
    assert "Xshunt" not in dco.dco_deck(0, 0, "tt_25c", NETLIST, 2.0)
    deck = dco.dco_deck(256 * 3, 0, "tt_25c", WITH_SHUNT, 2.0)
    nets = dict(zip(SHUNT_PORTS, instance_nets(deck, "Xshunt")))
    assert nets["row_n2"] == "ln_row_n2" and nets["row_n3"] == "ln_row_n3"
    assert nets["en"] == "en_buf"


def test_every_phase_carries_the_stand_in_load():
    deck = dco.dco_deck(0, 0, "tt_25c", NETLIST, 2.0)
    for k in range(8):
        assert len(re.findall(rf"^N\w+ \S+ ph{k} ", deck, re.M)) == 6


@pytest.mark.parametrize("band", [-1, 4])
def test_band_out_of_range_raises(band):
    with pytest.raises(ValueError):
        dco.dco_deck(0, band, "tt_25c", NETLIST, 2.0)


def test_missing_ring_raises():
    with pytest.raises(KeyError):
        dco.dco_deck(0, 0, "tt_25c", subckt("dcr", DCR_PORTS), 2.0)


# ---------------------------------------------------------------------------
# Grouped line drivers
# ---------------------------------------------------------------------------

INVERTER = """.subckt INVx1_ASAP7_75t_R VSS VDD A Y
NMM0 Y A VSS VSS nmos_rvt l=20n nfin=3
NMM1 Y A VDD VDD pmos_rvt l=20n nfin=3
Cw0 Y VSS {cwire}
.ends
"""
LINES = [f"row_n{k}" for k in range(31)] + [f"col_n{k}" for k in range(31)] + [f"fine_n{k}" for k in range(7)]


def cell_netlist(odd_row=None):
    """DCR of one switch a line and a shunt with a pass gate and cell a row; odd_row gets a wider cell."""
    sizes = {"row": "l=220n nfin=32", "col": "l=220n nfin=1", "fin": "l=2.1u nfin=1"}
    dcr = [f"Nd_{line} vring {line} vdd vdd pmos_rvt {sizes[line[:3]]}" for line in LINES]
    if odd_row is not None:
        dcr[odd_row] = dcr[odd_row].replace("nfin=32", "nfin=33")
    shunt = []
    for k in range(31):
        shunt += [f"Np{k} g{k} row_n{k} vg vring pmos_rvt l=20n nfin=1 $ pass gate",
                  f"Nn{k} g{k} row_n{k} vss vss nmos_rvt l=20n nfin=1",
                  f"Nc{k} vring g{k} vss vss nmos_rvt l=80n nfin=32"]
    text = subckt("dcr", DCR_PORTS).replace(".ends\n", "\n".join(dcr) + "\n.ends\n")
    text += subckt("shunt", SHUNT_PORTS).replace(".ends\n", "\n".join(shunt) + "\n.ends\n")
    return text + subckt("ring", RING_PORTS) + subckt("ssa", ["vdd", "vg", "en", "vss"]) + INVERTER


def drivers(deck):
    return {match[0]: (match[1], match[2]) for match in
            re.findall(r"^X_(\w+) 0 vdd (\S+) ln_\1 (INVx1_ASAP7_75t_R\S*)$", deck, re.M)}


def test_identical_lines_share_a_driver_of_their_summed_fins():
    deck = dco.dco_deck(256 * 3 + 8 * 2 + 5, 1, "tt_25c", cell_netlist(), 2.0, grouped=True)
    assert drivers(deck) == {"row_n0": ("vdd", "INVx1_ASAP7_75t_R_x3"), "row_n3": ("0", "INVx1_ASAP7_75t_R_x28"),
                             "col_n0": ("vdd", "INVx1_ASAP7_75t_R_x2"), "col_n2": ("0", "INVx1_ASAP7_75t_R_x29"),
                             "fine_n0": ("vdd", "INVx1_ASAP7_75t_R_x5"), "fine_n5": ("0", "INVx1_ASAP7_75t_R_x2")}
    nets = dict(zip(DCR_PORTS, instance_nets(deck, "Xdcr")))
    assert [nets[f"row_n{k}"] for k in range(5)] == ["ln_row_n0"] * 3 + ["ln_row_n3"] * 2
    assert nets["fine_n4"] == "ln_fine_n0" and nets["fine_n6"] == "ln_fine_n5"
    shunt = dict(zip(SHUNT_PORTS, instance_nets(deck, "Xshunt")))
    assert shunt["row_n2"] == "ln_row_n0" and shunt["row_n30"] == "ln_row_n3"
    assert "NMM0 Y A VSS VSS nmos_rvt l=20n nfin=84" in deck and "Cw0 Y VSS {28*(cwire)}" in deck
    assert deck.count(".subckt INVx1_ASAP7_75t_R_x28 ") == 1
    assert ".nodeset v(ln_row_n0)=0 v(ln_row_n3)=0.7" in deck


def test_a_line_with_another_cell_keeps_its_own_driver():
    deck = dco.dco_deck(256 * 3, 1, "tt_25c", cell_netlist(odd_row=5), 2.0, grouped=True)
    found = drivers(deck)
    assert found["row_n5"] == ("0", "INVx1_ASAP7_75t_R")
    assert found["row_n3"] == ("0", "INVx1_ASAP7_75t_R_x27") and found["row_n0"][1] == "INVx1_ASAP7_75t_R_x3"


def test_ungrouped_deck_is_unchanged_by_the_cells():
    deck = dco.dco_deck(256 * 3, 1, "tt_25c", cell_netlist(), 2.0)
    assert set(drivers(deck).values()) == {("vdd", "INVx1_ASAP7_75t_R"), ("0", "INVx1_ASAP7_75t_R")}
    assert len(drivers(deck)) == 69


def test_a_schedule_groups_lines_by_their_steps():
    schedule = [(0, 256 * 3 - 1), (2.0, 256 * 3)]
    deck = dco.dco_deck(256 * 3 - 1, 1, "tt_25c", cell_netlist(), 4.0, schedule=schedule, grouped=True)
    found = drivers(deck)
    assert found["row_n2"] == ("in_row_n2", "INVx1_ASAP7_75t_R")
    assert found["col_n0"] == ("in_col_n0", "INVx1_ASAP7_75t_R_x31")
    assert found["fine_n0"] == ("in_fine_n0", "INVx1_ASAP7_75t_R_x7")
    assert deck.count("Vin_") == 3


def test_line_cells_tell_rows_columns_and_an_odd_row_apart():
    cells = dco.line_cells(cell_netlist(odd_row=7))
    assert cells["row_n1"] == cells["row_n30"] != cells["col_n1"]
    assert cells["row_n7"] != cells["row_n1"]
    assert cells["col_n3"] == cells["col_n30"] and cells["fine_n0"] == cells["fine_n6"] != cells["col_n3"]
    assert len(cells["row_n1"]) == 2 and len(cells["col_n1"]) == 1


def test_driver_groups_refuse_a_line_without_a_cell():
    cells = dco.line_cells(cell_netlist())
    with pytest.raises(KeyError):
        dco.driver_groups({"row_n0": [True], "spare_n0": [True]}, cells)
    bare = subckt("dcr", DCR_PORTS).replace(".ends", "Nd vring row_n0 vdd vdd pmos_rvt l=220n nfin=32\n.ends")
    with pytest.raises(ValueError, match="row_n1 drives no element"):
        dco.line_cells(bare)


def test_scaled_cell_from_an_included_file(tmp_path):
    (tmp_path / "inv.sp").write_text(INVERTER)
    name, text = dco.scaled_cell(f'* cells\n.include "{tmp_path / "inv.sp"}"\n', "INVx1_ASAP7_75t_R", 4)
    assert name == "INVx1_ASAP7_75t_R_x4"
    assert text.splitlines() == [".subckt INVx1_ASAP7_75t_R_x4 VSS VDD A Y",
                                 "NMM0 Y A VSS VSS nmos_rvt l=20n nfin=12",
                                 "NMM1 Y A VDD VDD pmos_rvt l=20n nfin=12",
                                 "Cw0 Y VSS {4*(cwire)}", ".ends"]


@pytest.mark.parametrize("text, factor, error", [
    ("", 2, KeyError),
    (INVERTER, 0, ValueError),
    (INVERTER, 2.0, ValueError),
    (INVERTER.replace(" nfin=3\nNMM1", "\nNMM1"), 2, ValueError),
    (INVERTER.replace("Cw0 Y VSS {cwire}", "Rw0 Y VSS 1k"), 2, ValueError),
])
def test_scaled_cell_refuses_what_it_cannot_scale(text, factor, error):
    with pytest.raises(error):
        dco.scaled_cell(text, "INVx1_ASAP7_75t_R", factor)


# ---------------------------------------------------------------------------
# Start states
# ---------------------------------------------------------------------------

def test_latched_start_alternates_with_a_small_split():
    deck = dco.dco_deck(0, 0, "tt_25c", NETLIST, 2.0, start="latched", vring_guess=0.5)
    initial = dict(re.findall(r"v\((ph\d)\)=(\S+)", deck))
    assert [float(initial[n]) for n in ("ph0", "ph5", "ph2", "ph7")] == [0, 0.5, 0, 0.5]
    assert [float(initial[n]) for n in ("ph4", "ph1", "ph6", "ph3")] == [0.005, 0.5, 0, 0.5]
    assert "meas tran swing pp dph" in deck


def test_unknown_start_raises():
    with pytest.raises(ValueError):
        dco.dco_deck(0, 0, "tt_25c", NETLIST, 2.0, start="warm")


def test_run_start_kicks_one_phase_without_forcing_nodes():
    deck = dco.dco_deck(0, 0, "tt_25c", NETLIST, 2.0, vring_guess=0.5)
    assert "Ikick ph0 0 pwl(0 0 0.005n 2m 0.01n 0)" in deck
    assert ".ic" not in deck
    assert "meas tran t_first when dph=0 rise=2" in deck
    assert "meas tran t_last when dph=0 rise=5" in deck


def test_edge_start_holds_one_path_low():
    deck = dco.dco_deck(0, 0, "tt_25c", NETLIST, 2.0, start="edge", vring_guess=0.45)
    assert ".ic v(ph0)=0 v(ph4)=0.45" in deck
    assert "Ikick" not in deck


# ---------------------------------------------------------------------------
# Solver and saved vectors
# ---------------------------------------------------------------------------

def saved(deck):
    lines = [line for line in deck.splitlines() if line.startswith(".save ")]
    assert lines and all(".save" not in line for line in deck[deck.index(".control"):].splitlines())
    return {vector for line in lines for vector in line.split()[1:]}


def read_vectors(deck):
    """Node voltages and source currents that a deck's control lines read."""
    return set(re.findall(r"\b[vi]\(\w+\)", deck[deck.index(".control"):]))


@pytest.mark.parametrize("netlist, record", [(NETLIST, None), (WITH_SHUNT, None), (WITH_SHUNT, "wave.txt"),
                                             (NETLIST, "wave.txt")])
def test_every_vector_read_is_saved(netlist, record):
    deck = dco.dco_deck(256 * 3 + 5, 1, "tt_25c", netlist, 2.0, record=record)
    assert read_vectors(deck) == saved(deck)
    assert ("v(vg)" in saved(deck)) == (netlist is WITH_SHUNT and record is not None)
    assert ("i(vdd)" in saved(deck)) and "v(ph1)" not in saved(deck)


@pytest.mark.parametrize("start", ["latched", "low"])
def test_start_runs_save_the_swing_and_vring(start):
    deck = dco.dco_deck(8191, 0, "tt_25c", WITH_SHUNT, 2.0, start=start)
    assert {"v(ph0)", "v(ph4)", "v(vring)"} <= saved(deck)


def options(deck):
    return next(line for line in deck.splitlines() if line.startswith(".options")).split()


def test_transient_runs_use_trap_on_either_solver():
    deck = dco.dco_deck(0, 0, "tt_25c", NETLIST, 2.0)
    assert "klu" not in options(deck) and "method=trap" in options(deck)
    assert "klu" in options(dco.dco_deck(0, 0, "tt_25c", NETLIST, 2.0, klu=True))
    assert dco.dco_deck(0, 0, "tt_25c", NETLIST, 2.0, klu=True).replace(" klu\n", "\n") == deck
    assert ".noise" not in deck


def fake_solver(monkeypatch, failure):
    """spice.run failing with the given log text on KLU decks, logging whether each deck was on KLU."""
    calls = []

    def fake(deck, workdir, name="deck", expect_end=True):
        klu = "klu" in options(deck)
        calls.append(klu)
        (workdir / f"{name}.log").write_text(failure if klu else "run_done\n")
        if klu and failure:
            raise dco.spice.SimulationError(failure)
        return "run_done\n"

    monkeypatch.setattr(dco.spice, "run", fake)
    return calls


def test_a_run_failing_in_klu_is_repeated_on_the_default_solver(monkeypatch, tmp_path):
    make = lambda klu: dco.dco_deck(0, 0, "tt_25c", NETLIST, 2.0, klu=klu)
    calls = fake_solver(monkeypatch, "")
    dco.run_deck(make, tmp_path, "a")
    assert calls == [True]
    calls = fake_solver(monkeypatch, "doAnalyses: TRAN:  Timestep too small; trouble with node band0")
    assert dco.run_deck(make, tmp_path, "b") == "run_done\n"
    assert calls == [True, False]
    assert "Timestep too small" in (tmp_path / "b.try1.log").read_text()
    assert (tmp_path / "b.log").read_text() == "run_done\n"


def test_a_run_failing_on_both_solvers_is_repeated_from_gmin_stepping(monkeypatch, tmp_path):
    decks = []

    def fake(deck, workdir, name="deck", expect_end=True):
        decks.append(deck)
        passes = ".option noopiter" in deck
        (workdir / f"{name}.log").write_text("run_done\n" if passes else
                                             "doAnalyses: TRAN:  Timestep too small; initial timepoint\n")
        if not passes:
            raise dco.spice.SimulationError("Timestep too small")
        return "run_done\n"

    monkeypatch.setattr(dco.spice, "run", fake)
    make = lambda klu: dco.dco_deck(0, 0, "tt_25c", NETLIST, 2.0, klu=klu)
    assert dco.run_deck(make, tmp_path, "d") == "run_done\n"
    assert ["klu" in options(deck) for deck in decks] == [True, False, False]
    assert decks[2].replace(".option noopiter\n", "") == decks[1] == make(False)
    assert decks[2].index(".option noopiter") < decks[2].index(".control")
    assert (tmp_path / "d.try1.log").exists() and (tmp_path / "d.try2.log").exists()


def test_a_run_failing_on_every_deck_fails(monkeypatch, tmp_path):
    def fake(deck, workdir, name="deck", expect_end=True):
        (workdir / f"{name}.log").write_text("Error: Transient op failed, timestep too small\n")
        raise dco.spice.SimulationError("op failed")

    monkeypatch.setattr(dco.spice, "run", fake)
    with pytest.raises(dco.spice.SimulationError):
        dco.run_deck(lambda klu: dco.dco_deck(0, 0, "tt_25c", NETLIST, 2.0, klu=klu), tmp_path, "e")


def test_a_run_failing_outside_the_solver_is_not_repeated(monkeypatch, tmp_path):
    calls = fake_solver(monkeypatch, "Error: measure t_last out of interval")
    with pytest.raises(dco.spice.SimulationError):
        dco.run_deck(lambda klu: dco.dco_deck(0, 0, "tt_25c", NETLIST, 2.0, klu=klu), tmp_path, "c")
    assert calls == [True]


# ---------------------------------------------------------------------------
# Folded cells
# ---------------------------------------------------------------------------

def folded_body(deck, name):
    body = re.search(rf"^\.subckt {name}_folded .*?^\.ends {name}_folded$", deck, re.M | re.S)
    assert body, f"no folded {name}"
    return [line for line in body.group(0).splitlines()[1:-1] if not line.startswith("+")]


def test_grouped_deck_folds_each_group_into_one_cell_of_summed_fins():
    deck = dco.dco_deck(256 * 3 + 8 * 2 + 5, 1, "tt_25c", cell_netlist(), 2.0, grouped=True)
    dcr = folded_body(deck, "dcr")
    assert dcr == ["Nd_row_n0 vring row_n0 vdd vdd pmos_rvt l=220n nfin=96",
                   "Nd_row_n3 vring row_n3 vdd vdd pmos_rvt l=220n nfin=896",
                   "Nd_col_n0 vring col_n0 vdd vdd pmos_rvt l=220n nfin=2",
                   "Nd_col_n2 vring col_n2 vdd vdd pmos_rvt l=220n nfin=29",
                   "Nd_fine_n0 vring fine_n0 vdd vdd pmos_rvt l=2.1u nfin=5",
                   "Nd_fine_n5 vring fine_n5 vdd vdd pmos_rvt l=2.1u nfin=2"]
    shunt = folded_body(deck, "shunt")
    assert "Np0 g0 row_n0 vg vring pmos_rvt l=20n nfin=3" in shunt
    assert "Nc3 vring g3 vss vss nmos_rvt l=80n nfin=896" in shunt and len(shunt) == 6
    assert instance_nets(deck, "Xdcr")[2] == "ln_row_n0"
    assert re.search(r"^Xdcr .* dcr_folded$", deck, re.M)
    assert re.search(r"^Xshunt .* shunt_folded$", deck, re.M)


def test_ungrouped_deck_keeps_the_cells_as_drawn():
    deck = dco.dco_deck(256 * 3, 1, "tt_25c", cell_netlist(), 2.0)
    assert "_folded" not in deck
    assert re.search(r"^Xdcr .* dcr$", deck, re.M)


def test_an_odd_cell_and_a_shared_node_are_not_folded():
    text = cell_netlist(odd_row=5).replace("Np1 g1 row_n1", "Np1 g0 row_n1")
    levels = {line: [True] for line in LINES}
    groups = dco.driver_groups(levels, dco.line_cells(text))
    folded, names = dco.folded_blocks(text, groups)
    assert names == {"dcr": "dcr_folded", "shunt": "shunt_folded"}
    assert "Nd_row_n5 vring row_n5 vdd vdd pmos_rvt l=220n nfin=33" in folded
    # rows 0 and 1 share g0 in the shunt, so neither is folded into the others
    assert "Np0 g0 row_n0 vg vring pmos_rvt l=20n nfin=1" in folded
    assert "Np1 g0 row_n1 vg vring pmos_rvt l=20n nfin=1" in folded
    assert "Nc2 vring g2 vss vss nmos_rvt l=80n nfin=896" in folded


@pytest.mark.parametrize("fields, factor, expected", [
    (["Rb", "a", "b", "{180*rscale}"], 4, ["Rb", "a", "b", "{(180*rscale)/4}"]),
    (["Cw", "a", "0", "{cwire}"], 3, ["Cw", "a", "0", "{3*(cwire)}"]),
    (["N1", "d", "g", "s", "b", "nmos_rvt", "l=20n", "nfin=2"], 5, ["N1", "d", "g", "s", "b", "nmos_rvt", "l=20n", "nfin=10"]),
])
def test_scaled_element_known_answers(fields, factor, expected):
    assert dco.scaled_element(fields, factor) == expected


@pytest.mark.parametrize("fields, factor", [
    (["N1", "d", "g", "s", "b", "nmos_rvt", "l=20n"], 2),
    (["L1", "a", "b", "1n"], 2),
    (["Cw", "a", "0", "{cwire}"], 0),
])
def test_scaled_element_refuses_what_it_cannot_scale(fields, factor):
    with pytest.raises(ValueError):
        dco.scaled_element(fields, factor)


def test_grouped_deck_can_keep_the_cells_as_drawn():
    deck = dco.dco_deck(256 * 3 + 8 * 2 + 5, 1, "tt_25c", cell_netlist(), 2.0, grouped=True, folded=False)
    assert "_folded" not in deck and re.search(r"^Xdcr .* dcr$", deck, re.M)
    assert drivers(deck)["row_n3"] == ("0", "INVx1_ASAP7_75t_R_x28")


def test_an_ssa_instance_brings_the_solver_options_and_no_other_block_does():
    nets = {"vdd": "vdd", "vg": "vg", "vss": "0"}
    line = dco.instance("Xssa", "ssa", ["vdd", "vg", "vss"], nets)
    assert line.splitlines() == ["Xssa vdd vg 0 ssa", spice.SSA_OPTIONS]
    assert dco.instance("Xr", "ring", ["vdd", "vss"], nets) == "Xr vdd 0 ring"
