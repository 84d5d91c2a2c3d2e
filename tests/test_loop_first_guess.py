# ---------------------------------------------------------------------------
# test_loop_first_guess.py    first preset code from the loaded DCO deck
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from bench import loop, settle

F = 5e9


def linear_dco(f0, code0, kdco):
    return lambda code: f0 + kdco * (code - code0)


# ===========================================================================
# Phase wire of the top
# ===========================================================================

def test_phase_wires_take_the_tops_wire_on_every_phase():
    lines = loop.phase_wires()
    assert sorted(line.split()[1] for line in lines) == sorted(loop.RING_PHASES)
    assert all(line.split()[2:] == ["0", "{cwire}"] for line in lines)


def test_phase_wires_skip_other_nets_and_keep_the_value():
    text = (".subckt kavrel_top ref ph0 vss\nCw1 ref vss {cwire}\nCw2 ph0 vss 2f\n"
            "Cw3 ph3 dclk 1f\n.ends\n")
    assert loop.phase_wires(text) == ["Cw2_top ph0 0 2f"]


def test_phase_wires_refuse_a_netlist_without_the_top():
    with pytest.raises(loop.LoopError):
        loop.phase_wires(".subckt ring a b\n.ends\n")


# ===========================================================================
# Reading
# ===========================================================================

def ring_record(f_hz, stop=12e-9, points=40):
    time_s = np.arange(0, stop, 1 / f_hz / points)
    return time_s, np.sin(2 * np.pi * f_hz * time_s - 0.3)


def test_mirror_frequency_known_answer():
    time_s, dph = ring_record(4.98e9)
    assert loop.mirror_frequency(time_s, dph) == pytest.approx(4.98e9, rel=2e-4)


def test_mirror_frequency_reads_only_after_the_skip():
    time_s, dph = ring_record(5e9)
    dph = np.where(time_s < 4e-9, np.sin(2 * np.pi * 2.5e9 * time_s - 0.3), dph)
    assert loop.mirror_frequency(time_s, dph) == pytest.approx(5e9, rel=2e-3)


def test_mirror_frequency_refuses_a_short_record():
    time_s, dph = ring_record(5e9, stop=5.5e-9)
    with pytest.raises(loop.LoopError):
        loop.mirror_frequency(time_s, dph)


def test_mirror_frequency_refuses_a_garbled_record():
    time_s, dph = ring_record(5e9)
    with pytest.raises(Exception):
        loop.mirror_frequency(time_s[:-5], dph)


# ===========================================================================
# Search
# ===========================================================================

def test_mirror_search_stops_at_a_reading_within_tolerance():
    read = linear_dco(F * (1 + 50e-6), 3449, 0.46e6)
    code, points = loop.mirror_search(read, 3449, 0.46e6)
    assert code == 3449 and len(points) == 1


def test_mirror_search_moves_by_the_gain_share_then_the_secant():
    # 3750 ppm low at 3449; the true gain is 0.80 of the estimate's
    read = linear_dco(F * (1 - 3750e-6), 3449, 0.8 * 0.46e6)
    code, points = loop.mirror_search(read, 3449, 0.46e6)
    first = 3449 + round(3750e-6 * F / (settle.GAIN_SHARE * 0.46e6))
    assert [c for c, _ in points] == [3449, first]
    assert code == 3449 + round(3750e-6 * F / (0.8 * 0.46e6))


def test_mirror_search_moves_the_right_way_from_a_fast_reading():
    read = linear_dco(F * (1 + 2000e-6), 5030, 0.3e6)
    code, points = loop.mirror_search(read, 5030, 0.3e6)
    assert points[1][0] == 5030 - round(2000e-6 * F / (settle.GAIN_SHARE * 0.3e6))
    assert code == points[-1][0] and abs(read(code) / F - 1) <= loop.MIRROR_TOL


@pytest.mark.parametrize("bad", [float("nan"), 0.0, -5e9, None])
def test_mirror_search_refuses_a_reading_that_is_not_a_frequency(bad):
    with pytest.raises(loop.LoopError):
        loop.mirror_search(lambda code: bad, 3449, 0.46e6)


def test_mirror_search_passes_a_failed_reading_on():
    def read(code):
        raise loop.LoopError("deck stopped")
    with pytest.raises(loop.LoopError, match="deck stopped"):
        loop.mirror_search(read, 3449, 0.46e6)


def test_mirror_search_refuses_a_code_outside_the_range():
    with pytest.raises(loop.LoopError):
        loop.mirror_search(linear_dco(F, 0, 1e6), loop.registers.CODE_HIGH + 1, 1e6)
