#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# loop.py    closed-loop bench with the logic co-simulated
# ---------------------------------------------------------------------------
import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import settle, spice  # noqa: E402
from bench.cosim import build  # noqa: E402
from model import loop as loop_model  # noqa: E402
from model import measure, registers  # noqa: E402

ROOT      = spice.ROOT
BEHAV_DIR = ROOT / "bench" / "behav"
TOP       = ROOT / "spice" / "kavrel_top.sp"

GROUPS = {
    "dco":       ("ring", "dcr", "shunt", "ssa"),
    "divider":   ("divider",),
    "pfd_tdc":   ("pfd_tdc",),
    "acbuf":     ("acbuf",),
    "phase_mux": ("phase_mux",),
}
KIT_CELLS = ["INVx1_ASAP7_75t_R", "BUFx2_ASAP7_75t_R"]

# ---------------------------------------------------------------------------
# Loop settings
# ---------------------------------------------------------------------------
N_DIVIDE        = 16
F_TARGET_GHZ    = 5.0
T_REF           = 1 / 312.5e6
ALPHA           = 0.197
BETA            = 0.0095
LSB_DEFAULT     = 3e-12
START_ERROR     = 20e-12
START_TOL       = 1e-12
MAX_STEP        = 4e-12
CHGTOL_FALLBACK = 5e-15
SAMPLE_LEAD     = 0.1e-9
SEL_CLK         = 0
SEL_STROBE      = 2

# held start: windows of two reference periods, settled when two in a row agree,
# judged at a pause 0.6 of a period after each held edge
REF_FIRST       = 0.5e-9
CHECK_LAG       = 0.6
SETTLE_SPAN     = 2
SETTLE_TOL      = 50e-6
PRESET_TOL      = 200e-6
COARSE_TOL      = 2000e-6
PASS_CYCLES     = 6
PASS_CYCLES_MAX = 12
CODE_PASSES     = 4
START_OFFSETS   = (0, -1, 1, -2, 2)

# first guess: the DCO deck with the top's phase wire at the deck's step, read
# after MIRROR_SKIP, at most MIRROR_READINGS codes
MIRROR_SKIP     = 5e-9
MIRROR_WINDOWS  = 8
MIRROR_EDGES    = 8
MIRROR_TOL      = 100e-6
MIRROR_READINGS = 2
RING_PHASES     = tuple(f"ph{k}" for k in range(8))

# lock and hold, in reference cycles after release
LOCK_STAY       = 32
HOLD_WINDOW     = 16
LOCK_LIMIT      = 40
MODEL_CYCLES    = 40
PROGRESS_CYCLES = 8

# ---------------------------------------------------------------------------
# Bench sources
# ---------------------------------------------------------------------------
EDGE        = 20e-12
LINE_HOLD   = 40e-12
LINE_FADE   = 10e-12
INPUT_LOAD  = 0.6e-15
LOGIC_DELAY = "10p"
DECK_OPTIONS = "abstol=1e-10 klu"

# Maximum step and charge tolerance of the deck, tried in this order where a
# deck stops. The 4 ps step with the default chgtol of 1e-14 C is the deck's
# own; the tighter chgtol lets the step control see the charge of the lightly
# loaded nodes (see the note on the held pass at ff_m40c).
SETTINGS = ((MAX_STEP, None), (MAX_STEP, CHGTOL_FALLBACK), (MAX_STEP / 2, None))

# At ff_m40c the 4 ps deck stopped in every recorded run, its own setting at
# 0.16 ns and the tighter chgtol in the closed run, so the deck starts there
# at 2 ps and sign-off does not pay for runs that stop.
FIRST_SETTING = {"ff_m40c": SETTINGS[-1]}
SUPPLIES     = {"osc": "vdd_osc", "clk": "vdd_clk", "tdc": "vdd_tdc", "if": "vdd_if"}

# logic output fields as (name, lowest dout bit, width); code, lock, cal_fail,
# step and the wrapper's run monitor (done) reach no block
FIELDS = [("row", 0, 31), ("col", 31, 31), ("fine", 62, 15), ("band", 77, 2), ("en", 79, 1),
          ("n", 80, 5), ("sel_clk", 85, 3), ("sel_strobe", 88, 3), ("code", 91, 14), ("lock", 105, 1),
          ("cal_fail", 106, 1), ("step", 107, 3), ("done", 110, 1)]
DOUT_BITS = 111
LINE_GROUPS = ("row", "col", "fine")
MONITORS    = ("code", "lock", "cal_fail", "step", "done")
SINGLE_BITS = ("en", "lock", "cal_fail", "done")

# The SSA's output and its slow node, printed at the end of the held state
# beside the same nodes at the ssa bench's own operating point.
SSA_LEVELS     = {"ssa_vg": "xtop.vg", "ssa_slow": "xtop.xssa.p"}
SSA_BENCH_NODE = {"ssa_vg": "vg", "ssa_slow": "xssa.p"}

# closed reference train, placed by v(ref_move); reset released at v(release_at)
CLOSED_ORIGIN = 1e-9
RELEASE_NEVER = 1e6

HELD_WAVES = ["vref", "vdiv", "dph", "vring"]
WAVES      = ["vref", "vdiv", "ones", "code", "rows", "cols", "fines", "lock",
              "i_osc", "i_clk", "i_tdc", "i_if"]


class LoopError(RuntimeError):
    pass


class OperatingPointError(LoopError):
    pass


# ===========================================================================
# Loop gain
# ===========================================================================

def loop_gain_lsb(kdco_hz, f_hz, n, lsb_s):
    """K in TDC LSB per fine code per reference cycle."""
    for name, value in (("kdco_hz", kdco_hz), ("f_hz", f_hz), ("n", n), ("lsb_s", lsb_s)):
        if not (isinstance(value, (int, float)) and np.isfinite(value) and value > 0):
            raise LoopError(f"{name} must be a positive number, not {value!r}")
    return n * kdco_hz / f_hz ** 2 / lsb_s


def loop_gains(k_lsb):
    """kp and ki in fine codes per LSB for the normalised gains."""
    if not (isinstance(k_lsb, (int, float)) and np.isfinite(k_lsb) and k_lsb > 0):
        raise LoopError(f"loop gain must be positive, not {k_lsb!r}")
    return ALPHA / k_lsb, BETA / k_lsb


def preset(band, code, kp, ki, n=N_DIVIDE, integrator=None):
    """Logic parameters for a preset start; the integrator may carry a fraction of a code."""
    (kp_mantissa, kp_shift), (ki_mantissa, ki_shift) = registers.gain_registers(kp, ki)
    return {"N": n, "BAND": band, "PRESET_CODE": code,
            "PRESET_INTEGRATOR": registers.integrator_word(code if integrator is None else integrator),
            "KP_MANTISSA": kp_mantissa, "KP_SHIFT": kp_shift,
            "KI_MANTISSA": ki_mantissa, "KI_SHIFT": ki_shift,
            "SHUNT_EN": 1, "SEL_CLK": SEL_CLK, "SEL_STROBE": SEL_STROBE}


def register_gains(kp, ki):
    """kp and ki as the logic applies them, after the mantissa's rounding."""
    return registers.gains(*registers.gain_registers(kp, ki))


def lsb_from_thresholds(thresholds):
    values = measure.as_increasing(thresholds, "TDC thresholds", minimum=7)
    if len(values) != 7:
        raise LoopError(f"seven TDC thresholds expected, not {len(values)}")
    return (values[-1] - values[0]) / 6


# ===========================================================================
# Netlist
# ===========================================================================

SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I | re.M)


def subckt_names(text):
    return {name.lower() for name in SUBCKT.findall(text)}


def drop_subckt(text, name):
    """The netlist without one .subckt definition."""
    pattern = re.compile(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*\n?", re.I | re.M | re.S)
    result, count = pattern.subn("", text)
    if count != 1:
        raise LoopError(f"{count} definitions of {name} in the netlist")
    return result


def parse_groups(text):
    if not text:
        return set()
    groups = {item.strip() for item in text.split(",") if item.strip()}
    unknown = groups - set(GROUPS)
    if unknown:
        raise LoopError(f"unknown block group(s) {sorted(unknown)}; known: {sorted(GROUPS)}")
    return groups


def block_netlist(behavioural):
    """Transistor blocks, behavioural stand-ins, kit cells and the top."""
    swapped = [block for group in sorted(behavioural) for block in GROUPS[group]]
    transistor = [block for group in GROUPS for block in GROUPS[group] if block not in swapped]

    if os.environ.get("SIGNOFF_NETLIST"):
        text = spice.netlist()
        for block in swapped:
            if block in subckt_names(text):
                text = drop_subckt(text, block)
        for cell in KIT_CELLS:
            if cell.lower() not in subckt_names(text):
                text += "\n" + spice.kit_cell(cell)
    else:
        missing = [block for block in transistor if not (ROOT / "spice" / f"{block}.sp").exists()]
        if missing:
            raise LoopError(f"no transistor netlist for {missing}; name their groups behavioural")
        text = spice.netlist(transistor, KIT_CELLS)

    # the kit's devices carry w, which the OSDI model refuses
    text = re.sub(r"^(N\S*\s.*?)\s[Ww]=\S+", r"\1", text, flags=re.M)

    names = subckt_names(text)
    absent = [block for block in transistor if block not in names]
    if absent:
        raise LoopError(f"the netlist holds no .subckt for {absent}")

    parts = [text] + [(BEHAV_DIR / f"{block}.sp").read_text() for block in swapped]
    parts.append(TOP.read_text())
    return "\n".join(parts)


def transistor_count(text, top="kavrel_top"):
    """Transistors below one subcircuit, every instance counted."""
    bodies = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", text, re.I | re.M | re.S):
        bodies[match.group(1).lower()] = match.group(2)
    if top.lower() not in bodies:
        raise LoopError(f"no .subckt {top} in the netlist")

    counts = {}

    def count(name, trail=()):
        if name in trail:
            raise LoopError(f"recursive subcircuit {name}")
        if name not in counts:
            total = 0
            for line in re.sub(r"\n\+", " ", bodies[name]).splitlines():
                words = line.split()
                if not words or words[0][0] in "*$":
                    continue
                if words[0][0] in "NnMm":
                    total += 1
                elif words[0][0] in "Xx":
                    cells = [w for w in words[1:] if "=" not in w and w.lower() != "params:"]
                    child = cells[-1].lower()
                    if child not in bodies:
                        raise LoopError(f"{name} instantiates {child}, which is not defined")
                    total += count(child, trail + (name,))
            counts[name] = total
        return counts[name]

    return count(top.lower())


# ===========================================================================
# Deck
# ===========================================================================

def top_ports():
    words = re.search(r"^\.subckt\s+kavrel_top\s(.*?)\n(?!\+)", TOP.read_text(), re.I | re.M | re.S)
    if not words:
        raise LoopError(f"no .subckt kavrel_top in {TOP.name}")
    return words.group(1).replace("+", " ").split()


def spare_outputs(text=None):
    """Outputs of the top's clock buffers that no instance and no port takes."""
    text = re.sub(r"\n\+", " ", TOP.read_text() if text is None else text)
    body = re.search(r"^\.subckt\s+kavrel_top\s(.*?)^\.ends", text, re.I | re.M | re.S)
    if not body:
        raise LoopError("no .subckt kavrel_top in the top netlist")
    header, *rows = body.group(1).splitlines()
    ports = set(header.split())
    instances = [line.split("$")[0].split() for line in rows if line[:1] and line[0] in "Xx"]
    spare = []
    for words in instances:
        if words[-1].lower() != "acbuf":
            continue
        output = words[2]
        taken = any(output in other[1:-1] for other in instances if other is not words)
        if not taken and output not in ports:
            spare.append(output)
    return spare


def field_nets():
    """Net of every dout bit."""
    nets = {}
    for name, low, width in FIELDS:
        for bit in range(width):
            nets[low + bit] = name if name in SINGLE_BITS else f"{name}{bit}"
    if sorted(nets) != list(range(DOUT_BITS)):
        raise LoopError(f"the output fields do not cover dout[{DOUT_BITS - 1}:0] once each")
    return nets


def ref_pwl(edges, edge=EDGE):
    """Reference source through the given rising-edge start times, half a gap high."""
    edges = measure.as_increasing(edges, "reference edges", minimum=2)
    gaps = np.diff(edges)
    if edges[0] < edge or np.any(gaps < 4 * edge):
        raise LoopError("reference edges are closer than four edge times")
    points = ["0 0"]
    for k, rise in enumerate(edges):
        high = min(T_REF, gaps[k] if k < len(gaps) else T_REF) / 2 - edge
        points += [f"{rise:.6e} 0", f"{rise + edge:.6e} {{vdd}}",
                   f"{rise + edge + high:.6e} {{vdd}}", f"{rise + 2 * edge + high:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def ref_source(edges, vdd, edge=EDGE, argument="time"):
    """The same waveform as a function of `argument` for a B source, which sets no breakpoints.

    A B source's pwl goes on along its end segments, so the waveform is
    held flat to 1 s after its last edge.
    """
    if not (isinstance(vdd, (int, float)) and vdd > 0):
        raise LoopError(f"supply {vdd!r} is not a positive voltage")
    points = ref_pwl(edges, edge)[len("pwl("):-1].replace("{vdd}", f"{vdd:.6g}").split() + ["1", "0"]
    return f"pwl({argument}, " + ", ".join(points) + ")"


def deck(corner, netlist, vvp, held_edges, closed_count, behavioural_params, initial="", options="",
         levels=None, ssa=True):
    """The closed-loop deck, held in reset on the held edges until the bench releases it.

    The reference follows held_edges while v(ref_select) is 1. The bench then
    sets it to 0, and the reference follows closed_count edges a period apart
    from v(ref_move) nanoseconds; reset is released at v(release_at). All three
    are DC sources that a paused run alters.
    """
    vdd = corner["vdd"]
    half = vdd / 2
    lines = ["* kavrel closed loop, logic co-simulated", spice.header(corner["name"]), netlist, ""]

    # behavioural fits
    if behavioural_params:
        lines += [f".param {name} = {value:.9g}" for name, value in behavioural_params.items()]
        lines.append("")

    # supplies
    lines += [f"V{group:<5} {net:<8} 0  {{vdd}}" for group, net in SUPPLIES.items()]
    lines.append("")

    # reference and reset
    # A PWL source puts a breakpoint at every corner, where ngspice restarts
    # its step, and a moved edge then changed the time grid and with it the
    # ring's phase by tenths of a picosecond. The reference and reset are
    # therefore B sources, which set no breakpoints.
    closed = CLOSED_ORIGIN + T_REF * np.arange(closed_count)
    held_wave = ref_source(held_edges, vdd)
    closed_wave = ref_source(closed, vdd, argument="time - 1e-9 * v(ref_move)")
    lines += ["Vselect  ref_select  0  1",
              "Vmove    ref_move    0  0",
              f"Vrelease release_at  0  {RELEASE_NEVER:g}",
              f"Bref     refin  0  V = v(ref_select) * {held_wave} + (1 - v(ref_select)) * {closed_wave}",
              f"Brst     rst_n  0  V = {vdd:.6g} * pwl(time - 1e-9 * v(release_at), -1, 0, 0, 0, {EDGE:.6e}, 1, 1, 1)",
              ""]

    # logic
    lines += [f".model to_digital adc_bridge in_low={half:.4g} in_high={half:.4g} rise_delay=1p fall_delay=1p",
              f".model to_analog  dac_bridge out_low=0 out_high={vdd:.4g} out_undef={half:.4g}"
              " t_rise=10p t_fall=10p input_load=1e-15",
              f".model logic      d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"] delay={LOGIC_DELAY}"
              " queue_size=4096", ""]
    inputs = ["ref", "rst_n", "early"] + [f"tdc{k}" for k in range(7)] + ["outq"]
    lines.append(f"Ain    [{' '.join(inputs)}] [{' '.join('d_' + n for n in inputs)}] to_digital")
    din = ["d_" + net for net in inputs]
    dout = [f"dout{bit}" for bit in range(DOUT_BITS)]
    lines.append(f"Alogic [{' '.join(reversed(din))}]")
    lines.append(f"+      [{' '.join(reversed(dout))}] logic")
    nets = field_nets()
    lines.append(f"Aout   [{' '.join(dout[bit] for bit in sorted(nets))}]")
    lines.append(f"+      [{' '.join(nets[bit] + '_d' for bit in sorted(nets))}] to_analog")

    # The bridges drive 0 V at the operating point and reach the logic's reset
    # levels only after its first delay, so each line is held at its level
    # until then. A series resistor into a bare gate is a femtosecond time
    # constant that stalled trap integration above a 4 ps step (node row0).
    hold = f"max(0, min(1, ({LINE_HOLD + LINE_FADE:.3e} - time) / {LINE_FADE:.3e}))"
    for bit in sorted(nets):
        net = nets[bit]
        if net.startswith(MONITORS):
            lines.append(f"R{net:<12} {net}_d  0  1meg")
        elif levels is None:
            lines.append(f"B{net:<12} {net}  0  V = v({net}_d)")
        else:
            level = levels[net] * vdd
            lines.append(f"B{net:<12} {net}  0  V = v({net}_d) + ({level:.4g} - v({net}_d)) * {hold}")
    lines.append("")

    # loads of the logic inputs
    for net in ["early"] + [f"tdc{k}" for k in range(7)] + ["outq"]:
        lines.append(f"C{net:<6} {net}  0  {INPUT_LOAD:g}")
    lines.append("")

    # top
    nets_of = {"refin": "refin", "ref": "ref", "div": "div", "outq": "outq", "early": "early",
               "clk": "clk", "strobe": "strobe", "vss": "0"}
    nets_of.update({f"tdc{k}": f"tdc{k}" for k in range(7)})
    nets_of.update({net: net for net in SUPPLIES.values()})
    nets_of.update({net: net for net in nets.values() if not net.startswith(MONITORS)})
    ports = top_ports()
    unknown = [port for port in ports if port not in nets_of]
    if unknown:
        raise LoopError(f"kavrel_top ports {unknown} have no bench net")
    lines.append("Xtop " + " ".join(nets_of[port] for port in ports) + " kavrel_top")
    lines += ["Cclk    clk     0  3f", "Cstrobe strobe  0  3f"]

    # The phase buffers that drive no block switch their bare outputs in about
    # 2 ps at ff_m40c, and trap integration at a 4 ps step failed on the step
    # after such an edge. Each is given the load of one logic input.
    lines += [f"Cspare{k:<4} xtop.{net}  0  {INPUT_LOAD:g}" for k, net in enumerate(spare_outputs())]
    lines.append("")
    if initial:
        lines += [initial, ""]

    # ngspice keeps every node of the run in memory unless told otherwise, about
    # 3000 vectors or 530 MB over 67 ns here, so only what is read is kept.
    lines += saves(held_lets(vdd, ssa) + closed_lets(vdd) + [f"stop when v(done_d) > {half:.4g}"])

    # The kit cells' resting nodes carry only leakage, and the default abstol of
    # 1 pA held them to 25 Newton iterations a step, so it is relaxed to 100 pA.
    # KLU saves about a tenth of the CPU time here, and the deck runs no .noise.
    lines += [f".options method=trap {DECK_OPTIONS} {options}".rstrip(), spice.SSA_OPTIONS, ".end", ""]
    return "\n".join(lines)


def held_lets(vdd, ssa=True):
    """Vectors that judge the held deck: edges, ring phase, VRING and the SSA's levels."""
    lets = ["let vref = v(ref)", "let vdiv = v(div)", "let dph = v(xtop.ph0) - v(xtop.ph4)",
            "let vring = v(xtop.vring)"]
    if ssa:
        lets += [f"let {name} = v({node})" for name, node in SSA_LEVELS.items()]
    return lets


def closed_lets(vdd):
    """Vectors that judge the closed run: TDC count, code, lines, lock flag and supply currents."""
    half = vdd / 2
    lets = ["let vref = v(ref)", "let vdiv = v(div)",
            "let ones = " + " + ".join(f"(v(tdc{k}) gt {half:.4g})" for k in range(7))]
    code_bits = sum(width for name, _, width in FIELDS if name == "code")
    lets.append("let code = " + " + ".join(f"{1 << bit}*(v(code{bit}_d) gt {half:.4g})"
                                          for bit in range(code_bits)))
    for group in LINE_GROUPS:
        width = next(width for name, _, width in FIELDS if name == group)
        lets.append(f"let {group}s = " + " + ".join(f"(v({group}{bit}_d) gt {half:.4g})" for bit in range(width)))
    lets.append(f"let lock = v(lock_d) gt {half:.4g}")
    lets += [f"let i_{group} = -i(v{group})" for group in SUPPLIES]
    return lets


def saves(control):
    """.save lines for every vector the control lines read, as the other benches build them."""
    try:
        return spice.saves(control)
    except ValueError as error:
        raise LoopError(str(error)) from error


DIVIDER_STATE = ("q1", "mo1", "q2", "mo2", "q3", "mo3", "q4", "t1", "t2", "t3", "t4")
ACBUFS        = ["xbuf_ph0", "xbuf_clk", "xbuf_strobe"] + [f"xbuf_ph{k}" for k in range(1, 8)]


SUPPLY_GROUPS = {"osc": ("dco",), "clk": ("acbuf", "divider", "phase_mux"), "tdc": ("pfd_tdc",), "if": ()}


def measured_supplies(behavioural):
    """Supplies feeding at least one transistor block; a stand-in draws no real current."""
    return tuple(group for group, blocks in SUPPLY_GROUPS.items()
                 if not blocks or any(block not in behavioural for block in blocks))


def initial_conditions(behavioural, vdd, vring=None):
    """Start state and operating-point guesses for the transistor blocks."""
    half = vdd / 2
    ic, nodeset = [], []

    # ring started on an edge, as the dco bench does
    if "dco" not in behavioural:
        ic += ["v(xtop.ph0)=0", f"v(xtop.ph4)={0.6 * vdd:.4g}"]

    # Without a guess for VRING the operating point failed at some codes
    # (7057 at tt_25c), so it starts from the DCO bench's settled VRING.
    if "dco" not in behavioural and vring is not None:
        nodeset.append(f"v(xtop.vring)={vring:.4g}")

    # TSPC flops have no DC solution of their own
    if "divider" not in behavioural:
        ic += [f"v(xtop.xdivider.{node})=0" for node in DIVIDER_STATE] + ["v(xtop.dclk)=0"]

    # every self-biased inverter near its trip point
    if "acbuf" not in behavioural:
        nodeset += [f"v(xtop.{buffer}.{node})={half:.4g}" for buffer in ACBUFS for node in ("gate", "mid")]
    if "phase_mux" not in behavioural:
        nodeset += [f"v(xtop.{mux}.{kind}{k})={half:.4g}"
                    for mux in ("xmux_clk", "xmux_strobe") for kind in "gi" for k in range(8)]

    lines = []
    if ic:
        lines.append(".ic " + " ".join(ic))
    if nodeset:
        lines.append(".nodeset " + " ".join(nodeset))
    return "\n".join(lines)


# ===========================================================================
# Start state
# ===========================================================================

def reset_levels(parameters, workdir):
    """Level of every logic output while reset is held, from the wrapper under Icarus."""
    vvp = Path(workdir) / "reset_levels.vvp"
    build.compile_levels(parameters, vvp)
    result = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    match = re.search(r"^dout (\d+) ([01xzXZ]+)$", result.stdout, re.M)
    if result.returncode != 0 or not match:
        raise LoopError(f"no reset levels from the logic:\n{result.stdout}{result.stderr}")
    width, bits = int(match.group(1)), match.group(2)
    if width != DOUT_BITS or len(bits) != DOUT_BITS:
        raise LoopError(f"the logic has {width} outputs, the bench {DOUT_BITS}")
    if re.search(r"[xzXZ]", bits):
        raise LoopError(f"the logic leaves outputs unknown in reset: {bits}")
    nets = field_nets()
    return {nets[bit]: int(level) for bit, level in enumerate(reversed(bits))}


def interface_ic(levels, vdd):
    """Initial voltages of the interface kit cells' outputs at the logic's reset levels."""
    values = {}

    # each interface cell's output, from the top's instances of the kit cells
    top = re.sub(r"\n\+", " ", TOP.read_text())
    for cell in KIT_CELLS:
        order = [port.upper() for port in spice.kit_ports(cell)]
        inverting = cell.upper().startswith("INV")
        for line in top.splitlines():
            words = line.split()
            if len(words) != len(order) + 2 or words[-1] != cell or words[0][0] not in "Xx":
                continue
            source = words[1 + order.index("A")]
            if source in levels:
                level = 1 - levels[source] if inverting else levels[source]
                values[f"xtop.{words[1 + order.index('Y')]}"] = level * vdd
    return " ".join(f"v({node})={value:.4g}" for node, value in values.items())


def held_frequency(time_s, dph, t_first=0.0, span=SETTLE_SPAN, strict=True):
    """Settled DCO frequency of a held deck, from windows of `span` reference periods.

    A window starts every period and is compared with the one that starts
    right after its end, so two settled windows share no edge. Unless strict,
    a deck that has not settled gives its last window, marked unsettled.
    """
    edges = measure.crossings(time_s, dph, 0.0, "rising")
    count = int((edges[-1] - t_first) // T_REF) - span + 1
    if count < span + 1:
        raise LoopError(f"the held run covers {max(count, 0)} windows of {span} periods, {span + 1} needed")
    values = measure.window_frequencies(edges, t_first, span * T_REF, count, hop=T_REF)
    try:
        window = measure.settled_window(values, SETTLE_TOL, gap=span)
    except measure.NotSettled:
        if strict:
            raise
        return {"f_hz": float(values[-1]), "settled_s": None, "windows": values, "settled": False}
    return {"f_hz": float(np.mean([values[window], values[window + span]])),
            "settled_s": t_first + (window + 2 * span) * T_REF, "windows": values, "settled": True}


def buffer_delay(schedule, ref_cross, last):
    """Reference source edge to buffered crossing, from the held pass itself.

    A pass that settles in its last window can end before the crossing of
    its last held edge, so the latest held edge up to `last` that has a
    crossing within a quarter period gives the buffer's delay.
    """
    schedule = measure.as_increasing(schedule, "source edges")
    ref_cross = measure.as_increasing(ref_cross, "reference crossings")
    if not 0 <= last < len(schedule):
        raise LoopError(f"held edge {last} is outside {len(schedule)} source edges")
    for edge in schedule[last::-1]:
        after = ref_cross[ref_cross > edge]
        if len(after) and after[0] - edge <= T_REF / 4:
            return after[0] - edge
    raise LoopError("no buffered reference crossing follows a held source edge")


def release_edges(schedule, ref_cross, div_cross, settled_s, f_hz, error=START_ERROR, count=100):
    """Reference source edges stepped once so that the first compared edge leads div by `error`.

    The held pass and the closed run share every source edge up to the first
    one after settling, and the next edge is moved to `error` ahead of a
    divided edge of the pass. Returns the edges and the index of the moved one.
    """
    schedule = measure.as_increasing(schedule, "source edges", minimum=2)
    ref_cross = measure.as_increasing(ref_cross, "reference crossings")
    div_cross = measure.as_increasing(div_cross, "divided crossings", minimum=2)
    if not f_hz > 0:
        raise LoopError(f"frequency {f_hz!r} is not positive")
    later = np.flatnonzero(schedule >= settled_s)
    if len(later) == 0:
        raise LoopError(f"no source edge after the deck settled at {settled_s:g} s")
    last = int(later[0])

    delay = buffer_delay(schedule, ref_cross, last)

    # first divided edge far enough after the last held edge, extrapolated when the pass ended
    earliest = schedule[last] + 0.75 * T_REF + error + delay
    period = N_DIVIDE / f_hz
    target = div_cross[div_cross >= earliest]
    if len(target):
        edge = target[0]
    else:
        edge = div_cross[-1] + np.ceil((earliest - div_cross[-1]) / period) * period
    first = edge - error - delay
    edges = np.concatenate([schedule[:last + 1], first + T_REF * np.arange(count)])
    return edges, last + 1


# ===========================================================================
# Measurement
# ===========================================================================

def next_code(passes, kdco_hz, f_target=F_TARGET_GHZ * 1e9):
    """Next preset code from the measured (code, frequency) passes, by secant when it can."""
    code, f_hz = passes[-1]
    slope = kdco_hz
    if len(passes) > 1:
        (code_a, f_a), (code_b, f_b) = passes[-2], passes[-1]
        if code_a != code_b and (f_b - f_a) / (code_b - code_a) > 0:
            slope = (f_b - f_a) / (code_b - code_a)
    if not slope > 0:
        raise LoopError(f"DCO gain {slope!r} is not positive")
    return int(round(code + (f_target - f_hz) / slope))


def cycle_samples(time_s, wave, ref_edges, lead=SAMPLE_LEAD):
    """Values of a waveform just ahead of every reference edge after the first."""
    time_s, wave = measure.as_waveform(time_s, wave)
    edges = measure.as_increasing(ref_edges, "reference edges", minimum=2)
    instants = edges[1:] - lead
    if instants[0] < time_s[0] or instants[-1] > time_s[-1]:
        raise measure.MeasurementError("reference edges fall outside the record")
    return np.interp(instants, time_s, wave)


def tdc_errors(ones):
    """e in LSB from sampled ones counts, refusing anything that is not a count."""
    ones = measure.as_vector(ones, "ones")
    if np.any(np.abs(ones - np.round(ones)) > 1e-6) or np.any((ones < 0) | (ones > 7)):
        raise measure.MeasurementError("sampled ones counts are not whole numbers from 0 to 7")
    return np.round(ones) - 3.5


def analyse(time_s, waves, corner, ref_first, lsb, supplies=tuple(SUPPLIES)):
    """Every loop figure from the waveforms of one closed-loop run.

    Cycle 0 is the comparison at the reference edge that crosses near
    ref_first, the first one that the logic takes after reset.
    """
    vdd = corner["vdd"]
    ref = measure.crossings(time_s, waves["vref"], vdd / 2, "rising")
    div = measure.crossings(time_s, waves["vdiv"], vdd / 2, "rising")
    ref = ref[ref > ref_first - T_REF / 4]
    if len(ref) < 2:
        raise LoopError("no reference edge after the release")
    div = div[div > ref[0] - T_REF / 2]
    count = min(len(div), len(ref) - 1)
    if count < 1:
        raise LoopError("no divided edge after the release")
    ref, div = ref[:count + 1], div[:count]

    dt = measure.phase_error(div, ref)
    e_lsb = tdc_errors(cycle_samples(time_s, waves["ones"], ref))
    codes = cycle_samples(time_s, waves["code"], ref)
    lines = {group: cycle_samples(time_s, waves[f"{group}s"], ref) for group in LINE_GROUPS}
    flag = np.flatnonzero(cycle_samples(time_s, waves["lock"], ref) > 0.5)

    # lock, hold and the agreement of code and edge
    lock = measure.lock_kept(e_lsb, 1, LOCK_STAY)
    hold = measure.edge_hold(dt, lsb, lock, LOCK_STAY, HOLD_WINDOW)
    agreement = measure.code_agreement(e_lsb, dt, lsb)

    # power and line toggles over the stay and the hold window
    judged = LOCK_STAY + HOLD_WINDOW
    supply = np.full_like(time_s, vdd)
    power = {group: measure.average_power(time_s, supply, waves[f"i_{group}"], ref[lock], judged)
             for group in supplies}
    figures = {f"power_{group}_mw": 1e3 * power[group] for group in supplies}
    if set(supplies) == set(SUPPLIES):
        figures["power_mw"] = 1e3 * sum(power.values())
    toggles = measure.toggles_per_cycle(lines, lock, lock + judged)

    hold_dt = dt[lock + LOCK_STAY:lock + judged]
    return {
        "lock_cycles":            lock,
        "tdc_hold_lsb":           hold,
        "code_agreement_lsb":     agreement,
        "start_error_ps":         1e12 * dt[0],
        **figures,
        "dcr_toggles_per_cycle":  toggles,
        **({"logic_lock_cycles": int(flag[0])} if len(flag) else {}),
        "hold_mean_ps":           1e12 * float(np.mean(hold_dt)),
        "hold_spread_ps":         1e12 * float(np.ptp(hold_dt)),
        "cycles":                 count,
        "record": {"t_ref": ref[:count], "t_div": div, "dt": dt, "e_lsb": e_lsb, "code": codes},
    }


def model_edges(f_hz, code, kdco_hz, integrator, kp, ki, thresholds, start_error, cycles=MODEL_CYCLES):
    """Edge errors of the loop model from the transistor run's own start."""
    f_of_code = loop_model.linear_dco(f_hz, kdco_hz, code)
    lsb = lsb_from_thresholds(thresholds)
    word = registers.integrator_word(integrator)
    run = loop_model.simulate(f_of_code, N_DIVIDE, code, kp, ki, cycles=cycles,
                              phase_error=start_error, lsb=lsb, thresholds=thresholds,
                              preset_integrator=word / 2 ** registers.FRAC_BITS)
    return run.dt


def write_record(path, record):
    count = len(record["e_lsb"])
    with open(path, "w") as handle:
        handle.write("cycle,t_ref_ns,t_div_ns,dt_ps,e_lsb,code\n")
        for k in range(count):
            handle.write(f"{k},{record['t_ref'][k] * 1e9:.6f},{record['t_div'][k] * 1e9:.6f},"
                         f"{record['dt'][k] * 1e12:.3f},{record['e_lsb'][k]:g},{record['code'][k]:g}\n")


# ===========================================================================
# Runs
# ===========================================================================

def listed_corner(name, corners):
    """Refuse a corner outside a run's list of corners, naming the command that runs it."""
    if corners is None:
        return
    listed = [item.strip() for item in corners.split(",") if item.strip()]
    if not listed:
        raise LoopError("an empty list of corners")
    if name not in listed:
        raise LoopError(f"the whole loop at {name} is not run here (corners {', '.join(listed)});"
                        f" it runs as make loop CORNER={name}")


def cpu_seconds():
    usage = os.times()
    return usage.children_user + usage.children_system


def oscillator_fit(corner, workdir, args):
    """Band, code, frequency, gain and VRING of the 5 GHz code at the corner."""
    if args.code is not None:
        from bench import dco
        band, code = args.band, args.code
        result = dco.dco_run(code, band, corner["name"], Path(workdir) / "dco")
        kdco = args.kdco if args.kdco is not None else \
            dco.dco_gain(code, band, corner["name"], Path(workdir) / "dco")
        return {"band": band, "code": code, "f_hz": result["f_ghz"] * 1e9, "kdco_hz": kdco,
                "vring": result["vring"], "source": "dco bench at the given code"}

    # The held passes set the preset code on the whole deck, so the first
    # guess comes from the ring's curves and the DCR network's DC currents,
    # in the band that band search selects on them.
    from bench import model, noise
    from model import band_rule, calibration
    try:
        _, point = model.lock_points(corner["name"], Path(workdir) / "dc", noise.netlist(), {})
    except (model.ModelBenchError, calibration.CalibrationError, noise.BenchError, ValueError) as error:
        raise LoopError(f"no DC estimate of the 5 GHz code: {error}") from error
    return {"band": int(point["band"]), "code": int(point["code"]), "f_hz": float(point["f_hz"]),
            "kdco_hz": args.kdco or float(point["kdco_hz"]), "vring": float(point["vring"]),
            "rule": band_rule.figures(point["rules"][16], "n16_"), "source": "DC estimate"}


def phase_wires(text=None):
    """The top's capacitors from a ring phase to ground, as element lines of the DCO deck."""
    text = re.sub(r"\n\+", " ", TOP.read_text() if text is None else text)
    body = re.search(r"^\.subckt\s+kavrel_top\s(.*?)^\.ends", text, re.I | re.M | re.S)
    if not body:
        raise LoopError("no .subckt kavrel_top in the top netlist")
    lines = []
    for line in body.group(1).splitlines()[1:]:
        words = line.split("$")[0].split()
        if len(words) == 4 and words[0][0] in "Cc" and words[1] in RING_PHASES and words[2] in ("vss", "0"):
            lines.append(f"{words[0]}_top {words[1]} 0 {words[3]}")
    return lines


def mirror_frequency(time_s, dph, skip=MIRROR_SKIP):
    """Ring frequency from the rising ph0 - ph4 crossings after skip."""
    edges = measure.crossings(time_s, dph, 0.0, "rising")
    late = edges[edges >= skip]
    if len(late) < MIRROR_EDGES:
        raise LoopError(f"{len(late)} ring edges after {skip * 1e9:g} ns, {MIRROR_EDGES} needed")
    return float(measure.frequency(late))


def mirror_search(read, code, kdco_hz, f_target=F_TARGET_GHZ * 1e9, readings=MIRROR_READINGS, tol=MIRROR_TOL):
    """First preset code from read(code) in Hz, moved by the gain and then by the secant.

    Returns the code and the (code, frequency) readings.
    """
    if not (isinstance(readings, int) and readings >= 1):
        raise LoopError(f"{readings!r} readings")
    points = []
    for _ in range(readings):
        if not registers.CODE_LOW <= code <= registers.CODE_HIGH:
            raise LoopError(f"first guess {code} is outside the code range")
        f_hz = read(code)
        if not (isinstance(f_hz, (int, float)) and np.isfinite(f_hz) and f_hz > 0):
            raise LoopError(f"the reading at code {code} is {f_hz!r}, not a frequency")
        points.append((code, float(f_hz)))
        if abs(f_hz / f_target - 1) <= tol:
            return code, points
        code = next_code(points, settle.GAIN_SHARE * kdco_hz, f_target)
    return code, points


def mirror_reading(corner, workdir, band, code, step):
    """Ring frequency of the DCO deck with the top's phase wire, at the deck's maximum step."""
    from bench import dco
    name = f"mirror_b{band}_c{code}"
    stop_ns = settle.SKIP_NS + settle.run_length_ns(MIRROR_WINDOWS, F_TARGET_GHZ * 1e9)
    wires = phase_wires()
    dco.run_deck(lambda klu: dco.dco_deck(code, band, corner["name"], dco._netlist(), stop_ns, start="run",
                                          vring_guess=dco._guess_vring(code, corner["name"]),
                                          record=f"{name}.txt", max_step_ps=step * 1e12, klu=klu, extra=wires),
                 workdir, name)
    time_s, values = settle._record(workdir, name)
    return mirror_frequency(time_s, values["dph"])


def first_guess(corner, workdir, fit):
    """The DC estimate's code moved until the DCO deck, loaded and stepped as the loop deck, reads 5 GHz.

    The estimate holds VRING by a source and its ring carries only its own
    phase wire, and the loop deck runs at a coarser step, so the held deck
    settled 1500 to 4200 ppm under the estimate.
    """
    started = cpu_seconds()
    workdir = Path(workdir) / "mirror"
    workdir.mkdir(parents=True, exist_ok=True)
    step = first_setting(corner["name"])[0]
    code, points = mirror_search(lambda c: mirror_reading(corner, workdir, fit["band"], c, step),
                                 fit["code"], fit["kdco_hz"])
    return {"estimate_code": fit["code"], "code": code, "mirror": points,
            "mirror_cpu_s": cpu_seconds() - started}


def tdc_fit(corner_name, workdir, nominal=False, options=""):
    """TDC thresholds in seconds and the step they were measured at, at the deck's own options.

    The TDC bench bisects the thresholds with the deck's drivers of ref and
    div and the logic inputs' load, at the deck's maximum step and options.
    Where its deck stops at 4 ps it is run again at 2 ps, and the bench says so.
    """
    from bench import tdc
    have_block = (ROOT / "spice" / "pfd_tdc.sp").exists() or os.environ.get("SIGNOFF_NETLIST")
    if nominal or not have_block:
        return [(k - 3) * LSB_DEFAULT for k in range(7)], "nominal", None
    started = cpu_seconds()
    settings = tuple(dict.fromkeys((first_setting(corner_name), SETTINGS[-1])))
    for k, setting in enumerate(settings):
        step = setting[0]
        extra = f"{DECK_OPTIONS} {options} {setting_options(setting)}".split()
        try:
            curve = tdc.tdc_curve(corner_name, Path(workdir) / "tdc", step_ps=step * 1e12, options=" ".join(extra))
            break
        except (spice.SimulationError, tdc.TdcBenchError) as error:
            if k == len(settings) - 1:
                raise LoopError(f"TDC bench failed at {describe(setting)}: {error}") from error
            print(f"# TDC bench at {describe(setting)} failed ({error}); run again at {describe(settings[k + 1])}")
    print(f"# TDC fit took {(cpu_seconds() - started) / 60:.2f} CPU-minutes")
    return [t * 1e-12 for t in curve], f"bisected at {describe(setting)}", step


def first_setting(corner_name):
    """Integration setting a corner's deck starts at."""
    return FIRST_SETTING.get(corner_name, SETTINGS[0])


def setting_options(setting):
    """Deck options of one integration setting."""
    step, chgtol = setting
    return "" if chgtol is None else f"chgtol={chgtol:g}"


def describe(setting):
    step, chgtol = setting
    return f"a {step * 1e12:g} ps step" + ("" if chgtol is None else f" and chgtol {chgtol:g} C")


def run_at_setting(run, setting=SETTINGS[0]):
    """run(setting) at the deck's present setting, or at each later one where that stops.

    At ff_m40c a 4 ps held pass stopped on the step after a fast edge of a
    lightly loaded node (the divider's first stage at code 2830), and the
    same deck ran at 4 ps with a tighter chgtol and at 2 ps. Returns the
    result and the setting it ran at.
    """
    if setting not in SETTINGS:
        raise LoopError(f"unknown deck setting {setting!r}")
    later = SETTINGS[SETTINGS.index(setting):]
    for k, value in enumerate(later):
        try:
            return run(value), value
        except spice.SimulationError as error:
            if k == len(later) - 1:
                raise
            print(f"# deck stopped at {describe(value)} ({error}); this and every later run at"
                  f" {describe(later[k + 1])}")


OP_FAILED = re.compile(r"[Tt]ransient op failed|initial timepoint", re.M)


def operating_point_failed(log_text):
    """Whether an ngspice log ends a transient without its operating point."""
    if not isinstance(log_text, str) or "Circuit:" not in log_text:
        raise LoopError("not an ngspice log")
    return bool(OP_FAILED.search(log_text))


def run_from_start(run, code, low=registers.CODE_LOW, high=registers.CODE_HIGH):
    """run(start_code) from the preset code's line levels, or from a neighbour's where that has no operating point.

    At ss_m40c the held deck found no operating point with the lines of code
    3016, while codes 3015 and 3008 found it at once. The lines then move to
    the preset's own levels as the start hold ends. Returns the result and
    the code whose levels the operating point was solved at.
    """
    failed = []
    for offset in START_OFFSETS:
        start = code + offset
        if not low <= start <= high:
            continue
        try:
            return run(start), start
        except OperatingPointError as error:
            failed.append(start)
            print(f"# no operating point from the lines of code {start} ({error})")
    raise LoopError(f"no operating point from the lines of codes {failed}")


def held_checks(first=2 * SETTLE_SPAN, last=PASS_CYCLES_MAX):
    """Held edges after which the deck is judged, and the pause time after each.

    A pause falls CHECK_LAG of a period after its held edge, after that
    edge's fall and before any moved edge, so that the run can be released
    from it. Two windows of SETTLE_SPAN periods and a third to compare need
    2 * SETTLE_SPAN edges first.
    """
    if not REF_FIRST + (first + CHECK_LAG) * T_REF >= (2 * SETTLE_SPAN) * T_REF:
        raise LoopError(f"a pause after held edge {first} comes before three windows")
    return [(k, REF_FIRST + (k + CHECK_LAG) * T_REF) for k in range(first, last + 1)]


def held_state(time_s, waves, vdd, names=()):
    """Settled frequency, VRING and the named levels of a held record, averaged over its last windows."""
    settled = held_frequency(time_s, waves["dph"], strict=False)
    last = time_s >= time_s[-1] - SETTLE_SPAN * T_REF
    levels = {name: float(np.mean(waves[name][last])) for name in ("vring",) + tuple(names)}
    return dict(settled, **levels,
                ref=measure.crossings(time_s, waves["vref"], vdd / 2, "rising"),
                div=measure.crossings(time_s, waves["vdiv"], vdd / 2, "rising"))


def ssa_level_error(deck_levels, bench_levels):
    """Largest difference in volts between the held deck's SSA levels and the ssa bench's own.

    Both are keyed as SSA_LEVELS; a level missing from either side fails.
    """
    names = set(SSA_LEVELS)
    for side, levels in (("deck", deck_levels), ("ssa bench", bench_levels)):
        missing = names - set(levels or {})
        if missing:
            raise LoopError(f"the {side} gives no {sorted(missing)}")
        for name in names:
            value = levels[name]
            if not (isinstance(value, (int, float)) and np.isfinite(value)):
                raise LoopError(f"the {side}'s {name} is {value!r}, not a voltage")
    return max(abs(deck_levels[name] - bench_levels[name]) for name in names)


def ssa_op_levels(figures):
    """The SSA_LEVELS from the figures of the ssa bench's operating-point deck."""
    levels = {}
    for name, node in SSA_BENCH_NODE.items():
        value = (figures or {}).get(node)
        if isinstance(value, bool) or not (isinstance(value, (int, float)) and np.isfinite(value)):
            raise LoopError(f"the ssa bench's operating point gives {node} as {value!r}")
        levels[name] = float(value)
    return levels


def ssa_bench_levels(corner_name, workdir):
    """SSA levels at the ssa bench's own operating point at the corner."""
    from bench import ssa
    ssa.prepare(workdir, corner_name)
    return ssa_op_levels(ssa.run(ssa.OP_DECK, workdir, "ssa_op", {}))


def pause_state(session, vdd):
    """Simulated time, run monitor and TDC count at a pause of the closed run."""
    half = vdd / 2
    ones = " + ".join(f"(v(tdc{k})[length(time) - 1] gt {half:.4g})" for k in range(7))
    reply = session.command("let now = time[length(time) - 1]",
                            f"let done_now = v(done_d)[length(time) - 1] gt {half:.4g}",
                            f"let ones_now = {ones}", "print now done_now ones_now")
    values = {}
    for name in ("now", "done_now", "ones_now"):
        match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)\s*$", reply, re.M)
        if not match:
            raise LoopError(f"no {name} in ngspice's reply {reply!r}")
        values[name] = float(match.group(1))
    return values["now"], values["done_now"] > 0.5, values["ones_now"]


def judged_end(time_s, ones, vref, ref_first, vdd, margin=SAMPLE_LEAD):
    """Time by which a closed record holds every cycle that lock, hold and power read, or None.

    Once the TDC has stayed in the central bins for LOCK_STAY cycles, lock is
    decided, and the judgement reads the HOLD_WINDOW cycles after the stay
    up to the reference edge LOCK_STAY + HOLD_WINDOW cycles after lock.
    """
    ref = measure.crossings(time_s, vref, vdd / 2, "rising")
    ref = ref[ref > ref_first - T_REF / 4]
    if len(ref) < 2:
        return None
    e_lsb = tdc_errors(cycle_samples(time_s, ones, ref))
    try:
        lock = measure.lock_start(e_lsb, 1, LOCK_STAY)
    except measure.NotLocked:
        return None
    return ref[lock] + (LOCK_STAY + HOLD_WINDOW) * T_REF + margin


def read_closed(session, workdir, vdd):
    lets = [line for line in closed_lets(vdd) if line.split()[1] in ("vref", "ones")]
    session.command(*lets, "wrdata loop_closed.txt vref ones")
    return measure.read_wrdata(Path(workdir) / "loop_closed.txt")


def read_held(session, workdir, vdd, ssa):
    names = tuple(SSA_LEVELS) if ssa else ()
    session.command(*held_lets(vdd, ssa), f"wrdata loop_held.txt {' '.join(HELD_WAVES + list(names))}")
    time_s, waves = measure.read_wrdata(Path(workdir) / "loop_held.txt")
    return held_state(time_s, waves, vdd, names)


def run_code(corner, netlist, parameters, workdir, behavioural_params, initial, setting, levels=None,
             ssa=True, label=0):
    """One ngspice run at one preset code: held in reset until settled, then released in the same run.

    The run pauses after each held edge and the bench reads its windows. A
    deck settled within PRESET_TOL of the target is released from that
    pause, so the closed run continues from the held state instead of
    replaying it. Otherwise the run ends there, once the deck has settled,
    or after PASS_CYCLES when it is further than COARSE_TOL off, or after
    PASS_CYCLES_MAX. The operating point is solved with the lines at
    `levels`, by default the preset's own, and the lines move to the
    preset's levels as the start hold ends. The log of a run that stops is
    kept as loop.stopN.log.
    """
    vdd = corner["vdd"]
    workdir = Path(workdir)
    vvp = workdir / "kavrel_cosim.vvp"
    build.compile_logic(parameters, vvp)
    levels = levels or reset_levels(parameters, workdir)
    start = f"{initial}\n.ic {interface_ic(levels, vdd)}".strip()
    held_edges = REF_FIRST + T_REF * np.arange(PASS_CYCLES_MAX + 1)
    judged = LOCK_LIMIT + LOCK_STAY + HOLD_WINDOW + 3
    checks = held_checks()
    text = deck(corner, netlist, vvp.name, held_edges, judged + 2, behavioural_params, start,
                setting_options(setting), levels, ssa)
    t_end = checks[-1][1] + (judged + 3) * T_REF

    try:
        with spice.Session(text, workdir, "loop") as session:
            session.command("set wr_vecnames", "option numdgt=12")
            session.command(f"stop when time > {checks[0][1]:.6e}", f"tran 1p {t_end:.6e} 0 {setting[0]:.3e}")

            # held state, judged at each pause
            for index, (edge, pause) in enumerate(checks):
                held = read_held(session, workdir, vdd, ssa)
                error = held["f_hz"] / (F_TARGET_GHZ * 1e9) - 1
                if held["settled"] or edge == checks[-1][0] or (edge >= PASS_CYCLES and abs(error) > COARSE_TOL):
                    break
                session.command("delete all", f"stop when time > {checks[index + 1][1]:.6e}", "resume")
            held.update(levels=levels, edges=held_edges, cycles=edge, cpu_s=session.cpu_seconds(), error=error)
            state = f"settled after {held['settled_s'] * 1e9:.1f} ns" if held["settled"] else "not settled"
            print(f"# pass {label}: code {parameters['PRESET_CODE']}, {edge} cycles, {state} at"
                  f" {held['f_hz'] / 1e9:.6f} GHz ({error * 1e6:+.0f} ppm), VRING {held['vring']:.4f} V,"
                  f" {held['cpu_s']:.0f} s CPU", flush=True)
            if not (held["settled"] and abs(error) <= PRESET_TOL):
                return {"held": held, "accepted": False}

            # release from the pause
            edges, first = release_edges(held_edges, held["ref"], held["div"], held["settled_s"], held["f_hz"],
                                         count=judged + 2)
            now = session.time()
            if not edges[first - 1] + T_REF / 2 + 2 * EDGE < now < edges[first]:
                raise LoopError(f"the pause at {now * 1e9:.3f} ns does not lie between held edge"
                                f" {edges[first - 1] * 1e9:.3f} ns and the moved edge {edges[first] * 1e9:.3f} ns")
            release = edges[first + 1] - 0.25 * T_REF
            stop = edges[first] + judged * T_REF
            session.command("alter vselect dc = 0",
                            f"alter vmove dc = {(edges[first] - CLOSED_ORIGIN) * 1e9:.9f}",
                            f"alter vrelease dc = {release * 1e9:.9f}")

            # Closed run, with a line every PROGRESS_CYCLES. Once lock is decided
            # the run ends where the judgement's last cycle does, a cycle or two
            # before the wrapper's run monitor would end it.
            ref_first = edges[first] + buffer_delay(held_edges, held["ref"], first - 1)
            cycles = 0
            while True:
                cycles += PROGRESS_CYCLES
                pause = min(edges[first] + cycles * T_REF, stop)
                session.command("delete all", f"stop when time > {pause:.6e}",
                                f"stop when v(done_d) > {vdd / 2:.4g}", "resume")
                now, done, ones = pause_state(session, vdd)
                if done or now >= stop:
                    break
                time_s, waves = read_closed(session, workdir, vdd)
                end = judged_end(time_s, waves["ones"], waves["vref"], ref_first, vdd)
                if end is not None:
                    stop = min(stop, max(end, now))
                print(f"# closed cycle {cycles}: TDC {ones - 3.5:+.1f} LSB,"
                      f" {(session.cpu_seconds() - held['cpu_s']) / 60:.1f} CPU min", flush=True)
            cpu = session.cpu_seconds()
            session.command(*closed_lets(vdd), f"wrdata loop_waves.txt {' '.join(WAVES)}")

    except spice.SimulationError as error:
        log = workdir / "loop.log"
        kept = workdir / f"loop.stop{len(list(workdir.glob('loop.stop*.log')))}.log"
        if log.exists():
            log.replace(kept)
        if kept.exists() and operating_point_failed(kept.read_text(errors="replace")):
            raise OperatingPointError(f"{error}; log kept as {kept.name}") from error
        raise spice.SimulationError(f"{error}; log kept as {kept.name}") from error

    return {"held": held, "accepted": True, "edges": edges, "first": first, "release": release,
            "cpu_closed": cpu - held["cpu_s"]}


def main():
    parser = argparse.ArgumentParser(description="Closed-loop bench with the logic co-simulated.")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--behavioural", default="", help="groups to stand in: " + ",".join(GROUPS))
    parser.add_argument("--workdir", type=Path, default=None)
    parser.add_argument("--band", type=int, default=None, help="skip the code search (with --code)")
    parser.add_argument("--code", type=int, default=None, help="first preset code (with --band)")
    parser.add_argument("--kdco", type=float, default=None, help="DCO gain in Hz a fine code")
    parser.add_argument("--reuse-fit", action="store_true", help="take the DCO and TDC fit from an earlier run")
    parser.add_argument("--fit-only", action="store_true", help="stop after the DCO and TDC fits")
    parser.add_argument("--corners", default=None,
                        help="comma-separated corners this run takes; any other is refused")
    parser.add_argument("--nominal-tdc", action="store_true",
                        help="3 ps thresholds instead of the TDC bench, for runs outside sign-off")
    args = parser.parse_args()

    if (args.code is None) != (args.band is None):
        parser.error("--band and --code go together")
    corner_name = os.environ.get("SIGNOFF_CORNER") or args.corner or "tt_25c"
    try:
        listed_corner(corner_name, args.corners)
    except LoopError as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    workdir = Path(os.environ.get("SIGNOFF_DIR") or args.workdir or ROOT / "build" / "loop" / corner_name)
    workdir.mkdir(parents=True, exist_ok=True)
    bench_started = cpu_seconds()
    figures, failures = {}, []

    def report(name, value):
        figures[name] = value
        print(f"{name} = {value:.6g}", flush=True)

    try:
        behavioural = parse_groups(args.behavioural)
        corner = spice.corner(corner_name)

        # oscillator and TDC at this corner
        fit_file = workdir / "fit.json"
        if args.reuse_fit and fit_file.exists():
            fit = json.loads(fit_file.read_text())
        else:
            fit = oscillator_fit(corner, workdir, args)
            if fit["source"] == "DC estimate" and "dco" not in behavioural:
                fit.update(first_guess(corner, workdir, fit))
            fit["thresholds_s"], fit["tdc_source"], fit["tdc_step_s"] = tdc_fit(corner_name, workdir,
                                                                                args.nominal_tdc)
            fit_file.write_text(json.dumps(fit, indent=1))
        if args.kdco is not None:
            fit["kdco_hz"] = args.kdco
        thresholds = fit["thresholds_s"]
        lsb = lsb_from_thresholds(thresholds)
        k_lsb = loop_gain_lsb(fit["kdco_hz"], F_TARGET_GHZ * 1e9, N_DIVIDE, lsb)
        kp, ki = register_gains(*loop_gains(k_lsb))
        print(f"# first guess from the {fit['source']}; TDC thresholds {fit['tdc_source']};"
              f" behavioural groups: {','.join(sorted(behavioural)) or 'none'}")
        report("band", fit["band"])
        for name, value in fit.get("rule", {}).items():
            report(name, value)
        if "mirror" in fit:
            code_m, f_m = fit["mirror"][-1]
            report("estimate_code", fit["estimate_code"])
            report("mirror_readings", len(fit["mirror"]))
            report("mirror_error_ppm", (f_m / (F_TARGET_GHZ * 1e9) - 1) * 1e6)
            report("mirror_cpu_min", fit["mirror_cpu_s"] / 60)
        report("fit_code", fit["code"])
        report("fit_f_ghz", fit["f_hz"] / 1e9)
        report("kdco_mhz", fit["kdco_hz"] / 1e6)
        report("lsb_ps", lsb * 1e12)
        if fit.get("tdc_step_s"):
            report("tdc_step_ps", fit["tdc_step_s"] * 1e12)
        report("k_lsb", k_lsb)
        report("kp", kp)
        report("ki", ki)
        report("alpha", kp * k_lsb)
        report("beta", ki * k_lsb)
        report("fit_cpu_min", (cpu_seconds() - bench_started) / 60)
        if args.fit_only:
            return 0

        behavioural_params = {}
        if "dco" in behavioural:
            behavioural_params.update(behav_f0=fit["f_hz"], behav_code0=fit["code"],
                                      behav_kdco=fit["kdco_hz"], behav_swing=fit["vring"])
        if "pfd_tdc" in behavioural:
            behavioural_params.update({f"behav_t{k}": t for k, t in enumerate(thresholds)})
        netlist = block_netlist(behavioural)
        transistors = transistor_count(netlist)

        # Held runs: the deck stays in reset at its preset until two windows
        # agree, and the code moves by the estimated gain, then by the secant,
        # until the settled deck is within PRESET_TOL of the target. Every run
        # starts from the first run's operating point, because at ss_m40c the
        # operating point failed at the lower code of a second pass.
        band, code = fit["band"], fit["code"]
        start_levels, start_code = None, None
        setting = first_setting(corner_name)
        initial = initial_conditions(behavioural, corner["vdd"], fit.get("vring"))
        ssa = "dco" not in behavioural
        passes, held_cpu = [], 0.0

        def at_code(ran):
            nonlocal start_code
            if start_levels is not None:
                return run_code(corner, netlist, parameters, workdir, behavioural_params, initial, ran,
                                start_levels, ssa, attempt)

            def from_code(start):
                levels = reset_levels(preset(band, start, kp, ki), workdir)
                return run_code(corner, netlist, parameters, workdir, behavioural_params, initial, ran,
                                levels, ssa, attempt)

            result, start_code = run_from_start(from_code, code)
            return result

        for attempt in range(CODE_PASSES):
            if not registers.CODE_LOW <= code <= registers.CODE_HIGH:
                raise LoopError(f"preset code {code} is outside the code range")
            parameters = preset(band, code, kp, ki)
            # the ring's frequency moves with the setting, so earlier passes no longer count
            result, ran_at = run_at_setting(at_code, setting)
            if ran_at != setting:
                passes, setting = [], ran_at
            held = result["held"]
            start_levels = held["levels"]
            held_cpu += held["cpu_s"]
            error = held["error"]

            # An unsettled deck far from the target still moves the code, since
            # its drift is then a small part of the step.
            if not held["settled"] and abs(error) <= COARSE_TOL:
                raise LoopError(f"code {code} not settled in {held['cycles']} cycles: windows "
                                + ", ".join(f"{f / 1e9:.5f}" for f in held["windows"]) + " GHz")
            passes.append((code, held["f_hz"]))
            if result["accepted"]:
                break

            # The estimate's gain runs a few per cent above the settled chord, so
            # the first step takes the share of it that the settled search takes.
            code = next_code(passes, settle.GAIN_SHARE * fit["kdco_hz"])
        else:
            raise LoopError(f"the held deck is still {error * 1e6:.0f} ppm off after {CODE_PASSES} passes")
        edges, first, release = result["edges"], result["first"], result["release"]
        (workdir / "preset.json").write_text(json.dumps(parameters, indent=1))

        report("deck_step_ps", setting[0] * 1e12)
        if setting[1] is not None:
            report("deck_chgtol_fc", setting[1] * 1e15)
        report("start_code", start_code)
        report("preset_code", code)
        report("preset_error_ppm", error * 1e6)
        report("preset_passes", attempt + 1)
        report("settled_ns", held["settled_s"] * 1e9)
        report("cpu_s_held_per_cycle", held["cpu_s"] / (held["cycles"] + CHECK_LAG + REF_FIRST / T_REF))
        report("held_cpu_min", held_cpu / 60)
        report("vring_v", held["vring"])
        if ssa:
            bench_levels = ssa_bench_levels(corner_name, workdir / "ssa_op")
            for name in SSA_LEVELS:
                report(f"{name}_v", held[name])
                report(f"{name}_bench_v", bench_levels[name])
            report("ssa_level_error_mv", ssa_level_error(held, bench_levels) * 1e3)

        # The gains use the DC estimate's k_dco, and the secant across the
        # passes' widest span of codes checks it.
        (code_a, f_a), (code_b, f_b) = passes[0], passes[-1]
        if code_a != code_b:
            secant = (f_b - f_a) / (code_b - code_a)
            report("kdco_secant_mhz", secant / 1e6)
            report("kdco_secant_ratio", secant / fit["kdco_hz"])

        time_s, waves = measure.read_wrdata(workdir / "loop_waves.txt")
        delay = buffer_delay(held["edges"], held["ref"], first - 1)
        ref_first = edges[first] + delay
        (workdir / "start.json").write_text(json.dumps(
            {"ref_first": ref_first, "release": release, "behavioural": sorted(behavioural)}))

        result_figures = analyse(time_s, waves, corner, ref_first, lsb, supplies=measured_supplies(behavioural))
        record = result_figures.pop("record")
        write_record(workdir / "loop_cycles.csv", record)
        for name, value in result_figures.items():
            report(name, value)
        if abs(record["dt"][0] - START_ERROR) > START_TOL:
            failures.append(f"start error {record['dt'][0] * 1e12:.2f} ps, not 20 +- 1 ps")
        if result_figures["code_agreement_lsb"] > 1:
            failures.append(f"TDC code and edge error differ by {result_figures['code_agreement_lsb']:.2f} LSB")

        # the model from the same start
        modelled = model_edges(held["f_hz"], code, fit["kdco_hz"], code, kp, ki, thresholds, record["dt"][0])
        report("model_error_pct", measure.rms_difference_pct(record["dt"], modelled, START_ERROR,
                                                             MODEL_CYCLES))

        closed = (time_s[-1] - edges[first]) / T_REF
        report("cpu_s_per_cycle", result["cpu_closed"] / closed)
        report("closed_cpu_min", result["cpu_closed"] / 60)
        report("cpu_min", (cpu_seconds() - bench_started) / 60)
        report("transistors", transistors)
    except (LoopError, spice.SimulationError, measure.MeasurementError, build.BuildError,
            registers.RegisterError, loop_model.ModelError, KeyError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1

    for failure in failures:
        print(f"loop bench failed: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
