"""Drawn-ring top-level bench tests."""

from types import SimpleNamespace

import numpy as np
import pytest

from ledam import drawnbench
from ledam.drawnbench import Corner, Free, deck, loop_figures, per_fb
from ledam.spiceio import SimulationError

# Band frequencies at vmid at tt on the drawn ring (run xa-sense-tt), bands 0 to 7
TT_BANDS = [921.6e6, 834.7e6, 744.6e6, 682.3e6, 612.4e6, 566.5e6, 525e6, 487.2e6]


def corner(tmp_path, text=" xmux_n0s xmux_nfb \n"):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* corner\n")
    netlist.write_text(text)
    environ = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
               "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8"}
    return Corner("test", environ)


def table_free(frequencies):
    """A Free whose band runs read a table, counting the bands it measured."""
    free = Free(SimpleNamespace(vdd=1.8, sense_nets=[], folder=None))
    free.measured = []

    def measure_bands(bands, slowest):
        for band in bands:
            if 0 <= band <= 15 and band not in free.bands:
                free.bands[band] = frequencies[band]
                free.measured.append(band)

    free.measure_bands = measure_bands
    return free


def test_corner_needs_signoff():
    with pytest.raises(SimulationError, match="not set"):
        Corner("test", {})


def test_corner_finds_sense_nets(tmp_path):
    assert corner(tmp_path).sense_nets == ["xmux_n0s", "xmux_nfb"]


def test_free_deck(tmp_path):
    text = deck(corner(tmp_path), 8, 2, 0.9, 50e-9)
    lines = text.splitlines()
    assert lines[0].startswith("* ")
    assert "vvctrl xdut.vctrl 0 0.900000" in lines
    assert "rref ref_src ref_in 50" in lines
    assert "vinj_en inj_en_src 0 0.0" in lines and "vcp_en cp_en_src 0 0.0" in lines
    assert "rinj_en inj_en_src inj_en 500" in lines
    assert "vgate_en gate_en_src 0 1.8" in lines
    levels = {line.split()[0]: line.split()[-1] for line in lines if line.startswith("vband")}
    assert levels == {"vband3": "0.0", "vband2": "0.0", "vband1": "1.8", "vband0": "0.0"}
    assert "1.000e-10 1.000e-10" in text
    assert ".ic" not in text


def test_vmid_deck(tmp_path):
    assert "evctrl xdut.vctrl 0 xdut.vmid 0 1" in deck(corner(tmp_path), 8, 0, "vmid", 30e-9)


def test_loop_deck(tmp_path):
    text = deck(corner(tmp_path), 8, 2, 0.901, 1e-6, loop=True)
    lines = text.splitlines()
    assert ".ic v(xdut.vctrl)=0.901000" in lines
    assert not any(line.startswith("vvctrl") for line in lines)
    enable = "pwl(0 0.0 2.500000e-09 0.0 2.550000e-09 1.8)"
    for name in ("ring_en", "cnt_rst_n", "inj_en", "cp_en"):
        assert f"v{name} {name}_src 0 {enable}" in lines
    assert "vacq acq_src 0 pwl(0 1.8 3.000000e-07 1.8 3.000500e-07 0.0)" in lines
    assert "vgate_en gate_en_src 0 pwl(0 0.0 3.400000e-07 0.0 3.400500e-07 1.8)" in lines
    trim = {line.split()[0]: line.split()[-1] for line in lines if line.startswith("vtrim")}
    assert trim == {"vtrim3": "1.8", "vtrim2": "0.0", "vtrim1": "0.0", "vtrim0": "0.0"}


def test_deck_rejects_ratio(tmp_path):
    with pytest.raises(ValueError, match="6, 7 or 8"):
        deck(corner(tmp_path), 5, 0, 0.9, 1e-8)


@pytest.mark.parametrize("n, band", [(6, 4), (7, 3), (8, 1)])
def test_band_rule(n, band):
    frequencies = TT_BANDS + [450e6 - 20e6 * code for code in range(8)]
    free = table_free(frequencies)
    assert free.band(n * 1e8) == band


def test_band_rule_keeps_nearer_slower_band():
    frequencies = [900e6, 810e6, 795e6] + [700e6 - 20e6 * code for code in range(13)]
    assert table_free(frequencies).band(800e6) == 2


def test_band_rule_ends():
    slow = [700e6 - 10e6 * code for code in range(16)]
    assert table_free(slow).band(800e6) == 0
    fast = [2000e6 - 50e6 * code for code in range(16)]
    assert table_free(fast).band(600e6) == 15


def square(t, frequency, phase=0.0, vdd=1.8):
    return vdd / 2 * (1 + np.clip(4 * np.sin(2 * np.pi * (frequency * t + phase)), -1, 1))


def test_per_fb_counts():
    t = np.arange(0, 40e-9, 5e-12)
    data = {"time": t, "v(n0d)": square(t, 800e6, 0.3), "v(dead)": np.full_like(t, 1.8)}
    fb = drawnbench.falls({"time": t, "v(fb)": square(t, 800e6)}, "v(fb)", 1.8)
    result = {"fb": fb[2:24], "data": data}
    assert set(per_fb(result, "v(n0d)", 1.8)) == {1}
    assert set(per_fb(result, "v(dead)", 1.8)) == {0}


def loop_data(out_frequency, stop=600e-9):
    t = np.arange(0, stop, 5e-12)
    return {"time": t, "v(out)": square(t, out_frequency, 0.1), "v(xdut.ref)": square(t, 100e6),
            "v(xdut.vctrl)": np.linspace(0.9, 0.88, len(t))}


def test_loop_figures_locked():
    figures = loop_figures(loop_data(800e6), 8, 1.8)
    assert figures["edges_min"] == figures["edges_max"] == 8
    assert figures["vctrl_end_v"] == pytest.approx(0.88)
    assert figures["lock_error_ps"] < 1


def test_loop_figures_runaway():
    figures = loop_figures(loop_data(560e6), 8, 1.8)
    assert figures["edges_min"] in (5, 6) and figures["edges_max"] in (5, 6)
    assert "lock_error_ps" not in figures
