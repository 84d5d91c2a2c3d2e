#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# dco.py    ring DCO bench: band edges, lock codes, gain
# ---------------------------------------------------------------------------
import argparse
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import spice

CODE_MAX       = 8191
ROWS           = 31
COLUMNS        = 31
FINES          = 7
BANDS          = 4
REFERENCE_GHZ  = 0.3125
DIVIDERS       = range(10, 17)
BAND_MARGIN    = 1.05
CODE_TOLERANCE = 1e-3
SEARCH_RUNS    = 4
LOCK_RUNS      = 1
BASE_CODES     = 2500

KIT_CELLS      = ["INVx1_ASAP7_75t_R", "BUFx2_ASAP7_75t_R"]
BLOCKS         = ["ring", "dcr", "shunt", "ssa", "phase_mux", "acbuf"]

# ring nodes along path a, then path b, and the start kick on ph0
RING_NODES     = ["ph0", "ph5", "ph2", "ph7", "ph4", "ph1", "ph6", "ph3"]
KICK_NS        = 0.005
KICK_MA        = 2.0

# rough tt band edges in GHz, only to size each run's length
GUESS_LOW      = [1.9, 2.3, 3.0, 4.0]
GUESS_HIGH     = [4.5, 5.5, 6.8, 8.6]
GUESS_SHARE    = 0.8

# rising differential crossings per run
SKIP_RISES     = 2
PERIODS        = 3
PAIR_PERIODS   = 6
SETTLE_NS      = 0.05
STARTUP_NS     = 2.0
LINE_EDGE_PS   = 20


# ---------------------------------------------------------------------------
# Code and measurement helpers
# ---------------------------------------------------------------------------

def split_code(code):
    """Row, column and fine counts of a DCO code."""
    if isinstance(code, bool) or not isinstance(code, int):
        raise TypeError(f"code must be an int, not {code!r}")
    if not 0 <= code <= CODE_MAX:
        raise ValueError(f"code {code} outside 0..{CODE_MAX}")
    return code // 256, (code // 8) % 32, code % 8


def line_levels(code):
    """Every DCR line name mapped to True where its cell is switched on."""
    row, column, fine = split_code(code)
    levels = {f"row_n{k}": k < row for k in range(ROWS)}
    levels.update({f"col_n{k}": k < column for k in range(COLUMNS)})
    levels.update({f"fine_n{k}": k < fine for k in range(FINES)})
    return levels


def frequency_ghz(t_first, t_last, periods):
    """Mean frequency from two rising crossings a whole number of periods apart."""
    if periods < 1 or not t_last > t_first > 0:
        raise ValueError(f"crossings {t_first}, {t_last} over {periods} periods are not usable")
    return periods / (t_last - t_first) * 1e-9


def overlap_pct(edges):
    """Least overlap of adjacent bands, in % of the narrower span; edges[b] = (f_low, f_high)."""
    if len(edges) < 2:
        raise ValueError("overlap needs at least two bands")
    for low, high in edges:
        if not high > low > 0:
            raise ValueError(f"band edges {low}, {high} are not a rising pair")
    least = math.inf
    for (low_a, high_a), (low_b, high_b) in zip(edges, edges[1:]):
        span = min(high_a - low_a, high_b - low_b)
        least = min(least, (high_a - low_b) / span * 100)
    return least


def choose_band(edges, f_target_ghz, margin=BAND_MARGIN):
    """Slowest band holding the target with margin at both ends, so it sits high in the codes."""
    if not f_target_ghz > 0:
        raise ValueError(f"target {f_target_ghz} GHz")
    for band, (low, high) in enumerate(edges):
        if low * margin <= f_target_ghz <= high / margin:
            return band
    raise ValueError(f"no band holds {f_target_ghz} GHz with margin {margin}: {edges}")


def interpolate_code(points, f_target_ghz, base=BASE_CODES):
    """Code where the target falls between measured codes, linear in log f against log conductance."""
    ordered = sorted(points.items())
    if len(ordered) < 2:
        raise ValueError("interpolation needs two measured codes")
    for (code_a, f_a), (code_b, f_b) in zip(ordered, ordered[1:]):
        if not f_b > f_a > 0:
            raise ValueError(f"frequency does not rise from code {code_a} to {code_b}")
        if f_a <= f_target_ghz <= f_b:
            x_a, x_b = math.log(code_a + base), math.log(code_b + base)
            share = math.log(f_target_ghz / f_a) / math.log(f_b / f_a)
            return int(round(math.exp(x_a + share * (x_b - x_a)) - base))
    raise ValueError(f"{f_target_ghz} GHz lies outside the measured codes")


def step_pct(f_before, f_after, steps=1):
    """Frequency step per code in % of frequency."""
    if steps < 1 or not f_before > 0 or not f_after > 0:
        raise ValueError(f"step from {f_before} to {f_after} over {steps} codes")
    return (f_after / f_before - 1) * 100 / steps


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def subckt_ports(text, name):
    """Port names of one .subckt in a netlist, or None when it is absent."""
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s(.*?)$((?:\n\+.*$)*)", text, re.M | re.I)
    if not match:
        return None
    words = (match.group(1) + " " + match.group(2).replace("\n+", " ")).split()
    ports = []
    for word in words:
        if word.lower().startswith("params:") or "=" in word:
            break
        ports.append(word)
    return ports


def block_netlist():
    """Blocks and kit cells for the deck, from signoff's netlist or from spice/."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return spice.netlist()
    blocks = [block for block in BLOCKS if (spice.ROOT / "spice" / f"{block}.sp").exists()]
    return spice.netlist(blocks, KIT_CELLS)


def instance(name, subckt, ports, nets):
    missing = [port for port in ports if port not in nets]
    if missing:
        raise KeyError(f"{subckt} port(s) {missing} have no bench net")
    return f"{name} " + " ".join(nets[port] for port in ports) + f" {subckt}"


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def schedule_levels(schedule):
    """Levels of every DCR line over a code schedule [(t_ns, code), ...] starting at 0 ns."""
    if not schedule or schedule[0][0] != 0:
        raise ValueError(f"a code schedule must start at 0 ns: {schedule!r}")
    times = [t for t, _ in schedule]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise ValueError(f"schedule times must rise: {times}")
    per_code = [line_levels(code) for _, code in schedule]
    return {line: [levels[line] for levels in per_code] for line in per_code[0]}


def line_pwl(times_ns, levels, vdd, edge_ps=LINE_EDGE_PS):
    """PWL input of a line's inverter: high where the line must be on (pulled low)."""
    points = [f"0 {vdd if levels[0] else 0:g}"]
    for time, before, after in zip(times_ns[1:], levels, levels[1:]):
        if before != after:
            points.append(f"{time:.4f}n {vdd if before else 0:g}")
            points.append(f"{time + edge_ps / 1000:.4f}n {vdd if after else 0:g}")
    return "pwl(" + " ".join(points) + ")"


def dco_deck(code, band, corner, netlist, tstop_ns, start="run", vring_guess=None,
             periods=PERIODS, record=None, max_step_ps=1.0, schedule=None):
    """One DCO transient: DCR and ring with product load, lines held through kit cells.

    With a schedule [(t_ns, code), ...] the code steps during the run, and every
    line that changes gets its own kit inverter driven by a PWL source.
    """
    if band not in range(BANDS):
        raise ValueError(f"band {band} outside 0..{BANDS - 1}")
    if schedule is None:
        schedule = [(0, code)]
    elif schedule[0][1] != code:
        raise ValueError(f"schedule starts at code {schedule[0][1]}, not {code}")
    levels = schedule_levels(schedule)
    vdd = spice.corner(corner)["vdd"]
    ports = {name: subckt_ports(netlist, name) for name in BLOCKS}
    for name in ("ring", "dcr"):
        if ports[name] is None:
            raise KeyError(f"no .subckt {name} in the netlist")

    nets = {"vdd": "vdd", "vss": "0", "vring": "vring", "vg": "vg", "en": "en_buf",
            "band0": "band0", "band1": "band1"}
    nets.update({f"ph{k}": f"ph{k}" for k in range(8)})
    # DCR and shunt lines outside the static code (the fine bank's upper
    # cells) are held off
    for name in ("dcr", "shunt"):
        for port in ports[name] or []:
            if re.fullmatch(r"(row|col|fine)_n\d+", port) and port not in levels:
                levels[port] = [False] * len(schedule)
    nets.update({line: f"ln_{line}" for line in levels})

    lines = [f"* dco bench, code {code}, band {band}", spice.header(corner), netlist, "",
             "Vdd    vdd  0  {vdd}", ""]

    # Line drivers, one kit inverter a line as in the product. A single
    # inverter shared by every line settled with a 0.9 ns time constant under
    # the DCR's gate load and held the frequency 6000 ppm off at the start.
    lines += [f"Xband0 0  vdd  {'vdd' if band & 1 else '0'}  band0  BUFx2_ASAP7_75t_R",
              f"Xband1 0  vdd  {'vdd' if band & 2 else '0'}  band1  BUFx2_ASAP7_75t_R"]
    times = [t for t, _ in schedule]
    for line, steps in levels.items():
        if len(set(steps)) > 1:
            lines.append(f"Vin_{line} in_{line} 0 {line_pwl(times, steps, vdd)}")
            source = f"in_{line}"
        else:
            source = "vdd" if steps[0] else "0"
        lines.append(f"X_{line} 0 vdd {source} ln_{line} INVx1_ASAP7_75t_R")
    lines.append("")

    # oscillator
    lines += [instance("Xdcr", "dcr", ports["dcr"], nets),
              instance("Xring", "ring", ports["ring"], nets), ""]

    # shunt
    if ports["shunt"] is not None and ports["ssa"] is not None:
        lines += ["Xen    0  vdd  vdd  en_buf  BUFx2_ASAP7_75t_R",
                  instance("Xssa", "ssa", ports["ssa"], nets),
                  instance("Xshunt", "shunt", ports["shunt"], nets), ""]

    # phase load: two mux inputs and one buffer on every phase
    if ports["phase_mux"] is not None:
        for mux, select in (("clk", 0), ("strobe", 2)):
            mux_nets = dict(nets, out=f"mux_{mux}")
            mux_nets.update({f"sel{bit}": ("vdd" if select >> bit & 1 else "0") for bit in range(3)})
            lines += [instance(f"Xmux_{mux}", "phase_mux", ports["phase_mux"], mux_nets),
                      f"Cmux_{mux} mux_{mux} 0 {{cwire}}"]
    else:
        for k in range(8):
            for copy in range(2):
                lines += [f"Nmuxn{k}_{copy} mux{k}_{copy} ph{k} 0 0 nmos_rvt l=20n nfin=2",
                          f"Nmuxp{k}_{copy} mux{k}_{copy} ph{k} vdd vdd pmos_rvt l=20n nfin=2",
                          f"Cmux{k}_{copy} mux{k}_{copy} 0 {{cwire}}"]
    for k in range(8):
        if ports["acbuf"] is not None:
            buffer_nets = dict(nets, **{"in": f"ph{k}", "out": f"buf{k}"})
            lines += [instance(f"Xbuf{k}", "acbuf", ports["acbuf"], buffer_nets),
                      f"Cbuf{k} buf{k} 0 {{3f*cscale}}"]
        else:
            lines += [f"Nbufn{k} buf{k} ph{k} 0 0 nmos_rvt l=20n nfin=2",
                      f"Nbufp{k} buf{k} ph{k} vdd vdd pmos_rvt l=20n nfin=2",
                      f"Cbuf{k} buf{k} 0 {{cwire}}"]
    lines.append("")

    # start state
    high = vring_guess if vring_guess is not None else 0.6 * vdd
    if start == "run":
        # a 10 fC kick leaves the ring's own operating point intact, with the
        # phases at mid-rail, where the buffers' coupling caps must start
        lines.append(f"Ikick ph0 0 pwl(0 0 {KICK_NS:g}n {KICK_MA:g}m {2 * KICK_NS:g}n 0)")
    elif start == "edge":
        lines.append(f".ic v(ph0)=0 v(ph4)={high:.4g}")
    elif start == "latched":
        # a 5 mV split stands in for mismatch, since a symmetric deck never leaves the common mode
        values = {node: (high if index % 2 else 0.0) for index, node in enumerate(RING_NODES)}
        values["ph4"] = 0.005
        lines.append(".ic " + " ".join(f"v({node})={value:.4g}" for node, value in values.items()))
    elif start == "low":
        values = {node: 0.0 for node in RING_NODES}
        values["ph4"] = 0.005
        lines.append(".ic " + " ".join(f"v({node})={value:.4g}" for node, value in values.items()))
    else:
        raise ValueError(f"unknown start {start!r}")

    # the nodeset on the line drivers and rshunt at 1 Tohm only help the
    # operating point converge, which at some codes it otherwise does not
    lines += [".nodeset " + " ".join(f"v(ln_{line})={0 if steps[0] else vdd:g}" for line, steps in levels.items()),
              ".options method=trap rshunt=1e12",
              f".tran 1p {tstop_ns:.4f}n 0 {max_step_ps:.4g}p",
              ".control", "run",
              "let dph = v(ph0) - v(ph4)"]
    if record is not None:
        lines += ["set wr_vecnames", f"wrdata {record} dph v(vring) i(vdd)"]
    elif start in ("latched", "low"):
        late = tstop_ns * 0.8
        lines += [f"meas tran swing pp dph from={late:.4f}n to={tstop_ns:.4f}n",
                  f"meas tran vring_avg avg v(vring) from={late:.4f}n to={tstop_ns:.4f}n",
                  "print swing vring_avg"]
    else:
        lines += [f"meas tran t_first when dph=0 rise={SKIP_RISES}",
                  f"meas tran t_last when dph=0 rise={SKIP_RISES + periods}",
                  "meas tran vring_avg avg v(vring) from=t_first to=t_last",
                  "meas tran idd_avg avg i(vdd) from=t_first to=t_last",
                  "let idd_ma = -idd_avg*1e3",
                  "print t_first t_last vring_avg idd_ma"]
    lines += ["echo run_done", ".endc", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

_netlists = {}
_results  = {}
RUN_LOG   = []


def _netlist():
    key = os.environ.get("SIGNOFF_NETLIST", "")
    if key not in _netlists:
        _netlists[key] = block_netlist()
    return _netlists[key]


def _known(corner, band):
    return {code: result["f_ghz"] for (name, b, code), result in _results.items()
            if (name, b) == (corner, band)}


def _guess_ghz(code, band, corner):
    """A frequency a little under the likely one, so a run never ends short."""
    known = _known(corner, band)
    if code in known:
        return GUESS_SHARE * known[code]
    below = [c for c in known if c < code]
    above = [c for c in known if c > code]
    if below and above:
        low, high = max(below), min(above)
        x = [math.log(c + BASE_CODES) for c in (low, code, high)]
        share = (x[1] - x[0]) / (x[2] - x[0])
        return GUESS_SHARE * known[low] * (known[high] / known[low]) ** share
    rise = (GUESS_HIGH[band] / GUESS_LOW[band]) ** (1 / CODE_MAX)
    if below:
        return GUESS_SHARE * known[max(below)] * rise ** (code - max(below))
    scale = {"ss": 0.75, "tt": 1.0, "ff": 1.0}.get(spice.corner(corner)["process"], 0.75)
    return GUESS_SHARE * scale * GUESS_LOW[band] * rise ** code


def _guess_vring(code, corner):
    """VRING from the measured codes either side, at any band, since the ring current barely moves with band."""
    known = {}
    for (name, _, c), result in _results.items():
        if name == corner:
            known[c] = result["vring"]
    below = [c for c in known if c <= code]
    above = [c for c in known if c >= code]
    if below and above:
        low, high = max(below), min(above)
        if low == high:
            return known[low]
        return known[low] + (known[high] - known[low]) * (code - low) / (high - low)
    if known:
        return known[min(known, key=lambda c: abs(c - code))]
    return spice.corner(corner)["vdd"] * (0.61 + 0.15 * (code / CODE_MAX) ** 0.5)


def _cpu_seconds():
    usage = os.times()
    return usage.children_user + usage.children_system


def _simulate(deck_for, workdir, name, guess, start):
    """Run a deck sized from a frequency guess, with one retry.

    A run that ends short is repeated twice as long. A start whose operating
    point does not converge is repeated from the other start.
    """
    for attempt in range(2):
        started = _cpu_seconds()
        try:
            log = spice.run(deck_for(guess, start), workdir, name)
            RUN_LOG.append((name, _cpu_seconds() - started))
            return spice.figures(log), guess, start
        except spice.SimulationError:
            RUN_LOG.append((name, _cpu_seconds() - started))
            log_path = Path(workdir) / f"{name}.log"
            text = log_path.read_text(errors="replace") if log_path.exists() else ""
            if attempt == 0 and "op failed" in text:
                start = "edge" if start == "run" else "run"
            elif attempt == 0 and "out of interval" in text:
                guess /= 2
            else:
                raise
    raise spice.SimulationError(f"{name}: failed again after a retry")


def _require(values, names, name):
    for figure in names:
        if figure not in values:
            raise spice.SimulationError(f"{figure} missing from {name}.log")


def dco_run(code, band, corner, workdir, like=None, periods=PERIODS):
    """Frequency, VRING, drop and supply power at one code and band, kept per process.

    like names a code already run whose length and start are copied, so the
    settling of the two runs cancels in their difference.
    """
    key = (corner, band, code)
    if key in _results:
        return _results[key]
    vdd = spice.corner(corner)["vdd"]
    name = f"dco_{corner}_b{band}_c{code}"
    if like is None:
        guess, start = _guess_ghz(code, band, corner), "run"
    else:
        guess, start = _results[(corner, band, like)]["start"]
    vring = _guess_vring(code, corner)

    def deck_for(guess, start):
        tstop = SETTLE_NS + (SKIP_RISES + periods + 0.5) / guess
        return dco_deck(code, band, corner, _netlist(), tstop, start=start, vring_guess=vring,
                        periods=periods)

    values, guess, start = _simulate(deck_for, workdir, name, guess, start)
    _require(values, ("t_first", "t_last", "vring_avg", "idd_ma"), name)
    result = {"f_ghz": frequency_ghz(values["t_first"], values["t_last"], periods),
              "vring": values["vring_avg"], "drop": vdd - values["vring_avg"],
              "power_mw": values["idd_ma"] * vdd, "start": (guess, start)}
    _results[key] = result
    return result


def dco_pair(code, after, band, corner, workdir):
    """Frequencies at two codes from runs of the same length and start.

    Both are measured over PAIR_PERIODS and kept apart from the search points,
    because codes a few fine steps apart differ by less than runs of another
    length do.
    """
    keys = [(corner, band, code), (corner, band, after)]
    saved = {key: _results.pop(key) for key in keys if key in _results}
    try:
        first = dco_run(code, band, corner, workdir, periods=PAIR_PERIODS)
        second = dco_run(after, band, corner, workdir, like=code, periods=PAIR_PERIODS)
        if second["start"] != first["start"]:
            del _results[keys[0]]
            first = dco_run(code, band, corner, workdir, like=after, periods=PAIR_PERIODS)
    finally:
        for key in keys:
            _results.pop(key, None)
        _results.update(saved)
    return first, second


def dco_frequency(code, band, corner="tt_25c", workdir="/tmp/kavrel/dco/runs"):
    """DCO frequency in GHz at a code and band."""
    return dco_run(code, band, corner, workdir)["f_ghz"]


def band_edges(corner, workdir):
    """(slowest, fastest) frequency of every band, in GHz."""
    return [(dco_frequency(0, band, corner, workdir), dco_frequency(CODE_MAX, band, corner, workdir))
            for band in range(BANDS)]


def find_code(f_target_ghz, corner="tt_25c", workdir="/tmp/kavrel/dco/runs", band=None,
              runs=SEARCH_RUNS):
    """Band and code nearest a target frequency, by a short interpolating search."""
    if band is None:
        band = choose_band(band_edges(corner, workdir), f_target_ghz)
    dco_frequency(0, band, corner, workdir)
    dco_frequency(CODE_MAX, band, corner, workdir)
    for _ in range(runs):
        points = _known(corner, band)
        best = min(points, key=lambda c: abs(math.log(points[c] / f_target_ghz)))
        if abs(points[best] / f_target_ghz - 1) < CODE_TOLERANCE:
            return band, best
        code = interpolate_code(points, f_target_ghz)
        if code in points:
            return band, best
        dco_frequency(code, band, corner, workdir)
    points = _known(corner, band)
    return band, min(points, key=lambda c: abs(math.log(points[c] / f_target_ghz)))


def dco_gain(code, band, corner="tt_25c", workdir="/tmp/kavrel/dco/runs"):
    """DCO gain in Hz per fine code, from the seven fine steps of the code's column."""
    first = code - code % 8
    low, high = dco_pair(first, first + FINES, band, corner, workdir)
    return (high["f_ghz"] - low["f_ghz"]) * 1e9 / FINES


def row_step_pct(row, band, corner, workdir):
    """Step in % from the last code of row - 1 to the first code of row."""
    if not 1 <= row <= ROWS:
        raise ValueError(f"row {row} outside 1..{ROWS}")
    below, above = dco_pair(256 * row - 1, 256 * row, band, corner, workdir)
    return step_pct(below["f_ghz"], above["f_ghz"])


def startup(band, start, corner, workdir, code=CODE_MAX):
    """Differential swing over the last fifth of a run started latched or all low, and VRING."""
    name = f"start_{corner}_b{band}_c{code}_{start}"
    deck = dco_deck(code, band, corner, _netlist(), STARTUP_NS, start=start,
                    vring_guess=_guess_vring(code, corner))
    started = _cpu_seconds()
    log = spice.run(deck, workdir, name)
    RUN_LOG.append((name, _cpu_seconds() - started))
    values = spice.figures(log)
    _require(values, ("swing", "vring_avg"), name)
    return values["swing"], values["vring_avg"]


def lock_point(divider, corner, workdir):
    """Lock band, code, drop and fine step for one divider, from single runs."""
    target = divider * REFERENCE_GHZ
    band = choose_band(band_edges(corner, workdir), target)
    band, code = find_code(target, corner, workdir, band=band, runs=LOCK_RUNS)
    column = min(code - code % 8, CODE_MAX - FINES)
    low, high = dco_pair(column, column + FINES, band, corner, workdir)
    return {"band": band, "code": code, "f_ghz": _known(corner, band)[code], "drop": low["drop"],
            "power_mw": low["power_mw"], "fine_step_pct": step_pct(low["f_ghz"], high["f_ghz"], FINES)}


# ---------------------------------------------------------------------------
# Settled figures
# ---------------------------------------------------------------------------

def step_codes(code):
    """Codes read around a lock code: the steps into and out of its row, and its column's fine steps.

    Returns (into, column, out), where into and out are (last code before, first
    code of) a row and column is (first, first + 7, first + 8) of the code's
    column, moved down one column in the row's last column so the column step
    stays inside the row. A row at either end of the code has no step beyond it.
    """
    row, column, _ = split_code(code)
    column = min(column, COLUMNS - 1)
    first = 256 * row + 8 * column
    into = (256 * row - 1, 256 * row) if row > 0 else None
    out = (256 * row + 255, 256 * row + 256) if 256 * row + 256 <= CODE_MAX else None
    return into, (first, first + FINES, first + FINES + 1), out


def read_order(code):
    """Codes read for a lock code: the code, then each step pair or column read out and back.

    Each step is taken against the mean of the readings either side of it,
    which removes a drift that is linear over the pair.
    """
    into, column, out = step_codes(code)
    first, last, next_first = column
    order = [code]
    if into:
        order += [into[0], into[1], into[0]]
    order += [first, last, next_first, last, first]
    if out:
        order += [out[0], out[1], out[0]]
    return order


def mean_frequencies(codes, readings):
    """Mean settled frequency of every code over its readings in a run."""
    if len(codes) != len(readings):
        raise ValueError(f"{len(readings)} readings for {len(codes)} codes")
    sums = {}
    for code, reading in zip(codes, readings):
        sums.setdefault(code, []).append(reading["f_hz"])
    return {code: sum(values) / len(values) for code, values in sums.items()}


def row_steps(frequencies, code):
    """Row steps into and out of a code's row and its column step, in fine codes, with the fine gain in Hz."""
    into, column, out = step_codes(code)
    needed = [c for pair in (into, out) if pair for c in pair] + list(column)
    missing = [c for c in needed if c not in frequencies]
    if missing:
        raise KeyError(f"codes {missing} were not read")
    first, last, next_first = column
    fine_hz = (frequencies[last] - frequencies[first]) / FINES
    if not fine_hz > 0:
        raise ValueError(f"frequency does not rise over the fine steps of code {first}")
    result = {"fine_hz": fine_hz, "column_fine": (frequencies[next_first] - frequencies[last]) / fine_hz}
    for side, pair in (("into", into), ("out", out)):
        result[f"{side}_fine"] = None if pair is None else (frequencies[pair[1]] - frequencies[pair[0]]) / fine_hz
    sides = [result[f"{side}_fine"] for side in ("into", "out") if result[f"{side}_fine"] is not None]
    if not sides:
        raise ValueError(f"code {code} has no row step on either side")
    result["error_fine"] = max(abs(step - result["column_fine"]) for step in sides)
    return result


def band_table(corner, workdir):
    """Ceiling and code 0 readings of every band, the top band first so its ceiling seeds the others.

    The drop at a code barely moves with the band, so each lower band runs its
    ceiling code and then code 0 in one run, and searches its own ceiling only
    where the drop there falls short.
    """
    from bench import settle
    table = {}
    top, bottom = settle.settled_codes(corner, workdir, BANDS - 1, [CODE_MAX, 0])
    ceiling = CODE_MAX
    if top["drop_v"] < settle.DROP_MIN_V:
        ceiling, top = settle.band_ceiling(corner, workdir, BANDS - 1)
    table[BANDS - 1] = {"ceiling": ceiling, "high": top, "low": bottom}
    for band in reversed(range(BANDS - 1)):
        high, low = settle.settled_codes(corner, workdir, band, [ceiling, 0])
        if high["drop_v"] < settle.DROP_MIN_V:
            ceiling, high = settle.band_ceiling(corner, workdir, band, first=ceiling)
        table[band] = {"ceiling": ceiling, "high": high, "low": low}
    return table


SEARCH_DECKS   = 2


def lock_bands(edges):
    """Band of every divider: the slowest that holds its target with margin, else the fastest."""
    bands = {}
    for divider in DIVIDERS:
        try:
            bands[divider] = choose_band(edges, divider * REFERENCE_GHZ)
        except ValueError:
            # no band holds the target with margin below its ceiling, so the
            # fastest band is searched over all its codes and the drop shows it
            bands[divider] = max(range(BANDS), key=lambda b: edges[b][1])
    return bands


def lock_figures(corner, workdir, table):
    """Settled lock code of every divider, with the row steps at its row, from a few runs a band.

    The dividers of a band are searched together: each search run steps
    through every divider's next code, and the last run reads each lock code
    with its row and column codes. A lock code still outside 1000 ppm after
    that gets the shared single-run search.
    """
    from bench import settle
    name = settle.corner_name(corner)
    edges = [(table[b]["low"]["f_hz"] / 1e9, table[b]["high"]["f_hz"] / 1e9) for b in range(BANDS)]
    bands = lock_bands(edges)
    locks = {}

    def points(band):
        return settle.band_points(name, band)

    for band in sorted(set(bands.values())):
        dividers = sorted((d for d in bands if bands[d] == band), reverse=True)
        targets = {d: d * REFERENCE_GHZ * 1e9 for d in dividers}

        # search runs
        for _ in range(SEARCH_DECKS):
            known = points(band)
            codes = []
            for divider in dividers:
                best = min(known, key=lambda c: abs(known[c] / targets[divider] - 1))
                if abs(known[best] / targets[divider] - 1) * 1e6 <= settle.AIM_PPM:
                    continue
                code = settle.next_code(known, targets[divider])
                if code not in known and code not in codes:
                    codes.append(code)
            if not codes:
                break
            settle.settled_codes(corner, workdir, band, sorted(codes, reverse=True), strict=False)

        # lock codes with their row and column codes; the first is the band's
        # highest lock code, and at 5 GHz its segment runs on for the drift
        first_windows = settle.FIRST_WINDOWS + (settle.DRIFT_WINDOWS if 16 in dividers else 0)
        known = points(band)
        chosen = {}
        for divider in dividers:
            best = min(known, key=lambda c: abs(known[c] / targets[divider] - 1))
            chosen[divider] = best if abs(known[best] / targets[divider] - 1) * 1e6 <= settle.AIM_PPM \
                else settle.next_code(known, targets[divider])
        # Each divider's steps are taken from its own out-and-back reads, so
        # the lock code's first reading, read once, stays out of their means.
        codes, spans = [], {}
        for divider in dividers:
            order = read_order(chosen[divider])
            if not codes or codes[-1] != order[0]:
                codes.append(order[0])
            begin = len(codes)
            for code in order[1:]:
                if codes[-1] != code:
                    codes.append(code)
            spans[divider] = (begin, len(codes))
        sequence = settle.settled_codes(corner, workdir, band, codes, first_windows=first_windows)
        readings = {code: reading for code, reading in zip(reversed(codes), reversed(sequence))}

        for divider in dividers:
            reading = readings[chosen[divider]]
            if abs(reading["f_hz"] / targets[divider] - 1) * 1e6 > settle.TOLERANCE_PPM:
                found = settle.lock_code(corner, workdir, targets[divider], band=band)
                reading = settle._cache[(name, band, found["code"])]
            lock = {"band": band, "code": reading["code"], "f_hz": reading["f_hz"],
                    "error_ppm": (reading["f_hz"] / targets[divider] - 1) * 1e6,
                    "drop_v": reading["drop_v"], "power_mw": reading["power_mw"],
                    "steps": row_steps(mean_frequencies(codes[slice(*spans[divider])],
                                                        sequence[slice(*spans[divider])]), chosen[divider])}
            lock["fine_step_pct"] = lock["steps"]["fine_hz"] / lock["f_hz"] * 100
            lock["drift_ppm"] = readings[codes[0]]["drift_ppm"] if divider == dividers[0] else None
            locks[divider] = lock
    return locks


def drift_figure(band, corner, workdir, f_target_hz=5.0e9):
    """Largest frequency change over the windows after settling, at the band's code nearest the target."""
    from bench import settle
    name = settle.corner_name(corner)
    points = settle.band_points(name, band)
    code = min(points, key=lambda c: abs(points[c] / f_target_hz - 1))
    if abs(points[code] / f_target_hz - 1) > settle.TOLERANCE_PPM * 1e-6:
        code = settle.next_code(points, f_target_hz)
    return code, settle.settled_frequency(corner, workdir, band, code, tail_windows=settle.DRIFT_WINDOWS)


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    parser.add_argument("--workdir", default=None)
    parser.add_argument("--startup", action="store_true", help="start-up check in every band")
    parser.add_argument("--lock-rows", action="store_true",
                        help="settled band table, lock codes of N = 10 to 16, row steps and drift")
    args = parser.parse_args()

    from bench import settle
    name = args.corner or os.environ.get("SIGNOFF_CORNER") or "tt_25c"
    corner = spice.corner(name)
    workdir = Path(args.workdir or os.environ.get("SIGNOFF_DIR") or f"build/dco/{name}")
    status = 0
    try:
        # band edges from single short runs, each band at code 0 and its top code
        edges = band_edges(name, workdir)
        for band, (low, high) in enumerate(edges):
            print(f"band{band}_low_ghz = {low:.4f}")
            print(f"band{band}_high_ghz = {high:.4f}")
        print(f"f_low_ghz = {edges[0][0]:.4f}")
        print(f"f_high_ghz = {edges[-1][1]:.4f}")
        print(f"overlap_min_pct = {overlap_pct(edges):.2f}")

        # start from the latched and the all-low state at the highest VRING
        cases = [(band, start) for band in range(BANDS) for start in ("latched", "low")] \
            if args.startup else [(0, "latched")]
        ratios = []
        for band, start in cases:
            swing, vring = startup(band, start, name, workdir)
            ratios.append(swing / vring)
            print(f"start_b{band}_{start}_swing_v = {swing:.4f}")
        print(f"startup_swing_min = {min(ratios):.4f}")

        if args.lock_rows:
            lock_rows(corner, workdir)
    except (spice.SimulationError, KeyError, ValueError, RuntimeError) as error:
        print(f"dco bench failed: {error}", file=sys.stderr)
        status = 1
    finally:
        if RUN_LOG or settle.RUN_LOG:
            seconds = [spent for _, spent in RUN_LOG + settle.RUN_LOG]
            print(f"dco_runs = {len(seconds)}")
            print(f"dco_run_cpu_s = {sum(seconds) / len(seconds):.2f}")
            print(f"dco_cpu_s = {sum(seconds):.1f}")
    return status


def lock_rows(corner, workdir):
    """Settled band table, each N's lock code with its row steps, and the drift after settling."""
    table = band_table(corner, workdir)
    edges = [(table[b]["low"]["f_hz"] / 1e9, table[b]["high"]["f_hz"] / 1e9) for b in range(BANDS)]
    for band in range(BANDS):
        print(f"band{band}_ceiling_code = {table[band]['ceiling']}")
        print(f"band{band}_ceiling_drop_v = {table[band]['high']['drop_v']:.4f}")

    # lock codes, each with its frequency
    locks = lock_figures(corner, workdir, table)
    for divider in sorted(locks, reverse=True):
        lock = locks[divider]
        steps = lock["steps"]
        print(f"n{divider}_band = {lock['band']}")
        print(f"n{divider}_code = {lock['code']}")
        print(f"n{divider}_f_ghz = {lock['f_hz'] / 1e9:.5f}")
        print(f"n{divider}_error_ppm = {lock['error_ppm']:.0f}")
        print(f"n{divider}_drop_v = {lock['drop_v']:.4f}")
        print(f"n{divider}_fine_step_pct = {lock['fine_step_pct']:.5f}")
        print(f"n{divider}_column_step_fine = {steps['column_fine']:.2f}")
        for side in ("into", "out"):
            if steps[f"{side}_fine"] is not None:
                print(f"n{divider}_row_{side}_fine = {steps[side + '_fine']:.2f}")
        print(f"n{divider}_row_step_error_fine = {steps['error_fine']:.2f}")
    print(f"n16_power_mw = {locks[16]['power_mw']:.3f}")
    print(f"row_step_error_fine = {max(lock['steps']['error_fine'] for lock in locks.values()):.2f}")
    print(f"lock_error_ppm = {max(abs(lock['error_ppm']) for lock in locks.values()):.0f}")
    print(f"lock_drop_min_v = {min(lock['drop_v'] for lock in locks.values()):.4f}")
    print(f"fine_step_max_pct = {max(lock['fine_step_pct'] for lock in locks.values()):.5f}")

    # drift after settling at each band's 5 GHz code, the lock code's own
    # run in the band of N = 16
    drifts = []
    for band in range(BANDS):
        if edges[band][1] * 1e9 < BAND_MARGIN * 5.0e9 or edges[band][0] * 1e9 > 5.0e9 / BAND_MARGIN:
            continue
        if locks[16]["band"] == band:
            code, f_hz, drift = locks[16]["code"], locks[16]["f_hz"], locks[16]["drift_ppm"]
        else:
            code, reading = drift_figure(band, corner, workdir)
            f_hz, drift = reading["f_hz"], reading["drift_ppm"]
        print(f"drift_b{band}_code = {code}")
        print(f"drift_b{band}_f_ghz = {f_hz / 1e9:.5f}")
        print(f"drift_b{band}_ppm = {drift:.1f}")
        drifts.append(abs(drift))
    print(f"settle_drift_ppm = {max(drifts):.1f}")


if __name__ == "__main__":
    sys.exit(main())
