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
from model import calibration  # noqa: E402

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


def slowest_band(ceiling_hz, f_target_hz, margin=dco.BAND_MARGIN):
    """Slowest band whose frequency at its ceiling clears the target by the margin."""
    for band in sorted(ceiling_hz):
        if ceiling_hz[band] >= margin * f_target_hz:
            return band
    raise EstimateError(f"no band reaches {f_target_hz / 1e9:.3f} GHz x {margin} at a {DROP_MIN_V} V drop")


# ===========================================================================
# Runs
# ===========================================================================

def network_sweep(corner, workdir, text):
    """Network current at every fourth row's first code and at a fine step, against VRING.

    Each code costs a dc analysis whose operating point starts from rest
    (about 2 s of gmin stepping), while the rows' currents agree within 0.3 %,
    so codes between the swept ones are interpolated to within a code.
    """
    vdd = spice.corner(corner)["vdd"]
    sweep = np.arange(SWEEP_LOW * vdd, vdd - SWEEP_TOP_V + SWEEP_STEP_V / 2, SWEEP_STEP_V)
    grid = sorted(set(range(0, dco.CODE_MAX, SWEEP_CODES)) | {dco.CODE_MAX})
    pair = fine_code_pair(grid[len(grid) // 2])
    codes = sorted(set(grid) | set(pair))
    table = noise.dc_currents(corner, Path(workdir) / "network_dc", text, codes, sweep)
    fine = table[codes.index(pair[1])] - table[codes.index(pair[0])]
    return Network(grid, sweep, [table[codes.index(c)] for c in grid], fine_current=fine)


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
    if band is None:
        band = slowest_band({b: c["f_hz"] for b, c in ceilings.items()}, f_target_hz)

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
    return {"corner": spice.corner(corner)["name"], "band": band, "code": point["code"],
            "code_int": int(round(point["code"])), "vring_v": point["vring"], "kdco_hz": point["kdco_hz"],
            "f_hz": point["f_hz"], "ceilings": ceilings, "first_code": first["code"],
            "network": network, "curves": curves, "runs": runs, "slopes": slopes}


def report(estimate):
    """The estimate's figures without its fitted objects."""
    keys = ("corner", "band", "code", "code_int", "first_code", "vring_v", "kdco_hz", "f_hz")
    figures = {key: estimate[key] for key in keys}
    figures["ceilings"] = {str(band): ceiling for band, ceiling in estimate["ceilings"].items()}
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
