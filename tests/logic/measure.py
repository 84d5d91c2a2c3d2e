# ---------------------------------------------------------------------------
# measure.py    lock, hold and gain figures of the logic bench
# ---------------------------------------------------------------------------
import math

import numpy as np

from model.registers import gain_value

ALPHA = 0.197
BETA  = 0.0095


class BenchError(ValueError):
    pass


def as_errors(e_lsb):
    if e_lsb is None:
        raise BenchError("TDC errors are missing")
    values = np.asarray(e_lsb, dtype=float)
    if values.ndim != 1 or len(values) == 0:
        raise BenchError(f"TDC errors must be a non-empty sequence, not shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise BenchError("TDC errors hold a value that is not finite")
    return values


def lock_cycle(e_lsb, window=32, tolerance=1.0):
    """First cycle after which the TDC stays within +/-tolerance for window cycles."""
    values = as_errors(e_lsb)
    if window < 1:
        raise BenchError(f"window must be at least one cycle, not {window}")
    inside = np.abs(values) <= tolerance
    run = 0
    for index, good in enumerate(inside):
        run = run + 1 if good else 0
        if run == window:
            return index - window + 1
    return None


def hold(e_lsb, start, cycles):
    """Worst TDC error over the cycles that follow start."""
    values = as_errors(e_lsb)
    if not (isinstance(start, (int, np.integer)) and 0 <= start and start + cycles <= len(values)):
        raise BenchError(f"{cycles} cycles from {start} run past the {len(values)} recorded")
    return float(np.max(np.abs(values[start:start + cycles])))


def gain_error(kp_pair, ki_pair, k_loop):
    """Worst relative error of kp and ki against alpha/K and beta/K."""
    if not (isinstance(k_loop, (int, float)) and math.isfinite(k_loop) and k_loop > 0):
        raise BenchError(f"loop gain {k_loop!r} is not a positive number")
    errors = (gain_value(*kp_pair) * k_loop / ALPHA - 1, gain_value(*ki_pair) * k_loop / BETA - 1)
    return max(errors, key=abs)


def expected_bands(ceiling_ratios, top=68 / 64, resolution=1 / 64):
    """Bands band search may take: the first whose ceiling runs at least top
    times the target, with a count's resolution either way."""
    if len(ceiling_ratios) != 4 or not all(ratio > 0 for ratio in ceiling_ratios):
        raise BenchError(f"four positive ceiling ratios are needed, not {ceiling_ratios!r}")
    bands = set()
    for band, ratio in enumerate(ceiling_ratios):
        if ratio >= top - resolution and all(lower < top + resolution
                                             for lower in ceiling_ratios[:band]):
            bands.add(band)
    return bands


def step_runs(steps):
    """Runs of equal step codes, in order, as (step, cycles) pairs."""
    if steps is None:
        raise BenchError("step codes are missing")
    runs = []
    for step in steps:
        if isinstance(step, bool) or not isinstance(step, (int, np.integer)) or not 0 <= step <= 7:
            raise BenchError(f"a step code must be a whole number from 0 to 7, not {step!r}")
        if runs and runs[-1][0] == step:
            runs[-1] = (step, runs[-1][1] + 1)
        else:
            runs.append((int(step), 1))
    if not runs:
        raise BenchError("no step codes were recorded")
    return runs
