"""Loop deck composer tests."""

import re

import pytest

from ledam.loopdeck import BEHAVIOURAL, BLOCKS, VECTORS, loop_deck


def includes(deck):
    return re.findall(r'^\.include "(.+)"$', deck, re.M)


def test_all_behavioural():
    deck = loop_deck(8, 40.0, 12e-9)
    paths = includes(deck)
    assert paths[:-1] == [str(BEHAVIOURAL / f"{block}.spice") for block in BLOCKS]
    assert paths[-1].endswith("spice/ledam.spice")


def test_swap_set():
    deck = loop_deck(7, 0.0, 12e-9, transistor=("ring", "pd"), netlists="cells.spice",
                     header="corner.spice")
    paths = includes(deck)
    assert paths[0] == "corner.spice"
    behavioural = [path for path in paths if path.startswith(str(BEHAVIOURAL))]
    assert sorted(behavioural) == sorted(str(BEHAVIOURAL / f"{block}.spice")
                                         for block in BLOCKS if block not in ("ring", "pd"))
    assert paths.index("cells.spice") > max(paths.index(path) for path in behavioural)


def test_all_transistor():
    deck = loop_deck(8, 40.0, 12e-9, transistor=BLOCKS, netlists=["cells.spice", "ring.spice"])
    paths = includes(deck)
    assert not any(path.startswith(str(BEHAVIOURAL)) for path in paths)
    assert paths[:2] == ["cells.spice", "ring.spice"]


def test_bad_block_name():
    with pytest.raises(ValueError, match="unknown block"):
        loop_deck(8, 40.0, 12e-9, transistor=("rings",), netlists="cells.spice")


def test_transistor_needs_netlist():
    with pytest.raises(ValueError, match="netlist"):
        loop_deck(8, 40.0, 12e-9, transistor=("cp",))


def test_bad_ratio_and_code():
    with pytest.raises(ValueError, match="ratio"):
        loop_deck(5, 40.0, 12e-9)
    with pytest.raises(ValueError, match="band"):
        loop_deck(8, 40.0, 12e-9, band=16)


def test_bench_lines():
    deck = loop_deck(6, 40.0, 12e-9, band=13, trim=8, vctrl=0.82)
    assert "set num_threads=1" in deck
    assert ".option method=trap" in deck
    assert ".ic v(xdut.vctrl)=0.820000" in deck
    assert re.search(r"^wrdata \S+ " + re.escape(" ".join(VECTORS)) + "$", deck, re.M)

    # Check codes: ratio 00, band 1101, trim 1000
    levels = dict(re.findall(r"^v(\w+) \w+_src 0 ([\d.]+)$", deck, re.M))
    assert [levels[f"ratio{bit}"] for bit in (1, 0)] == ["0.0", "0.0"]
    assert [levels[f"band{bit}"] for bit in (3, 2, 1, 0)] == ["1.8", "1.8", "0.0", "1.8"]
    assert [levels[f"trim{bit}"] for bit in (3, 2, 1, 0)] == ["1.8", "0.0", "0.0", "0.0"]

    # Check the reference moves earlier by the phase error
    start = float(re.search(r"^vref ref_src 0 pulse\(0 1.8 (\S+)", deck, re.M).group(1))
    assert start == pytest.approx(2e-9 - 40e-12)


def test_enable_after_settling():
    deck = loop_deck(8, 40.0, 3e-9, t_enable=38e-9, cycles=25)
    for name in ("inj_en", "cp_en"):
        wave = re.search(rf"^v{name} {name}_src 0 (.+)$", deck, re.M).group(1)
        assert wave.startswith("pwl(0 0.0 3.800000e-08 0.0")
    stop = float(re.search(r"^tran \S+ (\S+)", deck, re.M).group(1))
    assert stop == pytest.approx(38e-9 + 25 * 10e-9)
    with pytest.raises(ValueError, match="t_enable"):
        loop_deck(8, 40.0, 3e-9, t_enable=1e-9)
