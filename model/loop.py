# -----------------------------------------------------------------------------
# loop.py    edge-by-edge ADPLL loop model
# -----------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from model import registers

F_REF  = 312.5e6
T_REF  = 1 / F_REF
F_POLE = 300e6
LSB    = 3e-12

TDC_STEPS = np.arange(7) - 3

# Fixed point of the logic, in fine codes of the conductance index K = 8 C + F
FRAC_BITS   = 15
SCALE       = 2 ** FRAC_BITS
GAIN_SCALE  = 2 ** 14
CODE_LOW    = 1
CODE_HIGH   = 8198
COARSE_MAX  = 1023
FINE_MAX    = 15
WINDOW_LOW  = 1
WINDOW_HIGH = 14
RECENTRE    = 3
PERSISTENCE = 8


class ModelError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Gain normalisation
# -----------------------------------------------------------------------------

def code_gain(k_dco, f_dco, lsb=LSB, t_ref=T_REF):
    return k_dco * t_ref / (f_dco * lsb)


def pi_gains(alpha, beta, k_dco, f_dco, lsb=LSB, t_ref=T_REF):
    gain = code_gain(k_dco, f_dco, lsb, t_ref)
    return alpha / gain, beta / gain


def register_gains(alpha, beta, k_dco, f_dco, lsb=LSB, t_ref=T_REF):
    """kp and ki rounded to the logic's gain registers, in fine codes per LSB."""
    return registers.gains(*registers.gain_registers(*pi_gains(alpha, beta, k_dco, f_dco,
                                                               lsb, t_ref)))


def linear_dco(f_center, k_dco, code_center):
    return lambda code: f_center + k_dco * (code - code_center)


# -----------------------------------------------------------------------------
# Plant: DCO with supply, divider and TDC
# -----------------------------------------------------------------------------

def dco_frequency(f_of_code, code, supply=0.0, sensitivity=0.0):
    """DCO frequency at a code and a relative supply change (0.01 for +1 %)."""
    return f_of_code(code) * (1 + sensitivity * supply)


class Tdc:
    def __init__(self, lsb=LSB, thresholds=None, ideal=False):
        self.lsb = lsb
        self.thresholds = TDC_STEPS * lsb if thresholds is None else np.asarray(thresholds, float)
        self.ideal = ideal
        if self.thresholds.shape != (7,) or np.any(np.diff(self.thresholds) <= 0):
            raise ModelError("TDC needs seven increasing thresholds")

    def ones(self, dt):
        return int(np.sum(dt > self.thresholds))

    def lines(self, dt):
        """Thermometer word and early sign as the logic receives them."""
        return (1 << self.ones(dt)) - 1, int(dt < 0)

    def sample(self, dt):
        if self.ideal:
            return dt / self.lsb, False

        ones = self.ones(dt)
        return ones - 3.5, ones in (0, 7)


# Phase is kept in DCO cycles. Over each reference cycle the code is fixed and
# the frequency relaxes towards its final value through the VRING pole.

@dataclass
class Segment:
    t_start: float
    phase:   float
    f_start: float
    f_final: float
    tau:     float

    def phase_at(self, t):
        s = t - self.t_start
        relaxed = 0.0 if self.tau == 0 else self.tau * (1 - np.exp(-s / self.tau))
        return self.phase + self.f_final * s + (self.f_start - self.f_final) * relaxed

    def frequency_at(self, t):
        if self.tau == 0:
            return self.f_final
        return self.f_final + (self.f_start - self.f_final) * np.exp(-(t - self.t_start) / self.tau)


def edge_time(segments, target_phase, t_ref=T_REF):
    before, current = segments
    for segment in (before, current):
        t_end = segment.t_start + t_ref
        if segment.phase <= target_phase <= segment.phase_at(t_end):
            return brentq(lambda t: segment.phase_at(t) - target_phase,
                          segment.t_start, t_end, xtol=1e-16)

    # beyond both cycles the TDC is saturated, so a linear guess will do
    if target_phase < before.phase:
        return before.t_start - (before.phase - target_phase) / before.f_start
    t_end = current.t_start + t_ref
    return t_end + (target_phase - current.phase_at(t_end)) / current.frequency_at(t_end)


class Plant:
    """DCO, VRING pole and divider, started settled at a code with the divided
    edge 0 late by phase_error."""

    def __init__(self, f_of_code, n_div, code, phase_error=0.0, f_pole=F_POLE,
                 sensitivity=0.0, supply=0.0, t_ref=T_REF):
        if n_div not in range(10, 17):
            raise ModelError(f"N must be 10 to 16, not {n_div}")
        self.f_of_code, self.n_div, self.t_ref = f_of_code, n_div, t_ref
        self.sensitivity = sensitivity
        self.tau = 0.0 if f_pole is None else 1 / (2 * np.pi * f_pole)
        self.cycle = 0

        f_dco = dco_frequency(f_of_code, code, supply, sensitivity)
        start = Segment(0.0, -phase_error * f_dco, f_dco, f_dco, self.tau)
        self.segments = [Segment(-t_ref, start.phase - f_dco * t_ref, f_dco, f_dco, self.tau),
                         start]

    def edge_error(self):
        """Divided edge of this cycle less its reference edge (s)."""
        target = self.cycle * self.n_div
        return edge_time(self.segments, target, self.t_ref) - self.cycle * self.t_ref

    def advance(self, code, supply=0.0):
        """Apply a code and a relative supply change from the next reference edge."""
        current = self.segments[1]
        t_next = (self.cycle + 1) * self.t_ref
        f_final = dco_frequency(self.f_of_code, code, supply, self.sensitivity)
        self.segments = [current, Segment(t_next, current.phase_at(t_next),
                                          current.frequency_at(t_next), f_final, self.tau)]
        self.cycle += 1


# -----------------------------------------------------------------------------
# SSA start
# -----------------------------------------------------------------------------

# The shunt takes SSA_SHARE of the ring's current with vg at its settled level,
# and its current e-folds per SSA_SLOPE of vg. The DCO is taken as proportional
# to the current left to the ring, so it runs 1 + SSA_SHARE times faster with
# the shunt off and stops once vg is high enough for the shunt to take it all
# (about 104 mV above its level).
SSA_SHARE    = 0.08
SSA_SLOPE    = 0.040
SSA_LEVEL    = 0.336
SSA_SETTLING = 0.3e-6


class SsaStart:
    """vg's departure from its settled level, and the DCO factor it gives.
    While en is low vg is held at vss and the shunt is off. At the cycle en
    rises vg stands start volts from its level, and from then on the departure
    decays with the time constant settling (math.inf for an SSA that never
    settles). The SSA begins settled, as at the end of a preset's settling."""

    def __init__(self, start=-SSA_LEVEL, settling=SSA_SETTLING, share=SSA_SHARE, slope=SSA_SLOPE):
        for name, value in (("settling", settling), ("share", share), ("slope", slope)):
            if not (isinstance(value, (int, float)) and value > 0 and not np.isnan(value)):
                raise ModelError(f"SSA {name} must be a positive number, not {value!r}")
        if not (isinstance(start, (int, float)) and np.isfinite(start)):
            raise ModelError(f"SSA start must be a finite voltage, not {start!r}")
        self.start, self.settling, self.share, self.slope = start, settling, share, slope
        self.departure = 0.0

    def advance(self, en, seconds):
        """State of vg over the next seconds with the enable en."""
        if not en:
            self.departure = None
        elif self.departure is None:
            self.departure = self.start
        else:
            self.departure *= np.exp(-seconds / self.settling)

    def kick(self, volts):
        if self.departure is None:
            raise ModelError("vg is held at vss while en is low, so it can't be kicked")
        self.departure += volts

    def factor(self):
        """DCO frequency against its value with vg settled; 0 for a stalled ring."""
        if self.departure is None:
            return 1 + self.share
        return max(1 + self.share - self.share * np.exp(self.departure / self.slope), 0.0)


# -----------------------------------------------------------------------------
# Loop filter, as rtl/loop_filter.sv
# -----------------------------------------------------------------------------

# Words are in 2^-15 fine codes and the error in half LSB, so with gains on the
# register grid every product is an integer, as in the logic. Other gains, or an
# ideal TDC, give the same equations in floating point.

def exact(value):
    return int(value) if float(value).is_integer() else float(value)


class LoopFilter:
    def __init__(self, kp, ki, preset_integrator, persistence=PERSISTENCE,
                 code_low=CODE_LOW, code_high=CODE_HIGH):
        if not (isinstance(persistence, int) and persistence >= 1):
            raise ModelError(f"persistence must be a whole number of cycles, not {persistence!r}")
        self.kp_word = exact(kp * GAIN_SCALE)
        self.ki_word = exact(ki * GAIN_SCALE)
        self.low, self.high = code_low * SCALE, code_high * SCALE
        self.persistence = persistence
        self.integrator_word = exact(preset_integrator * SCALE)
        self.run = 0
        self.run_early = False

    @property
    def integrator(self):
        return self.integrator_word / SCALE

    def update(self, e, saturated):
        """Filter output y in 2^-15 fine codes for an error e in LSB."""
        e2 = exact(2 * e)
        early = e < 0

        # saturation of one sign reaches the integrator after `persistence` cycles
        if not saturated:
            self.run = 0
        elif self.run > 0 and early == self.run_early:
            self.run = min(self.run + 1, self.persistence)
        else:
            self.run = 1
        self.run_early = early
        integrate = not saturated or self.run >= self.persistence

        proportional = e2 * self.kp_word
        increment = e2 * self.ki_word
        present = self.integrator_word + proportional
        windup = (increment > 0 and present >= self.high) or (increment < 0 and present <= self.low)

        if integrate and not windup:
            self.integrator_word = min(max(self.integrator_word + increment, self.low), self.high)

        return min(max(self.integrator_word + proportional, self.low), self.high)


# -----------------------------------------------------------------------------
# Coarse/fine split and modulator, as rtl/dsm2.sv
# -----------------------------------------------------------------------------

def coarse_of(y_word):
    """Coarse count that places the fine target RECENTRE to RECENTRE + 8 codes up."""
    return min(max((int(y_word) - RECENTRE * SCALE) >> (FRAC_BITS + 3), 0), COARSE_MAX)


class Modulator:
    def __init__(self, code):
        self.load(code)

    def load(self, code):
        self.coarse = coarse_of(code * SCALE)
        self.fine = min(max(code - 8 * self.coarse, self.fine_low()), self.fine_high())
        self.residue = [0, 0]
        return 8 * self.coarse + self.fine

    def fine_low(self):
        return CODE_LOW if self.coarse == 0 else 0

    def fine_high(self):
        return CODE_HIGH - 8 * COARSE_MAX if self.coarse == COARSE_MAX else FINE_MAX

    def update(self, y_word):
        """Code K for a filter output word, the coarse count kept inside its window."""
        y_word = int(y_word)
        target = y_word - 8 * self.coarse * SCALE
        if not WINDOW_LOW * SCALE <= target < WINDOW_HIGH * SCALE:
            self.coarse = coarse_of(y_word)
            target = y_word - 8 * self.coarse * SCALE

        # error feedback on the fine target, NTF = (1 - z^-1)^2
        shaped = target + 2 * self.residue[0] - self.residue[1]
        self.residue = [shaped & (SCALE - 1), self.residue[0]]
        self.fine = min(max(shaped >> FRAC_BITS, self.fine_low()), self.fine_high())
        return 8 * self.coarse + self.fine


# -----------------------------------------------------------------------------
# Closed loop
# -----------------------------------------------------------------------------

@dataclass
class LoopRun:
    e_lsb:      np.ndarray
    dt:         np.ndarray
    code:       np.ndarray
    coarse:     np.ndarray
    fine:       np.ndarray
    integrator: np.ndarray
    saturated:  np.ndarray


def supply_at(supply, k):
    if supply is None:
        return 0.0
    if callable(supply):
        return float(supply(k))
    return float(supply[k])


def simulate(f_of_code, n_div, preset_code, kp, ki, cycles=64, phase_error=20e-12,
             lsb=LSB, thresholds=None, f_pole=F_POLE, dsm=True, ideal_tdc=False,
             t_ref=T_REF, preset_integrator=None, persistence=PERSISTENCE,
             supply=None, sensitivity=0.0):
    """Closed loop from a preset. supply gives the relative supply change of each
    cycle (callable or sequence), applied to the DCO through sensitivity."""
    if cycles < 2:
        raise ModelError(f"at least two cycles are needed, not {cycles}")
    if dsm and not float(preset_code).is_integer():
        raise ModelError(f"a modulated loop needs a whole preset code, not {preset_code}")

    tdc = Tdc(lsb, thresholds, ideal_tdc)
    loop_filter = LoopFilter(kp, ki, preset_code if preset_integrator is None else preset_integrator,
                             persistence)
    modulator = Modulator(int(preset_code)) if dsm else None
    code = modulator.load(int(preset_code)) if dsm else preset_code
    plant = Plant(f_of_code, n_div, code, phase_error, f_pole, sensitivity,
                  supply_at(supply, 0), t_ref)

    run = LoopRun(*(np.empty(cycles) for _ in range(6)), np.zeros(cycles, dtype=bool))
    for k in range(cycles):
        run.code[k] = code
        run.coarse[k] = modulator.coarse if dsm else np.nan
        run.fine[k] = modulator.fine if dsm else np.nan

        # divided edge k against reference edge k
        run.dt[k] = plant.edge_error()
        run.e_lsb[k], run.saturated[k] = tdc.sample(run.dt[k])

        # filter and modulator, applied from the next reference edge
        y_word = loop_filter.update(run.e_lsb[k], run.saturated[k])
        run.integrator[k] = loop_filter.integrator
        code = modulator.update(y_word) if dsm else y_word / SCALE
        plant.advance(code, supply_at(supply, k + 1))

    return run


def phase_step(k_dco, lsb, kp, ki, phase_error=20e-12, preset_error_ppm=0.0, cycles=80,
               f_dco=5e9, n_div=16, preset_code=5000, **options):
    """Edge error per reference cycle after a phase step, from a preset that runs
    preset_error_ppm off the lock frequency, on a linear DCO (k_dco in Hz a fine code)."""
    lock_code = preset_code - preset_error_ppm * 1e-6 * f_dco / k_dco
    dco = linear_dco(f_dco, k_dco, lock_code)
    return simulate(dco, n_div, preset_code, kp, ki, cycles=cycles, phase_error=phase_error,
                    lsb=lsb, **options)


# -----------------------------------------------------------------------------
# Supply ripple, edge by edge
# -----------------------------------------------------------------------------

RIPPLE_CYCLES = 6000
RIPPLE_FIRST  = 1000


def ripple_edges(k_dco, preset_code, kp, ki, supply, n_div=16, cycles=RIPPLE_CYCLES, t_ref=T_REF, **options):
    """Closed loop on a linear DCO (k_dco in Hz a fine code) that runs at N
    times the reference at its preset code, under a relative supply term
    supply(k) applied at full sensitivity. The divided edges are never
    wrapped, so a slip stays in the edge errors."""
    if not callable(supply):
        raise ModelError(f"supply must give the DCO's relative change of each cycle, not {supply!r}")
    dco = linear_dco(n_div / t_ref, k_dco, preset_code)
    run = simulate(dco, n_div, preset_code, kp, ki, cycles=cycles, phase_error=0.0, t_ref=t_ref,
                   supply=supply, sensitivity=1.0, **options)
    if not np.all(np.isfinite(run.dt)):
        raise ModelError("the ripple run left an edge error that is not finite")
    return run
