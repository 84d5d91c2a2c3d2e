# ---------------------------------------------------------------------------
# test_logic_bench.py    logic bench results and a short run
# ---------------------------------------------------------------------------
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

from bench.logic import BenchError, read_results

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def test_results_of_passed_failed_and_errored_cases():
    assert read_results(CASES / "logic_results_mixed.xml") == {
        "preset_cases.reset_leaves_no_unknown_output": True,
        "preset_cases.supply_step_in_lock_returns/step=0.01": False,
        "preset_cases.out_of_range_writes_refused": False,
    }


def test_results_refuse_a_missing_empty_or_garbled_file():
    with pytest.raises(BenchError):
        read_results(CASES / "no_such_results.xml")
    with pytest.raises(BenchError):
        read_results(CASES / "logic_results_empty.xml")
    with pytest.raises(ElementTree.ParseError):
        read_results(CASES / "logic_results_garbled.xml")


def figures(output):
    values = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = float(value)
    return values


def test_short_run_prints_its_figures(tmp_path):
    """Reset cases of both builds, the calibration that can't succeed and the
    refused writes: about 5000 reference cycles."""
    result = subprocess.run(
        [sys.executable, "bench/logic.py", "--workdir", str(tmp_path),
         "--cases", "reset_leaves|unreachable|out_of_range"],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr[-2000:]
    values = figures(result.stdout)
    assert values["failures"] == 0, result.stdout
    assert values["cases"] == 4
    assert values["unknown_after_reset"] == 0
