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


def test_dc_currents_retry_once_on_klu(monkeypatch, tmp_path):
    decks = []

    def run(deck, workdir, name="deck", expect_end=True):
        decks.append(deck)
        (tmp_path / f"{name}.log").write_text("Error: Transient op failed, timestep too small\n")
        if ".options klu" not in deck:
            raise spice.SimulationError("op failed")
        for code, scale in ((0, 1.0), (4096, 2.0)):
            rows = "\n".join(f"{v:.3f} {scale * v * 1e-3:.6e}" for v in LEVELS)
            (tmp_path / f"dc_{code}.txt").write_text("v-sweep i(vring)\n" + rows + "\n")
        return "run_done"

    monkeypatch.setattr(spice, "run", run)
    table = noise.dc_currents("tt_25c", tmp_path, NETWORK_NETLIST, [0, 4096], LEVELS)
    assert len(decks) == 2 and ".options klu" in decks[1]
    assert table.shape == (2, 3)
    assert table[1] == pytest.approx(2 * LEVELS * 1e-3)
    assert (tmp_path / "dc.try1.log").exists()


def test_dc_currents_fail_when_klu_fails_too(monkeypatch, tmp_path):
    def run(deck, workdir, name="deck", expect_end=True):
        (tmp_path / f"{name}.log").write_text("Error: Transient op failed, timestep too small\n")
        raise spice.SimulationError("op failed")

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SimulationError):
        noise.dc_currents("tt_25c", tmp_path, NETWORK_NETLIST, [0, 4096], LEVELS)


def test_dc_currents_refuse_a_short_sweep(monkeypatch, tmp_path):
    def run(deck, workdir, name="deck", expect_end=True):
        for code in (0, 4096):
            (tmp_path / f"dc_{code}.txt").write_text("v-sweep i(vring)\n0.35 1e-3\n0.355 2e-3\n")
        return "run_done"

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(noise.BenchError):
        noise.dc_currents("tt_25c", tmp_path, NETWORK_NETLIST, [0, 4096], LEVELS)
