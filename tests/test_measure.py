"""Edge and supply measurements."""

from pathlib import Path

import numpy as np
import pytest

from ledam.measure import (crossings, lead_pct, lock_error_ps, phase_walk, spur_dbc,
                           static_errors, supply_power_mw)
from ledam.spiceio import read_wrdata

N = 8
T_REF = 10e-9
DELAY = 0.3e-9


def locked_edges(errors, n=N, t_ref=T_REF):
    """Reference and output edges of an injected ring with a static error per cycle."""
    ref = t_ref * np.arange(len(errors) + 1)
    out = []
    for k, error in enumerate(errors):
        natural = (t_ref + error) / n
        out.extend(ref[k] + DELAY + natural * np.arange(n))
    out.append(ref[-1] + DELAY)
    return np.array(out), ref


def test_crossings_interpolate_both_edges():
    t = np.arange(0, 3e-9, 0.03e-9)
    v = 1.8 * (1 - np.abs(2 * ((t / 1e-9) % 1) - 1))
    assert crossings(t, v, 0.9, "rise") == pytest.approx([0.25e-9, 1.25e-9, 2.25e-9])
    assert crossings(t, v, 0.9, "fall") == pytest.approx([0.75e-9, 1.75e-9, 2.75e-9])
    assert crossings(t, v, 1.35, "rise") == pytest.approx([0.375e-9, 1.375e-9, 2.375e-9])


def test_crossings_count_sample_on_level_once():
    assert crossings([0, 1, 2, 3], [0, 0.9, 1.8, 0.9], 0.9, "rise") == pytest.approx([1.0])
    assert crossings([0, 1, 2, 3], [0, 0.9, 1.8, 0.9], 0.9, "fall") == pytest.approx([3.0])


def test_crossings_bad_input_fails():
    with pytest.raises(ValueError, match="lengths differ"):
        crossings([0, 1, 2], [0, 1], 0.5, "rise")
    with pytest.raises(ValueError, match="at least 2 samples"):
        crossings([0], [1], 0.5, "rise")
    with pytest.raises(ValueError, match="'rise' or 'fall'"):
        crossings([0, 1], [0, 1], 0.5, "up")


def test_static_error_late_ring_is_positive():
    out, ref = locked_edges([10e-12] * 14)
    errors, counts = static_errors(out, ref, N)
    assert len(errors) == 13
    assert errors == pytest.approx(10e-12, abs=1e-16)
    assert np.all(counts == N)
    assert lock_error_ps(out, ref, N) == pytest.approx(10, abs=0.1)


def test_static_error_early_ring_is_negative():
    out, ref = locked_edges([-10e-12] * 14)
    errors, counts = static_errors(out, ref, N)
    assert errors == pytest.approx(-10e-12, abs=1e-16)
    assert np.all(counts == N)
    assert lock_error_ps(out, ref, N) == pytest.approx(10, abs=0.1)


def test_static_error_free_running_early_ring():
    ref = T_REF * np.arange(15)
    out = DELAY + (T_REF - 10e-12) / N * np.arange(14 * N + 1)
    errors, counts = static_errors(out, ref, N)
    assert errors == pytest.approx(-10e-12, abs=1e-16)
    assert np.all(counts == N)

    # The phase walks 10 ps a cycle, 90 ps over the last 10 cycles
    assert phase_walk(out, ref, N) == pytest.approx(90e-12, abs=1e-15)
    assert lock_error_ps(out, ref, N) == pytest.approx(90, abs=0.1)


def test_walk_of_an_edge_that_passes_the_reference():
    # Output phase from -9 ps, 1.3 ps later each cycle, with the period after the reference
    # edge shortened by injection to 1240 ps, as in the transistor loop at tt
    ref = T_REF * np.arange(15)
    phases = -9e-12 + 1.3e-12 * np.arange(15)
    out = []
    for k in range(14):
        first = 1240e-12
        rest = (T_REF + phases[k + 1] - phases[k] - first) / (N - 1)
        out.extend(ref[k] + phases[k] + np.r_[0.0, first + rest * np.arange(N - 1)])
    out.append(ref[-1] + phases[-1])
    assert phase_walk(np.array(out), ref, N) == pytest.approx(9 * 1.3e-12, abs=1e-15)


def test_held_phase_does_not_walk():
    out, ref = locked_edges([10e-12] * 14)
    assert phase_walk(out, ref, N) == pytest.approx(0, abs=1e-15)


def test_lock_error_takes_worst_of_last_cycles():
    # Check the late worst
    errors = [3e-12] * 14
    errors[2] = 40e-12
    errors[8] = 7e-12
    out, ref = locked_edges(errors)
    assert np.max(static_errors(out, ref, N)[0]) == pytest.approx(40e-12)
    assert lock_error_ps(out, ref, N) == pytest.approx(7, abs=0.1)

    # Check the early worst
    errors[5] = -9e-12
    out, ref = locked_edges(errors)
    assert lock_error_ps(out, ref, N) == pytest.approx(9, abs=0.1)


def test_lock_error_counts_missing_edge():
    out, ref = locked_edges([10e-12] * 14)
    out = np.delete(out, 10 * N + 3)
    errors, counts = static_errors(out, ref, N)
    assert list(counts).count(N - 1) == 1
    assert lock_error_ps(out, ref, N) >= 1e12 * T_REF / N - 1e-6


def test_lock_error_too_few_cycles_fails():
    out, ref = locked_edges([10e-12] * 8)
    with pytest.raises(ValueError, match="7 complete cycles, need 10"):
        lock_error_ps(out, ref, N)


def expected_sawtooth_dbc(error, n, cycles, t_ref):
    """Spur of the locked pattern, with the slope the line fit takes out of it."""
    step = error / n
    count = cycles * n
    slope = cycles * step * n * (n * n - 1) / 12 / (count * (count * count - 1) / 12)
    amplitude = (step - slope) / np.sin(np.pi / n)
    return 20 * np.log10(np.pi * n / t_ref * amplitude)


def test_spur_of_sampled_sawtooth():
    out, ref = locked_edges([10e-12] * 14)
    spur = spur_dbc(out, ref, N)
    assert spur == pytest.approx(expected_sawtooth_dbc(10e-12, N, 10, T_REF), abs=0.1)
    assert spur == pytest.approx(-41.9, abs=0.3)

    # Check a continuous 10 ps sawtooth at 800 MHz
    continuous = 20 * np.log10(2 * np.pi * 800e6 * 10e-12 / np.pi / 2)
    assert continuous == pytest.approx(-41.9, abs=0.05)


def test_spur_scales_with_error_and_ignores_sign():
    late, ref = locked_edges([20e-12] * 14)
    early, ref = locked_edges([-10e-12] * 14)
    base, ref = locked_edges([10e-12] * 14)
    assert spur_dbc(late, ref, N) - spur_dbc(base, ref, N) == pytest.approx(6.02, abs=0.01)
    assert spur_dbc(early, ref, N) == pytest.approx(spur_dbc(base, ref, N), abs=0.01)


def test_spur_at_ratio_six():
    out, ref = locked_edges([10e-12] * 14, n=6)
    assert spur_dbc(out, ref, 6) == pytest.approx(
        expected_sawtooth_dbc(10e-12, 6, 10, T_REF), abs=0.1)


def test_spur_with_missing_edge_fails():
    out, ref = locked_edges([10e-12] * 14)
    out = np.delete(out, 10 * N + 3)
    with pytest.raises(ValueError, match="79 output edges"):
        spur_dbc(out, ref, N)


def test_supply_power_constant_current():
    t = np.linspace(0, 10e-9, 11)
    assert supply_power_mw(t, np.full(11, -2e-3), 1.8, 1e-9, 9e-9) == pytest.approx(3.6)
    assert supply_power_mw(t, np.full(11, 2e-3), 1.8, 1e-9, 9e-9) == pytest.approx(-3.6)


def test_supply_power_square_wave():
    # Draw 4 mA for 3 ns of every 10 ns, with 0.1 ns edges
    corners = np.array([0, 0.1, 3.1, 3.2]) * 1e-9
    t = np.concatenate([corners + 10e-9 * k for k in range(5)] + [[50e-9]])
    current = np.tile([0, -4e-3, -4e-3, 0], 5)
    current = np.append(current, 0)
    assert supply_power_mw(t, current, 1.8, 10e-9, 40e-9) == pytest.approx(1.8 * 4 * 0.31)

    # Cut the window between samples
    assert supply_power_mw(t, current, 1.8, 11e-9, 12e-9) == pytest.approx(1.8 * 4)


def test_supply_power_from_ngspice_rc_step():
    data = read_wrdata(Path(__file__).parent / "cases" / "rc_step.txt",
                       ["time", "v(in)", "v(out)", "i(v1)"])
    power = supply_power_mw(data["time"], data["i(v1)"], data["v(in)"], 1.1e-9, 5e-9)

    # Compare with the charge into 1 pF at a steady 1.8 V
    charge = 1e-12 * (data["v(out)"][-1] - data["v(out)"][23])
    assert power == pytest.approx(1e3 * 1.8 * charge / 3.9e-9, rel=0.01)


def test_supply_power_window_outside_data_fails():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError, match="not inside"):
        supply_power_mw(t, np.zeros(11), 1.8, 5e-9, 11e-9)
    with pytest.raises(ValueError, match="not inside"):
        supply_power_mw(t, np.zeros(11), 1.8, 5e-9, 5e-9)


def test_lead_of_each_target_edge():
    period = 1.25e-9
    target = period * np.arange(1, 6)
    shares = np.array([2.0, 5.0, 3.0, 4.5, 2.5])
    lead = target - shares / 100 * period
    assert lead_pct(lead, target, period) == pytest.approx(shares)

    # Ignore a later lead edge
    later = np.sort(np.concatenate([lead, target + 0.1 * period]))
    assert lead_pct(later, target, period) == pytest.approx(shares)


def test_lead_after_target_fails():
    period = 1.25e-9
    target = period * np.arange(1, 6)
    with pytest.raises(ValueError, match="no lead edge"):
        lead_pct(target + 0.03 * period, target, period)
