"""Impulse sensitivity from charge kicks."""

import numpy as np

# Edges read before and after each kick, in periods from the kick
# The ring's swing recovers within a period of a kick, so the edges from 1.1 periods on carry
# only the phase step.
BEFORE = 1.0
AFTER = (1.1, 2.0)
# A kick placed on a node's own mid-supply crossing can pull it back across for a few ps
GLITCH = 25e-12


def kick_wave(times, charges, width):
    """PWL points of a current source with a triangular pulse of the given charge at each time."""
    times = np.asarray(times, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if times.shape != charges.shape or times.ndim != 1:
        raise ValueError("kicks: times and charges differ in length")
    if not width > 0:
        raise ValueError(f"kicks: width must be positive, not {width}")
    if len(times) and (times[0] - width / 2 <= 0 or np.any(np.diff(times) <= width)):
        raise ValueError("kicks: pulses must start after time 0 and not overlap")
    points = [(0.0, 0.0)]
    for time, charge in zip(times, charges):
        points += [(time - width / 2, 0.0), (time, 2 * charge / width), (time + width / 2, 0.0)]
    return points


def clean_edges(rises, falls, span=GLITCH):
    """Rising and falling crossings with every glitch taken out.

    A glitch is a pair of opposite crossings less than `span` apart; both go, so the edge keeps
    its last crossing.
    """
    events = sorted([(float(time), 1) for time in rises] + [(float(time), -1) for time in falls])
    kept = []
    for event in events:
        if kept and kept[-1][1] != event[1] and event[0] - kept[-1][0] < span:
            kept.pop()
        else:
            kept.append(event)
    return (np.array([time for time, sense in kept if sense > 0]),
            np.array([time for time, sense in kept if sense < 0]))


def phase_steps(kicked, base, kick_times, period, window=None):
    """Shift of the edges after each kick, in seconds, against an unkicked run of the same deck.

    `kicked` and `base` are lists of edge-time arrays (one per node and edge sense) from the
    kicked and the unkicked run. For each kick the shift is the mean change of (kicked - base)
    from the edges within BEFORE periods ahead of it to those within AFTER periods behind it.
    `window` (before, after) limits the edges to one segment, for kicks that move only one edge.
    """
    kick_times = np.asarray(kick_times, dtype=float)
    if not period > 0:
        raise ValueError(f"phase steps: period must be positive, not {period}")
    if len(kicked) != len(base) or not kicked:
        raise ValueError("phase steps: need the same, non-empty list of edge sets from both runs")
    before_span, after_span = window or (BEFORE * period, (AFTER[0] * period, AFTER[1] * period))
    steps = []
    for time in kick_times:
        ahead, behind = [], []
        for run, reference in zip(kicked, base):
            run = np.asarray(run, dtype=float)
            reference = np.asarray(reference, dtype=float)
            if len(run) != len(reference):
                raise ValueError(f"phase steps: {len(run)} kicked edges against {len(reference)} "
                                 "unkicked ones, an edge was lost or added")
            shift = run - reference
            ahead += list(shift[(reference < time) & (reference >= time - before_span)])
            behind += list(shift[(reference > time + after_span[0]) & (reference <= time + after_span[1])])
        if not ahead or not behind:
            raise ValueError(f"phase steps: no edges around the kick at {time * 1e9:.4f} ns")
        steps.append(np.mean(behind) - np.mean(ahead))
    return np.array(steps)


def phases(kick_times, rising_edges, period):
    """Phase of each kick in [0, 1), from the last rising edge of the reference node before it."""
    edges = np.sort(np.asarray(rising_edges, dtype=float))
    index = np.searchsorted(edges, kick_times, side="right") - 1
    if np.any(index < 0):
        raise ValueError("phases: a kick comes before the first edge")
    fraction = (np.asarray(kick_times) - edges[index]) / period
    if np.any(fraction >= 1.05):
        raise ValueError("phases: a kick lies more than a period after the last edge")
    return np.mod(fraction, 1.0)


def periodic_weights(phase, grid):
    """Matrix that interpolates values at phases in [0, 1) linearly around the cycle onto a grid."""
    phase = np.asarray(phase, dtype=float)
    grid = np.asarray(grid, dtype=float)
    if len(phase) < 3 or len(np.unique(phase)) != len(phase):
        raise ValueError("periodic weights: need at least 3 distinct phases")
    order = np.argsort(phase)
    sorted_phase = phase[order]
    weights = np.zeros((len(grid), len(phase)))
    for row, point in enumerate(np.mod(grid, 1.0)):
        upper = np.searchsorted(sorted_phase, point, side="right")
        left = (upper - 1) % len(phase)
        right = upper % len(phase)
        span = (sorted_phase[right] - sorted_phase[left]) % 1.0
        share = ((point - sorted_phase[left]) % 1.0) / span
        weights[row, order[left]] += 1 - share
        weights[row, order[right]] += share
    return weights
