"""Edge and supply measurements."""

import numpy as np


def _edges(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < 2:
        raise ValueError(f"{name}: need at least 2 edges")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name}: edges must be finite and strictly increasing")
    return edges


def crossings(t, v, level, edge):
    """Times where v crosses level on a 'rise' or 'fall' edge, interpolated linearly."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    if t.shape != v.shape or t.ndim != 1:
        raise ValueError(f"crossings: t and v lengths differ ({t.shape} and {v.shape})")
    if len(t) < 2:
        raise ValueError("crossings: need at least 2 samples")
    if edge == "rise":
        index = np.flatnonzero((v[:-1] < 0) & (v[1:] >= 0))
    elif edge == "fall":
        index = np.flatnonzero((v[:-1] > 0) & (v[1:] <= 0))
    else:
        raise ValueError(f"crossings: edge must be 'rise' or 'fall', not {edge!r}")
    fraction = -v[index] / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def _cycles(out_edges, ref_edges, n):
    out = _edges(out_edges, "output")
    ref = _edges(ref_edges, "reference")
    if int(n) != n or n < 1:
        raise ValueError(f"ratio N must be a positive integer, not {n}")

    # Place boundaries half an output period ahead of the injected edge
    period = np.median(np.diff(out))
    running = ref[(ref >= out[0]) & (ref <= out[-1])]
    if len(running) == 0:
        raise ValueError("no reference edge while the output runs")
    delay = out[np.searchsorted(out, running)] - running
    bounds = ref + np.median(delay) - period / 2

    # Keep cycles with an output edge before and after
    first = np.searchsorted(bounds, out[0], side="right")
    last = np.searchsorted(bounds, out[-1], side="right") - 1
    return out, ref, bounds, range(first, last)


def static_errors(out_edges, ref_edges, n):
    """Static error in seconds (positive with the ring late) and output edge count.

    One entry per complete reference cycle, in order.
    """
    out, ref, bounds, cycles = _cycles(out_edges, ref_edges, n)
    errors = []
    counts = []
    for k in cycles:
        start = np.searchsorted(out, bounds[k])
        stop = np.searchsorted(out, bounds[k + 1])

        # Take the cycle's edges and the next cycle's first
        # A cycle without edges falls back on the gap around it, so a stalled ring reads late.
        edges = out[start:stop + 1]
        if len(edges) < 2:
            edges = out[start - 1:stop + 1]
        errors.append(n * np.median(np.diff(edges)) - (bounds[k + 1] - bounds[k]))
        counts.append(stop - start)
    return np.array(errors), np.array(counts, dtype=int)


def phase_walk(out_edges, ref_edges, n, cycles=10):
    """Largest move, in seconds, of the output edge against the reference over the last cycles.

    A ring that injection holds keeps its edges at a fixed phase to the reference, while one
    that runs free walks away from it by its frequency error every cycle.
    """
    out, ref, bounds, complete = _cycles(out_edges, ref_edges, n)
    if len(complete) < cycles:
        raise ValueError(f"phase walk: {len(complete)} complete cycles, need {cycles}")
    period = np.median(np.diff(out))

    # Take the output edge nearest each reference edge
    # In lock that edge sits near the reference edge, and the edge after it follows a period
    # that injection has shortened, so an edge that passes the reference must not be swapped
    # for the next one.
    phases = []
    for k in list(complete)[-cycles:]:
        nearest = out[np.argmin(np.abs(out - ref[k]))]
        phases.append(nearest - ref[k])
    steps = np.diff(phases)
    steps -= period * np.round(steps / period)
    walk = np.concatenate([[0.0], np.cumsum(steps)])
    return float(np.ptp(walk))


def lock_error_ps(out_edges, ref_edges, n, cycles=10):
    """Largest static error over the last complete reference cycles, in ps.

    A wrong edge count is charged as a whole output period per edge, and a phase that walks
    against the reference, which injection no longer holds, as the whole walk.
    """
    errors, counts = static_errors(out_edges, ref_edges, n)
    if len(errors) < cycles:
        raise ValueError(f"lock error: {len(errors)} complete cycles, need {cycles}")

    # Charge a wrong edge count as a whole output period per edge
    ref_period = np.median(np.diff(np.asarray(ref_edges, dtype=float)))
    slips = np.abs(counts[-cycles:] - n) * ref_period / n
    worst = np.max(np.maximum(np.abs(errors[-cycles:]), slips))
    return 1e12 * float(max(worst, phase_walk(out_edges, ref_edges, n, cycles)))


def spur_dbc(out_edges, ref_edges, n, cycles=10):
    """Reference spur of the output from its edge times, in dBc."""
    out, ref, bounds, complete = _cycles(out_edges, ref_edges, n)
    if len(complete) < cycles:
        raise ValueError(f"spur: {len(complete)} complete cycles, need {cycles}")

    # Collect the edges of the last cycles
    start = complete[-cycles]
    stop = complete[-1] + 1
    edges = out[(out >= bounds[start]) & (out < bounds[stop])]
    count = cycles * n
    if len(edges) != count:
        raise ValueError(f"spur: {len(edges)} output edges in the last {cycles} cycles, "
                         f"need exactly {count}")

    # Remove the mean frequency
    index = np.arange(count)
    residual = edges - np.polyval(np.polyfit(index, edges, 1), index)

    # Take the component at the reference frequency
    component = 2 / count * np.sum(residual * np.exp(-2j * np.pi * index / n))
    f_out = n / (bounds[stop] - bounds[start]) * cycles
    beta = 2 * np.pi * f_out * np.abs(component)
    return float(20 * np.log10(beta / 2))


def supply_power_mw(t, i_source, v_supply, t_start, t_stop):
    """Mean power delivered by a voltage source over [t_start, t_stop], in mW.

    i_source is the ngspice branch current, positive into the + terminal.
    v_supply is a number or a waveform on t.
    """
    t = np.asarray(t, dtype=float)
    current = np.asarray(i_source, dtype=float)
    voltage = np.asarray(v_supply, dtype=float)
    if current.shape != t.shape or voltage.shape not in ((), t.shape) or len(t) < 2:
        raise ValueError("supply power: t, current and voltage lengths differ or are too short")
    power = -current * voltage
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise ValueError(f"supply power: window {t_start} to {t_stop} s is not inside "
                         f"the data, {t[0]} to {t[-1]} s")

    # Integrate over the window
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.concatenate(([np.interp(t_start, t, power)], power[inside],
                             [np.interp(t_stop, t, power)]))
    return 1e3 * float(np.trapezoid(values, times)) / (t_stop - t_start)


def lead_pct(lead_edges, target_edges, period):
    """Lead of the nearest preceding lead edge over each target edge, in % of period."""
    lead = np.sort(np.asarray(lead_edges, dtype=float))
    target = np.asarray(target_edges, dtype=float)
    if len(lead) == 0 or len(target) == 0:
        raise ValueError("lead: no lead or target edges")
    if not period > 0:
        raise ValueError(f"lead: period must be positive, not {period}")

    # Find the preceding lead edge within half a period
    index = np.searchsorted(lead, target, side="right") - 1
    ahead = target - lead[np.maximum(index, 0)]
    missing = (index < 0) | (ahead >= period / 2)
    if np.any(missing):
        raise ValueError(f"lead: no lead edge within half a period before the target "
                         f"edge at {target[np.argmax(missing)]} s")
    return 100 * ahead / period


def duty_pct(rises, falls, periods):
    """Mean duty cycle in % over whole periods from the first rising edge, and the narrowest and
    widest high time as a share of its own period.

    Takes `periods` periods between rising edges; each high time runs from a rising edge to the
    falling edge that follows it.
    """
    rises = _edges(rises, "rising")
    falls = np.sort(np.asarray(falls, dtype=float))
    if int(periods) != periods or periods < 1:
        raise ValueError(f"duty: periods must be a positive whole number, not {periods}")
    if len(rises) < periods + 1:
        raise ValueError(f"duty: {len(rises)} rising edges for {periods} periods")
    high = []
    for start, stop in zip(rises[:periods], rises[1:periods + 1]):
        inside = falls[(falls > start) & (falls < stop)]
        if len(inside) != 1:
            raise ValueError(f"duty: {len(inside)} falling edges in the period from {start:.4e} s")
        high.append((inside[0] - start) / (stop - start))
    span = rises[periods] - rises[0]
    mean = 100 * sum(share * (stop - start) for share, start, stop
                     in zip(high, rises[:periods], rises[1:periods + 1])) / span
    return mean, 100 * min(high), 100 * max(high)
