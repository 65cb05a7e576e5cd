"""Names altered in the loop bench's decks."""

import re
from types import SimpleNamespace

import numpy as np
import pytest

from ledam import blockbench
from ledam.loopbench import Bench

PORTS = {
    "bias": "bias_en ibias vbn vbp vmid vdd vss",
    "refbuf": "ref_in ref refck vdd vss",
    "ring": "ref sel en acq vctrl band3 band2 band1 band0 ring_en vbn vbp ck fb p1 p2 won late early "
            "n0d nfd vdd vss",
    "selcnt": "ck p1 p2 ratio1 ratio0 cnt_rst_n inj_en acq en sel win div state3 state2 state1 "
              "state0 vdd vss",
    "pd": "ref n0d nfd win trim3 trim2 trim1 trim0 pump_up pump_dn cp_en up upb dn dnb vdd vss",
    "outgate": "ck gate_en ring_en out parked vdd vss",
    "cp": "up upb dn dnb cp_gain4 cp_gain3 cp_gain2 cp_gain1 cp_gain0 trickle preset vmid ibias vctrl "
          "vdd vss",
    "loopcap": "vctrl vss",
}


def defined(deck):
    """Element and parameter names that a deck defines outside its control block."""
    elements, parameters = set(), set()
    netlist = deck.split(".control")[0]
    for line in netlist.splitlines():
        words = line.split()
        if not words or words[0][0] in "*+":
            continue
        if words[0].lower() == ".param":
            parameters.update(name.lower() for name in re.findall(r"(\w+)\s*=", line))
        elif not words[0].startswith("."):
            elements.add(words[0].lower())
    return elements, parameters


def altered(deck):
    """Element and parameter names that the deck's control block alters."""
    elements, parameters = set(), set()
    for control in re.findall(r"^\.control$(.*?)^\.endc$", deck, re.M | re.S):
        for line in control.splitlines():
            words = line.split()
            if not words:
                continue
            if words[0].lower() == "alter":
                elements.add(re.sub(r"^@|\[.*$", "", words[1]).lower())
            elif words[0].lower() == "alterparam":
                parameters.add(re.split(r"\s*=", " ".join(words[1:]))[0].lower())
    return elements, parameters


@pytest.fixture
def bench(tmp_path, monkeypatch):
    cells = tmp_path / "cells.spice"
    cells.write_text("".join(f".subckt {name} {ports}\n.ends {name}\n"
                             for name, ports in PORTS.items()))
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    setting = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(cells),
               "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8"}
    bench = Bench(setting)
    bench.netlists = [cells]
    return bench


def decks(bench):
    free = {"vctrl": 0.85, "frequency": 8e8, "ref_delay": 100e-12,
            "edges": 4e-9 + np.arange(40) / 8e8}
    refs = [12e-9, 22e-9]
    runs = [(0.8, "a.txt"), (0.9, "b.txt")]
    free["data"] = None
    return {
        "pump": blockbench.pump_deck(bench, 0.85),
        "capacitance": blockbench.capacitance_deck(bench, 0.85),
        "free": blockbench.block_deck(bench, 2, 0.85, refs, 30e-9, inj_en=0,
                                      trims=[(0.0, 0)], runs=runs),
        "trims": blockbench.block_deck(bench, 2, 0.85, refs, 30e-9, inj_en=1,
                                       trims=[(0.0, 8), (15e-9, 3)]),
        "loop": bench.deck(band=2, vctrl=0.85, cycles=2),
        "held loop": bench.deck(band=2, vctrl=0.85, cycles=2, t_enable=10e-9, hold=True),
        "injection": blockbench.injection_deck(bench, 2, free, 7, 10)[0],
    }


def test_every_alter_names_a_source_of_its_deck(bench):
    for name, deck in decks(bench).items():
        elements, parameters = defined(deck)
        changed_elements, changed_parameters = altered(deck)
        assert changed_elements <= elements, f"{name} deck alters {changed_elements - elements}"
        assert changed_parameters <= parameters, \
            f"{name} deck alters parameters {changed_parameters - parameters}"


def test_pump_deck_alters_every_gain_bit(bench):
    elements, _ = altered(blockbench.pump_deck(bench, 0.85))
    assert {f"vcp_gain{bit}" for bit in range(5)} <= elements


def test_checker_catches_an_undefined_source():
    deck = "* t\nvg0 g0 0 0\n.control\nalter vgcp_gain0 dc = 1\n.endc\n.end\n"
    elements, _ = defined(deck)
    changed, _ = altered(deck)
    assert changed - elements == {"vgcp_gain0"}


def test_gain_code_in_range():
    currents = 1e-6 * (16 + np.arange(32))
    assert blockbench.gain_code(currents, 20.2e-6) == 4
    assert blockbench.gain_code(currents, 15.6e-6) == 0


def test_gain_code_outside_range():
    currents = 1e-6 * (16 + np.arange(32))
    with pytest.raises(blockbench.SimulationError, match="outside 0 to 31"):
        blockbench.gain_code(currents, 9e-6)
    with pytest.raises(blockbench.SimulationError, match="outside 0 to 31"):
        blockbench.gain_code(currents, 60e-6)


def test_detector_takes_the_mux_edges(bench):
    deck = blockbench.injection_deck(bench, 2, {"vctrl": 0.85, "frequency": 8e8, "ref_delay": 100e-12,
                                                "edges": 4e-9 + np.arange(40) / 8e8}, 7, 10)[0]
    assert " won late early n0d nfd vdd 0 ring" in deck
    assert "xpd ref n0d nfd win " in deck


def test_injection_deck_runs_the_quiet_run_and_every_skew(bench):
    free = {"vctrl": 0.85, "frequency": 8e8, "ref_delay": 100e-12, "edges": 4e-9 + np.arange(40) / 8e8}
    deck, _, references = blockbench.injection_deck(bench, 2, free, 7, 10)
    assert len(references) == len(blockbench.INJECTION_SKEWS_PS) + 1
    assert deck.count("alter @vref[pwl]") == len(references)
    assert deck.count("\ntran ") == len(references)


def test_injection_deck_pumps_into_its_own_capacitor(bench):
    free = {"vctrl": 0.85, "frequency": 8e8, "ref_delay": 100e-12, "edges": 4e-9 + np.arange(40) / 8e8}
    deck = blockbench.injection_deck(bench, 2, free, 7, 10)[0]
    assert "xcp up upb dn dnb cp_gain4 cp_gain3 cp_gain2 cp_gain1 cp_gain0 trickle preset vmid ibias pumped" in deck
    assert "vpump pumped held 0" in deck and "xloopcap held 0 loopcap" in deck
    assert "cup up 0" not in deck


def test_injection_parts_hold_every_run_once(bench):
    free = {"vctrl": 0.85, "frequency": 8e8, "ref_delay": 100e-12, "edges": 4e-9 + np.arange(40) / 8e8}
    whole = blockbench.injection_deck(bench, 2, free, 7, 10)[2]
    parts = [blockbench.injection_deck(bench, 2, free, 7, 10, part=(index, blockbench.WORKERS))[2]
             for index in range(blockbench.WORKERS)]
    names = sorted(name for part in parts for _, name in part)
    assert names == sorted(name for _, name in whole)


def test_transistor_decks_solve_with_klu(bench):
    for name, deck in decks(bench).items():
        if name != "pump":
            assert ".option method=trap klu" in deck, f"{name} deck does not select KLU"


def test_behavioural_deck_keeps_the_default_solver():
    from ledam.loopdeck import loop_deck
    deck = loop_deck(8, 0.0, 3e-9)
    assert ".option method=trap\n" in deck and "klu" not in deck


def test_ratio_from_environment():
    import os
    import subprocess
    import sys

    # Run each import in its own interpreter, since the ratio is read at import
    def ratio(value):
        env = dict(os.environ, LEDAM_LOOP_RATIO=value)
        return subprocess.run([sys.executable, "-c", "import ledam.loopbench as l; print(l.N)"],
                              env=env, capture_output=True, text=True)

    assert ratio("6").stdout.strip() == "6"
    assert ratio("7").stdout.strip() == "7"
    refused = ratio("5")
    assert refused.returncode != 0 and "not 6, 7 or 8" in refused.stderr
