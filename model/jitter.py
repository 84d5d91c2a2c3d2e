# -----------------------------------------------------------------------------
# jitter.py    phase noise and jitter from ISF, device noise, ripple
# -----------------------------------------------------------------------------
import numpy as np

F_LOW     = 1e4
F_HIGH    = 4e7
PHASE_GAP = 0.125


class JitterError(ValueError):
    pass


def _vector(values, name, minimum=1, positive=False):
    if values is None:
        raise JitterError(f"{name} is missing")
    try:
        vector = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise JitterError(f"{name} is not numeric") from None
    if vector.ndim != 1 or vector.size < minimum:
        raise JitterError(f"{name} needs at least {minimum} values in one dimension")
    if not np.all(np.isfinite(vector)):
        raise JitterError(f"{name} holds NaN or infinite values")
    if positive and np.any(vector <= 0):
        raise JitterError(f"{name} must be positive")
    return vector


def _positive(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise JitterError(f"{name} must be a number, not {value!r}")
    if not np.isfinite(value) or value <= 0:
        raise JitterError(f"{name} must be positive and finite, not {value!r}")
    return float(value)


# -----------------------------------------------------------------------------
# Impulse sensitivity from charge kicks
# -----------------------------------------------------------------------------

# Between kicks the edges are a_k + n*T + c*n^2 (+ d for falling crossings),
# fitted together, and a kick's shift is the step a_(k+1) - a_k. Crossings
# within settle_periods after a kick are left out while the swing recovers.

def isf_from_kicks(rising, falling, kick_times, charges, settle_periods=1.0):
    """Phase of each kick after the last rising crossing, and its edge shift per charge (s/C)."""
    rising = _vector(rising, "rising crossings", minimum=4)
    falling = _vector(falling, "falling crossings", minimum=4)
    kick_times = _vector(kick_times, "kick times", minimum=1)
    charges = _vector(charges, "kick charges", minimum=1)
    if kick_times.size != charges.size:
        raise JitterError("one charge a kick is needed")
    if np.any(charges == 0):
        raise JitterError("a kick of zero charge has no sensitivity")
    for name, edges in (("rising", rising), ("falling", falling), ("kick", kick_times)):
        if np.any(np.diff(edges) <= 0):
            raise JitterError(f"{name} times are not increasing")

    period = np.median(np.diff(rising))
    if rising[0] >= kick_times[0] or rising[-1] <= kick_times[-1]:
        raise JitterError("rising crossings must bracket the kicks")

    edges = np.concatenate([rising, falling])
    kind = np.concatenate([np.zeros(rising.size), np.ones(falling.size)])
    segment = np.searchsorted(kick_times, edges)
    since = edges - np.where(segment > 0, kick_times[np.maximum(segment - 1, 0)], -np.inf)
    keep = (since > settle_periods * period) & (edges > rising[0] - period / 4)
    edges, kind, segment = edges[keep], kind[keep], segment[keep]

    kicks = kick_times.size
    counts = np.bincount(segment, minlength=kicks + 1)
    if np.any(counts < 2):
        raise JitterError(f"each gap between kicks needs two clean crossings, found {counts.tolist()}")

    cycle = np.round((edges - rising[0] - kind * period / 2) / period)
    columns = kicks + 4
    design = np.zeros((edges.size, columns))
    design[np.arange(edges.size), segment] = 1
    design[:, kicks + 1] = cycle
    design[:, kicks + 2] = (cycle / cycle.max()) ** 2
    design[:, kicks + 3] = kind
    solution, *_ = np.linalg.lstsq(design, edges, rcond=None)
    shifts = np.diff(solution[:kicks + 1])

    last = np.searchsorted(rising, kick_times) - 1
    phases = ((kick_times - rising[last]) / period) % 1.0
    return phases, shifts / charges


def phase_gap(phases):
    """Widest gap between phases on a cycle of 1."""
    ordered = np.sort(_vector(phases, "phases", minimum=1) % 1.0)
    return float(np.max(np.diff(np.concatenate([ordered, ordered[:1] + 1]))))


def periodic_interp(phases, values, at):
    """Linear interpolation of a function of phase with period 1."""
    phases = _vector(phases, "phases", minimum=2)
    values = _vector(values, "values", minimum=2)
    if phases.size != values.size:
        raise JitterError("phases and values differ in length")
    order = np.argsort(phases % 1.0)
    x, y = phases[order] % 1.0, values[order]
    x = np.concatenate([x[-1:] - 1, x, x[:1] + 1])
    y = np.concatenate([y[-1:], y, y[:1]])
    return np.interp(np.asarray(at, float) % 1.0, x, y)


# -----------------------------------------------------------------------------
# Ring: device noise through the ISF
# -----------------------------------------------------------------------------

# The timing error t of a free ring grows as dt/dt = i(t) * h(phase) summed
# over its noise currents. White current noise at a level S_w(phase) gives
# the random walk S_tdot = mean(h^2 * S_w); flicker, slow against a cycle,
# is weighted by the mean of h * sqrt(S_fl(phase)). Spectra are single-sided.

def split_white(grid, spectrum, white_from):
    """White level (least value from white_from up) and the flicker excess."""
    grid = _vector(grid, "noise grid", minimum=2, positive=True)
    spectrum = np.asarray(spectrum, float)
    if spectrum.shape[-1] != grid.size or not np.all(np.isfinite(spectrum)) or np.any(spectrum < 0):
        raise JitterError("noise spectra must be finite, non-negative and on the grid")
    high = grid >= white_from
    if not high.any():
        raise JitterError(f"grid reaches no frequency above {white_from:g} Hz for the white level")
    white = spectrum[..., high].min(axis=-1)
    return white, np.maximum(spectrum - white[..., None], 0.0)


def log_interp(grid, values, f):
    """Log-log interpolation of a spectrum on a grid, zero where it is zero."""
    f = _vector(f, "offset frequencies", positive=True)
    if f.min() < grid[0] * (1 - 1e-9) or f.max() > grid[-1] * (1 + 1e-9):
        raise JitterError(f"offsets {f.min():g} to {f.max():g} Hz leave the grid {grid[0]:g} to {grid[-1]:g}")
    floor = 1e-300
    return np.exp(np.interp(np.log(f), np.log(grid), np.log(np.maximum(values, floor)))) * (
        np.interp(np.log(f), np.log(grid), (values > 0).astype(float)) > 0)


def ring_timing_psd(f, isf_phases, isf_s_per_c, grid, spectra, nodes=8, white_from=1e9):
    """S_tdot (1/Hz) of a ring from its ISF at one node and the noise of that node's devices.

    spectra maps a device to an array [snapshot, grid] of drain current noise
    (A^2/Hz) at snapshots evenly spaced over a cycle from the rising crossing.
    Every node of a symmetric ring adds the same, hence the factor nodes.
    """
    f = _vector(f, "offset frequencies", positive=True)
    grid = _vector(grid, "noise grid", minimum=2, positive=True)
    if not spectra:
        raise JitterError("no device spectra")
    if isinstance(nodes, bool) or not isinstance(nodes, int) or nodes < 1:
        raise JitterError(f"nodes must be a whole number, not {nodes!r}")
    if phase_gap(isf_phases) > PHASE_GAP:
        raise JitterError(f"the ISF leaves {phase_gap(isf_phases):.2f} of a cycle without a kick")
    total = np.zeros_like(f)
    for name, spectrum in spectra.items():
        spectrum = np.asarray(spectrum, float)
        if spectrum.ndim != 2 or spectrum.shape[1] != grid.size or spectrum.shape[0] < 4:
            raise JitterError(f"{name}: spectra must be [snapshot, grid] with four or more snapshots")
        count = spectrum.shape[0]
        h = periodic_interp(isf_phases, isf_s_per_c, (np.arange(count) + 0.5) / count)
        white, flicker = split_white(grid, spectrum, white_from)
        total += np.mean(h ** 2 * white)
        rooted = np.array([np.sqrt(log_interp(grid, row, f)) for row in flicker])
        total += np.mean(h[:, None] * rooted, axis=0) ** 2
    return nodes * total


def vring_timing_psd(f, grid, vring_psd, k_vring, f0):
    """S_tdot (1/Hz) from VRING noise (V^2/Hz) at a gain k_vring (Hz/V)."""
    f = _vector(f, "offset frequencies", positive=True)
    grid = _vector(grid, "VRING noise grid", minimum=2, positive=True)
    vring_psd = _vector(vring_psd, "VRING noise", minimum=2)
    if vring_psd.size != grid.size or np.any(vring_psd < 0):
        raise JitterError("VRING noise must be non-negative and on its grid")
    if not np.isfinite(k_vring) or k_vring == 0:
        raise JitterError(f"k_vring must be finite and non-zero, not {k_vring!r}")
    f0 = _positive(f0, "f0")
    return (k_vring / f0) ** 2 * log_interp(grid, vring_psd, f)


def timing_psd(f, tdot_psd):
    """Timing error PSD (s^2/Hz) of a free oscillator from S_tdot."""
    f = _vector(f, "offset frequencies", positive=True)
    tdot_psd = _vector(tdot_psd, "S_tdot")
    if tdot_psd.size != f.size:
        raise JitterError("S_tdot and offsets differ in length")
    return tdot_psd / (2 * np.pi * f) ** 2


def phase_noise_dbc(f, t_psd, f0):
    """L(f) in dBc/Hz from a timing PSD, L = S_phi / 2."""
    f0 = _positive(f0, "f0")
    t_psd = _vector(t_psd, "timing PSD", positive=True)
    return 10 * np.log10((2 * np.pi * f0) ** 2 * t_psd / 2)


# -----------------------------------------------------------------------------
# Quantization
# -----------------------------------------------------------------------------

def tdc_quantization_psd(f, lsb, t_ref):
    """Timing PSD (s^2/Hz) of a TDC's quantization, white, at its input."""
    f = _vector(f, "offset frequencies", positive=True)
    lsb, t_ref = _positive(lsb, "lsb"), _positive(t_ref, "t_ref")
    if f.max() > 0.5 / t_ref:
        raise JitterError("offsets beyond half the reference rate")
    return np.full_like(f, 2 * lsb ** 2 / 12 * t_ref)


def dsm_quantization_psd(f, k_dco, f0, t_ref, order=2):
    """Open-loop timing PSD (s^2/Hz) of a DCO dithered by a modulator of the given order.

    The code error is shaped by (1 - z^-1)^order, and the DCO integrates it
    once, so the edge error carries (1 - z^-1)^(order - 1).
    """
    f = _vector(f, "offset frequencies", positive=True)
    k_dco, f0, t_ref = _positive(k_dco, "k_dco"), _positive(f0, "f0"), _positive(t_ref, "t_ref")
    if isinstance(order, bool) or not isinstance(order, int) or order < 1:
        raise JitterError(f"order must be a whole number, not {order!r}")
    shaping = np.abs(1 - np.exp(-2j * np.pi * f * t_ref)) ** (2 * (order - 1))
    return (k_dco * t_ref / f0) ** 2 * shaping * 2 * t_ref / 12


# -----------------------------------------------------------------------------
# Integration and ripple
# -----------------------------------------------------------------------------

def rms_jitter(f, t_psd, f_low=F_LOW, f_high=F_HIGH):
    """rms timing jitter (s) of a PSD from f_low to f_high, log-log between points."""
    f = _vector(f, "offset frequencies", minimum=2, positive=True)
    t_psd = _vector(t_psd, "timing PSD", minimum=2)
    if t_psd.size != f.size or np.any(t_psd < 0):
        raise JitterError("timing PSD must be non-negative, one value an offset")
    if np.any(np.diff(f) <= 0):
        raise JitterError("offsets must increase")
    if f[0] > f_low * (1 + 1e-9) or f[-1] < f_high * (1 - 1e-9):
        raise JitterError(f"offsets {f[0]:g} to {f[-1]:g} Hz do not cover {f_low:g} to {f_high:g}")
    fine = np.geomspace(f_low, f_high, 2000)
    values = log_interp(f, t_psd, fine)
    return float(np.sqrt(np.trapezoid(values * fine, np.log(fine))))


def ripple_jitter(df_dvdd, amplitude_vpp, f0, f_ripple, error_gain):
    """rms edge jitter (s) from a sine on the supply, after the loop's error transfer.

    df_dvdd is the DCO's frequency change per volt of supply (Hz/V) and
    error_gain the magnitude of the error transfer at f_ripple.
    """
    if not np.isfinite(df_dvdd):
        raise JitterError(f"df_dvdd must be finite, not {df_dvdd!r}")
    amplitude_vpp = _positive(amplitude_vpp, "amplitude_vpp")
    f0, f_ripple = _positive(f0, "f0"), _positive(f_ripple, "f_ripple")
    error_gain = _positive(error_gain, "error_gain")
    peak = abs(df_dvdd) * amplitude_vpp / 2 / f0 / (2 * np.pi * f_ripple)
    return peak * error_gain / np.sqrt(2)


# -----------------------------------------------------------------------------
# Ripple at its own peaks
# -----------------------------------------------------------------------------

# The DCO's response to the supply is read at the ripple's own peaks and
# taken as y(u) = a*u + b*u^2, u the supply change and y the frequency
# change, both in %. A shunt that cancels only the linear term leaves b,
# which rectifies a sine on the supply into a frequency swing at twice its
# rate and a shift of its mean.

def _reading(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise JitterError(f"{name} must be a number, not {value!r}")
    if not np.isfinite(value):
        raise JitterError(f"{name} must be finite, not {value!r}")
    return float(value)


def ripple_response(points):
    """a (per %) and b (per %^2) of y = a*u + b*u^2 through two (u, y) points in %."""
    try:
        points = [tuple(point) for point in points]
    except TypeError:
        raise JitterError(f"two (u, y) points are needed, not {points!r}") from None
    if len(points) != 2 or any(len(point) != 2 for point in points):
        raise JitterError(f"two (u, y) points are needed, not {points!r}")
    (u1, y1), (u2, y2) = [(_reading(u, "supply change"), _reading(y, "frequency change")) for u, y in points]
    if u1 == 0 or u2 == 0 or u1 == u2:
        raise JitterError(f"the supply changes {u1:g} and {u2:g} % must differ and be non-zero")
    determinant = u1 * u2 * (u2 - u1)
    a = (y1 * u2 ** 2 - y2 * u1 ** 2) / determinant
    b = (y2 * u1 - y1 * u2) / determinant
    return a, b


def ripple_supply(a, b, amplitude_pct, f_ripple, t_ref):
    """Relative DCO frequency change at each reference cycle k under a sine of amplitude_pct % on the supply."""
    a, b = _reading(a, "a"), _reading(b, "b")
    amplitude_pct = _positive(amplitude_pct, "amplitude_pct")
    f_ripple, t_ref = _positive(f_ripple, "f_ripple"), _positive(t_ref, "t_ref")

    def supply(k):
        u = amplitude_pct * np.sin(2 * np.pi * f_ripple * k * t_ref)
        return (a * u + b * u * u) / 100

    return supply


def edge_jitter(dt, first, last):
    """rms about their mean, mean and largest departure (s) of the edge errors dt[first:last]."""
    dt = _vector(dt, "edge errors", minimum=2)
    for name, value in (("first", first), ("last", last)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
            raise JitterError(f"{name} must be a whole cycle, not {value!r}")
    if not 0 <= first < last - 1 or last > dt.size:
        raise JitterError(f"cycles {first} to {last} do not lie within the {dt.size} edges")
    window = dt[first:last]
    mean = float(np.mean(window))
    return float(np.sqrt(np.mean((window - mean) ** 2))), mean, float(np.max(np.abs(window - mean)))
