"""Bring-up deck and bring-up code tests."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ledam.bringup import log_failures, parse_report
from ledam.modeldeck import DRIVE, SENSE, Params, clock_transitions, cosim_deck
from ledam.loopdeck import ROOT

CASES = Path(__file__).parent / "cases"
WRAPPER = ROOT / "sw" / "ledam_cosim.sv"


@pytest.fixture(scope="module")
def deck():
    params = Params(1.2e-9, 0.05e-9, 0.0, 0.85, [0.45, 0.65, 0.75, 0.85, 0.95, 1.05, 1.25],
                    [-0.4, -0.2, -0.1, 0.0, 0.1, 0.2, 0.4], 0.5, 0.3, 0.35, 1e-9, 45e-12,
                    140e-12, 30e-12, 0.9, 50e-12, 35e-12, 0.0, 22e-12, 22e-12, -10e-12,
                    -2.5e-12, 1.0, 100e-12, 260e-12, 60e-12, 1.1e-12, 0.42e-6, 1.8,
                    up=[10e-6] * 32, dn=[10e-6] * 32)
    return cosim_deck(params, "/run/ledam_ring.osdi", "build/bringup/ledam_cosim.so",
                      clock_transitions(1e-9, 2e-6), 2e-6)


def test_cosim_instance_and_vectors(deck):
    text = deck.replace("\n+", "")
    instance = re.search(r"^actrl \[ (.+?) \] \[ (.+?) \] ledam_ctrl$", text, re.M)
    assert instance
    assert instance.group(1).split() == list(SENSE)
    assert instance.group(2).split() == list(DRIVE)
    model = re.search(r'^\.model ledam_ctrl d_cosim simulation="(.+?)" delay=(\S+)$', deck, re.M)
    assert model and Path(model.group(1)).is_absolute()
    assert 1e-12 <= float(model.group(2)) < 1e-9


def test_every_bridge_and_gate_has_its_delays_set(deck):
    text = (ROOT / "model" / "ledam_model.spice").read_text().replace("\n+", " ") + deck
    models = re.findall(r"^\.model \S+ (adc_bridge|dac_bridge|d_\w+) \((.+)\)$", text, re.M)
    kinds = {kind for kind, _ in models}
    assert {"adc_bridge", "dac_bridge", "d_dff", "d_and"} <= kinds
    for kind, body in models:
        if kind in ("d_cosim", "d_pulldown", "d_pullup"):
            continue
        keys = {"adc_bridge": ("rise_delay", "fall_delay"), "dac_bridge": ("t_rise", "t_fall"),
                "d_dlatch": ("data_delay", "enable_delay")}.get(kind, ("rise_delay", "fall_delay"))
        for key in keys:
            value = re.search(rf"{key}=(\S+)", body)
            assert value, f"{kind} {key}"
            if not value.group(1).startswith("{"):
                assert float(value.group(1)) < 1e-9, f"{kind} {key}"


def test_run_stops_on_done_with_one_thread(deck):
    assert "set num_threads=1" in deck
    assert re.search(r"^stop when v\(done_a\) > 0\.5$", deck, re.M)
    assert re.search(r"^\.save .*v\(done_a\)", deck, re.M)
    assert re.search(r"^pre_osdi /run/ledam_ring\.osdi$", deck, re.M)


def test_wrapper_vectors_match_the_deck():
    text = WRAPPER.read_text()
    sense = re.search(r"assign \{([^}]+)\} = sense;", text).group(1)
    names = [name.strip() for name in sense.split(",")]
    assert names[:7] + names[8:] == list(SENSE[:7]) + ["bus_clk"]
    assert names[7] == "state" and SENSE[7:11] == ("state3", "state2", "state1", "state0")
    drive = re.search(r"assign drive = \{([^}]+)\};", text).group(1)
    assert [name.strip() for name in drive.split(",")] == list(DRIVE)


def test_parse_locked_report():
    report, outcome = parse_report((CASES / "bringup_locked.log").read_text())
    assert report[0].startswith("cosim: reset released")
    assert outcome == {"outcome": "locked", "bus_cycles": 912, "band": 6, "gain": 8, "trim": 7,
                       "count": 1024}


def test_parse_unfinished_report():
    report, outcome = parse_report((CASES / "bringup_unfinished.log").read_text())
    assert report and outcome is None
    assert log_failures((CASES / "bringup_unfinished.log").read_text()) == [
        "Error: d_cosim failed to load simulation binary."]


@pytest.fixture(scope="module")
def scripted(tmp_path_factory):
    gcc = shutil.which("gcc")
    assert gcc, "gcc is needed to build the bring-up code"
    binary = tmp_path_factory.mktemp("bringup") / "bringup_bus"
    subprocess.run([gcc, "-std=c11", "-Wall", "-Wextra", "-Werror", "-DLEDAM_POLL_LIMIT=100u",
                    "-DLEDAM_HOLD_POLLS=5u", f"-I{ROOT / 'sw'}", str(ROOT / "sw" / "bringup.c"),
                    str(CASES / "bringup_bus.c"), "-o", str(binary)], check=True)
    return binary


@pytest.mark.parametrize("scenario, status, message", [
    ("lock", 0, "bringup: band 6, gain 8, trim 7, count 1024 (1024 expected)"),
    ("cal_fail", 1, "bringup: FAILED, cal_fail"),
    ("trim_fail", 2, "bringup: FAILED, trim_fail"),
    ("timeout", 3, "bringup: FAILED, time-out: no lock within the poll limit"),
    ("refused", 4, "bringup: FAILED, write refused: TRIM write refused"),
    ("lost", 5, "bringup: FAILED, lock lost"),
])
def test_bringup_outcomes(scripted, scenario, status, message):
    result = subprocess.run([str(scripted), scenario], capture_output=True, text=True,
                            timeout=30)
    print(result.stdout)
    assert result.returncode == status
    assert message in result.stdout

