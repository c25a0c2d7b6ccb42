import pytest

from layout.merge_fingers import merge

NETLIST = """* cell, extracted by Magic
.subckt cell a b vss
X0 a b vss sky130_fd_pr__cap_var_lvt w=5 l=0.18
X1 a b vss sky130_fd_pr__cap_var_lvt w=5 l=0.18
X2 b a vss sky130_fd_pr__cap_var_lvt w=5 l=0.18
X3 a b vss sky130_fd_pr__cap_var_lvt w=5 l=0.18
X4 a b vss sky130_fd_pr__cap_var_lvt w=4 l=0.18
C0 a vss 1.2f
C1 a vss 1.2f
.ends cell
"""


def test_identical_fingers_become_one_instance():
    lines = merge(NETLIST).splitlines()
    assert "X0 a b vss sky130_fd_pr__cap_var_lvt w=5 l=0.18 m=3" in lines
    assert not any(line.startswith(("X1 ", "X3 ")) for line in lines)


def test_other_nodes_or_sizes_stay_apart():
    lines = merge(NETLIST).splitlines()
    assert "X2 b a vss sky130_fd_pr__cap_var_lvt w=5 l=0.18" in lines
    assert "X4 a b vss sky130_fd_pr__cap_var_lvt w=4 l=0.18" in lines


def test_capacitors_and_order_are_kept():
    lines = merge(NETLIST).splitlines()
    assert lines.count("C0 a vss 1.2f") == 1 and lines.count("C1 a vss 1.2f") == 1
    assert lines[1].startswith(".subckt") and lines[-1] == ".ends cell"


def test_existing_multiplier_fails():
    with pytest.raises(ValueError):
        merge(NETLIST.replace("w=4 l=0.18", "w=4 l=0.18 m=2"))


def test_garbled_netlist_fails():
    with pytest.raises(ValueError):
        merge("X0 a b vss sky130_fd_pr__cap_var_lvt w=5 l=0.18\n")
    with pytest.raises(ValueError):
        merge(NETLIST.replace("X4 a b vss", "X4 a b\n+ vss"))
