#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py    block benches at a corner, then the loop model
# ---------------------------------------------------------------------------
import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import dco, estimate, noise, settle, spice, supply, tdc  # noqa: E402
from model import band_rule, calibration, jitter, measure, zdomain  # noqa: E402
from model import loop as loop_model  # noqa: E402

ROOT           = spice.ROOT

F_REF          = 312.5e6
T_REF          = 1 / F_REF
F_TARGET_HZ    = 5.0e9
DIVIDERS       = range(10, 17)

# settled reading at the 5 GHz code
SETTLE_RUNS    = 3
AIM_PPM        = 300.0
TOLERANCE_PPM  = 1000.0

# ripple
RIPPLE_VPP     = 0.010
RIPPLE_HZ      = noise.RIPPLE_HZ
RIPPLE_CORNERS = ("ss_m40c", "ss_125c")
RIPPLE_FIRST   = loop_model.RIPPLE_FIRST
RIPPLE_CYCLES  = loop_model.RIPPLE_CYCLES

# The DCO runs at the ripple's peaks are read as the supply bench reads its
# runs: 1 ps with the shunt on, 4 ps with it off, 0.5 ns windows from 1 ns.
PEAK_TIMING     = supply.PAIR_TIMING
PEAK_OFF_TIMING = supply.OFF_TIMING

OFFSETS        = np.geomspace(jitter.F_LOW, jitter.F_HIGH, 400)

NOTE = ("random jitter is an estimate from .noise at the ring's bias points over a cycle, "
        "weighted by its ISF from charge kicks, and from .noise of the DCR, shunt and SSA on VRING; "
        "ngspice devices are silent in transient")


class ModelBenchError(RuntimeError):
    pass


def cpu_seconds():
    usage = os.times()
    return usage.children_user + usage.children_system


# ===========================================================================
# TDC from its bench
# ===========================================================================

def tdc_curve(corner, workdir):
    """Seven thresholds (s) from the tdc bench's bisection at the corner, and the step (ps) it ran at."""
    workdir = Path(workdir)
    curve, step_ps = tdc.at_bench_step(
        lambda step: tdc.tdc_curve(corner, workdir / f"step{step:g}", step_ps=step))
    thresholds = np.asarray(curve, dtype=float) * 1e-12
    if thresholds.shape != (tdc.BITS,) or not np.all(np.isfinite(thresholds)):
        raise ModelBenchError(f"the tdc bench gave {curve!r}, not {tdc.BITS} thresholds")
    return thresholds, step_ps


# ===========================================================================
# DCO near each N's lock code
# ===========================================================================

def lock_points(corner, workdir, text, figures):
    """Band, VRING, code and k_dco at every N from the ring's curves and the DCR network.

    Each N takes the band that band search selects on these curves, and its
    code must lie within that band's legal codes.
    """
    vdd = spice.corner(corner)["vdd"]

    # network, every band about its ceiling, and the DC lock estimate
    lock = estimate.lock_estimate(corner, workdir, F_TARGET_HZ, text=text)
    network, band16 = lock["network"], lock["band"]
    figures["n16_code_estimate"] = lock["code"]
    for band, ceiling in lock["ceilings"].items():
        figures[f"band{band}_ceiling_code"] = ceiling["code_int"]
        figures[f"band{band}_ceiling_ghz"] = ceiling["f_hz"] / 1e9

    # the estimate's curves, and the lock band's slopes at its first estimate
    slopes = lock["slopes"]
    base, up, supply = slopes["base"], slopes["up"], slopes["supply"]
    ring = lock["curves"]

    # The plant's curves pass through band search's probe codes, so that the
    # logic counts the frequencies that the rule reads.
    search = band_rule.search_constants()
    probes = {search.floor_code, *search.top_codes}
    codes = sorted(set(estimate.row_codes()) | probes)
    curves = {b: [float(ring[b].f(estimate.settled_vring(network, ring[b], c))) for c in codes]
              for b in sorted(ring)}
    edges = [(curves[b][0] / 1e9, curves[b][-1] / 1e9) for b in sorted(ring)]

    # every N in band search's band, and in each other band it may take
    rules, results, legal = {}, {}, {}
    for n_div in DIVIDERS:
        rules[n_div] = estimate.rule_choice(network, ring, n_div * F_REF)
        choice = rules[n_div]["choice"]
        band = band16 if n_div == 16 else choice.band
        if band is None:
            raise ModelBenchError(f"band search finds no band for N = {n_div} on the corner's curves")
        band_rule.check(choice, band)
        for other in [band] + [b for b in choice.legal if b not in (None, band)]:
            legal[n_div, other] = estimate.lock_point(network, ring[other], other, n_div * F_REF)
            floor, top = search.codes(other)
            if not floor <= legal[n_div, other]["code"] <= top:
                raise ModelBenchError(f"N = {n_div}: code {legal[n_div, other]['code']:.0f} of band {other} lies"
                                      f" outside its legal codes {floor} to {top}")
        results[n_div] = legal[n_div, band]
        figures.update(band_rule.figures(choice, f"n{n_div}_"))
    for band in sorted(ring):
        floor, top = search.codes(band)
        figures[f"band{band}_probe_top_ghz"] = curves[band][codes.index(top)] / 1e9
        figures[f"band{band}_probe_floor_ghz"] = curves[band][codes.index(floor)] / 1e9

    local = {"band": band16, "vring": results[16]["vring"], "f_hz": results[16]["f_hz"],
             "i_ring": float(ring[band16].i(results[16]["vring"])),
             "k_vring": (up["f_hz"] - base["f_hz"]) / estimate.DELTA_V,
             "g_ring": (up["i_ring"] - base["i_ring"]) / estimate.DELTA_V,
             "df_dvdd_held": (supply["f_hz"] - base["f_hz"]) / (estimate.SUPPLY_STEP * vdd),
             "kdco_hz": results[16]["kdco_hz"], "code": int(round(results[16]["code"])),
             "curves": {"codes": codes, "f_hz": [curves[b] for b in sorted(curves)]},
             "rules": {n_div: rule["choice"] for n_div, rule in rules.items()}, "legal_points": legal,
             "network": network, "ring": ring, "slopes": slopes}
    for band, (f_low, f_high) in enumerate(edges):
        figures[f"band{band}_low_ghz"], figures[f"band{band}_high_ghz"] = f_low, f_high
    return results, local


def settled_check(corner, workdir, band, code, k_dco):
    """Settled frequency at the 5 GHz code, the code moved by k_dco until within AIM_PPM."""
    readings = []
    for _ in range(SETTLE_RUNS):
        reading = settle.settled_frequency(corner, workdir, band, code)
        error = (reading["f_hz"] / F_TARGET_HZ - 1) * 1e6
        readings.append((code, reading, error))
        if abs(error) <= AIM_PPM:
            break
        code = int(round(code - error * 1e-6 * F_TARGET_HZ / k_dco))
    code, reading, error = min(readings, key=lambda entry: abs(entry[2]))
    if abs(error) > TOLERANCE_PPM:
        raise ModelBenchError(f"code {code} settles {error:+.0f} ppm from {F_TARGET_HZ / 1e9:.3f} GHz")
    return code, reading, error


# ===========================================================================
# Slow supply change
# ===========================================================================

def slow_supply(corner, workdir, text, points, local, figures):
    """Largest slow supply change each way that every N's calibrated loop follows inside its band's legal codes.

    points maps (N, band) to the lock point of every band that band search
    may select for N, and each N takes the worst of its bands. The shunt
    cancels nothing at DC, so the loop must move its code as the supply
    drifts. The limit is where the band's floor code (supply up) or top code
    (supply down) itself runs at the target, every node at its own operating
    point. The ring's own small change with VDD at a held VRING is taken from
    the estimate's supply point and applied to every band.
    """
    search = band_rule.search_constants()
    network, ring, slopes = local["network"], local["ring"], local["slopes"]
    base, supply = slopes["base"], slopes["supply"]
    held_frequency = (supply["f_hz"] / base["f_hz"] - 1) / estimate.SUPPLY_STEP
    held_current = (supply["i_ring"] / base["i_ring"] - 1) / estimate.SUPPLY_STEP

    pairs = sorted(points)
    if (16, local["band"]) not in points:
        raise ModelBenchError(f"no lock point of N = 16 in band {local['band']}")
    codes = sorted({search.floor_code, local["code"]} | {search.codes(band)[1] for _, band in pairs})
    deltas, tables = estimate.supply_currents(corner, Path(workdir) / "supply_dc", text, codes,
                                              [points[pair]["vring"] for pair in pairs])
    span = 100 * float(min(-deltas[0], deltas[-1]))

    limits = {"up": {}, "down": {}}
    for level, (n_div, band) in enumerate(pairs):
        curve, v = ring[band], points[n_div, band]["vring"]
        f_log_slope = float(curve.f_slope(v) / curve.f(v))

        # VRING moves with the held ring's own supply term to keep the target
        dv = -held_frequency * deltas / f_log_slope
        need = float(curve.i(v)) * (1 + held_current * deltas) + float(curve.i_slope(v)) * dv
        floor, top = search.codes(band)
        for side, code, direction in (("up", floor, 1), ("down", top, -1)):
            have = tables[level][code] + network.slope_v(code, v) * dv
            try:
                found = estimate.follow_limit(deltas, have - need, direction)
            except estimate.EstimateError as error:
                raise ModelBenchError(f"N = {n_div}, band {band}, {side}: {error}") from None
            value = span if found is None else 100 * found
            if n_div not in limits[side] or value < limits[side][n_div][0]:
                limits[side][n_div] = (value, band)

    for side in ("up", "down"):
        for n_div, (value, band) in sorted(limits[side].items()):
            figures[f"n{n_div}_slow_supply_{side}_pct"] = value
            figures[f"n{n_div}_slow_supply_{side}_band"] = band
        worst = min(limits[side], key=lambda n_div: (limits[side][n_div][0], n_div))
        figures[f"slow_supply_{side}_pct"] = limits[side][worst][0]
        figures[f"slow_supply_{side}_n"] = worst
        figures[f"slow_supply_{side}_beyond_span"] = int(limits[side][worst][0] >= span)

    # static sensitivity at the N = 16 code, from the supply points 1 % either way
    level, code = pairs.index((16, local["band"])), local["code"]
    curve, v = ring[local["band"]], points[16, local["band"]]["vring"]
    current = np.interp([-estimate.SUPPLY_STEP, estimate.SUPPLY_STEP], deltas, tables[level][code])
    figures["static_sensitivity"] = estimate.static_sensitivity(
        float(current[1] - current[0]) / (2 * estimate.SUPPLY_STEP), network.slope_v(code, v), float(curve.i(v)),
        float(curve.i_slope(v)), float(curve.f_slope(v) / curve.f(v)), held_current, held_frequency)
    figures["slow_supply_span_pct"] = span


# ===========================================================================
# Loop after normalisation
# ===========================================================================

def loop_at_every_n(points, lsb_mean, lsb_central, figures):
    """Bandwidth and margin at each N with gains as normalisation sets them.

    Normalisation sees the loop gain through the TDC's mean step, while the
    locked loop works on the two bins about zero.
    """
    loops = {}
    for n_div, point in points.items():
        f_n = n_div * F_REF
        k_seen = calibration.loop_gain_lsb(point["kdco_hz"], f_n, n_div, lsb_mean)
        k_true = calibration.loop_gain_lsb(point["kdco_hz"], f_n, n_div, lsb_central)
        loops[n_div] = calibration.loop_figures(k_seen, k_true)
        loops[n_div]["kp"], loops[n_div]["ki"] = calibration.normalised_gains(k_seen)
        figures[f"n{n_div}_band"] = point["band"]
        figures[f"n{n_div}_code"] = point["code"]
        figures[f"n{n_div}_kdco_mhz"] = point["kdco_hz"] / 1e6
        figures[f"n{n_div}_bw_mhz"] = loops[n_div]["bw_hz"] / 1e6
        figures[f"n{n_div}_pm_deg"] = loops[n_div]["pm_deg"]
    figures["bw_min_mhz"] = min(loop["bw_hz"] for loop in loops.values()) / 1e6
    figures["bw_max_mhz"] = max(loop["bw_hz"] for loop in loops.values()) / 1e6
    figures["pm_min_deg"] = min(loop["pm_deg"] for loop in loops.values())
    return loops


# ===========================================================================
# Random jitter
# ===========================================================================

def ring_noise(corner, workdir, text, local):
    """S_tdot of the ring at the lock VRING, from its ISF and its devices' noise."""
    time, waves, kicks = noise.ring_isf(corner, Path(workdir) / "isf", text, local["band"], local["vring"],
                                        local["f_hz"])
    dph = waves["ph0"] - waves["ph4"]
    rising = measure.crossings(time, dph, 0.0, "rising")
    falling = measure.crossings(time, dph, 0.0, "falling")
    period = 1 / local["f_hz"]
    first = kicks[0][0]
    window = lambda edges: edges[edges > first - 2.5 * period]
    centres = np.array([t for t, _ in kicks]) + noise.KICK_BASE_PS * 0.5e-12
    charges = np.array([q for _, q in kicks])
    phases, isf = jitter.isf_from_kicks(window(rising), window(falling), centres, charges)

    start = rising[rising < first - period][-1]
    snapshots = noise.bias_snapshots(time, {node: waves[node] for node in noise.RING_NODES}, start, period)
    devices = noise.node_devices(text, "ring", noise.KICK_NODE)
    supplies = {"vring": local["vring"], "vss": 0.0, "0": 0.0, "vdd": spice.corner(corner)["vdd"]}
    spectra = noise.device_noise(corner, Path(workdir) / "device_noise", text, devices, snapshots, supplies)
    tdot = jitter.ring_timing_psd(OFFSETS, phases, isf, noise.NOISE_GRID, spectra,
                                  nodes=len(noise.RING_NODES), white_from=noise.WHITE_FROM)
    return tdot, phases, isf


def random_jitter(corner, workdir, text, local, loop, lsb_mean, figures):
    f0 = local["f_hz"]
    error = np.abs(zdomain.error_transfer(OFFSETS, loop["alpha"], loop["beta"])) ** 2
    closed = np.abs(zdomain.closed_loop(OFFSETS, loop["alpha"], loop["beta"])) ** 2

    tdot_ring, phases, isf = ring_noise(corner, workdir, text, local)
    grid, vring_psd = noise.network_noise(corner, Path(workdir) / "network_noise", text, local["code"], local)
    tdot_vring = jitter.vring_timing_psd(OFFSETS, grid, vring_psd, local["k_vring"], f0)

    sources = {
        "ring":  jitter.timing_psd(OFFSETS, tdot_ring) * error,
        "vring": jitter.timing_psd(OFFSETS, tdot_vring) * error,
        "tdc_q": jitter.tdc_quantization_psd(OFFSETS, lsb_mean, T_REF) * closed,
        "dsm_q": jitter.dsm_quantization_psd(OFFSETS, local["kdco_hz"], f0, T_REF) * error,
    }
    shares = {name: jitter.rms_jitter(OFFSETS, psd) for name, psd in sources.items()}
    for name, value in shares.items():
        figures[f"rj_{name}_ps"] = value * 1e12
    figures["rj_ps"] = float(np.sqrt(sum(value ** 2 for value in shares.values()))) * 1e12

    free = jitter.timing_psd(OFFSETS, tdot_ring + tdot_vring)
    at = int(np.argmin(np.abs(OFFSETS - 1e6)))
    figures["pn_free_1mhz_dbc"] = float(jitter.phase_noise_dbc(OFFSETS[at:at + 1], free[at:at + 1], f0)[0])
    figures["isf_peak_ps_per_fc"] = float(np.max(np.abs(isf))) * 1e-3

    # record for the phase-noise plot
    record = {"corner": corner, "f0_hz": f0, "offsets_hz": OFFSETS.tolist(),
              "free_dbc": jitter.phase_noise_dbc(OFFSETS, free, f0).tolist(),
              "sources_dbc": {name: jitter.phase_noise_dbc(OFFSETS, np.maximum(psd, 1e-60), f0).tolist()
                              for name, psd in sources.items()},
              "rj_ps": {name: value * 1e12 for name, value in shares.items()}}
    (Path(workdir) / "phase_noise.json").write_text(json.dumps(record, indent=1))
    return sources


# ===========================================================================
# Ripple
# ===========================================================================

def ripple_linear(corner, workdir, text, local, loop, figures):
    """Small-signal ripple jitter, shunt on and off, through the loop's error transfer at RIPPLE_HZ."""
    vdd = spice.corner(corner)["vdd"]
    error_gain = float(np.abs(zdomain.error_transfer(RIPPLE_HZ, loop["alpha"], loop["beta"])))
    linear = {}
    for state, shunt_on in (("on", True), ("off", False)):
        transfer, vring_dc = noise.network_transfer(corner, Path(workdir) / f"network_{state}", text,
                                                    local["code"], local, shunt_on)
        df_dvdd = abs(local["k_vring"] * transfer + local["df_dvdd_held"])
        linear[state] = jitter.ripple_jitter(df_dvdd, RIPPLE_VPP, local["f_hz"], RIPPLE_HZ, error_gain)
        figures[f"supply_sens_{state}"] = df_dvdd * vdd / local["f_hz"]
        figures[f"vring_transfer_{state}"] = abs(transfer)
        if shunt_on:
            figures["vring_network_error_mv"] = (vring_dc - local["vring"]) * 1e3
    figures["ripple_jitter_linear_ps"] = linear["on"] * 1e12
    figures["ripple_jitter_linear_off_ps"] = linear["off"] * 1e12
    figures["ripple_ratio_linear"] = linear["on"] / linear["off"]
    figures["error_transfer_1mhz"] = error_gain


def ripple(corner, workdir, local, loop, thresholds, lsb_mean, figures):
    """Ripple jitter, shunt on and off, from the edge model fed the DCO's response at the ripple's peaks.

    The DCO about its preset code runs with the corner's TDC thresholds and
    normalised gains, so a saturated TDC and the integrator's persistence
    act as in the logic.
    """
    workdir = Path(workdir) / "ripple_peaks"
    state = supply.ssa_state(corner, workdir)
    amplitude_pct = 100 * RIPPLE_VPP / 2 / spice.corner(corner)["vdd"]
    window = slice(RIPPLE_FIRST, RIPPLE_CYCLES)
    jitters = {}
    for label, shunt_on, timing in (("on", True, PEAK_TIMING), ("off", False, PEAK_OFF_TIMING)):
        peak = peak_response(corner, workdir, local["band"], local["code"], state, shunt_on, timing)
        figures[f"ripple_a_{label}"] = peak["a"]
        figures[f"ripple_b_{label}"] = peak["b"]
        figures[f"ripple_low_{label}_pct"] = peak["low_pct"]
        figures[f"ripple_high_{label}_pct"] = peak["high_pct"]
        figures[f"ripple_settled_{label}_ns"] = peak["settled_ns"]

        response = jitter.ripple_supply(peak["a"], peak["b"], amplitude_pct, RIPPLE_HZ, T_REF)
        run = loop_model.ripple_edges(local["kdco_hz"], local["code"], loop["kp"], loop["ki"], response,
                                      cycles=RIPPLE_CYCLES, lsb=lsb_mean, thresholds=thresholds)
        jitters[label], mean, departure = jitter.edge_jitter(run.dt, RIPPLE_FIRST, RIPPLE_CYCLES)
        figures[f"ripple_saturated_{label}"] = int(np.sum(run.saturated[window]))
        figures[f"ripple_mean_{label}_ps"] = mean * 1e12
        figures[f"ripple_peak_{label}_ps"] = departure * 1e12
        figures[f"ripple_code_span_{label}"] = float(np.ptp(run.code[window]))
    if not jitters["off"] > 0:
        raise ModelBenchError("the edge model gives no ripple jitter with the shunt off")
    figures["ripple_cycles"] = RIPPLE_CYCLES - RIPPLE_FIRST
    figures["ripple_jitter_ps"] = jitters["on"] * 1e12
    figures["ripple_jitter_off_ps"] = jitters["off"] * 1e12
    figures["ripple_ratio"] = jitters["on"] / jitters["off"]


def ripple_rows(corner, workdir, local, loop, thresholds, lsb_mean, figures, cpu):
    """The ripple rows where they hold, and a note that they are not run elsewhere."""
    if corner not in RIPPLE_CORNERS:
        print(f"note: the ripple rows hold at {' and '.join(RIPPLE_CORNERS)} only, so the DCO runs at the"
              f" ripple's peaks and the edge model are not run at {corner}; ripple_jitter_linear_ps is the"
              " small-signal figure", file=sys.stderr)
        return
    started = cpu_seconds()
    ripple(corner, workdir, local, loop, thresholds, lsb_mean, figures)
    cpu["ripple"] = cpu_seconds() - started


def peak_response(corner, workdir, band, code, state, shunt_on, timing):
    """a and b of the DCO's response at the ripple's peaks, VDD -5 mV and +5 mV read against nominal.

    The runs are the supply bench's side trio at the ripple's peaks, with the
    SSA's slow node held, its kick and latched starts, and its settling and
    rerun rules.
    """
    step = RIPPLE_VPP / 2 / spice.corner(corner)["vdd"]

    def settled(frequencies):
        low, nominal, high = frequencies
        return supply.settled_windows([supply.side_differences(nominal, low), supply.side_differences(nominal, high)],
                                      timing["agree_ppm"], timing["agree_share"])

    try:
        readings, run = supply.settled_runs(corner, workdir, band, code, (1 - step, 1.0, 1 + step), shunt_on, state,
                                            timing, settled)
    except settle.NotSettled as error:
        raise ModelBenchError(f"peak runs, shunt {'on' if shunt_on else 'off'}: {error}") from None

    low, nominal, high = (reading["f_hz"] for reading in readings)
    low_pct, high_pct = 100 * (low - nominal) / nominal, 100 * (high - nominal) / nominal
    u = 100 * step
    a, b = jitter.ripple_response([(-u, low_pct), (u, high_pct)])
    return {"a": a, "b": b, "low_pct": low_pct, "high_pct": high_pct, **run}


# ===========================================================================
# Cold start
# ===========================================================================

def cold_starts(workdir, local, lsb_mean, thresholds, figures):
    """Cold starts at N = 10 to 16 of the logic under Icarus around the corner's plant."""
    from cocotb_tools.runner import get_runner

    from bench import logic

    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    plant = {"codes": local["curves"]["codes"], "f_hz": local["curves"]["f_hz"], "lsb": lsb_mean,
             "thresholds": [float(t) for t in thresholds]}
    if len(plant["f_hz"]) != dco.BANDS:
        raise ModelBenchError(f"the plant needs {dco.BANDS} band curves, not {len(plant['f_hz'])}")
    (workdir / "plant.json").write_text(json.dumps(plant, indent=1))

    results = workdir / "results.xml"
    summary = workdir / "summary.json"
    results.unlink(missing_ok=True)
    summary.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=logic.rtl_sources(), hdl_toplevel="kavrel_logic", parameters={"CALIBRATE": 1},
                 build_args=["-Wall", "-Wno-timescale"], build_dir=workdir, timescale=("1ps", "1ps"),
                 always=True, log_file=workdir / "build.log")
    runner.test(hdl_toplevel="kavrel_logic", test_module="tests.model_cold_start", test_dir=ROOT,
                build_dir=workdir, seed=logic.SEED, results_xml=str(results),
                extra_env={"MODEL_PLANT": str(workdir / "plant.json"),
                           "LOGIC_SUMMARY": str(workdir / "summary.json")},
                log_file=workdir / "cases.log")
    cases = logic.read_results(results)
    if len(cases) != len(DIVIDERS):
        raise ModelBenchError(f"{len(cases)} cold starts ran, {len(DIVIDERS)} expected")
    figures["cold_start_failures"] = sum(not passed for passed in cases.values())
    searched = searched_bands(summary)
    misses = []
    for n_div in DIVIDERS:
        figures[f"n{n_div}_search_band"] = searched[n_div]
        try:
            band_rule.check(local["rules"][n_div], None if searched[n_div] == -1 else searched[n_div])
        except band_rule.BandRuleError as error:
            misses.append(str(error))
    figures["band_rule_misses"] = len(misses)
    return misses


def searched_bands(path):
    """Band that each cold start's band search took, -1 where it failed, from the cases' summary."""
    try:
        summary = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ModelBenchError(f"no readable cold-start summary: {error}") from None
    bands = {}
    for n_div in DIVIDERS:
        value = summary.get(f"n{n_div}_search_band") if isinstance(summary, dict) else None
        if isinstance(value, bool) or not isinstance(value, int) or value not in range(-1, band_rule.BANDS):
            raise ModelBenchError(f"the cold start at N = {n_div} left no band search result ({value!r})")
        bands[n_div] = value
    return bands


# ===========================================================================
# Bench
# ===========================================================================

def measure_corner(corner, workdir, figures, cpu, settled=False):
    text = noise.netlist()

    started = cpu_seconds()
    points, local = lock_points(corner, workdir, text, figures)
    figures["n16_code_static"] = points[16]["code"]
    figures["n16_vring_v"] = local["vring"]
    figures["k_vring_ghz_per_v"] = local["k_vring"] / 1e9
    figures["g_ring_ms"] = local["g_ring"] * 1e3
    cpu["dco"] = cpu_seconds() - started

    # A sweep that stops is printed and judged by its own row, so that the
    # loop rows of this bench are still read.
    started = cpu_seconds()
    try:
        slow_supply(corner, workdir, text, local["legal_points"], local, figures)
        figures["slow_supply_failed"] = 0
    except (spice.SimulationError, estimate.EstimateError, ModelBenchError, measure.MeasurementError) as error:
        print(f"# slow-supply sweep failed: {error}")
        figures["slow_supply_failed"] = 1
    cpu["slow_supply"] = cpu_seconds() - started

    # The settled reading of the whole DCO deck checks the code that the
    # curves give. It takes two to four minutes of CPU, so it is run on request.
    if settled:
        started = cpu_seconds()
        code, reading, error = settled_check(spice.corner(corner), Path(workdir) / "settle", local["band"],
                                             local["code"], local["kdco_hz"])
        local["code"] = code
        points[16]["code"] = code
        figures["n16_settled_f_ghz"] = reading["f_hz"] / 1e9
        figures["n16_settled_error_ppm"] = error
        figures["n16_settled_vring_v"] = reading["vring_v"]
        cpu["settle"] = cpu_seconds() - started

    started = cpu_seconds()
    thresholds, figures["tdc_step_ps"] = tdc_curve(corner, Path(workdir) / "tdc")
    lsb_mean, lsb_central = calibration.tdc_lsb(thresholds)
    figures["tdc_lsb_ps"] = lsb_mean * 1e12
    figures["tdc_lsb_central_ps"] = lsb_central * 1e12
    figures["tdc_centre_ps"] = thresholds[3] * 1e12
    cpu["tdc"] = cpu_seconds() - started

    loops = loop_at_every_n(points, lsb_mean, lsb_central, figures)

    started = cpu_seconds()
    misses = cold_starts(Path(workdir) / "cold_start", local, lsb_mean, thresholds, figures)
    cpu["cold_start"] = cpu_seconds() - started

    started = cpu_seconds()
    random_jitter(corner, workdir, text, local, loops[16], lsb_mean, figures)
    cpu["noise"] = cpu_seconds() - started

    started = cpu_seconds()
    ripple_linear(corner, workdir, text, local, loops[16], figures)
    cpu["ripple_linear"] = cpu_seconds() - started

    figures["n16_kp"], figures["n16_ki"] = loops[16]["kp"], loops[16]["ki"]
    ripple_rows(corner, workdir, local, loops[16], thresholds, lsb_mean, figures, cpu)

    # Band search on the corner's plant must take a band the rule allows.
    if misses:
        raise ModelBenchError("band search on the corner's plant left the rule: " + "; ".join(misses))


def main(argv=None):
    parser = argparse.ArgumentParser(description="block benches at a corner, then the loop model")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_25c"))
    parser.add_argument("--workdir", default=None)
    parser.add_argument("--settled-check", action="store_true",
                        help="check the 5 GHz code by the settled reading of the whole DCO deck")
    args = parser.parse_args(argv)
    workdir = Path(args.workdir or os.environ.get("SIGNOFF_DIR") or f"/tmp/kavrel/model/{args.corner}")

    figures, cpu = {}, {}
    status = 0
    try:
        measure_corner(args.corner, workdir, figures, cpu, settled=args.settled_check)
    except (spice.SimulationError, tdc.TdcBenchError, ModelBenchError, estimate.EstimateError, band_rule.BandRuleError,
            calibration.CalibrationError, jitter.JitterError, loop_model.ModelError, settle.NotSettled,
            measure.MeasurementError, zdomain.LoopError, noise.BenchError, KeyError, ValueError,
            OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        status = 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, value in cpu.items():
        print(f"cpu_{name}_s = {value:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    if "rj_ps" in figures:
        print(f"note: {NOTE}", file=sys.stderr)
    return status


if __name__ == "__main__":
    sys.exit(main())
