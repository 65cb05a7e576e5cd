"""Interactive ngspice session of the duty bench."""

import numpy as np
import pytest

from ledam.spiceio import SimulationError, read_wrdata
from ledam.spicesession import Session

DECK = """* pulse into an RC
v1 a 0 pulse(0 1 1n 0.1n 0.1n 2n 5n)
r1 a b 1k
c1 b 0 1p
.end
"""


def rising(folder, name):
    data = read_wrdata(folder / name, ("time", "v(a)"))
    t, v = data["time"], data["v(a)"]
    return t[-1], t[1:][(v[:-1] < 0.5) & (v[1:] >= 0.5)]


def test_halted_run_takes_an_altered_source(tmp_path):
    print("pulses every 5 ns from 1 ns, halted at 10 ns and moved to every 3 ns from 20.5 ns")
    with Session(tmp_path, DECK) as session:
        session.send("stop when time = 10n", "tran 10p 30n 0 10p", "wrdata first.txt v(a)")
        session.send("alter @v1[pulse] = [ 0 1 20.5n 0.1n 0.1n 1n 3n ]", "resume", "wrdata second.txt v(a)")
    end, edges = rising(tmp_path, "first.txt")
    assert end == pytest.approx(10e-9) and np.allclose(edges, [1.05e-9, 6.05e-9], atol=20e-12)
    end, edges = rising(tmp_path, "second.txt")
    assert end == pytest.approx(30e-9)
    assert np.allclose(edges, [1.05e-9, 6.05e-9, 20.55e-9, 23.55e-9, 26.55e-9, 29.55e-9], atol=20e-12)


def test_errors_raise(tmp_path):
    with Session(tmp_path / "alter", DECK) as session:
        with pytest.raises(SimulationError):
            session.send("alter vnone dc = 1")
    with pytest.raises(SimulationError):
        Session(tmp_path / "line", DECK.replace("r1 a b 1k", "r1 a b"))
    with pytest.raises(SimulationError):
        with Session(tmp_path / "missing", DECK.replace("r1 a b 1k", "x1 a b nosuch")) as session:
            session.send("tran 10p 1n")
