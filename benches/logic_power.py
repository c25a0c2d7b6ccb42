import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import cocotb

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import cosim, registers  # noqa: E402
from model import loop as loop_model  # noqa: E402

TOP = "madrona_ctrl"
BENCH = "power_bench"
INSTANCE = "netlist"
FITS = ROOT / "tests" / "cases" / "fits_tt.json"
VCD = "window.vcd"
RESULT = "window.json"
PERIOD_NS = 10.0

# the specification's power row is at tt, so only tt has a Liberty here, with its supply
LIBERTY = {"tt": ("sky130_fd_sc_hd__tt_025C_1v80.lib", 1.8)}
DONT_USE = ("sky130_fd_sc_hd__lpflow_*", "sky130_fd_sc_hd__probe*")

# the logic bench's triangular chirp
START_HZ = 2.75e9
SPAN_HZ = 100e6
PERIOD_S = 200e-6

# window in lock, inside the first rising ramp
SETTLE_CYCLES = 500
WINDOW_CYCLES = 5000

# the cells' flip-flops switch one unit delay (1 ps) after their clock or reset, and the reset passes through a chain
# of them, so the outputs are read 20 ps after the edge. Read sooner, the first outputs are still unknown and the
# loop model leaves the rtl's path.
UNIT_DELAY = "#0.001"
READ_DELAY_PS = 20

GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad", "Total")


class Failure(RuntimeError):
    pass


def cells_directory():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise Failure("PDK_ROOT is not set")
    return Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"


def liberty_for(corner):
    if corner not in LIBERTY:
        raise Failure(f"no Liberty for corner {corner}: the logic's power is taken at tt only")
    name, supply = LIBERTY[corner]
    path = cells_directory() / "lib" / name
    if not path.is_file():
        raise Failure(f"the Liberty {path} is missing")
    return path, supply


def run_tool(command, directory, log, environment=None):
    tool = command[0]
    if shutil.which(tool) is None:
        raise Failure(f"{tool} is not on PATH")
    merged = dict(os.environ)
    merged.update(environment or {})
    ran = subprocess.run(command, cwd=directory, capture_output=True, text=True, env=merged)
    (Path(directory) / log).write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise Failure(f"{tool} failed with code {ran.returncode}, see {Path(directory) / log}")
    return ran.stdout


def cell_count(text):
    """Cells in Yosys's stat report of the mapped netlist."""
    found = re.findall(r"^\s*(\d+)\s+\S+\s+cells\s*$", text, re.MULTILINE)
    if not found:
        raise Failure("Yosys's statistics give no cell count")
    return int(found[-1])


def synthesize(directory, liberty):
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise Failure("no logic sources in rtl/")
    avoid = " ".join(f"-dont_use {pattern}" for pattern in DONT_USE)
    script = "\n".join([
        f"read_slang {' '.join(str(source) for source in sources)} --top {TOP}",
        f"read_liberty -lib {liberty}",
        f"hierarchy -check -top {TOP}",
        f"synth -top {TOP} -flatten",
        f"dfflibmap -liberty {liberty} {avoid}",
        f"abc -liberty {liberty} {avoid}",
        "setundef -zero",
        "hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO",
        "splitnets",
        "opt_clean -purge",
        "check -assert",
        f"tee -o statistics.txt stat -liberty {liberty}",
        "write_verilog -noattr -noexpr netlist.v",
        "",
    ])
    (directory / "synth.ys").write_text(script)
    # abc writes its scratch files under TMPDIR
    run_tool(["yosys", "-q", "-l", "yosys.log", "synth.ys"], directory, "yosys.out", {"TMPDIR": "/tmp"})
    netlist = directory / "netlist.v"
    if not netlist.is_file():
        raise Failure("Yosys wrote no netlist")
    return netlist, cell_count((directory / "statistics.txt").read_text())


def netlist_ports(netlist):
    """(direction, range, name) of the top's ports as Yosys declares them."""
    text = Path(netlist).read_text()
    header = re.search(rf"^module {TOP}\s*\((.*?)\);(.*?)^endmodule", text, re.MULTILINE | re.DOTALL)
    if header is None:
        raise Failure(f"the netlist has no module {TOP}")
    ports = re.findall(r"^\s*(input|output)\s+(\[\d+:\d+\]\s+)?(\w+)\s*;", header.group(2), re.MULTILINE)
    if not ports:
        raise Failure(f"the netlist's {TOP} declares no ports")
    return [(direction, width.strip(), name) for direction, width, name in ports]


def write_bench(directory, netlist):
    ports = netlist_ports(netlist)
    declarations = ",\n".join(f"  {direction} wire {width} {name}" for direction, width, name in ports)
    connections = ", ".join(f".{name}({name})" for _, _, name in ports)
    path = Path(directory) / f"{BENCH}.v"
    path.write_text(f"""`timescale 1ps/1ps
module {BENCH} (
{declarations}
);
  reg window = 1'b0;
  {TOP} {INSTANCE} ({connections});

  // dumping starts with the window, so the file's first time is the window's
  always @(posedge window) begin
    $dumpfile("{VCD}");
    $dumpvars(0, {BENCH});
  end
endmodule
""")
    return path


def icarus_runner():
    from cocotb_tools.runner import Icarus

    class VcdIcarus(Icarus):
        # the runner turns dumping off without waves and picks fst with them, and sta reads only vcd
        def _test_command(self):
            return [["-vcd" if part == "-none" else part for part in command] for command in super()._test_command()]

    return VcdIcarus()


def simulate(directory, netlist, fits):
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    models = cells_directory() / "verilog"
    sources = [write_bench(directory, netlist), Path(netlist), models / "primitives.v", models / "sky130_fd_sc_hd.v"]
    for source in sources:
        if not source.is_file():
            raise Failure(f"{source} is missing")
    runner = icarus_runner()
    try:
        runner.build(sources=[str(source) for source in sources], hdl_toplevel=BENCH, build_dir=directory / "build",
                     defines={"FUNCTIONAL": 1, "UNIT_DELAY": UNIT_DELAY}, always=True,
                     log_file=directory / "build.log")
    except (SystemExit, Exception) as error:
        raise Failure(f"the netlist failed to build in Icarus, see {directory / 'build.log'}: {error}") from None

    work = directory / "run"
    work.mkdir(exist_ok=True)
    for stale in (work / VCD, work / RESULT, work / "results.xml"):
        if stale.exists():
            stale.unlink()
    path = [str(ROOT)] + [p for p in os.environ.get("PYTHONPATH", "").split(os.pathsep) if p]
    environment = {"PYTHONPATH": os.pathsep.join(path), "LOGIC_FITS": str(fits)}
    try:
        runner.test(test_module="benches.logic_power", testcase=["triangle_power"], hdl_toplevel=BENCH,
                    hdl_toplevel_lang="verilog", build_dir=directory / "build", test_dir=work, extra_env=environment,
                    results_xml=str(work / "results.xml"), log_file=work / "sim.log")
    except (SystemExit, Exception) as error:
        if not (work / "results.xml").exists():
            raise Failure(f"the gate-level run failed, see {work / 'sim.log'}: {error}") from None
    try:
        cosim.read_results(work / "results.xml", ["triangle_power"])
    except RuntimeError as error:
        raise Failure(f"the gate-level run failed, see {work / 'sim.log'}: {error}") from None
    if not (work / RESULT).is_file() or not (work / VCD).is_file():
        raise Failure("the gate-level run left no window")
    return work / VCD, json.loads((work / RESULT).read_text())


def vcd_span(path):
    """First and last time stamps of a VCD file, in ps."""
    units = {"fs": 1e-3, "ps": 1.0, "ns": 1e3, "us": 1e6}
    with open(path, "rb") as handle:
        scale = re.search(rb"\$timescale\s+(\d+)\s*(fs|ps|ns|us)\s+\$end", handle.read(4096))
        handle.seek(0)
        first = next((int(line[1:]) for line in handle if line.startswith(b"#")), None)
        handle.seek(0, os.SEEK_END)
        handle.seek(max(0, handle.tell() - 65536))
        stamps = [line for line in handle.read().splitlines() if line.startswith(b"#")]
    if first is None or not stamps or scale is None:
        raise Failure(f"{path} holds no time scale or time stamp")
    step = int(scale.group(1)) * units[scale.group(2).decode()]
    return first * step, int(stamps[-1][1:]) * step


NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


def power_figures(report):
    """Internal, switching, leakage and total power in mW of each group of sta's report_power."""
    if "(Watts)" not in report:
        raise Failure("sta's power report does not give its unit")
    figures = {}
    for group in GROUPS:
        found = re.findall(rf"^{group}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}(?:\s+[\d.]+%)?\s*$", report,
                           re.MULTILINE)
        if len(found) != 1:
            raise Failure(f"sta's power report gives the {group} row {len(found)} times, not once")
        internal, switching, leakage, total = (float(value) * 1e3 for value in found[0])
        if abs(internal + switching + leakage - total) > 1e-3 * abs(total) + 1e-9:
            raise Failure(f"sta's {group} row does not add up to its total")
        figures[group.lower()] = {"internal": internal, "switching": switching, "leakage": leakage, "total": total}
    parts = sum(figures[group.lower()]["total"] for group in GROUPS[:-1])
    if abs(parts - figures["total"]["total"]) > 1e-3 * abs(parts) + 1e-9:
        raise Failure("sta's groups do not add up to its total")
    return figures


def annotation(report):
    """Pins that the VCD annotated and pins left without activity, from report_activity_annotation."""
    counts = {}
    for name in ("vcd", "unannotated"):
        found = re.findall(rf"^{name}\s+(\d+)\s*$", report, re.MULTILINE)
        if len(found) != 1:
            raise Failure(f"sta's activity annotation gives {name} {len(found)} times, not once")
        counts[name] = int(found[0])
    if counts["vcd"] == 0:
        raise Failure("the VCD annotated no pin")
    return counts["vcd"], counts["unannotated"]


def instance_powers(report):
    """Total power in mW of each instance in sta's report_power -instances."""
    powers = {}
    for line in report.splitlines():
        found = re.fullmatch(rf"\s*{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+(\S+)\s*", line)
        if found:
            powers[found.group(5)] = float(found.group(4)) * 1e3
    if not powers:
        raise Failure("sta's instance report lists no instance")
    return powers


def net_capacitance(report, net):
    """Mean of the rise and fall total capacitance of a net in pF, from report_net."""
    block = re.search(rf"^Net {re.escape(net)}\n(.*?)(?:^Net |\Z)", report, re.MULTILINE | re.DOTALL)
    found = block and re.search(rf"^\s*Total capacitance: {NUMBER}(?:-{NUMBER})?\s*$", block.group(1), re.MULTILINE)
    if not found:
        raise Failure(f"sta's report gives no capacitance of {net}")
    low = float(found.group(1))
    return (low + float(found.group(2) or low)) / 2


OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "HI", "LO", "COUT", "SUM", "GCLK"}
CLOCK_PINS = {"CLK", "CLK_N", "GATE", "GATE_N"}


def netlist_cells(netlist):
    """Each cell instance of the flat netlist as name: (outputs, inputs, is a register)."""
    text = Path(netlist).read_text()
    cells = {}
    for body in re.finditer(r"^\s*sky130_fd_sc_hd__\w+\s+(\S+)\s*\((.*?)\);", text, re.MULTILINE | re.DOTALL):
        outputs, inputs, register = [], [], False
        for pin, net in re.findall(r"\.(\w+)\((.*?)\)\s*(?:,|$)", body.group(2), re.DOTALL):
            net = net.strip()
            if not net:
                continue
            (outputs if pin in OUTPUT_PINS else inputs).append(net)
            register |= pin in CLOCK_PINS
        cells[body.group(1)] = (outputs, inputs, register)
    if not cells:
        raise Failure(f"{netlist} holds no cell")
    return cells


def scope_of(net):
    """The top's instance that a register belongs to, from the flattened name of its output net."""
    name = net[1:] if net.startswith("\\") else net
    if re.fullmatch(r"_\d+_", name):
        return "unnamed"
    return name.split(".", 1)[0] if "." in name else TOP


def module_powers(cells, powers, ports):
    """Power in mW of each instance below the top, with every register taken by the name of its output and
    every combinational cell split evenly between the registers and output ports that it feeds."""
    loads = {}
    for name, (_, inputs, _) in cells.items():
        for net in inputs:
            loads.setdefault(net, []).append(name)
    owners = {name: {scope_of(outputs[0])} for name, (outputs, _, register) in cells.items() if register}
    visiting = set()
    for start in cells:
        stack = [(start, False)]
        while stack:
            name, expanded = stack.pop()
            if name in owners:
                continue
            if not expanded:
                if name in visiting:
                    raise Failure(f"the netlist has a combinational loop through {name}")
                visiting.add(name)
                stack.append((name, True))
                stack.extend((load, False) for net in cells[name][0] for load in loads.get(net, ()))
                continue
            found = set()
            for net in cells[name][0]:
                for load in loads.get(net, ()):
                    found |= owners[load]
                if net.split("[")[0] in ports or not loads.get(net):
                    found.add(TOP)
            owners[name] = found
            visiting.discard(name)

    totals = {}
    for name, power in powers.items():
        if name not in owners:
            raise Failure(f"sta reports instance {name}, which the netlist does not hold")
        for scope in owners[name]:
            totals[scope] = totals.get(scope, 0.0) + power / len(owners[name])
    return totals


def analyse(directory, netlist, vcd, liberty, supply):
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    script = "\n".join([
        f"read_liberty {liberty}",
        f"read_verilog {netlist}",
        f"link_design {TOP}",
        "set_cmd_units -capacitance pF",
        f"create_clock -name reference -period {PERIOD_NS} [get_ports clk_ref]",
        f"create_clock -name divider -period {PERIOD_NS} [get_ports clk_div]",
        "set_clock_groups -asynchronous -group reference -group divider",
        f"read_vcd -scope {BENCH}/{INSTANCE} {vcd}",
        "report_activity_annotation",
        "report_net -digits 6 clk_ref",
        "report_net -digits 6 clk_div",
        "report_power -digits 6",
        "report_power -digits 6 -instances [get_cells *] > instances.rpt",
        "",
    ])
    (directory / "power.tcl").write_text(script)
    report = run_tool(["sta", "-no_init", "-no_splash", "-exit", "power.tcl"], directory, "sta.log")
    (directory / "power.rpt").write_text(report)
    figures = power_figures(report)
    annotated, unannotated = annotation(report)
    if unannotated:
        raise Failure(f"the VCD left {unannotated} pins of the netlist without activity")
    # sta gives no power to a net that a port drives, and the clock ports drive every flip-flop straight, so the
    # switching power of their load is added here
    clock_mw = sum(net_capacitance(report, net) * 1e-12 * supply ** 2 / (PERIOD_NS * 1e-9) * 1e3
                   for net in ("clk_ref", "clk_div"))
    powers = instance_powers((directory / "instances.rpt").read_text())
    outputs = {name for direction, _, name in netlist_ports(netlist) if direction == "output"}
    modules = module_powers(netlist_cells(netlist), powers, outputs)
    if abs(sum(modules.values()) - figures["total"]["total"]) > 0.01 * figures["total"]["total"]:
        raise Failure("the instances' power does not add up to sta's total")
    return figures, annotated, clock_mw, modules


@cocotb.test()
async def triangle_power(dut):
    """The triangular chirp of the logic bench on the netlist, with a window in lock dumped to VCD."""
    from tests.logic import cases

    cosim.READ_DELAY_PS = READ_DELAY_PS
    harness = await cases.begin(dut, registers.triangle(START_HZ, SPAN_HZ, PERIOD_S) + registers.start())
    cycles = await cases.run_until(harness, cases.locked, cases.COLD_START_US + 20, step=20)
    assert cycles is not None, "the netlist never locked"
    await harness.run(SETTLE_CYCLES)

    harness.clear_trace()
    started = harness.now_ps()
    dut.window.value = 1
    await harness.run(WINDOW_CYCLES)
    dut.window.value = 0
    trace = harness.trace
    frequency = trace["frequency"]
    ends = WINDOW_CYCLES // 20
    window = {
        "lock_us": cycles * loop_model.PERIOD * 1e6,
        "start_ps": started,
        "end_ps": harness.now_ps(),
        "cycles": len(frequency),
        "first_mhz": float(frequency[:ends].mean() / 1e6),
        "last_mhz": float(frequency[-ends:].mean() / 1e6),
        "lock_held": bool(all(trace["lock"] == 1) and not any(trace["lol"])),
    }
    Path(RESULT).write_text(json.dumps(window))
    assert window["lock_held"], "lock was not held through the window"

    # the window lies on a ramp when the frequency moves at the programmed slope between its two ends
    ramp_mhz = SPAN_HZ / (PERIOD_S / 2) * (len(frequency) - ends) * loop_model.PERIOD / 1e6
    moved_mhz = window["last_mhz"] - window["first_mhz"]
    assert abs(moved_mhz - ramp_mhz) <= 0.05 * ramp_mhz, f"the window moved {moved_mhz:.1f} MHz, not {ramp_mhz:.1f} MHz"


def main():
    parser = argparse.ArgumentParser(description="logic power at tt in triangular chirp, from its synthesised netlist")
    parser.add_argument("--out", type=Path, default=os.environ.get("SIGNOFF_DIR"), help="run folder")
    parser.add_argument("--fits", type=Path, default=FITS)
    arguments = parser.parse_args()
    if arguments.out is None:
        print("give --out or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    started = time.process_time()
    directory = arguments.out.resolve()
    try:
        liberty, supply = liberty_for(os.environ.get("SIGNOFF_CORNER", "tt"))
        if not arguments.fits.is_file():
            raise Failure(f"the loop model's fits {arguments.fits} are missing")
        netlist, cells = synthesize(directory / "synth", liberty)
        vcd, window = simulate(directory / "sim", netlist, arguments.fits.resolve())
        first, last = vcd_span(vcd)
        expected = window["end_ps"] - window["start_ps"]
        if window["cycles"] <= 0 or abs(first - window["start_ps"]) > 1 or abs(last - first - expected) > 1:
            raise Failure(f"the VCD spans {first} to {last} ps against the window's {window['start_ps']} to "
                          f"{window['end_ps']} ps")
        figures, annotated, clock_mw, modules = analyse(directory / "power", netlist, vcd, liberty, supply)
    except Failure as error:
        print(error, file=sys.stderr)
        return 1

    children = os.times()
    cpu = time.process_time() - started + children.children_user + children.children_system
    total = figures["total"]
    print(f"logic_power_mw = {total['total'] + clock_mw:.4f}")
    print(f"logic_internal_mw = {total['internal']:.4f}")
    print(f"logic_switching_mw = {total['switching'] + clock_mw:.4f}")
    print(f"logic_leakage_mw = {total['leakage']:.6f}")
    print(f"logic_clock_nets_mw = {clock_mw:.4f}")
    print(f"logic_sequential_mw = {figures['sequential']['total']:.4f}")
    print(f"logic_combinational_mw = {figures['combinational']['total']:.4f}")
    for scope, power in sorted(modules.items(), key=lambda item: -item[1]):
        print(f"logic_power_{scope}_mw = {power:.4f}")
    print(f"logic_cells = {cells}")
    print(f"logic_annotated_pins = {annotated}")
    print(f"power_window_cycles = {window['cycles']}")
    print(f"power_window_start_us = {window['start_ps'] * 1e-6:.2f}")
    print(f"power_window_first_mhz = {window['first_mhz']:.3f}")
    print(f"power_window_last_mhz = {window['last_mhz']:.3f}")
    print(f"logic_lock_us = {window['lock_us']:.1f}")
    print(f"logic_power_cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
