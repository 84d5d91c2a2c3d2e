#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# settle.py    settled DCO frequency and the settled code search
# ---------------------------------------------------------------------------
import argparse
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import dco, spice  # noqa: E402
from model import measure  # noqa: E402

# Two-window rule. After a kick start at tt_25c the deck falls by about
# 4000 ppm with a 0.8 ns time constant, then rises by 300 to 450 ppm over
# the next 6 ns while the SSA's output recovers from the start. Windows of
# 1 ns from 3 ns on agree within 50 ppm only once that rise has slowed.
WINDOW_NS      = 1.0
SKIP_NS        = 3.0
AGREE_PPM      = 50.0
FIRST_WINDOWS  = 6
MAX_WINDOWS    = 12
SKIP_RISES     = 2

# Codes stepped within one run. A step of fine lines alone settles within
# 0.3 ns. A column switch moved the frequency by 600 ppm for 1.5 ns, and a
# row switch, which turns 39 lines over, by 1200 ppm 2 ns after it, so each
# waits longer before its 0.5 ns windows. The precise figures are read as
# code pairs that come back to their first code.
STEP_WINDOW_NS = 0.5
STEP_WINDOWS   = 2
FINE_GUARD_NS  = 0.3
COLUMN_GUARD_NS = 2.0
ROW_GUARD_NS   = 4.0

# A 4 ps step scattered 1 ns windows by 200 ppm and a 2 ps step by 60 ppm,
# against 10 ppm at 1 ps, so the settled runs keep the 1 ps step.
MAX_STEP_PS    = 1.0

# drift after settling, read to the end of a run sized for four windows more
DRIFT_WINDOWS  = 4

# code search
TOLERANCE_PPM  = 1000.0
AIM_PPM        = 100.0
LOCK_RUNS      = 3

# The drift runs are sized for three windows before their tail. The search
# reads only the settled window, and every settled run of the sign-off run
# at the five corners settled at its second window (first step 25 ppm at
# most), so the search's runs stop after two. One that has not settled is
# rerun with four.
LOCK_WINDOWS   = 3
SEARCH_WINDOWS = 2
GUESS_SHARE    = 0.97

# The estimate's gain ran 2 to 13 % above the settled chord of the first two
# codes at all five corners of the sign-off run of a26e116, so a second code
# on the whole gain fell 104 to 138 ppm short at three of them and took a
# third run. The first step takes GAIN_SHARE of the estimate's gain.
GAIN_SHARE     = 0.95
DROP_MIN_V     = 0.15
DROP_SPARE_V   = 0.002
BASE_CODES     = dco.BASE_CODES
CODE_MAX       = dco.CODE_MAX
FINES          = dco.FINES


class NotSettled(RuntimeError):
    pass


class SearchError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Two-window rule
# ---------------------------------------------------------------------------

def window_frequencies(edges, window_s):
    """Frequencies over successive windows of whole periods, each about window_s long."""
    edges = measure.as_increasing(edges, "edges", minimum=3)
    if not window_s > 0:
        raise ValueError(f"window of {window_s} s")
    periods = max(1, round(window_s / float(np.mean(np.diff(edges)))))
    count = (len(edges) - 1) // periods
    if count < 1:
        raise NotSettled(f"{len(edges)} edges hold no window of {periods} periods")
    starts = edges[0:count * periods:periods]
    ends = edges[periods:count * periods + 1:periods]
    return periods / (ends - starts), starts, ends


def settle_index(frequencies, agree_ppm=AGREE_PPM):
    """First window that agrees with the one before it within agree_ppm."""
    values = measure.as_vector(frequencies, "frequencies", minimum=1)
    if np.any(values <= 0):
        raise ValueError("frequencies must be positive")
    for index in range(1, len(values)):
        if abs(values[index] / values[index - 1] - 1) * 1e6 <= agree_ppm:
            return index
    raise NotSettled(f"no two of {len(values)} windows agree within {agree_ppm:g} ppm")


def settled_reading(time, dph, vring, window_s=WINDOW_NS * 1e-9, tail_windows=0, agree_ppm=AGREE_PPM,
                    skip_s=0.0, supply_a=None, skip_rises=SKIP_RISES, vg=None):
    """Settled frequency, VRING, vg and supply current over its window, and the drift over the windows after it.

    The drift is the largest change from the settled window to any later one in
    the run, of which tail_windows at least are required.
    """
    time, dph = measure.as_waveform(time, dph)
    vring = measure.as_vector(vring, "vring", minimum=len(time))
    if len(vring) != len(time):
        raise measure.MeasurementError(f"vring has {len(vring)} points, time {len(time)}")
    if supply_a is not None:
        supply_a = measure.as_vector(supply_a, "supply current", minimum=len(time))
        if len(supply_a) != len(time):
            raise measure.MeasurementError(f"supply current has {len(supply_a)} points, time {len(time)}")
    if vg is not None:
        vg = measure.as_vector(vg, "vg", minimum=len(time))
        if len(vg) != len(time):
            raise measure.MeasurementError(f"vg has {len(vg)} points, time {len(time)}")
    edges = measure.crossings(time, dph, 0.0, "rising")[skip_rises:]
    edges = edges[edges >= time[0] + skip_s]
    frequencies, starts, ends = window_frequencies(edges, window_s)
    index = settle_index(frequencies, agree_ppm)
    if len(frequencies) - 1 - index < tail_windows:
        raise NotSettled(f"settled at window {index}, but {tail_windows} more are needed")
    inside = (time >= starts[index]) & (time <= ends[index])
    drifts = (frequencies[index:] / frequencies[index] - 1) * 1e6
    return {"f_hz":       float(frequencies[index]),
            "vring_v":    float(np.mean(vring[inside])),
            "supply_a":   None if supply_a is None else float(-np.mean(supply_a[inside])),
            "vg_v":       None if vg is None else float(np.mean(vg[inside])),
            "settled_ns": float(ends[index] * 1e9),
            "drift_ppm":  float(drifts[np.argmax(np.abs(drifts))]),
            "index":      int(index),
            "windows":    [float(f) for f in frequencies]}


# ---------------------------------------------------------------------------
# Settled runs
# ---------------------------------------------------------------------------

def corner_name(corner):
    """Name of a corner given as the dict of spice.corner(), checked."""
    if not isinstance(corner, dict) or not isinstance(corner.get("name"), str):
        raise ValueError(f"corner must be a dict with a name, not {corner!r}")
    for key in ("vdd", "temp"):
        value = corner.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"corner {corner['name']!r} has no usable {key}")
    return corner["name"]


_cache = {}
RUN_LOG = []


def band_points(name, band):
    """Settled frequency of every code read so far in a band at a corner, from the dco deck."""
    return {key[2]: reading["f_hz"] for key, reading in _cache.items() if len(key) == 3 and key[:2] == (name, band)}


def _cpu_seconds():
    usage = os.times()
    return usage.children_user + usage.children_system


def _deck(code, band, name, f_guess_hz, windows, start, klu=False, grouped=False, folded=None):
    stop_ns = SKIP_NS + run_length_ns(windows, f_guess_hz)
    return dco.dco_deck(code, band, name, dco._netlist(), stop_ns, start=start,
                        vring_guess=dco._guess_vring(code, name), record="wave.txt", max_step_ps=MAX_STEP_PS,
                        klu=klu, grouped=grouped, folded=folded)


def drop_repeated_row(lines):
    """Lines of a record without the trailing rows where ngspice wrote the stop time again.

    A last row is dropped only where its time and every voltage equal the
    row's before it, and this repeats while it holds: a band 3 floor run at
    ss_125c wrote its stop time three times. A branch current may differ
    there (by 0.5 % in i(vdd) at tt_25c), since ngspice solves the stop point
    again. Any other repeated time is left for the reader to refuse.
    """
    rows = [line for line in lines if line.strip()]
    if len(rows) < 3:
        return rows
    header = rows[0].split()
    try:
        float(header[0])
        header = None
    except ValueError:
        pass
    if header is None or len(rows) < 4:
        return rows
    currents = [name.lower().startswith("i(") or name.lower().endswith("#branch") for name in header]
    while len(rows) >= 4:
        try:
            last, before = [float(x) for x in rows[-1].split()], [float(x) for x in rows[-2].split()]
        except ValueError:
            return rows
        if len(last) != len(header) or len(before) != len(header):
            return rows
        if not all(a == b or current for a, b, current in zip(last, before, currents)):
            return rows
        rows = rows[:-1]
    return rows


def _record(workdir, run):
    path = Path(workdir) / f"{run}.txt"
    if not path.is_file():
        raise measure.MeasurementError(f"no wrdata file {path}")
    rows = path.read_text().splitlines()
    kept = drop_repeated_row(rows)
    if len(kept) < len([line for line in rows if line.strip()]):
        path = path.with_name(f"{run}.trimmed.txt")
        path.write_text("\n".join(kept) + "\n")
    time, values = measure.read_wrdata(path)
    for name in ("dph", "v(vring)"):
        if name not in values:
            raise measure.MeasurementError(f"{run}.txt holds no {name}")
    return time, values


def _supply(values, run):
    for name in ("i(vdd)", "vdd#branch"):
        if name in values:
            return values[name]
    raise measure.MeasurementError(f"{run}.txt holds no supply current")


def settled_frequency(corner, workdir, band, code, tail_windows=0, f_guess_hz=None, deck=None, tag="",
                      first_windows=FIRST_WINDOWS, grouped=False, folded=None):
    """Settled frequency, VRING and drop at one band and code.

    The run is sized for first_windows windows after the start. A run that has
    not settled in them is repeated with twice the windows, up to MAX_WINDOWS,
    and then the point is refused. Another bench can pass its own deck as
    deck(stop_ns, start, record), which must write dph, v(vring) and i(vdd)
    with wrdata to the file record; its readings are kept apart under tag.
    grouped gives identical DCR lines one driver and one cell (dco.driver_groups),
    and folded=False keeps their cells as drawn.
    """
    name = corner_name(corner)
    if band not in range(dco.BANDS):
        raise ValueError(f"band {band} outside 0..{dco.BANDS - 1}")
    dco.split_code(code)
    if deck is not None and not tag:
        raise ValueError("a bench's own deck needs a tag")
    key = (name, band, code) if not tag else (name, band, code, tag)
    if key in _cache and len(_cache[key]["windows"]) - 1 - _cache[key]["index"] >= tail_windows:
        return _cache[key]

    # The kick starts every ring node at its mid-level, so the held band
    # plates start near their running mean. A start with forced nodes left
    # them 0.3 V off, and their 5 ns relaxation moved the frequency by 100 ppm
    # a nanosecond. The forced start is the fallback where the operating point
    # fails.
    guess = f_guess_hz or _guess_hz(name, band, code)
    windows = first_windows + tail_windows
    start = "run"
    while True:
        run = f"settle_{name}_b{band}_c{code}_w{windows}" + (f"_{tag}" if tag else "")
        started = _cpu_seconds()
        try:
            if deck is None:
                dco.run_deck(lambda klu: _deck(code, band, name, guess, windows, start, klu, grouped, folded).replace(
                    "wave.txt", f"{run}.txt"), workdir, run)
            else:
                spice.run(deck(SKIP_NS + run_length_ns(windows, guess), start, f"{run}.txt"), workdir, run)
        except spice.SimulationError:
            RUN_LOG.append((run, _cpu_seconds() - started))
            log = Path(workdir) / f"{run}.log"
            if start == "run" and log.exists() and "op failed" in log.read_text(errors="replace"):
                start = "edge"
                continue
            raise
        RUN_LOG.append((run, _cpu_seconds() - started))
        time, values = _record(workdir, run)
        try:
            reading = settled_reading(time, values["dph"], values["v(vring)"], tail_windows=tail_windows,
                                      skip_s=SKIP_NS * 1e-9, supply_a=_supply(values, run),
                                      vg=values.get("v(vg)"))
        except NotSettled:
            if windows >= MAX_WINDOWS:
                raise
            windows = min(2 * windows, MAX_WINDOWS)
            continue
        break
    vdd = spice.corner(name)["vdd"]
    reading.update(band=band, code=code, drop_v=vdd - reading["vring_v"], power_mw=reading["supply_a"] * vdd * 1e3)
    _cache[key] = reading
    return reading


def run_length_ns(windows, f_hz, window_ns=WINDOW_NS, skip_rises=SKIP_RISES):
    """Time that holds the skipped rises and the given windows of whole periods, with two periods spare.

    A window rounds to whole periods, so each is sized to the next whole period.
    """
    if not f_hz > 0 or windows < 1:
        raise ValueError(f"{windows} windows at {f_hz} Hz")
    period_ns = 1e9 / f_hz
    return (skip_rises + windows * math.ceil(window_ns / period_ns) + 2) * period_ns


def step_guard_ns(before, after):
    """Wait after a code step, by the widest kind of DCR line it switches."""
    (row_a, column_a, _), (row_b, column_b, _) = dco.split_code(before), dco.split_code(after)
    if row_a != row_b:
        return ROW_GUARD_NS
    if column_a != column_b:
        return COLUMN_GUARD_NS
    return FINE_GUARD_NS


def schedule_times(codes, f_hz, first_windows=FIRST_WINDOWS, step_windows=STEP_WINDOWS):
    """Start of every code's segment and its guard in ns, and the stop time, for codes stepped in one run.

    f_hz gives each code's expected frequency (one value for all), which sizes its segment.
    """
    if len(codes) < 1:
        raise ValueError("a schedule needs at least one code")
    guesses = list(f_hz) if isinstance(f_hz, (list, tuple)) else [f_hz] * len(codes)
    if len(guesses) != len(codes):
        raise ValueError(f"{len(guesses)} frequencies for {len(codes)} codes")
    starts, guards = [0.0], [0.0]
    stop = SKIP_NS + run_length_ns(first_windows, guesses[0])
    for before, after, guess in zip(codes, codes[1:], guesses[1:]):
        guard = step_guard_ns(before, after)
        starts.append(stop)
        guards.append(guard)
        stop += guard + run_length_ns(step_windows, guess, STEP_WINDOW_NS, skip_rises=0)
    return starts, guards, stop


def segment_readings(time, dph, vring, starts, guards, stop, supply_a=None, strict=True, vg=None):
    """Settled reading of every segment of a stepped run.

    A segment that has not settled raises, or with strict=False reads None.
    """
    time, dph = measure.as_waveform(time, dph)
    if not len(starts) == len(guards) >= 1:
        raise ValueError(f"{len(starts)} segment starts for {len(guards)} guards")
    readings = []
    bounds = list(starts[1:]) + [stop]
    for index, (begin, guard, end) in enumerate(zip(starts, guards, bounds)):
        if not end > begin + guard:
            raise ValueError(f"segment {index} from {begin} to {end} ns is shorter than its guard")
        inside = (time >= (begin + guard) * 1e-9) & (time <= end * 1e-9)
        if np.count_nonzero(inside) < 2:
            raise measure.MeasurementError(f"segment {index} from {begin} to {end} ns holds no data")
        try:
            readings.append(settled_reading(
                time[inside], dph[inside], np.asarray(vring)[inside],
                window_s=(STEP_WINDOW_NS if index else WINDOW_NS) * 1e-9,
                skip_s=0.0 if index else SKIP_NS * 1e-9, skip_rises=SKIP_RISES if index == 0 else 0,
                supply_a=None if supply_a is None else np.asarray(supply_a)[inside],
                vg=None if vg is None else np.asarray(vg)[inside]))
        except NotSettled as error:
            if strict:
                raise NotSettled(f"segment {index} from {begin:g} ns: {error}") from None
            readings.append(None)
    return readings


def settled_codes(corner, workdir, band, codes, first_windows=FIRST_WINDOWS, step_windows=STEP_WINDOWS,
                  strict=True, f_guess_hz=None, max_step_ps=MAX_STEP_PS, grouped=False):
    """Settled readings of several codes of one band, stepped in one run.

    The first code settles from the start and each later one from the step
    before it, which is far smaller than a start. A code may come back later
    in the run, so that a drift common to its neighbours cancels in their
    mean. A segment that has not settled makes the run repeat once with twice
    the windows a segment, or with strict=False reads None, which suits a
    search that only needs a guide. f_guess_hz sizes the first code's
    segment where a caller knows its frequency better than the band's
    readings do. Readings at another step than MAX_STEP_PS are not kept for
    other callers. grouped gives identical DCR lines one driver and one cell.
    """
    name = corner_name(corner)
    if band not in range(dco.BANDS):
        raise ValueError(f"band {band} outside 0..{dco.BANDS - 1}")
    codes = list(codes)
    for code in codes:
        dco.split_code(code)
    if any(a == b for a, b in zip(codes, codes[1:])):
        raise ValueError(f"a code follows itself in {codes}")
    for attempt in range(2):
        guesses = [f_guess_hz if f_guess_hz and not attempt and not index else _guess_hz(name, band, code)
                   for index, code in enumerate(codes)]
        starts, guards, stop = schedule_times(codes, guesses, first_windows, step_windows)
        run = f"steps_{name}_b{band}_c{codes[0]}_n{len(codes)}_w{step_windows}"
        if max_step_ps != MAX_STEP_PS:
            run += f"_s{max_step_ps:g}"
        vring = dco._guess_vring(codes[0], name)

        def deck(klu):
            return dco.dco_deck(codes[0], band, name, dco._netlist(), stop, start="run", vring_guess=vring,
                                record=f"{run}.txt", max_step_ps=max_step_ps, schedule=list(zip(starts, codes)),
                                klu=klu, grouped=grouped)
        started = _cpu_seconds()
        try:
            dco.run_deck(deck, workdir, run)
        finally:
            RUN_LOG.append((run, _cpu_seconds() - started))
        time, values = _record(workdir, run)
        try:
            readings = segment_readings(time, values["dph"], values["v(vring)"], starts, guards, stop,
                                        supply_a=_supply(values, run), strict=strict, vg=values.get("v(vg)"))
            break
        except NotSettled:
            if attempt:
                raise
            first_windows *= 2
            step_windows *= 2
    vdd = spice.corner(name)["vdd"]
    for code, reading in zip(codes, readings):
        if reading is None:
            continue
        reading.update(band=band, code=code, drop_v=vdd - reading["vring_v"],
                       power_mw=reading["supply_a"] * vdd * 1e3)
        if max_step_ps == MAX_STEP_PS:
            _cache.setdefault((name, band, code), reading)
    return readings


def _guess_hz(name, band, code):
    """Frequency of a code from settled points of the band, else the dco bench's guess."""
    known = band_points(name, band)
    if len(known) >= 2:
        return _model_frequency(known, code)
    if known:
        return next(iter(known.values()))
    return dco._guess_ghz(code, band, name) / dco.GUESS_SHARE * 1e9


# ---------------------------------------------------------------------------
# Code search
# ---------------------------------------------------------------------------

def _model_frequency(points, code, base=BASE_CODES):
    """Frequency at a code, linear in log f against log(code + base) between the nearest points."""
    ordered = sorted(points.items())
    x = np.log(np.array([c for c, _ in ordered]) + base)
    y = np.log(np.array([f for _, f in ordered]))
    target = math.log(code + base)
    index = int(np.clip(np.searchsorted(x, target), 1, len(x) - 1))
    slope = (y[index] - y[index - 1]) / (x[index] - x[index - 1])
    return float(math.exp(y[index - 1] + slope * (target - x[index - 1])))


def ceiling_code(drops, drop_min=DROP_MIN_V, base=BASE_CODES):
    """Highest code whose DCR drop stays at or above drop_min, from measured (code: drop) points.

    The drop falls with the code, so the code is interpolated in log(code + base)
    between the points either side of drop_min.
    """
    ordered = sorted(drops.items())
    if len(ordered) < 2:
        raise ValueError("the ceiling needs two measured codes")
    for (code_a, drop_a), (code_b, drop_b) in zip(ordered, ordered[1:]):
        if not drop_a > drop_b:
            raise SearchError(f"drop does not fall from code {code_a} to {code_b}")
    if ordered[-1][1] >= drop_min:
        return ordered[-1][0]
    if ordered[0][1] < drop_min:
        raise SearchError(f"the drop is under {drop_min} V from code {ordered[0][0]}")
    for (code_a, drop_a), (code_b, drop_b) in zip(ordered, ordered[1:]):
        if drop_a >= drop_min > drop_b:
            x_a, x_b = math.log(code_a + base), math.log(code_b + base)
            x = x_a + (drop_a - drop_min) / (drop_a - drop_b) * (x_b - x_a)
            return int(math.floor(math.exp(x) - base))
    raise SearchError("no pair brackets the drop")


def band_ceiling(corner, workdir, band, first=CODE_MAX, runs=5):
    """Highest code of a band that keeps the DCR drop at or above DROP_MIN_V, with its reading.

    A code within DROP_SPARE_V above the limit is taken as the ceiling, since
    the next codes up would move the drop by less than the spare.
    """
    key = (corner_name(corner), band)
    if key in _ceilings:
        return _ceilings[key], settled_frequency(corner, workdir, band, _ceilings[key])
    code, reading = _band_ceiling(corner, workdir, band, first, runs)
    _ceilings[key] = code
    return code, reading


_ceilings = {}


def _band_ceiling(corner, workdir, band, first, runs):
    drops = {}
    code = first
    for _ in range(runs):
        reading = settled_frequency(corner, workdir, band, code)
        drops[code] = reading["drop_v"]
        if reading["drop_v"] >= DROP_MIN_V and (code == CODE_MAX or reading["drop_v"] < DROP_MIN_V + DROP_SPARE_V):
            return code, reading
        near = [c for c in drops if drops[c] >= DROP_MIN_V]
        if len(drops) == 1 or not any(drops[c] < DROP_MIN_V for c in drops):
            step = 512 if reading["drop_v"] >= DROP_MIN_V else -max(code // 4, 256)
            code = min(max(code + step, 0), CODE_MAX)
            continue
        found = ceiling_code(drops)
        if near and found - max(near) <= FINES:
            break
        code = found
    near = [c for c in drops if drops[c] >= DROP_MIN_V]
    if not near:
        raise SearchError(f"no code of band {band} keeps a {DROP_MIN_V} V drop: {drops}")
    return max(near), settled_frequency(corner, workdir, band, max(near))


def column_partner(code):
    """The far end of a code's column, four to seven fine codes away, reached by fine lines alone."""
    dco.split_code(code)
    first = code - code % 8
    return first + FINES if code % 8 < 4 else first


def slope_hz(points, code, least=4):
    """Hz a code between a code and its nearest other reading at least least codes away."""
    others = [c for c in points if abs(c - code) >= least]
    if code not in points or not others:
        raise SearchError(f"no reading {least} or more codes from code {code}")
    other = min(others, key=lambda c: (abs(c - code), c))
    return (points[other] - points[code]) / (other - code)


def secant_code(points, f_target_hz, k_hz):
    """Next code from the reading nearest the target, moved by the gain k_hz a code."""
    if not k_hz > 0:
        raise SearchError(f"DCO gain {k_hz} Hz a code does not rise")
    best = min(points, key=lambda c: abs(points[c] / f_target_hz - 1))
    code = best + (f_target_hz - points[best]) / k_hz
    return int(min(max(round(code), 0), CODE_MAX))


def lock_estimate(corner, workdir, f_target_hz, band=None):
    """Band, code, gain and ceilings that the static estimate gives for a target, kept per corner."""
    from bench import estimate
    key = (corner_name(corner), f_target_hz, band)
    if key not in _estimates:
        _estimates[key] = estimate.lock_estimate(key[0], Path(workdir) / "estimate", f_target_hz, band=band)
    return _estimates[key]


_estimates = {}


def ceiling_of(guess, band):
    """A band's ceiling code from an estimate, given as a code or as a dict holding one."""
    ceiling = (guess.get("ceilings") or {}).get(band)
    if isinstance(ceiling, dict):
        ceiling = ceiling.get("code_int", ceiling.get("code"))
    return None if ceiling is None else int(ceiling)


def lock_code(corner, workdir, f_target_hz=5.0e9, band=None, estimate=None, runs=LOCK_RUNS, grouped=False):
    """Band and code whose settled frequency is nearest the target, refused beyond 1000 ppm.

    The static estimate gives the band, the first code and the gain. Each run
    reads one code, the next moved by the estimate's gain and then by the
    settled slope of the readings. The gain returned is settled, so a lock
    code with no reading four codes away gets one at the far end of its
    column. estimate may be passed as a dict with band, code, kdco_hz and
    ceilings, as lock_estimate() returns it. grouped gives identical DCR
    lines one driver and one cell (dco.driver_groups, dco.folded_blocks).
    """
    name = corner_name(corner)
    if isinstance(f_target_hz, bool) or not isinstance(f_target_hz, (int, float)) or not f_target_hz > 0:
        raise ValueError(f"target {f_target_hz!r} Hz")
    workdir = Path(workdir)
    guess = estimate if estimate is not None else lock_estimate(corner, workdir, f_target_hz, band)
    for key in ("band", "code", "kdco_hz"):
        if key not in guess:
            raise SearchError(f"the estimate has no {key}")
    if band is None:
        band = guess["band"]
    elif band != guess["band"]:
        raise SearchError(f"the estimate places {f_target_hz / 1e9:.4f} GHz in band {guess['band']}, not {band}")
    if not guess["kdco_hz"] > 0:
        raise SearchError(f"estimated DCO gain {guess['kdco_hz']} Hz a code")

    # The first run is sized for GUESS_SHARE of the target, because the
    # bench's guess for a band without readings sits about 25 % low, which
    # made that run 40 % longer at ss_m40c.
    def read(code):
        guess = GUESS_SHARE * f_target_hz if not points else None
        readings[code] = settled_codes(corner, workdir, band, [code], first_windows=SEARCH_WINDOWS,
                                       f_guess_hz=guess, grouped=grouped)[0]
        points[code] = readings[code]["f_hz"]

    # estimate's code, then secant runs on the estimate's gain until two
    # readings give a settled one
    readings, points = {}, {}
    code = int(min(max(round(guess["code"]), 0), CODE_MAX))
    k_hz = GAIN_SHARE * guess["kdco_hz"]
    read(code)
    for _ in range(runs - 1):
        best = min(points, key=lambda c: abs(points[c] / f_target_hz - 1))
        if abs(points[best] / f_target_hz - 1) * 1e6 <= AIM_PPM:
            break
        code = secant_code(points, f_target_hz, k_hz)
        if code in points:
            break
        read(code)
        try:
            k_hz = slope_hz(points, code)
        except SearchError:
            pass

    # a lock code with no reading four codes away gets the far end of its column
    best = min(points, key=lambda c: abs(points[c] / f_target_hz - 1))
    if not any(abs(c - best) >= 4 for c in points):
        read(column_partner(best))

    best = min(points, key=lambda c: abs(points[c] / f_target_hz - 1))
    error = (points[best] / f_target_hz - 1) * 1e6
    if abs(error) > TOLERANCE_PPM:
        raise SearchError(f"best code {best} is {error:+.0f} ppm from {f_target_hz / 1e9:.4f} GHz"
                          f" after {len(points)} settled readings")
    reading = readings[best]
    return {"corner":     name,
            "band":       band,
            "code":       best,
            "f_hz":       reading["f_hz"],
            "error_ppm":  error,
            "kdco_hz":    slope_hz(points, best),
            "drift_ppm":  reading["drift_ppm"],
            "vring_v":    reading["vring_v"],
            "vg_v":       reading.get("vg_v"),
            "drop_v":     reading["drop_v"],
            "power_mw":   reading["power_mw"],
            "ceiling":    ceiling_of(guess, band),
            "settled_ns": reading["settled_ns"],
            "estimate_code": float(guess["code"]),
            "readings":   len(points)}


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Settled lock code of the DCO at one corner.")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--target-ghz", type=float, default=5.0)
    parser.add_argument("--band", type=int, default=None)
    parser.add_argument("--workdir", type=Path, default=None)
    args = parser.parse_args(argv)
    name = args.corner or os.environ.get("SIGNOFF_CORNER") or "tt_25c"
    workdir = args.workdir or Path(os.environ.get("SIGNOFF_DIR") or f"build/settle/{name}")
    result = lock_code(spice.corner(name), workdir, args.target_ghz * 1e9, args.band)
    print(json.dumps(result, indent=1))
    print(f"settle_runs = {len(RUN_LOG)}")
    print(f"settle_cpu_s = {sum(spent for _, spent in RUN_LOG):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
