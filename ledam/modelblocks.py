"""Block measurements that fit the loop model at a corner."""

import time

import numpy as np

from ledam import blockbench
from ledam.loopdeck import REF_PERIOD
from ledam.measure import crossings
from ledam.modeldeck import Params
from ledam.spiceio import SimulationError, read_wrdata, run_many

FREE_BANDS = (0, 15)
TUNE_LEVELS = (0.45, 0.65, 0.75, 0.95, 1.05, 1.25)
FREE_STEPS = 80
FREE_PERIODS = 12
FREE_SETTLE = 3e-9
RACE_SETTLE = 5e-9
RACE_STEPS = 100
# Reference at the mux against the natural n0 edge of the window cycle (ps): the first lies
# before the window opens, so the reference is high there and gives W
RACE_SKEWS_PS = (-400.0, -250.0, -200.0, -160.0, -130.0, -100.0, -70.0, -40.0, -10.0, 30.0)
FINE_SKEWS = 3
TRIM_CODE = 8
TRIM_SPREAD = 4
# Output gate flop delay, which only sets which ck edge opens the gate, not measured
GATE_DELAY = 60e-12
# A window cycle without a reference stretched by less than this has no hold-off. A zone of a
# fraction of a ps in the ring module stalls ngspice's time step.
HOLD_FLOOR = 1e-12


def vectors(ports):
    names = ["time", "v(fb)", "v(ref_in)", "v(ref)", "v(xring.n0)", "v(xring.nf)", "v(ck)",
             "v(out)", "v(win)", "v(en)", "v(up)", "v(dn)", "v(won)", "v(late)"]
    if "early" in ports:
        names.append("v(early)")
    return tuple(names)


def _acq_high(deck, vdd):
    """The same deck with acq held high."""
    low = "vacq acq_src 0 0.0\n"
    if low not in deck:
        raise SimulationError("block deck holds no static acq source to raise")
    return deck.replace(low, f"vacq acq_src 0 {vdd}\n")


def _edges(data, name, vdd, edge="rise"):
    return crossings(data["time"], data[name], vdd / 2, edge)


def _fit_period(edges):
    index = np.arange(len(edges))
    return float(np.polyfit(index, edges, 1)[0])


def free_runs(bench, jobs, names, tag):
    """Free-running ring, counter and gate at each (band, vctrl, least frequency): frequency,
    duty cycle at out, ck's rise and the window's rise after n0's fall, and the first n0 fall
    after the start."""
    folder = bench.folder / "free"
    refs = bench.t_start + np.arange(1, 5) * REF_PERIOD
    work = []
    for index, (band, vctrl, f_min) in enumerate(jobs):
        t_stop = bench.t_start + FREE_SETTLE + (FREE_PERIODS + 4) / f_min
        place = folder / f"{tag}_{index}"
        place.mkdir(parents=True, exist_ok=True)
        (place / "run.sp").write_text(blockbench.block_deck(
            bench, band, vctrl, refs, t_stop, inj_en=0, trims=[(0.0, TRIM_CODE)],
            output="free.txt", vectors=names, steps=FREE_STEPS))
        work.append(("run.sp", place, "run.log"))
    run_many(work, blockbench.WORKERS)

    results = []
    vdd = bench.vdd
    for (band, vctrl, _), (_, place, _) in zip(jobs, work):
        data = read_wrdata(place / "free.txt", names)
        fb = _edges(data, "v(fb)", vdd)
        fb = fb[fb > bench.t_start]
        fitted = fb[fb > bench.t_start + FREE_SETTLE][:FREE_PERIODS + 1]
        if len(fitted) < FREE_PERIODS + 1:
            raise SimulationError(f"{place}: {len(fitted)} fb edges after the settling, the ring "
                                  f"does not run at band {band}, vctrl {vctrl:.3f} V")
        period = _fit_period(fitted)
        n0 = _edges(data, "v(xring.n0)", vdd, "fall")
        n0 = n0[n0 > bench.t_start]
        ck = _edges(data, "v(ck)", vdd)
        out_rise = _edges(data, "v(out)", vdd)
        out_fall = _edges(data, "v(out)", vdd, "fall")
        win = _edges(data, "v(win)", vdd)
        settled = n0[n0 > bench.t_start + FREE_SETTLE]
        if len(settled) < 4 or len(out_rise) < 4 or len(win) < 1:
            raise SimulationError(f"{place}: n0, out or win edges missing")

        # Take ck's rise, out's high time and win's rise against the n0 fall before each
        ck_after = [ck[ck > edge][0] - edge for edge in settled[:-1] if np.any(ck > edge)]
        highs = [out_fall[out_fall > rise][0] - rise for rise in out_rise[out_rise > settled[0]]
                 if np.any(out_fall > rise)]
        counter = [win_rise - ck[ck < win_rise][-1] for win_rise in win if np.any(ck < win_rise)]
        n0_delay = [n0[n0 > edge][0] - edge for edge in fb[fb > bench.t_start + FREE_SETTLE]
                    if np.any(n0 > edge)]

        # Take the reference buffer's edge as the linear edge of equal 20% to 80% time
        t = data["time"]
        ref = data["v(ref)"] / vdd
        rise = crossings(t, ref, 0.8, "rise")[:3] - crossings(t, ref, 0.2, "rise")[:3]
        results.append({
            "band": band, "vctrl": vctrl, "frequency": 1 / period,
            "ck_rise": float(np.median(ck_after)) / period,
            "duty": float(np.median(highs)) / period,
            "counter_delay": float(np.median(counter)),
            "first_n0": float(n0[0] - bench.t_start),
            "n0_delay": float(np.median(n0_delay)),
            "ref_edge": float(np.median(rise)) / 0.6,
            "ref_delay": float(np.median(_edges(data, "v(ref)", vdd)[:3]
                                         - _edges(data, "v(ref_in)", vdd)[:3])),
            "edges": fb,
        })
    return results


def race(bench, band, vctrl, free, names, skews_ps=RACE_SKEWS_PS):
    """One reference edge at each skew against the window cycle's natural n0 edge, with the
    reference low, and with acq high at the first skew; then the trim codes either side at the
    two skews that bracket the detector's balance."""
    period = 1 / free["frequency"]
    window = blockbench.first_window(free, bench.n, bench.t_start + RACE_SETTLE + REF_PERIOD / 2)
    t_enable = window - REF_PERIOD / 2
    t_stop = window + 2.5 * period

    # Place the reference from the natural n0 edge, which the free run gives through fb
    natural = window + free["n0_delay"]

    def run(tag, skews, code, acq=False):
        references = [([], f"{tag}_quiet.txt")] if tag == "main" else []
        references += [([natural + skew * 1e-12 - free["ref_delay"]], f"{tag}_{k}.txt")
                       for k, skew in enumerate(skews)]
        jobs, places = [], {}
        parts = min(blockbench.WORKERS, len(references))
        for index in range(parts):
            part = references[index::parts]
            deck = blockbench.block_deck(bench, band, vctrl, [], t_stop, inj_en=1,
                                         trims=[(0.0, code)], t_enable=t_enable, references=part,
                                         vectors=names, steps=RACE_STEPS)
            if acq:
                deck = _acq_high(deck, bench.vdd)
            place = bench.folder / "race" / f"{tag}_{index}"
            place.mkdir(parents=True, exist_ok=True)
            (place / "run.sp").write_text(deck)
            jobs.append(("run.sp", place, "run.log"))
            places.update({name: place for _, name in part})
        run_many(jobs, blockbench.WORKERS)
        return {name: read_wrdata(place / name, names) for name, place in places.items()}

    def window_edges(data, name):
        n0 = _edges(data, "v(xring.n0)", bench.vdd, "fall")
        near = n0[np.abs(n0 - natural) < period / 3]
        if len(near) != 1:
            raise SimulationError(f"{name}: {len(near)} n0 falls near the window at "
                                  f"{natural * 1e9:.3f} ns, need 1")
        sample = natural + period / 2 + REF_PERIOD / 4
        levels = {key: bool(np.interp(sample, data["time"], data[f"v({key})"]) > bench.vdd / 2)
                  for key in ("won", "late", "early") if f"v({key})" in data}
        span = data["time"] > window - 0.5e-9
        net = float(np.trapezoid(((data["v(up)"] - data["v(dn)"]) / bench.vdd)[span],
                                 data["time"][span]))
        up_rise = _edges(data, "v(up)", bench.vdd)
        up_fall = _edges(data, "v(up)", bench.vdd, "fall")
        width = (up_fall[up_fall > up_rise[0]][0] - up_rise[0]
                 if len(up_rise) and np.any(up_fall > up_rise[0]) else np.nan)
        fb = _edges(data, "v(fb)", bench.vdd)
        raced = fb[np.abs(fb - window) < period / 3]
        refs = _edges(data, "v(ref)", bench.vdd)
        if len(raced) != 1:
            raise SimulationError(f"{name}: no fb edge near the window at {window * 1e9:.3f} ns")
        return {"n0": float(near[0]), "net": net, "up_width": float(width), "fb": float(raced[0]),
                "ref": float(refs[0]) if len(refs) else np.nan, **levels}

    started = time.time()
    waves = run("main", skews_ps, TRIM_CODE)
    quiet = window_edges(waves["main_quiet.txt"], "quiet")

    # Take the natural n0 edge from the quiet run's fb, which the hold-off does not move
    natural = quiet["fb"] + free["n0_delay"]

    def rows_of(tag, skews):
        rows = []
        for k, skew in enumerate(skews):
            row = window_edges(waves[f"{tag}_{k}.txt"], f"skew {skew:+g} ps")
            row["skew"] = row["ref"] - natural
            row["advance"] = natural - row["n0"]
            rows.append(row)
        return rows

    rows = rows_of("main", skews_ps)

    # Add skews between the window's edge and the first that no longer advances n0, where the
    # share is read
    advances = [row["advance"] for row in rows]
    edge = next((k for k in range(1, len(rows)) if advances[k] < 0.5e-12), None)
    if edge is not None and edge >= 1:
        low, high = skews_ps[edge - 1], skews_ps[edge]
        fine = [low + (high - low) * k / (FINE_SKEWS + 1) for k in range(1, FINE_SKEWS + 1)]
        waves = run("fine", fine, TRIM_CODE)
        rows = sorted(rows + rows_of("fine", fine), key=lambda row: row["skew"])
        skews_ps = sorted(list(skews_ps) + fine)
    acq = run("acq", skews_ps[:1], TRIM_CODE, acq=True)
    acq_row = window_edges(acq["acq_0.txt"], "acq")

    # Move the trim either side at the skew nearest the detector's balance
    nearest = int(np.argmin([abs(row["net"]) for row in rows]))
    trims = {}
    for code in (TRIM_CODE - TRIM_SPREAD, TRIM_CODE + TRIM_SPREAD):
        waves = run(f"trim{code}", skews_ps[nearest:nearest + 1], code)
        trims[code] = window_edges(waves[f"trim{code}_0.txt"], f"trim {code}")["net"]
    print(f"  race at band {band}: {time.time() - started:.0f} s", flush=True)
    return {"natural": natural, "quiet": quiet, "rows": rows, "acq": acq_row, "trims": trims,
            "nearest": nearest, "period": period}


def crossing(xs, ys, name):
    """Where ys, falling with xs, crosses zero, and its slope there."""
    xs, ys = np.asarray(xs, dtype=float), np.asarray(ys, dtype=float)
    index = np.flatnonzero((ys[:-1] > 0) & (ys[1:] <= 0))
    if len(index) != 1:
        raise SimulationError(f"{name}: crosses zero {len(index)} times, need once")
    k = index[0]
    slope = (ys[k + 1] - ys[k]) / (xs[k + 1] - xs[k])
    return float(xs[k] - ys[k] / slope), float(slope)


def share(skews, advances, lead, holdoff, centre=0.0, count=4):
    """Share alpha and reference delay d of the takeover, n0 = alpha (skew + d) + (1 - alpha)
    holdoff against the natural edge, from the `count` skews whose advance lies nearest
    `centre` and inside the window (below half of W, before 80% of the hold-off)."""
    skews, advances = np.asarray(skews, dtype=float), np.asarray(advances, dtype=float)
    # Without a hold-off a late reference leaves n0 alone, so only advancing skews count
    last = -0.8 * holdoff if holdoff > 0 else 0.5e-12
    inside = np.flatnonzero((advances < 0.5 * lead) & (advances > last))
    if len(inside) < 2:
        raise SimulationError(f"race: {len(inside)} skews set n0 inside the window, need 2 for "
                              f"the share")
    nearest = inside[np.argsort(np.abs(advances[inside] - centre))[:count]]
    slope, intercept = np.polyfit(skews[nearest], -advances[nearest], 1)
    if not 0 < slope <= 1.2:
        raise SimulationError(f"race: n0 follows the reference with a slope of {slope:+.3f}")
    alpha = float(min(slope, 0.999))
    return alpha, float((intercept - (1 - alpha) * holdoff) / alpha)


def flip(rows, key):
    """Advance of n0 where a sampler falls as the reference comes later, or None."""
    levels = [row.get(key) for row in rows]
    if None in levels:
        return None
    changes = [k for k in range(len(rows) - 1) if levels[k] != levels[k + 1]]
    if len(changes) != 1 or not levels[changes[0]]:
        return None
    k = changes[0]
    return (rows[k]["advance"] + rows[k + 1]["advance"]) / 2


def rise_flip(rows, key):
    """Advance of n0 where a sampler rises as the reference comes later, or None."""
    levels = [row.get(key) for row in rows]
    if None in levels:
        return None
    changes = [k for k in range(len(rows) - 1) if levels[k] != levels[k + 1]]
    if len(changes) != 1 or levels[changes[0]]:
        return None
    k = changes[0]
    return (rows[k]["advance"] + rows[k + 1]["advance"]) / 2


def takeover(result):
    """Window, share, delay, hold-off, samplers and detector from the race."""
    rows = result["rows"]
    skews = [row["skew"] for row in rows]
    advances = [row["advance"] for row in rows]

    # Window and hold-off
    stretch = result["quiet"]["n0"] - result["natural"]
    frequency = 1 / result["period"]
    figures = {"lead_narrow": advances[0] * frequency,
               "lead_acq": (result["natural"] - result["acq"]["n0"]) * frequency,
               "holdoff": stretch if stretch > HOLD_FLOOR else 0.0}

    # Samplers
    figures["won_tie"] = flip(rows, "won")
    figures["late_advance"] = flip(rows, "late")
    early = rise_flip(rows, "early")
    figures["early_delay"] = None if early is None else -early

    # Share and reference delay around the won flip, where the loop settles
    centre = 0.0 if figures["won_tie"] is None else figures["won_tie"]
    figures["alpha"], figures["ref_delay"] = share(skews, advances, advances[0],
                                                   figures["holdoff"], centre)

    # Detector: balance against the natural edge, its gain, and the trim step
    nets = [row["net"] for row in rows]
    balance, net_slope = crossing(skews, nets, "detector net pulse")
    figures["gain_pd"] = -net_slope

    # A code moves the balance by its change of net pulse over the gain
    codes = sorted(result["trims"])
    moved = (result["trims"][codes[1]] - result["trims"][codes[0]]) / figures["gain_pd"]
    figures["balance_step"] = moved / (codes[1] - codes[0])
    figures["balance0"] = balance - figures["balance_step"] * TRIM_CODE
    nearest = min(rows, key=lambda row: abs(row["net"]))
    figures["reset_delay"] = nearest["up_width"]
    return figures


def tuning_table(vmid, levels, frequencies):
    """ln(f / f(vmid)) at each vctrl level, which must rise with it."""
    levels = np.asarray(levels, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if len(levels) < 3 or np.any(np.diff(levels) <= 0):
        raise ValueError("tuning: need at least 3 increasing vctrl levels")
    if np.any(np.diff(frequencies) <= 0):
        raise ValueError("tuning: the frequency does not rise with vctrl at every level")
    ratios = np.log(frequencies / np.interp(vmid, levels, frequencies))
    return list(levels), list(ratios)


def k_rel(levels, ratios, at):
    """Relative tuning gain (1/f) df/dvctrl at a level, from the segment that holds it."""
    k = int(np.clip(np.searchsorted(levels, at) - 1, 0, len(levels) - 2))
    return (ratios[k + 1] - ratios[k]) / (levels[k + 1] - levels[k])


def band_fit(bands, frequencies):
    """Period at vmid against the band code, quadratic through three bands or more and linear
    through two, and the largest miss as a share."""
    bands = np.asarray(bands, dtype=float)
    periods = 1e9 / np.asarray(frequencies, dtype=float)
    if len(bands) < 2 or len(set(bands)) != len(bands):
        raise ValueError("band fit: need at least 2 different bands")
    coefficients = np.polyfit(bands, periods, min(2, len(bands) - 1))
    miss = float(np.max(np.abs(np.polyval(coefficients, bands) / periods - 1)))
    c2, c1, c0 = np.r_[np.zeros(3 - len(coefficients)), coefficients] * 1e-9
    return (float(c0), float(c1), float(c2)), miss


def start_tau(first_n0, frequency, stop_angle):
    """Time constant of the model's start that puts its first n0 fall at the measured time.

    The ring turns at f (1 - exp(-t / tau)) from the stopped angle to the next n0 fall.
    """
    turns = 1 - stop_angle
    if first_n0 <= turns / frequency:
        return 1e-12
    low, high = 1e-12, 1e-6
    for _ in range(80):
        tau = (low * high) ** 0.5
        covered = frequency * (first_n0 - tau * (1 - np.exp(-first_n0 / tau)))
        if covered > turns:
            low = tau
        else:
            high = tau
    return (low * high) ** 0.5


def fit(vmid, bands, tune, target, pump, c_loop, take, vdd, stop_angle=0.35):
    """Params of the model from the measurements."""
    (p0, p1, p2), _ = band_fit([run["band"] for run in bands], [run["frequency"] for run in bands])
    levels = sorted([(run["vctrl"], run["frequency"]) for run in tune])
    tune_v, tune_r = tuning_table(vmid, [v for v, _ in levels], [f for _, f in levels])
    return Params(
        period0=p0, period1=p1, period2=p2, vmid=vmid, tune_v=tune_v, tune_r=tune_r,
        duty=target["duty"], ck_rise=target["ck_rise"],
        stop_angle=stop_angle,
        start_tau=start_tau(target["first_n0"], target["frequency"], stop_angle),
        lead_narrow=take["lead_narrow"], lead_acq=take["lead_acq"], ref_delay=take["ref_delay"],
        alpha=take["alpha"], holdoff=take["holdoff"], ref_edge=target["ref_edge"],
        won_tie=take["won_tie"], late_advance=take["late_advance"],
        early_delay=take["early_delay"], balance0=take["balance0"],
        balance_step=take["balance_step"], gain_pd=take["gain_pd"],
        reset_delay=take["reset_delay"], counter_delay=target["counter_delay"],
        gate_delay=GATE_DELAY, c_loop=c_loop, i_trickle=float(pump["current"][0]) / 17,
        vdd=vdd, up=[float(value) for value in pump["up"]],
        dn=[float(value) for value in pump["down"]])

