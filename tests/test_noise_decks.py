# -----------------------------------------------------------------------------
# test_noise_decks.py    netlist parsing and deck helpers of the noise bench
# -----------------------------------------------------------------------------
import numpy as np
import pytest

from bench import dco, noise, spice

RING = """
.subckt ring vring band0 band1 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss
Nmnph0  ph0  ph3  vss    vss    nmos_rvt   l=40n  nfin=256  $ main
Nmpph0  ph0  ph3  vring  vring  pmos_rvt   l=40n
+ nfin=384
Nmnph5  ph5  ph0  vss    vss    nmos_rvt   l=40n  nfin=256
Nlnph0  vss  ph4  ph0    vss    nmos_slvt  l=20n  nfin=64
Cfph0   ph0  vss  16f
.ends
.subckt other a b
Nx a b a a nmos_rvt l=20n nfin=1
.ends
"""


def test_devices_on_a_node_by_drain_or_source():
    devices = noise.node_devices(RING, "ring", "ph0")
    assert [d[0] for d in devices] == ["Nmnph0", "Nmpph0", "Nlnph0"]
    assert devices[1] == ("Nmpph0", "ph0", "ph3", "vring", "vring", "pmos_rvt", ["l=40n", "nfin=384"])
    assert devices[0][6] == ["l=40n", "nfin=256"]


def test_devices_refuse_a_missing_subckt_or_node():
    with pytest.raises(KeyError):
        noise.node_devices(RING, "dcr", "ph0")
    with pytest.raises(KeyError):
        noise.node_devices(RING, "ring", "ph9")


def test_staircase_holds_each_level():
    points = noise.steps([0.5, 0.6, 0.55], [1e-9, 2e-9], ramp_s=1e-11)
    expected = [(0.0, 0.5), (1e-9, 0.5), (1.01e-9, 0.6), (3e-9, 0.6), (3.01e-9, 0.55)]
    assert np.array(points) == pytest.approx(np.array(expected), abs=1e-15)


def test_snapshots_sample_one_cycle_at_mid_slots():
    time = np.linspace(0, 1e-9, 1001)
    waves = {"ph0": time * 1e9}
    snapshots = noise.bias_snapshots(time, waves, 0.2e-9, 0.4e-9, count=4)
    assert snapshots["ph0"] == pytest.approx([0.25, 0.35, 0.45, 0.55])
    with pytest.raises(noise.BenchError):
        noise.bias_snapshots(time, waves, 0.8e-9, 0.4e-9, count=4)


def test_device_noise_deck_holds_every_terminal():
    devices = noise.node_devices(RING, "ring", "ph0")[:1]
    snapshots = {"ph0": np.array([0.1, 0.4]), "ph3": np.array([0.5, 0.2])}
    deck, outputs = noise.device_noise_deck("tt_25c", "", devices, snapshots, {"vss": 0.0, "vring": 0.52})
    assert [o[2] for o in outputs] == ["o_nmnph0_0", "o_nmnph0_1"]
    assert "Vd_nmnph0_1 nd_nmnph0_1 0 0.400000" in deck
    assert "Vg_nmnph0_1 xg_nmnph0_1 0 0.200000" in deck
    assert "Nnmnph0_0 xd_nmnph0_0 xg_nmnph0_0 xs_nmnph0_0 xb_nmnph0_0 nmos_rvt l=40n nfin=256" in deck
    with pytest.raises(KeyError):
        noise.device_noise_deck("tt_25c", "", devices, {"ph0": np.array([0.1])}, {"vss": 0.0})


def test_code_levels_turn_off_lines_the_code_does_not_name():
    found = {"dcr": ["vdd", "vring", "row_n0", "fine_n0", "fine_n14"], "shunt": ["col_n40"]}
    levels = noise.code_levels(7, found)
    assert levels["fine_n0"] is True
    assert levels["fine_n14"] is False and levels["col_n40"] is False
    assert levels["row_n0"] is False


def test_window_mean_of_a_ramp_and_a_sine():
    time = np.linspace(0, 1e-9, 101)
    assert noise.window_mean(time, time * 1e9, 0.105e-9, 0.305e-9) == pytest.approx(0.205, rel=1e-9)
    sine = np.sin(2 * np.pi * time / 0.2e-9)
    assert noise.window_mean(time, sine, 0.2e-9, 0.6e-9) == pytest.approx(0.0, abs=2e-3)
    with pytest.raises(noise.BenchError):
        noise.window_mean(time, sine, 0.5e-9, 1.2e-9)
    with pytest.raises(noise.BenchError):
        noise.window_mean(time, sine, 0.5e-9, 0.4e-9)


# ---------------------------------------------------------------------------
# DCR network DC sweep
# ---------------------------------------------------------------------------

NETWORK_NETLIST = (".subckt dcr vdd vring " + " ".join(dco.line_levels(0)) + "\n.ends\n"
                   ".subckt shunt vring vg en " + " ".join(dco.line_levels(0)) + " vss\n.ends\n"
                   ".subckt ssa vdd vg en vss\n.ends\n")
LEVELS = np.array([0.35, 0.355, 0.36])


def test_dc_deck_takes_klu_only_when_asked():
    plain = noise.dc_deck("tt_25c", NETWORK_NETLIST, [0, 4096], LEVELS)
    klu = noise.dc_deck("tt_25c", NETWORK_NETLIST, [0, 4096], LEVELS, klu=True)
    assert ".options klu" not in plain
    assert klu.count(".options klu") == 1 and klu.index(".options klu") < klu.index(".control")
    assert klu.replace(".options klu\n", "") == plain
    assert plain.count("dc Vring 0.35000 0.36000 0.00500") == 2


def test_dc_deck_holds_vg_in_place_of_the_ssa():
    plain = noise.dc_deck("tt_25c", NETWORK_NETLIST, [0, 4096], LEVELS)
    held = noise.dc_deck("tt_25c", NETWORK_NETLIST, [0, 4096], LEVELS, vg=0.3125)
    assert "Xssa" in plain and "Vvg" not in plain
    assert "Xssa" not in held and held.count("Vvg    vg     0  0.312500") == 1
    assert noise.dc_deck("tt_25c", NETWORK_NETLIST.split(".subckt ssa")[0], [0], LEVELS, vg=0.3)


def test_dc_deck_op_lists_each_code_in_place_of_the_sweep():
    deck = noise.dc_deck("tt_25c", NETWORK_NETLIST, [0, 1024], LEVELS, vg=0.3, analysis="op")
    assert "dc Vring" not in deck and deck.count("\nop\n") == 2
    control = deck[deck.index(".control"):]
    assert control.index("print all > start_0.txt") < control.index("alter Vi_row_n0 dc = 0.7")
    assert control.index("alter Vi_row_n3 dc = 0.7") < control.index("print all > start_1024.txt")
    with pytest.raises(ValueError):
        noise.dc_deck("tt_25c", NETWORK_NETLIST, [0], LEVELS, analysis="tran")


def test_dc_deck_puts_the_nodeset_ahead_of_the_control_block():
    deck = noise.dc_deck("tt_25c", NETWORK_NETLIST, [0], LEVELS, nodeset=".nodeset v(vg)=0.31")
    assert deck.count(".nodeset v(vg)=0.31") == 1 and deck.index(".nodeset v(vg)") < deck.index(".control")
    assert ".nodeset v(vg)" not in noise.dc_deck("tt_25c", NETWORK_NETLIST, [0], LEVELS)


def test_nodeset_line_wraps_and_keeps_every_level():
    voltages = {f"n{k}": 0.1 * k for k in range(11)}
    lines = noise.nodeset_line(voltages, per_line=4).splitlines()
    assert len(lines) == 3 and all(line.startswith(".nodeset v(") for line in lines)
    assert " ".join(lines).count("v(") == 11 and "v(n10)=1" in lines[0] and "v(n9)=0.9" in lines[-1]


SSA_LISTING = "vdd = 7.0e-01\nvg = 3.1e-01\nen = 7.0e-01\nxssa.p = 2.0e-01\nn.xssa.nmsf#t = 2.3e+02\n"


def _start_listing(code):
    """A held deck's listing at one code: row_n0 low once row 0 is on, vg as the SSA's."""
    row = 0.0 if code >= 256 else 0.7
    return f"vring = 3.5e-01\nvg = 3.1e-01\nrow_n0 = {row}\nxshunt.grow0 = {0.31 - row / 2}\n"


def _network(tmp_path, fail=lambda name, deck: False, scales=None, listing=SSA_LISTING, rows=None):
    decks = []
    scales = scales or {0: 1.0, 4096: 3.0}

    def run(deck, workdir, name="deck", expect_end=True):
        decks.append((name, deck))
        if fail(name, deck):
            (tmp_path / f"{name}.log").write_text("Error: Transient op failed, timestep too small\n")
            raise spice.SimulationError("op failed")
        if name == "ssa_op":
            (tmp_path / "ssa_op.txt").write_text(listing)
        elif name == "start":
            for code in scales:
                (tmp_path / f"start_{code}.txt").write_text(_start_listing(code))
        else:
            code = int(name.split("_")[1])
            points = LEVELS if rows is None else LEVELS[:rows]
            data = "\n".join(f"{v:.3f} {scales[code] * v * 1e-3:.6e}" for v in points)
            (tmp_path / f"dc_{code}.txt").write_text("v-sweep i(vring)\n" + data + "\n")
        return "run_done"
    return decks, run


def test_dc_currents_start_each_code_from_its_own_levels(monkeypatch, tmp_path):
    decks, run = _network(tmp_path)
    monkeypatch.setattr(spice, "run", run)
    table = noise.dc_currents("tt_25c", tmp_path, NETWORK_NETLIST, [0, 4096], LEVELS)
    assert [name for name, _ in decks] == ["ssa_op", "start", "dc_0", "dc_4096"]
    assert "Vvg    vg     0  0.310000" in decks[1][1] and "Xssa" not in decks[1][1]
    assert "Xssa" in decks[2][1] and "Vvg" not in decks[2][1]
    assert "v(row_n0)=0.7" in decks[2][1] and "v(row_n0)=0 " in decks[3][1]
    assert "v(xshunt.grow0)=-0.04" in decks[2][1] and "v(xshunt.grow0)=0.31" in decks[3][1]
    for _, deck in decks[2:]:
        assert "v(xssa.p)=0.2" in deck and "v(vg)=0.31" in deck and "#" not in deck.split(".control")[0][-2000:]
    assert table[0] == pytest.approx(LEVELS * 1e-3)
    assert table[1] == pytest.approx(3 * LEVELS * 1e-3)
    assert not list(tmp_path.glob("*.try*.log"))


def test_dc_currents_retry_a_code_once_on_klu(monkeypatch, tmp_path):
    decks, run = _network(tmp_path, fail=lambda name, deck: name == "dc_4096" and ".options klu" not in deck)
    monkeypatch.setattr(spice, "run", run)
    table = noise.dc_currents("tt_25c", tmp_path, NETWORK_NETLIST, [0, 4096], LEVELS)
    assert [name for name, _ in decks] == ["ssa_op", "start", "dc_0", "dc_4096", "dc_4096"]
    assert ".options klu" in decks[-1][1] and ".options klu" not in decks[2][1]
    assert table[1] == pytest.approx(3 * LEVELS * 1e-3)
    assert (tmp_path / "dc_4096.try1.log").exists()


def test_dc_currents_fail_when_klu_fails_too(monkeypatch, tmp_path):
    decks, run = _network(tmp_path, fail=lambda name, deck: name == "dc_0")
    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SimulationError):
        noise.dc_currents("tt_25c", tmp_path, NETWORK_NETLIST, [0, 4096], LEVELS)
    assert [name for name, _ in decks] == ["ssa_op", "start", "dc_0", "dc_0"]


def test_dc_currents_refuse_an_ssa_listing_without_vg(monkeypatch, tmp_path):
    decks, run = _network(tmp_path, listing="vdd = 0.7\nxssa.p = 0.2\n")
    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(noise.BenchError):
        noise.dc_currents("tt_25c", tmp_path, NETWORK_NETLIST, [0, 4096], LEVELS)
    assert [name for name, _ in decks] == ["ssa_op"]


def test_dc_currents_keep_other_failures(monkeypatch, tmp_path):
    calls = []

    def run(deck, workdir, name="deck", expect_end=True):
        calls.append(name)
        (tmp_path / f"{name}.log").write_text("Error: unknown subckt\n")
        raise spice.SimulationError("Error")

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SimulationError):
        noise.dc_currents("tt_25c", tmp_path, NETWORK_NETLIST, [0, 4096], LEVELS)
    assert calls == ["ssa_op"]


def test_dc_currents_refuse_a_short_sweep(monkeypatch, tmp_path):
    decks, run = _network(tmp_path, rows=2)
    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(noise.BenchError):
        noise.dc_currents("tt_25c", tmp_path, NETWORK_NETLIST, [0, 4096], LEVELS)


# network deck: operating point from KLU for a default-solver retry

RING_LOAD = {"g_ring": 0.02, "i_ring": 4e-3, "vring": 0.48}
OP_LISTING = """col_n0 = 4.474850e-09
vring = 4.788490e-01
xdcr.nrow3 = 6.500000e-01
n.xdcr.nfine2#t = 2.330000e+02
vsup#branch = -2.100000e-03
"""


def test_node_voltages_skip_internal_nodes_and_branches(tmp_path):
    listing = tmp_path / "op_all.txt"
    listing.write_text(OP_LISTING)
    voltages = noise.node_voltages(listing)
    assert voltages == {"col_n0": pytest.approx(4.47485e-9), "vring": pytest.approx(0.478849),
                        "xdcr.nrow3": pytest.approx(0.65)}
    line = noise.nodeset_line(voltages)
    assert line.startswith(".nodeset ") and "v(vring)=0.478849" in line and "#" not in line


def test_node_voltages_refuse_a_missing_or_garbled_listing(tmp_path):
    with pytest.raises(noise.BenchError):
        noise.node_voltages(tmp_path / "none.txt")
    listing = tmp_path / "op_all.txt"
    listing.write_text("col_n0 = 0.1\n")
    with pytest.raises(noise.BenchError):
        noise.node_voltages(listing)
    listing.write_text(OP_LISTING + "vring2 = nan\n")
    with pytest.raises(noise.BenchError):
        noise.node_voltages(listing)
    listing.write_text(OP_LISTING + "this line has no value\n")
    with pytest.raises(noise.BenchError):
        noise.node_voltages(listing)


def test_network_noise_retries_from_a_klu_operating_point(monkeypatch, tmp_path):
    decks = []

    def run(deck, workdir, name="deck", expect_end=True):
        decks.append((name, deck))
        if name == "network_noise_op":
            (tmp_path / "op_all.txt").write_text(OP_LISTING)
            return "run_done"
        if ".nodeset v(col_n0)" not in deck:
            (tmp_path / f"{name}.log").write_text("Error: Transient op failed, timestep too small\n")
            raise spice.SimulationError("op failed")
        (tmp_path / "vring_noise.txt").write_text("frequency onoise_spectrum\n1e4 2e-8\n1e5 1e-8\n")
        return "run_done"

    monkeypatch.setattr(spice, "run", run)
    frequency, psd = noise.network_noise("tt_25c", tmp_path, NETWORK_NETLIST, 4096, RING_LOAD)
    assert [name for name, _ in decks] == ["network_noise", "network_noise_op", "network_noise"]
    assert ".options klu" in decks[1][1] and "print all > op_all.txt" in decks[1][1]
    assert ".options klu" not in decks[2][1] and "noise v(vring)" in decks[2][1]
    assert psd == pytest.approx([4e-16, 1e-16])
    assert (tmp_path / "network_noise.try1.log").exists()


def test_network_noise_fails_when_the_retry_fails(monkeypatch, tmp_path):
    def run(deck, workdir, name="deck", expect_end=True):
        if name == "network_noise_op":
            (tmp_path / "op_all.txt").write_text(OP_LISTING)
            return "run_done"
        (tmp_path / f"{name}.log").write_text("Error: Transient op failed, timestep too small\n")
        raise spice.SimulationError("op failed")

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SimulationError):
        noise.network_noise("tt_25c", tmp_path, NETWORK_NETLIST, 4096, RING_LOAD)


def test_network_deck_without_trouble_runs_once(monkeypatch, tmp_path):
    names = []

    def run(deck, workdir, name="deck", expect_end=True):
        names.append(name)
        return "vring_dc = 0.48\nh_re = 0.01\nh_im = -0.002\nrun_done"

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice, "figures", lambda log: {"vring_dc": 0.48, "h_re": 0.01, "h_im": -0.002})
    transfer, vring = noise.network_transfer("tt_25c", tmp_path, NETWORK_NETLIST, 4096, RING_LOAD, True)
    assert names == ["network_on"]
    assert transfer == complex(0.01, -0.002) and vring == pytest.approx(0.48)
