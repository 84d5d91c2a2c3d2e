# ---------------------------------------------------------------------------
# test_tdc_transfer.py    known answers for the TDC bench measurements
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from bench import tdc


def ideal_ones(dt_ps, lsb_ps, offset_ps):
    """Ones count of an ideal converter with thresholds at offset + (k - 3) * lsb."""
    thresholds = offset_ps + (np.arange(7) - 3) * lsb_ps
    return np.sum(np.asarray(dt_ps)[:, None] > thresholds[None, :], axis=1)


# ---------------------------------------------------------------------------
# Transfer curve
# ---------------------------------------------------------------------------

def test_ideal_curve_gives_lsb_and_offset():
    dt = np.arange(-24, 24.01, 0.25)
    result = tdc.tdc_transfer(dt, ideal_ones(dt, 3.0, 0.6))
    assert result["lsb_ps"] == pytest.approx(3.0, abs=0.05)
    assert result["offset_ps"] == pytest.approx(0.6, abs=0.13)
    assert result["dnl_max_lsb"] < 0.1
    assert result["thresholds_ps"][0] == pytest.approx(-8.4, abs=0.13)


def test_small_lsb_is_not_taken_for_double():
    dt = np.arange(-16, 16.01, 0.25)
    result = tdc.tdc_transfer(dt, ideal_ones(dt, 2.0, -1.0))
    assert result["lsb_ps"] == pytest.approx(2.0, abs=0.05)
    assert result["offset_ps"] == pytest.approx(-1.0, abs=0.13)


def test_order_of_steps_does_not_matter():
    dt = np.arange(-24, 24.01, 0.5)
    order = np.random.default_rng(1).permutation(dt.size)
    straight = tdc.tdc_transfer(dt, ideal_ones(dt, 3.0, 0.0))
    shuffled = tdc.tdc_transfer(dt[order], ideal_ones(dt, 3.0, 0.0)[order])
    assert np.allclose(straight["thresholds_ps"], shuffled["thresholds_ps"])


def test_wide_bin_gives_its_dnl():
    thresholds = np.array([-9.0, -6.0, -3.0, 0.0, 4.5, 7.5, 10.5])
    dt = np.arange(-20, 20.01, 0.1)
    ones = np.sum(dt[:, None] > thresholds[None, :], axis=1)
    result = tdc.tdc_transfer(dt, ones)
    assert result["lsb_ps"] == pytest.approx(19.5 / 6, abs=0.04)
    assert np.argmax(np.abs(result["dnl_lsb"])) == 3
    assert result["dnl_max_lsb"] == pytest.approx(4.5 / (19.5 / 6) - 1, abs=0.05)


def test_narrow_bin_first_or_last_is_found():
    for thresholds, worst in (([-7.5, -6.0, -3.0, 0.0, 3.0, 6.0, 9.0], 0),
                              ([-9.0, -6.0, -3.0, 0.0, 3.0, 6.0, 7.5], 5)):
        dt = np.arange(-20, 20.01, 0.1)
        ones = np.sum(dt[:, None] > np.array(thresholds)[None, :], axis=1)
        result = tdc.tdc_transfer(dt, ones)
        assert np.argmax(np.abs(result["dnl_lsb"])) == worst
        assert result["dnl_lsb"][worst] == pytest.approx(1.5 / 2.75 - 1, abs=0.05)


def test_threshold_places_in_lsb():
    thresholds = np.array([-9.0, -6.0, -3.0, 1.2, 3.0, 6.0, 9.0])
    dt = np.arange(-20, 20.01, 0.1)
    ones = np.sum(dt[:, None] > thresholds[None, :], axis=1)
    result = tdc.tdc_transfer(dt, ones)
    assert result["offset_lsb"] == pytest.approx(0.4, abs=0.03)
    assert np.argmax(np.abs(result["place_error_lsb"])) == 3
    assert result["place_max_lsb"] == pytest.approx(0.4, abs=0.03)


def test_threshold_place_worst_inner_either_side():
    for thresholds, worst, value in (([-9.0, -5.0, -3.0, 0.0, 3.0, 4.8, 9.0], 5, -0.4),
                                     ([-9.0, -4.8, -3.0, 0.0, 3.0, 5.0, 9.0], 1, 0.4)):
        dt = np.arange(-20, 20.01, 0.1)
        ones = np.sum(dt[:, None] > np.array(thresholds)[None, :], axis=1)
        result = tdc.tdc_transfer(dt, ones)
        assert np.argmax(np.abs(result["place_error_lsb"])) == worst
        assert result["place_error_lsb"][worst] == pytest.approx(value, abs=0.03)
        assert result["place_max_lsb"] == pytest.approx(0.4, abs=0.03)
        assert result["offset_lsb"] == pytest.approx(0.0, abs=0.03)


def test_swapped_sign_raises():
    dt = np.arange(-24, 24.01, 0.5)
    with pytest.raises(ValueError):
        tdc.tdc_transfer(dt, 7 - ideal_ones(dt, 3.0, 0.0))


def test_bad_inputs_raise():
    dt = np.arange(-24, 24.01, 0.5)
    ones = ideal_ones(dt, 3.0, 0.0)
    with pytest.raises(ValueError):
        tdc.tdc_transfer([], [])
    with pytest.raises(ValueError):
        tdc.tdc_transfer(dt, ones[:-1])
    with pytest.raises(ValueError):
        tdc.tdc_transfer(dt, ones + 1)
    with pytest.raises(ValueError):
        tdc.tdc_transfer(dt[:20], ones[:20])


def test_phase_errors_take_median_skew():
    stimulus = np.array([-2.0, 3.0, -1.0, 4.0, 0.0])
    measured = stimulus + 0.7 + np.array([0.3, -0.2, 0.0, 0.1, -0.4])
    dt, skew, spread = tdc.phase_errors(stimulus, measured)
    assert skew == pytest.approx(0.7)
    assert spread == pytest.approx(0.4)
    assert np.allclose(dt, stimulus + 0.7)


def test_phase_errors_reject_a_stray_or_missing_edge():
    stimulus = np.array([-2.0, 3.0, -1.0, 4.0, 0.0])
    with pytest.raises(ValueError):
        tdc.phase_errors(stimulus, stimulus + np.array([0.0, 5.0, 0.0, 0.0, 0.0]))
    with pytest.raises(ValueError):
        tdc.phase_errors(stimulus, stimulus[:-1])


# ---------------------------------------------------------------------------
# Early output
# ---------------------------------------------------------------------------

def test_early_right_sign():
    dt = np.arange(-24, 24.01, 0.5)
    ok, zero = tdc.early_check(dt, (dt < -0.3).astype(int), 3.0)
    assert ok == 1
    assert zero == pytest.approx(-0.25, abs=0.01)


def test_early_inverted_or_shifted_fails():
    dt = np.arange(-24, 24.01, 0.5)
    assert tdc.early_check(dt, (dt > 0).astype(int), 3.0)[0] == 0
    assert tdc.early_check(dt, (dt < 2.2).astype(int), 3.0)[0] == 0
    assert tdc.early_check(dt, (dt < -2.2).astype(int), 3.0)[0] == 0


def test_early_bad_inputs_raise():
    dt = np.arange(-24, 24.01, 0.5)
    with pytest.raises(ValueError):
        tdc.early_check(dt, np.ones_like(dt, dtype=int), 3.0)
    with pytest.raises(ValueError):
        tdc.early_check(dt, (dt < 0).astype(int)[:-1], 3.0)
    with pytest.raises(ValueError):
        tdc.early_check(dt, (dt < 0).astype(int), 0.0)


# ---------------------------------------------------------------------------
# Settling margin
# ---------------------------------------------------------------------------

def test_settle_margin_worst_cycle_either_order():
    edges = [0.0, 3200.0, 6400.0]
    assert tdc.settle_margin(edges, [[1650.0, 4860.0]]) == pytest.approx((1540.0, 1650.0))
    assert tdc.settle_margin(edges, [[1700.0], [4800.0]]) == pytest.approx((1500.0, 1600.0))


def test_settle_margin_without_changes_raises():
    with pytest.raises(ValueError):
        tdc.settle_margin([0.0, 3200.0], [[]])
    with pytest.raises(ValueError):
        tdc.settle_margin([0.0], [[100.0]])


# ---------------------------------------------------------------------------
# Waveform helpers
# ---------------------------------------------------------------------------

def test_crossings_direction_and_time():
    time_ps = np.array([0.0, 10.0, 20.0, 30.0, 40.0])
    wave = np.array([0.0, 0.7, 0.7, 0.0, 0.0])
    assert tdc.crossings(time_ps, wave, 0.35) == pytest.approx([5.0])
    assert tdc.crossings(time_ps, wave, 0.35, rising=False) == pytest.approx([25.0])
    with pytest.raises(ValueError):
        tdc.crossings(time_ps, wave[:-1], 0.35)


def test_sweep_steps_cover_span_once():
    steps = tdc.sweep_steps(24.0, 0.5)
    assert steps.size == 97
    assert np.allclose(np.sort(steps), np.arange(-24, 24.01, 0.5))
    assert np.all(np.abs(np.diff(steps)) > 20)


def test_sweep_steps_fine_middle():
    steps = np.sort(tdc.sweep_steps(24.0, 0.5, 14.0, 2.0))
    assert steps.size == 67
    assert np.allclose(np.diff(steps[(steps >= -14) & (steps <= 14)]), 0.5)
    assert np.allclose(steps[:5], [-24, -22, -20, -18, -16])
    with pytest.raises(ValueError):
        tdc.sweep_steps(24.0, 0.0)


def test_read_waves_garbled_raises(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(ref) v(div)\n0 0 0\n1e-12 0.1\n")
    with pytest.raises(ValueError):
        tdc.read_waves(path)
    path.write_text("")
    with pytest.raises(ValueError):
        tdc.read_waves(path)


def test_cycle_codes_read_at_next_edge():
    vdd = 0.7
    time_ps = np.arange(0.0, 4 * 3200.0 + 800.0, 1.0)

    def clock(rises, high_ps=1600.0):
        wave = np.zeros_like(time_ps)
        for rise in rises:
            wave += vdd * np.clip((time_ps - rise) / 10.0, 0, 1)
            wave -= vdd * np.clip((time_ps - rise - high_ps) / 10.0, 0, 1)
        return wave

    ref_rises = 400.0 + 3200.0 * np.arange(4)
    div_rises = ref_rises + np.array([0.0, 0.0, 5.0, 0.0])
    waves = {"time": time_ps, "ref": clock(ref_rises), "div": clock(div_rises)}

    # step 0 (dt = +5 ps) shows four ones, set after the edge it belongs to
    for k, name in enumerate(tdc.OUTPUTS):
        high = (k < 4) if name != "early" else False
        waves[name] = np.where(time_ps > ref_rises[2] + 1650.0, vdd * high, vdd * (name == "early"))
    saved = tdc.WARMUP
    tdc.WARMUP = 2
    try:
        dt, ones, early, bits, rail = tdc.cycle_codes(waves, vdd, 1)
    finally:
        tdc.WARMUP = saved
    assert dt == pytest.approx([5.0], abs=0.01)
    assert list(ones) == [4]
    assert list(early) == [0]
    assert rail < 1e-9


def test_tdc_curve_unknown_corner_raises(tmp_path):
    with pytest.raises(KeyError):
        tdc.tdc_curve("no_such_corner", tmp_path)


def test_deck_takes_the_loop_decks_step_and_options():
    text = tdc.deck([0.0, 1.0], "tt_25c", "", max_step_ps=6, options="abstol=1e-10 klu")
    lines = text.splitlines()
    assert ".options method=trap abstol=1e-10 klu" in lines
    assert next(line for line in lines if line.startswith(".tran")).split()[4] == "6p"
    default = tdc.deck([0.0, 1.0], "tt_25c", "")
    assert next(line for line in default.splitlines() if line.startswith(".tran")).split()[4] == \
        f"{tdc.MAX_STEP_PS:g}p"


def test_deck_drops_the_source_resistors_on_request():
    names = lambda text: {line.split()[0] for line in text.splitlines() if line.strip()}
    direct = names(tdc.deck([0.0], "tt_25c", "", source_ohms=0))
    assert "Rref" not in direct and "Rdiv" not in direct and {"Vrefin", "Vdivin"} <= direct
    default = names(tdc.deck([0.0], "tt_25c", ""))
    assert {"Rref", "Rdiv"} <= default and "Vrefin" not in default


def test_deck_loads_the_load_cells_on_request():
    loaded = [line.split() for line in tdc.deck([0.0], "tt_25c", "", load_farads=0.6e-15).splitlines()
              if line.startswith("Cload")]
    assert [words[1] for words in loaded] == [f"load{k}" for k in range(len(tdc.OUTPUTS))]
    assert all(words[2:] == ["vss", "6e-16"] for words in loaded)
    assert not any(line.startswith("Cload") for line in tdc.deck([0.0], "tt_25c", "").splitlines())


def test_deck_puts_the_input_load_on_the_outputs_in_place_of_the_load_cells():
    lines = [line.split() for line in tdc.deck([0.0], "tt_25c", "", input_farads=0.6e-15).splitlines()]
    caps = {words[1]: words[3] for words in lines if words and words[0].startswith("Cin")}
    assert caps == {name: "6e-16" for name in tdc.OUTPUTS}
    assert not any(words and words[0].startswith(("Xload", "Cload")) for words in lines)
    # the load cells stay where no input load is given
    default = [line.split() for line in tdc.deck([0.0], "tt_25c", "").splitlines()]
    assert sum(1 for words in default if words and words[0].startswith("Xload")) == len(tdc.OUTPUTS)


@pytest.mark.parametrize("farads", [0.0, -1e-15])
def test_deck_refuses_an_input_load_that_is_not_positive(farads):
    with pytest.raises(ValueError):
        tdc.deck([0.0], "tt_25c", "", input_farads=farads)



def test_deck_refuses_a_load_on_cells_it_has_replaced():
    with pytest.raises(ValueError, match="replaces the load cells"):
        tdc.deck([0.0], "tt_25c", "", load_farads=0.6e-15, input_farads=0.6e-15)

def bubbled(low_dt, high_dt):
    """Ideal 3 ps codes offset by 0.25 ps on a 0.5 ps sweep, with two steps' counts swapped."""
    dt = np.arange(-24, 24.01, 0.5)
    ones = ideal_ones(dt, 3.0, 0.25)
    low, high = np.flatnonzero(np.isclose(dt, low_dt))[0], np.flatnonzero(np.isclose(dt, high_dt))[0]
    ones[low], ones[high] = ones[high], ones[low]
    return dt, ones


def test_one_step_bubble_is_read_at_its_midpoint_when_allowed():
    # ones reaches 5 at +3.25 ps; the steps at 3.0 and 3.5 ps swap their counts
    dt, ones = bubbled(3.0, 3.5)
    assert ones[np.isclose(dt, 3.0)] == 5 and ones[np.isclose(dt, 3.5)] == 4
    with pytest.raises(ValueError):
        tdc.tdc_transfer(dt, ones)
    result = tdc.tdc_transfer(dt, ones, overlap_ps=0.5)
    assert result["thresholds_ps"][4] == pytest.approx(3.25, abs=1e-9)
    clean = tdc.tdc_transfer(dt, ideal_ones(dt, 3.0, 0.25))
    assert np.allclose(result["thresholds_ps"], clean["thresholds_ps"])


def test_bubble_wider_than_the_allowance_raises():
    dt, ones = bubbled(2.5, 3.5)
    with pytest.raises(ValueError):
        tdc.tdc_transfer(dt, ones, overlap_ps=0.5)
    assert tdc.tdc_transfer(dt, ones, overlap_ps=1.0)["thresholds_ps"][4] == pytest.approx(3.0, abs=1e-9)
    with pytest.raises(ValueError):
        tdc.tdc_transfer(dt, ideal_ones(dt, 3.0, 0.25), overlap_ps=-0.5)
