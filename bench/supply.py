#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# supply.py    DCO supply sensitivity, shunt on and off
# ---------------------------------------------------------------------------
import argparse
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import numpy as np  # noqa: E402

from bench import dco, settle, spice  # noqa: E402
from model import band_rule  # noqa: E402
from model import measure as waveform  # noqa: E402

F_TARGET_HZ = 5.0e9
REFERENCE_HZ = 312.5e6
SUPPLY_STEP = 0.01
ROWS, COLUMNS, FINE_CELLS = 31, 31, 15

# Static codes use fine cells 0 to 6 only and hold the rest off.
CODE_MAX = 256 * ROWS + 8 * COLUMNS + 7

# latched start level
VRING_DROP_GUESS = 0.2

# The operating point with forced nodes fails at a few codes and corners, so
# the two starts are tried in turn.
START_PLANS = (("kick", "held"), ("latched", "held"))

# nodeset lines of a carried initial solution
NODESET_PER_LINE = 6
KICK_A = 100e-6

SEARCH_TOLERANCE = 0.005
SEARCH_RUNS = 10

# band and code guides, read before the deck settles
BAND_TIMING    = {"max_step": 4e-12, "settle": 1.0e-9, "periods": 2, "reltol": 1e-3}
SEARCH_TIMING  = {"max_step": 4e-12, "settle": 1.5e-9, "periods": 4, "reltol": 1e-3}

# Runs that are compared start alike, so their start transient cancels in
# the difference, which at tt_25c settles within 1.5 ns where the frequency
# itself drifts for 6 ns. The shunt-on runs at VDD -1 %, nominal and +1 %
# give two differences, each side against the nominal run, because an
# even-order term of the DCO's supply response moves the frequency alike
# for either sign and cancels in a -1 % to +1 % difference. The shunt-off
# and static pairs give one, +1 % against -1 %. Differences are read in 0.5 ns windows from 1 ns on, and a
# window counts once every difference agrees with the window before within
# agree_ppm or agree_share of the difference, whichever is larger. At 1 ps
# and cubic edges the windows of a settled 0.01 %/% pair scatter by under
# 5 ppm, against 50 ppm at 2 ps, but a pair near 1.6 %/% scatters by
# 200 ppm. The shunt-off pair is read at 4 ps, which adds a few hundred ppm
# of scatter. At ss_m40c and ff_m40c the first two windows of a pair still
# differ by 60 to 90 ppm, so the shunt-on runs are sized for three.
PAIR_TIMING = {"max_step": 1e-12, "skip": 1.0e-9, "window": 0.5e-9, "windows": 3, "max_windows": 6,
               "agree_ppm": 50.0, "agree_share": 0.02, "reltol": 1e-3}
OFF_TIMING  = {"max_step": 4e-12, "skip": 1.0e-9, "window": 0.5e-9, "windows": 2, "max_windows": 4,
               "agree_ppm": 500.0, "agree_share": 0.02, "reltol": 1e-3}
SIDE_SCALES = (1 - SUPPLY_STEP, 1.0, 1 + SUPPLY_STEP)
RECORD_SPARE = 20e-12
RECORD_VECTORS = ("dph", "v(vring)", "v(vg)", "i(vdcr)", "i(vshunt)")

# Every transient folds the identical DCR and shunt cells on one line net
# into one cell of their summed fins (dco.folded_blocks), which leaves 296
# of the deck's 541 transistors.
FOLDED = True

# These decks stay on the default solver because with KLU the operating
# point under the SSA presets failed both gmin steppings and fell back to
# source stepping in six of the eight runs at ff_125c, which made each run
# about 5 s longer.

# The SSA's trim loop has a bandwidth near 100 Hz, and its one slow node is
# p, the integrator on C1 from vdd. Every ripple-band run starts p where the
# loop holds it at nominal VDD, moved by the supply step through C1, so a
# supply step measures the ripple response and not the loop's DC
# correction. The static runs leave every node at its own operating point.
SSA_INSTANCE = "xssa"
COUPLED_NODE = "p"


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------

def code_lines(code):
    """Thermometer lines of a DCO code, True where the active-low line is low."""
    if isinstance(code, bool) or not isinstance(code, int):
        raise TypeError(f"code must be an integer, not {code!r}")
    if not 0 <= code <= CODE_MAX:
        raise ValueError(f"code {code} outside 0..{CODE_MAX}")
    row, rest = divmod(code, 256)
    column, fine = divmod(rest, 8)
    return {
        "row_n":  [k < row for k in range(ROWS)],
        "col_n":  [k < column for k in range(COLUMNS)],
        "fine_n": [k < fine for k in range(FINE_CELLS)],
    }


def sensitivity(f_low, f_high, step=SUPPLY_STEP):
    """Fractional frequency change per fractional supply change (%/%)."""
    for value in (f_low, f_high, step):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"frequencies and step must be positive and finite, got {value!r}")
    f_mean = 0.5 * (f_low + f_high)
    return (f_high - f_low) / f_mean / (2 * step)


def slope(x_low, y_low, x_high, y_high):
    """Two-point derivative dy/dx."""
    for value in (x_low, y_low, x_high, y_high):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"non-finite point {value!r}")
    if x_high == x_low:
        raise ValueError("the two points share one abscissa")
    return (y_high - y_low) / (x_high - x_low)


def match(gain, gm_shunt, r_dcr):
    """A * g_m,sh * R_dcr, which is 1 when the shunt cancels the DCR's supply current."""
    for value in (gain, gm_shunt, r_dcr):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"gain, g_m and R_dcr must be positive, got {value!r}")
    return gain * gm_shunt * r_dcr


def row_codes(code):
    """The first and last codes of a code's row."""
    if isinstance(code, bool) or not isinstance(code, int):
        raise TypeError(f"code must be an integer, not {code!r}")
    if not 0 <= code <= CODE_MAX:
        raise ValueError(f"code {code} outside 0..{CODE_MAX}")
    first = code - code % 256
    return first, min(first + 255, CODE_MAX)


def worst_sensitivity(values):
    """Largest magnitude among signed sensitivities, since a negative one misses the limit alike."""
    values = list(values)
    if not values:
        raise ValueError("no sensitivities to judge")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"bad sensitivity {value!r}")
    return max(abs(value) for value in values)


def next_code(points, target=F_TARGET_HZ):
    """Next code to try, by regula falsi on (code, frequency) with a rising curve.

    Returns None once a point is within the tolerance or the bracket has
    closed to one code.
    """
    if not points:
        raise ValueError("no points to search from")
    for code, freq in points:
        if not isinstance(code, int) or not math.isfinite(freq) or freq <= 0:
            raise ValueError(f"bad search point {(code, freq)!r}")
    best = min(points, key=lambda p: abs(p[1] / target - 1))
    if abs(best[1] / target - 1) <= SEARCH_TOLERANCE:
        return None
    below = [p for p in points if p[1] < target]
    above = [p for p in points if p[1] > target]
    if below and above:
        low = max(below, key=lambda p: p[0])
        high = min(above, key=lambda p: p[0])
        if high[0] <= low[0]:
            raise ValueError("frequency does not rise with code")
        if high[0] - low[0] <= 1:
            return None
        guess = low[0] + (target - low[1]) * (high[0] - low[0]) / (high[1] - low[1])
        return min(max(round(guess), low[0] + 1), high[0] - 1)
    # One side only: extrapolate through the two nearest points, or for a
    # single point assume that a code change of 3 % moves the frequency by 1 %.
    side = sorted(below or above, key=lambda p: abs(p[1] / target - 1))
    code, freq = side[0]
    if code >= CODE_MAX and freq < target:
        raise ValueError("target above the fastest code")
    if code <= 0 and freq > target:
        raise ValueError("target below the slowest code")
    if len(side) > 1 and side[1][1] != freq:
        step = (target - freq) * (side[1][0] - code) / (side[1][1] - freq)
        if step * (target - freq) <= 0:
            raise ValueError("frequency does not rise with code")
    else:
        step = 3 * max(code, 256) * (target / freq - 1)
    step = math.copysign(min(max(abs(step), 16), 2048), step)
    return min(max(round(code + step), 0), CODE_MAX)


def rising_edges(time, value):
    """Rising zero crossings, each placed by the cubic through two samples either side.

    A straight line between two samples 1 to 4 ps apart misplaces an edge by
    up to 0.1 ps, which scatters a 0.5 ns window by 200 ppm.
    """
    time, value = waveform.as_waveform(time, value)
    below = value < 0
    index = np.flatnonzero(below[:-1] & ~below[1:])
    index = index[(index >= 1) & (index + 2 < len(time))]
    if not len(index):
        raise waveform.MeasurementError("no rising crossing of zero")
    edges = []
    for k in index:
        span = time[k + 1] - time[k]
        linear = -value[k] / (value[k + 1] - value[k])
        coefficients = np.polyfit((time[k - 1:k + 3] - time[k]) / span, value[k - 1:k + 3], 3)
        roots = np.roots(coefficients)
        roots = roots.real[(abs(roots.imag) < 1e-9) & (roots.real >= 0) & (roots.real <= 1)]
        fraction = roots[np.argmin(abs(roots - linear))] if len(roots) else linear
        edges.append(time[k] + fraction * span)
    return np.array(edges)


def window_frequencies(edges, skip, window, count):
    """Frequency over each of count windows of length window from skip, from the edges inside it."""
    edges = waveform.as_increasing(edges, "edges", minimum=2)
    if not (window > 0 and skip >= 0) or isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ValueError(f"bad windows: skip {skip}, window {window}, count {count!r}")
    frequencies = []
    for k in range(count):
        begin, end = skip + k * window, skip + (k + 1) * window
        inside = edges[(edges >= begin) & (edges < end)]
        if len(inside) < 2:
            raise waveform.MeasurementError(f"window from {begin * 1e9:.2f} ns holds {len(inside)} edges")
        frequencies.append((len(inside) - 1) / (inside[-1] - inside[0]))
    return frequencies


def window_pairs(first, second, names):
    """Two runs' window frequencies, refused unless they match in count and are positive and finite."""
    if len(first) != len(second) or not len(first):
        raise ValueError(f"{len(first)} {names[0]} and {len(second)} {names[1]} windows")
    for value in list(first) + list(second):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"bad window frequency {value!r}")
    return zip(first, second)


def side_differences(f_nominal, f_side):
    """Fractional frequency change of each window of a side run from the same window at nominal supply."""
    pairs = window_pairs(f_nominal, f_side, ("nominal", "side"))
    return [(side - nominal) / nominal for nominal, side in pairs]


def side_sensitivity(f_nominal, f_side, step=SUPPLY_STEP):
    """Frequency change from nominal supply per unit of supply change (%/%), with the sign of the change.

    The sign is that of the frequency change whichever way the supply
    moved, so a DCO that follows the supply reads negative on the low side.
    """
    for value in (f_nominal, f_side, step):
        if (isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
                or value <= 0):
            raise ValueError(f"frequencies and step must be positive and finite, got {value!r}")
    return (f_side - f_nominal) / f_nominal / step


def pair_differences(f_low, f_high):
    """Fractional frequency difference, high less low, of each window of a pair."""
    return [(high - low) / (0.5 * (high + low)) for low, high in window_pairs(f_low, f_high, ("low", "high"))]


def settled_window(differences, agree_ppm, agree_share=0.0):
    """First window whose difference agrees with the one before it.

    Two windows agree within agree_ppm, or within agree_share of their mean
    difference where that is larger.
    """
    if not agree_ppm > 0 or not 0 <= agree_share < 1:
        raise ValueError(f"tolerance of {agree_ppm} ppm and {agree_share} of the difference")
    for value in differences:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"bad difference {value!r}")
    for index in range(1, len(differences)):
        if agree(differences[index - 1], differences[index], agree_ppm, agree_share):
            return index
    raise settle.NotSettled(f"no two of {len(differences)} windows agree within {agree_ppm:g} ppm"
                            f" or {agree_share:g} of the difference: {[round(d * 1e6) for d in differences]} ppm")


def agree(before, after, agree_ppm, agree_share):
    tolerance = max(agree_ppm * 1e-6, agree_share * abs(0.5 * (before + after)))
    return abs(after - before) <= tolerance


def settled_windows(series, agree_ppm, agree_share=0.0):
    """First window at which every series of differences agrees with its window before, as in settled_window."""
    series = [list(differences) for differences in series]
    if not series or len({len(differences) for differences in series}) != 1:
        raise ValueError(f"series of {[len(differences) for differences in series]} windows")
    if not agree_ppm > 0 or not 0 <= agree_share < 1:
        raise ValueError(f"tolerance of {agree_ppm} ppm and {agree_share} of the difference")
    for value in (value for differences in series for value in differences):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"bad difference {value!r}")
    for index in range(1, len(series[0])):
        if all(agree(differences[index - 1], differences[index], agree_ppm, agree_share) for differences in series):
            return index
    shown = [[round(d * 1e6) for d in differences] for differences in series]
    raise settle.NotSettled(f"no window of {len(series[0])} agrees with the one before in every series within"
                            f" {agree_ppm:g} ppm or {agree_share:g} of the difference: {shown} ppm")


def window_mean(time, value, begin, end):
    """Time average of a waveform between begin and end, interpolated at both ends."""
    time, value = waveform.as_waveform(time, value)
    if not time[0] <= begin < end <= time[-1]:
        raise waveform.MeasurementError(f"window {begin} to {end} s outside the record")
    inside = (time > begin) & (time < end)
    t = np.concatenate(([begin], time[inside], [end]))
    v = np.concatenate(([np.interp(begin, time, value)], value[inside], [np.interp(end, time, value)]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (end - begin))


def read_record(path, names=RECORD_VECTORS):
    """Time and named vectors of a wrdata record, with a repeated last sample dropped.

    ngspice at times writes the last time point twice, which is dropped when
    the two rows are equal. Any other step back in time raises.
    """
    path = Path(path)
    if not path.is_file():
        raise waveform.MeasurementError(f"no record {path}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 3:
        raise waveform.MeasurementError(f"{path.name} holds no data")
    header, rows = rows[0], rows[1:]
    if header[1::2] != list(names) or len(header) != 2 * len(names):
        raise waveform.MeasurementError(f"{path.name} holds {header[1::2]}, not {list(names)}")
    if any(len(row) != len(header) for row in rows):
        raise waveform.MeasurementError(f"{path.name} has a row of the wrong width")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise waveform.MeasurementError(f"{path.name} holds a non-numeric entry: {error}") from None
    if len(data) > 1 and np.array_equal(data[-1], data[-2]):
        data = data[:-1]
    time = waveform.as_increasing(data[:, 0], f"time in {path.name}", minimum=2)
    for column in range(2, data.shape[1], 2):
        if not np.array_equal(data[:, column], time):
            raise waveform.MeasurementError(f"{path.name} time column {column + 1} differs from column 1")
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def require(values, names, run):
    """The named figures of one run, raising if any is missing or not finite."""
    missing = [n for n in names if n not in values or not math.isfinite(values[n])]
    if missing:
        raise spice.SimulationError(f"{run}: missing figures {', '.join(missing)}")
    return {n: values[n] for n in names}


def initial_solution(log):
    """Node voltages of the table that ngspice prints as a transient run's initial solution.

    Branch currents are left out. A log without the table, or with a row
    that is not one name and one finite number, raises.
    """
    lines = log.splitlines()
    try:
        title = next(k for k, line in enumerate(lines) if line.strip() == "Initial Transient Solution")
        header = next(k for k in range(title + 1, len(lines)) if lines[k].split() == ["Node", "Voltage"])
    except StopIteration:
        raise spice.SimulationError("no initial transient solution in the log") from None
    if not lines[header + 1:header + 2] or set(lines[header + 1].replace(" ", "")) != {"-"}:
        raise spice.SimulationError("initial transient solution without its rule line")
    solution = {}
    for line in lines[header + 2:]:
        words = line.split()
        if not words:
            break
        try:
            value = float(words[1]) if len(words) == 2 else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise spice.SimulationError(f"unreadable row {line.strip()!r} in the initial transient solution")
        if "#" not in words[0]:
            solution[words[0].lower()] = value
    if not solution:
        raise spice.SimulationError("initial transient solution holds no node")
    return solution


def slow_presets(state, vdd, scale):
    """.ic value of the SSA's slow node for a run at vdd*scale.

    p hangs on C1 from vdd, so over a ripple period it keeps its charge and
    moves with the supply.
    """
    value = state.get(COUPLED_NODE) if isinstance(state, dict) else None
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise ValueError(f"no usable {COUPLED_NODE} level in the SSA state {state!r}")
    for number in (vdd, scale):
        if not isinstance(number, (int, float)) or not math.isfinite(number) or number <= 0:
            raise ValueError(f"supply and scale must be positive, got {number!r}")
    return {f"{SSA_INSTANCE}.{COUPLED_NODE}": value + vdd * (scale - 1)}


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

_netlists = {}


def netlist():
    key = os.environ.get("SIGNOFF_NETLIST", "")
    if key not in _netlists:
        _netlists[key] = dco.block_netlist()
    return _netlists[key]


def line_nets(code):
    nets = {}
    for bus, active in code_lines(code).items():
        nets.update({f"{bus}{k}": ("line_on" if on else "line_off") for k, on in enumerate(active)})
    return nets


def line_groups(text, nets):
    """DCR and shunt lines on one net with identical cells, which carry the same waveform."""
    cells = dco.line_cells(text)
    groups = {}
    for line in cells:
        if line not in nets:
            raise KeyError(f"line {line} has no bench net")
        groups.setdefault((cells[line], nets[line]), []).append(line)
    return list(groups.values())


def set_nodes(deck):
    """Nodes of a deck that ground, a top-level voltage source, or a top-level .ic or .nodeset already sets."""
    nodes, depth = {"0"}, 0
    for line in deck.splitlines():
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".subckt":
            depth += 1
        elif first == ".ends":
            depth -= 1
        elif depth == 0 and first.startswith("v") and len(words) >= 3:
            nodes.update(word.lower() for word in words[1:3])
        elif depth == 0 and first in (".ic", ".nodeset"):
            nodes.update(node.lower() for node in re.findall(r"v\(([^)]+)\)", line))
    return nodes


def carried_nodeset(deck, solution):
    """.nodeset lines that carry a solution to every node that the deck does not set itself."""
    if not isinstance(solution, dict):
        raise ValueError(f"a nodeset needs node voltages by name, not {solution!r}")
    for node, value in solution.items():
        if (not isinstance(node, str) or not re.fullmatch(r"[a-z0-9_.]+", node) or isinstance(value, bool)
                or not isinstance(value, (int, float)) or not math.isfinite(value)):
            raise ValueError(f"bad nodeset entry {node!r} = {value!r}")
    fixed = set_nodes(deck)
    carried = [(node, value) for node, value in solution.items() if node not in fixed]
    if not carried:
        raise ValueError("the solution holds no node that the deck leaves free")
    return [".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in carried[k:k + NODESET_PER_LINE])
            for k in range(0, len(carried), NODESET_PER_LINE)]


def dco_deck(corner, band, code, scale, shunt_on, timing, start="kick", f_floor_hz=0.7 * F_TARGET_HZ, state=None,
             preset="held", record=None, nodeset=None):
    """DCO at one code with the supply scaled and the shunt enabled or not.

    With record, the run writes RECORD_VECTORS to that file for the pair
    windows of the timing and measures nothing itself. With preset="static"
    no node is preset, and with the shunt on no rshunt is set either, so
    every node takes its own operating point. A nodeset, node voltages by
    name, is a start guess for every node that the deck does not set itself.
    """
    if preset not in ("held", "static"):
        raise ValueError(f"unknown preset {preset!r}")
    text = netlist()
    ports = {name: dco.subckt_ports(text, name) for name in dco.BLOCKS}
    missing = [name for name, found in ports.items() if found is None]
    if missing:
        raise KeyError(f"no .subckt {', '.join(missing)} in the netlist")
    nets = {"vdd": "vdd", "vss": "0", "vring": "vring", "vg": "vg", "en": "en",
            "band0": "band0", "band1": "band1"}
    nets.update({f"ph{k}": f"ph{k}" for k in range(8)})
    nets.update(line_nets(code))
    if band not in range(dco.BANDS):
        raise ValueError(f"band {band} outside 0..{dco.BANDS - 1}")
    blocks, folded = {}, ""
    if FOLDED:
        folded, blocks = dco.folded_blocks(text, line_groups(text, nets))
    band_bits = ["vdd" if band >> bit & 1 else "0" for bit in range(2)]
    if record is None:
        settle = timing["settle"]
        stop = settle + (dco.SKIP_RISES + timing["periods"] + 1) / f_floor_hz
    else:
        stop = timing["skip"] + timing["windows"] * timing["window"] + RECORD_SPARE

    lines = [f"* supply bench, band {band}, code {code}, supply x{scale:g}, shunt {'on' if shunt_on else 'off'}",
             spice.header(corner), text, "",
             f"Vsup   vdd      0  {{vdd*{scale:g}}}", ""]

    # line drivers
    lines += ["Xon    0  vdd  vdd  line_on   INVx1_ASAP7_75t_R",
              "Xoff   0  vdd  0    line_off  INVx1_ASAP7_75t_R",
              f"Xen    0  vdd  {'vdd' if shunt_on else '0'}  en  BUFx2_ASAP7_75t_R",
              f"Xband0 0  vdd  {band_bits[0]}  band0  BUFx2_ASAP7_75t_R",
              f"Xband1 0  vdd  {band_bits[1]}  band1  BUFx2_ASAP7_75t_R", ""]

    # DCO, with the DCR and shunt currents through monitors
    dcr_nets = dict(nets, vdd="vdd_dcr")
    shunt_nets = dict(nets, vss="vss_shunt")
    lines += ["Vdcr   vdd  vdd_dcr  0",
              "Vshunt vss_shunt  0  0",
              dco.instance("Xdcr", blocks.get("dcr", "dcr"), ports["dcr"], dcr_nets),
              dco.instance("Xring", "ring", ports["ring"], nets),
              dco.instance("Xssa", "ssa", ports["ssa"], nets),
              dco.instance("Xshunt", blocks.get("shunt", "shunt"), ports["shunt"], shunt_nets), ""]
    lines += [folded, ""] if folded else []

    # phase load: two mux inputs and one buffer on every phase
    for mux, select in (("clk", 0), ("strobe", 2)):
        mux_nets = dict(nets, out=f"mux_{mux}")
        mux_nets.update({f"sel{bit}": ("vdd" if select >> bit & 1 else "0") for bit in range(3)})
        lines += [dco.instance(f"Xmux_{mux}", "phase_mux", ports["phase_mux"], mux_nets),
                  f"Cmux_{mux} mux_{mux} 0 {{cwire}}"]
    for k in range(8):
        buf_nets = dict(nets, **{"in": f"ph{k}", "out": f"buf{k}"})
        lines += [dco.instance(f"Xbuf{k}", "acbuf", ports["acbuf"], buf_nets),
                  f"Cbuf{k} buf{k} 0 {{3f*cscale}}"]
    lines.append("")

    # The kick start leaves the ring at its operating point and pulls a short
    # current pulse from ph0, which converges where forced phases often do not.
    # The latched start, every phase set and a 5 mV split for the mismatch a
    # symmetric deck lacks, is the fallback, with VRING forced near its
    # running level to help its operating point.
    if start == "kick":
        lines.append(f"Ikick  ph0  0  pulse(0 {KICK_A:g} 1p 5p 5p 20p 1)")
    elif start == "latched":
        vring = spice.corner(corner)["vdd"] * scale - VRING_DROP_GUESS
        levels = {node: (vring if index % 2 else 0.0) for index, node in enumerate(dco.RING_NODES)}
        levels["ph4"] = 0.005
        levels["vring"] = vring
        lines.append(".ic " + " ".join(f"v({node})={value:.4g}" for node, value in levels.items()))
    else:
        raise ValueError(f"unknown start {start!r}")
    if state is not None and preset == "held":
        presets = slow_presets(state, spice.corner(corner)["vdd"], scale)
        lines.append(".ic " + " ".join(f"v({node})={value:.6f}" for node, value in presets.items()))
    # With the shunt off, the gates of the enabled shunt units float at DC,
    # and at ss_m40c the operating point failed on line_on. A nodeset on the
    # line drivers and a 1 Gohm rshunt, which leaks under 1 nA a node, cure
    # it, where a 1 Tohm rshunt did not. The static runs with the shunt on
    # leave rshunt out, because at p it would pull the trim loop's level by
    # several mV.
    static_on = preset == "static" and shunt_on
    vdd = spice.corner(corner)["vdd"] * scale
    control = ["run", "let dph = v(ph0) - v(ph4)"]
    if record is not None:
        control += ["set wr_vecnames", f"wrdata {record} {' '.join(RECORD_VECTORS)}"]
    else:
        control += [f"meas tran t_first when dph=0 rise={dco.SKIP_RISES} td={settle * 1e9:.4f}n",
                    f"meas tran t_last when dph=0 rise={dco.SKIP_RISES + timing['periods']} td={settle * 1e9:.4f}n",
                    "meas tran vring_v avg v(vring) from=t_first to=t_last",
                    "meas tran vg_v avg v(vg) from=t_first to=t_last",
                    "meas tran i_dcr_a avg i(vdcr) from=t_first to=t_last",
                    "meas tran i_shunt_a avg i(vshunt) from=t_first to=t_last",
                    f"let f_hz = {timing['periods']}/(t_last - t_first)",
                    "print f_hz", "print vring_v", "print vg_v", "print i_dcr_a", "print i_shunt_a"]
    lines += [f".nodeset v(line_on)=0 v(line_off)={vdd:.4g}",
              f".options method=trap reltol={timing['reltol']:g}" + ("" if static_on else " rshunt=1e9")]
    if nodeset is not None:
        lines += carried_nodeset("\n".join(lines), nodeset)
    lines += spice.saves(control)
    lines += [f".tran 1p {stop * 1e9:.4f}n 0 {timing['max_step'] * 1e12:g}p", ".control"] + control
    lines += ["echo run_done", ".endc", ".end", ""]
    return "\n".join(lines)


def ssa_state_deck(corner):
    """The SSA alone at nominal VDD, for the levels its slow loop holds."""
    text = netlist()
    ports = dco.subckt_ports(text, "ssa")
    if ports is None:
        raise KeyError("no .subckt ssa in the netlist")
    nets = {"vdd": "vdd", "vg": "vg", "en": "vdd", "vss": "0"}
    return "\n".join([
        "* supply bench, SSA slow-loop levels at nominal VDD",
        spice.header(corner), text, "",
        "Vsup   vdd  0  {vdd}",
        dco.instance("Xssa", "ssa", ports, nets),
        "Cload  vg   0  {50f*cscale}", "",
        ".control", "op",
        f"let p_v = v({SSA_INSTANCE}.{COUPLED_NODE})",
        "let vg_v = v(vg)",
        "print p_v", "print vg_v",
        "echo run_done", ".endc", ".end", ""])


def ssa_state(corner, workdir):
    # With the SSA's pivot threshold at 1e-2 this operating point failed
    # gmin and source stepping at ss_m40c, and converged from gmin stepping
    # alone (.option noopiter), so that deck is the fallback.
    deck = ssa_state_deck(corner)
    log = spice.run_or_from_gmin(deck, workdir, "ssa_state")
    figures = require(spice.figures(log), ("p_v", "vg_v"), "ssa_state")
    return {COUPLED_NODE: figures["p_v"], "vg": figures["vg_v"]}


def static_deck(corner, code, vring, vg):
    """DCR supply transresistance and shunt g_m at the measured bias points."""
    text = netlist()
    ports = {name: dco.subckt_ports(text, name) for name in ("dcr", "shunt")}
    vdd = spice.corner(corner)["vdd"]
    nets = {"vdd": "vdd", "vss": "0", "vring": "vring", "vg": "vg", "en": "en"}
    nets.update(line_nets(code))
    low, high = 1 - SUPPLY_STEP, 1 + SUPPLY_STEP
    return "\n".join([
        f"* supply bench, DCR and shunt small-signal terms, code {code}",
        spice.header(corner), text, "",
        "Vsup   vdd    0  {vdd}",
        f"Vring  vring  0  {vring:.6f}",
        f"Vg     vg     0  {vg:.6f}",
        "Xon    0  vdd  vdd  line_on   INVx1_ASAP7_75t_R",
        "Xoff   0  vdd  0    line_off  INVx1_ASAP7_75t_R",
        "Xen    0  vdd  vdd  en  BUFx2_ASAP7_75t_R",
        "Vdcr   vdd  vdd_dcr  0",
        "Vshunt vss_shunt  0  0",
        dco.instance("Xdcr", "dcr", ports["dcr"], dict(nets, vdd="vdd_dcr")),
        dco.instance("Xshunt", "shunt", ports["shunt"], dict(nets, vss="vss_shunt")), "",
        "* Line drivers ride on VDD, so the sweep moves them too.",
        ".control",
        f"dc Vsup {vdd * low:.6f} {vdd * high:.6f} {vdd * SUPPLY_STEP:.6f}",
        "let r_dcr_ohm = (v(vdd)[2] - v(vdd)[0])/(i(vdcr)[2] - i(vdcr)[0])",
        "print r_dcr_ohm",
        f"dc Vg {vg - 0.001:.6f} {vg + 0.001:.6f} 0.001",
        "let gm_shunt_s = (i(vshunt)[2] - i(vshunt)[0])/0.002",
        "print gm_shunt_s",
        "echo run_done", ".endc", ".end", ""])


def row_step_deck(corner, codes, vring, vg):
    """Net current into VRING at several codes, every DCR and shunt copy at one VRING and vg."""
    text = netlist()
    ports = {name: dco.subckt_ports(text, name) for name in ("dcr", "shunt")}
    missing = [name for name, found in ports.items() if found is None]
    if missing:
        raise KeyError(f"no .subckt {', '.join(missing)} in the netlist")
    lines = [f"* supply bench, net VRING current at codes {' '.join(map(str, codes))}",
             spice.header(corner), text, "",
             "Vsup   vdd    0  {vdd}",
             f"Vring  vring  0  {vring:.6f}",
             f"Vg     vg     0  {vg:.6f}",
             "Xon    0  vdd  vdd  line_on   INVx1_ASAP7_75t_R",
             "Xoff   0  vdd  0    line_off  INVx1_ASAP7_75t_R",
             "Xen    0  vdd  vdd  en  BUFx2_ASAP7_75t_R", ""]
    for code in codes:
        nets = {"vdd": f"vdd_{code}", "vss": f"vss_{code}", "vring": "vring", "vg": "vg", "en": "en"}
        nets.update(line_nets(code))
        lines += [f"Vdcr{code}    vdd  vdd_{code}  0",
                  f"Vshunt{code}  vss_{code}  0  0",
                  dco.instance(f"Xdcr{code}", "dcr", ports["dcr"], nets),
                  dco.instance(f"Xshunt{code}", "shunt", ports["shunt"], nets), ""]
    lines += [".control", "op"]
    for code in codes:
        lines += [f"let i_net_{code} = i(vdcr{code}) - i(vshunt{code})", f"print i_net_{code}"]
    lines += ["echo run_done", ".endc", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

DCO_FIGURES = ("f_hz", "vring_v", "vg_v", "i_dcr_a", "i_shunt_a")


def dco_run(corner, workdir, band, code, scale=1.0, shunt_on=True, timing=SEARCH_TIMING, start="kick", state=None,
            preset="held"):
    name = f"dco_b{band}_c{code}_{'on' if shunt_on else 'off'}_{scale:g}_{start}_{preset}".replace(".", "p")

    # A band top far below the target needs a longer run for its periods.
    for f_floor_hz in (0.7 * F_TARGET_HZ, 0.25 * F_TARGET_HZ):
        deck = dco_deck(corner, band, code, scale, shunt_on, timing, start, f_floor_hz, state, preset)
        try:
            log = spice.run(deck, workdir, name)
            break
        except spice.SimulationError:
            text = (Path(workdir) / f"{name}.log").read_text(errors="replace")
            if "out of interval" not in text or f_floor_hz < 0.7 * F_TARGET_HZ:
                raise
    return require(spice.figures(log), DCO_FIGURES, name)


def dco_runs(corner, workdir, band, code, cases, state=None, run=None, static=False):
    """Runs that are compared with each other, all from one start state."""
    for plan, (start, preset) in enumerate(START_PLANS):
        preset = "static" if static else preset
        try:
            return [(run or dco_run)(corner, workdir, band, code, *case, start=start, state=state, preset=preset)
                    for case in cases]
        except spice.SimulationError:
            if plan == len(START_PLANS) - 1:
                raise


def record_name(band, code, scale, shunt_on, timing, start, preset, carried=False):
    name = (f"pair_b{band}_c{code}_{'on' if shunt_on else 'off'}_{scale:g}_w{timing['windows']}"
            f"_{start}_{preset}" + ("_nodeset" if carried else ""))
    return name.replace(".", "p")


def record_run(corner, workdir, band, code, scale, shunt_on, timing, start="kick", state=None, preset="held",
               nodeset=None):
    """Time and RECORD_VECTORS of one run."""
    name = record_name(band, code, scale, shunt_on, timing, start, preset, nodeset is not None)
    deck = dco_deck(corner, band, code, scale, shunt_on, timing, start, state=state, preset=preset,
                    record=f"{name}.txt", nodeset=nodeset)
    spice.run(deck, workdir, name)
    return read_record(Path(workdir) / f"{name}.txt")


def static_records(corner, workdir, band, code, cases):
    """Records of static runs that are compared with each other, all from one start.

    Every case is tried from each start in turn. Where a case fails from
    every start, it is run once more under a start from which another case
    converged, with a nodeset of every node from that case's initial
    solution. Newton releases a nodeset once it converges, so the answer is
    still the circuit's own. At ss_m40c the shunt-on run at VDD -1 % failed
    from both starts where the one at +1 % converged. A case that fails from
    the nodeset as well fails the pair.
    """
    tried = []
    for start, _ in START_PLANS:
        records, failed = {}, []
        for index, case in enumerate(cases):
            try:
                records[index] = record_run(corner, workdir, band, code, *case, start=start, preset="static")
            except spice.SimulationError:
                failed.append(index)
        if not failed:
            return [records[index] for index in range(len(cases))]
        tried.append((start, records, failed))

    error = spice.SimulationError(f"static runs at code {code} fail from every start")
    for start, records, failed in tried:
        if not records:
            continue
        source = min(records)
        log = Path(workdir) / f"{record_name(band, code, *cases[source], start, 'static')}.log"
        solution = initial_solution(log.read_text(errors="replace"))
        try:
            for index in failed:
                records[index] = record_run(corner, workdir, band, code, *cases[index], start=start,
                                            preset="static", nodeset=solution)
        except spice.SimulationError as failure:
            error = spice.SimulationError(f"static runs at code {code} fail from every start and from the"
                                          f" initial solution at VDD x{cases[source][0]:g}: {failure}")
            continue
        return [records[index] for index in range(len(cases))]
    raise error


def pair_readings(corner, workdir, band, code, state, shunt_on=True, timing=PAIR_TIMING, static=False):
    """Readings of the runs at VDD -1 % and +1 % over the pair's settled window.

    A pair whose windows have not settled is run again with twice the
    windows, up to the timing's max_windows, and is then refused. A static
    pair presets nothing.
    """
    scales = (1 - SUPPLY_STEP, 1 + SUPPLY_STEP)

    def settled(frequencies):
        return settled_window(pair_differences(*frequencies), timing["agree_ppm"], timing["agree_share"])

    readings, pair = settled_runs(corner, workdir, band, code, scales, shunt_on, state, timing, settled, static)
    return readings[0], readings[1], pair


def settled_runs(corner, workdir, band, code, scales, shunt_on, state, timing, settled, static=False):
    """Readings of runs from one start at each supply scale, in the window that settled() picks.

    Runs whose windows have not settled are repeated with twice the
    windows, up to the timing's max_windows, and are then refused.
    """
    windows = timing["windows"]
    while True:
        now = dict(timing, windows=windows)
        cases = [(scale, shunt_on, now) for scale in scales]
        if static:
            records = static_records(corner, workdir, band, code, cases)
        else:
            records = dco_runs(corner, workdir, band, code, cases, state, run=record_run)
        frequencies = [window_frequencies(rising_edges(time, values["dph"]), timing["skip"], timing["window"], windows)
                       for time, values in records]
        try:
            index = settled(frequencies)
            break
        except settle.NotSettled:
            if windows >= timing["max_windows"]:
                raise
            windows = min(2 * windows, timing["max_windows"])

    readings, end = window_readings(records, frequencies, index, timing)
    return readings, {"settled_ns": end * 1e9, "windows": windows}


def window_readings(records, frequencies, index, timing):
    """Frequency and averaged bias of each record in one window, and the window's end."""
    begin = timing["skip"] + index * timing["window"]
    end = begin + timing["window"]
    readings = []
    for (time, values), frequency in zip(records, frequencies):
        reading = {"f_hz": frequency[index]}
        for name, vector in (("vring_v", "v(vring)"), ("vg_v", "v(vg)"), ("i_dcr_a", "i(vdcr)"),
                             ("i_shunt_a", "i(vshunt)")):
            reading[name] = window_mean(time, values[vector], begin, end)
        readings.append(reading)
    return readings, end


def side_readings(corner, workdir, band, code, state, timing=PAIR_TIMING):
    """Readings of the shunt-on runs at VDD -1 %, nominal and +1 % over the window where both sides settle.

    Each side is read against the nominal run in the same window, and a
    window counts once both sides agree with the window before. Runs that
    have not settled are repeated as in pair_readings.
    """
    def settled(frequencies):
        low, nominal, high = frequencies
        return settled_windows([side_differences(nominal, low), side_differences(nominal, high)],
                               timing["agree_ppm"], timing["agree_share"])

    readings, pair = settled_runs(corner, workdir, band, code, SIDE_SCALES, True, state, timing, settled)
    return (*readings, pair)


def rule_band(corner, workdir, target=F_TARGET_HZ):
    """Band search's choice for a target on the corner's static estimate, refused where it finds none."""
    from bench import estimate
    found = settle.lock_estimate(spice.corner(corner), Path(workdir) / "settle", F_TARGET_HZ)
    rule = estimate.rule_choice(found["network"], found["curves"], target)["choice"]
    if rule.band is None:
        raise spice.SimulationError(f"band search finds no band for {target / 1e9:.4f} GHz on the estimate")
    return rule


def find_code(corner, workdir, state=None, target=F_TARGET_HZ):
    """Band, code and run figures of the target, in the band that band search selects on the estimate."""
    band = rule_band(corner, workdir, target).band
    top = dco_runs(corner, workdir, band, CODE_MAX, [(1.0, True, BAND_TIMING)], state)[0]
    if top["f_hz"] < target:
        raise spice.SimulationError(f"band {band} tops out at {top['f_hz'] / 1e9:.3f} GHz")
    runs = {CODE_MAX: top}
    code = next_code([(CODE_MAX, top["f_hz"])], target)
    for _ in range(SEARCH_RUNS):
        runs[code] = dco_runs(corner, workdir, band, code, [(1.0, True, SEARCH_TIMING)], state)[0]
        code = next_code([(c, r["f_hz"]) for c, r in runs.items()], target)
        if code is None:
            code = min(runs, key=lambda c: abs(runs[c]["f_hz"] / target - 1))
            return band, code, runs[code]
    points = {c: round(r["f_hz"] / 1e9, 4) for c, r in runs.items()}
    raise spice.SimulationError(f"no {target / 1e9:g} GHz code in band {band} after {SEARCH_RUNS} runs: {points}")


def supply_point(corner, workdir, band, code, state, shunt_off=False):
    """Sensitivities, drop, match and shunt share at one code, from runs at VDD -1 %, nominal and +1 %."""
    vdd = spice.corner(corner)["vdd"]
    low, high = 1 - SUPPLY_STEP, 1 + SUPPLY_STEP

    # The SSA gain is the slope between the two sides, so the drop, vg and
    # currents, and the static deck's bias, are the means of the two sides.
    # At the nominal run's bias (VRING 0.5 mV higher) the static deck's vg
    # sweep found no operating point at ss_m40c, code 2816.
    on_low, on_nominal, on_high, runs = side_readings(corner, workdir, band, code, state)
    vring = 0.5 * (on_low["vring_v"] + on_high["vring_v"])
    vg = 0.5 * (on_low["vg_v"] + on_high["vg_v"])
    gain = slope(vdd * low, on_low["vg_v"], vdd * high, on_high["vg_v"])
    i_dcr = 0.5 * (on_low["i_dcr_a"] + on_high["i_dcr_a"])
    i_shunt = 0.5 * (on_low["i_shunt_a"] + on_high["i_shunt_a"])

    log = spice.run(static_deck(corner, code, vring, vg), workdir, f"static_{code}")
    static = require(spice.figures(log), ("r_dcr_ohm", "gm_shunt_s"), "static")

    point = {
        "f_ghz":               on_nominal["f_hz"] / 1e9,
        "sensitivity_low":     side_sensitivity(on_nominal["f_hz"], on_low["f_hz"]),
        "sensitivity_high":    side_sensitivity(on_nominal["f_hz"], on_high["f_hz"]),
        "sensitivity_centred": sensitivity(on_low["f_hz"], on_high["f_hz"]),
        "settled_ns":          runs["settled_ns"],
        "drop_v":              vdd - vring,
        "vg_v":                vg,
        "ssa_gain":            gain,
        "gm_shunt_ms":         static["gm_shunt_s"] * 1e3,
        "r_dcr_ohm":           static["r_dcr_ohm"],
        "match":               match(gain, static["gm_shunt_s"], static["r_dcr_ohm"]),
        "shunt_share":         i_shunt / i_dcr,
        "i_dcr_ma":            i_dcr * 1e3,
    }
    if shunt_off:
        # With the shunt off vg is held at ground and no slow node reaches
        # the DCO, so this one pair is the shunt-off figure of both kinds.
        off_low, off_high, _ = pair_readings(corner, workdir, band, code, None, False, OFF_TIMING, static=True)
        point["sensitivity_off"] = sensitivity(off_low["f_hz"], off_high["f_hz"])
        point["vring_off_v"] = 0.5 * (off_low["vring_v"] + off_high["vring_v"])

        # static figure with the shunt on, every node at its own operating
        # point at each supply
        static_low, static_high, _ = pair_readings(corner, workdir, band, code, None, True, OFF_TIMING, static=True)
        point["sensitivity_static"] = sensitivity(static_low["f_hz"], static_high["f_hz"])
        point["vg_static_gain"] = slope(vdd * low, static_low["vg_v"], vdd * high, static_high["vg_v"])
    return point


def cpu_seconds():
    usage = os.times()
    return usage.children_user + usage.children_system


def measure(corner, workdir, at=None):
    """Supply figures at the settled 5 GHz code, or with at=(band, code) at that code without the search."""
    state = ssa_state(corner, workdir)
    results = {}
    if at is None:
        settled = settle.lock_code(spice.corner(corner), Path(workdir) / "settle", grouped=FOLDED)
        band, code = settled["band"], settled["code"]
        results.update(f_lock_ghz=settled["f_hz"] / 1e9, lock_error_ppm=settled["error_ppm"])

        # the settled code must lie in the legal codes of a band that band search may select
        rule = rule_band(corner, workdir)
        results.update(band_rule.figures(rule, "n16_"))
        band_rule.check(rule, band)
        floor, top = band_rule.search_constants().codes(band)
        if not floor <= code <= top:
            raise settle.SearchError(f"code {code} of band {band} lies outside its legal codes {floor} to {top}")
    else:
        band, code = at
        code_lines(code)
    search_cpu_s = cpu_seconds()
    lock = supply_point(corner, workdir, band, code, state, shunt_off=True)

    # The loop may sit anywhere in the lock code's row, so both ends of the
    # row are judged as well.
    first, last = row_codes(code)
    ends = {}
    for label, end in (("first", first), ("last", last)):
        ends[label] = lock if end == code else supply_point(corner, workdir, band, end, state)

    sides = [point[f"sensitivity_{side}"] for point in (lock, *ends.values()) for side in ("low", "high")]
    results = {"sensitivity": worst_sensitivity(sides), "band": band, "code": code, **results}
    results.update(lock)
    results["p_v"] = state[COUPLED_NODE]
    results["ssa_vg_v"] = state["vg"]
    results["sensitivity_static_off"] = lock["sensitivity_off"]
    for label, end in (("first", first), ("last", last)):
        results[f"{label}_code"] = end
        for name in ("sensitivity_low", "sensitivity_high", "sensitivity_centred", "drop_v", "match", "shunt_share",
                     "f_ghz"):
            results[f"{label}_{name}"] = ends[label][name]
    results["search_cpu_s"] = search_cpu_s
    results["cpu_s"] = cpu_seconds()
    return results


def row_steps(corner, workdir, dividers=range(10, 17)):
    """Steps into the lock row and out of it, against a column step, at each divider's lock code."""
    state = ssa_state(corner, workdir)
    results = {}
    for divider in dividers:
        band, code, run = find_code(corner, workdir, state, divider * REFERENCE_HZ)
        row = code // 256
        rows = [r for r in (row, row + 1) if 1 <= r <= ROWS]
        codes = sorted({c for r in rows for c in dco.boundary_codes(r)})
        log = spice.run(row_step_deck(corner, codes, run["vring_v"], run["vg_v"]), workdir, f"row_step_n{divider}")
        currents = require(spice.figures(log), [f"i_net_{c}" for c in codes], f"row_step_n{divider}")
        currents = {c: currents[f"i_net_{c}"] for c in codes}
        results[f"n{divider}_band"] = band
        results[f"n{divider}_code"] = code
        results[f"n{divider}_f_ghz"] = run["f_hz"] / 1e9
        results[f"n{divider}_drop_v"] = spice.corner(corner)["vdd"] - run["vring_v"]
        for side, r in zip(("into", "out"), (row, row + 1)):
            if r in rows:
                steps = dco.boundary_steps(r, currents)
                results[f"n{divider}_{side}_row_fine"] = steps["row_fine"]
                results[f"n{divider}_{side}_column_fine"] = steps["column_fine"]
                results[f"n{divider}_{side}_excess_fine"] = steps["error_fine"]
    excess = [abs(v) for name, v in results.items() if name.endswith("_excess_fine")]
    if not excess:
        raise ValueError("no row boundary measured")
    results["row_excess_max_fine"] = max(excess)
    return results


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="DCO supply sensitivity at the 5 GHz code, shunt on and off")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_25c"))
    parser.add_argument("--workdir", default=None)
    parser.add_argument("--row-steps", action="store_true",
                        help="row and column steps at the lock rows of N = 10 to 16 instead")
    parser.add_argument("--at", type=int, nargs=2, metavar=("BAND", "CODE"), default=None,
                        help="measure at this band and code, without the settled search")
    args = parser.parse_args(argv)
    workdir = Path(args.workdir or os.environ.get("SIGNOFF_DIR") or f"/tmp/kavrel/supply/{args.corner}")
    try:
        results = row_steps(args.corner, workdir) if args.row_steps else measure(args.corner, workdir, args.at)
    except (spice.SimulationError, settle.NotSettled, settle.SearchError, ValueError, KeyError, OSError,
            waveform.MeasurementError) as error:
        print(f"supply bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
