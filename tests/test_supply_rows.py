# ---------------------------------------------------------------------------
# test_supply_rows.py    row ends, worst sensitivity and row steps
# ---------------------------------------------------------------------------
import math

import pytest

from bench import dco, supply
from tests.test_supply_measure import FAKE_NETLIST


# ---------------------------------------------------------------------------
# Row ends
# ---------------------------------------------------------------------------

def test_row_codes_known_answer():
    assert supply.row_codes(7038) == (6912, 7167)
    assert supply.row_codes(6912) == (6912, 7167)
    assert supply.row_codes(255) == (0, 255)


def test_row_codes_top_row():
    assert supply.row_codes(supply.CODE_MAX) == (7936, supply.CODE_MAX)


@pytest.mark.parametrize("code", [-1, supply.CODE_MAX + 1])
def test_row_codes_out_of_range(code):
    with pytest.raises(ValueError):
        supply.row_codes(code)


@pytest.mark.parametrize("code", [7038.0, "7038", None, True])
def test_row_codes_not_integer(code):
    with pytest.raises(TypeError):
        supply.row_codes(code)


# ---------------------------------------------------------------------------
# Worst sensitivity
# ---------------------------------------------------------------------------

def test_worst_sensitivity_either_order():
    assert supply.worst_sensitivity([0.03, 0.12, 0.05]) == pytest.approx(0.12)
    assert supply.worst_sensitivity([0.12, 0.05, 0.03]) == pytest.approx(0.12)


def test_worst_sensitivity_takes_magnitude():
    # a shunt that over-cancels is as bad as one that under-cancels
    assert supply.worst_sensitivity([0.10, -0.20]) == pytest.approx(0.20)
    assert supply.worst_sensitivity([-0.20, 0.10]) == pytest.approx(0.20)
    assert supply.worst_sensitivity([-0.05, 0.07]) == pytest.approx(0.07)


@pytest.mark.parametrize("values", [[], [0.1, math.nan], [0.1, None], ["0.1"], [True]])
def test_worst_sensitivity_rejects_garbage(values):
    with pytest.raises(ValueError):
        supply.worst_sensitivity(values)


# ---------------------------------------------------------------------------
# Row steps
# ---------------------------------------------------------------------------

def net_currents(row, column_ua, fine_ua, row_extra_ua=0.0, start_ua=4000.0):
    """Currents at the four boundary codes of a row, from a column and a fine unit."""
    low = start_ua
    after_column = low + column_ua - 7 * fine_ua
    before_row = after_column + 7 * fine_ua
    after_row = before_row + column_ua - 7 * fine_ua + row_extra_ua
    codes = dco.boundary_codes(row)
    return {code: value * 1e-6 for code, value in zip(codes, (low, after_column, before_row, after_row))}


# ---------------------------------------------------------------------------
# Row-step deck
# ---------------------------------------------------------------------------

@pytest.fixture
def fake_netlist(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setattr(supply, "netlist", lambda: FAKE_NETLIST)


def test_row_step_deck_one_copy_a_code(fake_netlist):
    codes = dco.boundary_codes(27)
    deck = supply.row_step_deck("tt_25c", codes, 0.52, 0.336)
    for code in codes:
        dcr = next(line for line in deck.splitlines() if line.startswith(f"Xdcr{code} ")).split()[1:-1]
        shunt = next(line for line in deck.splitlines() if line.startswith(f"Xshunt{code} ")).split()[1:-1]
        levels = supply.code_lines(code)
        on = [net == "line_on" for net in dcr[2:]]
        assert on == levels["row_n"] + levels["col_n"] + levels["fine_n"]
        assert shunt[3:65] == dcr[2:64]
        assert dcr[0] == f"vdd_{code}" and shunt[-1] == f"vss_{code}"
        assert f"let i_net_{code} = i(vdcr{code}) - i(vshunt{code})" in deck
    assert "Vring  vring  0  0.520000" in deck
    assert "Vg     vg     0  0.336000" in deck


def test_row_step_deck_refuses_netlist_without_shunt(monkeypatch):
    monkeypatch.setattr(supply, "netlist", lambda: FAKE_NETLIST.replace(".subckt shunt", ".subckt other"))
    with pytest.raises(KeyError):
        supply.row_step_deck("tt_25c", (100,), 0.52, 0.336)


# ---------------------------------------------------------------------------
# Judged codes
# ---------------------------------------------------------------------------

# band search's probes on a stand-in estimate: band 1's top counts 59.4 at
# N = 16 and band 2's 76.1, so band search takes band 2
TOPS   = {0: 3.93e9, 1: 4.642e9, 2: 5.946e9, 3: 8.13e9}
FLOORS = {0: 2.0e9, 1: 2.37e9, 2: 3.09e9, 3: 4.12e9}


def fake_measure(monkeypatch, lock_code, sensitivities, band=2):
    """Measure with stand-in points whose low and high sides are given by code."""
    points = []

    def fake_point(corner, workdir, band, code, state, shunt_off=False):
        points.append((band, code, shunt_off))
        low, high = sensitivities[code]
        point = {"f_ghz": 5.0, "sensitivity_low": low, "sensitivity_high": high,
                 "sensitivity_centred": 0.5 * (high - low), "drop_v": 0.18, "vg_v": 0.336,
                 "ssa_gain": 2.0, "gm_shunt_ms": 12.0, "r_dcr_ohm": 40.0, "match": 0.96, "shunt_share": 0.12,
                 "i_dcr_ma": 4.0}
        if shunt_off:
            point.update(sensitivity_off=2.2, vring_off_v=0.5, sensitivity_static=2.3, vg_static_gain=0.05)
        return point

    monkeypatch.setattr(supply, "ssa_state", lambda corner, workdir: {"p": 0.167, "vg": 0.334})
    def fake_search(corner, workdir, grouped=False):
        assert grouped, "the supply bench's search runs on grouped decks"
        return {"band": band, "code": lock_code, "f_hz": 5.001e9, "error_ppm": 200.0}

    monkeypatch.setattr(supply.settle, "lock_code", fake_search)
    monkeypatch.setattr(supply, "rule_band", lambda corner, workdir, target=5e9: supply.band_rule.select(
        supply.band_rule.target_n(target), TOPS, FLOORS))
    monkeypatch.setattr(supply, "supply_point", fake_point)
    return points


def test_measure_judges_the_worst_of_the_row(monkeypatch, tmp_path):
    points = fake_measure(monkeypatch, 3400, {3400: (-0.03, 0.02), 3328: (-0.09, 0.05), 3583: (0.05, -0.04)})
    results = supply.measure("tt_25c", tmp_path)
    assert points == [(2, 3400, True), (2, 3328, False), (2, 3583, False)]
    assert results["sensitivity"] == pytest.approx(0.09)
    assert (results["sensitivity_low"], results["sensitivity_high"]) == pytest.approx((-0.03, 0.02))
    assert results["sensitivity_centred"] == pytest.approx(0.025)
    assert (results["first_sensitivity_low"], results["first_sensitivity_high"]) == pytest.approx((-0.09, 0.05))
    assert (results["last_sensitivity_low"], results["last_sensitivity_high"]) == pytest.approx((0.05, -0.04))
    assert results["last_sensitivity_centred"] == pytest.approx(-0.045)
    assert "sensitivity_code" not in results and "first_sensitivity" not in results
    assert (results["first_code"], results["last_code"]) == (3328, 3583)
    assert results["f_lock_ghz"] == pytest.approx(5.001)
    assert results["n16_rule_band"] == 2 and results["n16_rule_ambiguous"] == 0
    assert results["sensitivity_static"] == pytest.approx(2.3)
    assert results["sensitivity_static_off"] == results["sensitivity_off"] == pytest.approx(2.2)
    assert results["p_v"] == pytest.approx(0.167)


def test_measure_worst_at_the_last_column(monkeypatch, tmp_path):
    fake_measure(monkeypatch, 3400, {3400: (-0.03, 0.03), 3328: (-0.05, 0.05), 3583: (-0.02, 0.16)})
    assert supply.measure("tt_25c", tmp_path)["sensitivity"] == pytest.approx(0.16)


# A fall on both sides, as the shunt's even-order term gives, centres near
# zero, and the judged figure must still take the larger side.
@pytest.mark.parametrize("sides, worst", [
    ({3400: (-0.289, -0.346), 3328: (-0.20, -0.25), 3583: (-0.21, -0.26)}, 0.346),
    ({3400: (-0.346, -0.289), 3328: (-0.20, -0.25), 3583: (-0.21, -0.26)}, 0.346),
    ({3400: (0.10, 0.12), 3328: (0.31, -0.05), 3583: (0.02, 0.03)}, 0.31),
    ({3400: (0.10, 0.12), 3328: (-0.05, 0.31), 3583: (0.02, 0.03)}, 0.31),
    ({3400: (0.10, 0.12), 3328: (0.02, 0.03), 3583: (-0.05, -0.31)}, 0.31),
    ({3400: (0.10, 0.12), 3328: (0.02, 0.03), 3583: (-0.31, -0.05)}, 0.31),
])
def test_measure_takes_the_larger_side_of_every_code(monkeypatch, tmp_path, sides, worst):
    fake_measure(monkeypatch, 3400, sides)
    results = supply.measure("tt_25c", tmp_path)
    assert results["sensitivity"] == pytest.approx(worst)
    assert abs(results["sensitivity_centred"]) < 0.05


def test_measure_runs_a_row_end_once(monkeypatch, tmp_path):
    points = fake_measure(monkeypatch, 3328, {3328: (0.01, 0.04), 3583: (-0.02, 0.02)})
    results = supply.measure("tt_25c", tmp_path)
    assert points == [(2, 3328, True), (2, 3583, False)]
    assert results["sensitivity"] == pytest.approx(0.04)
    assert results["first_sensitivity_high"] == results["sensitivity_high"]


def test_measure_refuses_a_band_that_band_search_does_not_take(monkeypatch, tmp_path):
    points = fake_measure(monkeypatch, 3400, {3400: (0.03, 0.03)}, band=1)
    with pytest.raises(supply.band_rule.BandRuleError, match="band 1"):
        supply.measure("tt_25c", tmp_path)
    assert points == []


def test_measure_refuses_a_code_above_the_band_s_top(monkeypatch, tmp_path):
    points = fake_measure(monkeypatch, 7038, {7038: (0.03, 0.03)}, band=2)
    with pytest.raises(supply.settle.SearchError, match="legal codes"):
        supply.measure("tt_25c", tmp_path)
    assert points == []


# ---------------------------------------------------------------------------
# Row-step check
# ---------------------------------------------------------------------------

def fake_row_steps(monkeypatch, codes, heavy_row=None):
    """Lock codes by divider, and net currents of a DCR whose rows are 32 columns, one row heavier."""
    decks = []

    def current(code):
        row, rest = divmod(code, 256)
        column, fine = divmod(rest, 8)
        extra = 0.8 * (row >= heavy_row) if heavy_row else 0.0
        return 1000.0 + 32 * 3.5 * row + 3.5 * column + 0.4 * fine + extra

    def fake_run(deck, workdir, name):
        decks.append(deck)
        listed = [int(word) for word in deck.splitlines()[0].split("codes ")[1].split()]
        return "".join(f"i_net_{code} = {current(code) * 1e-6:.9e}\n" for code in listed)

    monkeypatch.setattr(supply, "ssa_state", lambda corner, workdir: {"p": 0.167, "vg": 0.334})
    monkeypatch.setattr(supply, "find_code", lambda corner, workdir, state, target: (
        1, codes[round(target / supply.REFERENCE_HZ)], {"f_hz": target, "vring_v": 0.52, "vg_v": 0.336}))
    monkeypatch.setattr(supply, "row_step_deck", lambda corner, listed, vring, vg: (
        "* codes " + " ".join(map(str, listed))))
    monkeypatch.setattr(supply.spice, "run", fake_run)
    return decks


def test_row_steps_both_boundaries_of_the_lock_row(monkeypatch, tmp_path):
    fake_row_steps(monkeypatch, {16: 7038})
    results = supply.row_steps("tt_25c", tmp_path, dividers=[16])
    assert results["n16_code"] == 7038
    assert results["n16_into_row_fine"] == pytest.approx(3.5 / 0.4 - 7)
    assert results["n16_into_excess_fine"] == pytest.approx(0.0, abs=1e-6)
    assert results["n16_out_excess_fine"] == pytest.approx(0.0, abs=1e-6)


def test_row_steps_find_a_heavy_row_on_either_side(monkeypatch, tmp_path):
    # row 28 carries two fine units too many: the step out of row 27 shows it
    fake_row_steps(monkeypatch, {16: 7038}, heavy_row=28)
    results = supply.row_steps("tt_25c", tmp_path, dividers=[16])
    assert results["n16_into_excess_fine"] == pytest.approx(0.0, abs=1e-6)
    assert results["n16_out_excess_fine"] == pytest.approx(2.0)
    assert results["row_excess_max_fine"] == pytest.approx(2.0)

    fake_row_steps(monkeypatch, {16: 7038}, heavy_row=27)
    results = supply.row_steps("tt_25c", tmp_path, dividers=[16])
    assert results["n16_into_excess_fine"] == pytest.approx(2.0)
    assert results["n16_out_excess_fine"] == pytest.approx(0.0, abs=1e-6)


def test_row_steps_at_the_ends_of_the_code(monkeypatch, tmp_path):
    fake_row_steps(monkeypatch, {10: 100, 16: 8000})
    results = supply.row_steps("tt_25c", tmp_path, dividers=[10, 16])
    assert "n10_into_excess_fine" not in results and "n10_out_excess_fine" in results
    assert "n16_into_excess_fine" in results and "n16_out_excess_fine" not in results


def test_row_steps_refuse_a_missing_current(monkeypatch, tmp_path):
    fake_row_steps(monkeypatch, {16: 7038})
    monkeypatch.setattr(supply.spice, "run", lambda deck, workdir, name: "i_net_6903 = 1e-3\n")
    with pytest.raises(supply.spice.SimulationError):
        supply.row_steps("tt_25c", tmp_path, dividers=[16])


def test_measure_at_a_given_code_skips_the_search(monkeypatch, tmp_path):
    points = fake_measure(monkeypatch, 7038, {7038: (-0.03, 0.03), 6912: (-0.05, 0.05), 7167: (-0.02, 0.02)})
    monkeypatch.setattr(supply.settle, "lock_code", lambda corner, workdir, grouped=False: pytest.fail("searched"))
    results = supply.measure("tt_25c", tmp_path, at=(2, 7038))
    assert points == [(2, 7038, True), (2, 6912, False), (2, 7167, False)]
    assert results["band"] == 2 and "f_lock_ghz" not in results
    with pytest.raises(ValueError):
        supply.measure("tt_25c", tmp_path, at=(2, supply.CODE_MAX + 1))
