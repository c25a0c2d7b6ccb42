import os
import re
import subprocess
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
GATE_LENGTH_UM = 0.18

# internal units of the sky130 tech in Magic
UNIT_UM = 0.005

FULL_RULES = """gds read {gds}
if {{[lsearch [cellname list allcells] {cell}] < 0}} {{ quit -noprompt }}
load {cell}
select top cell
drc style drc(full)
drc check
drc catchup
foreach {{why boxes}} [drc listall why] {{
  foreach b $boxes {{ puts "error {{$why}} $b" }}
}}
puts "done"
quit -noprompt
"""


def magic(script):
    with tempfile.NamedTemporaryFile("w", suffix=".tcl", delete=False) as handle:
        handle.write(script)
    try:
        result = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), handle.name],
            capture_output=True, text=True, timeout=900, stdin=subprocess.DEVNULL)
    finally:
        os.unlink(handle.name)
    return result.stdout


def untapped(gds, cell):
    """licon.16 boxes of Magic's full rules, in um"""
    if not Path(gds).is_file():
        raise FileNotFoundError(gds)
    output = magic(FULL_RULES.format(gds=gds, cell=cell))
    if "\ndone" not in output:
        raise RuntimeError("magic stopped before the rules were read out")
    boxes = []
    for line in output.splitlines():
        found = re.match(r"error \{(.*)\} (-?\d+) (-?\d+) (-?\d+) (-?\d+)$", line)
        if found and "licon.16" in found.group(1):
            x1, y1, x2, y2 = (int(value) * UNIT_UM for value in found.groups()[1:])
            boxes.append((x2 - x1, y2 - y1))
    return boxes


def gate_width(boxes):
    """total width of the boxes if each is one varactor gate, else None"""
    total = 0.0
    for width, height in boxes:
        short, long = sorted((width, height))
        if abs(short - GATE_LENGTH_UM) > 1e-6:
            return None
        total += long
    return total


def varactor_width(netlist):
    total = 0.0
    for line in Path(netlist).read_text().splitlines():
        if "sky130_fd_pr__cap_var" not in line:
            continue
        width = float(re.search(r"\bW=([0-9.]+)", line).group(1))
        count = re.search(r"\bm=([0-9]+)", line)
        total += width * (int(count.group(1)) if count else 1)
    return total


def draw(tmp_path, body):
    magic(f"""drc off
cellname create sample
load sample
box 0 0 0 0
{body}
gds write {tmp_path}/sample.gds
quit -noprompt
""")
    return tmp_path / "sample.gds"


VARACTOR = "magic::gencell_create sky130_fd_pr__cap_var_lvt sky130 {w 5 l 0.18}\n"


def test_one_kit_varactor_gives_one_gate(tmp_path):
    boxes = untapped(draw(tmp_path, VARACTOR), "sample")
    assert len(boxes) == 1
    assert gate_width(boxes) == pytest.approx(5.0)


def test_two_fingers_count_twice(tmp_path):
    body = "magic::gencell_create sky130_fd_pr__cap_var_lvt sky130 {w 3 l 0.18 nf 2}\n"
    assert gate_width(untapped(draw(tmp_path, body), "sample")) == pytest.approx(6.0)


def test_box_of_another_shape_is_no_gate():
    assert gate_width([(0.18, 5.0), (0.5, 0.5)]) is None
    assert gate_width([(0.5, 0.5), (0.18, 5.0)]) is None
    assert gate_width([(5.0, 0.18)]) == pytest.approx(5.0)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        untapped(tmp_path / "none.gds", "sample")


def test_garbled_layout_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(RuntimeError):
        untapped(garbled, "sample")


def test_varactor_width_from_netlist(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("XC8 a b c sky130_fd_pr__cap_var_lvt W=5 L=0.18 m=180\n"
                       "XC1 a c sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1\n"
                       "XCP0P a d c sky130_fd_pr__cap_var_lvt W=5 L=0.18 m=1\n")
    assert varactor_width(netlist) == pytest.approx(905.0)


def test_core_untapped_errors_are_its_varactor_gates():
    boxes = untapped(ROOT / "build/layout/vco_core.gds", "vco_core")
    assert gate_width(boxes) == pytest.approx(varactor_width(ROOT / "build/netlist/vco_core.spice"))
