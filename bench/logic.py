#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic.py    logic bench: the RTL in closed loop around the model
# ---------------------------------------------------------------------------
import argparse
import json
import os
import resource
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT      = Path(__file__).resolve().parent.parent
BENCH_DIR = ROOT / "tests" / "logic"
SEED      = 1

# Each build runs its cases in one simulation. The calibrating build starts
# every case by calibrating (reset parameter CALIBRATE = 1), the preset build
# starts as the co-simulation wrapper does, from the preset.
BUILDS = (("calibrating", "calibrating_cases", {"CALIBRATE": 1}),
          ("preset", "preset_cases", {"CALIBRATE": 0}))

SUMMARY_KEYS = ("unknown_after_reset_calibrating", "unknown_after_reset_preset")

# The runner hands this process's path to the simulator's Python, which must
# import the cases as tests.logic and the model as model.
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


class BenchError(RuntimeError):
    pass


def rtl_sources():
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise BenchError(f"no SystemVerilog sources in {ROOT / 'rtl'}")
    return sources


def read_results(path, allow_empty=False):
    """Case names and whether each passed, from the cocotb results file."""
    if not path.is_file():
        raise BenchError(f"no results in {path}: the simulation did not finish")
    cases = {}
    for case in ElementTree.parse(path).getroot().iter("testcase"):
        name = f"{case.get('classname')}.{case.get('name')}"
        cases[name] = case.find("failure") is None and case.find("error") is None
    if not cases and not allow_empty:
        raise BenchError(f"{path} holds no cases")
    return cases


def run_build(workdir, label, module, parameters, test_filter=None):
    build_dir = workdir / label
    results = build_dir / "results.xml"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=rtl_sources(), hdl_toplevel="kavrel_logic", parameters=parameters,
                 build_args=["-Wall", "-Wno-timescale"], build_dir=build_dir,
                 timescale=("1ps", "1ps"), always=True, log_file=build_dir / "build.log")
    environment = {"LOGIC_SUMMARY": str(workdir / "summary.json")}
    runner.test(hdl_toplevel="kavrel_logic", test_module=module, test_dir=BENCH_DIR,
                build_dir=build_dir, seed=SEED, extra_env=environment, results_xml=str(results),
                test_filter=test_filter, log_file=build_dir / "cases.log")
    return read_results(results, allow_empty=test_filter is not None)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    parser = argparse.ArgumentParser(description="Logic bench around the loop model.")
    parser.add_argument("--workdir", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")))
    parser.add_argument("--cases", help="regular expression of the cases to run (all by default)")
    args = parser.parse_args()

    workdir = args.workdir.resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "summary.json").unlink(missing_ok=True)

    try:
        cases = {}
        for label, module, parameters in BUILDS:
            cases.update(run_build(workdir, label, module, parameters, args.cases))
        if not cases:
            raise BenchError(f"no case matches {args.cases}")

        # a run of chosen cases may leave the reset cases out
        summary_path = workdir / "summary.json"
        summary = json.loads(summary_path.read_text()) if summary_path.is_file() else {}
        if args.cases is None and any(key not in summary for key in SUMMARY_KEYS):
            raise BenchError(f"the reset cases wrote no count of unknown bits: {sorted(summary)}")
        unknown = sum(summary[key] for key in SUMMARY_KEYS if key in summary) if summary else None
    except BenchError as error:
        print(error, file=sys.stderr)
        return 1

    misses = [name for name, passed in cases.items() if not passed]
    for name in misses:
        print(f"miss: {name}")
    print(f"failures = {len(misses)}")
    print(f"cases = {len(cases)}")
    if unknown is not None:
        print(f"unknown_after_reset = {unknown}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
