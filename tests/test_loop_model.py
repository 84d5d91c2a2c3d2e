# -----------------------------------------------------------------------------
# test_loop_model.py    edge-by-edge loop against measurements and z-domain
# -----------------------------------------------------------------------------
import numpy as np
import pytest

from model import jitter, loop, measure, zdomain

F_DCO     = 5e9
K_DCO     = 1.5e6
LOCK_CODE = 5000.37
N_DIV     = 16

DESIGN = dict(alpha=0.197, beta=0.0095)

# DCO gain at tt_25c in Hz a fine code, and the corners' TDC LSB and loop gain
# when the gains are set from a nominal 3 ps
K_DCO_TT = 0.536e6
CORNERS  = {"ff_m40c": (1.83e-12, 1.64), "ss_125c": (4.75e-12, 0.63)}


def design_run(phase_error=20e-12, lsb=3e-12, cycles=80, preset=round(LOCK_CODE), **options):
    kp, ki = loop.pi_gains(**DESIGN, k_dco=K_DCO, f_dco=F_DCO, lsb=lsb)
    dco = loop.linear_dco(F_DCO, K_DCO, LOCK_CODE)
    return loop.simulate(dco, N_DIV, preset, kp, ki, cycles=cycles,
                         phase_error=phase_error, lsb=lsb, **options)


def register_run(lsb, loop_gain=1.0, phase_error=20e-12, preset_error_ppm=0.0, cycles=100,
                 **options):
    kp, ki = loop.register_gains(DESIGN["alpha"] * loop_gain, DESIGN["beta"] * loop_gain,
                                 K_DCO_TT, F_DCO, lsb)
    return loop.phase_step(K_DCO_TT, lsb, kp, ki, phase_error, preset_error_ppm,
                           cycles=cycles, **options)


def lock_cycle(run):
    """First cycle after which the TDC stays within 1 LSB to the end, at least 32 cycles."""
    return measure.lock_cycles(run.e_lsb, tolerance=1, hold_cycles=32)


def supply_step(step, cycle=40):
    return lambda k: step if k >= cycle else 0.0


# -----------------------------------------------------------------------------
# Normalisation
# -----------------------------------------------------------------------------

def test_code_gain():
    # 1.5 MHz a code for 3.2 ns moves a 5 GHz edge by 0.96 ps, 0.32 of 3 ps
    assert loop.code_gain(K_DCO, F_DCO, 3e-12) == pytest.approx(0.32)
    assert loop.pi_gains(**DESIGN, k_dco=K_DCO, f_dco=F_DCO, lsb=3e-12) == \
        pytest.approx((0.615625, 0.0296875))


def test_register_gains_at_tt():
    # kp = 1.724 and ki = 0.0831 round to (28, 10) and (21, 6)
    assert loop.register_gains(**DESIGN, k_dco=K_DCO_TT, f_dco=F_DCO, lsb=3e-12) == \
        (1.75, 0.08203125)


# -----------------------------------------------------------------------------
# Lock from a 20 ps step
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("phase_error", [20e-12, -20e-12])
@pytest.mark.parametrize("lsb", [2e-12, 3e-12, 4.75e-12])
def test_step_locks_within_40_cycles(phase_error, lsb):
    run = register_run(lsb, phase_error=phase_error)
    assert run.saturated[0]
    assert np.sign(run.e_lsb[0]) == np.sign(phase_error)

    lock = lock_cycle(run)
    assert lock <= 40
    assert measure.tdc_hold(run.e_lsb, lock) <= 1


@pytest.mark.parametrize("preset_error_ppm", [200, -200])
@pytest.mark.parametrize("phase_error", [20e-12, -20e-12])
def test_step_with_preset_error_locks_within_40_cycles(phase_error, preset_error_ppm):
    assert lock_cycle(register_run(2e-12, phase_error=phase_error,
                                   preset_error_ppm=preset_error_ppm)) <= 40


def test_design_gains_step_locks_within_40_cycles():
    run = design_run(lsb=4.5e-12)
    assert lock_cycle(run) <= 40


def test_first_divided_edge_is_the_preset_error():
    run = design_run(cycles=4)
    assert run.dt[0] == pytest.approx(20e-12, abs=1e-18)
    assert run.e_lsb[0] == 3.5


# -----------------------------------------------------------------------------
# Frequency errors beyond the proportional reach
# -----------------------------------------------------------------------------

# 1500 ppm is 14 fine codes at tt, against about 6 that kp reaches while saturated

@pytest.mark.parametrize("preset_error_ppm", [1500, -1500])
@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_preset_error_pulls_in(corner, preset_error_ppm):
    lsb, loop_gain = CORNERS[corner]
    run = register_run(lsb, loop_gain, phase_error=0.0, preset_error_ppm=preset_error_ppm,
                       cycles=240)
    assert lock_cycle(run) <= 200
    assert np.max(np.abs(run.dt)) < 120e-12


@pytest.mark.parametrize("step", [0.01, -0.01])
@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_supply_step_in_lock_returns(corner, step):
    lsb, loop_gain = CORNERS[corner]
    run = register_run(lsb, loop_gain, phase_error=0.0, cycles=240,
                       supply=supply_step(step), sensitivity=0.15)
    assert np.max(np.abs(run.e_lsb[:40])) <= 1
    assert run.saturated[40:60].any()
    assert np.sign(run.e_lsb[45]) == np.sign(-step)

    assert lock_cycle(run) <= 200
    assert np.max(np.abs(run.dt)) < 120e-12


def test_held_integrator_runs_away():
    # A persistence longer than the run holds every saturated cycle, as the
    # acquired filter once did. kp = 1.75 reaches 6.125 codes at 3.5 LSB and
    # the first two samples took the integrator down 0.164 codes, so the edge
    # runs off at 1500 - 674 ppm of 3.2 ns a cycle.
    run = register_run(3e-12, phase_error=0.0, preset_error_ppm=1500, cycles=120,
                       persistence=1000)
    assert np.all(run.saturated[20:])
    assert np.all(run.integrator[2:] == run.integrator[2])
    assert run.integrator[2] == pytest.approx(5000 - 2 * 0.08203125)

    pull = (6.125 + 5000 - run.integrator[2]) * K_DCO_TT / F_DCO
    assert (run.dt[-1] - run.dt[60]) / 59 == pytest.approx(-(1500e-6 - pull) * 3.2e-9, rel=0.005)


# -----------------------------------------------------------------------------
# Coarse and fine split in lock
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("lock_offset", [0.5, 1.1, 5.5, 8.0, 13.2, 13.9])
def test_locked_loop_toggles_no_coarse_line(lock_offset):
    # preset 5000 is coarse 624 with 8 fine lines on, so the lock code sits
    # lock_offset fine codes above 624 columns
    kp, ki = loop.register_gains(**DESIGN, k_dco=K_DCO_TT, f_dco=F_DCO, lsb=3e-12)
    dco = loop.linear_dco(F_DCO, K_DCO_TT, 8 * 624 + lock_offset)
    run = loop.simulate(dco, N_DIV, 5000, kp, ki, cycles=600, phase_error=0.0)

    moves = np.flatnonzero(np.diff(run.coarse))
    assert len(moves) <= 1
    assert np.all(moves < 64)
    assert np.all(run.fine >= 0) and np.all(run.fine <= 15)
    assert np.array_equal(run.code, 8 * run.coarse + run.fine)

    lock = lock_cycle(run)
    assert len(set(run.fine[lock:])) >= 2


@pytest.mark.parametrize("phase_error", [20e-12, -20e-12])
@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_coarse_settles_after_lock(corner, phase_error):
    lsb, loop_gain = CORNERS[corner]
    run = register_run(lsb, loop_gain, phase_error=phase_error, cycles=200)
    lock = lock_cycle(run)
    assert len(set(run.coarse[lock + 32:])) == 1


# -----------------------------------------------------------------------------
# Small-signal agreement with the z-domain loop
# -----------------------------------------------------------------------------

# preset at the exact lock code, so the phase step is the only input

def test_step_response_matches_zdomain():
    run = design_run(cycles=60, preset=LOCK_CODE, ideal_tdc=True, dsm=False)
    response = zdomain.step_response(**DESIGN, cycles=60)
    assert np.max(np.abs(run.dt / 20e-12 - response)) < 0.02


def test_step_response_matches_exact_pole_form():
    run = design_run(cycles=60, preset=LOCK_CODE, ideal_tdc=True, dsm=False)
    response = zdomain.step_response(**DESIGN, cycles=60, pole="step")
    assert np.max(np.abs(run.dt / 20e-12 - response)) < 0.002


# -----------------------------------------------------------------------------
# Latency
# -----------------------------------------------------------------------------

def test_one_cycle_of_latency():
    run = design_run(cycles=4, ideal_tdc=True, dsm=False)
    assert run.code[0] == round(LOCK_CODE)
    assert run.code[1] > run.code[0]
    assert run.dt[1] - run.dt[0] == pytest.approx(0.37 * K_DCO / F_DCO * 3.2e-9, rel=0.01)
    assert run.dt[2] < run.dt[1]


# -----------------------------------------------------------------------------
# Plant
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("dt, e, saturated", [
    (0.5e-12, 0.5, False),
    (-0.5e-12, -0.5, False),
    (2.2e-12, 2.5, False),
    (-2.2e-12, -2.5, False),
    (3.2e-12, 3.5, True),
    (-3.2e-12, -3.5, True),
])
def test_tdc_thresholds(dt, e, saturated):
    assert loop.Tdc(lsb=1e-12).sample(dt) == (e, saturated)


def test_tdc_lines():
    tdc = loop.Tdc(lsb=1e-12)
    assert tdc.lines(2.2e-12) == (0b0111111, 0)
    assert tdc.lines(-2.2e-12) == (0b0000001, 1)
    assert tdc.lines(-9e-12) == (0, 1)


def test_supply_moves_the_dco():
    dco = loop.linear_dco(F_DCO, K_DCO, 5000)
    assert loop.dco_frequency(dco, 5000, 0.01, 0.15) == pytest.approx(F_DCO * 1.0015)
    assert loop.dco_frequency(dco, 5002, -0.01, 0.15) == pytest.approx((F_DCO + 3e6) * 0.9985)


def test_plant_edge_follows_frequency():
    # 1000 ppm fast with no pole moves the divided edge 3.2 ps earlier a
    # cycle, and a code applies from the next reference edge
    dco = loop.linear_dco(F_DCO, K_DCO, 5000)
    fast = 5000 + F_DCO * 1e-3 / K_DCO
    plant = loop.Plant(dco, N_DIV, fast, phase_error=-10e-12, f_pole=None)
    dt = [plant.edge_error()]
    for code in (fast, 5000, 5000):
        plant.advance(code)
        dt.append(plant.edge_error())
    assert dt[0] == pytest.approx(-10e-12, abs=1e-18)
    assert dt[1] == pytest.approx(-10e-12 - 3.2e-12 / 1.001, abs=1e-16)
    assert dt[2] == pytest.approx(-10e-12 - 2 * 3.2e-12 / 1.001, abs=1e-16)

    # edge 2 came 16.4 ps before the slower cycle began
    assert dt[3] == pytest.approx(dt[2] - 16.4e-12 * 1e-3, abs=1e-16)


# -----------------------------------------------------------------------------
# SSA start
# -----------------------------------------------------------------------------

def test_ssa_factor_with_vg_held_settled_and_high():
    ssa = loop.SsaStart(start=0.02, settling=1e-6, share=0.08, slope=0.04)
    assert ssa.factor() == 1.0
    ssa.advance(0, 3.2e-9)
    assert ssa.factor() == pytest.approx(1.08)

    # 20 mV high: the shunt takes 0.08 * e^0.5 of the current
    ssa.advance(1, 3.2e-9)
    assert ssa.factor() == pytest.approx(1.08 - 0.08 * np.exp(0.5))

    # 20 mV low: the shunt takes 0.08 * e^-0.5
    ssa.kick(-0.04)
    assert ssa.factor() == pytest.approx(1.08 - 0.08 * np.exp(-0.5))


def test_ssa_departure_decays_after_the_enable_rises():
    ssa = loop.SsaStart(start=0.05, settling=1e-6)
    ssa.advance(0, 1e-6)
    ssa.advance(1, 1e-6)
    assert ssa.departure == 0.05
    ssa.advance(1, 0.5e-6)
    assert ssa.departure == pytest.approx(0.05 * np.exp(-0.5))
    ssa.advance(1, 2e-6)
    assert ssa.departure == pytest.approx(0.05 * np.exp(-2.5))

    # the enable dropped and raised again restarts from the start departure
    ssa.advance(0, 3.2e-9)
    ssa.advance(1, 3.2e-9)
    assert ssa.departure == 0.05


def test_ssa_stalls_the_ring_while_vg_is_far_too_high():
    ssa = loop.SsaStart(start=0.3, settling=np.inf, share=0.08, slope=0.04)
    ssa.advance(0, 3.2e-9)
    for _ in range(1000):
        ssa.advance(1, 3.2e-9)
    assert ssa.departure == 0.3 and ssa.factor() == 0.0

    # the ring stops where the shunt would take all of it
    edge = 0.04 * np.log(1.08 / 0.08)
    for kick, low, high in ((edge + 1e-4, 0.0, 0.0), (edge - 1e-3, 0.02, 0.03)):
        ssa = loop.SsaStart(settling=1.0)
        ssa.kick(kick)
        assert low <= ssa.factor() <= high


def test_ssa_refuses_bad_settings_and_a_kick_while_held():
    for settings in (dict(settling=0), dict(settling=-1e-6), dict(share=0), dict(slope=float("nan")),
                     dict(start=float("inf")), dict(start=None)):
        with pytest.raises(loop.ModelError):
            loop.SsaStart(**settings)
    ssa = loop.SsaStart()
    ssa.advance(0, 3.2e-9)
    with pytest.raises(loop.ModelError):
        ssa.kick(0.1)


# -----------------------------------------------------------------------------
# Loop filter
# -----------------------------------------------------------------------------

def test_unsaturated_error_integrates():
    loop_filter = loop.LoopFilter(kp=0.5, ki=0.125, preset_integrator=4000)
    assert loop_filter.update(2.5, False) == (4000 + 0.3125 + 1.25) * loop.SCALE
    assert loop_filter.integrator == 4000.3125
    assert loop_filter.update(-0.5, False) == (4000.25 - 0.25) * loop.SCALE


def test_saturation_integrates_after_persistence():
    loop_filter = loop.LoopFilter(kp=0.5, ki=0.125, preset_integrator=4000, persistence=3)
    outputs = [loop_filter.update(3.5, True) / loop.SCALE for _ in range(4)]
    assert outputs == [4001.75, 4001.75, 4001.75 + 0.4375, 4001.75 + 0.875]

    # a change of sign starts the count again
    assert loop_filter.update(-3.5, True) / loop.SCALE == 4000.875 - 1.75
    assert loop_filter.update(-3.5, True) / loop.SCALE == 4000.875 - 1.75
    assert loop_filter.integrator == 4000.875

    # so does a linear sample
    loop_filter.update(3.5, True)
    loop_filter.update(0.5, False)
    assert loop_filter.update(3.5, True) / loop.SCALE == 4000.9375 + 1.75


def test_integrator_holds_at_both_clamps():
    top = loop.LoopFilter(kp=0.5, ki=1.0, preset_integrator=8197)
    assert top.update(2.5, False) == 8198 * loop.SCALE
    assert top.integrator == 8197
    assert top.update(2.5, False) == 8198 * loop.SCALE
    assert top.integrator == 8197
    assert top.update(-2.5, False) == (8194.5 - 1.25) * loop.SCALE

    bottom = loop.LoopFilter(kp=0.5, ki=1.0, preset_integrator=2)
    assert bottom.update(-2.5, False) == 1 * loop.SCALE
    assert bottom.integrator == 2
    assert bottom.update(-0.5, False) == 1.25 * loop.SCALE
    assert bottom.integrator == 1.5
    assert bottom.update(-1.5, False) == 1 * loop.SCALE
    assert bottom.integrator == 1.5


def test_integrator_clamped_without_wrapping():
    loop_filter = loop.LoopFilter(kp=2.0 ** -10, ki=62.0, preset_integrator=4000)
    words = [loop_filter.update(2.5, False) for _ in range(40)]
    assert max(words) == 8198 * loop.SCALE and words == sorted(words)
    words = [loop_filter.update(-2.5, False) for _ in range(80)]
    assert min(words) == 1 * loop.SCALE and words == sorted(words, reverse=True)


def test_refused_filter_settings():
    with pytest.raises(loop.ModelError):
        loop.LoopFilter(kp=1.0, ki=0.1, preset_integrator=4000, persistence=0)
    with pytest.raises(loop.ModelError):
        loop.LoopFilter(kp=1.0, ki=0.1, preset_integrator=4000, persistence=2.5)


# -----------------------------------------------------------------------------
# Modulator on the fine bank
# -----------------------------------------------------------------------------

def test_preset_split():
    assert loop.Modulator(5887).load(5887) == 5887
    modulator = loop.Modulator(5887)
    assert (modulator.coarse, modulator.fine) == (735, 7)
    modulator = loop.Modulator(5882)
    assert (modulator.coarse, modulator.fine) == (734, 10)


def test_dsm_mean_and_window():
    word = round(5000.37 * loop.SCALE)
    modulator = loop.Modulator(5000)
    codes = np.array([modulator.update(word) for _ in range(1000)])
    assert codes.mean() == pytest.approx(5000.37, abs=0.005)
    assert set(codes) <= set(range(4999, 5003))
    assert modulator.coarse == 624

    # the twice-summed error is the quantizer's last error, under one code
    shaped = np.cumsum(np.cumsum(codes - word / loop.SCALE))
    assert np.max(np.abs(shaped)) < 1
    assert len(set(codes)) >= 3


def test_coarse_moves_by_one_with_hysteresis():
    # coarse 624 is code 4992: up at 4992 + 14, back at 5000 + 1
    modulator = loop.Modulator(5000)
    ramp = np.r_[np.arange(5000, 5008, 0.0625), np.arange(5008, 5001, -0.0625)]
    coarse = []
    for y in ramp:
        modulator.update(round(y * loop.SCALE))
        coarse.append(modulator.coarse)

    assert coarse[0] == 624 and coarse[-1] == 625
    assert np.flatnonzero(np.diff(coarse)).tolist() == [95]
    assert ramp[95] == 5006 - 0.0625

    modulator.update(round(5001 * loop.SCALE))
    assert modulator.coarse == 625
    modulator.update(round(5000.9375 * loop.SCALE))
    assert modulator.coarse == 624

    # a departure of more than a column recentres in one step
    modulator.update(round(5030 * loop.SCALE))
    assert modulator.coarse == (5030 - 3) // 8


def test_code_never_wraps():
    modulator = loop.Modulator(8168)
    top = [modulator.update(8198 * loop.SCALE) for _ in range(64)]
    assert max(top) == 8198 and min(top) >= 8196
    assert modulator.coarse == 1023

    bottom = [modulator.update(1 * loop.SCALE) for _ in range(64)]
    assert min(bottom) == 1 and max(bottom) <= 8198
    assert bottom[8:] == [1] * 56

    near_bottom = [modulator.update(round(1.25 * loop.SCALE)) for _ in range(64)]
    assert min(near_bottom) == 1 and max(near_bottom) <= 4


def test_refused_settings():
    dco = loop.linear_dco(F_DCO, K_DCO, LOCK_CODE)
    with pytest.raises(loop.ModelError):
        loop.simulate(dco, 17, 5000, 0.6, 0.03)
    with pytest.raises(loop.ModelError):
        loop.simulate(dco, 16, 5000.5, 0.6, 0.03)
    with pytest.raises(loop.ModelError):
        loop.Tdc(thresholds=[3, 2, 1, 0, -1, -2, -3])


# -----------------------------------------------------------------------------
# Supply ripple, edge by edge
# -----------------------------------------------------------------------------

# ss_m40c: K_DCO 0.522 MHz a fine code, TDC LSB 3.41 ps, 5 mV peaks on 0.665 V
K_DCO_SS  = 0.522e6
LSB_SS    = 3.41e-12
RIPPLE_U  = 0.005 / 0.665 * 100
WINDOW    = slice(loop.RIPPLE_FIRST, loop.RIPPLE_CYCLES)


def ripple_run(a, b, linear=False, lsb=LSB_SS):
    kp, ki = loop.register_gains(**DESIGN, k_dco=K_DCO_SS, f_dco=F_DCO, lsb=lsb)
    supply = jitter.ripple_supply(a, b, RIPPLE_U, 1e6, loop.T_REF)
    options = {"ideal_tdc": True, "dsm": False} if linear else {}
    return loop.ripple_edges(K_DCO_SS, 3061, kp, ki, supply, lsb=lsb, **options)


def ripple_rms(run):
    return jitter.edge_jitter(run.dt, loop.RIPPLE_FIRST, loop.RIPPLE_CYCLES)[0]


def linear_ripple(a, lsb=LSB_SS):
    """|E(1 MHz)| times the open-loop edge swing of a linear response, rms."""
    kp, ki = loop.register_gains(**DESIGN, k_dco=K_DCO_SS, f_dco=F_DCO, lsb=lsb)
    gain = loop.code_gain(K_DCO_SS, F_DCO, lsb)
    error = abs(zdomain.error_transfer(1e6, kp * gain, ki * gain))
    return abs(a) * RIPPLE_U / 100 / (2 * np.pi * 1e6) * error / np.sqrt(2)


def test_linear_ripple_matches_the_error_transfer():
    run = ripple_run(0.15, 0.0, linear=True)
    assert ripple_rms(run) == pytest.approx(linear_ripple(0.15), rel=0.02)
    assert linear_ripple(0.15) == pytest.approx(5.13e-12, rel=0.01)


def test_linear_ripple_through_the_tdc_and_modulator_stays_near_the_error_transfer():
    # the 7-level TDC and the modulator move the figure by up to about 10 % here
    run = ripple_run(0.15, 0.0)
    assert not run.saturated[WINDOW].any()
    assert ripple_rms(run) == pytest.approx(linear_ripple(0.15), rel=0.1)


def test_twice_the_linear_term_gives_twice_the_jitter():
    once, twice = ripple_rms(ripple_run(0.08, 0.0, linear=True)), ripple_rms(ripple_run(0.16, 0.0, linear=True))
    assert twice / once == pytest.approx(2.0, rel=0.01)


def test_a_pure_square_term_is_rectified_to_twice_the_ripple_rate():
    run = ripple_run(0.0, -0.4, linear=True)
    dt = run.dt[WINDOW]

    # 5000 cycles are 16 ripple periods: 1 MHz is bin 16, 2 MHz bin 32
    spectrum = np.abs(np.fft.rfft(dt - dt.mean()))
    assert np.argmax(spectrum) == 32
    assert spectrum[16] < 1e-3 * spectrum[32]

    # the mean frequency falls by 0.4 u^2 / 2 %, which the integrator makes up
    shift = 0.4 * RIPPLE_U ** 2 / 2 / 100 * F_DCO / K_DCO_SS
    assert np.mean(run.integrator[WINDOW]) - 3061 == pytest.approx(shift, rel=0.02)


def test_ripple_of_the_cold_slow_corner_saturates_the_tdc():
    # a hand run of model.loop.phase_step with these terms gave 129 ps rms,
    # the TDC saturated in 4758 of 5000 cycles, and 2.7 ps for a alone
    run = ripple_run(-0.0765, -0.4235)
    assert ripple_rms(run) == pytest.approx(129e-12, rel=0.05)
    assert np.sum(run.saturated[WINDOW]) == pytest.approx(4758, abs=100)
    assert ripple_rms(ripple_run(-0.0765, 0.0)) == pytest.approx(2.7e-12, rel=0.05)


def test_slipping_loop_keeps_its_whole_edge_error():
    # shunt off: the edges slip past a reference period, and nothing wraps them
    run = ripple_run(2.49, 0.0)
    rms, mean, departure = jitter.edge_jitter(run.dt, loop.RIPPLE_FIRST, loop.RIPPLE_CYCLES)
    assert departure > loop.T_REF
    assert rms > 1e-9


def test_ripple_edges_refuse_a_supply_that_is_not_a_function():
    kp, ki = loop.register_gains(**DESIGN, k_dco=K_DCO_SS, f_dco=F_DCO, lsb=LSB_SS)
    with pytest.raises(loop.ModelError):
        loop.ripple_edges(K_DCO_SS, 3061, kp, ki, [0.0] * 6000, lsb=LSB_SS)
