# ---------------------------------------------------------------------------
# plant.py    DCO, divider and TDC around the logic
# ---------------------------------------------------------------------------
import json
import math
from collections import deque
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from model.loop import (F_POLE, F_REF, LSB, SSA_SETTLING, SSA_LEVEL, T_REF, Segment, SsaStart, Tdc,
                        dco_frequency, edge_time, linear_dco)

ROOT          = Path(__file__).resolve().parents[2]
TUNING_TABLE  = ROOT / "doc" / "plots" / "tuning_tt_25c.json"
CODE_LIMIT    = 8191
F_FLOOR       = 0.3e9
F_STALLED     = 1.0
EXACT_WINDOW  = 40e-12
RECENT_EDGES  = 8

# Shunt off: VRING rises when the shunt's standing current stops, and the
# supply sensitivity is the unshunted one. Both are bench assumptions. The SSA
# start takes the same share of current for the shunt, so an enable held low
# runs the ring as the shunt bit off does.
SHUNT_OFF_FACTOR      = 1.08
SENSITIVITY_SHUNT_ON  = 0.139
SENSITIVITY_SHUNT_OFF = 1.5


class PlantError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Oscillators
# ---------------------------------------------------------------------------

class Dco:
    """Frequency of each band against the code, with the shunt on."""

    def __init__(self, bands, row_step=0.0):
        if len(bands) != 4:
            raise PlantError(f"four bands are needed, not {len(bands)}")
        self.bands = bands
        self.row_step = row_step

    def units(self, code, rows=None):
        # A row step error is a number of fine codes added at every row line.
        rows = int(code) // 256 if rows is None else rows
        return code + self.row_step * rows

    def frequency(self, code, band, shunt_en=1, rows=None):
        if band not in range(4):
            raise PlantError(f"band must be 0 to 3, not {band}")
        f = float(self.bands[band](self.units(code, rows)))
        f = max(f, F_FLOOR)
        return f if shunt_en else f * SHUNT_OFF_FACTOR

    def code_for(self, f_target, band, shunt_en=1):
        """Fractional code where a band reaches f_target."""
        target = f_target if shunt_en else f_target / SHUNT_OFF_FACTOR
        curve = lambda code: float(self.bands[band](self.units(code))) - target
        if curve(0) > 0 or curve(CODE_LIMIT) < 0:
            raise PlantError(f"band {band} does not reach {f_target / 1e9:.3f} GHz")
        return brentq(curve, 0, CODE_LIMIT, xtol=1e-6)

    def gain(self, code, band, lsb=LSB, rows=None):
        """Loop gain K in TDC LSB per fine code per reference cycle, rows held."""
        rows = int(code) // 256 if rows is None else rows
        step = self.frequency(code + 1, band, rows=rows) - self.frequency(code, band, rows=rows)
        return step * T_REF / (self.frequency(code, band, rows=rows) * lsb)


class Curve:
    """Monotone interpolation of a tuning curve, tabulated at whole codes."""

    def __init__(self, codes, f_hz):
        self.interpolator = PchipInterpolator(codes, f_hz, extrapolate=True)
        self.table = self.interpolator(np.arange(CODE_LIMIT + 256))

    def __call__(self, code):
        if float(code).is_integer() and 0 <= code < len(self.table):
            return self.table[int(code)]
        return self.interpolator(code)


def table_dco(scale=1.0, path=TUNING_TABLE):
    """Bands from the dco bench's tuning curves, scaled in frequency."""
    table = json.loads(Path(path).read_text())
    bands = []
    for band in ("0", "1", "2", "3"):
        if band not in table:
            raise PlantError(f"{path} has no band {band}")
        codes, f_ghz = zip(*[(point[0], point[1]) for point in table[band]])
        if np.any(np.diff(codes) <= 0) or np.any(np.diff(f_ghz) <= 0):
            raise PlantError(f"band {band} of {path} is not increasing")
        bands.append(Curve(codes, np.array(f_ghz) * 1e9 * scale))
    return Dco(bands)


def linear_bands(f_centers, k_dco, code_center=4096, row_step=0.0):
    return Dco([linear_dco(f_center, k_dco, code_center) for f_center in f_centers], row_step)


# ---------------------------------------------------------------------------
# Divider, PFD and TDC
# ---------------------------------------------------------------------------

class Plant:
    """Reference edge m sits at m * T_REF. The code and the SSA's enable read
    after rising edge m run the DCO over (m, m+1], the comparison of edge m is
    driven for edge m+1, and outq is given as it stands at edge m+1. The SSA
    starts settled and follows shunt_en from the first cycle."""

    def __init__(self, dco, lsb=LSB, phase_error=0.0, f_pole=F_POLE, thresholds=None,
                 ssa_start=-SSA_LEVEL, ssa_settling=SSA_SETTLING):
        self.dco = dco
        self.ssa = SsaStart(ssa_start, ssa_settling, share=SHUNT_OFF_FACTOR - 1)
        self.tdc = Tdc(lsb, thresholds)
        self.lsb = lsb
        self.phase_error = phase_error
        self.tau = 0.0 if f_pole is None else 1 / (2 * np.pi * f_pole)
        self.segments = None
        self.supply = 0.0
        self.sensitivity = SENSITIVITY_SHUNT_ON
        self.edges = 0
        self.next_edge = 0.0
        self.recent = deque(maxlen=RECENT_EDGES)
        self.cycle = 0

    def supply_step(self, fraction):
        """Supply change from the next cycle, as a fraction of VDD (0.01 for +1 %)."""
        self.supply = fraction

    def kick_vg(self, volts):
        """vg moved from the next cycle, decaying as the SSA settles."""
        self.ssa.kick(volts)

    def frequency(self, code, band, shunt_en=1, rows=None):
        """DCO frequency with the SSA as it stands; 0 while the ring is stalled."""
        sensitivity = SENSITIVITY_SHUNT_ON if shunt_en else SENSITIVITY_SHUNT_OFF
        start = self.ssa.factor() if shunt_en else 1.0
        return dco_frequency(lambda k: self.dco.frequency(k, band, shunt_en, rows), code,
                             self.supply, sensitivity) * start

    def advance(self, code, band, shunt_en, n_div, rows=None):
        if n_div not in range(10, 17):
            raise PlantError(f"the divider takes N = 10 to 16, not {n_div}")
        t_edge = self.cycle * T_REF
        self.ssa.advance(shunt_en, T_REF)
        f_final = self.frequency(code, band, shunt_en, rows)

        # settled at the first code, divided edge 0 late by phase_error
        if self.segments is None:
            start = Segment(t_edge, -self.phase_error * f_final, f_final, f_final, self.tau)
            before = Segment(t_edge - T_REF, start.phase - f_final * T_REF, f_final, f_final, self.tau)
            self.segments = [before, start]
            self.recent.append(self.next_edge - n_div)
        else:
            current = self.segments[1]
            self.segments = [current, Segment(t_edge, current.phase_at(t_edge),
                                              current.frequency_at(t_edge), f_final, self.tau)]

        # divided edges to the next reference edge, modulus loaded at each
        current = self.segments[1]
        phase_end = current.phase_at(t_edge + T_REF)
        while self.next_edge <= phase_end:
            self.recent.append(self.next_edge)
            self.edges += 1
            self.next_edge += n_div

        dt = self.nearest_edge(t_edge)
        tdc, early = self.tdc.lines(dt)
        outq = (self.edges // 8) % 2
        self.cycle += 1
        return tdc, early, outq, dt

    def nearest_edge(self, t_edge):
        """Time from reference edge to the nearest divided edge."""
        current = self.segments[1]
        phase = current.phase_at(t_edge)
        f_now = current.frequency_at(t_edge)
        candidates = [edge for edge in self.recent if edge <= phase][-1:]
        later = [edge for edge in self.recent if edge > phase] + [self.next_edge]
        candidates.append(min(later))

        best = min(candidates, key=lambda edge: abs(edge - phase))

        # a stalled ring gives no edge, so the TDC stays saturated
        if f_now < F_STALLED:
            return math.copysign(math.inf, best - phase)
        dt = (best - phase) / f_now
        if abs(dt) < EXACT_WINDOW:
            dt = edge_time(self.segments, best, T_REF) - t_edge
        return dt


def target_frequency(n_div):
    return n_div * F_REF
