# -----------------------------------------------------------------------------
# measure.py    waveform, edge, TDC and power measurements
# -----------------------------------------------------------------------------
from pathlib import Path

import numpy as np

T_REF = 1 / 312.5e6
TDC_BITS = 7


class MeasurementError(ValueError):
    pass


class NotLocked(MeasurementError):
    pass


class NotSettled(MeasurementError):
    pass


# -----------------------------------------------------------------------------
# Input checks
# -----------------------------------------------------------------------------

def as_vector(values, name, minimum=1):
    if values is None:
        raise MeasurementError(f"{name} is missing")
    try:
        vector = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not numeric: {error}") from None
    if vector.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional, not shape {vector.shape}")
    if len(vector) < minimum:
        raise MeasurementError(f"{name} needs at least {minimum} values, has {len(vector)}")
    if not np.all(np.isfinite(vector)):
        raise MeasurementError(f"{name} holds NaN or infinite values")
    return vector


def as_increasing(values, name, minimum=1):
    vector = as_vector(values, name, minimum)
    if np.any(np.diff(vector) <= 0):
        raise MeasurementError(f"{name} is not strictly increasing")
    return vector


def as_waveform(time, value):
    time = as_increasing(time, "time", minimum=2)
    value = as_vector(value, "value", minimum=2)
    if len(time) != len(value):
        raise MeasurementError(f"time has {len(time)} points, value has {len(value)}")
    return time, value


# -----------------------------------------------------------------------------
# Edges
# -----------------------------------------------------------------------------

def crossings(time, value, threshold, edge="rising"):
    time, value = as_waveform(time, value)
    if edge not in ("rising", "falling"):
        raise MeasurementError(f"edge must be 'rising' or 'falling', not {edge!r}")

    below = value < threshold
    if edge == "rising":
        index = np.flatnonzero(below[:-1] & ~below[1:])
    else:
        index = np.flatnonzero(~below[:-1] & below[1:])
    if len(index) == 0:
        raise MeasurementError(f"no {edge} crossing of {threshold:g}")

    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def period(edges):
    edges = as_increasing(edges, "edges", minimum=2)
    return (edges[-1] - edges[0]) / (len(edges) - 1)


def frequency(edges):
    return 1 / period(edges)


def phase_error(t_div, t_ref):
    t_div = as_increasing(t_div, "t_div")
    t_ref = as_increasing(t_ref, "t_ref", minimum=2)

    # a divided edge beyond the reference train has no nearest edge to speak of
    if (t_div[0] < t_ref[0] - (t_ref[1] - t_ref[0]) / 2
            or t_div[-1] > t_ref[-1] + (t_ref[-1] - t_ref[-2]) / 2):
        raise MeasurementError("divided edges run past the reference edges")

    # nearest reference edge for each divided edge
    right = np.clip(np.searchsorted(t_ref, t_div), 1, len(t_ref) - 1)
    left = right - 1
    nearest = np.where(t_div - t_ref[left] <= t_ref[right] - t_div, left, right)

    # A repeated pairing means a lost or extra edge, and the phase error of
    # such a run has no meaning, so it is refused rather than skipped.
    if np.any(np.diff(nearest) == 0):
        raise MeasurementError("two divided edges pair with one reference edge")

    return t_div - t_ref[nearest]


# -----------------------------------------------------------------------------
# TDC
# -----------------------------------------------------------------------------

def tdc_code(bits, allow_bubbles=False):
    if bits is None:
        raise MeasurementError("TDC bits are missing")
    bits = np.asarray(bits)
    if bits.ndim not in (1, 2) or bits.shape[-1] != TDC_BITS:
        raise MeasurementError(f"TDC bits must be {TDC_BITS} a sample, not shape {bits.shape}")
    if bits.dtype == bool:
        bits = bits.astype(int)
    if not np.isin(bits, (0, 1)).all():
        raise MeasurementError("TDC bits must be 0 or 1")

    ones = bits.sum(axis=-1)

    # bit 0 has the lowest threshold, so a clean code is ones below zeros
    if not allow_bubbles:
        clean = (np.arange(TDC_BITS) < ones[..., None]).astype(int)
        if np.any(bits != clean):
            raise MeasurementError("TDC bits are not a thermometer code")

    return ones - 3.5


def lock_cycles(e_lsb_sequence, tolerance=1, hold_cycles=8):
    e_lsb = as_vector(e_lsb_sequence, "e_lsb_sequence")
    if tolerance <= 0:
        raise MeasurementError(f"tolerance must be positive, not {tolerance}")

    outside = np.flatnonzero(np.abs(e_lsb) > tolerance)
    lock_index = 0 if len(outside) == 0 else int(outside[-1]) + 1

    # A run that ends on a few good cycles has not shown a lock, so it is
    # refused. Eight cycles still fit a 50-cycle run that locks at cycle 40.
    held = len(e_lsb) - lock_index
    if held < hold_cycles:
        raise NotLocked(f"within +-{tolerance} LSB for the last {held} cycles only,"
                        f" {hold_cycles} needed")

    return lock_index


def tdc_hold(e_lsb_sequence, lock_index):
    e_lsb = as_vector(e_lsb_sequence, "e_lsb_sequence")
    if isinstance(lock_index, bool) or not isinstance(lock_index, (int, np.integer)):
        raise MeasurementError(f"lock_index must be an integer, not {lock_index!r}")
    if not 0 <= lock_index < len(e_lsb):
        raise MeasurementError(f"lock_index {lock_index} is outside the run of {len(e_lsb)}")
    return float(np.max(np.abs(e_lsb[lock_index:])))


def lock_start(e_lsb_sequence, tolerance=1, stay=32):
    """First cycle after which the TDC stays within +-tolerance LSB for `stay` cycles."""
    e_lsb = as_vector(e_lsb_sequence, "e_lsb_sequence")
    if not tolerance > 0:
        raise MeasurementError(f"tolerance must be positive, not {tolerance}")
    if isinstance(stay, bool) or not isinstance(stay, (int, np.integer)) or stay < 1:
        raise MeasurementError(f"stay must be a whole number of cycles, not {stay!r}")

    run = 0
    for k, inside in enumerate(np.abs(e_lsb) <= tolerance):
        run = run + 1 if inside else 0
        if run == stay:
            return k - stay + 1
    raise NotLocked(f"no {stay} cycles in a row within +-{tolerance} LSB in {len(e_lsb)} cycles")


def lock_kept(e_lsb_sequence, tolerance=1, stay=32):
    """lock_start, refused where the TDC leaves +-tolerance LSB at any later cycle of the run."""
    lock = lock_start(e_lsb_sequence, tolerance, stay)
    e_lsb = as_vector(e_lsb_sequence, "e_lsb_sequence")
    outside = np.flatnonzero(np.abs(e_lsb[lock:]) > tolerance)
    if len(outside):
        raise NotLocked(f"locked at cycle {lock} but outside +-{tolerance} LSB again at cycle {lock + int(outside[0])}")
    return lock


def edge_hold(dt, lsb, lock, stay=32, window=16):
    """Worst edge error in LSB over the window that follows the lock's stay."""
    dt = as_vector(dt, "dt")
    if not (isinstance(lsb, (int, float, np.floating)) and np.isfinite(lsb) and lsb > 0):
        raise MeasurementError(f"lsb must be a positive number, not {lsb!r}")
    if isinstance(lock, bool) or not isinstance(lock, (int, np.integer)) or lock < 0:
        raise MeasurementError(f"lock must be a cycle index, not {lock!r}")
    start, stop = lock + stay, lock + stay + window
    if stop > len(dt):
        raise MeasurementError(f"the record ends at cycle {len(dt)}, before the hold window ends at {stop}")
    return float(np.max(np.abs(dt[start:stop]))) / lsb


def code_agreement(e_lsb_sequence, dt, lsb, full_scale=3.5):
    """Worst difference in LSB between the TDC code and its edge error, clipped to the code's range."""
    e_lsb = as_vector(e_lsb_sequence, "e_lsb_sequence")
    dt = as_vector(dt, "dt")
    if len(dt) != len(e_lsb):
        raise MeasurementError(f"{len(e_lsb)} TDC codes for {len(dt)} edge errors")
    if not (isinstance(lsb, (int, float, np.floating)) and np.isfinite(lsb) and lsb > 0):
        raise MeasurementError(f"lsb must be a positive number, not {lsb!r}")
    if np.any(np.abs(e_lsb) > full_scale) or np.any(np.abs(e_lsb - np.floor(e_lsb) - 0.5) > 1e-9):
        raise MeasurementError("TDC codes must be half-integers within the code range")
    return float(np.max(np.abs(e_lsb - np.clip(dt / lsb, -full_scale, full_scale))))


def toggles_per_cycle(counts, start, stop):
    """Mean number of thermometer lines that change a cycle, from each group's count of lines on."""
    if not counts:
        raise MeasurementError("no line counts")
    if isinstance(start, bool) or isinstance(stop, bool) or not (
            isinstance(start, (int, np.integer)) and isinstance(stop, (int, np.integer))):
        raise MeasurementError(f"window {start!r} to {stop!r} must be cycle indices")
    total = None
    for name, values in counts.items():
        values = as_vector(values, f"{name} counts")
        if np.any(np.abs(values - np.round(values)) > 1e-6) or np.any(values < 0):
            raise MeasurementError(f"{name} counts are not whole numbers of lines")
        if not 0 <= start < stop <= len(values):
            raise MeasurementError(f"window {start} to {stop} is outside {len(values)} cycles")
        changes = np.abs(np.diff(np.round(values[start:stop])))
        total = changes if total is None else total + changes
    if len(total) == 0:
        raise MeasurementError("the window holds a single cycle, so no change")
    return float(np.mean(total))


def rms_difference_pct(measured, modelled, step, cycles=40):
    """RMS difference of two edge-error sequences over their first cycles, in % of the step."""
    measured = as_vector(measured, "measured", minimum=cycles)
    modelled = as_vector(modelled, "modelled", minimum=cycles)
    if not (isinstance(step, (int, float, np.floating)) and np.isfinite(step) and step != 0):
        raise MeasurementError(f"step must be a non-zero number, not {step!r}")
    difference = measured[:cycles] - modelled[:cycles]
    return 100 * float(np.sqrt(np.mean(difference ** 2))) / abs(step)


def window_frequencies(edges, t_start, window, count, hop=None):
    """Frequency in each of `count` windows from t_start, by a straight-line fit to its edges.

    Windows start every `hop` seconds, by default one window apart.
    """
    edges = as_increasing(edges, "edges", minimum=2)
    hop = window if hop is None else hop
    if not (window > 0 and count >= 1 and hop > 0):
        raise MeasurementError(f"window {window!r}, hop {hop!r} and count {count!r} must be positive")
    values = []
    for k in range(count):
        low, high = t_start + k * hop, t_start + k * hop + window
        inside = edges[(edges >= low) & (edges < high)]
        if len(inside) < 3:
            raise MeasurementError(f"window {k} from {low:g} s holds {len(inside)} edges, 3 needed")
        slope = np.polyfit(np.arange(len(inside)), inside - inside[0], 1)[0]
        values.append(1 / slope)
    return np.array(values)


def settled_window(frequencies, tolerance=50e-6, gap=1):
    """First window whose frequency window k + gap repeats within the tolerance."""
    values = as_vector(frequencies, "frequencies", minimum=gap + 1)
    if np.any(values <= 0):
        raise MeasurementError("frequencies must be positive")
    if not (isinstance(gap, int) and gap >= 1):
        raise MeasurementError(f"window gap {gap!r} must be a whole number from 1")
    for k in range(len(values) - gap):
        if abs(values[k + gap] / values[k] - 1) <= tolerance:
            return k
    raise NotSettled(f"no two windows in a row agree within {tolerance * 1e6:g} ppm: "
                     + ", ".join(f"{v / 1e9:.5f}" for v in values) + " GHz")


# -----------------------------------------------------------------------------
# Power
# -----------------------------------------------------------------------------

def average_power(time, voltage, current, t_start, cycles, t_ref=T_REF):
    time, voltage = as_waveform(time, voltage)
    time, current = as_waveform(time, current)
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise MeasurementError(f"cycles must be a whole number of at least 1, not {cycles!r}")

    t_stop = t_start + cycles * t_ref
    if t_start < time[0] or t_stop > time[-1]:
        raise MeasurementError(f"window {t_start:g} to {t_stop:g} s is outside the record")

    inside = (time > t_start) & (time < t_stop)
    window = np.concatenate(([t_start], time[inside], [t_stop]))
    power = np.interp(window, time, voltage) * np.interp(window, time, current)
    mean = np.trapezoid(power, window) / (t_stop - t_start)

    # current is taken as drawn from the supply, whereas an ngspice source
    # branch current is negative when the source delivers power
    if mean <= 0:
        raise MeasurementError(f"average power is {mean:g} W, check the current's sign")
    return mean


# -----------------------------------------------------------------------------
# ngspice wrdata
# -----------------------------------------------------------------------------

def read_wrdata(path, names=None):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no wrdata file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path.name} is empty")

    # header line written under 'set wr_vecnames'
    header = None
    try:
        float(lines[0][0])
    except ValueError:
        header, lines = lines[0], lines[1:]

    if not lines:
        raise MeasurementError(f"{path.name} has no data rows")
    width = len(header) if header else len(lines[0])
    if width < 2 or width % 2:
        raise MeasurementError(f"{path.name} has {width} columns, expected time and value pairs")
    for number, row in enumerate(lines, start=2 if header else 1):
        if len(row) != width:
            raise MeasurementError(f"{path.name} line {number} has {len(row)} columns, not {width}")
    try:
        data = np.array(lines, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path.name} holds a non-numeric entry: {error}") from None

    # names from the header, else from the caller
    if header:
        found = header[1::2]
        if names is not None and list(names) != found:
            raise MeasurementError(f"{path.name} holds {found}, not {list(names)}")
        names = found
    elif names is None:
        raise MeasurementError(f"{path.name} has no header, so names must be given")
    names = list(names)
    if len(names) != width // 2:
        raise MeasurementError(f"{len(names)} names for {width // 2} vectors in {path.name}")

    time = data[:, 0]
    for column in range(2, width, 2):
        if not np.array_equal(data[:, column], time):
            raise MeasurementError(f"{path.name} time column {column + 1} differs from column 1")
    as_increasing(time, f"time in {path.name}", minimum=2)

    return time, {name: data[:, 2 * i + 1] for i, name in enumerate(names)}
