"""Phase noise and jitter budget."""

import numpy as np
import pytest
from scipy import signal

from ledam import jitter

N = 8
F_REF = 100e6
T_OSC = 1 / (N * F_REF)


def test_free_ring_white_matches_random_walk():
    print("free ring, white increments: the loop model without injection or pump")
    frequency = np.geomspace(1e4, 5e7, 9)
    c = 2e-18
    psd = jitter.mdll_psd(frequency, N, F_REF, 0.0, 0.0, ring_white=c)["ring_white"]
    walk = c * T_OSC ** 2 / np.abs(1 - np.exp(-2j * np.pi * frequency * T_OSC)) ** 2
    assert np.allclose(psd, walk, rtol=1e-9)


def test_free_ring_flicker_matches_integrated_frequency_noise():
    print("free ring, flicker: S = (S_nu / 2) / (2 pi f)^2 well below the reference rate")
    frequency = np.geomspace(1e4, 1e6, 5)
    s_nu = 1e-13 * 1e5 / frequency
    psd = jitter.mdll_psd(frequency, N, F_REF, 0.0, 0.0, ring_flicker=s_nu)["ring_flicker"]
    assert np.allclose(psd, s_nu / 2 / (2 * np.pi * frequency) ** 2, rtol=1e-3)


def edge_recursion(cycles, alpha, g, c, reference_sd, drift_sd, seed=3):
    """Edge times of the loop simulated edge by edge."""
    rng = np.random.default_rng(seed)
    increments = rng.normal(0, np.sqrt(c * T_OSC), (cycles, N))
    reference = rng.normal(0, reference_sd, cycles + 1)
    drift = rng.normal(0, drift_sd, cycles)
    edges = np.zeros(cycles * N)
    start, correction = 0.0, 0.0
    for k in range(cycles):
        edge = start
        edges[k * N] = start
        for i in range(1, N):
            edge += increments[k, i - 1] - correction / N
            edges[k * N + i] = edge
        natural = edge + increments[k, N - 1] - correction / N
        correction += g * (natural - reference[k + 1]) + drift[k]
        start = alpha * reference[k + 1] + (1 - alpha) * natural
    return edges


def test_loop_model_matches_edge_recursion():
    print("loop with alpha 0.9 and g 0.2 against an edge-by-edge simulation")
    c, reference_sd, drift_sd = 1e-18, 0.3e-12, 0.1e-12
    edges = edge_recursion(2 ** 14, 0.9, 0.2, c, reference_sd, drift_sd)
    frequency, estimate = signal.welch(edges, fs=N * F_REF, nperseg=2 ** 11)
    chosen = (frequency > 1e6) & (frequency < 5e7)
    frequency = frequency[chosen]
    parts = jitter.mdll_psd(frequency, N, F_REF, 0.9, 0.2, ring_white=c,
                            reference=np.full(len(frequency), reference_sd ** 2 / F_REF),
                            drift=np.full(len(frequency), drift_sd ** 2 / F_REF))
    ratio = estimate[chosen] / 2 / sum(parts.values())
    for low, high in ((1e6, 1e7), (1e7, 5e7)):
        band = (frequency >= low) & (frequency < high)
        print(f"  {low:.0e} to {high:.0e} Hz: simulated over model {ratio[band].mean():.3f}")
        assert 0.85 < ratio[band].mean() < 1.15


def test_loop_suppresses_ring_noise_at_low_offsets():
    frequency = np.array([1e4, 1e5])
    free = jitter.mdll_psd(frequency, N, F_REF, 0.0, 0.0, ring_white=1e-18)["ring_white"]
    locked = jitter.mdll_psd(frequency, N, F_REF, 0.9, 0.2, ring_white=1e-18)["ring_white"]
    assert np.all(locked < free / 100)


def test_integrated_jitter_of_flat_spectrum():
    frequency = np.geomspace(1e4, 5e7, 400)
    two_sided = np.full(len(frequency), 1e-30)
    expected = 1e12 * np.sqrt(2 * 1e-30 * (5e7 - 1e4))
    assert jitter.integrated_ps(frequency, two_sided) == pytest.approx(expected, rel=1e-6)


def test_reference_spectrum_as_stated():
    timing = jitter.reference_psd(np.array([1e5, 1e8]), F_REF)
    ssb = 10 * np.log10(timing * (2 * np.pi * F_REF) ** 2)
    assert ssb[0] == pytest.approx(-150, abs=1e-9)
    assert ssb[1] == pytest.approx(-160, abs=0.05)


def test_power_law_through_points_and_beyond():
    law = jitter.power_law([1e4, 1e5, 1e6], [1e-20, 1e-21, 1e-22])
    assert law([1e3, 3e4, 1e7]) == pytest.approx([1e-19, 1e-20 / 3, 1e-23], rel=1e-9)
    assert np.all(jitter.power_law([1e4, 1e5], [0.0, 0.0])([5e4]) == 0)


@pytest.mark.parametrize("points, values", [([1e5, 1e4], [1.0, 2.0]), ([1e4], [1.0]), ([1e4, 1e5], [1.0, -1.0])])
def test_power_law_refuses_bad_input(points, values):
    with pytest.raises(ValueError):
        jitter.power_law(points, values)


def sine_node(isf_peak, white, flicker, points=32, shift=0.0):
    phase = (np.arange(points) + 0.5) / points
    return jitter.NodeNoise(phase, isf_peak * np.sin(2 * np.pi * (phase + shift)),
                            {"m.xring.a": np.full(points, white)},
                            {"m.xring.a": np.full((points, 2), flicker)})


def test_ring_coefficients_of_sine_isf():
    print("sine ISF with steady white noise: c = H^2 W / 4, and no flicker upconversion")
    diffusion, frequency_noise = jitter.ring_coefficients([sine_node(2e3, 1e-22, 1e-20)], (1e4, 1e5))
    assert diffusion["m.xring.a"] == pytest.approx((2e3) ** 2 * 1e-22 / 4, rel=1e-3)
    assert np.all(frequency_noise["m.xring.a"] < 1e-6 * (2e3) ** 2 * 1e-20)


def test_ring_flicker_keeps_the_sign_of_the_isf():
    print("flicker on in one half cycle only: (H / 2)^2 F whichever half, never cancelled")
    points = 64
    phase = (np.arange(points) + 0.5) / points
    isf_values = np.where(phase < 0.5, 1e3, -1e3)
    for half in (phase < 0.5, phase >= 0.5):
        flicker = np.where(half, 4e-20, 0.0)[:, None] * np.ones((1, 2))
        node = jitter.NodeNoise(phase, isf_values, {"d": np.zeros(points)}, {"d": flicker})
        _, frequency_noise = jitter.ring_coefficients([node], (1e4, 1e5))
        assert frequency_noise["d"][0] == pytest.approx((1e3 * 2e-10 / 2) ** 2, rel=0.05)
    whole = jitter.NodeNoise(phase, isf_values, {"d": np.zeros(points)}, {"d": np.full((points, 2), 4e-20)})
    _, frequency_noise = jitter.ring_coefficients([whole], (1e4, 1e5))
    assert frequency_noise["d"][0] < 1e-3 * (1e3 * 2e-10 / 2) ** 2


def test_filtered_white_noise_upconverts_through_the_average_alone():
    print("white noise that a slow node filters: sine ISF gives nothing, a steady ISF all of it")
    points = 32
    phase = (np.arange(points) + 0.5) / points
    steady = np.full(points, 1e3)
    for isf_values, expected in ((1e3 * np.sin(2 * np.pi * phase), 0.0), (steady, 0.5 * 1e6 * 1e-22)):
        node = jitter.NodeNoise(phase, isf_values, {"d": np.full(points, 1e-22)}, {"d": np.zeros((points, 2))},
                                {"d": np.zeros(points)})
        diffusion, _ = jitter.ring_coefficients([node], (1e4, 1e5))
        assert diffusion["d"] == pytest.approx(expected, abs=1e-3 * 0.5 * 1e6 * 1e-22)


def test_device_on_two_nodes_adds_coherently():
    one = sine_node(1e3, 1e-22, 0.0)
    two = sine_node(1e3, 1e-22, 0.0)
    both, _ = jitter.ring_coefficients([one, two], (1e4, 1e5))
    alone, _ = jitter.ring_coefficients([one], (1e4, 1e5))
    assert both["m.xring.a"] == pytest.approx(4 * alone["m.xring.a"], rel=1e-3)


def test_edge_coefficients_of_triangle():
    print("triangular edge sensitivity with steady white noise: sigma^2 = W / 2 x integral of h^2")
    where = np.linspace(-50e-12, 50e-12, 11)
    isf_values = 1e3 * (1 - np.abs(where) / 50e-12)
    node = jitter.NodeNoise(where, isf_values, {"d": np.full(11, 1e-22)}, {"d": np.full((11, 2), 1e-20)})
    variance, timing = jitter.edge_coefficients([node], (1e4, 1e5), step=0.1e-12)
    integral = (1e3) ** 2 * 2 * 50e-12 / 3
    assert variance["d"] == pytest.approx(1e-22 / 2 * integral, rel=1e-3)
    assert timing["d"][0] == pytest.approx((1e3 * 50e-12 * 1e-10) ** 2, rel=1e-3)


def test_node_noise_refuses_garbled_arrays():
    with pytest.raises(ValueError):
        jitter.NodeNoise([0.1, 0.2], [1.0], {}, {})
    with pytest.raises(ValueError):
        jitter.NodeNoise([0.1, 0.2, 0.3], [1.0, 2.0, 3.0], {"d": np.array([1.0, -1.0, 1.0])}, {})
    with pytest.raises(ValueError):
        jitter.NodeNoise([0.1, 0.2, 0.3], [1.0, 2.0, 3.0], {"d": np.ones(2)}, {})


def test_free_running_phase_noise():
    c = 1e-18
    dbc = jitter.free_running_dbc(np.array([1e5]), 8e8, c, np.array([0.0]))
    assert dbc[0] == pytest.approx(10 * np.log10(8e8 ** 2 * c / 1e5 ** 2), abs=1e-9)
