import shutil
import sys
from pathlib import Path

import cocotb
import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import cosim  # noqa: E402
from model import loop as loop_model  # noqa: E402

FITS = ROOT / "tests" / "cases" / "fits_tt.json"
CYCLES = 300

PASSED = """<testsuites><testsuite name="all" tests="2">
<testcase name="first" classname="cases"/><testcase name="second" classname="cases"/>
</testsuite></testsuites>"""
FAILED = """<testsuites><testsuite name="all" tests="2">
<testcase name="first" classname="cases"/>
<testcase name="second" classname="cases"><failure message="AssertionError"/></testcase>
</testsuite></testsuites>"""


def test_results_passed(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(PASSED)
    assert cosim.read_results(path, ["first", "second"]) == {"first": "passed", "second": "passed"}


@pytest.mark.parametrize("text, cases", [
    (FAILED, None),
    (PASSED, ["first", "third"]),
    ("<testsuites><testsuite name='all' tests='0'/></testsuites>", None),
    ("<testsuites><testsuite", None),
])
def test_results_failed_missing_or_garbled(tmp_path, text, cases):
    path = tmp_path / "results.xml"
    path.write_text(text)
    with pytest.raises(RuntimeError):
        cosim.read_results(path, cases)


def test_results_file_missing(tmp_path):
    with pytest.raises(RuntimeError):
        cosim.read_results(tmp_path / "results.xml")


@cocotb.test()
async def divider_follows_modulus(dut):
    harness = cosim.Harness(dut, loop_model.Loop(loop_model.Fits.load(FITS)))
    await harness.reset()
    harness.clear_trace()
    await harness.run(CYCLES)
    trace = harness.trace
    assert len(trace["time"]) == CYCLES
    assert np.allclose(np.diff(trace["time"]), loop_model.PERIOD)
    # every divider count is the modulus presented before its first edge, in oscillator cycles
    edges = harness.divider_edges
    assert len(edges) > CYCLES // 2
    frequency = np.interp([time for time, _ in edges], trace["time"], trace["frequency"])
    for (start, modulus), (stop, _), hz in zip(edges[:-1], edges[1:], frequency):
        assert abs((stop - start) * hz - modulus) < 0.02 * modulus

@cocotb.test()
async def fails_on_purpose(dut):
    harness = cosim.Harness(dut, loop_model.Loop(loop_model.Fits.load(FITS)))
    await harness.run(2)
    assert False, "a failed case must fail the run"


def test_harness_closes_the_divider(tmp_path):
    assert shutil.which("iverilog"), "the harness needs Icarus"
    cosim.build(tmp_path / "logic")
    assert cosim.run(tmp_path / "logic", "tests.test_cosim", "divider_follows_modulus") == {
        "divider_follows_modulus": "passed"}
    with pytest.raises(RuntimeError):
        cosim.run(tmp_path / "logic", "tests.test_cosim", "fails_on_purpose")
    with pytest.raises(RuntimeError):
        cosim.run(tmp_path / "logic", "tests.test_cosim", "no_such_case")
