# ---------------------------------------------------------------------------
# test_loop_bench.py    loop bench measurements and top netlist
# ---------------------------------------------------------------------------
import re

import numpy as np
import pytest

from bench import loop, spice
from model import measure

T = loop.T_REF


# ===========================================================================
# Loop gain
# ===========================================================================

def test_loop_gain_known_answer():
    # 16 * 1 MHz / (5 GHz)^2 / 3 ps = 0.21333 LSB a fine code a cycle
    assert loop.loop_gain_lsb(1e6, 5e9, 16, 3e-12) == pytest.approx(0.213333, rel=1e-5)


def test_loop_gain_scales_inversely_with_lsb():
    assert loop.loop_gain_lsb(1e6, 5e9, 16, 1.5e-12) == pytest.approx(2 * loop.loop_gain_lsb(1e6, 5e9, 16, 3e-12))


@pytest.mark.parametrize("bad", [0, -1e6, float("nan"), None, "1e6"])
def test_loop_gain_refuses_bad_gain(bad):
    with pytest.raises(loop.LoopError):
        loop.loop_gain_lsb(bad, 5e9, 16, 3e-12)


def test_gains_are_alpha_and_beta_over_k():
    kp, ki = loop.loop_gains(0.5)
    assert kp == pytest.approx(0.394)
    assert ki == pytest.approx(0.019)


def test_gains_refuse_zero():
    with pytest.raises(loop.LoopError):
        loop.loop_gains(0.0)


def test_preset_holds_code_and_integrator():
    parameters = loop.preset(band=2, code=4000, kp=0.4, ki=0.02)
    assert parameters["PRESET_CODE"] == 4000
    assert parameters["PRESET_INTEGRATOR"] == 4000 * 2 ** 15
    assert parameters["BAND"] == 2
    assert parameters["N"] == 16


def test_preset_integrator_carries_a_fraction():
    parameters = loop.preset(band=1, code=4000, kp=0.4, ki=0.02, integrator=4000.25)
    assert parameters["PRESET_CODE"] == 4000
    assert parameters["PRESET_INTEGRATOR"] == 4000 * 2 ** 15 + 2 ** 13


def test_register_gains_round_to_the_mantissa():
    kp, ki = loop.register_gains(0.394, 0.019)
    assert kp == pytest.approx(0.394, rel=0.035)
    assert ki == pytest.approx(0.019, rel=0.035)
    assert kp / ki == pytest.approx(0.394 / 0.019, rel=0.07)


def test_lsb_from_thresholds():
    assert loop.lsb_from_thresholds([-9e-12, -6e-12, -3e-12, 0, 3e-12, 6e-12, 9.6e-12]) == pytest.approx(3.1e-12)


@pytest.mark.parametrize("bad", [[0, 1, 2], [3, 2, 1, 0, -1, -2, -3], None, [0, 1, 2, 3, 4, 5, float("nan")]])
def test_lsb_refuses_bad_thresholds(bad):
    with pytest.raises((loop.LoopError, measure.MeasurementError)):
        loop.lsb_from_thresholds(bad)


# ===========================================================================
# Netlist
# ===========================================================================

NETLIST = """
.subckt inv a y vdd vss
Nn y a vss vss nmos_rvt l=20n nfin=2
Np y a vdd vdd pmos_rvt l=20n nfin=2
.ends
.subckt pair a y vdd vss
X1 a m vdd vss inv
X2 m y vdd vss inv
Cw m vss {cwire}
.ends
.subckt kavrel_top a y vdd vss
X1 a b vdd vss pair
X2 b c vdd vss pair
X3 c y vdd vss inv
.ends
"""


def test_transistor_count_follows_hierarchy():
    assert loop.transistor_count(NETLIST) == 2 * 4 + 2


def test_transistor_count_refuses_unknown_child():
    with pytest.raises(loop.LoopError):
        loop.transistor_count(NETLIST.replace("X3 c y vdd vss inv", "X3 c y vdd vss nand"))


def test_drop_subckt_removes_one_definition():
    text = loop.drop_subckt(NETLIST, "pair")
    assert loop.subckt_names(text) == {"inv", "kavrel_top"}


def test_drop_subckt_refuses_absent_name():
    with pytest.raises(loop.LoopError):
        loop.drop_subckt(NETLIST, "ring")


def test_unknown_group_is_refused():
    with pytest.raises(loop.LoopError):
        loop.parse_groups("dco,mixer")
    assert loop.parse_groups("dco, divider") == {"dco", "divider"}


def subckt_ports(text, name):
    match = re.search(rf"^\.subckt\s+{name}\s(.*?)\n(?!\+)", text, re.I | re.M | re.S)
    words = match.group(1).replace("+", " ").split()
    return [w for w in words[:words.index("params:")] if "=" not in w] if "params:" in words else \
        [w for w in words if "=" not in w]


BLOCKS = ("ring", "dcr", "shunt", "ssa", "divider", "pfd_tdc", "acbuf", "phase_mux")


@pytest.mark.parametrize("block", BLOCKS)
def test_stand_in_ports_match_the_block(block):
    transistor = loop.ROOT / "spice" / f"{block}.sp"
    if not transistor.exists():
        pytest.skip(f"spice/{block}.sp is not in the tree")
    assert subckt_ports((loop.BEHAV_DIR / f"{block}.sp").read_text(), block) == \
        subckt_ports(transistor.read_text(), block)


def test_top_instances_match_block_ports():
    top = re.sub(r"\n\+", " ", loop.TOP.read_text())
    for block in BLOCKS:
        ports = subckt_ports((loop.BEHAV_DIR / f"{block}.sp").read_text(), block)
        instances = [line.split() for line in top.splitlines() if line.split() and line.split()[-1] == block]
        assert instances, f"no {block} in the top"
        for words in instances:
            assert len(words) - 2 == len(ports), f"{words[0]} has {len(words) - 2} nets for {len(ports)} ports"


def test_every_phase_carries_the_same_load():
    top = re.sub(r"\n\+", " ", loop.TOP.read_text())
    for k in range(8):
        users = sorted(line.split()[0] for line in top.splitlines()
                       if line.startswith("X") and f" ph{k} " in f" {line} ")
        assert users == sorted(["Xring", "Xmux_clk", "Xmux_strobe", f"Xbuf_ph{k}"])


TOP_CASE = """\
.subckt kavrel_top refin clk vdd vss
+ div
Xbuf_a  pha  aclk   vdd  vss  acbuf
Xbuf_b  phb  spare  vdd  vss  acbuf  $ feeds nothing
Xbuf_c  phc  clk    vdd  vss  acbuf
Xdiv    aclk div    vdd  vss  divider
Xinv    refin inner vdd  vss  INVx1_ASAP7_75t_R
.ends
"""


def test_spare_outputs_are_the_buffer_outputs_nothing_takes():
    # aclk feeds the divider and clk is a port, so only the middle buffer is spare
    assert loop.spare_outputs(TOP_CASE) == ["spare"]
    # a kit cell's unused output is not a phase buffer's
    assert "inner" not in loop.spare_outputs(TOP_CASE)


def test_spare_outputs_of_the_top_are_the_seven_dummy_phases():
    assert loop.spare_outputs() == [f"dummy{k}" for k in range(1, 8)]


def test_spare_outputs_refuse_a_netlist_without_the_top():
    with pytest.raises(loop.LoopError):
        loop.spare_outputs(TOP_CASE.replace("kavrel_top", "other_top"))


def test_deck_loads_every_spare_phase_output():
    lines = [line.split() for line in held_deck(None).splitlines() if line.startswith("Cspare")]
    assert sorted(words[1] for words in lines) == sorted(f"xtop.dummy{k}" for k in range(1, 8))
    assert all(words[2:] == ["0", f"{loop.INPUT_LOAD:g}"] for words in lines)
    assert 0.3e-15 < loop.INPUT_LOAD < 1.2e-15


# ===========================================================================
# Start
# ===========================================================================

def test_field_nets_cover_the_output_vector():
    nets = loop.field_nets()
    assert sorted(nets) == list(range(loop.DOUT_BITS))
    assert nets[0] == "row0"
    assert nets[loop.DOUT_BITS - 1] == "done"


def test_interface_ic_follows_the_cells():
    levels = {net: 0 for net in loop.field_nets().values()}
    levels.update(row0=1, band1=1)
    text = loop.interface_ic(levels, 0.7)
    values = dict(item[2:].split(")=") for item in text.split())
    assert float(values["xtop.row_n0"]) == 0        # inverted by INVx1
    assert float(values["xtop.row_n1"]) == 0.7
    assert float(values["xtop.band_b1"]) == 0.7     # kept by BUFx2
    assert float(values["xtop.band_b0"]) == 0
    # the lines themselves are held by their sources, never by an .ic
    assert "row0" not in values and "row0_d" not in values and "done_d" not in values


def test_ref_pwl_keeps_half_a_gap_high():
    text = loop.ref_pwl([1e-9, 1e-9 + loop.T_REF, 1e-9 + 2.5 * loop.T_REF])
    points = [float(word) for word in text[4:-1].replace("{vdd}", "1").split()]
    times = points[0::2]
    assert times == sorted(times)
    assert times[1] == pytest.approx(1e-9)
    assert times[3] - times[2] == pytest.approx(loop.T_REF / 2 - loop.EDGE)
    assert times[7] - times[6] == pytest.approx(loop.T_REF / 2 - loop.EDGE)


def test_ref_source_is_the_pwl_as_a_function_of_time():
    edges = [1e-9, 1e-9 + loop.T_REF]
    text = loop.ref_source(edges, 0.7)
    assert text.startswith("pwl(time, 0, 0, 1.000000e-09, 0, 1.020000e-09, 0.7, ")
    values = [float(word) for word in text[len("pwl(time, "):-1].split(", ")]
    pwl = loop.ref_pwl(edges).replace("{vdd}", "0.7")[len("pwl("):-1].split()
    # a B source's pwl goes on along its end segments, so a flat point at 1 s ends it
    assert values[:-2] == [float(word) for word in pwl]
    assert values[-2:] == [1, 0]
    # the second edge falls half a period after it rises
    assert values[-6] == pytest.approx(1e-9 + 1.5 * loop.T_REF)
    assert values[-3] == 0


def test_ref_source_takes_another_argument():
    text = loop.ref_source([1e-9, 1e-9 + loop.T_REF], 0.7, argument="time - 2e-9")
    assert text.startswith("pwl(time - 2e-9, 0, 0, 1.000000e-09, 0, ")


@pytest.mark.parametrize("vdd", [0, -0.7, None])
def test_ref_source_refuses_a_bad_supply(vdd):
    with pytest.raises(loop.LoopError):
        loop.ref_source([1e-9, 1e-9 + loop.T_REF], vdd)


def test_deck_drives_the_reference_without_breakpoints():
    lines = {line.split()[0]: line for line in held_deck(None).splitlines() if line.strip()}
    assert "Vref" not in lines and "Vrst" not in lines
    held, closed = lines["Bref"].split(" + (1 - v(ref_select)) * ")
    assert held.startswith("Bref     refin  0  V = v(ref_select) * pwl(time, 0, 0, 1.000000e-09, 0, 1.020000e-09, 0.7,")
    # the closed train starts at its origin once moved by v(ref_move) nanoseconds
    assert closed.startswith(f"pwl(time - 1e-9 * v(ref_move), 0, 0, {loop.CLOSED_ORIGIN:.6e}, 0, ")
    assert lines["Brst"].endswith("V = 0.7 * pwl(time - 1e-9 * v(release_at), -1, 0, 0, 0, 2.000000e-11, 1, 1, 1)")


def test_deck_starts_held_with_no_release():
    lines = {line.split()[0]: line.split() for line in held_deck(None).splitlines() if line.strip()}
    assert lines["Vselect"][1:] == ["ref_select", "0", "1"]
    assert lines["Vmove"][1:] == ["ref_move", "0", "0"]
    # reset is released a thousand seconds after the run starts, that is never
    assert float(lines["Vrelease"][3]) * 1e-9 >= 1e-3


def test_deck_has_no_rshunt():
    # 1 Gohm from every node pulled the SSA's 200 Mohm node by 6 mV
    text = held_deck(None).lower()
    assert "rshunt" not in text
    assert "rshunt" not in loop.initial_conditions(set(), 0.7, vring=0.52).lower()


def test_ref_pwl_refuses_edges_too_close():
    with pytest.raises(loop.LoopError):
        loop.ref_pwl([1e-9, 1.05e-9])


def settled_ring(f_final=5.001e9, stop=24e-9, step=1e-12, tau=2e-9):
    """dph of a ring that starts 2000 ppm slow and settles with a time constant tau."""
    time = np.arange(0, stop, step)
    f = f_final * (1 - 2e-3 * np.exp(-time / tau))
    phase = np.cumsum(f) * step
    return time, np.sin(2 * np.pi * phase)


def test_held_frequency_waits_for_two_windows():
    time, dph = settled_ring()
    held = loop.held_frequency(time, dph)
    assert held["f_hz"] == pytest.approx(5.001e9, rel=50e-6)
    # two-period windows k and k + 2 differ by about 575 ppm x exp(-1.6 k),
    # under 50 ppm first at k = 2, so the deck is settled after six periods
    assert held["settled_s"] == pytest.approx(6 * loop.T_REF)


def test_held_frequency_refuses_a_drifting_deck():
    time, dph = settled_ring(stop=8e-9)
    with pytest.raises(loop.LoopError):
        loop.held_frequency(time, dph)
    time, dph = settled_ring(stop=24e-9, tau=20e-9)
    with pytest.raises(measure.NotSettled):
        loop.held_frequency(time, dph)


def test_release_edges_step_the_reference_once():
    schedule = 0.5e-9 + T * np.arange(9)
    delay = 30e-12
    ref_cross = schedule + delay
    div_cross = 1.3e-9 + 16 / 5e9 * np.arange(8)
    edges, first = loop.release_edges(schedule, ref_cross, div_cross, settled_s=10e-9, f_hz=5e9)
    # the last held edge is the first at or after 10 ns
    assert first == 4
    assert list(edges[:first]) == list(schedule[:first])
    # the moved edge crosses 20 ps ahead of a divided edge, at least 3/4 of a period later
    crossing = edges[first] + delay
    assert np.min(np.abs(div_cross - (crossing + 20e-12))) < 1e-15
    assert edges[first] - edges[first - 1] >= 0.75 * T
    assert np.allclose(np.diff(edges[first:]), T)


def test_release_edges_extrapolate_past_the_pass():
    schedule = 0.5e-9 + T * np.arange(6)
    div_cross = 1.3e-9 + 16 / 5e9 * np.arange(5)
    edges, first = loop.release_edges(schedule, schedule + 30e-12, div_cross, settled_s=13e-9, f_hz=5e9)
    crossing = edges[first] + 30e-12
    assert crossing + 20e-12 > div_cross[-1]
    periods = (crossing + 20e-12 - div_cross[-1]) / (16 / 5e9)
    assert periods == pytest.approx(round(periods), abs=1e-6)


def test_release_edges_take_the_delay_of_an_earlier_edge_when_the_pass_ends():
    schedule = 0.5e-9 + T * np.arange(7)
    delay = 45e-12
    ref_cross = schedule[:-1] + delay
    div_cross = 1.3e-9 + 16 / 5e9 * np.arange(6)
    edges, first = loop.release_edges(schedule, ref_cross, div_cross, settled_s=19.0e-9, f_hz=5e9)
    assert first == 7
    crossing = edges[first] + delay
    periods = (crossing + 20e-12 - div_cross[-1]) / (16 / 5e9)
    assert periods == pytest.approx(round(periods), abs=1e-6)


def test_release_edges_refuse_a_pass_without_buffered_crossings():
    schedule = 0.5e-9 + T * np.arange(7)
    late = schedule + 0.3 * T
    with pytest.raises(loop.LoopError):
        loop.release_edges(schedule, late, 1.3e-9 + 16 / 5e9 * np.arange(6), settled_s=19.0e-9, f_hz=5e9)
    with pytest.raises(measure.MeasurementError):
        loop.release_edges(schedule, None, 1.3e-9 + 16 / 5e9 * np.arange(6), settled_s=19.0e-9, f_hz=5e9)


def test_buffer_delay_reads_the_last_held_edge_with_a_crossing():
    schedule = 0.5e-9 + T * np.arange(7)
    crossings = np.concatenate([schedule[:5] + 30e-12, schedule[5:6] + 45e-12])
    assert loop.buffer_delay(schedule, crossings, 6) == pytest.approx(45e-12, abs=1e-16)
    assert loop.buffer_delay(schedule, crossings, 5) == pytest.approx(45e-12, abs=1e-16)
    assert loop.buffer_delay(schedule, crossings, 4) == pytest.approx(30e-12, abs=1e-16)
    with pytest.raises(loop.LoopError):
        loop.buffer_delay(schedule, crossings, 7)


def test_release_edges_need_a_settled_edge():
    schedule = 0.5e-9 + T * np.arange(4)
    with pytest.raises(loop.LoopError):
        loop.release_edges(schedule, schedule + 30e-12, [1e-9, 4e-9], settled_s=20e-9, f_hz=5e9)


def test_cycle_samples_take_the_value_before_each_edge():
    time = np.linspace(0, 10e-9, 10001)
    wave = np.floor(time / 1e-9)
    samples = loop.cycle_samples(time, wave, [0.5e-9, 2.5e-9, 4.5e-9])
    assert list(samples) == [2.0, 4.0]


def test_tdc_errors_refuse_a_fraction():
    assert list(loop.tdc_errors([7, 4, 3])) == [3.5, 0.5, -0.5]
    with pytest.raises(measure.MeasurementError):
        loop.tdc_errors([3.5])
    with pytest.raises(measure.MeasurementError):
        loop.tdc_errors([8])


# ===========================================================================
# Analysis on a synthetic loop record
# ===========================================================================

def pulse(time, start, edge=10e-12):
    """A unit pulse with linear edges, so that a crossing is read exactly."""
    return np.clip((time - start) / edge, 0, 1) - np.clip((time - start - T / 2) / edge, 0, 1)


def synthetic_run(errors_ps, lsb_ps=3.0, vdd=0.7, current_ma=(2.0, 1.5, 0.5, 0.25), codes=None,
                  offset_ps=0.0):
    """Square ref and div waves with given phase errors, and the TDC ones they give."""
    count = len(errors_ps)
    t_ref = 5e-9 + np.arange(count + 1) * T
    t_div = t_ref[:count] + np.asarray(errors_ps) * 1e-12
    time = np.arange(0, t_ref[-1] + 0.4 * T, 1e-12)
    ref = np.zeros_like(time)
    div = np.zeros_like(time)
    ones = np.zeros_like(time)
    code = np.zeros_like(time)
    codes = np.full(count, 4000) if codes is None else np.asarray(codes)
    for k in range(count + 1):
        ref += vdd * pulse(time, t_ref[k])
    for k in range(count):
        div += vdd * pulse(time, t_div[k])
        thresholds = (np.arange(7) - 3) * lsb_ps + offset_ps
        value = int(np.sum(errors_ps[k] > thresholds))
        ones[(time >= t_ref[k] + T / 2) & (time < t_ref[k] + 1.5 * T)] = value
        code[(time >= t_ref[k] + T / 2) & (time < t_ref[k] + 1.5 * T)] = codes[k]
    waves = {"vref": ref, "vdiv": div, "ones": ones, "code": code,
             "rows": np.floor(code / 256), "cols": np.floor(code / 8) % 32, "fines": code % 8,
             "lock": np.zeros_like(time)}
    for group, value in zip(loop.SUPPLIES, current_ma):
        waves[f"i_{group}"] = np.full_like(time, value * 1e-3)
    return time, waves, t_ref


def settling(lock, tail=50):
    """Errors in ps that reach the central bins at cycle `lock` and then dither."""
    head = list(np.linspace(20, 4, lock)) if lock else []
    return head + [1.2, -1.2] * (tail // 2)


def test_analyse_finds_lock_hold_and_power():
    errors = settling(6)
    time, waves, t_ref = synthetic_run(errors)
    figures = loop.analyse(time, waves, {"vdd": 0.7}, t_ref[0], 3e-12)
    assert figures["lock_cycles"] == 6
    assert figures["tdc_hold_lsb"] == pytest.approx(0.4, abs=0.01)
    assert figures["code_agreement_lsb"] <= 1
    assert figures["power_mw"] == pytest.approx(0.7 * 4.25, rel=1e-6)
    assert figures["power_if_mw"] == pytest.approx(0.7 * 0.25, rel=1e-6)
    assert figures["start_error_ps"] == pytest.approx(20, abs=0.01)
    assert figures["dcr_toggles_per_cycle"] == 0


def test_analyse_reads_hold_from_edges_not_codes():
    # a 2.5 ps offset keeps the code central while the edges sit 1.2 LSB late
    errors = [20, 12, 8] + [3.6, 3.4] * 30
    time, waves, t_ref = synthetic_run(errors, offset_ps=2.5)
    figures = loop.analyse(time, waves, {"vdd": 0.7}, t_ref[0], 3e-12)
    assert figures["lock_cycles"] == 3
    assert figures["tdc_hold_lsb"] == pytest.approx(1.2, abs=0.01)


def test_analyse_keeps_the_sign_of_a_late_edge():
    errors = [-20, -14, -9, -5] + [-1.2, 1.2] * 25
    time, waves, t_ref = synthetic_run(errors)
    figures = loop.analyse(time, waves, {"vdd": 0.7}, t_ref[0], 3e-12)
    assert figures["start_error_ps"] == pytest.approx(-20, abs=0.01)
    # -5 ps is still in the bin below -1 LSB
    assert figures["lock_cycles"] == 4


def test_analyse_counts_dcr_toggles_in_lock():
    errors = settling(4)
    codes = [4000] * 4 + [4007, 4008] * 25
    time, waves, t_ref = synthetic_run(errors, codes=codes)
    figures = loop.analyse(time, waves, {"vdd": 0.7}, t_ref[0], 3e-12)
    # 4007 to 4008 moves one column and seven fine lines
    assert figures["dcr_toggles_per_cycle"] == pytest.approx(8.0)


def test_analyse_refuses_a_loop_that_never_settles():
    errors = [20, -20] * 40
    time, waves, t_ref = synthetic_run(errors)
    with pytest.raises(measure.NotLocked):
        loop.analyse(time, waves, {"vdd": 0.7}, t_ref[0], 3e-12)


def test_analyse_refuses_a_record_that_ends_in_the_hold_window():
    errors = settling(6, tail=40)
    time, waves, t_ref = synthetic_run(errors)
    with pytest.raises(measure.MeasurementError):
        loop.analyse(time, waves, {"vdd": 0.7}, t_ref[0], 3e-12)


def test_analyse_refuses_a_missing_wave():
    time, waves, t_ref = synthetic_run(settling(2))
    del waves["ones"]
    with pytest.raises(KeyError):
        loop.analyse(time, waves, {"vdd": 0.7}, t_ref[0], 3e-12)


def test_analyse_refuses_a_garbled_count():
    time, waves, t_ref = synthetic_run(settling(2))
    waves["ones"] = waves["ones"] + 0.5
    with pytest.raises(measure.MeasurementError):
        loop.analyse(time, waves, {"vdd": 0.7}, t_ref[0], 3e-12)


def test_model_edges_start_from_the_given_error():
    dt = loop.model_edges(5e9, 4000, 0.5e6, 4000.0, 1.85, 0.089, [(k - 3) * 3e-12 for k in range(7)], 20e-12)
    assert len(dt) == loop.MODEL_CYCLES
    assert dt[0] == pytest.approx(20e-12, abs=1e-15)
    assert abs(dt[-1]) < 3e-12


def test_next_code_uses_the_gain_then_the_secant():
    assert loop.next_code([(4000, 4.9e9)], 1e6) == 4100
    # secant through 4.9 and 5.02 GHz over 100 codes gives 1.2 MHz a code
    assert loop.next_code([(4000, 4.9e9), (4100, 5.02e9)], 1e6) == 4083


def test_next_code_refuses_a_falling_gain():
    with pytest.raises(loop.LoopError):
        loop.next_code([(4000, 4.9e9)], -1e6)


def test_initial_conditions_guess_vring_for_the_transistor_dco():
    text = loop.initial_conditions(set(), 0.7, vring=0.52)
    assert "v(xtop.vring)=0.52" in text
    text = loop.initial_conditions({"dco"}, 0.7, vring=0.52)
    assert "vring" not in text


def held_deck(levels, options="", ssa=True):
    corner = spice.corner("tt_25c")
    return loop.deck(corner, "", "logic.vvp", [1e-9, 1e-9 + loop.T_REF], 4, {}, options=options,
                     levels=levels, ssa=ssa)


def test_deck_holds_each_line_at_its_reset_level_until_the_logic_drives_it():
    levels = {net: 0 for net in loop.field_nets().values()}
    levels.update(row0=1, band1=1)
    lines = {line.split()[0]: line for line in held_deck(levels).splitlines() if line.strip()}
    assert "V = v(row0_d) + (0.7 - v(row0_d)) * max(0, min(1, (5.000e-11 - time) / 1.000e-11))" \
        in lines["Brow0"]
    assert "(0 - v(row1_d))" in lines["Brow1"]
    assert "(0.7 - v(band1_d))" in lines["Bband1"]
    # monitors reach no block, and no line goes through a series resistor
    assert lines["Rdone"].split()[1:] == ["done_d", "0", "1meg"]
    assert "Rrow0" not in lines and "Bdone" not in lines


def test_deck_without_levels_follows_the_bridges():
    lines = {line.split()[0]: line for line in held_deck(None).splitlines() if line.strip()}
    assert lines["Brow0"].split()[1:] == ["row0", "0", "V", "=", "v(row0_d)"]


def test_held_frequency_gives_the_last_window_of_an_unsettled_deck_on_request():
    time, dph = settled_ring(stop=24e-9, tau=20e-9)
    held = loop.held_frequency(time, dph, strict=False)
    assert not held["settled"] and held["settled_s"] is None
    assert held["f_hz"] == held["windows"][-1]
    # the last window, 16 to 22.4 ns, is still about 770 ppm slow
    assert 5.001e9 * (1 - 1.2e-3) < held["f_hz"] < 5.001e9 * (1 - 0.7e-3)
    assert loop.held_frequency(*settled_ring(), strict=False)["settled"]


def recording_run(fails_on, error, word):
    """A stand-in run that records its argument and raises error on the given values."""
    calls = []

    def run(value):
        calls.append(value)
        if value in fails_on:
            raise error(f"no run {word} {value:g}")
        return f"ran {word} {value:g}"
    return run, calls


def setting_run(stops_at):
    """A stand-in run(setting) that stops at the given settings."""
    calls = []

    def run(setting):
        calls.append(setting)
        if setting in stops_at:
            raise spice.SimulationError(f"stopped at {setting!r}")
        return f"ran at {setting[0]:g} {loop.setting_options(setting)}"
    return run, calls


FULL, TIGHT, HALF = (loop.MAX_STEP, None), (loop.MAX_STEP, 5e-15), (loop.MAX_STEP / 2, None)


def test_settings_run_from_the_deck_step_to_the_half_step():
    assert loop.SETTINGS == ((4e-12, None), (4e-12, 5e-15), (2e-12, None))
    assert [loop.setting_options(s) for s in loop.SETTINGS] == ["", "chgtol=5e-15", ""]


def test_run_at_setting_keeps_the_setting_that_runs():
    run, calls = setting_run(())
    assert loop.run_at_setting(run) == (f"ran at {loop.MAX_STEP:g} ", loop.SETTINGS[0])
    assert calls == [FULL]


def test_run_at_setting_tightens_chgtol_before_halving_the_step():
    run, calls = setting_run((FULL,))
    assert loop.run_at_setting(run)[1] == loop.SETTINGS[1] and calls == [FULL, TIGHT]
    run, calls = setting_run((FULL, TIGHT))
    assert loop.run_at_setting(run)[1] == loop.SETTINGS[2] and calls == [FULL, TIGHT, HALF]
    # a deck already at a later setting is not tried at an earlier one again
    run, calls = setting_run((FULL,))
    assert loop.run_at_setting(run, loop.SETTINGS[2])[1] == loop.SETTINGS[2] and calls == [HALF]
    run, calls = setting_run(())
    assert loop.run_at_setting(run, loop.SETTINGS[1])[1] == loop.SETTINGS[1] and calls == [TIGHT]


def test_run_at_setting_raises_when_the_half_step_stops_too():
    run, calls = setting_run((FULL, TIGHT, HALF))
    with pytest.raises(spice.SimulationError):
        loop.run_at_setting(run)
    assert calls == [FULL, TIGHT, HALF]
    with pytest.raises(loop.LoopError):
        loop.run_at_setting(run, (1e-12, None))


def test_run_at_setting_passes_other_errors_on():
    def run(setting):
        raise loop.LoopError("no settled window")
    with pytest.raises(loop.LoopError):
        loop.run_at_setting(run)


def test_deck_takes_the_setting_options_and_leaves_the_run_to_the_bench():
    text = held_deck(None, options=loop.setting_options(loop.SETTINGS[1]))
    options = next(line for line in text.splitlines() if line.startswith(".options"))
    assert options.split()[1:] == ["method=trap", "abstol=1e-10", "klu", "chgtol=5e-15"]
    assert not any(line.split()[:1] in (["tran"], [".tran"], [".control"]) for line in text.splitlines())



def test_saves_lists_each_vector_once_in_order():
    control = ["tran 1p 5e-9 0 4e-12", "let a = v(x) - v(xtop.y)", "let b = v(x) gt 0.35", "let c = -i(vosc)"]
    assert loop.saves(control) == [".save v(x) v(xtop.y) i(vosc)"]


def test_saves_refuses_control_lines_that_read_nothing():
    with pytest.raises(loop.LoopError):
        loop.saves(["tran 1p 5e-9 0 4e-12", "echo run_done"])


@pytest.mark.parametrize("ssa", [True, False])
def test_deck_saves_every_vector_the_bench_reads(ssa):
    text = held_deck(None, ssa=ssa)
    saved = {word for line in text.splitlines() if line.startswith(".save") for word in line.split()[1:]}
    read = " ".join(loop.held_lets(0.7, ssa) + loop.closed_lets(0.7))
    read = {f"{kind}({name})" for kind, name in re.findall(r"\b([vi])\(([^()\s]+)\)", read)}
    assert read and read | {"v(done_d)"} == saved
    assert ("v(xtop.xssa.p)" in saved) == ssa
    assert {"v(xtop.ph0)", "v(tdc6)", "i(vosc)"} <= saved


# ===========================================================================
# Operating point of the first pass
# ===========================================================================

CASES = spice.ROOT / "tests" / "cases"


def test_operating_point_failed_reads_the_log():
    assert loop.operating_point_failed((CASES / "loop_held_no_operating_point.log").read_text())
    # a deck that found its operating point and stopped later is another fault
    assert not loop.operating_point_failed((CASES / "loop_held_step_stop.log").read_text())


@pytest.mark.parametrize("bad", ["", "Error: no such vector vref\n", None])
def test_operating_point_failed_refuses_what_is_not_a_log(bad):
    with pytest.raises(loop.LoopError):
        loop.operating_point_failed(bad)


def starting_run(fails_from):
    return recording_run(fails_from, loop.OperatingPointError, "from")


def test_run_from_start_takes_the_preset_code_first():
    run, calls = starting_run(())
    assert loop.run_from_start(run, 3016) == ("ran from 3016", 3016)
    assert calls == [3016]


def test_run_from_start_tries_the_code_below_then_above():
    run, calls = starting_run((3016,))
    assert loop.run_from_start(run, 3016) == ("ran from 3015", 3015)
    run, calls = starting_run((3016, 3015))
    assert loop.run_from_start(run, 3016) == ("ran from 3017", 3017)
    assert calls == [3016, 3015, 3017]


def test_run_from_start_stays_in_the_code_range():
    run, calls = starting_run((100,))
    assert loop.run_from_start(run, 100, low=100, high=200) == ("ran from 101", 101)
    run, calls = starting_run((200,))
    assert loop.run_from_start(run, 200, low=100, high=200) == ("ran from 199", 199)


def test_run_from_start_raises_when_no_start_works():
    run, calls = starting_run(range(3000, 3030))
    with pytest.raises(loop.LoopError, match="3016"):
        loop.run_from_start(run, 3016)
    assert calls == [3016, 3015, 3017, 3014, 3018]


def test_run_from_start_passes_other_errors_on():
    def run(start):
        raise spice.SimulationError("timestep too small at 0.16 ns")
    with pytest.raises(spice.SimulationError):
        loop.run_from_start(run, 3016)


def test_tdc_fit_halves_the_step_and_skips_the_tight_chgtol(monkeypatch, tmp_path):
    from bench import tdc
    calls = []

    def curve(corner, workdir, step_ps, options):
        calls.append((step_ps, options))
        if step_ps == 4:
            raise tdc.TdcBenchError("bisection still open after 12 runs")
        return [-6.0, -4.0, -2.0, 0.0, 2.0, 4.0, 6.0]

    monkeypatch.setattr(tdc, "tdc_curve", curve)
    thresholds, source, step = loop.tdc_fit("tt_25c", tmp_path, options="x=1")
    assert calls == [(4, "abstol=1e-10 klu x=1"), (2, "abstol=1e-10 klu x=1")]
    assert step == 2e-12 and source == "bisected at a 2 ps step"
    assert thresholds[0] == pytest.approx(-6e-12) and thresholds[-1] == pytest.approx(6e-12)


def test_tdc_fit_takes_the_first_step_that_runs(monkeypatch, tmp_path):
    from bench import tdc

    def curve(corner, workdir, step_ps, options):
        return [-9.0, -6.0, -3.0, 0.5, 3.0, 6.0, 9.0]

    monkeypatch.setattr(tdc, "tdc_curve", curve)
    thresholds, source, step = loop.tdc_fit("tt_25c", tmp_path)
    assert step == 4e-12 and source == "bisected at a 4 ps step"
    assert thresholds[3] == pytest.approx(0.5e-12)


def test_tdc_fit_raises_when_the_half_step_fails_too(monkeypatch, tmp_path):
    from bench import tdc

    def curve(corner, workdir, step_ps, options):
        raise spice.SimulationError("ngspice exit 1")

    monkeypatch.setattr(tdc, "tdc_curve", curve)
    with pytest.raises(loop.LoopError):
        loop.tdc_fit("tt_25c", tmp_path)


# ---------------------------------------------------------------------------
# Corner list
# ---------------------------------------------------------------------------

def test_listed_corner_takes_every_corner_without_a_list():
    loop.listed_corner("ff_m40c", None)


def test_listed_corner_takes_a_listed_corner():
    loop.listed_corner("ss_125c", "tt_25c, ss_125c")


def test_listed_corner_refuses_an_unlisted_corner_and_names_its_command():
    with pytest.raises(loop.LoopError, match="make loop CORNER=ff_m40c"):
        loop.listed_corner("ff_m40c", "tt_25c,ss_m40c,ss_125c,ff_125c")


@pytest.mark.parametrize("garbled", ["", " , ", ","])
def test_listed_corner_refuses_an_empty_list(garbled):
    with pytest.raises(loop.LoopError, match="empty"):
        loop.listed_corner("tt_25c", garbled)


def test_listed_corner_matches_whole_names():
    with pytest.raises(loop.LoopError):
        loop.listed_corner("ff_m40", "ff_m40c")


# ===========================================================================
# Held state and release in one run
# ===========================================================================

def test_held_checks_pause_after_each_edge_from_the_fourth():
    checks = loop.held_checks()
    edges = [edge for edge, _ in checks]
    assert edges == list(range(4, loop.PASS_CYCLES_MAX + 1))
    for edge, pause in checks:
        held_edge = loop.REF_FIRST + edge * T
        # after the edge's fall, before the earliest moved edge
        assert held_edge + T / 2 + 2 * loop.EDGE < pause < held_edge + 0.75 * T
    # the first pause holds three whole windows of two periods
    assert int(checks[0][1] // T) - loop.SETTLE_SPAN + 1 == loop.SETTLE_SPAN + 1


def test_held_checks_refuse_a_pause_before_three_windows():
    with pytest.raises(loop.LoopError):
        loop.held_checks(first=3)


def test_a_settled_pause_releases_on_its_own_held_edge():
    # a deck settled at 6 periods is first seen settled at the pause after
    # held edge 6, and that edge is the last one the release keeps
    time, dph = settled_ring(stop=loop.REF_FIRST + (6 + loop.CHECK_LAG) * T)
    held = loop.held_frequency(time, dph, strict=False)
    assert held["settled"] and held["settled_s"] == pytest.approx(6 * T)
    earlier, _ = settled_ring(stop=loop.REF_FIRST + (5 + loop.CHECK_LAG) * T)
    assert not loop.held_frequency(earlier, _, strict=False)["settled"]

    schedule = loop.REF_FIRST + T * np.arange(loop.PASS_CYCLES_MAX + 1)
    div_cross = 1.3e-9 + 16 / 5e9 * np.arange(7)
    edges, first = loop.release_edges(schedule, schedule + 30e-12, div_cross, held["settled_s"], 5e9)
    assert first == 7 and edges[first - 1] == schedule[6]
    pause = dict(loop.held_checks())[6]
    assert edges[first - 1] + T / 2 + 2 * loop.EDGE < pause < edges[first]


def held_record(vring=0.52, vg=0.3351, slow=0.1702, stop=20e-9):
    time, dph = settled_ring(stop=stop)
    edges = (time % T) < T / 2
    ramp = np.where(time < stop - 2 * T, 0.01, 0.0)
    return time, {"dph": dph, "vref": 0.7 * edges, "vdiv": 0.7 * ((time % (2 * T)) < T),
                  "vring": vring + ramp, "ssa_vg": np.full_like(time, vg), "ssa_slow": np.full_like(time, slow)}


def test_held_state_averages_levels_over_the_last_two_periods():
    time, waves = held_record()
    state = loop.held_state(time, waves, 0.7, names=("ssa_vg", "ssa_slow"))
    # the 10 mV step ends two periods before the record does
    assert state["vring"] == pytest.approx(0.52, abs=1e-4)
    assert state["ssa_vg"] == pytest.approx(0.3351) and state["ssa_slow"] == pytest.approx(0.1702)
    # rising crossings of the reference and of the divided clock at VDD/2
    assert np.allclose(state["ref"], T * np.arange(1, len(state["ref"]) + 1), atol=2e-12)
    assert np.allclose(state["div"], 2 * T * np.arange(1, len(state["div"]) + 1), atol=2e-12)
    assert len(state["ref"]) == 6 and state["settled"]


def test_held_state_refuses_a_missing_level():
    time, waves = held_record()
    del waves["ssa_slow"]
    with pytest.raises(KeyError):
        loop.held_state(time, waves, 0.7, names=("ssa_vg", "ssa_slow"))


def test_ssa_level_error_is_the_worst_difference_either_way():
    deck = {"ssa_vg": 0.3360, "ssa_slow": 0.1700}
    bench = {"ssa_vg": 0.3358, "ssa_slow": 0.1708}
    assert loop.ssa_level_error(deck, bench) == pytest.approx(0.8e-3)
    assert loop.ssa_level_error(bench, deck) == pytest.approx(0.8e-3)
    assert loop.ssa_level_error({"ssa_vg": 0.30, "ssa_slow": 0.17}, bench) == pytest.approx(35.8e-3)


@pytest.mark.parametrize("bench", [{"ssa_vg": 0.3358}, {}, None, {"ssa_vg": 0.3358, "ssa_slow": float("nan")},
                                   {"ssa_vg": 0.3358, "ssa_slow": "0.17"}])
def test_ssa_level_error_refuses_a_missing_or_garbled_level(bench):
    with pytest.raises(loop.LoopError):
        loop.ssa_level_error({"ssa_vg": 0.336, "ssa_slow": 0.170}, bench)
    with pytest.raises(loop.LoopError):
        loop.ssa_level_error(bench, {"ssa_vg": 0.336, "ssa_slow": 0.170})


def test_ssa_op_levels_take_vg_and_the_slow_node():
    figures = {"vg": 0.3359, "xssa.p": 0.1672, "xssa.fb": 0.1671, "vdd": 0.7}
    assert loop.ssa_op_levels(figures) == {"ssa_vg": pytest.approx(0.3359), "ssa_slow": pytest.approx(0.1672)}
    swapped = {"vg": 0.1672, "xssa.p": 0.3359}
    assert loop.ssa_op_levels(swapped) == {"ssa_vg": pytest.approx(0.1672), "ssa_slow": pytest.approx(0.3359)}


@pytest.mark.parametrize("figures", [{"vg": 0.3359}, {"xssa.p": 0.1672}, {}, None,
                                     {"vg": 0.3359, "xssa.p": float("inf")}, {"vg": "0.3359", "xssa.p": 0.1672},
                                     {"vg": True, "xssa.p": 0.1672}])
def test_ssa_op_levels_refuse_a_missing_or_garbled_level(figures):
    with pytest.raises(loop.LoopError):
        loop.ssa_op_levels(figures)


class RepliedSession:
    """A stand-in session that answers every command with one reply."""

    def __init__(self, reply):
        self.reply = reply
        self.sent = []

    def command(self, *lines):
        self.sent.append(lines)
        return self.reply


def test_pause_state_reads_time_monitor_and_count():
    session = RepliedSession("ngspice 12 -> print now done_now ones_now\nnow = 4.1360e-08\n"
                             "done_now = 0.000000e+00\nones_now = 5.000000e+00\n")
    assert loop.pause_state(session, 0.7) == (pytest.approx(4.136e-8), False, 5.0)
    assert "v(tdc6)[length(time) - 1] gt 0.35" in " ".join(session.sent[0])
    session = RepliedSession("now = 4.1e-08\ndone_now = 1.0\nones_now = 4\n")
    assert loop.pause_state(session, 0.7)[1]


@pytest.mark.parametrize("reply", ["", "now = 4.1e-08\ndone_now = 0\n", "now = nan\ndone_now = 0\nones_now = 4\n"])
def test_pause_state_refuses_a_reply_without_its_values(reply):
    with pytest.raises(loop.LoopError):
        loop.pause_state(RepliedSession(reply), 0.7)


# ===========================================================================
# Paused ngspice run
# ===========================================================================

RC_DECK = """* paused run
Vlevel level 0 dc 0
Bsrc   a 0 V = pwl(time - 1e-9 * v(level), 0, 0, 1n, 0, 1.02n, 1, 1, 1)
R1     a b 1k
C1     b 0 1p
.options method=trap
.end
"""


def test_session_pauses_alters_and_resumes(tmp_path):
    with spice.Session(RC_DECK, tmp_path, "rc") as session:
        session.command("stop when time > 0.5n", "tran 1p 5n 0 4p")
        assert 0.5e-9 < session.time() < 0.51e-9
        # the step moves from 1 ns to 3 ns while the run is paused
        session.command("alter vlevel dc = 2", "delete all", "resume")
        assert session.time() == pytest.approx(5e-9)
        session.command("set wr_vecnames", "let va = v(a)", "wrdata rc.txt va")
        assert session.cpu_seconds() >= 0
    time, waves = measure.read_wrdata(tmp_path / "rc.txt")
    assert np.interp(2e-9, time, waves["va"]) == pytest.approx(0, abs=1e-9)
    assert np.interp(3.5e-9, time, waves["va"]) == pytest.approx(1, abs=1e-6)
    commands = (tmp_path / "rc.cmd").read_text().splitlines()
    assert commands[:2] == ["stop when time > 0.5n", "tran 1p 5n 0 4p"]
    assert "resume" in commands


def test_session_raises_on_a_failed_command(tmp_path):
    with spice.Session(RC_DECK, tmp_path, "rc") as session:
        with pytest.raises(spice.SimulationError):
            session.command("let x = v(nosuchnode)")


def test_session_raises_when_the_deck_does_not_load(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.Session("* broken\nQ1 a b\n.end\n", tmp_path, "broken")


def closed_record(ones_per_cycle, t0=1e-9, step=5e-12):
    """vref and a TDC count that holds each cycle's count from 0.5 ns after its edge."""
    cycles = len(ones_per_cycle)
    time = np.arange(0, t0 + (cycles + 1) * T, step)
    vref = 0.7 * (((time - t0) % T) < T / 2) * (time >= t0)
    index = np.clip(((time - t0 - 0.5e-9) // T).astype(int), -1, cycles - 1)
    ones = np.where(index >= 0, np.asarray(ones_per_cycle)[index], 4)
    return time, ones.astype(float), vref


def test_judged_end_is_the_last_cycle_lock_and_hold_read():
    # saturated for 5 cycles, then in the central bins
    time, ones, vref = closed_record([7] * 5 + [4, 3] * 30)
    end = loop.judged_end(time, ones, vref, 1e-9, 0.7)
    ref_lock = 1e-9 + 5 * T
    assert end == pytest.approx(ref_lock + 48 * T + loop.SAMPLE_LEAD, abs=10e-12)
    # a late edge that saturates the other way locks in the same way
    time, ones, vref = closed_record([0] * 9 + [3, 4] * 30)
    assert loop.judged_end(time, ones, vref, 1e-9, 0.7) == pytest.approx(1e-9 + 57 * T + loop.SAMPLE_LEAD,
                                                                       abs=10e-12)


def test_judged_end_waits_for_a_whole_stay():
    time, ones, vref = closed_record([7] * 5 + [4] * 31 + [6])
    assert loop.judged_end(time, ones, vref, 1e-9, 0.7) is None
    time, ones, vref = closed_record([7] * 2)
    assert loop.judged_end(time, ones, vref, 3e-9, 0.7) is None


def test_judged_end_refuses_a_garbled_count():
    time, ones, vref = closed_record([7] * 5 + [4] * 40)
    with pytest.raises(measure.MeasurementError):
        loop.judged_end(time, ones + 0.4, vref, 1e-9, 0.7)


def test_first_setting_is_two_ps_at_ff_m40c_alone():
    assert loop.first_setting("ff_m40c") == (loop.MAX_STEP / 2, None)
    assert loop.first_setting("tt_25c") == loop.SETTINGS[0]
    assert loop.first_setting("ss_m40c") == loop.SETTINGS[0]
    assert loop.first_setting("ff_m40c")[0] == pytest.approx(2e-12)
