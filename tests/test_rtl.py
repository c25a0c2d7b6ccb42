import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCHES = sorted((ROOT / "tests" / "rtl").glob("*_test.sv"))
WRAPPER = ROOT / "benches" / "loop_cosim.sv"
SMOKE = ROOT / "benches" / "cosim_smoke.sp"
COSIM_IMAGE = ROOT / "build" / "rtl" / "loop_cosim.vvp"


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def compile_verilog(top, sources, image):
    result = subprocess.run(
        [tool("iverilog"), "-g2012", "-s", top, "-o", str(image), *map(str, sources)],
        capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stdout + result.stderr

    # icarus reports unsupported constructs as "sorry" and carries on, so any message fails
    messages = (result.stdout + result.stderr).strip()
    assert messages == "", messages


def test_every_module_has_a_bench():
    assert RTL, "no rtl sources"
    modules = {path.stem for path in RTL}
    benches = {path.stem.removesuffix("_test") for path in BENCHES}
    assert modules == benches


@pytest.mark.parametrize("bench", BENCHES, ids=lambda path: path.stem)
def test_unit_bench(bench, tmp_path):
    image = tmp_path / f"{bench.stem}.vvp"
    compile_verilog(bench.stem, [bench, *RTL], image)
    result = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, cwd=tmp_path)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "FAIL" not in output, output
    assert f"PASS {bench.stem.removesuffix('_test')}" in output, output


def test_cosim_smoke():
    COSIM_IMAGE.parent.mkdir(parents=True, exist_ok=True)
    compile_verilog("loop_cosim", [WRAPPER, *RTL], COSIM_IMAGE)
    result = subprocess.run([tool("ngspice"), "-b", str(SMOKE)], capture_output=True, text=True, cwd=ROOT)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    verdicts = re.findall(r"^cosim_ok = (\S+)$", output, re.MULTILINE)
    assert verdicts == ["1"], output
