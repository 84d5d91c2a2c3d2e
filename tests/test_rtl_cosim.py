# ---------------------------------------------------------------------------
# test_rtl_cosim.py    ngspice d_cosim run of the logic wrapper
# ---------------------------------------------------------------------------
import subprocess

import pytest

from bench import spice

ROOT      = spice.ROOT
BUILD     = ROOT / "build" / "cosim"
WRAPPER   = ROOT / "bench" / "cosim" / "kavrel_cosim.sv"
RTL       = sorted((ROOT / "rtl").glob("*.sv"))
VDD       = 0.7
T_REF_NS  = 3.2

PRESET = dict(N=12, BAND=2, PRESET_CODE=2000, PRESET_INTEGRATOR=2000 * 2 ** 15,
              KP_MANTISSA=16, KP_SHIFT=11, KI_MANTISSA=16, KI_SHIFT=5,
              SHUNT_EN=1, SEL_CLK=5, SEL_STROBE=3)

# din and dout fields as (name, lowest bit, width)
INPUTS  = [("clk", 0, 1), ("rst_n", 1, 1), ("early", 2, 1), ("tdc", 3, 7), ("outq", 10, 1)]
OUTPUTS = [("row", 0, 31), ("col", 31, 31), ("fine", 62, 15), ("band", 77, 2),
           ("shunt_en", 79, 1), ("n", 80, 5), ("sel_clk", 85, 3), ("sel_strobe", 88, 3),
           ("code", 91, 14), ("lock", 105, 1), ("cal_fail", 106, 1), ("step", 107, 3),
           ("done", 110, 1)]
DOUT_BITS = 111


def compile_wrapper(parameters, vvp):
    """iverilog command for the wrapper with its preset as parameters."""
    vvp.parent.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "kavrel_cosim"]
    command += [f"-Pkavrel_cosim.{name}={value}" for name, value in parameters.items()]
    command += ["-o", str(vvp), str(WRAPPER)] + [str(path) for path in RTL]
    subprocess.run(command, check=True, capture_output=True, text=True)
    return command


def pwl(points):
    return "pwl(" + " ".join(f"{t:g}n {v:g}" for t, v in points) + ")"


def level_steps(changes, edge_ns=0.02):
    """PWL points for a logic level that changes at the given times (ns)."""
    points, level = [(0, changes[0][1] * VDD)], changes[0][1]
    for time, value in changes[1:]:
        points += [(time, level * VDD), (time + edge_ns, value * VDD)]
        level = value
    return points


def deck(vvp, stop_ns):
    lines = ["* kavrel_cosim wrapper clocked through XSPICE bridges",
             "Vclk clk_src 0 pulse(0 0.7 1.6n 20p 20p 1.58n 3.2n)",
             f"Vrst rst_n_src 0 {pwl(level_steps([(0, 0), (4.0, 1)]))}",
             f"Vearly early_src 0 {pwl(level_steps([(0, 0)]))}",
             f"Voutq outq_src 0 {pwl(level_steps([(0, 0)]))}"]

    # ones = 7 until 9.6 ns, then 5
    for k in range(7):
        level = 1 if k < 5 else 0
        lines.append(f"Vtdc{k} tdc{k}_src 0 {pwl(level_steps([(0, 1), (9.6, level)]))}")

    # source impedance and load of each logic input
    nets = ["clk", "rst_n", "early"] + [f"tdc{k}" for k in range(7)] + ["outq"]
    for net in nets:
        lines += [f"R{net} {net}_src {net} 100", f"C{net} {net} 0 1f"]

    # every XSPICE delay is set, because the default is 1 ns
    lines += [
        ".model to_digital adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p",
        ".model to_analog dac_bridge out_low=0 out_high=0.7 out_undef=0.35 t_rise=10p t_fall=10p",
        f".model logic d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"] delay=10p queue_size=1024",
        f"Ain [{' '.join(nets)}] [{' '.join('d_' + net for net in nets)}] to_digital",
    ]
    din = ["d_" + net for net in nets]
    dout = [f"dout{k}" for k in range(DOUT_BITS)]
    lines.append(f"Alogic [{' '.join(reversed(din))}] [{' '.join(reversed(dout))}] logic")
    lines.append(f"Aout [{' '.join(dout)}] [{' '.join(f'v{k}' for k in range(DOUT_BITS))}] to_analog")
    lines += [f"Rv{k} v{k} 0 1meg" for k in range(DOUT_BITS)]

    lines += [".control", f"tran 2p {stop_ns}n 0 10p"]
    for name, low, width in OUTPUTS:
        weights = [(1 << bit) if name not in ("row", "col", "fine") else 1 for bit in range(width)]
        terms = " + ".join(f"{w}*(v(v{low + bit}) gt 0.35)" for bit, w in enumerate(weights))
        lines.append(f"let {name}_value = {terms}")
    for time in SAMPLES_NS:
        for name, _, _ in OUTPUTS:
            tag = f"{time:g}".replace(".", "p")
            lines.append(f"meas tran {name}_{tag} find {name}_value at={time}n")
    lines += ["echo run_done", ".endc", ".end", ""]
    return "\n".join(lines)


# sample times: in reset, after the first edge, after the TDC change, at the end
SAMPLES_NS = (3.0, 6.0, 12.5, 63.0)


@pytest.fixture(scope="module")
def figures():
    vvp = BUILD / "kavrel_cosim.vvp"
    compile_wrapper(PRESET, vvp)
    log = spice.run(deck(vvp, 64), BUILD, "cosim_smoke")
    return spice.figures(log)


def test_static_fields(figures):
    for time in ("3", "63"):
        assert figures[f"n_{time}"] == 12
        assert figures[f"band_{time}"] == 2
        assert figures[f"shunt_en_{time}"] == 1
        assert figures[f"sel_clk_{time}"] == 5
        assert figures[f"sel_strobe_{time}"] == 3
        assert figures[f"done_{time}"] == 0


def test_code_moves_one_cycle_after_the_comparison(figures):
    # kp = 2 fine codes per LSB: +7 while saturated late, then +3 plus one step of ki
    assert figures["code_3"] == 2000
    assert figures["code_6"] == 2007
    assert figures["code_12p5"] == 2003
    assert 2002 <= figures["code_63"] <= 2006


@pytest.mark.parametrize("tag", ["3", "6", "12p5", "63"])
def test_lines_match_code(figures, tag):
    # K = 8 (32 row + col) + fine, with up to 15 fine lines on
    code = int(figures[f"code_{tag}"])
    coarse = 32 * figures[f"row_{tag}"] + figures[f"col_{tag}"]
    assert 8 * coarse + figures[f"fine_{tag}"] == code
    assert 0 <= figures[f"fine_{tag}"] <= 15
