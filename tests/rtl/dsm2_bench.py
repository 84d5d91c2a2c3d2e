# ---------------------------------------------------------------------------
# dsm2_bench.py    cocotb cases for the fine-bank modulator
# ---------------------------------------------------------------------------
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from model import loop

SCALE    = 2 ** 15
T_REF_PS = 3200


async def start(dut):
    dut.clear.value = 0
    dut.code_in.value = 4096 * SCALE
    dut.rst_n.value = 0
    Clock(dut.clk, T_REF_PS, unit="ps").start()
    await Timer(2 * T_REF_PS, unit="ps")
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1


async def run(dut, words):
    """(coarse, fine) for each input word, sampled before each rising edge."""
    outputs = []
    for word in words:
        dut.code_in.value = word
        await Timer(T_REF_PS // 4, unit="ps")
        outputs.append((dut.coarse.value.to_unsigned(), dut.fine.value.to_unsigned()))
        await RisingEdge(dut.clk)
        await FallingEdge(dut.clk)
    return outputs


def codes(outputs):
    return [8 * coarse + fine for coarse, fine in outputs]


async def clear(dut, code):
    dut.clear.value = 1
    outputs = await run(dut, [code * SCALE])
    dut.clear.value = 0
    return outputs[0]


# ---------------------------------------------------------------------------
# Dither on the fine bank
# ---------------------------------------------------------------------------

@cocotb.test()
async def mean_follows_the_fraction(dut):
    """The running error is second-order shaped, so 256 cycles land within 2/256."""
    await start(dut)
    for code in (1000.3125, 4095.75, 517.0078125, 8000.5):
        outputs = await run(dut, [round(code * SCALE)] * 256)
        got = codes(outputs)
        assert abs(sum(got) / 256 - code) <= 2 / 256, code
        assert min(got) >= int(code) - 1 and max(got) <= int(code) + 2, got

        # one recentring move at the change of input, then the column stays
        assert len(set(coarse for coarse, _ in outputs[1:])) == 1, code
        assert all(1 <= fine <= 15 for _, fine in outputs), code


@cocotb.test()
async def clear_passes_a_whole_code(dut):
    await start(dut)
    assert await clear(dut, 2000) == (249, 8)
    assert codes(await run(dut, [2000 * SCALE] * 16)) == [2000] * 16
    assert await clear(dut, 5882) == (734, 10)
    assert await clear(dut, 5887) == (735, 7)


# ---------------------------------------------------------------------------
# Coarse window
# ---------------------------------------------------------------------------

@cocotb.test()
async def coarse_moves_by_one_with_hysteresis(dut):
    """Coarse 624 is code 4992: up at 4992 + 14, back below 5000 + 1."""
    await start(dut)
    await clear(dut, 5000)
    ramp = [round((5000 + k / 16) * SCALE) for k in range(128)]
    ramp += [round((5008 - k / 16) * SCALE) for k in range(113)]
    outputs = await run(dut, ramp)
    coarse = [count for count, _ in outputs]
    moves = [k for k in range(1, len(coarse)) if coarse[k] != coarse[k - 1]]
    assert coarse[0] == 624 and moves == [96] and coarse[-1] == 625
    assert ramp[-1] == 5001 * SCALE

    outputs = await run(dut, [round(5000.9375 * SCALE), 5030 * SCALE])
    assert [count for count, _ in outputs] == [624, 628]


@cocotb.test()
async def model_follows_bit_for_bit(dut):
    """The modulator of model/loop.py on the same input words."""
    await start(dut)
    await clear(dut, 3000)
    modulator = loop.Modulator(3000)
    words = [round((3000 + 30 * (k / 400) ** 2 + 0.37 * (k % 3)) * SCALE) for k in range(400)]
    got = codes(await run(dut, words))
    assert got == [modulator.update(word) for word in words]


# ---------------------------------------------------------------------------
# Clamps
# ---------------------------------------------------------------------------

@cocotb.test()
async def output_never_wraps(dut):
    await start(dut)
    top = codes(await run(dut, [2 ** 29 - 1] * 64))
    assert max(top) == 8198 and min(top) >= 8196

    at_clamp = codes(await run(dut, [8198 * SCALE] * 64))
    assert max(at_clamp) == 8198 and min(at_clamp) >= 8196

    bottom = codes(await run(dut, [0] * 64))
    assert min(bottom) == 1 and max(bottom) <= 8198
    assert bottom[8:] == [1] * 56

    near_bottom = codes(await run(dut, [round(1.25 * SCALE)] * 64))
    assert min(near_bottom) == 1 and max(near_bottom) <= 4
