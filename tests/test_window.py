import numpy as np
import pytest

from ledam import window


def test_following_takes_the_next_edge():
    found = window.following([1.0, 2.0, 3.0], [0.5, 2.0, 3.5])
    assert found[0] == 1.0 and found[1] == 2.0 and np.isnan(found[2])


def test_window_cycles_find_the_p1_edges():
    fb = np.arange(20) * 1e-9
    p1 = fb[[6, 12, 18]] - 0.04e-9
    assert window.window_cycles(fb, p1, 1e-9) == [6, 12, 18]


def test_normal_period_skips_the_windows():
    fb = np.cumsum(np.r_[0, np.full(19, 1e-9)])
    fb[7:] += 5e-12
    assert window.normal_period(fb, [6]) == pytest.approx(1e-9)


def cycles(count=30):
    """fb rises, n0 falls and n0 rises of a steady ring with a 1 ns period."""
    fb = np.arange(count) * 1e-9
    return fb, fb + 0.2e-9, fb + 0.7e-9


def test_natural_shift_finds_a_late_window_edge():
    fb, n0, rise = cycles()
    fb[12] += 3e-12
    shift, where = window.natural_shift({"fb rise": fb, "n0 fall": n0}, fb, [12, 20])
    assert shift == pytest.approx(3e-12)
    assert where == (12, "fb rise", 12)


def test_natural_shift_sees_the_rise_that_opens_the_window_cycle():
    fb, n0, rise = cycles()
    rise[11] -= 1.5e-12
    shift, where = window.natural_shift({"fb rise": fb, "n0 fall": n0, "n0 rise": rise}, fb, [12])
    assert shift == pytest.approx(-1.5e-12)
    assert where == (12, "n0 rise", 11)


def test_natural_shift_leaves_out_the_window_edge_and_those_after_it():
    fb, n0, rise = cycles()
    n0[12:] += 100e-12
    rise[12:] += 140e-12
    fb[13:] += 130e-12
    shift, _ = window.natural_shift({"fb rise": fb, "n0 fall": n0, "n0 rise": rise}, fb, [12])
    assert abs(shift) < 1e-15


def test_natural_shift_needs_the_anchor_edge():
    fb, n0, rise = cycles()
    with pytest.raises(ValueError):
        window.natural_shift({"fb rise": fb, "n0 rise": rise}, fb, [12])


def test_natural_shift_follows_a_settling_period():
    k = np.arange(30)
    fb = k * 1e-9 + 8e-12 * (1 - np.exp(-k / 8)) * 8
    shift, _ = window.natural_shift({"fb rise": fb, "n0 fall": fb + 0.2e-9}, fb, [12])
    assert abs(shift) < 0.05e-12


def test_natural_shift_needs_cycles_before_the_window():
    fb = np.arange(10) * 1e-9
    with pytest.raises(ValueError):
        window.natural_shift({"fb rise": fb, "n0 fall": fb + 0.2e-9}, fb, [3])


def test_lead_pct():
    assert window.lead_pct(10e-9, 9.95e-9, 1.25e-9) == pytest.approx(4.0)


def test_largest_move_keeps_its_sign():
    a = np.arange(10) * 1e-9
    b = a.copy()
    b[6] -= 2e-12
    b[7] += 1e-12
    assert window.largest_move(a, b, 3.5e-9) == pytest.approx(-2e-12)


def test_largest_move_refuses_runs_out_of_step():
    a = np.arange(10) * 1e-9
    with pytest.raises(ValueError):
        window.largest_move(a, a + 0.6e-9, 2e-9)


def test_flip_point_midpoint():
    skews = np.array([10, -10, 2, -2, 6]) * 1e-12
    bits = skews < 1e-12
    assert window.flip_point(skews, bits) == pytest.approx(0)


def test_flip_point_refuses_two_changes():
    with pytest.raises(ValueError):
        window.flip_point([0, 1, 2, 3], [1, 0, 1, 0])


def test_flip_point_refuses_a_rising_bit():
    with pytest.raises(ValueError):
        window.flip_point([0, 1, 2], [0, 1, 1])


def test_flip_point_of_a_rising_bit():
    skews = np.array([10, -10, 2, -2, 6]) * 1e-12
    assert window.flip_point(skews, skews > 4e-12, falling=False) == pytest.approx(4e-12)


def test_flip_point_refuses_a_falling_bit_when_rising_expected():
    with pytest.raises(ValueError):
        window.flip_point([0, 1, 2], [1, 0, 0], falling=False)


def test_zero_crossing_in_either_order():
    x = np.array([-20, -10, 0, 10, 20]) * 1e-12
    y = 3e-12 - x
    assert window.zero_crossing(x, y) == pytest.approx(3e-12)
    assert window.zero_crossing(x[::-1], y[::-1]) == pytest.approx(3e-12)


def test_zero_crossing_refuses_no_or_two_crossings():
    with pytest.raises(ValueError):
        window.zero_crossing([0, 1, 2], [1, 2, 3])
    with pytest.raises(ValueError):
        window.zero_crossing([0, 1, 2, 3], [1, -1, 1, 2])


def test_least_slope_takes_the_flatter_side():
    x = np.linspace(-50e-12, 50e-12, 11)
    early = np.where(x < 0, 0.5 * x, x)
    late = np.where(x < 0, x, 0.4 * x)
    assert window.least_slope(x, early, 0, 30e-12) == pytest.approx(0.5)
    assert window.least_slope(x[::-1], late[::-1], 0, 30e-12) == pytest.approx(0.4)


def test_least_slope_needs_the_whole_span():
    x = np.linspace(-20e-12, 50e-12, 8)
    with pytest.raises(ValueError):
        window.least_slope(x, x, 0, 30e-12)
    with pytest.raises(ValueError):
        window.least_slope(x, x[:-1], 0, 10e-12)
