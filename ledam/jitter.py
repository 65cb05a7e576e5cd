"""Phase noise and jitter of the multiplying delay-locked loop."""

import numpy as np

from ledam.isf import periodic_weights

# Reference source as the datasheet states it
REF_PN_100K_DBC = -150.0
REF_FLOOR_DBC = -160.0
BAND = (10e3, 50e6)
GRID_POINTS = 96


def power_law(points, values):
    """Function of frequency through (points, values), straight on log-log axes and extended
    with the slopes of its end segments. Zero values stay zero."""
    points = np.asarray(points, dtype=float)
    values = np.asarray(values, dtype=float)
    if points.ndim != 1 or len(points) < 2 or values.shape[0] != len(points):
        raise ValueError("power law: need values at two or more frequencies")
    if np.any(np.diff(points) <= 0) or np.any(values < 0):
        raise ValueError("power law: frequencies must rise and values must not be negative")
    logs = np.log(points)

    def at(frequency):
        x = np.log(np.atleast_1d(np.asarray(frequency, dtype=float)))
        index = np.clip(np.searchsorted(logs, x) - 1, 0, len(points) - 2)
        low, high = values[index], values[index + 1]
        share = (x - logs[index]) / (logs[index + 1] - logs[index])
        share = share.reshape(share.shape + (1,) * (values.ndim - 1))
        with np.errstate(divide="ignore", invalid="ignore"):
            return np.where((low > 0) & (high > 0), low * (high / np.where(low > 0, low, 1)) ** share, 0.0)

    return at


def reference_psd(frequency, f_ref):
    """Two-sided timing PSD (s^2/Hz) of the reference's edges: -150 dBc/Hz at 100 kHz, of which
    all but the -160 dBc/Hz floor falls 10 dB a decade."""
    frequency = np.asarray(frequency, dtype=float)
    floor = 10 ** (REF_FLOOR_DBC / 10)
    ssb = (10 ** (REF_PN_100K_DBC / 10) - floor) * 1e5 / frequency + floor
    return ssb / (2 * np.pi * f_ref) ** 2


class NodeNoise:
    """One node's impulse sensitivity and its noise at the same points.

    `where` holds phases in [0, 1) of a periodic node, or times from the edge for a node of a
    clock path; `isf` the edge shift per coulomb of charge into the node there. `white` maps
    each device to its white current PSD into the node (A^2/Hz, one-sided) at those points, and
    `flicker` maps it to an array (points x frequencies) of its flicker PSD. `fast` optionally
    maps each device to its white PSD near the ring's first harmonic; without it the white noise
    is taken as flat to there.
    """

    def __init__(self, where, isf, white, flicker, fast=None):
        self.where = np.asarray(where, dtype=float)
        self.isf = np.asarray(isf, dtype=float)
        if self.where.shape != self.isf.shape or self.where.ndim != 1:
            raise ValueError("node noise: points and sensitivities differ in length")
        self.white = {name: np.asarray(value, dtype=float) for name, value in white.items()}
        self.flicker = {name: np.asarray(value, dtype=float) for name, value in flicker.items()}
        self.fast = {name: np.asarray(value, dtype=float) for name, value in (fast or white).items()}
        for name, value in list(self.white.items()) + list(self.flicker.items()) + list(self.fast.items()):
            if value.shape[0] != len(self.where) or np.any(value < 0):
                raise ValueError(f"node noise: device {name} has a wrong or negative noise array")


def _sums(nodes, resample, grid_size, frequencies):
    """Per device, the sums over nodes of isf x sqrt(noise) on a grid, for the white, flicker and
    fast white noise.

    A device that feeds several nodes is taken to push its noise current into each of them with
    the same sign, as a device does from its own drain or through its stage's devices.
    """
    white, flicker, fast = {}, {}, {}
    for node in nodes:
        weights = resample(node)
        sensitivity = weights @ node.isf
        for sums, values in ((white, node.white), (fast, node.fast)):
            for name, value in values.items():
                sums.setdefault(name, np.zeros(grid_size))
                sums[name] += sensitivity * (weights @ np.sqrt(value))
        for name, value in node.flicker.items():
            flicker.setdefault(name, np.zeros((grid_size, len(frequencies))))
            flicker[name] += sensitivity[:, None] * (weights @ np.sqrt(value))
    return white, flicker, fast


def ring_coefficients(nodes, frequencies, grid_points=GRID_POINTS):
    """Per device, the white timing diffusion c (s^2/s) and the one-sided PSD of fractional
    frequency noise from flicker (1/Hz at each of `frequencies`) of a free-running ring.

    The edges walk with variance c t from white noise, and the cycle average of isf x flicker
    current sets the frequency noise. Of the white noise, the cycle average of isf x noise takes
    the noise at low offsets and the rest of the cycle's variation the noise near the first
    harmonic, so that noise filtered by a slow node upconverts only through the average.
    """
    grid = (np.arange(grid_points) + 0.5) / grid_points
    white, flicker, fast = _sums(nodes, lambda node: periodic_weights(node.where, grid), grid_points,
                                 frequencies)
    diffusion = {name: 0.5 * float(np.mean(value) ** 2 + np.var(fast.get(name, value)))
                 for name, value in white.items()}
    frequency_noise = {name: np.mean(value, axis=0) ** 2 for name, value in flicker.items()}
    return diffusion, frequency_noise


def edge_coefficients(nodes, frequencies, step=1e-12):
    """Per device, the white timing variance of one edge (s^2) and the one-sided timing PSD from
    flicker (s^2/Hz at each of `frequencies`) of a clock path.

    Each node's sensitivity is taken as zero outside the span of its own points.
    """
    start = min(node.where.min() for node in nodes)
    stop = max(node.where.max() for node in nodes)
    grid = np.arange(start, stop + step / 2, step)

    def weights(node):
        matrix = np.zeros((len(grid), len(node.where)))
        order = np.argsort(node.where)
        for column in range(len(node.where)):
            unit = np.zeros(len(node.where))
            unit[column] = 1.0
            matrix[:, column] = np.interp(grid, node.where[order], unit[order], left=0.0, right=0.0)
        return matrix

    white, flicker, _ = _sums(nodes, weights, len(grid), frequencies)
    variance = {name: 0.5 * float(np.trapezoid(value ** 2, grid)) for name, value in white.items()}
    timing = {name: np.trapezoid(value, grid, axis=0) ** 2 for name, value in flicker.items()}
    return variance, timing


def free_running_dbc(frequency, f_osc, diffusion, frequency_noise):
    """Single-sideband phase noise (dBc/Hz) of a free-running oscillator from its white diffusion
    c and its one-sided fractional frequency noise at the same frequencies."""
    frequency = np.asarray(frequency, dtype=float)
    two_sided = (diffusion + np.asarray(frequency_noise) / 2) / (2 * np.pi * frequency) ** 2
    return 10 * np.log10((2 * np.pi * f_osc) ** 2 * two_sided)


def mdll_psd(frequency, n, f_ref, alpha, g, ring_white=0.0, ring_flicker=None, reference=None,
             drift=None, edge=None):
    """Two-sided timing PSD (s^2/Hz) of the output edges, one array per source.

    The ring runs N periods a reference cycle. At each Nth edge the reference takes over with
    the share alpha, and the pump moves the ring's drift per reference cycle by g times the
    natural edge's error from the reference. Sources:
      ring_white    timing diffusion c of the free ring (s^2/s)
      ring_flicker  one-sided fractional frequency noise of the ring (1/Hz), at `frequency`
      reference     two-sided timing PSD of the reference edges at the ring
      drift         two-sided PSD of noise in the ring's drift per reference cycle (s^2/Hz)
      edge          two-sided timing PSD added to every output edge after the ring
    """
    frequency = np.asarray(frequency, dtype=float)
    if int(n) != n or n < 1 or not 0 <= alpha <= 1 or g < 0:
        raise ValueError(f"mdll: N {n}, alpha {alpha} or g {g} out of range")
    t_ref = 1 / f_ref
    t_osc = t_ref / n
    z = np.exp(2j * np.pi * frequency * t_ref)
    integrator = z / (z - 1)
    closed = 1 / (z - 1 + alpha + g * integrator)
    index = np.arange(n)
    phase = np.exp(-2j * np.pi * frequency[:, None] * index * t_osc)
    total = phase.sum(axis=1)
    ramp = (phase * index / n).sum(axis=1)
    common = (1 - alpha) * closed * total - g * integrator * closed * ramp
    result = {}

    # Ring: independent white increments of each period, and flicker as one slow process
    # sampled at the end of each period
    tails = np.cumsum(phase[:, ::-1], axis=1)[:, ::-1]
    periods = [common + (tails[:, start] if start < n else 0.0) for start in range(1, n + 1)]
    if ring_white:
        gains = sum(np.abs(period) ** 2 for period in periods)
        result["ring_white"] = ring_white * t_osc * t_ref / n ** 2 * gains
    if ring_flicker is not None:
        gain = t_osc * sum(np.exp(2j * np.pi * frequency * start * t_osc) * period
                           for start, period in enumerate(periods, 1))
        result["ring_flicker"] = np.abs(gain) ** 2 * np.asarray(ring_flicker) / 2 / n ** 2

    # Reference edges
    if reference is not None:
        follow = closed * (alpha + g * integrator)
        gain = (1 - alpha) * total * follow + alpha * total - g * integrator * ramp * (follow - 1)
        result["reference"] = np.abs(gain) ** 2 * np.asarray(reference) / n ** 2

    # Drift noise from the pump
    if drift is not None:
        gain = -(1 - alpha) * total * closed * integrator - integrator * ramp * (1 - g * closed * integrator)
        result["drift"] = np.abs(gain) ** 2 * np.asarray(drift) / n ** 2

    if edge is not None:
        result["edge"] = np.asarray(edge, dtype=float) * np.ones(len(frequency))
    return result


def band_grid(points=600, band=BAND):
    return np.geomspace(band[0], band[1], points)


def integrated_ps(frequency, two_sided):
    """RMS jitter in ps over the grid, from a two-sided timing PSD."""
    return 1e12 * float(np.sqrt(np.trapezoid(2 * np.asarray(two_sided), frequency)))
