"""Noise bench: reading ngspice's device noise and sorting it into sources."""

from pathlib import Path

import numpy as np
import pytest

from ledam import noisebench
from ledam.spiceio import SimulationError

CASE = Path(__file__).parent / "cases" / "noise_point.txt"
NFET = "m.xring.xmux.xm16.msky130_fd_pr__nfet_01v8"
VPC = "m.xring.xmg1.msky130_fd_pr__nfet_01v8"
RESISTOR = "r.xring.xstage1.xr2.rsky130_fd_pr__res_generic_po"


def columns():
    lines = CASE.read_text().split("\n")
    names = lines[0].split()
    rows = np.array([[float(value) for value in line.split()] for line in lines[1:] if line.strip()])
    return {name: rows[:, index] for index, name in enumerate(names)}


def test_device_noise_split_into_white_and_flicker():
    print("a mux nfet, a damping resistor and the vpc generator from the noise point of n1 at tt where vpc matters most")
    white, flicker, fast = noisebench.noise_vectors(CASE)
    data = columns()
    total = data["onoise." + NFET]
    slow = data["onoise." + NFET + ".1overf"]
    assert flicker[NFET] == pytest.approx(slow[:3] ** 2, rel=1e-9)
    assert white[NFET] == pytest.approx(total[2] ** 2 - slow[2] ** 2, rel=1e-6)
    assert fast[NFET] == pytest.approx(total[5] ** 2 - slow[5] ** 2, rel=1e-6)
    assert white[RESISTOR] == pytest.approx(data["onoise_" + RESISTOR][2] ** 2, rel=1e-9)
    assert np.all(flicker[RESISTOR] == 0)
    assert flicker[VPC][0] > 20 * flicker[VPC][2]
    print(f"  vpc generator at 1 GHz: {fast[VPC] / white[VPC]:.3g} of its white noise at 1 MHz")
    assert fast[VPC] < 0.5 * white[VPC]
    assert fast[NFET] > 0.5 * white[NFET]


def test_garbled_noise_output_fails(tmp_path):
    lines = CASE.read_text().split("\n")
    short = tmp_path / "short.txt"
    short.write_text("\n".join(lines[:2] + [" ".join(lines[2].split()[:-1])] + lines[3:]))
    with pytest.raises(SimulationError):
        noisebench.noise_vectors(short)
    missing = tmp_path / "missing.txt"
    missing.write_text("\n".join(lines[:3]))
    with pytest.raises(SimulationError):
        noisebench.noise_vectors(missing)
    empty = tmp_path / "empty.txt"
    empty.write_text("frequency onoise_spectrum\n1e4 1\n1e5 1\n1e6 1\n")
    with pytest.raises(SimulationError):
        noisebench.noise_vectors(empty)


def test_devices_sorted_into_blocks():
    values = {NFET: 1.0, "m.xbias.xmn1.msky130_fd_pr__nfet_01v8": 2.0, RESISTOR: 4.0,
              "m.xoutgate.xmpb1.msky130_fd_pr__pfet_01v8": 8.0, "rnoise_in": 16.0}
    assert noisebench.grouped(values) == {"ring": 5.0, "bias": 2.0, "loads": 24.0}


def test_held_levels_stay_within_the_rails():
    data = {"time": np.array([0.0, 1.0]), "v(a)": np.array([1.9, 2.0]), "v(b)": np.array([-0.1, 0.5])}
    levels = noisebench.levels_at(data, ["a", "b"], 0.5, 1.8)
    assert levels == pytest.approx({"a": 1.8, "b": 0.2})
