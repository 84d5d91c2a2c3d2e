#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# noise.py    ring ISF, device noise and VRING network decks
# ---------------------------------------------------------------------------
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import dco, spice  # noqa: E402
from model import jitter, measure  # noqa: E402

KIT_CELLS   = ["INVx1_ASAP7_75t_R", "BUFx2_ASAP7_75t_R"]
RING_NODES  = [f"ph{k}" for k in range(8)]
KICK_NODE   = "ph0"

# ring runs
MAX_STEP_PS = 1.0
START_KICK  = "Ikick ph0 0 pwl(0 0 5p 2m 10p 0)"
SETTLE_S    = 0.6e-9
LEVEL_S     = 0.15e-9
LEVEL_EDGES = 3

# ISF kicks
KICKS        = 20
KICK_SPACING = 3
KICK_FC      = 2.0
KICK_BASE_PS = 2.0

# device noise
SNAPSHOTS   = 32
NOISE_GRID  = np.array([1e4, 1e5, 1e6, 1e7, 1e8, 1e9, 1e10])
WHITE_FROM  = 1e9

# VRING network
VRING_STOP  = 1e8
RIPPLE_HZ   = 1e6


class BenchError(RuntimeError):
    pass


# ===========================================================================
# Netlist helpers
# ===========================================================================

def netlist():
    if os.environ.get("SIGNOFF_NETLIST"):
        return spice.netlist()
    return dco.block_netlist()


def ports(text, names):
    found = {name: dco.subckt_ports(text, name) for name in names}
    missing = [name for name, value in found.items() if value is None]
    if missing:
        raise KeyError(f"no .subckt {', '.join(missing)} in the netlist")
    return found


def subckt_body(text, name):
    """Device lines of one .subckt, continuation lines joined."""
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?$(.*?)^\.ends", text, re.M | re.I | re.S)
    if not match:
        raise KeyError(f"no .subckt {name} in the netlist")
    joined = re.sub(r"\n\+", " ", match.group(1))
    return [line.split() for line in joined.splitlines()
            if line.strip() and not line.lstrip().startswith(("*", "+"))]


def node_devices(text, subckt, node):
    """Transistors of a subckt whose drain or source is on a node: (name, d, g, s, b, model, params)."""
    devices = []
    for fields in subckt_body(text, subckt):
        if not fields[0].upper().startswith(("N", "M")) or len(fields) < 6:
            continue
        if "mos" not in fields[5].lower():
            continue
        d, g, s, b = fields[1:5]
        if node in (d, s):
            params = [f for f in fields[6:] if not f.startswith("$")]
            if "$" in fields:
                params = fields[6:fields.index("$")]
            devices.append((fields[0], d, g, s, b, fields[5], params))
    if not devices:
        raise KeyError(f"no transistor of {subckt} has {node} as drain or source")
    return devices


def code_levels(code, found):
    """DCR and shunt line levels at a code; lines the code does not reach are off."""
    levels = dco.line_levels(code)
    for name in ("dcr", "shunt"):
        for port in found.get(name) or []:
            if re.fullmatch(r"(row|col|fine)_n\d+", port):
                levels.setdefault(port, False)
    return levels


def phase_load(found, nets):
    """Two mux inputs and one buffer on every phase, as the product loads them."""
    lines = []
    for mux, select in (("clk", 0), ("strobe", 2)):
        mux_nets = dict(nets, out=f"mux_{mux}")
        mux_nets.update({f"sel{bit}": ("vdd" if select >> bit & 1 else "0") for bit in range(3)})
        lines += [dco.instance(f"Xmux_{mux}", "phase_mux", found["phase_mux"], mux_nets),
                  f"Cmux_{mux} mux_{mux} 0 {{cwire}}"]
    for k in range(8):
        buffer_nets = dict(nets, **{"in": f"ph{k}", "out": f"buf{k}"})
        lines += [dco.instance(f"Xbuf{k}", "acbuf", found["acbuf"], buffer_nets),
                  f"Cbuf{k} buf{k} 0 {{3f*cscale}}"]
    return lines


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def steps(levels, holds_s, ramp_s=10e-12):
    """PWL points of a staircase, level k held for holds_s[k]."""
    points = [(0.0, levels[0])]
    t = 0.0
    for k in range(1, len(levels)):
        t += holds_s[k - 1]
        points += [(t, levels[k - 1]), (t + ramp_s, levels[k])]
    return points


# ===========================================================================
# Ring at a held VRING
# ===========================================================================

def ring_deck(corner, text, band, vring, stop_s, title, vdd=None, kicks=(), probes=("ph0", "ph4")):
    """Ring with its product load and VRING held by a source.

    vring and vdd are a level or a list of PWL points. kicks are (time, charge)
    pairs pushed into ph0 as triangles of KICK_BASE_PS.
    """
    if band not in range(dco.BANDS):
        raise ValueError(f"band {band} outside 0..{dco.BANDS - 1}")
    found = ports(text, ["ring", "phase_mux", "acbuf"])
    nets = {"vdd": "vdd", "vss": "0", "vring": "vring", "band0": "band0", "band1": "band1"}
    nets.update({node: node for node in RING_NODES})
    supply = "{vdd}" if vdd is None else pwl(vdd)
    held = f"{vring:.6f}" if np.isscalar(vring) else pwl(vring)

    lines = [f"* ring at a held VRING, {title}", spice.header(corner), text, "",
             f"Vdd    vdd    0  {supply}",
             f"Vring  vring  0  {held}", "",
             f"Xband0 0  vdd  {'vdd' if band & 1 else '0'}  band0  BUFx2_ASAP7_75t_R",
             f"Xband1 0  vdd  {'vdd' if band & 2 else '0'}  band1  BUFx2_ASAP7_75t_R",
             dco.instance("Xring", "ring", found["ring"], nets), ""]
    lines += phase_load(found, nets)
    lines += ["", START_KICK]

    if kicks:
        base = KICK_BASE_PS * 1e-12
        points = [(0.0, 0.0)]
        for t, charge in kicks:
            peak = 2 * charge / base
            points += [(t, 0.0), (t + base / 2, peak), (t + base, 0.0)]
        lines.append(f"Iisf   0  {KICK_NODE}  {pwl(points)}")

    saved = " ".join(f"v({node})" for node in probes) + " i(vring)"
    lines += ["", ".options method=trap rshunt=1e12",
              f".tran 1p {stop_s * 1e9:.4f}n 0 {MAX_STEP_PS:g}p",
              ".control", "run", "set wr_vecnames", f"wrdata ring.txt {saved}",
              "echo run_done", ".endc", ".end", ""]
    return "\n".join(lines)


def read_ring(workdir, probes=("ph0", "ph4")):
    time, waves = measure.read_wrdata(Path(workdir) / "ring.txt")
    names = {name.lower(): name for name in waves}
    out = {}
    for node in probes:
        key = names.get(f"v({node})") or names.get(node)
        if key is None:
            raise BenchError(f"v({node}) missing from ring.txt")
        out[node] = waves[key]
    key = names.get("i(vring)") or names.get("vring#branch")
    if key is None:
        raise BenchError("i(vring) missing from ring.txt")
    out["i_vring"] = waves[key]
    return time, out


def window_mean(time, wave, t_start, t_stop):
    """Mean of a waveform between two instants, its ends interpolated."""
    if not time[0] <= t_start < t_stop <= time[-1]:
        raise BenchError(f"window {t_start:g} to {t_stop:g} s is outside the record")
    inside = (time > t_start) & (time < t_stop)
    points = np.concatenate([[t_start], time[inside], [t_stop]])
    return np.trapezoid(np.interp(points, time, wave), points) / (t_stop - t_start)


def ring_levels(corner, workdir, text, band, levels, f_guess_hz, retries=1):
    """Frequency and ring current at each (VRING, VDD scale) level of one staircase run.

    f_guess_hz gives a frequency at or under each level's, which sets its
    length. A level that ends with too few edges is run again at half the
    guesses.
    """
    if len(f_guess_hz) != len(levels):
        raise ValueError("one frequency guess a level is needed")
    holds = [LEVEL_S + (LEVEL_EDGES + 0.5) / f for f in f_guess_hz]
    starts = SETTLE_S + np.concatenate([[0.0], np.cumsum(holds)])
    vdd_nominal = spice.corner(corner)["vdd"]
    shifted = lambda points: [(0.0, points[0][1])] + [(t + SETTLE_S, v) for t, v in points]
    vring_points = shifted(steps([v for v, _ in levels], holds))
    vdd_points = shifted(steps([vdd_nominal * scale for _, scale in levels], holds))
    deck = ring_deck(corner, text, band, vring_points, starts[-1],
                     f"band {band}, {len(levels)} levels", vdd=vdd_points)
    spice.run(deck, workdir, "ring")
    time, waves = read_ring(workdir)
    edges = measure.crossings(time, waves["ph0"] - waves["ph4"], 0.0, "rising")
    results = []
    for k, (vring, scale) in enumerate(levels):
        inside = edges[(edges > starts[k] + LEVEL_S) & (edges < starts[k + 1])]
        if len(inside) < LEVEL_EDGES:
            if retries > 0:
                return ring_levels(corner, workdir, text, band, levels, [f / 2 for f in f_guess_hz], retries - 1)
            raise BenchError(f"band {band} level {k}: {len(inside)} edges, {LEVEL_EDGES} needed")
        inside = inside[:LEVEL_EDGES]
        current = window_mean(time, waves["i_vring"], inside[0], inside[-1])
        results.append({"vring": vring, "vdd_scale": scale, "f_hz": measure.frequency(inside),
                        "i_ring": -current})
    return results


def ring_isf(corner, workdir, text, band, vring, f_hz):
    """Kick times, their charge and the ring's edges from one transient, with the bias waveforms."""
    period = 1 / f_hz
    first = SETTLE_S + 2 * period
    kicks = [(first + k * (KICK_SPACING + 1 / KICKS) * period, KICK_FC * 1e-15) for k in range(KICKS)]
    stop = kicks[-1][0] + (KICK_SPACING + 1) * period
    probes = RING_NODES
    deck = ring_deck(corner, text, band, vring, stop, f"ISF from {KICKS} kicks", kicks=kicks, probes=probes)
    spice.run(deck, workdir, "isf")
    time, waves = read_ring(workdir, probes)
    return time, waves, kicks


# ===========================================================================
# Device noise at the cycle's bias points
# ===========================================================================

def bias_snapshots(time, waves, t_start, period, count=SNAPSHOTS):
    """Node voltages at count phases of one cycle starting at a rising edge."""
    instants = t_start + period * (np.arange(count) + 0.5) / count
    if instants[-1] > time[-1]:
        raise BenchError("snapshot cycle runs past the record")
    return {node: np.interp(instants, time, wave) for node, wave in waves.items()}


def device_noise_deck(corner, text, devices, snapshots, supplies):
    """Each device copied once a snapshot, its terminals held at that snapshot's levels.

    The drain current noise leaves through a 0 V source and a 1 V/A CCVS, so
    one noise analysis an output reads one device at one bias.
    """
    lines = ["* ring device noise at the cycle's bias points", spice.header(corner), text, "",
             "Vin   in  0  dc 0 ac 1", "Rin   in  0  1k", ""]
    outputs = []
    count = len(next(iter(snapshots.values())))
    for j in range(count):
        for name, d, g, s, b, model, params in devices:
            tag = f"{name.lower()}_{j}"
            levels = {}
            for role, node in (("d", d), ("g", g), ("s", s), ("b", b)):
                if node in snapshots:
                    levels[role] = snapshots[node][j]
                elif node in supplies:
                    levels[role] = supplies[node]
                else:
                    raise KeyError(f"{name}: no level for node {node}")
            lines += [f"Vd_{tag} nd_{tag} 0 {levels['d']:.6f}",
                      f"Vm_{tag} nd_{tag} xd_{tag} 0",
                      f"Vg_{tag} xg_{tag} 0 {levels['g']:.6f}",
                      f"Vs_{tag} xs_{tag} 0 {levels['s']:.6f}",
                      f"Vb_{tag} xb_{tag} 0 {levels['b']:.6f}",
                      f"N{tag} xd_{tag} xg_{tag} xs_{tag} xb_{tag} {model} {' '.join(params)}",
                      f"H_{tag} o_{tag} 0 Vm_{tag} 1",
                      f"Ro_{tag} o_{tag} 0 1g noisy=0"]
            outputs.append((name, j, f"o_{tag}"))
    grid = NOISE_GRID
    lines += ["", ".control", "set wr_vecnames"]
    for _, _, node in outputs:
        lines += [f"noise v({node}) Vin dec 1 {grid[0]:g} {grid[-1]:g}",
                  "setplot noise1", f"wrdata {node}.txt onoise_spectrum", "destroy all"]
    lines += ["echo run_done", ".endc", ".end", ""]
    return "\n".join(lines), outputs


def device_noise(corner, workdir, text, devices, snapshots, supplies):
    """Drain current noise (A^2/Hz) of each device at each snapshot on NOISE_GRID."""
    deck, outputs = device_noise_deck(corner, text, devices, snapshots, supplies)
    spice.run(deck, workdir, "device_noise")
    count = len(next(iter(snapshots.values())))
    spectra = {name: np.zeros((count, len(NOISE_GRID))) for name, *_ in devices}
    for name, j, node in outputs:
        frequency, waves = measure.read_wrdata(Path(workdir) / f"{node}.txt")
        if len(frequency) != len(NOISE_GRID) or not np.allclose(frequency, NOISE_GRID, rtol=1e-3):
            raise BenchError(f"{node}: noise grid {frequency} differs from {NOISE_GRID}")
        spectra[name][j] = next(iter(waves.values())) ** 2
    return spectra


# ===========================================================================
# VRING network: DCR, shunt and SSA at a code
# ===========================================================================

def network_deck(corner, text, code, ring_load, shunt_on=True, analysis="ac", nodeset=""):
    """DCR, shunt and SSA at one code, each line through its own kit inverter.

    The ring is its measured small-signal load, a noiseless conductance to a
    level that gives its current at the lock VRING, since .noise needs a DC
    operating point that a running ring does not have. The "op" analysis
    solves on KLU and writes every node voltage to op_all.txt, for the
    nodeset of a retry on the default solver.
    """
    found = ports(text, ["dcr", "shunt", "ssa"])
    levels = code_levels(code, found)
    nets = {"vdd": "vdd", "vss": "0", "vring": "vring", "vg": "vg", "en": "en"}
    lines = [f"* DCR, shunt and SSA at code {code}, shunt {'on' if shunt_on else 'off'}, {analysis}",
             spice.header(corner), text, "",
             "Vsup   vdd  0  dc {vdd} ac 1", ""]

    # one driver a line, as in the product, so their noise is not correlated
    for line, on in levels.items():
        nets[line] = line
        lines.append(f"Xd_{line} 0 vdd {'vdd' if on else '0'} {line} INVx1_ASAP7_75t_R")
    lines.append(dco.instance("Xdcr", "dcr", found["dcr"], nets))

    # A disabled shunt holds every cell gate at ground and the SSA no longer
    # reaches it, so the shunt-off deck leaves both out. With them in and en
    # low, the operating point failed at ff_m40c (singular thermal nodes of
    # the DCR's off rows in gmin and source stepping).
    if shunt_on:
        lines += ["Xen    0  vdd  vdd  en  BUFx2_ASAP7_75t_R",
                  dco.instance("Xssa", "ssa", found["ssa"], nets),
                  dco.instance("Xshunt", "shunt", found["shunt"], nets)]
    lines.append("")

    g_ring, i_ring, v_ring = ring_load["g_ring"], ring_load["i_ring"], ring_load["vring"]
    lines += [f"Rring  vring  vx  {1 / g_ring:.6g}  noisy=0",
              f"Vx     vx     0   {v_ring - i_ring / g_ring:.6f}",
              nodeset or f".nodeset v(vring)={v_ring:.4f}", ""]

    if analysis == "op":
        lines += [".options klu", ".control", "op", "print all > op_all.txt"]
    elif analysis == "ac":
        lines += [".control", "op", "let vring_dc = v(vring)", "print vring_dc"]
        lines += [f"ac lin 1 {RIPPLE_HZ:g} {RIPPLE_HZ:g}",
                  "let h_re = real(v(vring))", "let h_im = imag(v(vring))",
                  "print h_re h_im"]
    elif analysis == "noise":
        lines += [".control", "op", "let vring_dc = v(vring)", "print vring_dc",
                  f"noise v(vring) Vsup dec 6 1e4 {VRING_STOP:g}",
                  "set wr_vecnames", "setplot noise1", "wrdata vring_noise.txt onoise_spectrum"]
    else:
        raise ValueError(f"unknown analysis {analysis!r}")
    lines += ["echo run_done", ".endc", ".end", ""]
    return "\n".join(lines)


def node_voltages(path, required="vring"):
    """Node voltages of a `print all` listing, device-internal nodes and branch currents left out."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no operating point listing {path}")
    voltages = {}
    for line in path.read_text(errors="replace").splitlines():
        if not line.strip():
            continue
        name, sep, value = line.partition(" = ")
        name = name.strip()
        if not sep or not name or " " in name:
            raise BenchError(f"{path.name}: unreadable line {line!r}")
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"{path.name}: unreadable value in {line!r}") from None
        if not np.isfinite(number):
            raise BenchError(f"{path.name}: {name} is {value.strip()}")
        if "#" not in name:
            voltages[name] = number
    if required not in voltages:
        raise BenchError(f"{path.name} holds no {required}")
    return voltages


def nodeset_line(voltages, per_line=8):
    words = [f"v({name})={value:.6g}" for name, value in sorted(voltages.items())]
    return "\n".join(".nodeset " + " ".join(words[k:k + per_line]) for k in range(0, len(words), per_line))


def run_network(corner, workdir, text, code, ring_load, shunt_on, analysis, name):
    """The network deck on the default solver, which .noise needs, and where its
    operating point fails, once more from every node of a KLU operating point."""
    deck = network_deck(corner, text, code, ring_load, shunt_on, analysis)
    try:
        return spice.run(deck, workdir, name)
    except spice.SimulationError:
        log = Path(workdir) / f"{name}.log"
        if not log.is_file() or not spice.SOLVER_TROUBLE.search(log.read_text(errors="replace")):
            raise
        log.replace(Path(workdir) / f"{name}.try1.log")
    (Path(workdir) / "op_all.txt").unlink(missing_ok=True)
    spice.run(network_deck(corner, text, code, ring_load, shunt_on, "op"), workdir, f"{name}_op")
    nodeset = nodeset_line(node_voltages(Path(workdir) / "op_all.txt"))
    return spice.run(network_deck(corner, text, code, ring_load, shunt_on, analysis, nodeset), workdir, name)


def network_transfer(corner, workdir, text, code, ring_load, shunt_on):
    """Complex VRING/VDD at RIPPLE_HZ and the VRING operating point."""
    name = f"network_{'on' if shunt_on else 'off'}"
    log = run_network(corner, workdir, text, code, ring_load, shunt_on, "ac", name)
    values = spice.figures(log)
    for key in ("vring_dc", "h_re", "h_im"):
        if key not in values:
            raise BenchError(f"{key} missing from {name}.log")
    return complex(values["h_re"], values["h_im"]), values["vring_dc"]


def network_noise(corner, workdir, text, code, ring_load):
    """VRING noise (V^2/Hz) from the DCR, shunt and SSA with the shunt on."""
    run_network(corner, workdir, text, code, ring_load, True, "noise", "network_noise")
    frequency, waves = measure.read_wrdata(Path(workdir) / "vring_noise.txt")
    return frequency, next(iter(waves.values())) ** 2


def dc_deck(corner, text, codes, vring_levels, klu=False, vg=None, nodeset="", analysis="dc"):
    """Current the DCR and shunt deliver into a held VRING, for a list of codes.

    With vg given, the shunt gates take it from a source in place of the SSA.
    The "op" analysis writes each code's node voltages at the first level to
    start_<code>.txt in place of the sweep.
    """
    found = ports(text, ["dcr", "shunt"] + ([] if vg is not None else ["ssa"]))
    nets = {"vdd": "vdd", "vss": "0", "vring": "vring", "vg": "vg", "en": "en"}
    first = code_levels(codes[0], found)
    lines = ["* DCR and shunt current into a held VRING", spice.header(corner), text, "",
             "Vsup   vdd    0  {vdd}",
             f"Vring  vring  0  {vring_levels[0]:.6f}", ""]
    for line, on in first.items():
        nets[line] = line
        lines += [f"Vi_{line} i_{line} 0 {{vdd}}" if on else f"Vi_{line} i_{line} 0 0",
                  f"Xd_{line} 0 vdd i_{line} {line} INVx1_ASAP7_75t_R"]
    lines += ["Xen    0  vdd  vdd  en  BUFx2_ASAP7_75t_R",
              dco.instance("Xdcr", "dcr", found["dcr"], nets),
              dco.instance("Xssa", "ssa", found["ssa"], nets) if vg is None else f"Vvg    vg     0  {vg:.6f}",
              dco.instance("Xshunt", "shunt", found["shunt"], nets), ""]
    if nodeset:
        lines += [nodeset, ""]

    vdd = spice.corner(corner)["vdd"]
    if klu:
        lines.append(".options klu")
    lines += [".control", "set wr_vecnames"]
    if analysis == "dc":
        step = vring_levels[1] - vring_levels[0]
        measure_lines = lambda code: [f"dc Vring {vring_levels[0]:.5f} {vring_levels[-1]:.5f} {step:.5f}",
                                      f"wrdata dc_{code}.txt i(vring)", "destroy all"]
    elif analysis == "op":
        measure_lines = lambda code: ["op", f"print all > start_{code}.txt", "destroy all"]
    else:
        raise ValueError(f"unknown analysis {analysis!r}")
    state = dict(first)
    for code in codes:
        target = code_levels(code, found)
        for line, on in target.items():
            if state[line] != on:
                lines.append(f"alter Vi_{line} dc = {vdd if on else 0:g}")
        state = target
        lines += measure_lines(code)
    lines += ["echo run_done", ".endc", ".end", ""]
    return "\n".join(lines)


FINE_RELTOL = 1e-6


def fine_lines(text, pair):
    """Lines that differ between two codes, refused unless every one reaches the DCR alone."""
    found = ports(text, ["dcr", "shunt", "ssa"])
    low, high = (code_levels(code, found) for code in pair)
    changed = sorted(line for line in low if low[line] != high[line])
    if not changed:
        raise BenchError(f"codes {pair[0]} and {pair[1]} switch no line")
    if any(line not in found["dcr"] or line in found["shunt"] or line in found["ssa"] for line in changed):
        raise BenchError(f"lines {changed} of codes {pair[0]} and {pair[1]} reach more than the DCR")
    return changed


def fine_deck(corner, text, pair, vring_levels, klu=False):
    """Two DCR copies at two codes, each into its own ammeter on one held VRING.

    Only the DCR takes the lines that differ, and with VDD and VRING held the
    shunt and the SSA do not move with them, so the step between the two
    ammeters is the network's own code step.
    """
    fine_lines(text, pair)
    found = ports(text, ["dcr"])
    lines = ["* DCR copies at two codes into one held VRING", spice.header(corner), text, "",
             "Vsup   vdd    0  {vdd}",
             f"Vring  vring  0  {vring_levels[0]:.6f}", ""]
    for copy, code in enumerate(pair):
        nets = {"vdd": "vdd", "vring": f"vr{copy}"}
        for line, on in code_levels(code, found).items():
            nets[line] = f"l{copy}_{line}"
            lines.append(f"Xd{copy}_{line} 0 vdd {'vdd' if on else '0'} l{copy}_{line} INVx1_ASAP7_75t_R")
        lines += [dco.instance(f"Xdcr{copy}", "dcr", found["dcr"], nets),
                  f"Vamm{copy} vr{copy} vring 0", ""]

    # The step is near 1e-4 of either copy's current, so Newton must stop far under that.
    lines.append(f".option reltol={FINE_RELTOL:g}")
    if klu:
        lines.append(".options klu")
    sweep = f"dc Vring {vring_levels[0]:.5f} {vring_levels[-1]:.5f} {vring_levels[1] - vring_levels[0]:.5f}"
    lines += [".control", "set wr_vecnames", sweep, "let fine_step = i(vamm1) - i(vamm0)",
              "wrdata fine.txt fine_step i(vamm0)",
              "echo run_done", ".endc", ".end", ""]
    return "\n".join(lines)


def fine_currents(corner, workdir, text, pair, vring_levels):
    """Current that the higher code of a pair adds into VRING over the lower, at each level."""
    vring_levels = np.asarray(vring_levels, float)
    decks = [fine_deck(corner, text, pair, vring_levels, klu) for klu in (False, True)]
    spice.run_first(decks, workdir, "fine")
    sweep, waves = measure.read_wrdata(Path(workdir) / "fine.txt")
    names = {name.lower(): name for name in waves}
    if "fine_step" not in names:
        raise BenchError("fine.txt holds no fine_step")
    if len(sweep) != vring_levels.size or not np.allclose(sweep, vring_levels, atol=1e-6):
        raise BenchError(f"fine.txt swept {len(sweep)} levels, not the {vring_levels.size} asked for")
    step = np.asarray(waves[names["fine_step"]], float)
    if not np.all(np.isfinite(step)):
        raise BenchError("fine.txt holds a step that is not a number")
    return step


def ssa_op_deck(corner, text):
    """Operating point of the SSA alone at the corner's supply, every node written to ssa_op.txt."""
    found = ports(text, ["ssa"])
    nets = {"vdd": "vdd", "vss": "0", "vg": "vg", "en": "en"}
    return "\n".join(["* SSA alone, operating point", spice.header(corner), text, "",
                      "Vsup   vdd    0  {vdd}",
                      "Xen    0  vdd  vdd  en  BUFx2_ASAP7_75t_R",
                      dco.instance("Xssa", "ssa", found["ssa"], nets), "",
                      ".control", "op", "print all > ssa_op.txt", "echo run_done", ".endc", ".end", ""])


def start_levels(corner, workdir, text, codes, vring_levels):
    """Each code's node voltages at the first level, from the SSA alone and a deck with vg held at its level.

    At DC the shunt gates draw only gate leakage, so the SSA alone and the
    held deck together give the whole network's operating point.
    """
    workdir = Path(workdir)
    (workdir / "ssa_op.txt").unlink(missing_ok=True)
    spice.run(ssa_op_deck(corner, text), workdir, "ssa_op")
    ssa = {name: value for name, value in node_voltages(workdir / "ssa_op.txt", required="vg").items()
           if name == "vg" or name.startswith("xssa.")}
    for code in codes:
        (workdir / f"start_{code}.txt").unlink(missing_ok=True)
    decks = [dc_deck(corner, text, list(codes), vring_levels, klu, vg=ssa["vg"], analysis="op")
             for klu in (False, True)]
    spice.run_first(decks, workdir, "start")
    levels = {}
    for code in codes:
        levels[code] = node_voltages(workdir / f"start_{code}.txt")
        levels[code].update(ssa)
    return levels


def dc_currents(corner, workdir, text, codes, vring_levels):
    """I_net[code index, level index]: current into VRING from DCR less shunt.

    Each code runs in its own deck, started from its own operating point.
    """
    workdir = Path(workdir)
    vring_levels = np.asarray(vring_levels, float)

    # At ss_m40c the sweep's first point found no operating point from rest
    # at six of nine codes on the default solver and four on KLU, each
    # failure about a minute of gmin and source stepping ending in a failed
    # transient op at row_n0. A guess of the SSA's nodes alone did not cure
    # it, while a guess of every node converged at the first Newton try, so
    # each code starts from the SSA's and the held deck's levels.
    starts = start_levels(corner, workdir, text, codes, vring_levels)

    # At ff_m40c the default solver found no operating point at some codes
    # (singular matrix at the kit inverters' and the shunt's inner nodes),
    # where KLU converged at every code. The default solver stays first so
    # that the corners it serves keep their tables, and KLU is the one retry.
    table = np.zeros((len(codes), len(vring_levels)))
    for k, code in enumerate(codes):
        (workdir / f"dc_{code}.txt").unlink(missing_ok=True)
        nodeset = nodeset_line(starts[code])
        decks = [dc_deck(corner, text, [code], vring_levels, klu, nodeset=nodeset) for klu in (False, True)]
        spice.run_first(decks, workdir, f"dc_{code}")
        sweep, waves = measure.read_wrdata(workdir / f"dc_{code}.txt")
        current = next(iter(waves.values()))
        if len(sweep) != len(vring_levels):
            raise BenchError(f"dc_{code}.txt has {len(sweep)} points, not {len(vring_levels)}")
        table[k] = current
    return table
