"""Block measurements that preset the transistor loop."""

import re
from pathlib import Path

import numpy as np

from ledam.loopdeck import LOAD, RATIO_CODES, REF_EDGE, REF_PERIOD, bits, control
from ledam.measure import crossings
from ledam.spiceio import SimulationError, read_figures, read_wrdata, run_ngspice

GAIN_CODES = tuple(range(32))
TRIM_CODES = tuple(range(16))
AC_FREQUENCY = 1e6
SWITCH_LOAD = 8e-15
FIGURES = "figures.txt"
REFCK_LOAD = 20e-15
RACE_BLOCKS = ("bias", "refbuf", "ring", "selcnt", "pd", "outgate")
RACE_VECTORS = ("time", "v(fb)", "v(ref)", "v(win)", "v(up)", "v(dn)", "v(won)", "v(late)",
                "v(xring.n0)")
FREE_VECTORS = ("time", "v(fb)", "v(ref_in)", "v(ref)", "v(xring.n0)")

# Race windows, each a lead of the reference edge (ps) and a trim code. The first lead is over
# the natural fb edge, and each later one over a plain reference period after the previous edge.
# The ring runs slow by the phase error, so the windows settle where each injection's phase step
# makes up that error. A window that loses leaves the next fb edge later, so injection resumes.
RACE_PLAN = ((30.0, 8), (0.0, 0), (0.0, 5), (0.0, 10), (0.0, 15), (20.0, 8), (-15.0, 8))
RACE_SETTLE = 1
MEASURED_CODES = (0, 4, 8, 12, 15)
INJECTED_PS = 12.0
OPENING_MARGIN_PS = 8.0


def subckt_ports(paths):
    """Port lists of every subcircuit defined in the files, first definition kept."""
    ports = {}
    for path in paths:
        text = re.sub(r"\n\+", " ", Path(path).read_text())
        for match in re.finditer(r"^\.subckt\s+(\S+)([^\n]*)", text, re.M | re.I):
            names = [word for word in match.group(2).split() if "=" not in word]
            ports.setdefault(match.group(1).lower(), names)
    return ports


def instance(name, ports):
    """Instance of a block with every port on the net of its own name."""
    nets = ["0" if port == "vss" else port for port in ports]
    return f"x{name} {' '.join(nets)} {name}"


# Pump

def _gain_bits(code):
    return [(f"cp_gain{bit}", (code >> bit) & 1) for bit in range(5)]


def _static(pairs, vdd):
    lines = []
    for name, level in pairs:
        lines += control(name, level, vdd)
    return lines


def pump_deck(bench, vctrl, codes=GAIN_CODES):
    """Real bias feeding the pump, vctrl held by the bench, up and down currents by code."""
    vdd = bench.vdd
    lines = [f"* pump current at {bench.corner}", f'.include "{bench.header}"',
             f'.include "{bench.netlist}"', f"vdd vdd 0 {vdd}", f"vctrl vctrl 0 {vctrl}"]
    lines += _static([("bias_en", 1), ("trickle", 0), ("preset", 0), ("up", 0), ("upb", 1),
                      ("dn", 0), ("dnb", 1)] + _gain_bits(0), vdd)
    lines += ["xbias bias_en ibias vbn vbp vmid vdd 0 bias",
              "xcp up upb dn dnb cp_gain4 cp_gain3 cp_gain2 cp_gain1 cp_gain0 trickle preset "
              "vmid ibias vctrl vdd 0 cp",
              ".control", "set num_threads=1", "op", "let vmid = v(vmid)", f"print vmid >> {FIGURES}"]
    for code in codes:
        for name, level in _gain_bits(code):
            lines.append(f"alter v{name} dc = {vdd if level else 0}")

        # Source with up high, then sink with dn high
        lines += [f"alter vup dc = {vdd}", "alter vupb dc = 0", "op",
                  f"let up_{code} = i(vctrl)", f"print up_{code} >> {FIGURES}",
                  "alter vup dc = 0", f"alter vupb dc = {vdd}",
                  f"alter vdn dc = {vdd}", "alter vdnb dc = 0", "op",
                  f"let dn_{code} = -i(vctrl)", f"print dn_{code} >> {FIGURES}",
                  "alter vdn dc = 0", f"alter vdnb dc = {vdd}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _figures(folder, deck, names):
    """Run a deck that prints its figures to a file of its own, and read them."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    (folder / FIGURES).unlink(missing_ok=True)
    run_ngspice("run.sp", folder, log="run.log")
    path = folder / FIGURES
    if not path.is_file():
        raise SimulationError(f"{path}: no figures written")
    return read_figures(path.read_text(), names, source=str(path))


def pump(bench, vctrl, name="pump"):
    """vmid and the pump's up and down currents for every gain code at vctrl."""
    folder = bench.folder / name
    names = ["vmid"] + [f"{kind}_{code}" for code in GAIN_CODES for kind in ("up", "dn")]
    values = _figures(folder, pump_deck(bench, vctrl), names)
    up = np.array([values[f"up_{code}"] for code in GAIN_CODES])
    down = np.array([values[f"dn_{code}"] for code in GAIN_CODES])
    if not np.all(up > 0) or not np.all(down > 0):
        raise SimulationError(f"{folder}: the pump gives no current on some code")
    current = (up + down) / 2
    if np.any(np.diff(current) <= 0):
        raise SimulationError(f"{folder}: pump current does not rise with the code")
    return {"vmid": values["vmid"], "up": up, "down": down, "current": current}


def gain_code(currents, wanted):
    """Code whose current is nearest the wanted one; raises outside codes 0 to 31."""
    currents = np.asarray(currents, dtype=float)
    low_step = currents[1] - currents[0]
    high_step = currents[-1] - currents[-2]
    if wanted < currents[0]:
        fraction = (wanted - currents[0]) / low_step
    elif wanted > currents[-1]:
        fraction = len(currents) - 1 + (wanted - currents[-1]) / high_step
    else:
        fraction = float(np.interp(wanted, currents, np.arange(len(currents))))
    if not -0.5 <= fraction <= len(currents) - 0.5:
        raise SimulationError(
            f"cp_gain for {wanted * 1e6:.2f} uA would be code {fraction:.1f}, outside "
            f"0 to {len(currents) - 1} (the pump gives {currents[0] * 1e6:.2f} to "
            f"{currents[-1] * 1e6:.2f} uA)")
    return int(np.argmin(np.abs(currents - wanted)))


# Loop capacitance

def capacitance_deck(bench, vctrl):
    """Small-signal capacitance at vctrl in the whole top, ring stopped, pump idle."""
    deck = bench.deck(band=0, vctrl=vctrl, cycles=1, inj_en=False, cp_en=False, acq_cycles=0)
    body = deck.split(".control")[0]

    # Hold vctrl's DC level through 1 Gohm, which is negligible against the capacitance
    lines = [body, f"vhold hold 0 {vctrl}", "rhold hold xdut.vctrl 1g",
             "iprobe 0 xdut.vctrl dc 0 ac 1", ".control", "set num_threads=1",
             f"ac lin 1 {AC_FREQUENCY} {AC_FREQUENCY}",
             "let c_vctrl = real(imag(1 / v(xdut.vctrl)) / (2 * pi * real(frequency)))",
             f"print c_vctrl >> {FIGURES}", ".endc", ".end", ""]
    return "\n".join(lines)


def capacitance(bench, vctrl):
    folder = bench.folder / "capacitance"
    c_loop = _figures(folder, capacitance_deck(bench, vctrl), ["c_vctrl"])["c_vctrl"]
    if not 0.2e-12 < c_loop < 5e-12:
        raise SimulationError(f"{folder}: capacitance {c_loop:.3e} F on vctrl is not plausible")
    return c_loop


# Ring and detector without the pump

def _pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"


def reference_wave(edges, vdd, stop):
    """Reference pulses with their rising edges centred on the given times."""
    points = [(0.0, 0.0)]
    for edge in edges:
        rise = edge - REF_EDGE / 2
        fall = edge + REF_PERIOD / 2 - REF_EDGE / 2
        points += [(rise, 0.0), (rise + REF_EDGE, vdd), (fall, vdd), (fall + REF_EDGE, 0.0)]
    points.append((max(stop, points[-1][0]) + 1e-9, 0.0))
    return _pwl(points)


def block_deck(bench, band, vctrl, ref_edges, t_stop, inj_en, trims, runs=None,
               output="race.txt", vectors=RACE_VECTORS, steps=None, t_enable=None):
    """Ring, counter, detector, gate and reference buffer with vctrl from a source.

    `trims` is a list of (time, code); the first entry holds from time 0. `runs` is an
    optional list of (vctrl, output) pairs, run one after another in place of a single run.
    """
    vdd = bench.vdd
    ports = subckt_ports(bench.netlists)
    missing = [name for name in RACE_BLOCKS if name not in ports]
    if missing:
        raise SimulationError(f"no subcircuit {', '.join(missing)} in the netlists")

    lines = [f"* ring, counter and detector at {bench.corner}, band {band}",
             f'.include "{bench.header}"']
    lines += [f'.include "{path}"' for path in bench.netlists]
    lines += [f"vdd vdd 0 {vdd}", f"vvctrl vctrl 0 {vctrl:.6f}",
              f"vref ref_src 0 {reference_wave(ref_edges, vdd, t_stop)}",
              "rref ref_src ref_in 50"]

    # Controls through 1 kohm
    lines += control("ring_en", 0, vdd, t_high=bench.t_start)
    lines += control("cnt_rst_n", 0, vdd, t_high=bench.t_start)
    if inj_en and t_enable is not None:
        lines += control("inj_en", 0, vdd, t_high=t_enable)
    else:
        lines += _static([("inj_en", inj_en)], vdd)
    lines += _static([("bias_en", 1), ("acq", 0), ("cp_en", 1),
                      ("gate_en", 1), ("pump_up", 0), ("pump_dn", 0)], vdd)
    codes = [("ratio", bits("ratio", RATIO_CODES[bench.n], 2)), ("band", bits("band", band, 4))]
    for prefix, levels in codes:
        lines += _static([(f"{prefix}{len(levels) - 1 - index}", level)
                          for index, level in enumerate(levels)], vdd)

    # Trim code by window
    for bit in range(4):
        points = [(0.0, vdd * ((trims[0][1] >> bit) & 1))]
        for time, code in trims[1:]:
            level = vdd * ((code >> bit) & 1)
            points += [(time, points[-1][1]), (time + 50e-12, level)]
        points.append((t_stop + 1e-9, points[-1][1]))
        lines += [f"vtrim{bit} trim{bit}_src 0 {_pwl(points)}", f"rtrim{bit} trim{bit}_src trim{bit} 1k"]

    # Blocks and loads
    lines += [instance(name, ports[name]) for name in RACE_BLOCKS]
    lines += [f"c{name} {name} 0 {SWITCH_LOAD:.3e}" for name in ("up", "upb", "dn", "dnb")]
    lines += [f"cout out 0 {LOAD:.3e}", f"crefck refck 0 {REFCK_LOAD:.3e}",
              ".option method=trap", ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames"]
    t_max = REF_PERIOD / bench.n / (steps or bench.steps)
    for level, name in runs or [(vctrl, output)]:
        lines += [f"alter vvctrl dc = {level:.6f}", f"tran {t_max:.4e} {t_stop:.6e} 0 {t_max:.4e}",
                  f"wrdata {name} " + " ".join(vectors[1:]), "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def rising(data, name, vdd):
    return crossings(data["time"], data[name], vdd / 2, "rise")


def free_runs(bench, name, band, levels, periods=16, steps=None, f_min=None, settle=0.0):
    """Free-running ring at each vctrl level: frequency, fb edges and reference buffer delay.

    The frequency is fitted to `periods` fb periods that follow `settle` after the ring starts.
    Note that the counter's window cycles move the ring's edges, so with `periods` a multiple
    of N the fit gives the mean period over whole reference cycles.
    """
    folder = bench.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    f_min = f_min or bench.n / REF_PERIOD / 1.3
    t_stop = bench.t_start + settle + 1.5e-9 + (periods + 3) / f_min
    refs = bench.t_start + np.arange(1, 4) * REF_PERIOD
    runs = [(level, f"free_{index}.txt") for index, level in enumerate(levels)]
    deck = block_deck(bench, band, levels[0], refs, t_stop, inj_en=0, trims=[(0.0, 0)],
                      runs=runs, vectors=FREE_VECTORS, steps=steps)
    (folder / "run.sp").write_text(deck)
    run_ngspice("run.sp", folder, log="run.log")

    results = []
    for level, output in runs:
        data = read_wrdata(folder / output, FREE_VECTORS)
        edges = rising(data, "v(fb)", bench.vdd)
        edges = edges[edges > bench.t_start]
        fitted = edges[edges > bench.t_start + settle][2:periods + 3]
        if len(fitted) < periods + 1:
            raise SimulationError(f"{folder / output}: only {len(fitted)} fb edges to fit, the "
                                  f"ring does not run at band {band}, vctrl {level:.3f} V")

        # Fit the period through the settled edges
        period = float(np.polyfit(np.arange(len(fitted)), fitted, 1)[0])
        sources = rising(data, "v(ref_in)", bench.vdd)
        buffered = rising(data, "v(ref)", bench.vdd)
        if len(sources) == 0 or len(buffered) != len(sources):
            raise SimulationError(f"{folder / output}: reference edges missing at ref")
        results.append({"vctrl": level, "frequency": 1 / period, "edges": edges,
                        "ref_delay": float(np.median(buffered - sources)), "data": data})
    return results


def first_window(free, n, after):
    """Time of the first raced fb edge (numbered a multiple of N) after a time."""
    numbers = np.arange(n, len(free["edges"]) + 1, n)
    times = free["edges"][numbers - 1]
    later = times[times > after]
    if len(later) == 0:
        raise SimulationError(f"free run ends before a window after {after * 1e9:.1f} ns")
    return float(later[0])


def race_plan():
    return list(RACE_PLAN)


def race_deck(bench, band, free):
    """Race deck, its reference edges and the time at which injection is enabled."""
    plan = race_plan()
    window = first_window(free, bench.n, bench.t_start + bench.settle + REF_PERIOD / 2)
    t_enable = window - REF_PERIOD / 2
    edges = [window - plan[0][0] * 1e-12 - free["ref_delay"]]
    for lead, _ in plan[1:]:
        edges.append(edges[-1] + REF_PERIOD - lead * 1e-12)
    trims = [(0.0, plan[0][1])] + [(edge + REF_PERIOD / 2, code)
                                   for edge, (_, code) in zip(edges[:-1], plan[1:])]
    t_stop = edges[-1] + 0.75 * REF_PERIOD
    deck = block_deck(bench, band, free["vctrl"], edges, t_stop, inj_en=1, trims=trims,
                      t_enable=t_enable)
    return deck, edges, plan


def race(bench, band, free):
    """Skew, net detector pulse, advance of n0, won and late of every race window."""
    deck, edges, plan = race_deck(bench, band, free)
    folder = bench.folder / "race"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    run_ngspice("run.sp", folder, log="run.log")
    data = read_wrdata(folder / "race.txt", RACE_VECTORS)
    return race_windows(data, edges, plan, bench.vdd, free, str(folder / "race.txt"), bench.n)


def natural_delay(t, fb_edges, n0, vdd, skip=()):
    """Median delay from a rising fb edge to the falling n0 edge that it causes.

    Edges in `skip` (the raced ones) are left out, so that only natural cycles count.
    """
    falls = crossings(t, n0, vdd / 2, "fall")
    delays = []
    for edge in fb_edges:
        if any(abs(edge - raced) < 1e-12 for raced in skip) or not np.any(falls > edge):
            continue
        delays.append(falls[falls > edge][0] - edge)
    if len(delays) < 4:
        raise SimulationError("too few n0 edges for the natural delay from fb")
    return float(np.median(delays))


def race_windows(data, edges, plan, vdd, free, source, n=8):
    """Skew, net detector pulse, advance of n0, won and late of every window of a race run."""
    t = data["time"]
    period = 1 / free["frequency"]
    fb = rising(data, "v(fb)", vdd)
    ref = rising(data, "v(ref)", vdd)
    opens = rising(data, "v(win)", vdd)
    n0_falls = crossings(t, data["v(xring.n0)"], vdd / 2, "fall")
    net_pulse = (data["v(up)"] - data["v(dn)"]) / vdd

    # Take the natural delay from the cycles that hold no window
    raced_edges = [fb[(fb > start) & (fb < start + period)][:1] for start in opens]
    raced_edges = np.concatenate(raced_edges) if raced_edges else np.array([])
    running = fb[fb > edges[0] - REF_PERIOD]
    d_fb = natural_delay(t, running, data["v(xring.n0)"], vdd, skip=raced_edges)
    rows = []
    for index, ((lead, code), edge) in enumerate(zip(plan, edges)):
        after = ref[(ref > edge) & (ref < edge + period / 2)]
        if len(after) != 1:
            raise SimulationError(f"{source}: window {index}: no reference edge at ref")
        reference = after[0]

        # Take the raced fb edge inside the window
        window = opens[(opens > reference - period) & (opens < reference + period / 2)]
        if len(window) != 1:
            raise SimulationError(f"{source}: window {index}: win did not open once "
                                  f"around the reference edge at {reference * 1e9:.3f} ns")
        raced = fb[(fb > window[0]) & (fb < window[0] + period)]
        if len(raced) == 0:
            raise SimulationError(f"{source}: window {index}: no fb edge in the window")
        near = n0_falls[np.abs(n0_falls - raced[0] - d_fb) < period / 4]
        if len(near) == 0:
            raise SimulationError(f"{source}: window {index}: no n0 fall near the raced edge")

        # Integrate the pump pulses and sample the latches before the next window
        span = (t > window[0] - 0.2e-9) & (t < reference + REF_PERIOD / 2)
        net = float(np.trapezoid(net_pulse[span], t[span]))
        sample = reference + REF_PERIOD / 2
        rows.append({"lead": lead, "code": code, "skew": raced[0] - reference, "net": net,
                     "advance": d_fb - (near[0] - raced[0]), "raced": raced[0],
                     "won": bool(np.interp(sample, t, data["v(won)"]) > vdd / 2),
                     "late": bool(np.interp(sample, t, data["v(late)"]) > vdd / 2)})

    # Phase step of each window against N free-running periods
    for row, following in zip(rows, rows[1:] + [None]):
        row["step"] = n * period - (following["raced"] - row["raced"]) if following else np.nan
    return rows


def race_figures(rows, settle=RACE_SETTLE):
    """Detector gain, balance per code and the n0 tie from the race windows."""
    rows = rows[settle:]

    # Gain from the windows at one code
    slope_code = max(set(row["code"] for row in rows),
                     key=lambda code: sum(row["code"] == code for row in rows))
    slope_rows = [row for row in rows if row["code"] == slope_code]
    skews = np.array([row["skew"] for row in slope_rows])
    nets = np.array([row["net"] for row in slope_rows])
    if len(skews) < 2 or np.ptp(skews) < 10e-12:
        raise SimulationError("race: the skews at one code span under 10 ps, no detector gain")
    gain, intercept = np.polyfit(skews, nets, 1)
    if not 0.3 < gain < 3:
        raise SimulationError(f"race: detector gain {gain:.3f} is not plausible "
                              f"(net pulses {', '.join(f'{1e12 * v:.1f}' for v in nets)} ps)")
    measured = {}
    for code in sorted(set(row["code"] for row in rows)):
        found = [row for row in rows if row["code"] == code]
        measured[code] = float(np.mean([row["skew"] - row["net"] / gain for row in found]))
    if len(measured) < 2:
        raise SimulationError("race: fewer than two trim codes measured")
    codes = np.array(sorted(measured))
    balance = {code: float(np.interp(code, codes, [measured[c] for c in codes]))
               for code in TRIM_CODES}

    # Tie at n0 from the windows that injected
    injected = [row for row in rows if row["advance"] > INJECTED_PS * 1e-12]
    figures = {"gain": float(gain), "balance": balance, "measured": measured, "tie": float("nan"),
               "tie_spread": float("nan"), "tie_bound": False, "injected": len(injected), "driven": 0,
               "windows": len(rows)}
    if not injected:
        return figures

    # A reference that comes before the window opens injects at the opening, so the advance
    # stops growing with the skew there. Keep the windows whose advance lies clearly below
    # the largest, which the reference itself drove.
    advances = np.array([row["advance"] for row in injected])
    ties = np.array([row["skew"] - row["advance"] for row in injected])
    driven = advances < np.max(advances) - OPENING_MARGIN_PS * 1e-12
    bound = not np.any(driven)
    if bound:
        driven = ties <= np.min(ties)
    figures.update(tie=float(np.median(ties[driven])), tie_spread=float(np.ptp(ties[driven])),
                   tie_bound=bound, driven=int(np.sum(driven)))
    return figures
