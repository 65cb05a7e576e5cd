"""Wiring capacitance reader of the drawn ring"""

import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "wire_caps", Path(__file__).resolve().parents[1] / "layout" / "wire_caps.py")
wire_caps = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(wire_caps)

NETLIST = """* test extraction
X0 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 a vss 2.5f
C1 b a 0.75f
C2 a VSUBS 1.2e-15
C3 b c 0.5p
""".splitlines()


def test_sums_every_neighbour_and_ground():
    caps = wire_caps.read_caps(NETLIST)
    total, ground, others = wire_caps.net_load(caps, "a")
    assert total == pytest.approx(4.45)
    assert ground == pytest.approx(3.7)
    assert others["b"] == pytest.approx(0.75)


def test_units_and_either_order():
    caps = wire_caps.read_caps(NETLIST)
    total, ground, others = wire_caps.net_load(caps, "b")
    assert total == pytest.approx(500.75)
    assert ground == 0
    assert set(others) == {"a", "c"}


def test_missing_net_fails():
    caps = wire_caps.read_caps(NETLIST)
    with pytest.raises(ValueError):
        wire_caps.net_load(caps, "n0")


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        wire_caps.read_caps(["C0 a vss two"])
    with pytest.raises(ValueError):
        wire_caps.read_caps(["C0 a"])


def test_netlist_without_capacitors_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* nothing\n.end\n")
    assert wire_caps.main([str(path), "n0"]) == 1
    assert wire_caps.main([str(tmp_path / "absent.spice"), "n0"]) == 1
