# ---------------------------------------------------------------------------
# test_band_rule.py    known answers of the band rule
# ---------------------------------------------------------------------------
import math
import shutil
from pathlib import Path

import pytest

from model import band_rule

CASES = Path(__file__).resolve().parent / "cases" / "band_rule"

# window 1024, thresholds 68 and 60, floor 132, tops 5764 (bands 0 to 2) and 6828
SEARCH = band_rule.Search(window=1024, top_count=68, bottom_count=60, floor_code=132,
                          top_codes=(5764, 5764, 5764, 6828))

TOPS   = {0: 3.60e9, 1: 4.642e9, 2: 5.90e9, 3: 7.50e9}
FLOORS = {0: 1.95e9, 1: 2.40e9, 2: 3.10e9, 3: 4.05e9}


class Recording(dict):
    """A mapping that remembers which bands were read."""

    def __init__(self, values):
        super().__init__(values)
        self.read = []

    def __getitem__(self, band):
        self.read.append(band)
        return super().__getitem__(band)


# ---------------------------------------------------------------------------
# Constants from the logic
# ---------------------------------------------------------------------------

def test_project_logic_gives_the_window_thresholds_and_floor():
    search = band_rule.rtl_search()
    assert (search.window, search.top_count, search.bottom_count, search.floor_code) == (1024, 68, 60, 132)
    assert len(search.top_codes) == 4
    assert all(code % 8 == 4 and search.floor_code < code <= 8191 for code in search.top_codes)


def test_stub_logic_is_read_through_both_instances(tmp_path):
    (tmp_path / "rtl").mkdir()
    for name in ("kavrel_logic.sv", "sequencer.sv", "band_search.sv"):
        shutil.copy(CASES / name, tmp_path / "rtl" / name)
    search = band_rule.rtl_search(tmp_path)
    assert search.window == 512
    assert (search.top_count, search.bottom_count) == (34, 30)
    assert search.floor_code == 8 * 16 + 4
    assert search.top_codes == (8 * 700 + 4, 8 * 0x2C0 + 4, 8 * 720 + 4, 8 * 850 + 4)


def test_unreadable_needed_constant_raises(tmp_path):
    (tmp_path / "rtl").mkdir()
    for name in ("kavrel_logic.sv", "sequencer.sv"):
        shutil.copy(CASES / name, tmp_path / "rtl" / name)
    text = (CASES / "band_search.sv").read_text().replace("10'd850", "CEILING_2 + 10'd130")
    (tmp_path / "rtl" / "band_search.sv").write_text(text)
    with pytest.raises(band_rule.BandRuleError, match="CEILING_3"):
        band_rule.rtl_search(tmp_path)


def test_missing_module_file_raises(tmp_path):
    (tmp_path / "rtl").mkdir()
    shutil.copy(CASES / "kavrel_logic.sv", tmp_path / "rtl" / "kavrel_logic.sv")
    with pytest.raises(band_rule.BandRuleError):
        band_rule.rtl_search(tmp_path)


def test_missing_ceiling_raises(tmp_path):
    (tmp_path / "rtl").mkdir()
    for name in ("kavrel_logic.sv", "sequencer.sv"):
        shutil.copy(CASES / name, tmp_path / "rtl" / name)
    text = (CASES / "band_search.sv").read_text().replace("CEILING_1", "LIMIT_1")
    (tmp_path / "rtl" / "band_search.sv").write_text(text)
    with pytest.raises(band_rule.BandRuleError, match="CEILING_1"):
        band_rule.rtl_search(tmp_path)


# ---------------------------------------------------------------------------
# Counts
# ---------------------------------------------------------------------------

def test_count_of_the_target_is_a_sixteenth_of_the_window():
    assert band_rule.count(5.0e9, 16, SEARCH) == pytest.approx(64.0)
    assert band_rule.count(3.125e9, 10, SEARCH) == pytest.approx(64.0)
    assert band_rule.count(5.3125e9, 16, SEARCH) == pytest.approx(68.0)
    assert band_rule.count(2.9296875e9, 10, SEARCH) == pytest.approx(60.0)
    assert band_rule.count(4.642e9, 14, SEARCH) == pytest.approx(67.906, abs=1e-3)


def test_margins_against_each_threshold():
    assert band_rule.top_margin(5.45e9, 16, SEARCH) == pytest.approx(69.76 - 68)
    assert band_rule.top_margin(5.0e9, 16, SEARCH) == pytest.approx(-4.0)
    assert band_rule.floor_margin(2.8125e9, 10, SEARCH) == pytest.approx(60 - 57.6)
    assert band_rule.floor_margin(3.125e9, 10, SEARCH) == pytest.approx(-4.0)


def test_target_divider():
    assert band_rule.target_n(5.0e9) == 16
    assert band_rule.target_n(3.125e9) == 10
    with pytest.raises(band_rule.BandRuleError):
        band_rule.target_n(4.9e9)
    with pytest.raises(band_rule.BandRuleError):
        band_rule.target_n(5.3125e9)


@pytest.mark.parametrize("n_div", [9, 17, 16.0, True, "16", None])
def test_divider_outside_the_register_range_raises(n_div):
    with pytest.raises(band_rule.BandRuleError):
        band_rule.count(5e9, n_div, SEARCH)


@pytest.mark.parametrize("f_hz", [0.0, -5e9, math.nan, math.inf, "fast", None, True])
def test_garbled_frequency_raises(f_hz):
    with pytest.raises(band_rule.BandRuleError):
        band_rule.count(f_hz, 16, SEARCH)


# ---------------------------------------------------------------------------
# Selection
# ---------------------------------------------------------------------------

def test_tt_like_curves_take_band_2_at_n16_and_read_only_what_search_visits():
    tops, floors = Recording(TOPS), Recording(FLOORS)
    choice = band_rule.select(16, tops, floors, SEARCH)
    assert choice.band == 2 and choice.legal == (2,) and not choice.ambiguous
    assert tops.read == [0, 1, 2] and floors.read == [2]
    assert choice.top_counts[1] == pytest.approx(59.4176)
    assert choice.floor_counts[2] == pytest.approx(39.68)
    assert choice.margin == pytest.approx(75.52 - 68)


def test_each_divider_takes_its_own_band():
    bands = {n_div: band_rule.select(n_div, TOPS, FLOORS, SEARCH).band for n_div in range(10, 17)}
    assert bands == {10: 0, 11: 1, 12: 1, 13: 1, 14: 2, 15: 2, 16: 2}


def test_count_just_under_the_top_threshold_allows_both_bands():
    choice = band_rule.select(14, TOPS, FLOORS, SEARCH)
    assert choice.top_counts[1] == pytest.approx(67.906, abs=1e-3)
    assert choice.band == 2
    assert choice.legal == (1, 2) and choice.others == (1,)
    assert choice.margin == pytest.approx(68 - 67.906, abs=1e-3)


def test_spread_edges_are_inclusive():
    at_edge = {**TOPS, 1: 66.5 * 14 * 312.5e6 * 16 / 1024}
    beyond = {**TOPS, 1: 66.45 * 14 * 312.5e6 * 16 / 1024}
    assert band_rule.select(14, at_edge, FLOORS, SEARCH).legal == (1, 2)
    assert band_rule.select(14, beyond, FLOORS, SEARCH).legal == (2,)


def test_floor_near_its_threshold_allows_a_failed_search():
    floors = {**FLOORS, 0: 60.5 * 3.125e9 / 64}
    tops = {**TOPS, 0: 4.6e9}
    choice = band_rule.select(10, tops, floors, SEARCH)
    assert choice.band is None
    assert choice.legal == (None, 0)
    assert band_rule.figures(choice, "n10_") == {"n10_rule_band": -1, "n10_rule_margin_counts": pytest.approx(0.5),
                                                 "n10_rule_ambiguous": 1, "n10_rule_other0_band": 0}


def test_no_band_reaching_the_target_fails_the_search():
    tops = {0: 2.6e9, 1: 3.3e9, 2: 4.2e9, 3: 4.9e9}
    choice = band_rule.select(16, tops, FLOORS, SEARCH)
    assert choice.band is None and choice.legal == (None,)
    assert choice.margin == pytest.approx(68 - 62.72)


def test_swapped_top_and_floor_change_the_result():
    assert band_rule.select(16, TOPS, FLOORS, SEARCH).band == 2
    assert band_rule.select(16, FLOORS, TOPS, SEARCH).band is None


def test_margin_is_the_least_distance_in_either_order():
    # top of band 2 clears by 3 and its floor by 5, then the other way round
    f = lambda counts: counts * 16 * 312.5e6 * 16 / 1024
    first = band_rule.select(16, {**TOPS, 2: f(71)}, {**FLOORS, 2: f(55)}, SEARCH)
    second = band_rule.select(16, {**TOPS, 2: f(73)}, {**FLOORS, 2: f(57)}, SEARCH)
    assert first.margin == pytest.approx(3.0)
    assert second.margin == pytest.approx(3.0)


def test_missing_band_that_search_visits_raises():
    with pytest.raises(band_rule.BandRuleError, match="band 1"):
        band_rule.select(16, {0: 3.6e9, 2: 5.9e9}, FLOORS, SEARCH)
    with pytest.raises(band_rule.BandRuleError, match="floor"):
        band_rule.select(16, TOPS, {0: 1.95e9}, SEARCH)


def test_missing_band_that_search_never_visits_is_not_needed():
    choice = band_rule.select(16, {0: 3.6e9, 1: 4.642e9, 2: 5.9e9}, {2: 3.1e9}, SEARCH)
    assert choice.band == 2


@pytest.mark.parametrize("garbled", [math.nan, -1.0, "5.9e9", None])
def test_garbled_reading_raises(garbled):
    with pytest.raises(band_rule.BandRuleError):
        band_rule.select(16, {**TOPS, 2: garbled}, FLOORS, SEARCH)


@pytest.mark.parametrize("spread", [-1.0, math.nan, "1.5", True])
def test_garbled_spread_raises(spread):
    with pytest.raises(band_rule.BandRuleError):
        band_rule.select(16, TOPS, FLOORS, SEARCH, spread=spread)


# ---------------------------------------------------------------------------
# Check
# ---------------------------------------------------------------------------

def test_check_accepts_legal_bands_and_refuses_others():
    decisive = band_rule.select(16, TOPS, FLOORS, SEARCH)
    assert band_rule.check(decisive, 2) is True
    with pytest.raises(band_rule.BandRuleError, match="band 1"):
        band_rule.check(decisive, 1)
    with pytest.raises(band_rule.BandRuleError):
        band_rule.check(decisive, 3)

    ambiguous = band_rule.select(14, TOPS, FLOORS, SEARCH)
    assert band_rule.check(ambiguous, 2) is True
    assert band_rule.check(ambiguous, 1) is False
    with pytest.raises(band_rule.BandRuleError):
        band_rule.check(ambiguous, 0)
    with pytest.raises(band_rule.BandRuleError):
        band_rule.check({"band": 2}, 2)


def test_codes_of_a_band():
    assert SEARCH.codes(1) == (132, 5764)
    assert SEARCH.codes(3) == (132, 6828)
    with pytest.raises(band_rule.BandRuleError):
        SEARCH.codes(4)
