"""Window, race and kick measurements of the injection mux."""

import numpy as np


def _sorted(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise ValueError(f"{name}: edges must be a list of times")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name}: edges must be strictly increasing")
    return edges


def following(edges, times):
    """For each time, the first edge at or after it (nan when there is none)."""
    edges = _sorted(edges, "edges")
    index = np.searchsorted(edges, np.asarray(times, dtype=float))
    found = np.full(len(index), np.nan)
    inside = index < len(edges)
    found[inside] = edges[index[inside]]
    return found


def window_cycles(fb_rises, p1_rises, period):
    """Indices of the fb rising edges that have a p1 rise within a third of a period."""
    fb = _sorted(fb_rises, "fb")
    p1 = _sorted(p1_rises, "p1")
    if not period > 0:
        raise ValueError(f"window cycles: period must be positive, not {period}")
    cycles = []
    for index, edge in enumerate(fb):
        if len(p1) and np.min(np.abs(p1 - edge)) < period / 3:
            cycles.append(index)
    return cycles


def normal_period(fb_rises, windows, skip=3):
    """Median fb period over cycles away from the windows, after the first skip cycles."""
    fb = _sorted(fb_rises, "fb")
    near = set()
    for w in windows:
        near.update(range(w - 1, w + 3))
    periods = [fb[k + 1] - fb[k] for k in range(skip, len(fb) - 1) if k not in near and k + 1 not in near]
    if len(periods) < 3:
        raise ValueError(f"normal period: {len(periods)} cycles away from the windows, need 3")
    return float(np.median(periods))


def natural_shift(edge_lists, fb_rises, windows, anchor="n0 fall", span=3):
    """Largest move of the natural edges about each window, in seconds.

    edge_lists maps a name to its edge times. Each list is indexed by cycle: its k-th entry is
    the first edge of that kind after fb's k-th rise. For each window w, the periods of each kind
    of edge in the span cycles before w - 2 and after w + 1 are fitted with a parabola, which
    follows the slow settling of the bias, and the periods of cycles w - 2 to w + 1 are taken
    against it. An edge's move is the sum of the excess periods before it, so the move of the
    edge after the window is the step that the window leaves in the ring's phase.

    The anchor edge of the window cycle (n0's fall, which the hold-off or the reference sets) and
    every edge after it are left out, since the ring restarts from the anchor and, with the
    reference low, the hold-off's stretch moves the edges that follow it.
    Returns (largest move, the (window, kind, cycle) where it lies).
    """
    fb = _sorted(fb_rises, "fb")
    if anchor not in edge_lists:
        raise ValueError(f"natural shift: no {anchor} edges")
    worst, where = 0.0, None
    for w in windows:
        before = np.arange(w - 2 - span, w - 2)
        after = np.arange(w + 2, w + 2 + span)
        if before[0] < 0 or after[-1] + 1 >= len(fb):
            continue
        moves = {}
        times = {}
        for name, edges in edge_lists.items():
            found = following(edges, fb)
            if np.any(np.isnan(found[before[0]:after[-1] + 2])):
                raise ValueError(f"natural shift: {name} edge missing near window {w}")
            periods = np.diff(found)
            fitted = np.r_[before, after]
            trend = np.polyfit(fitted, periods[fitted], 2)
            move = 0.0
            for k in range(w - 2, w + 2):
                move += periods[k] - np.polyval(trend, k)
                moves[name, k + 1] = move
                times[name, k + 1] = found[k + 1]
        for (name, cycle), move in moves.items():
            if times[name, cycle] >= times[anchor, w]:
                continue
            if abs(move) > abs(worst):
                worst, where = float(move), (w, name, cycle)
    if where is None:
        raise ValueError("natural shift: no window with enough cycles before and after it")
    return worst, where


def lead_pct(natural, actual, period):
    """Lead of an actual edge over the natural one, as a share of the period in %."""
    if not period > 0:
        raise ValueError(f"lead: period must be positive, not {period}")
    return 100 * (np.asarray(natural, dtype=float) - np.asarray(actual, dtype=float)) / period


def largest_move(reference, moved, after):
    """Largest |moved - reference| over matched edges later than after, in seconds.

    Both lists hold the same edges of two runs; they are matched in order from the first
    edge later than after in the reference run.
    """
    reference = _sorted(reference, "reference")
    moved = _sorted(moved, "moved")
    start = int(np.searchsorted(reference, after))
    count = min(len(reference), len(moved)) - start
    if count < 1:
        raise ValueError("largest move: no edges after the first reference edge")
    if abs(moved[start] - reference[start]) > 0.5 * np.median(np.diff(reference)):
        raise ValueError("largest move: the two runs lost step before the first reference edge")
    difference = moved[start:start + count] - reference[start:start + count]
    return float(difference[np.argmax(np.abs(difference))])


def _paired(x, y, name, kind=float):
    """Two equal-length arrays, at least two points, sorted on x."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=kind)
    if x.shape != y.shape or x.ndim != 1 or len(x) < 2:
        raise ValueError(f"{name}: need as many values as points, at least 2")
    order = np.argsort(x)
    return x[order], y[order]


def flip_point(skews, bits, falling=True):
    """Skew at which a bit changes: midpoint of the change.

    A falling bit is high for the low skews, a rising bit low. Raises when the bit does not
    change exactly once over the sorted skews, or changes the other way.
    """
    skews, bits = _paired(skews, bits, "flip point", bool)
    change = np.flatnonzero(bits[:-1] != bits[1:])
    if len(change) != 1:
        raise ValueError(f"flip point: the bit changes {len(change)} times: "
                         + ", ".join(f"{s * 1e12:.1f} ps {int(b)}" for s, b in zip(skews, bits)))
    k = change[0]
    if bits[k] != falling:
        raise ValueError(f"flip point: the bit {'rises' if falling else 'falls'} with the skew, "
                         f"expected it to {'fall' if falling else 'rise'}")
    return float((skews[k] + skews[k + 1]) / 2)


def zero_crossing(x, y):
    """x where y, sampled at x, crosses zero once: linear between the two points around it."""
    x, y = _paired(x, y, "zero crossing")
    sign = np.sign(y)
    change = np.flatnonzero(sign[:-1] * sign[1:] < 0)
    exact = np.flatnonzero(sign == 0)
    if len(change) + len(exact) != 1:
        raise ValueError(f"zero crossing: the values change sign {len(change) + len(exact)} times")
    if len(exact):
        return float(x[exact[0]])
    k = change[0]
    return float(x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))


def least_slope(x, y, at, span):
    """Least of the two secant slopes of y(x) from at - span to at and from at to at + span.

    y is interpolated linearly between the sorted points, which must cover both ends.
    """
    x, y = _paired(x, y, "slope")
    if not span > 0:
        raise ValueError("slope: the span must be positive")
    if np.any(np.diff(x) <= 0):
        raise ValueError("slope: points must differ")
    if at - span < x[0] or at + span > x[-1]:
        raise ValueError(f"slope: points from {x[0] * 1e12:.1f} to {x[-1] * 1e12:.1f} ps do not cover "
                         f"{(at - span) * 1e12:.1f} to {(at + span) * 1e12:.1f} ps")
    low, mid, high = np.interp([at - span, at, at + span], x, y)
    return float(min(mid - low, high - mid) / span)
