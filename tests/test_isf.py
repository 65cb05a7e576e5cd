"""Impulse sensitivity from charge kicks."""

import numpy as np
import pytest

from ledam import isf

PERIOD = 1.25e-9


def runs(steps, kick_times, disturb=0.0):
    """Edge sets of an unkicked and a kicked run, each kick adding a phase step.

    The first edge after each kick also moves by `disturb`, as the swing recovers.
    """
    base = np.arange(40) * PERIOD + 0.3e-9
    kicked = base.copy()
    for step, time in zip(steps, kick_times):
        kicked[base > time] += step
        following = np.flatnonzero(base > time)[0]
        kicked[following] += disturb
    return [kicked], [base]


def test_phase_steps_recovered_in_order():
    print("steps of +2, -1 and +3 ps at three kicks, with the recovering edge moved by 0.5 ps")
    times = np.array([5.4, 10.4, 15.7]) * PERIOD
    kicked, base = runs([2e-12, -1e-12, 3e-12], times, disturb=0.5e-12)
    steps = isf.phase_steps(kicked, base, times, PERIOD)
    assert steps == pytest.approx([2e-12, -1e-12, 3e-12], abs=1e-18)


def test_phase_steps_refuse_lost_edge():
    times = np.array([5.4]) * PERIOD
    kicked, base = runs([1e-12], times)
    with pytest.raises(ValueError):
        isf.phase_steps([kicked[0][:-1]], base, times, PERIOD)


def test_phase_steps_refuse_kick_without_edges():
    kicked, base = runs([1e-12], [5.4 * PERIOD])
    with pytest.raises(ValueError):
        isf.phase_steps(kicked, base, [80 * PERIOD], PERIOD)


def test_kick_wave_carries_its_charge():
    points = np.array(isf.kick_wave([1e-9, 2e-9], [2e-15, -1e-15], 4e-12))
    charge = np.trapezoid(points[:, 1], points[:, 0])
    assert charge == pytest.approx(1e-15, rel=1e-9)
    first = points[(points[:, 0] < 1.5e-9)]
    assert np.trapezoid(first[:, 1], first[:, 0]) == pytest.approx(2e-15, rel=1e-9)


def test_kick_wave_refuses_overlap():
    with pytest.raises(ValueError):
        isf.kick_wave([1e-9, 1.002e-9], [1e-15, 1e-15], 4e-12)


def test_phases_from_last_rising_edge():
    edges = np.arange(5) * PERIOD
    assert isf.phases([0.25 * PERIOD, 3.9 * PERIOD], edges, PERIOD) == pytest.approx([0.25, 0.9])
    with pytest.raises(ValueError):
        isf.phases([-0.1 * PERIOD], edges, PERIOD)


def test_periodic_weights_wrap_around():
    phase = np.array([0.1, 0.4, 0.7, 0.9])
    values = np.array([1.0, 4.0, 7.0, 9.0])
    grid = np.array([0.0, 0.25, 0.95])
    weights = isf.periodic_weights(phase, grid)
    # 0.0 lies between 0.9 and 1.1 and 0.95 between 0.9 and 1.1, both halfway from 9 to 1
    assert weights @ values == pytest.approx([5.0, 2.5, 7.0])
    assert weights.sum(axis=1) == pytest.approx(np.ones(3))


def test_clean_edges_drop_kick_glitch():
    print("a rise pulled back across mid-supply for 4 ps, and a clean 500 ps pulse")
    rises, falls = isf.clean_edges([1.000e-9, 1.006e-9, 2.0e-9], [1.004e-9, 1.5e-9, 2.5e-9])
    assert rises == pytest.approx([1.006e-9, 2.0e-9], abs=1e-16)
    assert falls == pytest.approx([1.5e-9, 2.5e-9], abs=1e-16)


def test_clean_edges_drop_glitch_on_a_fall():
    rises, falls = isf.clean_edges([0.4e-9, 0.904e-9, 1.4e-9], [0.9e-9, 0.906e-9])
    assert rises == pytest.approx([0.4e-9, 1.4e-9], abs=1e-16)
    assert falls == pytest.approx([0.906e-9], abs=1e-16)


def test_clean_edges_keep_a_lone_edge():
    rises, falls = isf.clean_edges([], [0.5e-9])
    assert len(rises) == 0 and falls == pytest.approx([0.5e-9], abs=1e-16)
