#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# estimate.py    DC lock estimate from ring curves and DCR network
# ---------------------------------------------------------------------------
import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import dco, noise, spice  # noqa: E402
from model import band_rule, calibration, measure  # noqa: E402

F_TARGET_HZ    = 5.0e9

# ring at a held VRING: every band at two levels up to its ceiling, then the
# lock band at its estimate and just under code 0's VRING
DROP_MIN_V     = 0.15
TOP_SPAN_V     = 0.06
BOTTOM_MARGIN  = 0.005
DELTA_V        = 0.005
SUPPLY_STEP    = 0.01
LOG_SLOPE      = 8.0
FLOOR_SHARE    = 0.85
EXTRAPOLATED   = 0.6

# frequency against band 3's at a fixed VRING, band 0 to band 3 (dco bench, tt_25c)
BAND_RATIOS    = (0.50, 0.60, 0.77, 1.0)

# slow supply change, DCR and shunt copies at held VRING levels with the
# supply swept this far either way, in steps of SUPPLY_GRID of VDD
SUPPLY_SPAN    = 0.20
SUPPLY_GRID    = 0.005

# DCR network sweep, VRING from half of VDD to VDD less 0.08 V
SWEEP_LOW      = 0.50
SWEEP_TOP_V    = 0.08
SWEEP_STEP_V   = 0.005
SWEEP_CODES    = 1024
ROW_CODES      = 256


class EstimateError(RuntimeError):
    pass


# ===========================================================================
# Ring and network
# ===========================================================================

def log_interpolant(x, y):
    """Value and slope functions through every point, monotone cubic in log y.

    Beyond the end points log y goes on along the end slopes. A least-squares
    fit over the band's whole span missed its own points near 5 GHz by up to
    1 %, which moved the ISF's kicks off their phases over 60 cycles.
    """
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2 or not np.all(np.isfinite(x)) or np.any(~(y > 0)):
        raise EstimateError(f"two or more points of positive value are needed, not {x.size}")
    order = np.argsort(x)
    x, log_y = x[order], np.log(y[order])
    if np.any(np.diff(x) <= 0):
        raise EstimateError("two points share one level")
    if x.size == 2:
        rate = (log_y[1] - log_y[0]) / (x[1] - x[0])
        log_value = lambda v: log_y[0] + rate * (np.asarray(v, float) - x[0])
        log_slope = lambda v: np.full_like(np.asarray(v, float), rate)
    else:
        spline = PchipInterpolator(x, log_y, extrapolate=False)
        derivative = spline.derivative()
        ends = (float(derivative(x[0])), float(derivative(x[-1])))

        def log_value(v):
            v = np.asarray(v, float)
            inside = spline(np.clip(v, x[0], x[-1]))
            return inside + np.where(v < x[0], ends[0] * (v - x[0]), 0.0) + np.where(v > x[-1], ends[1] * (v - x[-1]), 0.0)

        def log_slope(v):
            v = np.asarray(v, float)
            return np.where(v < x[0], ends[0], np.where(v > x[-1], ends[1], derivative(np.clip(v, x[0], x[-1]))))

    value = lambda v: np.exp(log_value(v))
    return value, lambda v: value(v) * log_slope(v)


class RingCurve:
    """f(V) and I(V) of one band at a held VRING."""

    def __init__(self, points, reference=None):
        v = np.array([p["vring"] for p in points])
        f = np.array([p["f_hz"] for p in points])
        i = np.array([p["i_ring"] for p in points])
        if reference is None:
            self.f, self.f_slope = log_interpolant(v, f)
            self.i, self.i_slope = log_interpolant(v, i)
        else:
            # the reference band's shape with a linear correction
            f_fit, f_d = calibration.fit_log(v, f / reference.f(v), degree=1)
            i_fit, i_d = calibration.fit_log(v, i / reference.i(v), degree=1)
            self.f = lambda x: reference.f(x) * f_fit(x)
            self.f_slope = lambda x: reference.f_slope(x) * f_fit(x) + reference.f(x) * f_d(x)
            self.i = lambda x: reference.i(x) * i_fit(x)
            self.i_slope = lambda x: reference.i_slope(x) * i_fit(x) + reference.i(x) * i_d(x)


class Network:
    """Current that the DCR and shunt deliver into VRING, against code and VRING."""

    def __init__(self, codes, levels, table, fine_current=None):
        self.codes = np.asarray(codes, float)
        self.levels = np.asarray(levels, float)
        self.table = np.asarray(table, float)
        if self.table.shape != (self.codes.size, self.levels.size) or not np.all(np.isfinite(self.table)):
            raise EstimateError(f"network table of shape {self.table.shape} for {self.codes.size} codes"
                                f" and {self.levels.size} levels")
        self.fine_current = None if fine_current is None else np.asarray(fine_current, float)
        if self.fine_current is not None and self.fine_current.shape != self.levels.shape:
            raise EstimateError(f"{self.fine_current.size} fine-step currents for {self.levels.size} levels")

    def current(self, code, v):
        by_code = np.array([np.interp(v, self.levels, row) for row in self.table])
        return float(np.interp(code, self.codes, by_code))

    def slope_v(self, code, v):
        step = self.levels[1] - self.levels[0]
        return (self.current(code, v + step) - self.current(code, v - step)) / (2 * step)

    def fine_step(self, v):
        if self.fine_current is None:
            raise EstimateError("the network has no fine-step current")
        return float(np.interp(v, self.levels, self.fine_current))

    def code_at(self, v, target):
        by_code = np.array([np.interp(v, self.levels, row) for row in self.table])

        # Near VDD the shunt's rows outgrow the DCR's, so the current may fall at
        # the top codes; only the rising codes from code 0 up can hold a target.
        falls = np.flatnonzero(np.diff(by_code) <= 0)
        end = int(falls[0]) + 1 if falls.size else by_code.size
        if end < 2:
            raise EstimateError(f"network current does not rise with code at {v:.3f} V")
        if not by_code[0] <= target <= by_code[end - 1]:
            raise EstimateError(f"{target * 1e3:.3f} mA lies outside the rising codes' currents at {v:.3f} V")
        return float(np.interp(target, by_code[:end], self.codes[:end]))

    @property
    def bounds(self):
        """VRING range inside the sweep, one step in from either end for the slopes."""
        return float(self.levels[1]), float(self.levels[-2])


def fine_code_pair(code):
    """A code and the next, differing in exactly one fine line."""
    for low in (code, code - 1):
        if 0 <= low < dco.CODE_MAX:
            before, after = dco.line_levels(low), dco.line_levels(low + 1)
            changed = [line for line in before if before[line] != after[line]]
            if len(changed) == 1 and changed[0].startswith("fine"):
                return low, low + 1
    raise EstimateError(f"no single fine step next to code {code}")


def frequency_floor(f_hz, band, reference_band, vring, reference_vring):
    """A frequency under the ring's at a held VRING, to size a level's run."""
    scale = np.exp(LOG_SLOPE * min(vring - reference_vring, 0.0))
    scale *= min(BAND_RATIOS[band] / BAND_RATIOS[reference_band], 1.0)
    return 0.8 * f_hz * scale


def solve(function, low, high):
    """Root of a rising function between two VRING levels, by bisection."""
    if not function(low) < 0 < function(high):
        raise EstimateError(f"no root between {low:.4f} and {high:.4f} V")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if function(middle) < 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# ===========================================================================
# Pure steps
# ===========================================================================

def ceiling_code(codes, drops_v, drop_min=DROP_MIN_V):
    """Highest code whose DCR drop stays at drop_min or more, from a falling drop curve."""
    codes = np.asarray(codes, float)
    drops = np.asarray(drops_v, float)
    if codes.ndim != 1 or codes.size < 2 or drops.shape != codes.shape or not np.all(np.isfinite(drops)):
        raise EstimateError(f"a drop curve of {codes.size} codes and {drops.size} drops")
    if np.any(np.diff(codes) <= 0) or np.any(np.diff(drops) >= 0):
        raise EstimateError("codes must rise and the drop must fall with them")
    if drops[0] < drop_min:
        raise EstimateError(f"even code {codes[0]:.0f} drops only {drops[0]:.3f} V")
    if drops[-1] >= drop_min:
        return float(codes[-1])
    return float(np.interp(-drop_min, -drops, codes))


def settled_vring(network, curve, code):
    """VRING where the network's current at a code meets the ring's."""
    low, high = network.bounds
    try:
        return calibration.settle_vring(lambda v: network.current(code, v), lambda v: float(curve.i(v)), low, high)
    except calibration.CalibrationError as error:
        raise EstimateError(f"code {code}: {error}") from error


def row_codes():
    """First code of every row and the top code."""
    return sorted(set(range(0, dco.CODE_MAX, ROW_CODES)) | {dco.CODE_MAX})


def band_ceiling(network, curve, vdd, codes=None, drop_min=DROP_MIN_V):
    """Ceiling code of a band and its frequency, from the drop at every row's first code."""
    codes = np.asarray(row_codes() if codes is None else codes, float)
    drops = [vdd - settled_vring(network, curve, code) for code in codes]
    code = ceiling_code(codes, drops, drop_min)
    vring = settled_vring(network, curve, code)
    return {"code": code, "code_int": int(np.floor(code)), "vring_v": vring, "f_hz": float(curve.f(vring))}


def lock_point(network, curve, band, f_target_hz):
    """VRING, code and k_dco where one band runs at the target."""
    v_low = settled_vring(network, curve, network.codes[0])
    v_high = settled_vring(network, curve, network.codes[-1])
    if not curve.f(v_low) <= f_target_hz <= curve.f(v_high):
        raise EstimateError(f"{f_target_hz / 1e9:.4f} GHz is outside band {band}")
    v = solve(lambda x: curve.f(x) - f_target_hz, v_low, v_high)
    code = network.code_at(v, curve.i(v))
    k_dco = calibration.dco_gain(float(curve.f_slope(v)), float(curve.i_slope(v)), network.fine_step(v),
                                 network.slope_v(code, v))
    return {"band": band, "vring": float(v), "code": code, "kdco_hz": float(k_dco), "f_hz": float(curve.f(v))}


class Probes:
    """Frequencies of the bands at band search's top or floor code, each solved when first read."""

    def __init__(self, network, curves, which, search=None):
        if which not in ("top", "floor"):
            raise EstimateError(f"unknown probe {which!r}")
        self.network, self.curves, self.which = network, curves, which
        self.search = search or band_rule.search_constants()
        self.values = {}

    def __getitem__(self, band):
        if band not in self.values:
            if band not in self.curves:
                raise KeyError(band)
            floor, top = self.search.codes(band)
            code = top if self.which == "top" else floor
            curve = self.curves[band]
            self.values[band] = float(curve.f(settled_vring(self.network, curve, code)))
        return self.values[band]


def rule_choice(network, curves, f_target_hz):
    """Band search's choice for a target on the estimate's curves, with the probe frequencies it read."""
    tops, floors = Probes(network, curves, "top"), Probes(network, curves, "floor")
    try:
        choice = band_rule.select(band_rule.target_n(f_target_hz), tops, floors)
    except band_rule.BandRuleError as error:
        raise EstimateError(str(error)) from error
    return {"choice": choice, "top_hz": dict(tops.values), "floor_hz": dict(floors.values)}


def follow_limit(deltas, balance, direction):
    """Smallest supply change one way at which a code's current balance changes sign.

    deltas are supply changes as fractions of VDD, rising and holding 0.
    balance is the code's network current less what the ring needs at the
    target, each at its own delta. A code's current rises with the supply, so
    going up (direction 1) the floor code must start short of the need, and
    going down (direction -1) the top code must start over it. Where the
    balance keeps its sign over the sweep the change is beyond the span, and
    None is returned.
    """
    deltas = np.asarray(deltas, float)
    balance = np.asarray(balance, float)
    if deltas.ndim != 1 or deltas.shape != balance.shape or deltas.size < 3:
        raise EstimateError(f"{deltas.size} supply points for {balance.size} balances")
    if not np.all(np.isfinite(deltas)) or not np.all(np.isfinite(balance)) or np.any(np.diff(deltas) <= 0):
        raise EstimateError("supply points must rise and balances be finite")
    if direction not in (1, -1):
        raise EstimateError(f"direction must be 1 or -1, not {direction!r}")
    zero = np.flatnonzero(np.isclose(deltas, 0.0, atol=1e-9))
    if zero.size != 1:
        raise EstimateError("the supply sweep must hold the corner's own supply")
    start = int(zero[0])
    sign = np.sign(balance[start])
    if sign == 0:
        return 0.0
    if sign == direction:
        raise EstimateError(f"the code's current already {'exceeds' if sign > 0 else 'falls short of'} the"
                            " ring's need at the corner's supply, so the target lies outside the codes")
    indices = range(start, deltas.size) if direction > 0 else range(start, -1, -1)
    previous = start
    for index in indices:
        if np.sign(balance[index]) != sign:
            a, b = balance[previous], balance[index]
            delta = deltas[previous] + (deltas[index] - deltas[previous]) * a / (a - b)
            return float(abs(delta))
        previous = index
    return None


def static_sensitivity(dnet_ddelta, dnet_dv, ring_current, dring_dv, f_log_slope, held_current, held_frequency):
    """Settled DCO change in % per % of supply at one code, from the DC balance at its VRING.

    The supply change delta is a fraction of VDD. dnet_ddelta and dnet_dv are
    the network current's slopes against delta at a held VRING and against
    VRING, ring_current and dring_dv the ring's current and slope, f_log_slope
    the ring's d(ln f)/dV, and held_current and held_frequency the ring's own
    relative changes per unit delta at a held VRING.
    """
    values = [dnet_ddelta, dnet_dv, ring_current, dring_dv, f_log_slope, held_current, held_frequency]
    if any(isinstance(v, bool) or not isinstance(v, (int, float, np.floating)) or not np.isfinite(v)
           for v in values):
        raise EstimateError(f"static sensitivity needs finite numbers, not {values}")
    if not dring_dv - dnet_dv > 0:
        raise EstimateError("VRING has no stable balance: the ring's slope does not exceed the network's")
    dv_ddelta = (dnet_ddelta - held_current * ring_current) / (dring_dv - dnet_dv)
    return float(f_log_slope * dv_ddelta + held_frequency)


# ===========================================================================
# Runs
# ===========================================================================

def network_sweep(corner, workdir, text):
    """Network current at every fourth row's first code and a fine step, against VRING.

    Each code costs a deck of its own, while the rows' currents agree within
    0.3 %, so codes between the swept ones are interpolated to within a code.

    The fine step is near 1e-4 of the network's current, under what Newton
    leaves in a code's sweep, and read as two codes' difference there it
    scattered by up to 28 % at tt_25c and changed sign at ss_m40c. It is
    read instead in a deck of two DCR copies, the only block its line reaches.
    """
    vdd = spice.corner(corner)["vdd"]
    sweep = np.arange(SWEEP_LOW * vdd, vdd - SWEEP_TOP_V + SWEEP_STEP_V / 2, SWEEP_STEP_V)
    grid = sorted(set(range(0, dco.CODE_MAX, SWEEP_CODES)) | {dco.CODE_MAX})
    table = noise.dc_currents(corner, Path(workdir) / "network_dc", text, grid, sweep)
    pair = fine_code_pair(grid[len(grid) // 2])
    fine = noise.fine_currents(corner, Path(workdir) / "network_fine", text, pair, sweep)
    return Network(grid, sweep, table, fine_current=fine)


def ssa_deck(corner, text, span=SUPPLY_SPAN, grid=SUPPLY_GRID):
    """The SSA alone, its supply swept outwards from the corner's VDD, vg written each way.

    At DC the SSA's output depends on VDD alone, since the shunt gates draw
    no current, and alone it reaches its operating point at every corner.
    """
    found = noise.ports(text, ["ssa"])
    vdd = spice.corner(corner)["vdd"]
    steps = int(round(span / grid))
    nets = {"vdd": "vdd", "vss": "0", "vg": "vg", "en": "en"}
    lines = ["* SSA alone, supply swept outwards", spice.header(corner), text, "",
             "Vsup   vdd    0  {vdd}",
             "Xen    0  vdd  vdd  en  BUFx2_ASAP7_75t_R",
             dco.instance("Xssa", "ssa", found["ssa"], nets), "",
             ".control", "set wr_vecnames",
             f"dc vsup {vdd:.6f} {vdd * (1 - steps * grid):.6f} {-vdd * grid:.7f}",
             "wrdata ssa_down.txt v(vg)", "destroy all",
             f"dc vsup {vdd:.6f} {vdd * (1 + steps * grid):.6f} {vdd * grid:.7f}",
             "wrdata ssa_up.txt v(vg)", "destroy all",
             "echo run_done", ".endc", ".end", ""]
    return "\n".join(lines)


def vg_table(supply, vg):
    """An E source that gives vg against v(vdd), from the SSA-alone sweep."""
    supply, vg = np.asarray(supply, float), np.asarray(vg, float)
    if supply.size < 2 or supply.shape != vg.shape or not np.all(np.isfinite(vg)):
        raise EstimateError("the SSA sweep gave no usable vg table")
    if not np.all(np.diff(supply) > 0):
        raise EstimateError("the SSA sweep's supply does not rise")
    pairs = " ".join(f"({x:.7f}, {y:.7f})" for x, y in zip(supply, vg))
    return f"Evg    vg     0  TABLE {{v(vdd)}} = {pairs}"


def supply_deck(corner, text, codes, vrings, vg_source, span=SUPPLY_SPAN, grid=SUPPLY_GRID, klu=False):
    """DCR and shunt copies at each code into one VRING, held at each level while the supply is swept.

    Every node has its own operating point at each supply. The shunt gates
    share one vg, which vg_source gives from the SSA-alone sweep. Each
    line's kit inverter takes its input from the swept supply or ground, as
    the logic drives it.
    """
    found = noise.ports(text, ["dcr", "shunt"])
    vdd = spice.corner(corner)["vdd"]
    steps = int(round(span / grid))
    lines = ["* DCR and shunt copies at held VRING levels, supply swept", spice.header(corner), text, "",
             "Vsup   vdd    0  {vdd}",
             f"Vring  vring  0  {vrings[0]:.6f}",
             "Xen    0  vdd  vdd  en  BUFx2_ASAP7_75t_R",
             vg_source, ""]
    for copy, code in enumerate(codes):
        nets = {"vdd": "vdd", "vss": "0", "vring": f"vr{copy}", "vg": "vg", "en": "en"}
        for line, on in noise.code_levels(code, found).items():
            nets[line] = f"l{copy}_{line}"
            lines.append(f"Xd{copy}_{line} 0 vdd {'vdd' if on else '0'} l{copy}_{line} INVx1_ASAP7_75t_R")
        lines += [dco.instance(f"Xdcr{copy}", "dcr", found["dcr"], nets),
                  dco.instance(f"Xshunt{copy}", "shunt", found["shunt"], nets),
                  f"Vamm{copy} vr{copy} vring 0", ""]

    probes = " ".join(f"i(vamm{copy})" for copy in range(len(codes)))
    if klu:
        lines.append(".options klu")
    lines += [".control", "set wr_vecnames"]
    for level, vring in enumerate(vrings):
        lines += [f"alter vring dc = {vring:.6f}",
                  f"dc vsup {vdd:.6f} {vdd * (1 - steps * grid):.6f} {-vdd * grid:.7f}",
                  f"wrdata supply_{level}_down.txt {probes}", "destroy all",
                  f"dc vsup {vdd:.6f} {vdd * (1 + steps * grid):.6f} {vdd * grid:.7f}",
                  f"wrdata supply_{level}_up.txt {probes}", "destroy all"]
    lines += ["echo run_done", ".endc", ".end", ""]
    return "\n".join(lines)


def _numeric(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def sweep_outwards(workdir, level, stem=None):
    """One level's two sweeps from the corner's supply, joined in rising supply."""
    workdir = Path(workdir)
    stem = f"supply_{level}" if stem is None else stem
    falling = workdir / f"{stem}_down.txt"
    if not falling.is_file():
        raise EstimateError(f"no sweep file {falling}")

    # the falling sweep's rows reversed, so that its supply rises as read
    lines = [line for line in falling.read_text().splitlines() if line.strip()]
    header = lines[:1] if lines and not _numeric(lines[0].split()[0]) else []
    rising = workdir / f"{stem}_down_rising.txt"
    rising.write_text("\n".join(header + lines[len(header):][::-1]) + "\n")

    down_sweep, down = measure.read_wrdata(rising)
    up_sweep, up = measure.read_wrdata(workdir / f"{stem}_up.txt")
    down_sweep, up_sweep = np.asarray(down_sweep, float), np.asarray(up_sweep, float)
    if set(down) != set(up):
        raise EstimateError(f"{stem}: the two sweeps hold different vectors")
    if abs(down_sweep[-1] - up_sweep[0]) > 1e-9:
        raise EstimateError(f"{stem}: the sweeps do not start from one supply")
    sweep = np.concatenate([down_sweep, up_sweep[1:]])
    waves = {name: np.concatenate([np.asarray(down[name], float), np.asarray(up[name], float)[1:]]) for name in up}
    return sweep, waves


def supply_currents(corner, workdir, text, codes, vrings):
    """Supply changes (fractions of VDD), and each level's network current of every code against them."""
    codes, vrings = list(codes), list(vrings)
    if not codes or not vrings:
        raise EstimateError("the supply sweep needs codes and VRING levels")
    spice.run(ssa_deck(corner, text), workdir, "ssa")
    supply, waves = sweep_outwards(Path(workdir), None, "ssa")
    names = {name.lower(): name for name in waves}
    if "v(vg)" not in names:
        raise EstimateError("the SSA sweep holds no v(vg)")

    # At ss_m40c the default solver lost the first point of a level to the
    # transient operating point, which took over an hour for three levels,
    # while KLU reached every point by gmin stepping. KLU goes first and the
    # default solver is the one retry.
    source = vg_table(supply, waves[names["v(vg)"]])
    decks = [supply_deck(corner, text, codes, vrings, source, klu=klu) for klu in (True, False)]
    spice.run_first(decks, workdir, "supply")
    vdd = spice.corner(corner)["vdd"]
    deltas, tables = None, []
    for level in range(len(vrings)):
        sweep, waves = sweep_outwards(Path(workdir), level)
        names = {name.lower(): name for name in waves}
        table = {}
        for copy, code in enumerate(codes):
            key = names.get(f"i(vamm{copy})") or names.get(f"vamm{copy}#branch")
            if key is None:
                raise EstimateError(f"supply_{level}.txt holds no current of code {code}")
            table[code] = np.asarray(waves[key], float)
        level_deltas = np.round(np.asarray(sweep, float) / vdd - 1, 9)
        if deltas is None:
            deltas = level_deltas
        elif level_deltas.shape != deltas.shape or not np.allclose(level_deltas, deltas, atol=1e-9):
            raise EstimateError(f"supply_{level}.txt swept other supplies")
        tables.append(table)
    return deltas, tables


def band_runs(corner, workdir, text, bands, f_target_hz=F_TARGET_HZ):
    """Each band at its ceiling and TOP_SPAN_V below, the fastest first, each band's
    frequencies sizing the next slower band's run."""
    ceiling = spice.corner(corner)["vdd"] - DROP_MIN_V
    levels = [(ceiling - TOP_SPAN_V, 1.0), (ceiling, 1.0)]
    runs = {}
    faster = None
    for band in sorted(bands, reverse=True):
        if faster is None:
            floors = [frequency_floor(f_target_hz, band, band, v, ceiling) for v, _ in levels]
        else:
            ratio = BAND_RATIOS[band] / BAND_RATIOS[faster]
            floors = [FLOOR_SHARE * point["f_hz"] * ratio for point in runs[faster]]
        runs[band] = noise.ring_levels(corner, Path(workdir) / f"ring_b{band}", text, band, levels, floors)
        faster = band
    return runs


def slope_run(corner, workdir, text, band, vring, curve, bottom):
    """The band at vring, DELTA_V above it, at vring with VDD raised by SUPPLY_STEP,
    and at bottom."""
    levels = [(vring, 1.0), (vring + DELTA_V, 1.0), (vring, 1 + SUPPLY_STEP), (bottom, 1.0)]
    floors = [FLOOR_SHARE * float(curve.f(v)) for v, _ in levels[:3]] + [EXTRAPOLATED * float(curve.f(bottom))]
    points = noise.ring_levels(corner, Path(workdir) / f"ring_b{band}_lock", text, band, levels, floors)
    return dict(zip(("base", "up", "supply", "bottom"), points))


# ===========================================================================
# Estimate
# ===========================================================================

def lock_estimate(corner, workdir, f_target_hz=F_TARGET_HZ, band=None, text=None):
    """Band, code, VRING and k_dco at the target from DC balance, with each run band's ceiling.

    The bands' two levels give a first VRING, where a second run of the lock
    band adds the points that set its curve there, and the other bands take
    its shape. With band given, only that band is run and only its ceiling
    is given.
    """
    if band is not None and band not in range(dco.BANDS):
        raise EstimateError(f"band {band} outside 0..{dco.BANDS - 1}")
    text = noise.netlist() if text is None else text
    vdd = spice.corner(corner)["vdd"]

    # network, then the bands about their ceilings
    network = network_sweep(corner, workdir, text)
    runs = band_runs(corner, workdir, text, range(dco.BANDS) if band is None else [band], f_target_hz)
    curves = {b: RingCurve(points) for b, points in runs.items()}
    ceilings = {b: band_ceiling(network, curves[b], vdd) for b in sorted(curves)}
    choose = band is None
    if choose:
        choice = rule_choice(network, curves, f_target_hz)["choice"]
        if choice.band is None:
            raise EstimateError(f"band search finds no band for {f_target_hz / 1e9:.4f} GHz on the estimate's curves")
        band = choice.band

    # Lock band refitted with points at the first estimate and just under code
    # 0's VRING. Levels held only about the ceiling left the bottom of the
    # band to extrapolation, which at ff_125c put band 0 at code 0 about 4 % fast.
    first = lock_point(network, curves[band], band, f_target_hz)
    bottom = settled_vring(network, curves[band], network.codes[0]) - BOTTOM_MARGIN
    slopes = slope_run(corner, workdir, text, band, first["vring"], curves[band], bottom)
    curves[band] = RingCurve(runs[band] + [slopes["base"], slopes["up"], slopes["bottom"]])
    point = lock_point(network, curves[band], band, f_target_hz)

    # the other bands in the lock band's shape, through their own two points
    for other in curves:
        if other != band:
            curves[other] = RingCurve(runs[other], reference=curves[band])
    ceilings = {b: band_ceiling(network, curves[b], vdd) for b in sorted(curves)}

    # The lock band's refitted curve must leave band search's choice standing.
    rule = None
    if choose:
        rule = rule_choice(network, curves, f_target_hz)
        if band not in rule["choice"].legal:
            raise EstimateError(f"band {band} left band search's choice {rule['choice'].legal}"
                                " once its curve was refitted")
    return {"corner": spice.corner(corner)["name"], "band": band, "code": point["code"],
            "code_int": int(round(point["code"])), "vring_v": point["vring"], "kdco_hz": point["kdco_hz"],
            "f_hz": point["f_hz"], "ceilings": ceilings, "first_code": first["code"],
            "network": network, "curves": curves, "runs": runs, "slopes": slopes, "rule": rule}


def report(estimate):
    """The estimate's figures without its fitted objects."""
    keys = ("corner", "band", "code", "code_int", "first_code", "vring_v", "kdco_hz", "f_hz")
    figures = {key: estimate[key] for key in keys}
    figures["ceilings"] = {str(band): ceiling for band, ceiling in estimate["ceilings"].items()}
    if estimate.get("rule") is not None:
        figures["rule_legal"] = list(estimate["rule"]["choice"].legal)
        figures["probe_top_hz"] = {str(band): f for band, f in estimate["rule"]["top_hz"].items()}
        figures["probe_floor_hz"] = {str(band): f for band, f in estimate["rule"]["floor_hz"].items()}
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="DC lock estimate at a corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_25c"))
    parser.add_argument("--workdir", default=None)
    parser.add_argument("--band", type=int, default=None)
    parser.add_argument("--target-ghz", type=float, default=F_TARGET_HZ / 1e9)
    args = parser.parse_args(argv)
    workdir = Path(args.workdir or f"/tmp/kavrel/estimate/{args.corner}")
    estimate = lock_estimate(args.corner, workdir, args.target_ghz * 1e9, args.band)
    usage = os.times()
    figures = report(estimate)
    figures["cpu_s"] = usage.children_user + usage.children_system
    print(json.dumps(figures, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
