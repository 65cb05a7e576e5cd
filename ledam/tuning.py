"""Ring tuning range figures."""

import numpy as np


def _points(curve, code="band"):
    points = np.asarray(curve, dtype=float)
    if points.ndim != 2 or points.shape[1] != 2 or len(points) < 2:
        raise ValueError(f"band {code}: need at least two (vctrl, f_mhz) points")
    if not np.all(np.isfinite(points)) or np.any(points[:, 1] <= 0):
        raise ValueError(f"band {code}: non-finite value or non-positive frequency")
    return points


def band_span(curve, code="band"):
    """Lowest and highest frequency of one band over its fine range, in MHz."""
    frequency = _points(curve, code)[:, 1]
    return float(frequency.min()), float(frequency.max())


def range_figures(curves, f_low=600.0, f_high=800.0, vmid=None):
    """Range, least overlap and largest step of the bands, from curves {code: [(vctrl, f_mhz)]}.

    The overlap only counts adjacent pairs that both reach into [f_low, f_high] MHz.
    """
    if not curves:
        raise ValueError("no bands")
    spans = {code: band_span(curve, code) for code, curve in curves.items()}
    for code, (low, high) in spans.items():
        if high == low:
            raise ValueError(f"band {code}: no fine range, {low} MHz at every vctrl")

    # Take each band's frequency at vmid or at its span centre
    level = {}
    for code, curve in curves.items():
        if vmid is None:
            level[code] = sum(spans[code]) / 2
        else:
            points = _points(curve, code)
            level[code] = points[np.argmin(np.abs(points[:, 0] - vmid)), 1]

    # Compare adjacent bands
    overlap = None
    step = None
    for code in sorted(curves):
        if code + 1 not in curves:
            continue
        (low_a, high_a), (low_b, high_b) = spans[code], spans[code + 1]
        pair = (code, code + 1)
        change = 100 * abs(level[code] - level[code + 1]) / min(level[code], level[code + 1])
        if step is None or change > step[0]:
            step = (change, pair)
        if high_a < f_low or low_a > f_high or high_b < f_low or low_b > f_high:
            continue
        shared = 100 * (min(high_a, high_b) - max(low_a, low_b)) / min(high_a - low_a,
                                                                      high_b - low_b)
        if overlap is None or shared < overlap[0]:
            overlap = (shared, pair)
    if overlap is None:
        raise ValueError(f"no adjacent bands both reach into {f_low} to {f_high} MHz")

    return {
        "f_min_mhz": min(low for low, high in spans.values()),
        "f_max_mhz": max(high for low, high in spans.values()),
        "overlap_pct": float(overlap[0]),
        "overlap_pair": overlap[1],
        "band_step_pct": float(step[0]),
        "step_pair": step[1],
    }
