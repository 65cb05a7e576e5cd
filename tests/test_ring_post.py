"""Ring bench figures."""

import numpy as np
import pytest

from ledam import ring_post, spiceio

VDD = 1.8
VMID = 0.83
POINTS = [0.45, VMID - 0.1, VMID, VMID + 0.1, 1.25]


def write_index(folder, lines):
    (folder / "tune_index.txt").write_text("\n".join(["file code vctrl", *lines]) + "\n")


def write_run(path, period, duty, current=-1e-3, cycles=20, steps=200):
    """A rail-to-rail fb with the given period and a ck high for duty of it, rising a third
    of a period after fb."""
    t = np.linspace(0, cycles * period, cycles * steps + 1)
    phase = (t / period) % 1
    fb = np.where(phase < 0.5, VDD, 0.0)
    ck = np.where(((t / period - 1 / 3) % 1) < duty, VDD, 0.0)
    rows = ["time v(fb) v(ck) i(vdd)"]
    rows += [f"{a:.6e} {b:.4f} {c:.4f} {current:.6e}" for a, b, c in zip(t, fb, ck)]
    path.write_text("\n".join(rows) + "\n")


def curves(centres, slope=1.0):
    """Results {code: [(vctrl, result)]} rising linearly about each band's centre at vmid."""
    results = {}
    for code, centre in centres.items():
        results[code] = [(v, {"f_mhz": centre * (1 + slope * (v - VMID)), "power_mw": 2.0 + code / 10,
                              "ck_duty_pct": 50.0 + code / 10}) for v in POINTS]
    return results


def test_read_index_takes_the_vmid_line(tmp_path):
    write_index(tmp_path, ["vmid 0.8026", "tune_0_0.txt 0 0.45"])
    vmid, runs = ring_post.read_index(tmp_path)
    assert vmid == pytest.approx(0.8026)
    assert runs == [(0, 0.45, tmp_path / "tune_0_0.txt")]


@pytest.mark.parametrize("lines", [
    ["tune_0_0.txt 0 0.45"],
    ["vmid 0.80", "vmid 0.81", "tune_0_0.txt 0 0.45"],
    ["vmid", "tune_0_0.txt 0 0.45"],
    ["vmid abc", "tune_0_0.txt 0 0.45"],
    ["vmid 0", "tune_0_0.txt 0 0.45"],
])
def test_read_index_fails_without_one_good_vmid(tmp_path, lines):
    write_index(tmp_path, lines)
    with pytest.raises(spiceio.SimulationError, match="vmid"):
        ring_post.read_index(tmp_path)


def test_read_index_fails_on_a_garbled_run_line(tmp_path):
    write_index(tmp_path, ["vmid 0.83", "tune_0_0.txt zero 0.45"])
    with pytest.raises(spiceio.SimulationError, match="line 3"):
        ring_post.read_index(tmp_path)


def test_analyse_run_gives_frequency_and_duty(tmp_path):
    path = tmp_path / "run.txt"
    write_run(path, 1.25e-9, 0.4)
    result = ring_post.analyse_run(path, VDD, 0, VMID)
    assert result["f_mhz"] == pytest.approx(800, rel=1e-3)
    assert result["ck_duty_pct"] == pytest.approx(40, abs=0.5)
    assert result["power_mw"] == pytest.approx(1.8, rel=1e-3)


def test_analyse_run_fails_on_a_stopped_ring(tmp_path):
    path = tmp_path / "run.txt"
    write_run(path, 1.25e-9, 0.5, cycles=6)
    with pytest.raises(spiceio.SimulationError, match="did not oscillate"):
        ring_post.analyse_run(path, VDD, 3, VMID)


def test_figures_take_the_fastest_and_slowest_band_at_vmid():
    # Put the fastest band in the middle of the codes and the slowest first, so that neither is
    # found by position
    centres = {code: 600.0 + 20 * code for code in range(16)}
    centres[7], centres[0] = 1000.0, 500.0
    values, _ = ring_post.figures(curves(centres), VMID)
    assert values["f_vmid_fast_mhz"] == pytest.approx(1000.0)
    assert values["f_vmid_slow_mhz"] == pytest.approx(500.0)


def test_figures_measure_fine_range_and_gain_about_vmid():
    centres = {code: 1000.0 / (1 + 0.1 * code) for code in range(16)}
    values, _ = ring_post.figures(curves(centres, slope=0.5), VMID)
    assert values["fine_down_pct"] == pytest.approx(100 * 0.5 * (VMID - 0.45))
    assert values["fine_up_pct"] == pytest.approx(100 * 0.5 * (1.25 - VMID))
    assert values["krel_vmid_min_per_v"] == pytest.approx(0.5)
    assert values["krel_vmid_max_per_v"] == pytest.approx(0.5)
    assert values["ck_duty_min_pct"] == pytest.approx(50.0)
    assert values["ck_duty_max_pct"] == pytest.approx(51.5)


def test_figures_take_power_in_the_band_nearest_800_mhz():
    centres = {code: 1000.0 / (1 + 0.1 * code) for code in range(16)}
    values, _ = ring_post.figures(curves(centres), VMID)
    nearest = min(centres, key=lambda code: abs(centres[code] - 800))
    assert values["power_mw"] == pytest.approx(2.0 + nearest / 10)


def test_figures_fail_when_vmid_lies_outside_the_runs():
    centres = {code: 1000.0 / (1 + 0.1 * code) for code in range(16)}
    with pytest.raises(spiceio.SimulationError, match="outside"):
        ring_post.figures(curves(centres), 1.3)
