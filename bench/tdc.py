#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# tdc.py    PFD and Vernier TDC transfer bench
# ---------------------------------------------------------------------------
import argparse
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import spice  # noqa: E402

T_REF_PS     = 3200.0
EDGE_PS      = 20.0
DIV_HIGH_PS  = 200.0
WARMUP       = 2
FIRST_PS     = 400.0
SPAN_PS      = 24.0
FINE_PS      = 14.0
STEP_PS      = 0.5
COARSE_PS    = 2.0
SOURCE_OHMS  = 100
MAX_STEP_PS  = 2.0
OUTPUTS      = ["tdc0", "tdc1", "tdc2", "tdc3", "tdc4", "tdc5", "tdc6", "early"]
KIT_CELLS    = ["BUFx2_ASAP7_75t_R", "INVx1_ASAP7_75t_R"]


# ---------------------------------------------------------------------------
# Stimulus and deck
# ---------------------------------------------------------------------------

def sweep_steps(span_ps=SPAN_PS, step_ps=STEP_PS, fine_ps=None, coarse_ps=COARSE_PS):
    """Phase errors from -span to +span, ordered so that most bits toggle every cycle.

    Steps are step_ps apart within fine_ps of zero, which holds every threshold
    at the typical and fast corners, and coarse_ps apart beyond.
    """
    fine_ps = span_ps if fine_ps is None else min(fine_ps, span_ps)
    if not (step_ps > 0 and coarse_ps > 0 and span_ps > 0):
        raise ValueError("sweep steps and span must be positive")
    inner = int(round(fine_ps / step_ps))
    outer = int(round((span_ps - inner * step_ps) / coarse_ps))
    edge = inner * step_ps + coarse_ps * np.arange(1, outer + 1)
    values = np.concatenate([-edge[::-1], step_ps * np.arange(-inner, inner + 1), edge])
    count = values.size
    half = (count + 1) // 2
    order = []
    for i in range(half):
        order.append(values[i])
        if half + i < count:
            order.append(values[half + i])
    return np.array(order)


def pwl_clock(first_ps, period_ps, offsets_ps, high_ps, vdd_name="vdd"):
    """Rising edges at first + n*period + offset[n], each held high for high_ps."""
    points = ["0 0"]
    for n, offset in enumerate(offsets_ps):
        rise = first_ps + n * period_ps + offset
        fall = rise + high_ps
        points += [f"{rise:.4f}p 0", f"{rise + EDGE_PS:.4f}p {{{vdd_name}}}",
                   f"{fall:.4f}p {{{vdd_name}}}", f"{fall + EDGE_PS:.4f}p 0"]
    return "\n".join("+ " + p for p in points)


def deck(dt_ps, corner_name, netlist, wave_file="tdc_wave.txt", max_step_ps=MAX_STEP_PS, options="",
         source_ohms=SOURCE_OHMS, load_farads=0.0, input_farads=None):
    """Transfer deck: one reference cycle a step, plus warm-up and a closing edge.

    With input_farads the outputs carry that capacitance in place of the kit
    load cells, as the loop deck loads them with the logic's inputs.
    """
    offsets = [0.0] * WARMUP + list(dt_ps) + [0.0]
    cycles = len(offsets)
    stop = FIRST_PS + (cycles + 0.5) * T_REF_PS
    ref = pwl_clock(FIRST_PS, T_REF_PS, [0.0] * cycles, T_REF_PS / 2)
    div = pwl_clock(FIRST_PS, T_REF_PS, offsets, DIV_HIGH_PS)
    probes = " ".join(f"v({n})" for n in ["ref", "div"] + OUTPUTS)
    loads = "\n".join(f"Xload{k} vss vdd {name} load{k} INVx1_ASAP7_75t_R"
                      for k, name in enumerate(OUTPUTS))
    if input_farads is not None:
        if not input_farads > 0:
            raise ValueError(f"input load {input_farads!r} is not a positive capacitance")
        if load_farads:
            raise ValueError("an input load replaces the load cells, so it takes no load on them")
        loads = "\n".join(f"Cin{k} {name} vss {input_farads:g}" for k, name in enumerate(OUTPUTS))
    # A bare load output switches in about 2 ps at ff_m40c, and trap
    # integration failed on the step after such an edge at a 4 ps step.
    if load_farads:
        loads += "\n" + "\n".join(f"Cload{k} load{k} vss {load_farads:g}" for k in range(len(OUTPUTS)))
    # The loop deck drives its reference buffer straight from the source, and a
    # series resistor into a bare gate stalls trapezoidal integration at 4 ps.
    if source_ohms:
        sources = (f"Rref    refsrc  refin  {source_ohms}", f"Rdiv    divsrc  divin  {source_ohms}")
    else:
        sources = ("Vrefin  refin   refsrc  0", "Vdivin  divin   divsrc  0")
    wires = "\n".join(f"Cw{k} {name} vss {{cwire}}"
                      for k, name in enumerate(["refin", "divin", "ref", "div"] + OUTPUTS))
    return f"""* pfd_tdc transfer bench
{spice.header(corner_name)}
{netlist}

* supply
Vdd     vdd     0  {{vdd}}
Vss     vss     0  0

* reference through a kit buffer
Vref    refsrc  0  PWL(
{ref}
+ )
{sources[0]}
Xrefbuf vss vdd refin ref BUFx2_ASAP7_75t_R

* divided clock, a kit buffer standing in for the divider's output inverters
* and high for one 5 GHz period, as the divider's out is
Vdiv    divsrc  0  PWL(
{div}
+ )
{sources[1]}
Xdivbuf vss vdd divin div BUFx2_ASAP7_75t_R

* block and its logic loads
Xdut ref div early tdc0 tdc1 tdc2 tdc3 tdc4 tdc5 tdc6 vdd vss pfd_tdc
{loads}
{wires}

* Start from rest. The flops' gate-only nodes leave the operating point
* singular with the OSDI devices, and the warm-up cycles settle every node.
.options method=trap {options}
.tran 1p {stop:.1f}p 0 {max_step_ps:g}p uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata {wave_file} {probes}
echo run_done
.endc
.end
"""


# ---------------------------------------------------------------------------
# Waveform reading
# ---------------------------------------------------------------------------

def read_waves(path):
    """Columns of a wrdata file by vector name, time in ps."""
    path = Path(path)
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise ValueError(f"{path} holds no waveform")
    names = lines[0].split()
    data = np.loadtxt(lines[1:])
    if data.ndim != 2 or data.shape[1] != len(names):
        raise ValueError(f"{path} columns do not match its header")
    waves = {name.removeprefix("v(").removesuffix(")"): data[:, i] for i, name in enumerate(names)}
    waves["time"] = waves["time"] * 1e12
    return waves


def crossings(time_ps, wave, level, rising=True):
    """Interpolated times at which a waveform crosses a level in one direction."""
    time_ps = np.asarray(time_ps, float)
    wave = np.asarray(wave, float)
    if time_ps.shape != wave.shape or time_ps.size < 2:
        raise ValueError("time and wave must be equal arrays of two or more points")
    above = wave > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    t0, t1 = time_ps[index], time_ps[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time_ps, wave, instants_ps):
    """Waveform values at given instants, by linear interpolation."""
    instants_ps = np.asarray(instants_ps, float)
    if instants_ps.size and (instants_ps.min() < time_ps[0] or instants_ps.max() > time_ps[-1]):
        raise ValueError("sampling instant outside the waveform")
    return np.interp(instants_ps, time_ps, wave)


# ---------------------------------------------------------------------------
# Transfer curve
# ---------------------------------------------------------------------------

def clock_edges(waves, name, vdd):
    """Rising edges of a clock, leaving out the start from rest before the first stimulus edge."""
    edges = crossings(waves["time"], waves[name], vdd / 2)
    return edges[edges > FIRST_PS / 2]


def cycle_codes(waves, vdd, steps):
    """Measured phase error, ones count, early bit and rail error of each sweep step."""
    half = vdd / 2
    ref_edges = clock_edges(waves, "ref", vdd)
    div_edges = clock_edges(waves, "div", vdd)
    cycles = WARMUP + steps + 1
    if len(ref_edges) != cycles or len(div_edges) != cycles:
        raise ValueError(f"expected {cycles} edges, found {len(ref_edges)} ref and {len(div_edges)} div")
    index = np.arange(WARMUP, WARMUP + steps)
    dt_ps = div_edges[index] - ref_edges[index]

    # the code of edge n is read by the logic at edge n+1
    instants = ref_edges[index + 1]
    levels = np.array([sample(waves["time"], waves[name], instants) for name in OUTPUTS])
    bits = (levels > half).astype(int)
    rail_error = np.max(np.minimum(levels, vdd - levels))
    ones = bits[:7].sum(axis=0)
    return dt_ps, ones, bits[7], bits[:7], rail_error


def phase_errors(stimulus_ps, measured_ps, limit_ps=2.0):
    """Phase errors at the block's pins: the stimulus plus the median skew of the two drivers.

    Edges read from the waveform carry the interpolation error of the time
    points, so only their median is used.
    """
    stimulus_ps = np.asarray(stimulus_ps, float)
    measured_ps = np.asarray(measured_ps, float)
    if stimulus_ps.size == 0 or stimulus_ps.shape != measured_ps.shape:
        raise ValueError("stimulus and measured phase errors must be equal, non-empty arrays")
    skew = np.median(measured_ps - stimulus_ps)
    spread = np.max(np.abs(measured_ps - stimulus_ps - skew))
    if spread > limit_ps:
        raise ValueError(f"measured phase errors stray {spread:.2f} ps from the stimulus")
    return stimulus_ps + skew, skew, spread


def tdc_transfer(dt_ps, ones, overlap_ps=0.0):
    """Thresholds, mean step, offset, distance of each threshold from (k - 3)·LSB and worst DNL from a code sweep.

    A threshold is the midpoint between the last step below a count and the
    first step at or above it. Those two may cross by up to overlap_ps, a
    bubble of that width, and the midpoint is still taken.
    """
    dt_ps = np.asarray(dt_ps, float)
    ones = np.asarray(ones)
    if dt_ps.size == 0 or dt_ps.shape != ones.shape:
        raise ValueError("dt and ones must be equal, non-empty arrays")
    if np.any((ones < 0) | (ones > 7)) or np.any(ones != np.round(ones)):
        raise ValueError("ones must be whole counts from 0 to 7")
    if not overlap_ps >= 0:
        raise ValueError(f"overlap {overlap_ps!r} must not be negative")
    thresholds = []
    for level in range(1, 8):
        below = dt_ps[ones < level]
        above = dt_ps[ones >= level]
        if below.size == 0 or above.size == 0:
            raise ValueError(f"sweep does not cross ones = {level}")
        if below.max() - above.min() > overlap_ps + 1e-9:
            raise ValueError(f"code not monotonic around ones = {level}")
        thresholds.append((below.max() + above.min()) / 2)
    thresholds = np.array(thresholds)
    lsb_ps = (thresholds[-1] - thresholds[0]) / 6
    if lsb_ps <= 0:
        raise ValueError("thresholds do not rise")
    dnl = np.diff(thresholds) / lsb_ps - 1
    place = thresholds / lsb_ps - np.arange(-3, 4)
    return {"thresholds_ps": thresholds, "lsb_ps": lsb_ps, "offset_ps": thresholds[3],
            "offset_lsb": place[3], "place_error_lsb": place, "place_max_lsb": np.max(np.abs(place)),
            "dnl_lsb": dnl, "dnl_max_lsb": np.max(np.abs(dnl))}


def early_check(dt_ps, early, lsb_ps):
    """Early's threshold, and 1 when early is right at every step outside half an LSB of zero."""
    dt_ps = np.asarray(dt_ps, float)
    early = np.asarray(early)
    if dt_ps.size == 0 or dt_ps.shape != early.shape:
        raise ValueError("dt and early must be equal, non-empty arrays")
    if not lsb_ps > 0:
        raise ValueError("lsb must be positive")
    set_ = dt_ps[early == 1]
    clear = dt_ps[early == 0]
    if set_.size == 0 or clear.size == 0:
        raise ValueError("early never changes over the sweep")
    zero_ps = (set_.max() + clear.min()) / 2
    outside = np.abs(dt_ps) > lsb_ps / 2
    ok = np.all(early[outside] == (dt_ps[outside] < 0).astype(int))
    return int(ok), zero_ps


def settle_margin(ref_edges_ps, output_edges_ps):
    """Least time from an output change to the next reference edge, and from an edge to the next change."""
    ref_edges_ps = np.sort(np.asarray(ref_edges_ps, float))
    changes = np.sort(np.concatenate([np.asarray(e, float) for e in output_edges_ps]))
    if ref_edges_ps.size < 2:
        raise ValueError("need two or more reference edges")
    changes = changes[(changes > ref_edges_ps[0]) & (changes < ref_edges_ps[-1])]
    if changes.size == 0:
        raise ValueError("no output changed between reference edges")
    slot = np.searchsorted(ref_edges_ps, changes)
    setup = np.min(ref_edges_ps[slot] - changes)
    hold = np.min(changes - ref_edges_ps[slot - 1])
    return setup, hold


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

RAIL_DRAIN = re.compile(r"^(N\S+\s+)(vss|vdd)(\s+\S+\s+)(\S+)(\s+)", re.M | re.I)


def orient(text):
    """Swap drain and source of devices whose drain is a rail.

    The OSDI BSIM-CMG model stalls the transient on a device written with its
    drain on the rail (the kit's BUFx2 has two), although the device is symmetric.
    """
    def swap(match):
        head, rail, gate, source, gap = match.groups()
        if source.lower() in ("vss", "vdd"):
            return match.group(0)
        return f"{head}{source}{gate}{rail}{gap}"
    return RAIL_DRAIN.sub(swap, text)


def kit_cell(cell):
    """A kit cell as the OSDI devices accept it."""
    text = re.sub(r"\s[Ww]=\S+", "", spice.kit_cell(cell))

    # The BUFx2 extraction holds 10 uohm resistors, and two buffers switching
    # together then stall the transient. Raise them to the 31 mohm of INVx1.
    text = re.sub(r"^(r\S*\s+\S+\s+\S+\s+)1e-05\b", r"\g<1>0.031", text, flags=re.M)
    return orient(text)


def block_netlist():
    """The block with the kit cells that drive and load it."""
    if os.environ.get("SIGNOFF_NETLIST"):
        text = spice.netlist()
    else:
        text = (spice.ROOT / "spice" / "pfd_tdc.sp").read_text()
    for cell in KIT_CELLS:
        if not re.search(rf"^\.subckt\s+{cell}\b", text, re.M | re.I):
            text += "\n" + kit_cell(cell)
    return orient(text)


def measure(corner_name, workdir, netlist=None, step_ps=STEP_PS, max_step_ps=MAX_STEP_PS, options="",
            source_ohms=SOURCE_OHMS, load_farads=0.0, input_farads=None, overlap_ps=0.0):
    """Run the sweep at one corner and return every figure of the bench."""
    workdir = Path(workdir)
    steps = sweep_steps(SPAN_PS, step_ps, FINE_PS, COARSE_PS)
    text = deck(steps, corner_name, netlist or block_netlist(), max_step_ps=max_step_ps, options=options,
                source_ohms=source_ohms, load_farads=load_farads, input_farads=input_farads)
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.run(text, workdir, "tdc")
    cpu_s = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
    waves = read_waves(workdir / "tdc_wave.txt")
    return dict(figures(waves, spice.corner(corner_name)["vdd"], steps, overlap_ps), cpu_s=cpu_s)


def figures(waves, vdd, steps, overlap_ps=0.0):
    """Every figure of the bench from the sweep's waveforms."""
    measured_ps, ones, early, bits, rail_error = cycle_codes(waves, vdd, len(steps))
    dt_ps, skew, spread = phase_errors(steps, measured_ps)
    curve = tdc_transfer(dt_ps, ones, overlap_ps)
    early_ok, early_zero = early_check(dt_ps, early, curve["lsb_ps"])

    half = vdd / 2
    ref_edges = clock_edges(waves, "ref", vdd)
    output_edges = []
    for name in OUTPUTS:
        output_edges.append(crossings(waves["time"], waves[name], half, True))
        output_edges.append(crossings(waves["time"], waves[name], half, False))
    setup, hold = settle_margin(ref_edges[WARMUP:], output_edges)

    bubbles = int(np.sum(np.any(np.diff(bits, axis=0) > 0, axis=0)))
    return dict(curve, early_ok=early_ok, early_zero_ps=early_zero, settle_margin_ps=setup,
                hold_margin_ps=hold, rail_error_mv=rail_error * 1e3, bubbles=bubbles,
                pin_skew_ps=skew, skew_spread_ps=spread, steps=len(steps))


def tdc_curve(corner, workdir, max_step_ps=MAX_STEP_PS, options="", source_ohms=SOURCE_OHMS, load_farads=0.0,
              input_farads=None, overlap_ps=0.0):
    """Measured thresholds (ps, dt at which ones reaches 1..7) for the loop bench and the model.

    The loop bench passes its own deck's maximum step and options, because the
    thresholds move by about 2 ps between a 2 ps and a 4 ps step.
    """
    result = measure(corner, workdir, max_step_ps=max_step_ps, options=options, source_ohms=source_ohms,
                     load_farads=load_farads, input_farads=input_farads, overlap_ps=overlap_ps)
    return [float(t) for t in result["thresholds_ps"]]


def main():
    parser = argparse.ArgumentParser(description="pfd_tdc transfer bench")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_25c"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", "/tmp/kavrel/pfd_tdc"))
    parser.add_argument("--step-ps", type=float, default=STEP_PS,
                        help="sweep step within the fine span")
    args = parser.parse_args()

    result = measure(args.corner, Path(args.workdir) / args.corner, step_ps=args.step_ps)
    for k, threshold in enumerate(result["thresholds_ps"]):
        print(f"threshold{k + 1}_ps = {threshold:.3f}")
    for name in ("lsb_ps", "offset_ps", "offset_lsb", "place_max_lsb", "dnl_max_lsb", "early_ok", "early_zero_ps",
                 "settle_margin_ps", "hold_margin_ps", "rail_error_mv", "bubbles", "pin_skew_ps",
                 "skew_spread_ps", "cpu_s"):
        value = result[name]
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
