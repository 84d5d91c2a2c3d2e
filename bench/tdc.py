#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# tdc.py    TDC thresholds by bisection on the tdc deck
# ---------------------------------------------------------------------------
import argparse
import os
import re
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import spice  # noqa: E402

DECK         = spice.ROOT / "bench" / "tdc.sp"
BITS         = 7

# run settings of the loop deck, and its step where the 4 ps deck stops
STEP_PS      = 4.0
FALLBACK_PS  = 2.0
OPTIONS      = "abstol=1e-10 klu"
MAX_TESTS    = 8

# Bisection. Test slot k of a run is parity A when k is odd and B when even,
# because the divider's first outq flop toggles every cycle and its clock
# load moves the div edge's shape. The central thresholds are taken at A,
# the centre also at B, and the outer ones at B.
HALF_WIDTH_PS = 0.8
FINE_PS       = 0.05
COARSE_PS     = 0.2
MAX_WIDENINGS = 3
MAX_RUNS      = 12
CENTRAL       = ((3, "A"), (4, "A"), (5, "A"), (4, "B"))
OUTER         = ((1, "B"), (2, "A"), (6, "B"), (7, "B"))

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class TdcBenchError(RuntimeError):
    pass


# ===========================================================================
# Deck
# ===========================================================================

def deck_text(template, errors_ps, taps=False, step_ps=STEP_PS, options=OPTIONS):
    """The tdc deck with its tests, phase errors, step and options set."""
    errors_ps = [float(e) for e in errors_ps]
    if not 1 <= len(errors_ps) <= MAX_TESTS:
        raise TdcBenchError(f"a run holds 1 to {MAX_TESTS} tests, not {len(errors_ps)}")
    if not all(np.isfinite(errors_ps)):
        raise TdcBenchError(f"phase errors must be finite, not {errors_ps}")
    if not (np.isfinite(step_ps) and step_ps > 0):
        raise TdcBenchError(f"maximum step {step_ps!r} is not a positive time")
    padded = errors_ps + [0.0] * (MAX_TESTS - len(errors_ps))
    values = {
        r"^\.param tests\s*=.*$":   f".param tests = {len(errors_ps)}",
        r"^\.param err1\s*=.*$":    ".param " + "  ".join(f"err{k + 1} = {e:.4f}p" for k, e in enumerate(padded)),
        r"^\.param taps\s*=.*$":    f".param taps    = {int(bool(taps))}",
        r"^\.param maxstep\s*=.*$": f".param maxstep = {step_ps:g}p",
        r"^\.options method=.*$":   f".options method=trap {options}".rstrip(),
    }
    text = template
    for pattern, line in values.items():
        text, count = re.subn(pattern, line, text, count=1, flags=re.M)
        if count != 1:
            raise TdcBenchError(f"the deck has no line matching {pattern!r}")
    return text


def read_tests(figures, tests, taps=False):
    """Pin phase error, seven bits and early of each test of one run's figures."""
    results = []
    for k in range(1, tests + 1):
        try:
            error = figures[f"error{k}"]
            code = figures[f"code{k}"]
            early = figures[f"early{k}"]
        except KeyError as missing:
            raise TdcBenchError(f"test {k} has no figure {missing}") from None
        entry = {"error_ps": error, "bits": code_bits(code), "early": int(early)}
        if early not in (0, 1):
            raise TdcBenchError(f"early of test {k} reads {early!r}")
        if taps:
            try:
                entry["taps_ps"] = np.array([figures[f"tap{10 * k + j}"] for j in range(BITS)])
            except KeyError as missing:
                raise TdcBenchError(f"test {k} has no tap figure {missing}") from None
        results.append(entry)
    return results


def code_bits(code):
    """tdc0 to tdc6 from the deck's code, bit k weighted 2**k."""
    if not (isinstance(code, (int, float, np.integer, np.floating)) and float(code).is_integer()
            and 0 <= code < 2 ** BITS):
        raise TdcBenchError(f"code {code!r} is not a whole number from 0 to {2 ** BITS - 1}")
    code = int(code)
    return np.array([(code >> k) & 1 for k in range(BITS)])


def is_thermometer(bits):
    """True when the ones fill tdc0 upwards with no gap."""
    bits = np.asarray(bits)
    if bits.shape != (BITS,) or not np.all((bits == 0) | (bits == 1)):
        raise TdcBenchError(f"seven 0/1 bits expected, not {bits!r}")
    ones = int(bits.sum())
    return bool(np.all(bits[:ones] == 1))


# ===========================================================================
# Bisection
# ===========================================================================

@dataclass
class Chain:
    """Bracket on one threshold at one parity, in source phase error (ps).

    A bit of 1 says the pin error was above the threshold, so the source
    error becomes the bracket's top; a 0 makes it the bottom.
    """
    threshold: int
    parity: str
    low: float
    high: float
    resolution: float
    seen: set = field(default_factory=set)
    widenings: int = 0
    tests: int = 0

    def __post_init__(self):
        if self.threshold not in range(1, BITS + 1):
            raise TdcBenchError(f"threshold {self.threshold!r} is not 1 to {BITS}")
        if self.parity not in ("A", "B"):
            raise TdcBenchError(f"parity {self.parity!r} is not A or B")
        if not (self.high > self.low and self.resolution > 0):
            raise TdcBenchError(f"bracket {self.low} to {self.high} or step {self.resolution} is empty")

    @property
    def midpoint(self):
        return (self.low + self.high) / 2

    @property
    def width(self):
        return self.high - self.low

    def update(self, error_ps, bit):
        if bit not in (0, 1):
            raise TdcBenchError(f"bit {bit!r} is not 0 or 1")
        if not self.low <= error_ps <= self.high:
            raise TdcBenchError(f"test at {error_ps} ps lies outside the bracket {self.low} to {self.high}")
        self.tests += 1
        self.seen.add(bit)
        if bit:
            self.high = error_ps
        else:
            self.low = error_ps

    @property
    def done(self):
        return self.width <= self.resolution + 1e-9 and self.seen == {0, 1}

    def widen(self, half_width):
        """Open the bracket past the side that never answered, keeping what is known."""
        if self.width > self.resolution + 1e-9 or self.seen == {0, 1}:
            return False
        if self.widenings >= MAX_WIDENINGS:
            raise TdcBenchError(f"threshold {self.threshold}{self.parity} lies beyond "
                                f"{MAX_WIDENINGS} widenings of its bracket")
        self.widenings += 1
        if 1 not in self.seen:
            self.high = self.low + 2 * half_width
        else:
            self.low = self.high - 2 * half_width
        return True


def schedule(chains):
    """Test slots for the chains still open: A chains on odd slots, B chains on even ones."""
    open_a = [c for c in chains if not c.done and c.parity == "A"]
    open_b = [c for c in chains if not c.done and c.parity == "B"]
    slots = []
    while open_a or open_b:
        slots.append(open_a.pop(0) if open_a else None)
        if not (open_a or open_b):
            break
        slots.append(open_b.pop(0) if open_b else None)
    if len(slots) > MAX_TESTS:
        raise TdcBenchError(f"{len(slots)} slots needed, a run holds {MAX_TESTS}")
    return slots


def slot_errors(slots, spare_ps):
    """Source phase error of each slot; an empty slot repeats a known point of its parity."""
    errors = []
    for k, chain in enumerate(slots):
        if chain is not None:
            errors.append(chain.midpoint)
        else:
            errors.append(spare_ps[k % 2])
    return errors


def parity_of(slot_index):
    """Parity of a zero-based slot."""
    return "A" if slot_index % 2 == 0 else "B"


# ===========================================================================
# Figures
# ===========================================================================

def skews(tests):
    """Median pin error less source error, per parity, from (source, pin, parity) triples."""
    result = {}
    for parity in ("A", "B"):
        values = [pin - source for source, pin, p in tests if p == parity]
        if not values:
            raise TdcBenchError(f"no test of parity {parity}")
        result[parity] = float(np.median(values))
    return result


def transfer_figures(thresholds):
    """Centre, mean LSB and central bins from thresholds keyed (index, parity) in pin ps.

    The mean LSB is (t7 - t1)/6 at parity B, the bins about the centre are
    taken at parity A, and the centre is the mean of t4 at both parities.
    Every threshold is returned at the mean of the parities, moved by half
    the split of t4.
    """
    needed = [(j, p) for j, p in CENTRAL + OUTER]
    missing = [key for key in needed if key not in thresholds]
    if missing:
        raise TdcBenchError(f"thresholds {missing} were not measured")
    values = {key: float(thresholds[key]) for key in needed}
    if not all(np.isfinite(list(values.values()))):
        raise TdcBenchError("a threshold is not finite")
    lsb = (values[7, "B"] - values[1, "B"]) / 6
    if not lsb > 0:
        raise TdcBenchError(f"thresholds 1 and 7 give a step of {lsb:.3f} ps")
    split = values[4, "B"] - values[4, "A"]
    centre = (values[4, "A"] + values[4, "B"]) / 2
    move = {"A": split / 2, "B": -split / 2}
    curve = {j: values[j, p] + move[p] for j, p in needed}
    ordered = np.array([curve[j] for j in range(1, BITS + 1)])
    if np.any(np.diff(ordered) <= 0):
        raise TdcBenchError(f"thresholds do not rise: {np.round(ordered, 3)}")
    bins = np.array([values[4, "A"] - values[3, "A"], values[5, "A"] - values[4, "A"]])
    errors = (bins / lsb - 1) * 100
    worst = errors[np.argmax(np.abs(errors))]
    return {"thresholds_ps": ordered, "lsb_ps": lsb, "centre_ps": centre, "centre_lsb": centre / lsb,
            "bins_ps": bins, "bin_errors_pct": errors, "bin_error_pct": float(worst),
            "parity_split_ps": split}


# ===========================================================================
# Runs
# ===========================================================================

def block_netlist():
    """The block; the deck holds its drivers and loads itself."""
    return spice.netlist(["pfd_tdc"])


def run_tests(workdir, name, errors_ps, taps=False, step_ps=STEP_PS, options=OPTIONS):
    """One run of the deck; its tests and figures."""
    text = deck_text(DECK.read_text(), errors_ps, taps, step_ps, options)
    log = spice.run(text, workdir, name)
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return read_tests(figures, len(errors_ps), taps), figures


def measure(corner_name, workdir, step_ps=STEP_PS, options=OPTIONS, netlist=None):
    """Bisect the thresholds at one corner; every figure of the bench."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "header.spice").write_text(spice.header(corner_name))
    (workdir / "cells.spice").write_text(netlist or block_netlist())
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    # probe: both parities at zero, with the taps as each threshold's first guess
    probe, figures = run_tests(workdir, "probe", [0.0, 0.0], taps=True, step_ps=step_ps, options=options)
    history = [(0.0, t["error_ps"], parity_of(k)) for k, t in enumerate(probe)]
    skew = skews(history)
    guesses = {p: probe[k]["taps_ps"] - skew[p] for k, p in enumerate("AB")}
    chains = []
    for j, p in CENTRAL + OUTER:
        resolution = FINE_PS if (j, p) in CENTRAL else COARSE_PS
        centre = guesses[p][j - 1]
        chains.append(Chain(j, p, centre - HALF_WIDTH_PS, centre + HALF_WIDTH_PS, resolution))
    checks = {"bubbles": 0, "early_errors": 0, "rail_error_mv": settled(figures, corner_name),
              "power_mw": run_figure(figures, "power_mw")}
    for k, t in enumerate(probe):
        tally(checks, t)
        for chain in chains:
            if chain.parity == parity_of(k) and chain.low <= 0.0 <= chain.high:
                chain.update(0.0, int(t["bits"][chain.threshold - 1]))

    # bisection runs
    runs = 1
    spare = {0: 0.0, 1: 0.0}
    while True:
        for chain in chains:
            chain.widen(HALF_WIDTH_PS)
        slots = schedule(chains)
        if not slots:
            break
        if runs >= MAX_RUNS:
            raise TdcBenchError(f"bisection still open after {MAX_RUNS} runs")
        errors = slot_errors(slots, spare)
        tests, figures = run_tests(workdir, f"bisect{runs}", errors, step_ps=step_ps, options=options)
        runs += 1
        checks["rail_error_mv"] = max(checks["rail_error_mv"], settled(figures, corner_name))
        for k, (chain, t) in enumerate(zip(slots, tests)):
            history.append((errors[k], t["error_ps"], parity_of(k)))
            tally(checks, t)
            if chain is not None:
                chain.update(errors[k], int(t["bits"][chain.threshold - 1]))
    cpu_s = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started

    skew = skews(history)
    thresholds = {(c.threshold, c.parity): c.midpoint + skew[c.parity] for c in chains}
    result = transfer_figures(thresholds)
    result.update(checks, cpu_s=cpu_s, runs=runs, tests=len(history), step_ps=step_ps,
                  skew_a_ps=skew["A"], skew_b_ps=skew["B"],
                  central_width_ps=max(c.width for c in chains if (c.threshold, c.parity) in CENTRAL))
    return result


def run_figure(figures, name):
    """A figure that every run of the deck prints."""
    if name not in figures or not np.isfinite(figures[name]):
        raise TdcBenchError(f"the run printed no {name}")
    return figures[name]


def settled(figures, corner_name, share=0.1):
    """The outputs' worst distance from a rail at the read, refused beyond a share of the supply."""
    rail_mv = run_figure(figures, "rail_error_mv")
    limit_mv = share * spice.corner(corner_name)["vdd"] * 1e3
    if rail_mv > limit_mv:
        raise TdcBenchError(f"an output sat {rail_mv:.1f} mV from its rail at the read, over {limit_mv:.0f} mV")
    return rail_mv


def tally(checks, test):
    """Count a test's bubbles and an early that disagrees with tdc3."""
    if not is_thermometer(test["bits"]):
        checks["bubbles"] += 1
    if test["early"] != 1 - test["bits"][3]:
        checks["early_errors"] += 1


def tdc_curve(corner_name, workdir, step_ps=STEP_PS, options=OPTIONS):
    """Seven thresholds (ps), the pin phase errors at which ones reaches 1 to 7."""
    return [float(t) for t in measure(corner_name, workdir, step_ps, options)["thresholds_ps"]]


def at_bench_step(run, step_ps=STEP_PS):
    """run(step_ps), and run(FALLBACK_PS) where the deck stops at step_ps; the result and its step."""
    steps = [step_ps] + ([FALLBACK_PS] if step_ps > FALLBACK_PS else [])
    for k, step in enumerate(steps):
        try:
            return run(step), step
        except spice.SimulationError as error:
            if k == len(steps) - 1:
                raise
            print(f"# the tdc deck stopped at a {step:g} ps step ({error}); run again at {steps[k + 1]:g} ps")


# ===========================================================================
# Main
# ===========================================================================

def main():
    parser = argparse.ArgumentParser(description="pfd_tdc thresholds by bisection")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_25c"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", "/tmp/kavrel/tdc"))
    parser.add_argument("--step-ps", type=float, default=STEP_PS,
                        help="maximum time step; a deck that stops is run again at 2 ps, as the loop bench does")
    args = parser.parse_args()

    workdir = Path(args.workdir)
    if not os.environ.get("SIGNOFF_DIR"):
        workdir = workdir / args.corner
    result, _ = at_bench_step(lambda step: measure(args.corner, workdir / f"step{step:g}", step_ps=step),
                              args.step_ps)
    for k, threshold in enumerate(result["thresholds_ps"]):
        print(f"threshold{k + 1}_ps = {threshold:.3f}")
    for name in ("centre_lsb", "bin_error_pct", "lsb_ps", "centre_ps", "parity_split_ps", "central_width_ps",
                 "bubbles", "early_errors", "rail_error_mv", "power_mw", "skew_a_ps", "skew_b_ps", "step_ps",
                 "runs", "tests", "cpu_s"):
        value = result[name]
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    for k, value in enumerate(result["bin_errors_pct"]):
        print(f"bin{k + 3}{k + 4}_error_pct = {value:.2f}")


if __name__ == "__main__":
    main()
