# ---------------------------------------------------------------------------
# test_tdc_transfer.py    known answers for the TDC bench measurements
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from bench import tdc


def bits_of(ones):
    return np.array([1] * ones + [0] * (7 - ones))


def thresholds_of(lsb, centre=0.0, split=0.0, bins=None):
    """Thresholds keyed as the bench keys them: uniform steps, or given steps either side of t4."""
    values = {j: centre + (j - 4) * lsb for j in range(1, 8)}
    if bins is not None:
        values[3] = centre - bins[0]
        values[5] = centre + bins[1]
    keys = tdc.CENTRAL + tdc.OUTER
    return {(j, p): values[j] + (split / 2 if p == "B" else -split / 2) for j, p in keys}


# ---------------------------------------------------------------------------
# Deck parameters
# ---------------------------------------------------------------------------

def test_deck_sets_tests_errors_step_and_options():
    text = tdc.deck_text(tdc.DECK.read_text(), [-1.5, 2.25], taps=True, step_ps=2.0, options="abstol=1e-10 klu x=1")
    assert ".param tests = 2\n" in text
    assert "err1 = -1.5000p  err2 = 2.2500p  err3 = 0.0000p" in text
    assert ".param taps    = 1\n" in text and ".param maxstep = 2p\n" in text
    assert ".options method=trap abstol=1e-10 klu x=1\n" in text


def test_deck_refuses_too_many_tests_or_a_bad_step():
    template = tdc.DECK.read_text()
    with pytest.raises(tdc.TdcBenchError):
        tdc.deck_text(template, [0.0] * (tdc.MAX_TESTS + 1))
    with pytest.raises(tdc.TdcBenchError):
        tdc.deck_text(template, [])
    with pytest.raises(tdc.TdcBenchError):
        tdc.deck_text(template, [0.0], step_ps=0.0)
    with pytest.raises(tdc.TdcBenchError):
        tdc.deck_text(template, [float("nan")])


def test_deck_without_a_parameter_line_raises():
    with pytest.raises(tdc.TdcBenchError):
        tdc.deck_text(tdc.DECK.read_text().replace(".param maxstep", "* maxstep"), [0.0])


# ---------------------------------------------------------------------------
# Codes
# ---------------------------------------------------------------------------

def test_code_bits_weights_tdc0_lowest():
    assert list(tdc.code_bits(1)) == [1, 0, 0, 0, 0, 0, 0]
    assert list(tdc.code_bits(64)) == [0, 0, 0, 0, 0, 0, 1]
    assert list(tdc.code_bits(15.0)) == [1, 1, 1, 1, 0, 0, 0]


@pytest.mark.parametrize("code", [128, -1, 3.5, float("nan"), "15", None])
def test_code_bits_refuses_garbage(code):
    with pytest.raises(tdc.TdcBenchError):
        tdc.code_bits(code)


def test_thermometer_finds_a_gap_at_either_end():
    assert tdc.is_thermometer(bits_of(0)) and tdc.is_thermometer(bits_of(7)) and tdc.is_thermometer(bits_of(3))
    assert not tdc.is_thermometer([0, 1, 1, 0, 0, 0, 0])
    assert not tdc.is_thermometer([1, 1, 0, 0, 0, 0, 1])
    with pytest.raises(tdc.TdcBenchError):
        tdc.is_thermometer([1, 1, 0])


def test_read_tests_takes_each_test_and_refuses_a_missing_one():
    figures = {"error1": -1.25, "code1": 7, "early1": 1, "error2": 2.5, "code2": 31, "early2": 0}
    tests = tdc.read_tests(figures, 2)
    assert tests[0]["error_ps"] == -1.25 and list(tests[0]["bits"]) == list(bits_of(3)) and tests[0]["early"] == 1
    assert tests[1]["bits"].sum() == 5 and tests[1]["early"] == 0
    del figures["code2"]
    with pytest.raises(tdc.TdcBenchError):
        tdc.read_tests(figures, 2)
    with pytest.raises(tdc.TdcBenchError):
        tdc.read_tests({"error1": 0.0, "code1": 7, "early1": 0.5}, 1)


def test_read_tests_needs_every_tap_when_asked():
    figures = {"error1": 0.0, "code1": 15, "early1": 0}
    figures.update({f"tap1{j}": j - 3.0 for j in range(7)})
    assert list(tdc.read_tests(figures, 1, taps=True)[0]["taps_ps"]) == [-3.0, -2.0, -1.0, 0.0, 1.0, 2.0, 3.0]
    del figures["tap16"]
    with pytest.raises(tdc.TdcBenchError):
        tdc.read_tests(figures, 1, taps=True)


# ---------------------------------------------------------------------------
# Bisection
# ---------------------------------------------------------------------------

def bisect(threshold, low, high, resolution, half_width=0.8):
    chain = tdc.Chain(4, "A", low, high, resolution)
    for _ in range(40):
        chain.widen(half_width)
        if chain.done:
            break
        chain.update(chain.midpoint, int(chain.midpoint > threshold))
    return chain


@pytest.mark.parametrize("threshold", [-0.73, 0.0123, 0.61])
def test_bisection_brackets_the_threshold_to_its_resolution(threshold):
    chain = bisect(threshold, -0.8, 0.8, 0.05)
    assert chain.done and chain.low < threshold < chain.high and chain.width <= 0.05 + 1e-9
    assert chain.tests == 5


def test_bisection_moves_the_top_on_a_one_and_the_bottom_on_a_zero():
    chain = tdc.Chain(2, "B", -1.0, 1.0, 0.05)
    chain.update(0.0, 1)
    assert (chain.low, chain.high) == (-1.0, 0.0)
    chain.update(-0.5, 0)
    assert (chain.low, chain.high) == (-0.5, 0.0)


@pytest.mark.parametrize("threshold", [1.27, -2.9])
def test_bisection_widens_past_a_bracket_that_missed(threshold):
    chain = bisect(threshold, -0.8, 0.8, 0.05)
    assert chain.done and chain.low < threshold < chain.high and chain.widenings >= 1


def test_bisection_gives_up_after_its_widenings():
    with pytest.raises(tdc.TdcBenchError):
        bisect(40.0, -0.8, 0.8, 0.05)


def test_chain_refuses_a_bad_bracket_bit_or_test():
    with pytest.raises(tdc.TdcBenchError):
        tdc.Chain(4, "A", 1.0, -1.0, 0.05)
    with pytest.raises(tdc.TdcBenchError):
        tdc.Chain(8, "A", -1.0, 1.0, 0.05)
    with pytest.raises(tdc.TdcBenchError):
        tdc.Chain(4, "C", -1.0, 1.0, 0.05)
    chain = tdc.Chain(4, "A", -1.0, 1.0, 0.05)
    with pytest.raises(tdc.TdcBenchError):
        chain.update(0.0, 2)
    with pytest.raises(tdc.TdcBenchError):
        chain.update(1.5, 1)


def test_schedule_puts_a_chains_on_odd_tests_and_b_chains_on_even():
    chains = [tdc.Chain(j, p, -1.0, 1.0, 0.05) for j, p in tdc.CENTRAL + tdc.OUTER]
    slots = tdc.schedule(chains)
    assert len(slots) == 8
    assert [c.parity for c in slots] == ["A", "B"] * 4
    assert [tdc.parity_of(k) for k in range(4)] == ["A", "B", "A", "B"]


def test_schedule_leaves_a_gap_where_one_parity_runs_out():
    chains = [tdc.Chain(j, "A", -1.0, 1.0, 0.05) for j in (3, 4, 5)] + [tdc.Chain(4, "B", -1.0, 1.0, 0.05)]
    slots = tdc.schedule(chains)
    assert [None if c is None else c.parity for c in slots] == ["A", "B", "A", None, "A"]
    assert tdc.slot_errors(slots, {0: 0.5, 1: -0.25})[3] == -0.25


def test_schedule_is_empty_when_every_chain_is_done():
    chain = tdc.Chain(4, "A", -0.02, 0.02, 0.05)
    chain.seen = {0, 1}
    assert tdc.schedule([chain]) == []


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def test_skews_are_medians_per_parity():
    tests = [(0.0, -3.6, "A"), (1.0, -2.7, "A"), (2.0, -1.5, "A"), (0.0, -3.9, "B"), (0.5, -3.4, "B")]
    result = tdc.skews(tests)
    assert result["A"] == pytest.approx(-3.6) and result["B"] == pytest.approx(-3.9)
    with pytest.raises(tdc.TdcBenchError):
        tdc.skews(tests[:3])


@pytest.mark.parametrize("lsb", [2.0, 4.0])
def test_uniform_thresholds_give_lsb_and_no_bin_error(lsb):
    result = tdc.transfer_figures(thresholds_of(lsb))
    assert result["lsb_ps"] == pytest.approx(lsb)
    assert result["bin_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["centre_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert list(result["thresholds_ps"]) == pytest.approx([(j - 4) * lsb for j in range(1, 8)])


@pytest.mark.parametrize("centre", [0.6, -0.6])
def test_centre_keeps_its_sign_in_lsb(centre):
    result = tdc.transfer_figures(thresholds_of(3.0, centre=centre))
    assert result["centre_lsb"] == pytest.approx(centre / 3.0)
    assert result["centre_ps"] == pytest.approx(centre)


def test_parity_split_is_halved_into_every_threshold():
    result = tdc.transfer_figures(thresholds_of(3.0, centre=0.2, split=0.4))
    assert result["parity_split_ps"] == pytest.approx(0.4)
    assert result["centre_ps"] == pytest.approx(0.2)
    assert list(result["thresholds_ps"]) == pytest.approx([0.2 + (j - 4) * 3.0 for j in range(1, 8)])


@pytest.mark.parametrize("bins, worst", [((2.7, 3.15), -10.0), ((3.15, 2.7), -10.0),
                                         ((3.3, 2.85), 10.0), ((2.85, 3.3), 10.0)])
def test_worst_central_bin_either_side_keeps_its_sign(bins, worst):
    result = tdc.transfer_figures(thresholds_of(3.0, bins=bins))
    assert result["bin_error_pct"] == pytest.approx(worst)


def test_missing_or_falling_thresholds_raise():
    values = thresholds_of(3.0)
    del values[4, "B"]
    with pytest.raises(tdc.TdcBenchError):
        tdc.transfer_figures(values)
    values = thresholds_of(3.0)
    values[1, "B"], values[7, "B"] = values[7, "B"], values[1, "B"]
    with pytest.raises(tdc.TdcBenchError):
        tdc.transfer_figures(values)
    values = thresholds_of(3.0)
    values[5, "A"] = float("nan")
    with pytest.raises(tdc.TdcBenchError):
        tdc.transfer_figures(values)


# ---------------------------------------------------------------------------
# Run figures
# ---------------------------------------------------------------------------

def test_settled_refuses_an_output_off_its_rail_or_a_missing_figure():
    assert tdc.settled({"rail_error_mv": 0.07}, "tt_25c") == 0.07
    with pytest.raises(tdc.TdcBenchError):
        tdc.settled({"rail_error_mv": 120.0}, "tt_25c")
    with pytest.raises(tdc.TdcBenchError):
        tdc.settled({}, "tt_25c")
    with pytest.raises(tdc.TdcBenchError):
        tdc.run_figure({"power_mw": float("nan")}, "power_mw")


# ---------------------------------------------------------------------------
# Step fallback
# ---------------------------------------------------------------------------

def test_bench_step_runs_once_where_the_deck_ends():
    steps = []
    result, step = tdc.at_bench_step(lambda s: steps.append(s) or "figures")
    assert (result, step, steps) == ("figures", tdc.STEP_PS, [tdc.STEP_PS])


def test_bench_step_falls_back_once_and_then_gives_up():
    steps = []

    def stops_above_fallback(step):
        steps.append(step)
        if step > tdc.FALLBACK_PS:
            raise tdc.spice.SimulationError("timestep too small")
        return step * 10

    assert tdc.at_bench_step(stops_above_fallback) == (tdc.FALLBACK_PS * 10, tdc.FALLBACK_PS)
    assert steps == [tdc.STEP_PS, tdc.FALLBACK_PS]

    def always_stops(step):
        raise tdc.spice.SimulationError("timestep too small")

    with pytest.raises(tdc.spice.SimulationError):
        tdc.at_bench_step(always_stops)
    with pytest.raises(tdc.spice.SimulationError):
        tdc.at_bench_step(always_stops, step_ps=tdc.FALLBACK_PS)


def test_bench_step_passes_a_bisection_failure_on_without_a_retry():
    steps = []

    def fails(step):
        steps.append(step)
        raise tdc.TdcBenchError("bisection still open")

    with pytest.raises(tdc.TdcBenchError):
        tdc.at_bench_step(fails)
    assert steps == [tdc.STEP_PS]


# ---------------------------------------------------------------------------
# Drivers of the deck against the top and the divider
# ---------------------------------------------------------------------------

REF_STAGE = ("Nrbp1", "Nrbn1", "Nrbp2", "Nrbn2", "Nrcp", "Nrcn")
DIV_STAGE = ("Nobp1", "Nobn1", "Nobp2", "Nobn2", "Nocp", "Nocn")
OUTQ_FLOP = ("Nt1p1", "Nt1p4", "Nt1n1", "Nt1p5", "Nt1n4", "Nt1n5", "Nt1p6", "Nt1n6", "Nt1n7")


def devices(path, names, nets=None):
    """Terminals, model, l and nfin of the named devices, nets renamed by `nets`."""
    nets = nets or {}
    found = {}
    for line in (tdc.spice.ROOT / path).read_text().splitlines():
        words = line.split("$")[0].split()
        if words and words[0] in names:
            sizes = dict(word.split("=") for word in words[6:])
            found[words[0]] = (tuple(nets.get(n, n) for n in words[1:5]), words[5], sizes["l"], sizes["nfin"])
    assert sorted(found) == sorted(names), f"{path} lacks {set(names) - set(found)}"
    return found


def test_deck_drives_ref_as_the_top_does():
    top = devices("spice/kavrel_top.sp", REF_STAGE, {"vdd_if": "vdd", "vss": "0"})
    assert devices("bench/tdc.sp", REF_STAGE) == top


def test_deck_drives_div_as_the_divider_does():
    names = DIV_STAGE + OUTQ_FLOP
    divider = devices("spice/divider.sp", names, {"vss": "0", "out": "div"})
    assert devices("bench/tdc.sp", names) == divider


def test_reference_stage_copies_the_divider_output_stage():
    rename = {"refin": "mo1", "refb": "outb", "ref": "out", "refc": "outc", "vdd_if": "vdd"}
    top = devices("spice/kavrel_top.sp", REF_STAGE, rename)
    divider = devices("spice/divider.sp", DIV_STAGE)
    assert [top[name] for name in REF_STAGE] == [divider[name] for name in DIV_STAGE]
