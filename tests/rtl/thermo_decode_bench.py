# ---------------------------------------------------------------------------
# thermo_decode_bench.py    cocotb cases for the thermometer decode
# ---------------------------------------------------------------------------
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

T_REF_PS = 3200


def thermometer(ones):
    return (1 << ones) - 1


def expected(coarse, fine):
    return (8 * coarse + fine, thermometer(coarse >> 5), thermometer(coarse & 31),
            thermometer(fine))


@cocotb.test()
async def every_count_decodes(dut):
    """Row lines on = coarse >> 5, column lines on = coarse & 31, fine lines on = fine count."""
    dut.coarse.value = 0
    dut.fine_count.value = 0
    dut.rst_n.value = 0
    Clock(dut.clk, T_REF_PS, unit="ps").start()
    await Timer(2 * T_REF_PS, unit="ps")
    got = (dut.code.value, dut.row.value, dut.col.value, dut.fine.value)
    assert got == expected(512, 0)

    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    cases = [(coarse, (coarse * 7) % 16) for coarse in range(1024)]
    cases += [(coarse, fine) for coarse in (0, 31, 32, 735, 1023) for fine in range(16)]
    for coarse, fine in cases:
        dut.coarse.value = coarse
        dut.fine_count.value = fine
        await RisingEdge(dut.clk)
        await ReadOnly()
        got = (dut.code.value, dut.row.value, dut.col.value, dut.fine.value)
        assert got == expected(coarse, fine), (coarse, fine)
        await FallingEdge(dut.clk)
