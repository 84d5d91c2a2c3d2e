# ---------------------------------------------------------------------------
# harness.py    cycle loop between the logic and the plant
# ---------------------------------------------------------------------------
import json
import os
from dataclasses import dataclass
from pathlib import Path

from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from model.loop import F_REF
from model.registers import gain_registers, integrator_word
from tests.logic import measure
from tests.logic.plant import Plant, table_dco

T_REF_PS = 3200

PARK       = 16
PROBE_FINE = 4

STEP_START, STEP_BAND, STEP_CODE, STEP_CLOSE, STEP_NORM, STEP_TRACK, STEP_WAIT = range(7)

ADDR_N, ADDR_BAND, ADDR_PRESET_CODE, ADDR_PRESET_INTEGRATOR = 0, 1, 2, 3
ADDR_KP, ADDR_KI, ADDR_SHUNT_EN, ADDR_SEL_CLK, ADDR_SEL_STROBE, ADDR_CALIBRATE = range(4, 10)

OUTPUTS = ("row", "col", "fine", "band", "shunt_en", "n", "sel_clk", "sel_strobe", "code",
           "write_error", "lock", "cal_fail", "step")

SUMMARY = Path(os.environ.get("LOGIC_SUMMARY", "logic_summary.json"))


def thermometer(ones):
    return (1 << ones) - 1


def gain_word(pair):
    """Register word {shift, mantissa} of a (mantissa, shift) pair."""
    mantissa, shift = pair
    return (shift << 5) | mantissa


def report(misses):
    assert not misses, "; ".join(misses)


def record_summary(key, value):
    summary = json.loads(SUMMARY.read_text()) if SUMMARY.exists() else {}
    summary[key] = value
    SUMMARY.write_text(json.dumps(summary, indent=1))


def unknown_bits(dut):
    """Output bits that are X or Z, by name."""
    found = {}
    for name in OUTPUTS:
        value = str(getattr(dut, name).value).lower()
        bits = [index for index, bit in enumerate(reversed(value)) if bit not in "01"]
        if bits:
            found[name] = bits
    return found


@dataclass
class Cycle:
    """The code, band and N that ran the plant over the cycle, and the
    status outputs and the SSA's enable that the closing edge set."""
    code:     int
    band:     int
    n:        int
    e_lsb:    float
    dt:       float
    lock:     int
    cal_fail: int
    step:     int
    ssa_en:   int
    rows:     int = None


class Loop:
    """The logic and the plant, one reference cycle a step."""

    def __init__(self, dut, plant):
        self.dut = dut
        self.plant = plant
        self.cycles = []
        self.lock_outside_track = 0
        self.probes = []
        self.aligned = []
        self.handles = [getattr(dut, name) for name in
                        ("code", "band", "n", "shunt_en", "row", "tdc", "early", "outq", "clk",
                         "lock", "cal_fail", "step")]
        self.sequencer = dut.u_sequencer

        # band search's own ceilings and floor, in coarse counts
        search = self.sequencer.u_band_search
        self.ceilings = tuple(int(getattr(search, f"CEILING_{band}").value) for band in range(4))
        self.floor = int(search.FLOOR.value)

        # the SSA's wait, in reference cycles
        self.ssa_off = int(self.sequencer.SSA_OFF.value)
        self.ssa_wait = int(self.sequencer.SSA_WAIT.value)
        self.ready_window = int(self.sequencer.READY_WINDOW.value)
        self.ready_windows = int(self.sequencer.READY_WINDOWS.value)

    async def step(self):
        code_h, band_h, n_h, shunt_h, row_h, tdc_h, early_h, outq_h, clk, lock_h, fail_h, step_h = self.handles
        code, band = code_h.value.to_unsigned(), band_h.value.to_unsigned()
        n_div, shunt_en = n_h.value.to_unsigned(), int(shunt_h.value)
        rows = bin(row_h.value.to_unsigned()).count("1") if self.plant.dco.row_step else None
        tdc, early, outq, dt = self.plant.advance(code, band, shunt_en, n_div, rows)
        tdc_h.value = tdc
        early_h.value = early
        outq_h.value = outq
        await FallingEdge(clk)

        lock, cal_fail, step = int(lock_h.value), int(fail_h.value), step_h.value.to_unsigned()
        ssa_en = int(shunt_h.value)
        if lock and step != STEP_TRACK:
            self.lock_outside_track += 1
        if step == STEP_BAND:
            self.probes.append((band, code, self.plant.frequency(code, band, shunt_en, rows)))
        elif step == STEP_CLOSE and int(self.sequencer.open_loop.value):
            self.aligned.append(self.sequencer.open_code.value.to_unsigned())
        e_lsb = bin(tdc).count("1") - 3.5
        self.cycles.append(Cycle(code, band, n_div, e_lsb, dt, lock, cal_fail, step, ssa_en, rows))
        return self.cycles[-1]

    async def run(self, cycles, until=None):
        """Step up to cycles times; True when until() held first."""
        for _ in range(cycles):
            cycle = await self.step()
            if until is not None and until(cycle):
                return True
        return until is None

    async def write(self, addr, value):
        dut = self.dut
        dut.we.value = 1
        dut.addr.value = addr
        dut.wdata.value = value
        await self.step()
        dut.we.value = 0
        return int(dut.write_error.value) == 0

    def errors(self, start=0):
        return [cycle.e_lsb for cycle in self.cycles[start:]]

    def step_runs(self, start=0):
        return measure.step_runs([cycle.step for cycle in self.cycles[start:]])

    def gains(self):
        registers = self.dut.u_registers
        return ((registers.kp_mantissa_q.value.to_unsigned(), registers.kp_shift_q.value.to_unsigned()),
                (registers.ki_mantissa_q.value.to_unsigned(), registers.ki_shift_q.value.to_unsigned()))


async def reset(dut, ones=4, early=0):
    """Reset with the clock started and the TDC held at ones; returns at a falling edge."""
    dut.tdc.value = thermometer(ones)
    dut.early.value = early
    dut.outq.value = 0
    dut.we.value = 0
    dut.addr.value = 0
    dut.wdata.value = 0
    dut.rst_n.value = 0
    await Timer(1, unit="ps")
    Clock(dut.clk, T_REF_PS, unit="ps").start()
    await Timer(2 * T_REF_PS, unit="ps")
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1


async def write_register(dut, addr, value):
    """One write from a falling edge, taken at the rising edge; True when accepted."""
    dut.we.value, dut.addr.value, dut.wdata.value = 1, addr, value
    await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.we.value = 0
    return int(dut.write_error.value) == 0


async def unknown_after_reset(dut, key):
    """Output bits that are x or z in reset and the 64 cycles after it, counted into the summary."""
    dut.rst_n.value = 0
    await Timer(1, unit="ps")
    seen = unknown_bits(dut)
    await reset(dut)
    for name, bits in unknown_bits(dut).items():
        seen.setdefault(name, []).extend(bits)

    loop = Loop(dut, Plant(table_dco()))
    for _ in range(64):
        await loop.step()
        for name, bits in unknown_bits(dut).items():
            seen.setdefault(name, []).extend(bits)

    count = sum(len(set(bits)) for bits in seen.values())
    record_summary(key, count)
    assert count == 0, f"unknown output bits {seen}"


def target(n_div):
    return n_div * F_REF


# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

def check(condition, message, misses):
    if not condition:
        misses.append(message)


async def settle_calibration(loop, cycles, misses, label=""):
    """Run until lock after a calibration and check what it left."""
    start = len(loop.cycles)
    locked = await loop.run(cycles, until=lambda cycle: cycle.lock or cycle.cal_fail)
    last = loop.cycles[-1]
    check(locked and last.lock and not last.cal_fail,
          f"{label}no lock within {cycles} cycles (step {last.step}, cal_fail {last.cal_fail})", misses)
    if misses:
        return None

    steps = {cycle.step for cycle in loop.cycles[start:]}
    check({STEP_WAIT, STEP_BAND, STEP_CODE, STEP_CLOSE, STEP_NORM} <= steps,
          f"{label}lock without every calibration step (saw {sorted(steps)})", misses)
    check(loop.lock_outside_track == 0, f"{label}lock asserted outside tracking", misses)
    check_waits(loop, start, misses, label)

    # hold after lock, TDC within +/-1 LSB
    await loop.run(64)
    check(measure.hold(loop.errors(), len(loop.cycles) - 64, 64) <= 1.0,
          f"{label}TDC left +/-1 LSB within 64 cycles of lock", misses)
    check(all(cycle.lock for cycle in loop.cycles[-64:]), f"{label}lock dropped after lock", misses)
    return len(loop.cycles) - 64


def check_waits(loop, start, misses, label="", retries=0):
    """Each band search must follow the SSA's enable held low through START
    and high through the counted wait and at least two readiness windows."""
    cycles = loop.cycles[start:]
    runs = loop.step_runs(start)
    shunt_bit = int(loop.dut.u_registers.shunt_en_q.value)
    searches = 0
    first = 0
    for index, (step, length) in enumerate(runs):
        run = cycles[first:first + length]
        first += length
        # a START that began before start is seen only in part
        if step == STEP_START and index > 0:
            check(length >= loop.ssa_off and not any(cycle.ssa_en for cycle in run),
                  f"{label}START lasted {length} cycles or raised the SSA's enable", misses)
        if step != STEP_BAND:
            continue
        searches += 1
        before = runs[index - 1] if index > 0 else (None, 0)
        shortest = loop.ssa_wait + 2 * loop.ready_window
        check(before[0] == STEP_WAIT and before[1] >= shortest,
              f"{label}band search after {before[1]} cycles of step {before[0]},"
              f" not at least {shortest} of the SSA's wait", misses)
        waited = cycles[first - length - before[1]:first - length]
        check(all(cycle.ssa_en == shunt_bit for cycle in waited),
              f"{label}the SSA's enable left the shunt enable bit during the wait", misses)
    check(searches == retries + 1, f"{label}{searches} band searches, expected {retries + 1}", misses)


async def recalibrates(loop, cycles, misses, label=""):
    """A calibration started by the logic itself, checked through to its result."""
    loop.lock_outside_track = 0
    if await settle_calibration(loop, cycles, misses, label) is not None:
        return check_result(loop, misses, label)
    return None


def check_result(loop, misses, label="", gain_limit=0.08):
    """Band, code and gains after a calibration against the plant."""
    plant = loop.plant
    shunt_en = int(loop.dut.shunt_en.value)
    last = loop.cycles[-1]
    codes = [cycle.code for cycle in loop.cycles[-64:]]
    code = sum(codes) / len(codes)
    f_target = target(last.n)

    ratios = [plant.frequency(loop.ceilings[band] * 8 + PROBE_FINE, band, shunt_en) / f_target
              for band in range(4)]
    bands = measure.expected_bands(ratios)
    check(last.band in bands, f"{label}band {last.band}, expected one of {sorted(bands)}"
          f" (ceiling ratios {', '.join(f'{ratio:.3f}' for ratio in ratios)})", misses)
    check(loop.floor * 8 <= code <= loop.ceilings[last.band] * 8 + 15,
          f"{label}lock code {code:.0f} outside the band's codes", misses)

    rows = bin(loop.dut.row.value.to_unsigned()).count("1")
    k_loop = plant.dco.gain(code, last.band, plant.lsb, rows)
    error = measure.gain_error(*loop.gains(), k_loop)
    check(abs(error) <= gain_limit, f"{label}gain error {100 * error:+.1f} % at K = {k_loop:.3f}", misses)
    return k_loop, error


# ---------------------------------------------------------------------------
# Presets
# ---------------------------------------------------------------------------

def preset_of(dco, n_div, lsb, band=None, offset_ppm=0.0, ceilings=None):
    """Band, codes and gains that a calibration at this plant would leave;
    without a band, the ceilings (Loop.ceilings) choose it."""
    f_target = target(n_div) * (1 + offset_ppm * 1e-6)
    if band is None:
        if ceilings is None:
            raise ValueError("a preset without a band needs band search's ceilings")
        ratios = [dco.frequency(ceilings[b] * 8 + PROBE_FINE, b) / target(n_div) for b in range(4)]
        band = min(measure.expected_bands(ratios))
    code = dco.code_for(f_target, band)
    k_loop = dco.gain(code, band, lsb)
    kp_pair, ki_pair = gain_registers(measure.ALPHA / k_loop, measure.BETA / k_loop)
    return dict(band=band, code=code, kp=kp_pair, ki=ki_pair, k_loop=k_loop)


async def load_preset(loop, preset, n_div):
    """Write a preset with the plant held, the last write restarting the loop."""
    writes = [(ADDR_KP, gain_word(preset["kp"])), (ADDR_KI, gain_word(preset["ki"])),
              (ADDR_CALIBRATE, 0), (ADDR_N, n_div), (ADDR_BAND, preset["band"]),
              (ADDR_PRESET_INTEGRATOR, integrator_word(preset["code"])),
              (ADDR_PRESET_CODE, round(preset["code"]))]
    accepted = True
    for addr, value in writes:
        accepted = await write_register(loop.dut, addr, value) and accepted

    # the restart loads the preset at the next edge
    await RisingEdge(loop.dut.clk)
    await FallingEdge(loop.dut.clk)
    return accepted


def fresh_plant(dco, lsb, phase_error=0.0):
    return Plant(dco, lsb=lsb, phase_error=phase_error)
