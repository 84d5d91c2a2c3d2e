#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# build.py    compile the logic for d_cosim under Icarus
# ---------------------------------------------------------------------------
import argparse
import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent.parent
WRAPPER = ROOT / "bench" / "cosim" / "kavrel_cosim.sv"
COUNTER = ROOT / "bench" / "cosim" / "counter.v"
LEVELS  = ROOT / "bench" / "cosim" / "reset_levels.sv"

PARAMETERS = ("N", "BAND", "PRESET_CODE", "PRESET_INTEGRATOR", "KP_MANTISSA", "KP_SHIFT",
              "KI_MANTISSA", "KI_SHIFT", "SHUNT_EN", "SEL_CLK", "SEL_STROBE")


class BuildError(RuntimeError):
    pass


def rtl_sources():
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise BuildError(f"no SystemVerilog sources in {ROOT / 'rtl'}")
    return sources


def compile_module(top, sources, output, parameters=None):
    """Compile a top module and its sources to a VVP file; return the command."""
    parameters = dict(parameters or {})
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(output)]
    for name, value in parameters.items():
        if isinstance(value, bool) or not isinstance(value, int):
            raise BuildError(f"parameter {name} must be an integer, not {value!r}")
        command.append(f"-P{top}.{name}={value}")
    command += [str(path) for path in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not output.is_file():
        raise BuildError(f"iverilog failed for {top}:\n{result.stderr}")
    return command


def compile_logic(parameters, output):
    """The logic wrapper with its preset, every parameter given explicitly."""
    missing = [name for name in PARAMETERS if name not in parameters]
    unknown = [name for name in parameters if name not in PARAMETERS]
    if missing or unknown:
        raise BuildError(f"preset parameters missing {missing}, unknown {unknown}")
    return compile_module("kavrel_cosim", [WRAPPER] + rtl_sources(), output, parameters)


def compile_levels(parameters, output):
    """The wrapper under a bench that prints its outputs held in reset."""
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise BuildError(f"preset parameters missing {missing}")
    return compile_module("reset_levels", [LEVELS, WRAPPER] + rtl_sources(), output, parameters)


def compile_counter(output):
    return compile_module("counter", [COUNTER], output)


def main():
    parser = argparse.ArgumentParser(description="Compile the logic for d_cosim.")
    parser.add_argument("output", type=Path)
    parser.add_argument("--counter", action="store_true", help="build the plumbing counter instead")
    parser.add_argument("-P", dest="parameters", action="append", default=[], metavar="NAME=VALUE")
    args = parser.parse_args()

    try:
        if args.counter:
            command = compile_counter(args.output)
        else:
            parameters = {}
            for item in args.parameters:
                name, _, value = item.partition("=")
                parameters[name] = int(value, 0)
            command = compile_logic(parameters, args.output)
    except (BuildError, ValueError) as error:
        print(error, file=sys.stderr)
        return 1
    print(" ".join(command))
    return 0


if __name__ == "__main__":
    sys.exit(main())
