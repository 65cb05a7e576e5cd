"""Ring decks of the noise and duty benches."""

import pytest

from ledam import clockdeck
from ledam.spiceio import SimulationError


def test_ring_ports_across_continuation_lines(tmp_path):
    ring = tmp_path / "ring.spice"
    ring.write_text("* ring\n.subckt ring ref sel ck fb\n+ won late early n0d nfd vdd vss\nx1 a b c\n.ends ring\n")
    assert clockdeck.ring_ports(ring) == ["ref", "sel", "ck", "fb", "won", "late", "early", "n0d", "nfd",
                                          "vdd", "vss"]
    (tmp_path / "none.spice").write_text(".subckt other a b\n.ends\n")
    with pytest.raises(SimulationError):
        clockdeck.ring_ports(tmp_path / "none.spice")


def test_damping_resistors_shorted_and_nothing_else():
    text = ("XR1 smp vdd sky130_fd_pr__res_generic_po W=1 L=3.9 m=1\n"
            "XM1 out in smp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4\n"
            "XR2 vss smn sky130_fd_pr__res_generic_po W=1 L=3.9 m=1\n"
            "XR3 a b sky130_fd_pr__res_high_po_0p35 L=8\n")
    shorted, count = clockdeck.short_damping(text)
    assert count == 2
    assert "VXR1 smp vdd 0" in shorted and "VXR2 vss smn 0" in shorted
    assert "XM1 out in smp vdd" in shorted and "res_high_po_0p35" in shorted


def test_drawn_ring_taken_from_the_netlist(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    environ = {"SIGNOFF_HEADER": str(header), "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt",
               "SIGNOFF_VDD": "1.8"}
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt ring_mux a b\n.ends\n")
    corner = clockdeck.Corner(dict(environ, SIGNOFF_NETLIST=str(cells)))
    assert corner.netlists == [cells, clockdeck.RING]
    drawn = tmp_path / "drawn.spice"
    drawn.write_text("* ring, extracted\n.SUBCKT ring ref sel vdd vss\n.ends\n")
    corner = clockdeck.Corner(dict(environ, SIGNOFF_NETLIST=str(drawn)))
    assert corner.netlists == [drawn]
