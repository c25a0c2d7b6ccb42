import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent.parent
SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

RESULTS = """<testsuites><testsuite name="all" tests="3">
<testcase name="cold_start" classname="cases"/>
<testcase name="cw" classname="cases"><failure message="AssertionError"/></testcase>
<testcase name="triangle" classname="cases"><skipped/></testcase>
</testsuite></testsuites>"""


def test_case_outcomes(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    assert bench.case_outcome(path, "cold_start") == "passed"
    assert bench.case_outcome(path, "cw") == "failed"
    # a skipped or absent case has no result
    assert bench.case_outcome(path, "triangle") is None
    assert bench.case_outcome(path, "sawtooth") is None
    assert bench.case_outcome(tmp_path / "none.xml", "cold_start") is None


def test_garbled_results_crash(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text("<testsuites><testsuite")
    with pytest.raises(bench.Crash):
        bench.case_outcome(path, "cold_start")


def test_figure_read_once():
    assert bench.figure("a = 1\nreset_unknown_outputs = 3\n", "reset_unknown_outputs") == 3
    assert bench.figure("reset_unknown_outputs = 0", "reset_unknown_outputs") == 0
    for text in ("", "reset_unknown_outputs = 1\nreset_unknown_outputs = 2", "reset_unknown_outputs = x",
                 "reset_unknown_outputs = 1.5"):
        with pytest.raises(bench.Crash):
            bench.figure(text, "reset_unknown_outputs")


def test_reset_test_counts_no_unknown(tmp_path):
    assert bench.reset_test(tmp_path) == 0
    assert "reset_samples" in (tmp_path / "reset_test.log").read_text()


STUB = """`timescale 1ps/1ps
module madrona_ctrl (
  input  logic clk_ref, clk_div, rst_n, tdc_bit, reg_write,
  input  logic [4:0] reg_address,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic [3:0] band,
  output logic [2:0] pstep,
  output logic [7:0] ptap,
  output logic [9:0] dac_code,
  output logic [3:0] mod,
  output logic [6:0] cancel_code,
  output logic dither, tdc_rst, lock, lol, cal_fail
);
  logic [3:0] held;
  always_ff @(posedge clk_ref) held <= band;
  assign reg_rdata = '0;
  assign band = 4'bz;
  assign pstep = '0;
  assign ptap = '0;
  assign dac_code = '0;
  assign mod = '0;
  assign cancel_code = '0;
  assign {dither, tdc_rst, lock, lol} = '0;
  assign cal_fail = 1'bx;
endmodule
"""


def test_reset_test_finds_unknown_outputs(tmp_path):
    stub = tmp_path / "stub.sv"
    stub.write_text(STUB)
    assert bench.reset_test(tmp_path / "run", [stub]) == 2
