"""Bring-up deck and bring-up code tests."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ledam.bringup import DRIVE, SENSE, bringup_deck, log_failures, parse_report, trim_vctrl
from ledam.loopdeck import BEHAVIOURAL, BLOCKS, ROOT

CASES = Path(__file__).parent / "cases"
WRAPPER = ROOT / "sw" / "ledam_cosim.sv"


@pytest.fixture(scope="module")
def deck():
    return bringup_deck("build/bringup/ledam_cosim.so")


def test_includes_every_behavioural_block(deck):
    paths = re.findall(r'^\.include "(.+)"$', deck, re.M)
    assert paths[:-1] == [str(BEHAVIOURAL / f"{block}.spice") for block in BLOCKS]
    assert paths[-1].endswith("spice/ledam.spice")


def test_cosim_instance_and_vectors(deck):
    instance = re.search(r"^actrl \[(.+?)\] \[(.+?)\] ledam_ctrl$", deck, re.M)
    assert instance
    assert instance.group(1).split() == [f"d_{name}" for name in SENSE]
    assert instance.group(2).split() == [f"d_{name}" for name in DRIVE]
    model = re.search(r'^\.model ledam_ctrl d_cosim simulation="(.+?)" delay=(\S+)$', deck, re.M)
    assert model and Path(model.group(1)).is_absolute()
    assert 1e-12 <= float(model.group(2)) < 1e-9


def test_every_bridge_has_its_delays_set(deck):
    models = re.findall(r"^\.model \S+ (adc_bridge|dac_bridge) \((.+)\)$", deck, re.M)
    assert {kind for kind, _ in models} == {"adc_bridge", "dac_bridge"}
    for kind, text in models:
        keys = ("rise_delay", "fall_delay") if kind == "adc_bridge" else ("t_rise", "t_fall")
        for key in keys:
            value = re.search(rf"{key}=(\S+)", text)
            assert value and float(value.group(1)) < 1e-9, f"{kind} {key}"


def test_controls_reach_the_top_through_1k(deck):
    for name in DRIVE:
        if name != "done":
            assert re.search(rf"^r{name} {name}_src {name} 1k$", deck, re.M), name


def test_run_stops_on_done_with_one_thread(deck):
    assert "set num_threads=1" in deck
    assert re.search(r"^\.save v\(done\)", deck, re.M)
    assert re.search(r"^stop when v\(done\) > 0\.9$", deck, re.M)
    tran = re.search(r"^tran \S+ (\S+) 0 (\S+)$", deck, re.M)
    assert float(tran.group(2)) == pytest.approx(2.5e-12)


def test_bad_run_length():
    with pytest.raises(ValueError):
        bringup_deck("x.so", stop=100e-9)
    with pytest.raises(ValueError):
        bringup_deck("x.so", time_step=0)


def test_wrapper_vectors_match_the_deck():
    text = WRAPPER.read_text()
    sense = re.search(r"assign \{([^}]+)\} = sense;", text).group(1)
    names = [name.strip() for name in sense.split(",")]
    assert names[:6] + names[7:] == list(SENSE[:6]) + ["bus_clk"]
    assert names[6] == "state" and SENSE[6:10] == ("state3", "state2", "state1", "state0")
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


def test_trim_vctrl(tmp_path):
    path = tmp_path / "vctrl.txt"
    path.write_text(" time v(xdut.vctrl)\n 0.0 0.85\n 1e-9 0.84\n 2e-9 0.0\n 3e-9 0.0\n")
    assert trim_vctrl(path, 1.5e-9) == 2
    assert path.read_text().splitlines()[-1] == " 1e-9 0.84"
