# -----------------------------------------------------------------------------
# calibration.py    loop gains after normalisation, DCO and TDC fits
# -----------------------------------------------------------------------------
import numpy as np

from model import registers, zdomain

ALPHA = 0.197
BETA  = 0.0095
F_REF = 312.5e6
T_REF = 1 / F_REF


class CalibrationError(ValueError):
    pass


def _positive(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise CalibrationError(f"{name} must be a number, not {value!r}")
    if not np.isfinite(value) or value <= 0:
        raise CalibrationError(f"{name} must be positive and finite, not {value!r}")
    return float(value)


# -----------------------------------------------------------------------------
# TDC
# -----------------------------------------------------------------------------

def tdc_lsb(thresholds):
    """Mean LSB over the seven thresholds, and the LSB of the two bins either side of zero."""
    values = np.asarray(thresholds, dtype=float) if thresholds is not None else None
    if values is None or values.shape != (7,) or not np.all(np.isfinite(values)):
        raise CalibrationError(f"seven finite TDC thresholds are needed, not {thresholds!r}")
    if np.any(np.diff(values) <= 0):
        raise CalibrationError("TDC thresholds must increase")
    return (values[6] - values[0]) / 6, (values[4] - values[2]) / 2


# -----------------------------------------------------------------------------
# Gain normalisation
# -----------------------------------------------------------------------------

def loop_gain_lsb(k_dco, f_dco, n_div, lsb):
    """Divided-edge movement in TDC LSB per fine code per reference cycle."""
    k_dco, f_dco, lsb = _positive(k_dco, "k_dco"), _positive(f_dco, "f_dco"), _positive(lsb, "lsb")
    if isinstance(n_div, bool) or not isinstance(n_div, (int, np.integer)) or n_div not in range(10, 17):
        raise CalibrationError(f"N must be 10 to 16, not {n_div!r}")
    return n_div * k_dco / f_dco ** 2 / lsb


def normalised_gains(k_seen, alpha=ALPHA, beta=BETA):
    """kp and ki (fine codes per LSB) as the registers hold them for a measured loop gain."""
    k_seen = _positive(k_seen, "measured loop gain")
    kp_pair, ki_pair = registers.gain_registers(alpha / k_seen, beta / k_seen)
    return registers.gains(kp_pair, ki_pair)


def loop_figures(k_seen, k_true, f_pole=zdomain.F_POLE):
    """Bandwidth, margin and gains of a loop normalised to k_seen whose plant is k_true."""
    kp, ki = normalised_gains(k_seen)
    k_true = _positive(k_true, "true loop gain")
    alpha, beta = kp * k_true, ki * k_true
    return {"alpha": alpha, "beta": beta,
            "bw_hz": zdomain.bandwidth(alpha, beta, f_pole=f_pole),
            "pm_deg": zdomain.phase_margin(alpha, beta, f_pole=f_pole)}


# -----------------------------------------------------------------------------
# DCO from the ring and the DCR network
# -----------------------------------------------------------------------------

# VRING settles where the DCR and shunt deliver what the ring draws,
# I_net(code, V) = I_ring(V), so with f(V) of the ring at a held VRING
#   k_dco = f'(V) * dI_net/dcode / (I_ring'(V) - dI_net/dV).

def fit_log(x, y, degree=2):
    """Polynomial fit of log y against x, returned as value and slope functions."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    if x.size != y.size or x.size < degree + 1 or np.any(y <= 0) or not np.all(np.isfinite(x)):
        raise CalibrationError(f"{degree + 1} or more positive points are needed for a fit")
    coefficients = np.polyfit(x, np.log(y), degree)
    slope = np.polyder(coefficients)
    value = lambda v: np.exp(np.polyval(coefficients, v))
    return value, lambda v: value(v) * np.polyval(slope, v)


def settle_vring(i_net, i_ring, low, high):
    """VRING where the network current equals the ring current, by bisection."""
    mismatch = lambda v: i_net(v) - i_ring(v)
    a, b = mismatch(low), mismatch(high)
    if not (a > 0 > b):
        raise CalibrationError(f"no VRING between {low:.3f} and {high:.3f} V balances the currents")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if mismatch(middle) > 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def dco_gain(f_slope, i_ring_slope, di_dcode, di_dv):
    """k_dco (Hz a code) from the ring's slopes and the network's partial derivatives."""
    load = i_ring_slope - di_dv
    if not np.isfinite(load) or load <= 0:
        raise CalibrationError(f"the VRING node has no positive conductance ({load!r} S)")
    if not np.isfinite(di_dcode) or di_dcode <= 0:
        raise CalibrationError(f"a code step must add current, not {di_dcode!r} A")
    return f_slope * di_dcode / load
