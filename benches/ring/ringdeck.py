"""Deck pieces shared by the ring's helper scripts."""

import os
import re
from pathlib import Path

from ledam import spiceio

ROOT = Path(__file__).resolve().parents[2]
CELLS = ("ring_stage", "band_bank", "ring_mux", "bias")
TT = {"corner": "tt", "process": "tt", "vdd": 1.8, "temp": 27.0}


def corner():
    """The corner signoff runs in, or tt when the script runs on its own."""
    if "SIGNOFF_HEADER" in os.environ:
        return {"corner": os.environ.get("SIGNOFF_CORNER", "?"), "process": os.environ.get("SIGNOFF_PROCESS", "?"),
                "vdd": float(os.environ["SIGNOFF_VDD"]), "temp": float(os.environ["SIGNOFF_TEMP"])}
    return dict(TT)


def header():
    """Model and corner lines: signoff's header, or the kit's tt library."""
    if "SIGNOFF_HEADER" in os.environ:
        return [f".include {os.environ['SIGNOFF_HEADER']}"]
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return [f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt", ".temp 27", ".param vdd=1.8"]


def netlists():
    """The leaf netlists as text, from signoff's netlist or from build/xschem."""
    return spiceio.leaf_netlists(CELLS, ROOT)


def ring_netlist():
    return (ROOT / "spice" / "ring.spice").read_text()


def subckt(text, name):
    """The .subckt NAME ... .ends block of a netlist."""
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b.*?$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise spiceio.SimulationError(f"no subcircuit {name} in the netlist")
    return match.group(0)


def bias_lines():
    """Stand-in for the bias block: the two diode devices it mirrors from, fed 10 uA each."""
    return [
        "ibn vdd vbn 10u",
        "xbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 "
        "nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1",
        "ibp vbp vss 10u",
        "xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 "
        "nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1",
    ]


def band_lines(code, vdd):
    lines = []
    for bit in range(4):
        level = vdd if (code >> bit) & 1 else 0
        lines += [f"vb{bit} b{bit} 0 {level}", f"rb{bit} b{bit} band{bit} 1k"]
    return lines


def run(deck_text, folder, name):
    """Write and run one deck in folder; return the log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck_text)
    return spiceio.run_ngspice(f"{name}.sp", folder, log=f"{name}.log")
