# ---------------------------------------------------------------------------
# simulate.py    cocotb runs of the logic under Icarus Verilog
# ---------------------------------------------------------------------------
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT      = Path(__file__).resolve().parents[2]
RTL       = ROOT / "rtl"
BENCH_DIR = Path(__file__).resolve().parent
BUILD     = ROOT / "build" / "cocotb"
SEED      = 1

RTL_SOURCES = sorted(RTL.glob("*.sv"))


def run_cocotb(toplevel, test_module, parameters=None, name=None):
    """Build one toplevel with Icarus and run one cocotb module against it."""
    build_dir = BUILD / (name or toplevel)
    runner = get_runner("icarus")
    runner.build(sources=RTL_SOURCES, hdl_toplevel=toplevel, parameters=parameters or {},
                 build_args=["-Wall", "-Wno-timescale"], build_dir=build_dir,
                 timescale=("1ps", "1ps"), always=True)
    return runner.test(hdl_toplevel=toplevel, test_module=test_module, test_dir=BENCH_DIR,
                       build_dir=build_dir, seed=SEED)
