"""Duty cycle measurement and the duty bench's choices."""

import numpy as np
import pytest

from ledam.dutybench import (band_frequencies, fitted_period, next_vctrl, next_window, predicted_band,
                              settled_period, worst)
from ledam.measure import crossings, duty_pct
from ledam.spiceio import SimulationError

PERIOD = 1.25e-9


def square(duties, start=0.2e-9, step=1e-12):
    """A 0 to 1.8 V clock whose successive pulses have the given duty cycles, with 20 ps ramps."""
    edges = []
    for index, duty in enumerate(duties):
        rise = start + index * PERIOD
        edges += [(rise, "rise"), (rise + duty * PERIOD, "fall")]
    t = np.arange(0, start + (len(duties) + 1) * PERIOD, step)
    v = np.zeros(len(t))
    for time, sense in edges:
        ramp = np.clip((t - time) / 20e-12 + 0.5, 0, 1)
        v = v + 1.8 * ramp if sense == "rise" else v - 1.8 * ramp
    return t, v


def test_duty_of_a_known_clock():
    print("pulses of 48% and 52% alternating: mean 50%, narrowest 48%, widest 52%")
    t, v = square([0.48, 0.52] * 4 + [0.5])
    rises, falls = crossings(t, v, 0.9, "rise"), crossings(t, v, 0.9, "fall")
    mean, narrow, wide = duty_pct(rises, falls, 8)
    assert mean == pytest.approx(50.0, abs=0.01)
    assert narrow == pytest.approx(48.0, abs=0.01)
    assert wide == pytest.approx(52.0, abs=0.01)


def test_duty_tells_high_from_low():
    print("a 45% clock, and its inverse at 55%")
    t, v = square([0.45] * 6)
    rises, falls = crossings(t, v, 0.9, "rise"), crossings(t, v, 0.9, "fall")
    assert duty_pct(rises, falls, 4)[0] == pytest.approx(45.0, abs=0.01)
    assert duty_pct(falls, rises, 4)[0] == pytest.approx(55.0, abs=0.01)


def test_duty_refuses_missing_edges():
    t, v = square([0.5] * 3)
    rises, falls = crossings(t, v, 0.9, "rise"), crossings(t, v, 0.9, "fall")
    with pytest.raises(ValueError):
        duty_pct(rises, falls, 5)
    with pytest.raises(ValueError):
        duty_pct(rises, falls[1:], 2)
    with pytest.raises(ValueError):
        duty_pct([], falls, 1)


def test_worst_is_farthest_from_half_in_either_order():
    assert worst([49.0, 52.5, 51.0]) == 52.5
    assert worst([51.0, 52.5, 49.0]) == 52.5
    assert worst([50.5, 46.9, 52.0]) == 46.9
    assert worst([52.0, 46.9, 50.5]) == 46.9
    with pytest.raises(ValueError):
        worst([])


def test_predicted_band_follows_the_bank():
    print("band 0 at 1100 MHz, band 15 at 400 MHz: 1/f linear in the code")
    inverse = 1 / 1100e6 + (1 / 400e6 - 1 / 1100e6) * np.arange(16) / 15
    for code in (0, 5, 15):
        assert predicted_band(1 / inverse[code], 1100e6, 400e6) == code
    assert predicted_band(2e9, 1100e6, 400e6) == 0


def test_secant_and_first_step():
    print("f = 800 MHz x (1 + 1.5 (v - 0.8)): one step at the right gain and a secant land on 800 MHz")
    def ring(v):
        return 800e6 * (1 + 1.5 * (v - 0.8))
    assert next_vctrl([(0.85, ring(0.85))], 800e6, gain=1.5) == pytest.approx(0.8, abs=0.005)
    points = [(0.9, ring(0.9)), (0.85, ring(0.85))]
    assert next_vctrl(points, 800e6) == pytest.approx(0.8, abs=1e-9)
    assert next_vctrl(points[::-1], 800e6) == pytest.approx(0.8, abs=1e-9)
    assert next_vctrl([(0.7, ring(0.7))], 800e6, gain=1.5) > 0.7
    with pytest.raises(SimulationError):
        next_vctrl([(0.8, 700e6), (0.9, 700e6)], 800e6)


def test_period_fit_and_windows():
    print("edges every 1.25 ns from 1 ns: period 1.25 ns, windows on edges 8, 16, ...")
    edges = 1e-9 + 1.25e-9 * np.arange(20)
    assert fitted_period(edges, 3e-9, 8) == pytest.approx(1.25e-9, rel=1e-9)
    assert fitted_period(edges, 3e-9, 8, skip=2) == pytest.approx(1.25e-9, rel=1e-9)
    assert fitted_period(edges, 20e-9, 8) is None
    time, number = next_window(edges, 8, 1.25e-9, edges[-1])
    assert number == 24 and time == pytest.approx(edges[-1] + 4 * 1.25e-9)
    time, number = next_window(edges[:16], 8, 1.25e-9, edges[15] + 1e-12)
    assert number == 24 and time == pytest.approx(edges[15] + 8 * 1.25e-9)
    time, number = next_window(edges[:13], 6, 1.25e-9, 0)
    assert number == 18 and time == pytest.approx(edges[12] + 5 * 1.25e-9)


def test_band_frequencies_span_the_ends():
    frequencies = band_frequencies(1200e6, 300e6)
    assert frequencies[0] == pytest.approx(1200e6) and frequencies[15] == pytest.approx(300e6)
    assert np.all(np.diff(frequencies) < 0)


def test_natural_period_leaves_out_the_held_window_cycle():
    print("eight periods of 1.25 ns, one of them held off by 0.32 ns, at each place in the cycle")
    for place in range(8):
        periods = np.full(8, 1.25e-9)
        periods[place] += 0.32e-9
        edges = 5e-9 + np.concatenate([[0.0], np.cumsum(periods)])
        assert fitted_period(edges, 4e-9, 8, natural=True) == pytest.approx(1.25e-9, rel=1e-9)
    assert fitted_period(edges, 4e-9, 8) > 1.27e-9


def test_natural_period_refuses_too_few_edges():
    edges = 5e-9 + np.arange(6) * 1.25e-9
    assert fitted_period(edges, 4e-9, 8, natural=True) is None


def test_settled_period_extrapolates_a_geometric_approach():
    print("fits approaching 1282 ps with 0.84 of the change left each cycle, rising and falling")
    for sign in (1, -1):
        fits = [1282e-12 - sign * 10e-12 * 0.84 ** k for k in range(6)]
        assert settled_period(fits) == pytest.approx(1282e-12, rel=1e-9)
        assert abs(settled_period(fits) - 1282e-12) < abs(fits[-1] - 1282e-12) / 100


def test_settled_period_keeps_the_last_fit_without_a_trend():
    assert settled_period([1.25e-9, 1.26e-9]) == 1.26e-9
    assert settled_period([1.25e-9, 1.26e-9, 1.25e-9]) == 1.25e-9
    assert settled_period([1.25e-9, 1.25e-9, 1.25e-9]) == 1.25e-9
