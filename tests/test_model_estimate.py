# -----------------------------------------------------------------------------
# test_model_estimate.py    pure steps of the DC lock estimate
# -----------------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np
import pytest

from bench import dco
from bench import estimate
from model import band_rule


# -----------------------------------------------------------------------------
# Known network and ring
# -----------------------------------------------------------------------------

def linear_network(fine=True):
    # I = 1 mA + 1 uA a code - 20 mS * (V - 0.5)
    codes = np.array([0, 4096, 8191])
    levels = np.linspace(0.4, 0.6, 41)
    table = [1e-3 + 1e-6 * c - 0.02 * (levels - 0.5) for c in codes]
    return estimate.Network(codes, levels, table, fine_current=np.full(41, 1e-6) if fine else None)


class LinearRing:
    # I = 4 mA + 40 mS * (V - 0.5), f = 5 GHz * exp(10 * (V - 0.5))
    def f(self, v):
        return 5e9 * np.exp(10 * (v - 0.5))

    def f_slope(self, v):
        return 10 * self.f(v)

    def i(self, v):
        return 4e-3 + 0.04 * (v - 0.5)

    def i_slope(self, v):
        return 0.04


def test_network_reads_current_slope_and_code():
    network = linear_network()
    assert network.current(2048, 0.52) == pytest.approx(1e-3 + 2.048e-3 - 0.4e-3, rel=1e-9)
    assert network.slope_v(2048, 0.52) == pytest.approx(-0.02, rel=1e-6)
    assert network.code_at(0.5, 3e-3) == pytest.approx(2000, abs=1e-6)
    assert network.fine_step(0.47) == pytest.approx(1e-6)


def test_network_refuses_a_current_outside_its_codes():
    with pytest.raises(estimate.EstimateError):
        linear_network().code_at(0.5, 20e-3)


def test_network_code_below_a_fall_at_the_top_codes():
    levels = np.linspace(0.4, 0.6, 5)
    rows = [np.full(5, value) for value in (1e-3, 2e-3, 3e-3, 2.9e-3)]
    network = estimate.Network([0, 100, 200, 300], levels, rows)
    assert network.code_at(0.5, 2.5e-3) == pytest.approx(150, abs=1e-9)
    assert network.code_at(0.5, 1.2e-3) == pytest.approx(20, abs=1e-9)
    with pytest.raises(estimate.EstimateError):
        network.code_at(0.5, 3.05e-3)


def test_network_refuses_a_falling_code_curve():
    levels = np.linspace(0.4, 0.6, 5)
    network = estimate.Network([0, 100], levels, [np.full(5, 2e-3), np.full(5, 1e-3)])
    with pytest.raises(estimate.EstimateError):
        network.code_at(0.5, 1.5e-3)


def test_network_refuses_a_garbled_table_or_fine_step():
    with pytest.raises(estimate.EstimateError):
        estimate.Network([0, 100], np.linspace(0.4, 0.6, 5), [np.ones(4), np.ones(4)])
    with pytest.raises(estimate.EstimateError):
        estimate.Network([0, 100], np.linspace(0.4, 0.6, 5), [np.ones(5), [1, 1, np.nan, 1, 1]])
    with pytest.raises(estimate.EstimateError):
        estimate.Network([0, 100], np.linspace(0.4, 0.6, 5), [np.ones(5), np.ones(5)], fine_current=np.ones(4))
    with pytest.raises(estimate.EstimateError):
        linear_network(fine=False).fine_step(0.5)


# -----------------------------------------------------------------------------
# Lock point of a known network
# -----------------------------------------------------------------------------

def test_lock_point_of_a_known_network():
    # At 5 GHz V = 0.5, the ring draws 4 mA, so the code is 3000.
    # k_dco = 50 GHz/V * 1 uA / (40 mS + 20 mS) = 833.3 kHz a code.
    point = estimate.lock_point(linear_network(), LinearRing(), 2, 5e9)
    assert point["band"] == 2
    assert point["vring"] == pytest.approx(0.5, abs=1e-9)
    assert point["code"] == pytest.approx(3000, abs=1e-3)
    assert point["kdco_hz"] == pytest.approx(50e9 * 1e-6 / 0.06, rel=1e-3)
    assert point["f_hz"] == pytest.approx(5e9, rel=1e-9)


def test_lock_point_moves_with_the_target():
    # 5.5 GHz: V = 0.5 + ln(1.1)/10, the ring's current rises by 40 mS of it
    v = 0.5 + np.log(1.1) / 10
    point = estimate.lock_point(linear_network(), LinearRing(), 2, 5.5e9)
    assert point["vring"] == pytest.approx(v, abs=1e-9)
    assert point["code"] == pytest.approx((4e-3 + 0.04 * (v - 0.5) - 1e-3 + 0.02 * (v - 0.5)) / 1e-6, abs=1e-2)


def test_lock_point_refuses_a_target_outside_the_band():
    with pytest.raises(estimate.EstimateError):
        estimate.lock_point(linear_network(), LinearRing(), 2, 20e9)


def test_band_ceiling_of_a_known_network():
    # With VDD 0.72 the ceiling is 0.57 V, where the ring draws 6.8 mA
    # and the network at code c gives 1 mA + c uA - 1.4 mA, so c = 7200.
    ceiling = estimate.band_ceiling(linear_network(), LinearRing(), 0.72)
    assert ceiling["code"] == pytest.approx(7200, abs=1.0)
    assert ceiling["code_int"] == int(np.floor(ceiling["code"]))
    assert ceiling["vring_v"] == pytest.approx(0.57, abs=1e-4)
    assert ceiling["f_hz"] == pytest.approx(5e9 * np.exp(0.7), rel=1e-3)


# -----------------------------------------------------------------------------
# Ceiling of a drop curve
# -----------------------------------------------------------------------------

def test_ceiling_of_a_known_drop_curve():
    codes = [0, 1000, 2000, 3000]
    drops = [0.30, 0.20, 0.10, 0.05]
    assert estimate.ceiling_code(codes, drops) == pytest.approx(1500)
    assert estimate.ceiling_code(codes, drops, drop_min=0.25) == pytest.approx(500)


def test_ceiling_is_the_top_code_when_every_code_keeps_the_drop():
    assert estimate.ceiling_code([0, 1000, 8191], [0.40, 0.30, 0.20]) == 8191


def test_ceiling_refuses_a_rising_or_short_or_garbled_curve():
    with pytest.raises(estimate.EstimateError):
        estimate.ceiling_code([0, 1000, 2000], [0.10, 0.20, 0.30])
    with pytest.raises(estimate.EstimateError):
        estimate.ceiling_code([0, 1000, 2000], [0.10, 0.08, 0.05])
    with pytest.raises(estimate.EstimateError):
        estimate.ceiling_code([0, 1000], [0.3, 0.2, 0.1])
    with pytest.raises(estimate.EstimateError):
        estimate.ceiling_code([0, 1000, 2000], [0.3, np.nan, 0.1])
    with pytest.raises(estimate.EstimateError):
        estimate.ceiling_code([0], [0.3])


# -----------------------------------------------------------------------------
# Band choice
# -----------------------------------------------------------------------------

class ScaledRing(LinearRing):
    def __init__(self, scale):
        self.scale = scale

    def f(self, v):
        return self.scale * super().f(v)


SCALES = (0.5, 0.62, 0.8, 1.0)

# probe codes that the known answers below are worked out for
KNOWN_SEARCH = band_rule.Search(window=1024, top_count=68, bottom_count=60, floor_code=132,
                                top_codes=(5764, 5764, 5764, 6828))


def test_rule_choice_on_known_curves(monkeypatch):
    monkeypatch.setattr(band_rule, "search_constants", lambda root=None: KNOWN_SEARCH)
    # Top code 5764: 1 mA + 5.764 mA - 20 mS dV = 4 mA + 40 mS dV, so dV = 2.764 mA / 60 mS
    # and band b runs scale * 5 GHz * exp(10 dV) = scale * 7.926 GHz (counts 50.7, 62.9, 81.2 at N = 16).
    # Floor code 132: dV = -2.868 mA / 60 mS, scale * 3.100 GHz.
    curves = {band: ScaledRing(scale) for band, scale in enumerate(SCALES)}
    top = 5e9 * np.exp(10 * 2.764e-3 / 0.06)
    floor = 5e9 * np.exp(-10 * 2.868e-3 / 0.06)
    rule = estimate.rule_choice(linear_network(), curves, 5e9)
    assert rule["choice"].band == 2 and rule["choice"].legal == (2,)
    assert sorted(rule["top_hz"]) == [0, 1, 2] and sorted(rule["floor_hz"]) == [2]
    assert rule["top_hz"][1] == pytest.approx(0.62 * top, rel=1e-4)
    assert rule["floor_hz"][2] == pytest.approx(0.8 * floor, rel=1e-4)
    assert rule["choice"].top_counts[1] == pytest.approx(64 * 0.62 * top / 5e9, rel=1e-4)

    low = estimate.rule_choice(linear_network(), curves, 3.125e9)
    assert low["choice"].band == 0
    assert low["floor_hz"][0] == pytest.approx(0.5 * floor, rel=1e-4)


def test_rule_choice_refuses_a_target_off_the_reference_grid_or_a_missing_band():
    curves = {band: ScaledRing(scale) for band, scale in enumerate(SCALES)}
    with pytest.raises(estimate.EstimateError):
        estimate.rule_choice(linear_network(), curves, 4.9e9)
    with pytest.raises(estimate.EstimateError):
        estimate.rule_choice(linear_network(), {0: curves[0], 2: curves[2]}, 5e9)


def test_estimate_refuses_a_band_that_does_not_exist(tmp_path):
    with pytest.raises(estimate.EstimateError):
        estimate.lock_estimate("tt_25c", tmp_path, band=dco.BANDS)


def test_estimate_refuses_an_unknown_corner(tmp_path):
    with pytest.raises(KeyError):
        estimate.lock_estimate("nokit_25c", tmp_path, band=3, text="")


# -----------------------------------------------------------------------------
# Codes and run lengths
# -----------------------------------------------------------------------------

def test_fine_pair_steps_one_fine_line():
    low, high = estimate.fine_code_pair(6000)
    before, after = dco.line_levels(low), dco.line_levels(high)
    changed = [line for line in before if before[line] != after[line]]
    assert high == low + 1 and len(changed) == 1 and changed[0].startswith("fine")


def test_fine_pair_steps_back_at_a_full_fine_bank():
    full = next(code for code in range(6000, 6100) if dco.split_code(code)[2] == dco.FINES)
    low, high = estimate.fine_code_pair(full)
    assert high == full and low == full - 1


def test_frequency_floor_stays_under_the_ring_frequency():
    assert estimate.frequency_floor(5e9, 2, 2, 0.52, 0.52) == pytest.approx(4.0e9)
    below = 4.0e9 * np.exp(-estimate.LOG_SLOPE * 0.07)
    assert estimate.frequency_floor(5e9, 2, 2, 0.45, 0.52) == pytest.approx(below)
    assert estimate.LOG_SLOPE > 5.0
    assert estimate.frequency_floor(5e9, 2, 2, 0.60, 0.52) == pytest.approx(4.0e9)
    slower = estimate.BAND_RATIOS[0] / estimate.BAND_RATIOS[2]
    assert estimate.frequency_floor(5e9, 0, 2, 0.52, 0.52) == pytest.approx(4.0e9 * slower)
    assert estimate.frequency_floor(5e9, 3, 2, 0.52, 0.52) == pytest.approx(4.0e9)


def test_solve_finds_a_rising_root_and_refuses_none():
    assert estimate.solve(lambda v: v - 0.47, 0.4, 0.6) == pytest.approx(0.47, abs=1e-12)
    with pytest.raises(estimate.EstimateError):
        estimate.solve(lambda v: v - 0.7, 0.4, 0.6)


# -----------------------------------------------------------------------------
# Ring curve through its points
# -----------------------------------------------------------------------------

def ring_points(levels, vdd_scale=1.0):
    return [{"vring": v, "f_hz": 5e9 * np.exp(10 * (v - 0.5) - 20 * (v - 0.5) ** 2),
             "i_ring": 4e-3 * np.exp(5 * (v - 0.5)), "vdd_scale": vdd_scale} for v in levels]


def test_ring_curve_passes_through_every_point():
    points = ring_points([0.42, 0.47, 0.505, 0.51, 0.55])
    curve = estimate.RingCurve(points[::-1])
    for point in points:
        assert curve.f(point["vring"]) == pytest.approx(point["f_hz"], rel=1e-9)
        assert curve.i(point["vring"]) == pytest.approx(point["i_ring"], rel=1e-9)


def test_ring_curve_slope_between_close_points():
    # between 0.505 and 0.51 the slope is the secant's within its curvature
    curve = estimate.RingCurve(ring_points([0.42, 0.47, 0.505, 0.51, 0.55]))
    v = 0.5075
    exact = 5e9 * np.exp(10 * (v - 0.5) - 20 * (v - 0.5) ** 2) * (10 - 40 * (v - 0.5))
    assert curve.f_slope(v) == pytest.approx(exact, rel=0.01)
    assert curve.i_slope(v) == pytest.approx(5 * 4e-3 * np.exp(5 * (v - 0.5)), rel=0.01)


def test_ring_curve_extends_along_its_end_slopes():
    curve = estimate.RingCurve(ring_points([0.45, 0.50, 0.55]))
    below, end = curve.f(0.40), curve.f(0.45)
    rate = curve.f_slope(0.45) / end
    assert below == pytest.approx(end * np.exp(-0.05 * rate), rel=1e-9)
    assert curve.f(0.60) > curve.f(0.55)


def test_ring_curve_of_two_points_is_straight_in_log():
    curve = estimate.RingCurve(ring_points([0.45, 0.55]))
    f_low, f_high = ring_points([0.45, 0.55])[0]["f_hz"], ring_points([0.45, 0.55])[1]["f_hz"]
    assert curve.f(0.50) == pytest.approx(np.sqrt(f_low * f_high), rel=1e-9)


def test_ring_curve_refuses_a_garbled_set_of_points():
    with pytest.raises(estimate.EstimateError):
        estimate.RingCurve(ring_points([0.5]))
    with pytest.raises(estimate.EstimateError):
        estimate.RingCurve(ring_points([0.5, 0.5, 0.55]))
    points = ring_points([0.45, 0.50, 0.55])
    points[1]["f_hz"] = -1.0
    with pytest.raises(estimate.EstimateError):
        estimate.RingCurve(points)


def test_other_band_takes_the_reference_shape_through_its_points():
    reference = estimate.RingCurve(ring_points([0.42, 0.47, 0.505, 0.51, 0.55]))
    slower = [{"vring": v, "f_hz": 0.5 * float(reference.f(v)), "i_ring": 0.8 * float(reference.i(v))}
              for v in (0.49, 0.55)]
    curve = estimate.RingCurve(slower, reference=reference)
    for v in (0.42, 0.47, 0.52):
        assert curve.f(v) == pytest.approx(0.5 * reference.f(v), rel=1e-9)
        assert curve.i(v) == pytest.approx(0.8 * reference.i(v), rel=1e-9)
        assert curve.f_slope(v) == pytest.approx(0.5 * reference.f_slope(v), rel=1e-9)


# -----------------------------------------------------------------------------
# Slow supply change
# -----------------------------------------------------------------------------

DELTAS = np.round(np.arange(-0.2, 0.2001, 0.005), 9)


def test_follow_limit_up_finds_where_the_floor_code_reaches_the_need():
    # 1 mA short at the corner's supply, gaining 10 mA per unit of supply change: +10 %
    balance = -1e-3 + 10e-3 * DELTAS
    assert estimate.follow_limit(DELTAS, balance, 1) == pytest.approx(0.10, abs=1e-9)


def test_follow_limit_down_finds_where_the_top_code_falls_to_the_need():
    # 0.3 mA over, losing 10 mA per unit: -3 %
    balance = 0.3e-3 + 10e-3 * DELTAS
    assert estimate.follow_limit(DELTAS, balance, -1) == pytest.approx(0.03, abs=1e-9)


def test_follow_limit_interpolates_between_grid_points_and_takes_the_first_crossing():
    balance = -1e-3 + 10e-3 * DELTAS + 0.2 * DELTAS ** 2
    exact = (-10e-3 + np.sqrt(1e-4 + 0.8e-3)) / 0.4
    assert estimate.follow_limit(DELTAS, balance, 1) == pytest.approx(exact, rel=2e-3)
    # a balance that turns back crosses at its first change of sign
    back = np.where(DELTAS < 0.1, -1e-3 + 20e-3 * DELTAS, 1e-3 - 20e-3 * (DELTAS - 0.1))
    assert estimate.follow_limit(DELTAS, back, 1) == pytest.approx(0.05, abs=1e-9)


def test_follow_limit_beyond_the_span_is_none():
    assert estimate.follow_limit(DELTAS, -1e-3 + 1e-3 * DELTAS, 1) is None
    assert estimate.follow_limit(DELTAS, 1e-3 + 1e-3 * DELTAS, -1) is None


def test_follow_limit_refuses_a_code_outside_the_band_s_codes():
    # a floor code already over the need, or a top code already under it
    with pytest.raises(estimate.EstimateError):
        estimate.follow_limit(DELTAS, 1e-3 + 10e-3 * DELTAS, 1)
    with pytest.raises(estimate.EstimateError):
        estimate.follow_limit(DELTAS, -1e-3 + 10e-3 * DELTAS, -1)


@pytest.mark.parametrize("deltas, balance, direction", [
    (DELTAS[:2], -np.ones(2), 1),
    (DELTAS, -np.ones(DELTAS.size - 1), 1),
    (DELTAS[::-1], -np.ones(DELTAS.size), 1),
    (DELTAS + 0.001, -np.ones(DELTAS.size), 1),
    (DELTAS, np.where(DELTAS > 0.1, np.nan, -1.0), 1),
    (DELTAS, -np.ones(DELTAS.size), 0),
])
def test_follow_limit_refuses_a_garbled_sweep(deltas, balance, direction):
    with pytest.raises(estimate.EstimateError):
        estimate.follow_limit(deltas, balance, direction)


def test_static_sensitivity_of_a_known_balance():
    # network +20 mA a unit of supply, -20 mS against VRING; ring 4 mA, 40 mS, d ln f/dV 10/V,
    # no held term: dV = 20 mA / 60 mS = 1/3 V a unit, so 3.33 %/%
    value = estimate.static_sensitivity(20e-3, -0.02, 4e-3, 0.04, 10.0, 0.0, 0.0)
    assert value == pytest.approx(10 / 3, rel=1e-9)
    # the ring's own current rising with supply takes VRING down, its own frequency term adds
    held = estimate.static_sensitivity(20e-3, -0.02, 4e-3, 0.04, 10.0, 0.5, 0.1)
    assert held == pytest.approx(10 * (20e-3 - 0.5 * 4e-3) / 0.06 + 0.1, rel=1e-9)
    # a sign error in the network slope shows
    assert estimate.static_sensitivity(-20e-3, -0.02, 4e-3, 0.04, 10.0, 0.0, 0.0) == pytest.approx(-10 / 3)


def test_static_sensitivity_refuses_garbled_or_unstable_inputs():
    with pytest.raises(estimate.EstimateError):
        estimate.static_sensitivity(20e-3, 0.05, 4e-3, 0.04, 10.0, 0.0, 0.0)
    with pytest.raises(estimate.EstimateError):
        estimate.static_sensitivity(np.nan, -0.02, 4e-3, 0.04, 10.0, 0.0, 0.0)
    with pytest.raises(estimate.EstimateError):
        estimate.static_sensitivity(20e-3, -0.02, None, 0.04, 10.0, 0.0, 0.0)


SUPPLY_NETLIST = (".subckt dcr vdd vring " + " ".join(dco.line_levels(0)) + "\n.ends\n"
                  ".subckt shunt vring vg en vss " + " ".join(dco.line_levels(0)) + "\n.ends\n"
                  ".subckt ssa vdd vg en vss\n.ends\n")


def test_supply_deck_holds_vring_and_sweeps_the_supply():
    deck = estimate.supply_deck("tt_25c", SUPPLY_NETLIST, [132, 5764], [0.45, 0.48], "Evg vg 0 TABLE {v(vdd)} = (0.5, 0.2) (0.9, 0.4)")
    assert "Vring  vring  0  0.450000" in deck
    assert deck.count("alter vring dc") == 2 and "alter vring dc = 0.480000" in deck
    assert deck.count("dc vsup 0.700000 0.560000 -0.0035000") == 2
    assert deck.count("dc vsup 0.700000 0.840000 0.0035000") == 2
    assert deck.index("supply_0_down.txt") < deck.index("supply_0_up.txt") < deck.index("alter vring dc = 0.480000")
    assert deck.count("Xdcr") == 2 and deck.count("Xssa") == 0 and deck.count("Vamm") == 2
    assert deck.count("Evg vg 0 TABLE") == 1
    # code 132 turns on 16 column lines and 4 fine lines, their inverters driven from the swept supply
    assert len(re.findall(r"^Xd0_col_n\d+ 0 vdd vdd ", deck, re.M)) == 16
    assert len(re.findall(r"^Xd0_fine_n\d+ 0 vdd vdd ", deck, re.M)) == 4
    assert len(re.findall(r"^Xd1_row_n\d+ 0 vdd vdd ", deck, re.M)) == 22
    assert "rshunt" not in deck


def test_supply_currents_read_every_level(monkeypatch, tmp_path):
    from bench import spice

    def run(deck, workdir, name="deck", expect_end=True):
        workdir = Path(workdir)
        workdir.mkdir(parents=True, exist_ok=True)
        middle = DELTAS.size // 2
        if name == "ssa":
            for side, deltas in (("down", DELTAS[middle::-1]), ("up", DELTAS[middle:])):
                rows = ["v-sweep v(vg)"] + [f"{0.7 * (1 + d):.6e} {0.35 + 0.7 * d:.6e}" for d in deltas]
                (workdir / f"ssa_{side}.txt").write_text("\n".join(rows) + "\n")
            return "run_done\n"
        assert "TABLE {v(vdd)}" in deck and "Xssa" not in deck
        for level in range(2):
            for side, deltas in (("down", DELTAS[middle::-1]), ("up", DELTAS[middle:])):
                rows = ["v-sweep i(vamm0) v-sweep i(vamm1)"]
                for delta in deltas:
                    vdd = 0.7 * (1 + delta)
                    rows.append(f"{vdd:.6e} {1e-3 * (1 + level) + delta:.6e} {vdd:.6e} {2e-3 + delta:.6e}")
                (workdir / f"supply_{level}_{side}.txt").write_text("\n".join(rows) + "\n")
        return "run_done\n"

    monkeypatch.setattr(spice, "run", run)
    deltas, tables = estimate.supply_currents("tt_25c", tmp_path, SUPPLY_NETLIST, [132, 5764], [0.45, 0.48])
    assert deltas == pytest.approx(DELTAS, abs=1e-9)
    assert tables[1][132][DELTAS.size // 2] == pytest.approx(2e-3)
    assert tables[0][5764][-1] == pytest.approx(2e-3 + 0.2)


def test_supply_currents_refuse_a_missing_code(monkeypatch, tmp_path):
    from bench import spice

    def run(deck, workdir, name="deck", expect_end=True):
        workdir = Path(workdir)
        workdir.mkdir(parents=True, exist_ok=True)
        (workdir / "ssa_down.txt").write_text("v-sweep v(vg)\n0.7 0.35\n0.69 0.34\n")
        (workdir / "ssa_up.txt").write_text("v-sweep v(vg)\n0.7 0.35\n0.71 0.36\n")
        (workdir / "supply_0_down.txt").write_text("v-sweep i(vamm0)\n0.7 1e-3\n0.69 0.5e-3\n")
        (workdir / "supply_0_up.txt").write_text("v-sweep i(vamm0)\n0.7 1e-3\n0.71 2e-3\n")
        return "run_done\n"

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(estimate.EstimateError):
        estimate.supply_currents("tt_25c", tmp_path, SUPPLY_NETLIST, [132, 5764], [0.45])


def test_sweeps_outwards_join_in_rising_supply_and_refuse_a_wrong_start(tmp_path):
    (tmp_path / "supply_0_down.txt").write_text("v-sweep i(vamm0)\n0.70 1.0\n0.69 0.5\n0.68 0.2\n")
    (tmp_path / "supply_0_up.txt").write_text("v-sweep i(vamm0)\n0.70 1.0\n0.71 2.0\n")
    sweep, waves = estimate.sweep_outwards(tmp_path, 0)
    assert list(sweep) == pytest.approx([0.68, 0.69, 0.70, 0.71])
    assert list(next(iter(waves.values()))) == pytest.approx([0.2, 0.5, 1.0, 2.0])
    (tmp_path / "supply_0_up.txt").write_text("v-sweep i(vamm0)\n0.71 2.0\n0.72 3.0\n")
    with pytest.raises(estimate.EstimateError):
        estimate.sweep_outwards(tmp_path, 0)
    (tmp_path / "supply_0_up.txt").write_text("v-sweep i(vamm0)\n0.70 1.0\n0.69 3.0\n")
    with pytest.raises(Exception):
        estimate.sweep_outwards(tmp_path, 0)
    (tmp_path / "supply_0_up.txt").unlink()
    with pytest.raises(Exception):
        estimate.sweep_outwards(tmp_path, 0)


def test_vg_table_follows_the_sweep_and_refuses_a_bad_one():
    line = estimate.vg_table([0.56, 0.70, 0.84], [0.28, 0.35, 0.42])
    assert line.startswith("Evg    vg     0  TABLE {v(vdd)} = ")
    assert "(0.5600000, 0.2800000) (0.7000000, 0.3500000) (0.8400000, 0.4200000)" in line
    with pytest.raises(estimate.EstimateError):
        estimate.vg_table([0.70, 0.56], [0.35, 0.28])
    with pytest.raises(estimate.EstimateError):
        estimate.vg_table([0.56, 0.70], [0.28, np.nan])
    with pytest.raises(estimate.EstimateError):
        estimate.vg_table([0.56], [0.28])


def test_supply_deck_takes_klu_only_when_asked():
    source = "Evg vg 0 TABLE {v(vdd)} = (0.5, 0.2) (0.9, 0.4)"
    plain = estimate.supply_deck("tt_25c", SUPPLY_NETLIST, [132], [0.45], source)
    klu = estimate.supply_deck("tt_25c", SUPPLY_NETLIST, [132], [0.45], source, klu=True)
    assert ".options klu" not in plain
    assert klu.count(".options klu") == 1 and klu.index(".options klu") < klu.index(".control")
    assert klu.replace(".options klu\n", "") == plain


def test_supply_currents_run_klu_first_and_the_default_solver_once(monkeypatch, tmp_path):
    from bench import spice
    solvers = []

    def run(deck, workdir, name="deck", expect_end=True):
        workdir = Path(workdir)
        workdir.mkdir(parents=True, exist_ok=True)
        if name == "ssa":
            (workdir / "ssa_down.txt").write_text("v-sweep v(vg)\n0.7 0.35\n0.69 0.34\n")
            (workdir / "ssa_up.txt").write_text("v-sweep v(vg)\n0.7 0.35\n0.71 0.36\n")
            return "run_done\n"
        solvers.append("klu" if ".options klu" in deck else "default")
        (workdir / f"{name}.log").write_text("Error: Transient op failed, timestep too small\n")
        raise spice.SimulationError("op failed")

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SimulationError):
        estimate.supply_currents("tt_25c", tmp_path, SUPPLY_NETLIST, [132], [0.45])
    assert solvers == ["klu", "default"]
    assert (tmp_path / "supply.try1.log").exists()
