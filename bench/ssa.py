#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# ssa.py    SSA gain, replica match and start
# ---------------------------------------------------------------------------
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import spice  # noqa: E402
from model import measure as waveform  # noqa: E402
from model.registers import SSA_WAIT_CYCLES  # noqa: E402

HERE          = Path(__file__).resolve().parent
AC_DECK       = HERE / "ssa.sp"
START_DECK    = HERE / "ssa_start.sp"
OP_DECK       = HERE / "ssa_op.sp"
BLOCKS        = ("ssa", "shunt", "dcr")
KIT_CELLS     = ("INVx1_ASAP7_75t_R", "BUFx2_ASAP7_75t_R")

T_REF         = 3.2e-9
GAIN          = 2.0
BAND_HZ       = (1e3, 10e6)
MATCH_HZ      = 1e6

# Rows at the ends and middle of the lock codes over the corners (rows 11
# to 27), and a drop of 0.2 V, within the lock drops of 0.18 to 0.24 V.
ROWS          = (11, 19, 27)
DROP_V        = 0.2

# The supply ramps in 1 us and en rises as it reaches VDD, the earliest the
# logic can raise it, which leaves the precharge the least time.
RAMP_S        = 1e-6
SETTLE_BAND_V = 1e-3
AFTER_WAIT_S  = 0.5e-6


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------

def read_ac_record(path, names):
    """Frequency and complex vectors of a wrdata record of an AC run."""
    path = Path(path)
    if not path.is_file():
        raise waveform.MeasurementError(f"no record {path}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 2:
        raise waveform.MeasurementError(f"{path.name} holds no data")
    header, rows = rows[0], rows[1:]
    expected = [word for name in names for word in ("frequency", name, name)]
    if header != expected:
        raise waveform.MeasurementError(f"{path.name} has columns {header}, not {expected}")
    if any(len(row) != len(header) for row in rows):
        raise waveform.MeasurementError(f"{path.name} has a row of the wrong width")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise waveform.MeasurementError(f"{path.name} holds a non-numeric entry: {error}") from None
    frequency = waveform.as_increasing(data[:, 0], f"frequency in {path.name}", minimum=2)
    for column in range(3, data.shape[1], 3):
        if not np.array_equal(data[:, column], frequency):
            raise waveform.MeasurementError(f"{path.name} frequency column {column + 1} differs from column 1")
    return frequency, {name: data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k, name in enumerate(names)}


def gain_error_pct(frequency, gain, band=BAND_HZ, target=GAIN):
    """Gain error of largest magnitude inside the band, in % of the target, with its sign."""
    frequency = waveform.as_increasing(frequency, "frequency", minimum=1)
    gain = np.abs(np.asarray(gain, dtype=complex))
    if gain.shape != frequency.shape:
        raise waveform.MeasurementError(f"{gain.size} gains for {frequency.size} frequencies")
    if not np.all(np.isfinite(gain)):
        raise waveform.MeasurementError("a gain is not finite")
    low, high = band
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if not inside.any() or frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise waveform.MeasurementError(f"the record from {frequency[0]:g} to {frequency[-1]:g} Hz"
                                        f" does not cover {low:g} to {high:g} Hz")
    errors = (gain[inside] / target - 1) * 100
    return float(errors[np.argmax(np.abs(errors))])


def worst_signed(values):
    """The value of largest magnitude, keeping its sign."""
    values = list(values)
    if not values:
        raise ValueError("no values to judge")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"bad value {value!r}")
    return max(values, key=abs)


def settle_time(time, value, t_start, target, band):
    """Time from t_start until value last leaves target +/- band.

    A value still outside the band at the end of the record has not settled
    within it, and gives None.
    """
    time, value = waveform.as_waveform(time, value)
    if not band > 0 or not math.isfinite(target):
        raise ValueError(f"target {target} and band {band}")
    if not time[0] <= t_start < time[-1]:
        raise waveform.MeasurementError(f"start {t_start} s outside the record")
    after = time >= t_start
    outside = np.abs(value - target) > band
    if outside[-1]:
        return None
    late = np.flatnonzero(after & outside)
    if not late.size:
        return 0.0
    last = late[-1]

    # the crossing back into the band, between the last sample out and the next
    edge = target + math.copysign(band, value[last] - target)
    fraction = (edge - value[last]) / (value[last + 1] - value[last])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - t_start)


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

PARAM = re.compile(r"^(\.param\s+)(\w+)(\s*=\s*)(\S+)(.*)$", re.M)


def set_params(deck, values):
    """The deck with its .param lines set to values; an unknown name raises."""
    found = set()

    def replace(match):
        name = match.group(2)
        if name not in values:
            return match.group(0)
        found.add(name)
        return f"{match.group(1)}{name}{match.group(3)}{values[name]:g}{match.group(5)}"

    text = PARAM.sub(replace, deck)
    missing = set(values) - found
    if missing:
        raise KeyError(f"no .param {', '.join(sorted(missing))} in the deck")
    return text


def prepare(workdir, corner):
    """Write the corner's header and the cells beside the decks."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "header.spice").write_text(spice.header(corner))
    (workdir / "cells.spice").write_text(spice.netlist(BLOCKS, KIT_CELLS))


def run(deck_path, workdir, name, values):
    """Run a deck with the solver options of a deck that holds the SSA, and once more from gmin stepping after a solver failure.

    From ngspice's own start the operating point of the shunt decks failed at
    ss_m40c or ff_m40c by row, with the degenerated units, while gmin stepping
    from the outset found it.
    """
    deck = spice.with_ssa_options(set_params(Path(deck_path).read_text(), values))
    log = spice.run_or_from_gmin(deck, workdir, name)
    return spice.figures(log)


def require(values, names, run_name):
    missing = [n for n in names if n not in values or not math.isfinite(values[n])]
    if missing:
        raise spice.SimulationError(f"{run_name}: missing figures {', '.join(missing)}")
    return {n: values[n] for n in names}


def nodeset_lines(levels, instance="xssa", per_line=6):
    """.nodeset lines for the named levels of one instance's internal nodes."""
    prefix = instance + "."
    items = sorted((name, value) for name, value in levels.items() if name.startswith(prefix))
    if not items:
        raise spice.SimulationError(f"no levels of {instance} to start from")
    for name, value in items:
        if not math.isfinite(value):
            raise spice.SimulationError(f"level {name} is {value}")
    words = [f"v({name})={value:.6f}" for name, value in items]
    return [".nodeset " + " ".join(words[k:k + per_line]) for k in range(0, len(words), per_line)]


def start_levels(workdir):
    """Run the SSA alone and write its levels as the AC deck's nodeset."""
    levels = run(OP_DECK, workdir, "ssa_op", {})
    lines = nodeset_lines(levels)
    (Path(workdir) / "nodeset.spice").write_text("* levels of ssa_op.sp, written by bench/ssa.py\n" + "\n".join(lines) + "\n")
    return levels


def cpu_seconds():
    usage = os.times()
    return usage.children_user + usage.children_system


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

AC_FIGURES = ("vg_v", "p_v", "vgi_v", "cmp_v", "dy_v", "i_ssa_a", "gain_1k", "gain_1m", "gain_10m", "match_1m",
              "unit_match_1m")


def ripple(corner, workdir, rows=ROWS):
    """Gain error over the band and match at each row, and the levels and gains at the last."""
    results, gains, matches = {}, [], []
    for row in rows:
        name = f"ssa_ac_row{row}"
        figures = require(run(AC_DECK, workdir, name, {"row": row, "drop": DROP_V}), AC_FIGURES, name)
        frequency, vectors = read_ac_record(Path(workdir) / "ssa_ac.txt", ("v(vg)", "i(vrs)", "i(vrd)"))
        error = gain_error_pct(frequency, vectors["v(vg)"])
        gains.append(error)
        matches.append((figures["match_1m"] - 1) * 100)
        results[f"row{row}_gain_error_pct"] = error
        results[f"row{row}_match"] = figures["match_1m"]
    results["gain_error_pct"] = worst_signed(gains)
    results["match_error_pct"] = worst_signed(matches)
    results["unit_match"] = figures["unit_match_1m"]
    for key in ("gain_1k", "gain_1m", "gain_10m", "vg_v", "p_v", "vgi_v", "cmp_v", "dy_v"):
        results[key] = figures[key]
    results["i_ssa_ua"] = figures["i_ssa_a"] * 1e6
    results["p_ssa_uw"] = figures["i_ssa_a"] * spice.corner(corner)["vdd"] * 1e6
    return results


def start(corner, workdir, vg_final):
    """Settling of vg after en rises at the end of a supply ramp, against the logic's wait."""
    wait = SSA_WAIT_CYCLES * T_REF
    t_en, t_stop = RAMP_S, RAMP_S + wait + AFTER_WAIT_S
    name = "ssa_start"
    values = {"drop": DROP_V, "t_ramp": RAMP_S, "t_en": t_en, "t_stop": t_stop}
    figures = require(run(START_DECK, workdir, name, values), ("vg_end_v", "p_end_v", "vdd_v"), name)
    time, vectors = waveform.read_wrdata(Path(workdir) / "ssa_start.txt", ["v(vg)", "v(en)"])
    if time[-1] < t_stop * (1 - 1e-6):
        raise waveform.MeasurementError(f"the start record ends at {time[-1] * 1e6:.3f} us, not {t_stop * 1e6:.3f}")
    rises = waveform.crossings(time, vectors["v(en)"], 0.5 * figures["vdd_v"], "rising")
    settle = settle_time(time, vectors["v(vg)"], rises[0], vg_final, SETTLE_BAND_V)
    results = settle_figures(settle, wait, time[-1] - rises[0])
    results["start_offset_mv"] = (figures["vg_end_v"] - vg_final) * 1e3
    results["start_p_v"] = figures["p_end_v"]
    return results


def settle_figures(settle, wait, record):
    """Settling time against the logic's wait.

    A vg that has not settled by the end of the record is given the
    record's length after the enable, a lower bound, which the record makes
    longer than the wait, and is flagged by settled = 0.
    """
    if not wait > 0 or not record > wait:
        raise ValueError(f"a record of {record} s after the enable must outlast the wait of {wait} s")
    if settle is not None and not 0 <= settle <= record:
        raise ValueError(f"settling time {settle} s outside the record of {record} s")
    bound = record if settle is None else settle
    return {"settle_us": bound * 1e6, "wait_us": wait * 1e6, "settle_ratio": bound / wait,
            "settled": 0 if settle is None else 1}


def measure(corner, workdir):
    prepare(workdir, corner)
    start_levels(workdir)
    results = ripple(corner, workdir)
    results.update(start(corner, workdir, results["vg_v"]))
    results["cpu_s"] = cpu_seconds()
    return results


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="SSA ripple gain, replica match and start from a supply ramp")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_25c"))
    parser.add_argument("--workdir", default=None)
    args = parser.parse_args(argv)
    workdir = Path(args.workdir or os.environ.get("SIGNOFF_DIR") or f"/tmp/kavrel/ssa/{args.corner}")
    try:
        results = measure(args.corner, workdir)
    except (spice.SimulationError, waveform.MeasurementError, ValueError, KeyError, OSError) as error:
        print(f"ssa bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
