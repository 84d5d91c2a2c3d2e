# ---------------------------------------------------------------------------
# test_rtl_band_search.py    band search under Icarus against the band rule
# ---------------------------------------------------------------------------
from tests.rtl.simulate import run_cocotb


def test_band_search_follows_the_rule():
    run_cocotb("kavrel_logic", "band_search_bench", parameters={"CALIBRATE": 1}, name="band_rule")
