import os
import subprocess
import sys
from pathlib import Path

import pytest

from benches import logic_power as bench

ROOT = Path(__file__).resolve().parent.parent
REPORT = ROOT / "tests" / "cases" / "logic_power_report.txt"

NETLIST = r"""module madrona_ctrl(clk_ref, a, y);
  input clk_ref;
  wire clk_ref;
  input a;
  wire a;
  output [1:0] y;
  wire [1:0] y;
  wire _1_;
  wire \control.count[0] ;
  wire \generator.step ;
  sky130_fd_sc_hd__inv_1 _10_ (
    .A(a),
    .Y(_1_)
  );
  sky130_fd_sc_hd__dfxtp_1 _11_ (
    .CLK(clk_ref),
    .D(_1_),
    .Q(\control.count[0] )
  );
  sky130_fd_sc_hd__dfxtp_1 _12_ (
    .CLK(clk_ref),
    .D(_1_),
    .Q(\generator.step )
  );
  sky130_fd_sc_hd__buf_1 _13_ (
    .A(\control.count[0] ),
    .X(y[0])
  );
endmodule
"""

INSTANCES = """     Internal    Switching      Leakage        Total
        Power        Power        Power        Power (Watts)
----------------------------------------------------
 1.000000e-03 2.000000e-03 0.000000e+00 3.000000e-03 _10_
 1.500000e-03 5.000000e-04 1.000000e-09 2.000000e-03 _11_
 6.000000e-04 4.000000e-04 0.000000e+00 1.000000e-03 _12_
 -1.000000e-04 6.000000e-04 0.000000e+00 5.000000e-04 _13_
"""


def test_power_figures_from_the_report():
    figures = bench.power_figures(REPORT.read_text())
    total = figures["total"]
    assert total["total"] == pytest.approx(9.413162)
    assert total["internal"] == pytest.approx(8.066606)
    assert total["switching"] == pytest.approx(1.346512)
    assert total["leakage"] == pytest.approx(4.396917e-5)
    assert figures["sequential"]["total"] == pytest.approx(7.237290)
    assert figures["combinational"]["switching"] == pytest.approx(1.093223)


def test_annotation_and_clock_loads_from_the_report():
    report = REPORT.read_text()
    assert bench.annotation(report) == (48480, 0)
    assert bench.net_capacitance(report, "clk_ref") == pytest.approx((2.610321 + 2.863235) / 2)
    assert bench.net_capacitance(report, "clk_div") == pytest.approx((0.156952 + 0.172132) / 2)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("Total  ", "Totals "),
    lambda text: text.replace("(Watts)", ""),
    lambda text: text + "Total                8.066606e-03 1.346512e-03 4.396917e-08 9.413162e-03 100.0%\n",
    lambda text: text.replace("2.174524e-03", "4.349048e-03"),
    lambda text: text.replace("9.413162e-03 100.0%", "9.413162e-04 100.0%"),
    lambda text: "",
])
def test_garbled_power_report_fails(change):
    with pytest.raises(bench.Failure):
        bench.power_figures(change(REPORT.read_text()))


def test_garbled_annotation_and_net_fail():
    report = REPORT.read_text()
    with pytest.raises(bench.Failure):
        bench.annotation(report.replace("vcd         48480", ""))
    with pytest.raises(bench.Failure):
        bench.annotation(report.replace("48480\n", "0\n"))
    with pytest.raises(bench.Failure):
        bench.net_capacitance(report, "clk_other")
    with pytest.raises(bench.Failure):
        bench.net_capacitance(report.replace(" Total capacitance: 0.156952-0.172132\n", ""), "clk_div")


def test_instance_powers_in_milliwatts():
    powers = bench.instance_powers(INSTANCES)
    assert powers == pytest.approx({"_10_": 3.0, "_11_": 2.0, "_12_": 1.0, "_13_": 0.5})
    with pytest.raises(bench.Failure):
        bench.instance_powers("Total 1 2 3 4\n")


def test_module_powers_split_shared_logic(tmp_path):
    netlist = tmp_path / "netlist.v"
    netlist.write_text(NETLIST)
    outputs = {name for direction, _, name in bench.netlist_ports(netlist) if direction == "output"}
    assert outputs == {"y"}
    cells = bench.netlist_cells(netlist)
    assert cells["_11_"] == (["\\control.count[0]"], ["clk_ref", "_1_"], True)
    modules = bench.module_powers(cells, bench.instance_powers(INSTANCES), outputs)
    # the inverter feeds both registers, and the buffer drives an output port
    assert modules == pytest.approx({"control": 3.5, "generator": 2.5, "madrona_ctrl": 0.5})

    # the same cells with the registers' names swapped
    netlist.write_text(NETLIST.replace("control.count[0]", "swap").replace("generator.step", "control.count[0]")
                       .replace("swap", "generator.step"))
    modules = bench.module_powers(bench.netlist_cells(netlist), bench.instance_powers(INSTANCES), outputs)
    assert modules == pytest.approx({"control": 2.5, "generator": 3.5, "madrona_ctrl": 0.5})

    with pytest.raises(bench.Failure):
        bench.module_powers(cells, {"_99_": 1.0}, outputs)


def test_vcd_span_in_picoseconds(tmp_path):
    path = tmp_path / "window.vcd"
    path.write_text("$timescale\n\t1ns\n$end\n$scope module a $end\n$var wire 1 ! b $end\n$upscope $end\n"
                    "$enddefinitions $end\n#120\n$dumpvars\n0!\n$end\n#125\n1!\n#170\n")
    assert bench.vcd_span(path) == (120e3, 170e3)
    path.write_text("$timescale\n\t1ps\n$end\n$enddefinitions $end\n")
    with pytest.raises(bench.Failure):
        bench.vcd_span(path)


def stub(directory, name, text):
    path = Path(directory) / name
    path.write_text("#!/bin/sh\n" + text)
    path.chmod(0o755)


def test_failed_sta_fails(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    stub(tools, "sta", "echo 'Annotated 10 pin activities.'\n")
    with pytest.raises(bench.Failure):
        bench.analyse(tmp_path / "power", tmp_path / "netlist.v", tmp_path / "window.vcd", tmp_path / "cells.lib", 1.8)
    stub(tools, "sta", f"cat {REPORT}\nexit 1\n")
    with pytest.raises(bench.Failure):
        bench.analyse(tmp_path / "power", tmp_path / "netlist.v", tmp_path / "window.vcd", tmp_path / "cells.lib", 1.8)


def run_script(tmp_path, environment):
    merged = dict(os.environ)
    merged.update(environment)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "logic_power.py"), "--out", str(tmp_path / "run")],
                          capture_output=True, text=True, env=merged, timeout=120)


def test_failed_synthesis_exits_non_zero(tmp_path):
    library = tmp_path / "pdk" / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    library.mkdir(parents=True)
    (library / "sky130_fd_sc_hd__tt_025C_1v80.lib").write_text("library (cells) { }\n")
    tools = tmp_path / "tools"
    tools.mkdir()
    stub(tools, "yosys", "exit 1\n")
    ran = run_script(tmp_path, {"PATH": f"{tools}{os.pathsep}{os.environ['PATH']}", "PDK_ROOT": str(tmp_path / "pdk"),
                                "SIGNOFF_CORNER": "tt"})
    assert ran.returncode != 0
    assert "yosys failed" in ran.stderr
    assert "logic_power_mw" not in ran.stdout


def test_other_corner_exits_non_zero(tmp_path):
    ran = run_script(tmp_path, {"SIGNOFF_CORNER": "ss_hot"})
    assert ran.returncode != 0
    assert "tt only" in ran.stderr
    assert "=" not in ran.stdout
