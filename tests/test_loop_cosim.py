# ---------------------------------------------------------------------------
# test_loop_cosim.py    d_cosim plumbing with the counter
# ---------------------------------------------------------------------------
import subprocess

import pytest

from bench import spice
from bench.cosim import build

WORKDIR = spice.ROOT / "build" / "loop_cosim"


def counter_deck(vvp):
    # five clock edges, reset released before the first, din[2] high and din[3] low
    return f"""* counter through d_cosim
Vclk   clk_src   0  pulse(0 0.7 0.5n 20p 20p 0.48n 1n)
Vrst   rst_src   0  pwl(0 0 0.2n 0 0.22n 0.7)
Vtwo   two_src   0  0.7
Vthree three_src 0  0
Rclk   clk_src   clk    100
Rrst   rst_src   rst    100
Rtwo   two_src   two    100
Rthree three_src three  100
Cclk   clk   0  1f
Crst   rst   0  1f

.model to_digital adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p
.model to_analog  dac_bridge out_low=0 out_high=0.7 out_undef=0.35 t_rise=10p t_fall=10p
.model logic      d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=5p

Ain   [clk rst two three] [d_clk d_rst d_two d_three] to_digital
Acnt  [d_three d_two d_rst d_clk] [q7 q6 q5 q4 q3 q2 q1 q0] logic
Aout  [q0 q1 q2 q3 q4 q5 q6 q7] [a0 a1 a2 a3 a4 a5 a6 a7] to_analog

.control
tran 2p 5.2n 0 10p
let count = (v(a0) gt 0.35) + 2*(v(a1) gt 0.35) + 4*(v(a2) gt 0.35) + 8*(v(a3) gt 0.35)
let echo = (v(a4) gt 0.35) + 2*(v(a5) gt 0.35) + 4*(v(a6) gt 0.35) + 8*(v(a7) gt 0.35)
meas tran count_mid find count at=2.9n
meas tran count_end find count at=5.1n
meas tran echo_end find echo at=5.1n
echo run_done
.endc
.end
"""


@pytest.fixture(scope="module")
def figures():
    vvp = WORKDIR / "counter.vvp"
    build.compile_counter(vvp)
    return spice.figures(spice.run(counter_deck(vvp), WORKDIR, "counter"))


def test_counter_counts_rising_edges(figures):
    assert figures["count_mid"] == 3
    assert figures["count_end"] == 5


def test_first_node_is_the_top_bit(figures):
    # din = {three, two, rst, clk} = 0b0110 with the clock low at 5.1 ns
    assert figures["echo_end"] == 6


def test_logic_preset_must_be_complete(tmp_path):
    with pytest.raises(build.BuildError):
        build.compile_logic({"N": 16}, tmp_path / "logic.vvp")


def test_logic_preset_refuses_a_fraction(tmp_path):
    preset = {name: 1 for name in build.PARAMETERS}
    preset["KP_SHIFT"] = 2.5
    with pytest.raises(build.BuildError):
        build.compile_logic(preset, tmp_path / "logic.vvp")


# ---------------------------------------------------------------------------
# Run monitor of the wrapper
# ---------------------------------------------------------------------------

MONITOR_TB = spice.ROOT / "tests" / "cases" / "run_monitor_tb.sv"


def monitor_done(tmp_path, **parameters):
    """Cycle at whose edge the wrapper raises done, for a TDC held central over a span."""
    vvp = tmp_path / "monitor.vvp"
    build.compile_module("run_monitor_tb", [MONITOR_TB, build.WRAPPER] + build.rtl_sources(), vvp,
                         parameters)
    result = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, check=True)
    word = result.stdout.split("done ")[1].split()[0]
    return None if word == "never" else int(word)


def test_monitor_ends_the_run_a_cycle_after_the_hold_window(tmp_path):
    # central from cycle 5: lock at 5, stay to 36, hold window 37 to 52, done at 54
    assert monitor_done(tmp_path, CENTRAL_FROM=5) == 5 + 32 + 16 + 1
    assert monitor_done(tmp_path, CENTRAL_FROM=0) == 49


def test_monitor_restarts_the_stay_on_a_code_outside(tmp_path):
    assert monitor_done(tmp_path, CENTRAL_FROM=0, OUTSIDE_AT=20) == 21 + 49


def test_monitor_gives_up_when_no_stay_can_start_by_cycle_40(tmp_path):
    assert monitor_done(tmp_path, CENTRAL_FROM=41) == 72
    assert monitor_done(tmp_path, CENTRAL_FROM=200) == 72
    # a stay from cycle 40 still counts
    assert monitor_done(tmp_path, CENTRAL_FROM=40) == 89
