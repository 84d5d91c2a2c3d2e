#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# dco.py    ring DCO bench: band edges, lock codes, gain
# ---------------------------------------------------------------------------
import argparse
import contextlib
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import spice
from model import band_rule

CODE_MAX       = 8191
ROWS           = 31
COLUMNS        = 31
FINES          = 7
BANDS          = 4
REFERENCE_GHZ  = 0.3125
DIVIDERS       = range(10, 17)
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

# The edge and start runs read the range and the swing, whose margins are
# over 10 %, so they take a 4 ps step. At tt_25c band 0 code 0 that read
# 1.93640 GHz in 22 s of CPU against 1.93561 GHz in 85 s at 1 ps.
EDGE_STEP_PS   = 4.0

# Band search's probe codes are read from the corner's static estimate, and
# settled where the estimate's count lies within PROBE_GUARD counts of a
# threshold (or its frequency within the same share of a target). The
# estimate's top codes ran within 0.4 % of their settled readings at the five
# corners, but its floors of bands other than the lock band are extrapolated,
# and band 3's ran 1.3 and 3.8 % low at ff_125c and ff_m40c. A settled probe
# takes a 2 ps step: at tt_25c band 2's top code read 88 ppm under the 1 ps
# reading (0.006 counts) in 0.6 of the CPU time. Each run's guess is the
# estimate cut to a share, since a run sized too fast ends short.
PROBE_GUARD    = 5.0
PROBE_STEP_PS  = 2.0
PROBE_GUESS    = {"top": 0.95, "floor": 0.90}

# The bench's own runs give lines with identical cells and levels one
# driver, which leaves 509 of the deck's 651 transistors. On the same time
# points a 3 ns drift run at tt_25c took 23 % less CPU, and the drift and
# settled frequency read the same to 0.1 ppm. Their DCR and shunt cells are
# folded alike into one cell a group, which leaves 308 of the grouped
# deck's 553 (tt_25c, band 2, code 3449, counted through every subcircuit).
GROUPED        = True

# The drift runs keep every cell as drawn. Folded, the kick start's
# operating point failed at ff_m40c (band 1, code 1909), and the forced start
# that followed read the drift as -11.0 ppm against -29.8 ppm.
DRIFT_FOLDED   = False

# KLU took 18 % less CPU in a 3 ns drift run, but under the planted
# replica-length fault its first time point failed at ff_m40c (band0). A run
# that fails in the solver on KLU is therefore repeated on the default solver.
SOLVER_OPTIONS = "method=trap rshunt=1e12"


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


def subckt_devices(text, name):
    """Element lines of one .subckt as fields, continuations joined and comments cut."""
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s[^\n]*(?:\n\+[^\n]*)*\n(.*?)^\.ends", text, re.M | re.I | re.S)
    if not match:
        return None
    devices = []
    for line in re.sub(r"\n\+", " ", match.group(1)).splitlines():
        fields = line.split("$")[0].split()
        if fields and not fields[0].startswith(("*", "+", ".")):
            devices.append(fields)
    return devices


def included_subckt(text, name):
    """Text of a .subckt from the netlist, or from a file it includes."""
    pattern = rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends.*?$"
    match = re.search(pattern, text, re.M | re.I | re.S)
    if match:
        return match.group(0)
    for path in re.findall(r"^\.include\s+\"?([^\"\s]+)\"?", text, re.M | re.I):
        if Path(path).is_file():
            match = re.search(pattern, Path(path).read_text(), re.M | re.I | re.S)
            if match:
                return match.group(0)
    raise KeyError(f"no .subckt {name} in the netlist or its includes")


NODE_COUNTS = {"N": 4, "M": 4, "R": 2, "C": 2}
LINE_PORT   = r"(row|col|fine)_n\d+"


def subckt_elements(text, name):
    """Ports and elements (kind, nodes, values) of one .subckt, or None when it is absent."""
    devices = subckt_devices(text, name)
    if devices is None:
        return None
    elements = []
    for fields in devices:
        count = NODE_COUNTS.get(fields[0][0].upper())
        if count is None or len(fields) <= count:
            raise ValueError(f"{name}: cannot read element {' '.join(fields)!r}")
        elements.append((fields[0][0].upper(), fields[1:1 + count], fields[1 + count:]))
    return subckt_ports(text, name), elements, devices


def line_reach(ports, elements, line):
    """Indices of the elements on a line and on the internal nodes reached from it."""
    ports = set(ports)
    reached, seen, frontier = set(), {line}, [line]
    while frontier:
        node = frontier.pop()
        for index, (_, nodes, _) in enumerate(elements):
            if index in reached or node not in nodes:
                continue
            reached.add(index)
            for other in nodes:
                if other not in ports and other not in seen and other != "0":
                    seen.add(other)
                    frontier.append(other)
    return reached


def line_cells(text, names=("dcr", "shunt")):
    """Each DCR and shunt line mapped to the cells it drives, as a form that is equal for identical cells.

    A line's cell is every element on the line and on the internal nodes
    reached from it, written with the line as LINE, ports by name and
    internal nodes as a mark, so a row cell and its shunt row compare equal
    to every other row's.
    """
    cells = {}
    for name in names:
        found = subckt_elements(text, name)
        if found is None:
            continue
        order, elements, _ = found
        ports = set(order)
        for line in (port for port in order if re.fullmatch(LINE_PORT, port)):
            reached = line_reach(order, elements, line)
            if not reached:
                raise ValueError(f"{name}: line {line} drives no element")
            form = []
            for index in reached:
                kind, nodes, values = elements[index]
                roles = tuple("LINE" if node == line else node if node in ports or node == "0" else "internal"
                              for node in nodes)
                form.append((kind, roles, tuple(values)))
            cells.setdefault(line, []).append((name, tuple(sorted(form))))
    return {line: tuple(parts) for line, parts in cells.items()}


def scaled_element(fields, factor):
    """An element standing for factor copies in parallel: fins and capacitance multiplied, resistance divided."""
    if isinstance(factor, bool) or not isinstance(factor, int) or factor < 1:
        raise ValueError(f"scale factor {factor!r}")
    if factor == 1:
        return list(fields)
    kind = fields[0][0].upper()
    if kind in ("N", "M"):
        found = [index for index, field in enumerate(fields) if re.fullmatch(r"nfin=\d+", field)]
        if len(found) != 1:
            raise ValueError(f"no single fin count in {' '.join(fields)!r}")
        scaled = list(fields)
        scaled[found[0]] = f"nfin={factor * int(fields[found[0]][5:])}"
        return scaled
    if kind == "C" and len(fields) == 4:
        return fields[:3] + [f"{{{factor}*({fields[3].strip('{}')})}}"]
    if kind == "R" and len(fields) == 4:
        return fields[:3] + [f"{{({fields[3].strip('{}')})/{factor}}}"]
    raise ValueError(f"cannot scale {' '.join(fields)!r}")


def folded_blocks(text, groups, names=("dcr", "shunt")):
    """The DCR and shunt with the cells of each group of lines folded into one, and the new names.

    The lines of a group carry one waveform and drive identical cells, whose
    internal nodes therefore move together, so the first line's cell with
    its fins and capacitance multiplied by the group's size stands for all
    of them. A line whose cell differs from the first's, or shares an element
    with another line's, keeps its own cell.
    """
    cells = line_cells(text, names)
    out, renamed = [], {}
    for name in names:
        found = subckt_elements(text, name)
        if found is None:
            continue
        order, elements, devices = found
        reach = {line: line_reach(order, elements, line) for line in order if re.fullmatch(LINE_PORT, line)}
        owners = {}
        for reached in reach.values():
            for index in reached:
                owners[index] = owners.get(index, 0) + 1
        scale, dropped = {}, set()
        for group in groups:
            members = [line for line in group if line in reach and cells.get(line) == cells.get(group[0])
                       and all(owners[index] == 1 for index in reach[line])]
            if len(members) < 2:
                continue
            for line in members[1:]:
                dropped |= reach[line]
            for index in reach[members[0]]:
                scale[index] = len(members)
        header = re.search(rf"^\.subckt\s+{re.escape(name)}\s[^\n]*(?:\n\+[^\n]*)*", text, re.M | re.I).group(0)
        if "params:" in header.lower() or "=" in header:
            raise ValueError(f"{name}: a .subckt with parameters cannot be folded")
        folded = f"{name}_folded"
        out.append(re.sub(rf"^(\.subckt\s+){re.escape(name)}\b", rf"\g<1>{folded}", header, flags=re.I))
        out += [" ".join(scaled_element(fields, scale.get(index, 1)))
                for index, fields in enumerate(devices) if index not in dropped]
        out.append(f".ends {folded}")
        renamed[name] = folded
    return "\n".join(out), renamed


def driver_groups(levels, cells):
    """Lines that can share one driver: identical cells and the same levels over the run.

    Such lines carry the same waveform, so one inverter of their summed fins
    on one net stands for their separate inverters exactly.
    """
    groups = {}
    for line, steps in levels.items():
        if line not in cells:
            raise KeyError(f"line {line} drives no cell of the DCR or the shunt")
        groups.setdefault((cells[line], tuple(steps)), []).append(line)
    return list(groups.values())


def scaled_cell(text, cell, factor):
    """A kit cell standing for factor copies in parallel, its fins and wire loads multiplied."""
    if isinstance(factor, bool) or not isinstance(factor, int) or factor < 1:
        raise ValueError(f"scale factor {factor!r}")
    lines = included_subckt(text, cell).splitlines()
    name = f"{cell}_x{factor}"
    out = [re.sub(rf"^(\.subckt\s+){re.escape(cell)}\b", rf"\g<1>{name}", lines[0], flags=re.I)]
    for line in lines[1:-1]:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0][0].upper() == "R":
            raise ValueError(f"{cell}: cannot scale {line!r}")
        try:
            out.append(" ".join(scaled_element(fields, factor)))
        except ValueError as error:
            raise ValueError(f"{cell}: {error}") from None
    return name, "\n".join(out + [lines[-1]])


def instance(name, subckt, ports, nets):
    missing = [port for port in ports if port not in nets]
    if missing:
        raise KeyError(f"{subckt} port(s) {missing} have no bench net")
    line = f"{name} " + " ".join(nets[port] for port in ports) + f" {subckt}"
    # a deck that holds the SSA takes its solver options at the top level
    return line + "\n" + spice.SSA_OPTIONS if subckt == "ssa" else line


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
             periods=PERIODS, record=None, max_step_ps=1.0, schedule=None, klu=False, grouped=False, folded=None,
             extra=()):
    """One DCO transient: DCR and ring with product load, lines held through kit cells.

    extra holds element lines that another bench adds to the load.

    With a schedule [(t_ns, code), ...] the code steps during the run, and every
    line that changes gets its own kit inverter driven by a PWL source. With
    grouped, identical lines share a driver (driver_groups), and unless folded
    is False their DCR and shunt cells are folded into one (folded_blocks).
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
    groups = driver_groups(levels, line_cells(netlist)) if grouped else [[line] for line in levels]
    folded, blocks = folded_blocks(netlist, groups) if grouped and folded is not False else ("", {})
    nets.update({line: f"ln_{group[0]}" for group in groups for line in group})

    lines = [f"* dco bench, code {code}, band {band}", spice.header(corner), netlist, "",
             "Vdd    vdd  0  {vdd}", ""]

    # Line drivers, one kit inverter a line as in the product. A single
    # inverter shared by every line settled with a 0.9 ns time constant under
    # the DCR's gate load and held the frequency 6000 ppm off at the start.
    # Grouped, lines with identical cells and levels share one net and one
    # inverter of their summed fins, which carries the same waveform.
    lines += [f"Xband0 0  vdd  {'vdd' if band & 1 else '0'}  band0  BUFx2_ASAP7_75t_R",
              f"Xband1 0  vdd  {'vdd' if band & 2 else '0'}  band1  BUFx2_ASAP7_75t_R"]
    times = [t for t, _ in schedule]
    cells = {}
    for group in groups:
        line, steps = group[0], levels[group[0]]
        if len(set(steps)) > 1:
            lines.append(f"Vin_{line} in_{line} 0 {line_pwl(times, steps, vdd)}")
            source = f"in_{line}"
        else:
            source = "vdd" if steps[0] else "0"
        driver = "INVx1_ASAP7_75t_R"
        if len(group) > 1:
            driver, cells[len(group)] = scaled_cell(netlist, driver, len(group))
        lines.append(f"X_{line} 0 vdd {source} ln_{line} {driver}")
    lines += [cells[factor] for factor in sorted(cells)]
    lines.append("")

    # oscillator
    lines += [folded, ""] if folded else []
    lines += [instance("Xdcr", blocks.get("dcr", "dcr"), ports["dcr"], nets),
              instance("Xring", "ring", ports["ring"], nets), ""]

    # shunt
    if ports["shunt"] is not None and ports["ssa"] is not None:
        lines += ["Xen    0  vdd  vdd  en_buf  BUFx2_ASAP7_75t_R",
                  instance("Xssa", "ssa", ports["ssa"], nets),
                  instance("Xshunt", blocks.get("shunt", "shunt"), ports["shunt"], nets), ""]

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
    lines += list(extra)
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
    control = ["run", "let dph = v(ph0) - v(ph4)"]
    if record is not None:
        probes = "dph v(vring) v(vg) i(vdd)" if ports["ssa"] is not None else "dph v(vring) i(vdd)"
        control += ["set wr_vecnames", f"wrdata {record} {probes}"]
    elif start in ("latched", "low"):
        late = tstop_ns * 0.8
        control += [f"meas tran swing pp dph from={late:.4f}n to={tstop_ns:.4f}n",
                    f"meas tran vring_avg avg v(vring) from={late:.4f}n to={tstop_ns:.4f}n",
                    "print swing vring_avg"]
    else:
        control += [f"meas tran t_first when dph=0 rise={SKIP_RISES}",
                    f"meas tran t_last when dph=0 rise={SKIP_RISES + periods}",
                    "meas tran vring_avg avg v(vring) from=t_first to=t_last",
                    "meas tran idd_avg avg i(vdd) from=t_first to=t_last",
                    "let idd_ma = -idd_avg*1e3",
                    "print t_first t_last vring_avg idd_ma"]
    lines += [".nodeset " + " ".join(f"v(ln_{group[0]})={0 if levels[group[0]][0] else vdd:g}" for group in groups),
              f".options {SOLVER_OPTIONS}" + (" klu" if klu else "")]
    lines += spice.saves(control)
    lines += [f".tran 1p {tstop_ns:.4f}n 0 {max_step_ps:.4g}p", ".control"] + control
    lines += ["echo run_done", ".endc", ".end", ""]
    return "\n".join(lines)


def run_deck(deck_for, workdir, name):
    """Run a deck built by deck_for(klu) on KLU, and on the default solver where KLU fails in the solver.

    Where both fail, the default solver's deck runs once more from gmin
    stepping. At ss_m40c band 0's top code found no initial time point on
    either solver (trouble at band0's driver), and with noopiter it ran to
    its end.
    """
    plain = deck_for(False)
    return spice.run_first([deck_for(True), plain, spice.from_gmin(plain)], workdir, name)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

_netlists = {}
_results  = {}
RUN_LOG   = []
CPU_PARTS = {}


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


@contextlib.contextmanager
def cpu_part(part):
    """Add the ngspice CPU spent inside the block to CPU_PARTS[part]."""
    started = _cpu_seconds()
    try:
        yield
    finally:
        CPU_PARTS[part] = CPU_PARTS.get(part, 0.0) + _cpu_seconds() - started


def _simulate(deck_for, workdir, name, guess, start):
    """Run a deck sized from a frequency guess, with one retry.

    A run that ends short is repeated twice as long. A start whose operating
    point does not converge is repeated from the other start.
    """
    for attempt in range(2):
        started = _cpu_seconds()
        try:
            log = run_deck(lambda klu: deck_for(guess, start, klu), workdir, name)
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


def dco_run(code, band, corner, workdir, like=None, periods=PERIODS, max_step_ps=1.0, grouped=False):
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

    def deck_for(guess, start, klu=False):
        tstop = SETTLE_NS + (SKIP_RISES + periods + 0.5) / guess
        return dco_deck(code, band, corner, _netlist(), tstop, start=start, vring_guess=vring,
                        periods=periods, max_step_ps=max_step_ps, klu=klu, grouped=grouped)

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


def dco_frequency(code, band, corner="tt_25c", workdir="/tmp/kavrel/dco/runs", max_step_ps=1.0, grouped=False):
    """DCO frequency in GHz at a code and band."""
    return dco_run(code, band, corner, workdir, max_step_ps=max_step_ps, grouped=grouped)["f_ghz"]


def band_edges(corner, workdir, max_step_ps=1.0, grouped=False):
    """(slowest, fastest) frequency of every band, in GHz."""
    return [(dco_frequency(0, band, corner, workdir, max_step_ps, grouped),
             dco_frequency(CODE_MAX, band, corner, workdir, max_step_ps, grouped)) for band in range(BANDS)]


def find_code(f_target_ghz, band, corner="tt_25c", workdir="/tmp/kavrel/dco/runs", runs=SEARCH_RUNS):
    """Code of a band nearest a target frequency, by a short interpolating search."""
    if band not in range(BANDS):
        raise ValueError(f"band {band!r} outside 0..{BANDS - 1}")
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
    """DCO gain in Hz per fine code, settled over the seven fine steps of the code's column.

    Both ends are read in one run, the second after a fine step, since an
    unsettled pair of runs read about twice the settled gain.
    """
    from bench import settle
    first = code - code % 8
    low, high = settle.settled_codes(spice.corner(corner), workdir, band, [first, first + FINES],
                                     first_windows=settle.LOCK_WINDOWS)
    return (high["f_hz"] - low["f_hz"]) / FINES


def row_step_pct(row, band, corner, workdir):
    """Step in % from the last code of row - 1 to the first code of row."""
    if not 1 <= row <= ROWS:
        raise ValueError(f"row {row} outside 1..{ROWS}")
    below, above = dco_pair(256 * row - 1, 256 * row, band, corner, workdir)
    return step_pct(below["f_ghz"], above["f_ghz"])


def startup(band, start, corner, workdir, code=CODE_MAX, max_step_ps=1.0, grouped=False):
    """Differential swing over the last fifth of a run started latched or all low, and VRING."""
    name = f"start_{corner}_b{band}_c{code}_{start}"
    vring = _guess_vring(code, corner)
    started = _cpu_seconds()
    log = run_deck(lambda klu: dco_deck(code, band, corner, _netlist(), STARTUP_NS, start=start, vring_guess=vring,
                                        max_step_ps=max_step_ps, klu=klu, grouped=grouped), workdir, name)
    RUN_LOG.append((name, _cpu_seconds() - started))
    values = spice.figures(log)
    _require(values, ("swing", "vring_avg"), name)
    return values["swing"], values["vring_avg"]


# ---------------------------------------------------------------------------
# Settled figures
# ---------------------------------------------------------------------------

def boundary_codes(row):
    """Codes about the step into a row: a column step and the seven fine steps just below it."""
    if isinstance(row, bool) or not isinstance(row, int) or not 1 <= row <= ROWS:
        raise ValueError(f"row {row!r} outside 1..{ROWS}")
    first = 256 * row
    return first - 9, first - 8, first - 1, first


def boundary_steps(row, currents):
    """Row and column steps into a row in fine codes, from the net current into VRING at each code.

    The column step (256r - 9 to 256r - 8) and the row step (256r - 1 to 256r)
    each turn seven fine cells off, so they are equal where a row is exactly
    32 columns.
    """
    codes = boundary_codes(row)
    missing = [code for code in codes if code not in currents]
    if missing:
        raise KeyError(f"row {row}: no current at codes {missing}")
    for code in codes:
        value = currents[code]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"row {row}: bad current {value!r} at code {code}")
    column_before, column_after, row_before, row_after = (currents[code] for code in codes)
    fine = (row_before - column_after) / FINES
    if not fine > 0:
        raise ValueError(f"row {row}: the fine cells do not raise the current")
    column = (column_after - column_before) / fine
    step = (row_after - row_before) / fine
    return {"row_fine": step, "column_fine": column, "error_fine": step - column}


def lock_rows_of(code):
    """Rows whose first code bounds a code's row: its own, and the next one up."""
    row = split_code(code)[0]
    return [r for r in (row, row + 1) if 1 <= r <= ROWS]


def row_step_deck(corner, groups, vrings, vg):
    """Net current into VRING at each group of codes, the group's DCR and shunt copies at its own VRING."""
    text = _netlist()
    ports = {name: subckt_ports(text, name) for name in ("dcr", "shunt")}
    missing = [name for name, found in ports.items() if found is None]
    if missing:
        raise KeyError(f"no .subckt {', '.join(missing)} in the netlist")
    if len(groups) != len(vrings):
        raise ValueError(f"{len(vrings)} VRING levels for {len(groups)} groups of codes")
    lines = ["* dco bench, net VRING current about the lock rows", spice.header(corner), text, "",
             "Vdd    vdd  0  {vdd}",
             f"Vg     vg   0  {vg:.6f}",
             "Xon    0  vdd  vdd  line_on   INVx1_ASAP7_75t_R",
             "Xoff   0  vdd  0    line_off  INVx1_ASAP7_75t_R",
             "Xen    0  vdd  vdd  en  BUFx2_ASAP7_75t_R", ""]
    for level, (codes, vring) in enumerate(zip(groups, vrings)):
        lines.append(f"Vring{level}  vring{level}  0  {vring:.6f}")
        for code in codes:
            nets = {"vdd": f"vdd_{level}_{code}", "vss": f"vss_{level}_{code}", "vring": f"vring{level}",
                    "vg": "vg", "en": "en"}
            nets.update({line: ("line_on" if on else "line_off") for line, on in line_levels(code).items()})
            for port in ports["dcr"] + ports["shunt"]:
                if re.fullmatch(r"(row|col|fine)_n\d+", port) and port not in nets:
                    nets[port] = "line_off"
            lines += [f"Vdcr{level}_{code}    vdd  vdd_{level}_{code}  0",
                      f"Vshunt{level}_{code}  vss_{level}_{code}  0  0",
                      instance(f"Xdcr{level}_{code}", "dcr", ports["dcr"], nets),
                      instance(f"Xshunt{level}_{code}", "shunt", ports["shunt"], nets)]
        lines.append("")

    # KLU solved the 2000-transistor operating point in 2 s against 4.5 s for
    # the default solver, most of which went in ordering the matrix.
    lines += [".options klu", ".control", "op"]
    for level, codes in enumerate(groups):
        for code in codes:
            lines += [f"let i_{level}_{code} = i(vdcr{level}_{code}) - i(vshunt{level}_{code})",
                      f"print i_{level}_{code}"]
    lines += ["echo run_done", ".endc", ".end", ""]
    return "\n".join(lines)


def row_step_figures(corner, workdir, points, vg):
    """Row steps into and out of each code's row against a column step, from DC currents at its VRING.

    points maps each lock code to its VRING. The ring sees the DCR and the
    shunt only through VRING, so one operating point of the copies at the
    code's VRING and the settled vg gives the steps. Each code gets its own
    deck, because one deck of 56 copies took nine times as long as seven of 8.
    """
    results = {}
    for code in sorted(points):
        group = sorted({c for row in lock_rows_of(code) for c in boundary_codes(row)})
        run = f"row_steps_{corner}_c{code}"
        started = _cpu_seconds()
        try:
            log = spice.run(row_step_deck(corner, [group], [points[code]], vg), workdir, run)
        finally:
            RUN_LOG.append((run, _cpu_seconds() - started))
        values = spice.figures(log)
        _require(values, [f"i_0_{c}" for c in group], run)
        currents = {c: values[f"i_0_{c}"] for c in group}
        row = split_code(code)[0]
        result = {side: (boundary_steps(r, currents) if r in lock_rows_of(code) else None)
                  for side, r in (("into", row), ("out", row + 1))}
        sides = [result[side]["error_fine"] for side in ("into", "out") if result[side] is not None]
        if not sides:
            raise ValueError(f"code {code} has no row step on either side")
        result["error_fine"] = max(abs(value) for value in sides)
        results[code] = result
    return results


class ProbeReadings:
    """Each band's frequency at band search's top or floor code, settled where it lies near a threshold.

    The rule reads it through [band] for the divider set in n_div, and the
    drift runs through near(band, f_hz) against a target. A value is the
    estimate's until some use lies within PROBE_GUARD counts of its
    threshold, and from then on the settled reading's.
    """

    def __init__(self, corner, workdir, which, estimates):
        if which not in PROBE_GUESS:
            raise ValueError(f"unknown probe {which!r}")
        self.corner, self.workdir, self.which, self.estimates = corner, Path(workdir), which, estimates
        self.search = band_rule.search_constants()
        self.readings = {}
        self.n_div = None

    def code(self, band):
        floor, top = self.search.codes(band)
        return top if self.which == "top" else floor

    def threshold_hz(self, n_div):
        counts = self.search.top_count if self.which == "top" else self.search.bottom_count
        return counts / band_rule.count(1.0, n_div, self.search)

    def settled(self, band):
        from bench import settle
        if band not in self.readings:
            guess = PROBE_GUESS[self.which] * self.estimates[band]
            with cpu_part("probes"):
                self.readings[band] = settle.settled_codes(self.corner, self.workdir, band, [self.code(band)],
                                                           first_windows=settle.SEARCH_WINDOWS, f_guess_hz=guess,
                                                           max_step_ps=PROBE_STEP_PS, grouped=GROUPED)[0]
        return self.readings[band]["f_hz"]

    def near(self, band, f_hz):
        """The band's frequency, settled where the estimate lies within the guard of f_hz."""
        if band not in range(BANDS):
            raise KeyError(band)
        if band in self.readings:
            return self.readings[band]["f_hz"]
        estimate = self.estimates[band]
        guard = PROBE_GUARD / self.search.top_count
        return self.settled(band) if abs(estimate / f_hz - 1) <= guard else estimate

    def __getitem__(self, band):
        if self.n_div is None:
            raise ValueError("a divider must be set before the rule reads a probe")
        return self.near(band, self.threshold_hz(self.n_div))

    def source(self, band):
        return "settled" if band in self.readings else "estimate"


def holds_target(tops, floors, band, lowest, f_target_hz):
    """Whether a band's legal codes hold a target, from its probe frequencies.

    A band above lowest, the band band search takes for the target, runs
    faster at its top code than lowest does, so only its floor is read.
    """
    if band > lowest:
        return floors.near(band, f_target_hz) <= f_target_hz
    return tops.near(band, f_target_hz) >= f_target_hz and floors.near(band, f_target_hz) <= f_target_hz


def band_order(edges):
    """Refuse band edges that do not rise with the band at both ends of the codes."""
    for band, (below, above) in enumerate(zip(edges, edges[1:])):
        if not (above[0] > below[0] and above[1] > below[1]):
            raise ValueError(f"band {band + 1} does not run faster than band {band} at both ends: {edges}")


def lock_estimates(corner, workdir, edges):
    """Static estimate of the corner, band search's choice on the probe readings, and each divider's point.

    Every divider takes the band that band search selects from the bands'
    frequencies at their probe codes, settled where a count lies near its
    threshold, and the code and VRING of the estimate's curve of that band.
    """
    from bench import estimate as static, settle
    with cpu_part("estimate"):
        found = settle.lock_estimate(corner, workdir, 5.0e9)
    ceilings = {band: settle.ceiling_of(found, band) for band in found["ceilings"]}
    ceilings_hz = {band: found["ceilings"][band]["f_hz"] for band in ceilings}

    search = band_rule.search_constants()
    estimates = {which: static.Probes(found["network"], found["curves"], which) for which in PROBE_GUESS}
    tops, floors = (ProbeReadings(corner, Path(workdir) / "probes", which, estimates[which]) for which in PROBE_GUESS)
    points, choices = {}, {}
    for divider in DIVIDERS:
        target = divider * REFERENCE_GHZ * 1e9
        tops.n_div = floors.n_div = divider
        choice = band_rule.select(divider, tops, floors)
        if choice.band is None:
            raise ValueError(f"band search finds no band for N = {divider} on the probe readings")
        point = static.lock_point(found["network"], found["curves"][choice.band], choice.band, target)
        code = int(round(point["code"]))
        floor, top = search.codes(choice.band)
        if not floor <= code <= top:
            raise ValueError(f"N = {divider}: code {code} of band {choice.band} lies outside its legal codes"
                             f" {floor} to {top}")
        points[divider] = {"band": choice.band, "code": code, "vring_v": point["vring"], "f_hz": target}
        choices[divider] = choice
    return found, ceilings, ceilings_hz, points, choices, (tops, floors)


def lock_rows(corner, workdir, edges):
    """Band search's choice, each N's row steps at its lock code, and the drift after settling at 5 GHz."""
    from bench import settle
    name = settle.corner_name(corner)
    band_order(edges)
    found, ceilings, ceilings_hz, points, choices, (tops, floors) = lock_estimates(corner, Path(workdir), edges)
    for band in sorted(ceilings):
        print(f"band{band}_ceiling_code = {ceilings[band]}")
        print(f"band{band}_ceiling_ghz = {ceilings_hz[band] / 1e9:.4f}")

    # band search at every N, and the estimate's own choice at N = 16 that
    # the settled search of the other benches starts from
    for divider in sorted(choices, reverse=True):
        for figure, value in band_rule.figures(choices[divider], f"n{divider}_").items():
            print(f"{figure} = {value:.4g}" if isinstance(value, float) else f"{figure} = {value}")
    print(f"n16_estimate_band = {found['band']}")
    band_rule.check(choices[16], found["band"])

    # frequency plan: top band's top code at N = 16, bottom band's floor at N = 10
    tops.n_div, floors.n_div = 16, 10
    print(f"top_margin_counts = {band_rule.top_margin(tops[BANDS - 1], 16):.3f}")
    print(f"bottom_margin_counts = {band_rule.floor_margin(floors[0], 10):.3f}")

    # drift at the 5 GHz code of every band whose legal codes hold it
    lowest = points[16]["band"]
    drifts, settled = [], {}
    for band in range(BANDS):
        if not holds_target(tops, floors, band, lowest, 5.0e9):
            continue
        if band == lowest:
            code = points[16]["code"]
        else:
            from bench import estimate as static
            code = int(round(static.lock_point(found["network"], found["curves"][band], band, 5.0e9)["code"]))
        with cpu_part("drift"):
            reading = settle.settled_frequency(corner, workdir, band, code, tail_windows=settle.DRIFT_WINDOWS,
                                               first_windows=settle.LOCK_WINDOWS,
                                               f_guess_hz=settle.GUESS_SHARE * 5.0e9, grouped=GROUPED,
                                               folded=DRIFT_FOLDED)
        settled[band] = reading
        print(f"drift_b{band}_code = {code}")
        print(f"drift_b{band}_f_ghz = {reading['f_hz'] / 1e9:.5f}")
        print(f"drift_b{band}_drop_v = {reading['drop_v']:.4f}")
        print(f"drift_b{band}_ppm = {reading['drift_ppm']:.1f}")
        drifts.append(reading["drift_ppm"])
    for which, probes in (("top", tops), ("floor", floors)):
        for band in range(BANDS):
            value = probes.readings[band]["f_hz"] if band in probes.readings else probes.estimates[band]
            print(f"band{band}_probe_{which}_ghz = {value / 1e9:.5f}")
            print(f"band{band}_probe_{which}_settled = {int(probes.source(band) == 'settled')}")
    if not drifts:
        raise ValueError("no band's legal codes hold 5 GHz")
    print(f"settle_drift_ppm = {max(abs(value) for value in drifts):.1f}")

    # row steps at each divider's lock code; the settled 5 GHz run gives
    # VRING and vg where it is the lock code, the estimate VRING elsewhere
    lock = settled.get(points[16]["band"])
    if lock is None or lock.get("vg_v") is None:
        raise ValueError("no settled vg in the band of N = 16")
    print(f"n16_settled_error_ppm = {(lock['f_hz'] / 5.0e9 - 1) * 1e6:.0f}")
    print(f"n16_vring_estimate_error_mv = {(points[16]['vring_v'] - lock['vring_v']) * 1e3:.1f}")
    vrings = {point["code"]: point["vring_v"] for point in points.values()}
    vrings[points[16]["code"]] = lock["vring_v"]
    with cpu_part("row_steps"):
        steps = row_step_figures(name, workdir, vrings, lock["vg_v"])
    errors = []
    for divider in sorted(points, reverse=True):
        point = points[divider]
        found = steps[point["code"]]
        print(f"n{divider}_band = {point['band']}")
        print(f"n{divider}_code = {point['code']}")
        print(f"n{divider}_vring_v = {vrings[point['code']]:.4f}")
        for side in ("into", "out"):
            if found[side] is not None:
                print(f"n{divider}_row_{side}_fine = {found[side]['row_fine']:.3f}")
                print(f"n{divider}_column_{side}_fine = {found[side]['column_fine']:.3f}")
        print(f"n{divider}_row_step_error_fine = {found['error_fine']:.3f}")
        errors.append(found["error_fine"])
    print(f"row_step_error_fine = {max(errors):.3f}")


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    parser.add_argument("--workdir", default=None)
    parser.add_argument("--startup", action="store_true", help="start-up check in every band")
    args = parser.parse_args()

    from bench import settle
    name = args.corner or os.environ.get("SIGNOFF_CORNER") or "tt_25c"
    corner = spice.corner(name)
    workdir = Path(args.workdir or os.environ.get("SIGNOFF_DIR") or f"build/dco/{name}")
    status = 0
    try:
        # band edges from single short runs, each band at code 0 and its top code
        with cpu_part("edges"):
            edges = band_edges(name, workdir, EDGE_STEP_PS, GROUPED)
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
            with cpu_part("start"):
                swing, vring = startup(band, start, name, workdir, max_step_ps=EDGE_STEP_PS, grouped=GROUPED)
            ratios.append(swing / vring)
            print(f"start_b{band}_{start}_swing_v = {swing:.4f}")
        print(f"startup_swing_min = {min(ratios):.4f}")

        lock_rows(corner, workdir, edges)
    except (spice.SimulationError, KeyError, ValueError, RuntimeError) as error:
        print(f"dco bench failed: {error}", file=sys.stderr)
        status = 1
    finally:
        # the estimate's runs are counted in the total but not logged
        seconds = [spent for _, spent in RUN_LOG + settle.RUN_LOG]
        if seconds:
            print(f"dco_runs = {len(seconds)}")
            print(f"dco_settled_cpu_s = {sum(spent for _, spent in settle.RUN_LOG):.1f}")
        for part, spent in CPU_PARTS.items():
            print(f"dco_cpu_{part}_s = {spent:.1f}")
        print(f"dco_cpu_s = {_cpu_seconds():.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
