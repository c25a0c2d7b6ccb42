import os
from pathlib import Path
from xml.etree import ElementTree

import numpy as np

from model import loop as loop_model

ROOT = Path(__file__).resolve().parent.parent
TOP = "madrona_ctrl"
PERIOD_PS = round(loop_model.PERIOD * 1e12)
# the logic's outputs are read this long after each rising edge, once its registers have switched
READ_DELAY_PS = 1
# the quantizer's bit changes this long after the falling edge
BIT_DELAY_PS = 50
DIVIDER_HIGH_PS = 2500
RESET_CYCLES = 4
OUTPUTS = ("band", "pstep", "ptap", "dac_code", "mod", "cancel_code", "dither", "tdc_rst", "lock", "lol", "cal_fail")
RECORDED = ("time", "frequency", "vtune", "error", "level", "bit", "cycles")
TRACE = RECORDED + OUTPUTS
# the modulator's error word counts oscillator cycles in 16 fractional bits
ERROR_BITS = 18
ERROR_FRACTION_BITS = 16


def live_taps(dut):
    # madrona_ctrl reads back no tap mask, so the benches take the sequencer's own
    return loop_model.TAPS - bin(int(dut.tap_mask.value)).count("1")


def runner():
    from cocotb_tools.runner import get_runner

    return get_runner("icarus")


def build(directory, sources=None, top=TOP):
    """Compile the logic with top, madrona_ctrl unless given, in directory."""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    if sources is None:
        sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise RuntimeError("no logic sources to build")
    try:
        runner().build(sources=[str(source) for source in sources], hdl_toplevel=top, build_dir=directory,
                       always=True, log_file=directory / "build.log")
    except (SystemExit, Exception) as error:
        raise RuntimeError(f"the logic failed to build, see {directory / 'build.log'}: {error}") from None
    return directory


def run(directory, test_module, testcase=None, environment=None, top=TOP):
    """Run cocotb tests of test_module on the logic built in directory; every test must be there and pass."""
    directory = Path(directory)
    if isinstance(testcase, str):
        testcase = [testcase]
    name = "_".join(testcase) if testcase else test_module.replace(".", "_")
    work = directory / name
    work.mkdir(parents=True, exist_ok=True)
    results = work / "results.xml"
    if results.exists():
        results.unlink()
    path = [str(ROOT)] + [p for p in os.environ.get("PYTHONPATH", "").split(os.pathsep) if p]
    extra = {"PYTHONPATH": os.pathsep.join(path)}
    extra.update(environment or {})
    try:
        runner().test(test_module=test_module, hdl_toplevel=top, hdl_toplevel_lang="verilog", testcase=testcase, build_dir=directory,
                      test_dir=work, extra_env=extra, results_xml=str(results), log_file=work / "sim.log")
    except (SystemExit, Exception) as error:
        if not results.exists():
            raise RuntimeError(f"cocotb run of {name} failed, see {work / 'sim.log'}: {error}") from None
    return read_results(results, testcase)


def read_results(path, testcase=None):
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"no cocotb results in {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise RuntimeError(f"cocotb results in {path} are garbled: {error}") from None
    outcome = {}
    for case in root.iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        skipped = case.find("skipped") is not None
        outcome[case.get("name")] = "failed" if failed else "skipped" if skipped else "passed"
    if not outcome:
        raise RuntimeError(f"{path} holds no test result")
    missing = [name for name in testcase or () if name not in outcome]
    bad = [name for name, result in outcome.items() if result != "passed"]
    if missing or bad:
        raise RuntimeError(f"cocotb tests missing {missing} or not passed {bad}, see {path}")
    return outcome


class Harness:
    """Closes the loop, cycle by cycle, between madrona_ctrl in the simulator and the loop model."""

    INPUTS = ("clk_ref", "clk_div", "rst_n", "tdc_bit", "reg_write", "reg_address", "reg_wdata")
    OUTPUTS = OUTPUTS

    def __init__(self, dut, loop):
        self.dut = dut
        self.loop = loop
        self.cycle = 0
        self.in_reset = True
        self.outputs = {name: 0 for name in self.OUTPUTS}
        self.columns = RECORDED + self.OUTPUTS
        self.rows = {name: [] for name in self.columns}
        self.divider_fall = None
        self.divider_edges = []
        self.started = False
        self.write_pending = False
        for name in self.INPUTS:
            getattr(dut, name).value = 0

    @property
    def trace(self):
        return {name: np.array(values) for name, values in self.rows.items()}

    def clear_trace(self):
        self.rows = {name: [] for name in self.columns}
        self.divider_edges = []

    def now_ps(self):
        from cocotb.utils import get_sim_time

        return get_sim_time("ps")

    async def wait_until(self, time_ps):
        from cocotb.triggers import Timer

        delay = round(time_ps) - self.now_ps()
        if delay > 0:
            await Timer(delay, "ps")

    def value(self, name):
        signal = getattr(self.dut, name).value
        try:
            return int(signal)
        except ValueError:
            if self.in_reset:
                return 0
            raise RuntimeError(f"the logic's {name} is unknown ({signal}) at {self.now_ps()} ps") from None

    def read_outputs(self):
        self.outputs = {name: self.value(name) for name in self.OUTPUTS}

    def begin_cycle(self):
        outputs = self.outputs
        taps = bin(outputs["ptap"]).count("1")
        start = self.cycle * loop_model.PERIOD
        if not self.started:
            # the tune filter has settled at the first code, and the divider's first count starts now
            self.loop.tune.settle(outputs["dac_code"])
        self.loop.begin(start, outputs["band"], outputs["pstep"], taps, outputs["dac_code"])
        self.loop.hold_detector(start, outputs["tdc_rst"])
        if not self.started:
            self.loop.divider_fired(start, loop_model.DIVIDER_BASE + outputs["mod"])
            self.started = True

    async def start(self):
        if self.started:
            return
        await self.wait_until(self.cycle * PERIOD_PS)
        self.dut.clk_ref.value = 1
        self.loop.reference_edge(self.cycle * loop_model.PERIOD)
        await self.wait_until(self.cycle * PERIOD_PS + READ_DELAY_PS)
        self.read_outputs()
        self.begin_cycle()

    async def step(self):
        # from just after one rising edge to just after the next
        await self.start()
        loop = self.loop
        start = self.cycle * loop_model.PERIOD
        fall = start + loop_model.PERIOD / 2
        rise = start + loop_model.PERIOD
        decided = None
        bit_driven = False
        while True:
            events = [(rise, "rise")]
            if decided is None:
                events.append((fall, "fall"))
            elif not bit_driven:
                events.append((fall + BIT_DELAY_PS * 1e-12, "bit"))
            divider = loop.next_divider_edge()
            if divider is not None:
                events.append((divider, "divider"))
            if self.divider_fall is not None:
                events.append((self.divider_fall, "divider_fall"))
            time, kind = min(events)
            await self.wait_until(time * 1e12)
            if kind == "divider":
                modulus = loop_model.DIVIDER_BASE + self.value("mod")
                loop.divider_fired(time, modulus)
                self.divider_edges.append((time, modulus))
                self.dut.clk_div.value = 1
                self.divider_fall = time + DIVIDER_HIGH_PS * 1e-12
            elif kind == "divider_fall":
                self.dut.clk_div.value = 0
                self.divider_fall = None
            elif kind == "fall":
                self.dut.clk_ref.value = 0
                self.falling_edge(time)
                outputs = self.outputs
                cancel = loop_model.signed(outputs["cancel_code"], loop_model.CANCEL_BITS)
                decided = loop.decide(time, cancel, outputs["dither"], outputs["tdc_rst"])
                self.record(start, decided)
            elif kind == "bit":
                self.dut.tdc_bit.value = decided[0]
                bit_driven = True
            elif kind == "rise":
                break
        await self.wait_until(rise * 1e12)
        self.dut.clk_ref.value = 1
        loop.reference_edge(rise)
        self.cycle += 1
        await self.wait_until(rise * 1e12 + READ_DELAY_PS)
        if self.write_pending:
            self.dut.reg_write.value = 0
            self.write_pending = False
        self.read_outputs()
        self.begin_cycle()

    def falling_edge(self, time):
        """What a harness does on the reference's falling edge, before the quantizer decides; nothing here."""

    def record(self, start, decided):
        bit, error, level = decided
        row = {"time": start, "frequency": self.loop.average_hz, "vtune": self.loop.vtune, "error": error,
               "level": level, "bit": bit, "cycles": self.loop.cycles_at_start}
        row.update(self.outputs)
        for name, value in row.items():
            self.rows[name].append(value)

    async def run(self, cycles):
        for _ in range(int(cycles)):
            await self.step()

    async def reset(self, cycles=RESET_CYCLES):
        self.in_reset = True
        self.dut.rst_n.value = 0
        await self.run(cycles)
        self.dut.rst_n.value = 1
        await self.run(2)
        self.in_reset = False
        self.read_outputs()

    async def write(self, address, value):
        # taken on the next rising edge, and cleared just after it
        await self.start()
        self.dut.reg_address.value = int(address)
        self.dut.reg_wdata.value = int(value)
        self.dut.reg_write.value = 1
        self.write_pending = True
        await self.step()

    async def read(self, address):
        from cocotb.triggers import Timer

        await self.start()
        self.dut.reg_address.value = int(address)
        await Timer(1, "ps")
        return self.value("reg_rdata")


class HeldHarness(Harness):
    """Closes the loop around madrona_loop, the loop without the sequencer, as the step run of bench loop
    drives it. While the logic holds the loop the oscillator runs at the word's frequency, and each divider edge
    falls where the phase-domain divider of that run puts it, from the modulator's error and a fixed phase."""

    INPUTS = ("clk_ref", "clk_div", "rst_n", "tdc_bit")
    OUTPUTS = ("band", "pstep", "ptap", "dac_code", "mod", "cancel_code", "dither", "tdc_rst", "loop_hold",
               "accumulator_value")

    def __init__(self, dut, loop, word_hz, phase_s):
        super().__init__(dut, loop)
        self.word_hz = word_hz
        self.phase_s = phase_s
        self.moves = []

    def begin_cycle(self):
        super().begin_cycle()
        if self.outputs["loop_hold"]:
            self.loop.hold(self.word_hz)

    def falling_edge(self, time):
        # the phase-domain divider reads the modulator's error on this edge for the next rising edge
        if self.outputs["loop_hold"]:
            error = loop_model.signed(self.value("phase_error"), ERROR_BITS) / 2 ** ERROR_FRACTION_BITS
            rise = (self.cycle + 1) * loop_model.PERIOD
            self.moves.append(self.loop.place_divider(rise + error / self.word_hz + self.phase_s))
