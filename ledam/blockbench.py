"""Block measurements that preset the transistor loop."""

import re
from pathlib import Path

import numpy as np

from ledam.loopdeck import LOAD, RATIO_CODES, REF_EDGE, REF_PERIOD, KLU_OPTIONS, bits, control
from ledam.measure import crossings
from ledam.spiceio import SimulationError, read_figures, read_wrdata, run_many, run_ngspice

GAIN_CODES = tuple(range(32))
AC_FREQUENCY = 1e6
SWITCH_LOAD = 8e-15
FIGURES = "figures.txt"
REFCK_LOAD = 20e-15
DECK_BLOCKS = ("bias", "refbuf", "ring", "selcnt", "pd", "outgate")
INJECTION_VECTORS = ("time", "v(fb)", "v(ref)", "v(win)", "v(up)", "v(dn)", "v(won)", "v(late)",
                     "v(early)", "i(vpump)")
FREE_VECTORS = ("time", "v(fb)", "v(ref_in)", "v(ref)", "v(xring.n0)")

# Reference skews of the injection runs: the reference edge less the raced fb edge, at the pins (ps),
# about the won flip, which the window bench puts about 110 ps after fb at tt
INJECTION_SKEWS_PS = (30.0, 60.0, 90.0, 120.0, 150.0, 190.0)
INJECTION_SETTLE = 10e-9

# Runs of one measurement that go at once, each in its own folder
# Two keep the loop bench's three corners within eight cores beside the other benches.
WORKERS = 2


def subckt_ports(paths):
    """Port lists of every subcircuit defined in the files, first definition kept."""
    ports = {}
    for path in paths:
        text = re.sub(r"\n\+", " ", Path(path).read_text())
        for match in re.finditer(r"^\.subckt\s+(\S+)([^\n]*)", text, re.M | re.I):
            names = [word for word in match.group(2).split() if "=" not in word]
            ports.setdefault(match.group(1).lower(), names)
    return ports


def instance(name, ports, nets=None):
    """Instance of a block with every port on the net of its own name, or as `nets` maps it."""
    nets = [(nets or {}).get(port, port) for port in ports]
    nets = ["0" if net == "vss" else net for net in nets]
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


# Ring and detector, with the pump optional

def _points_text(points):
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def _pwl(points):
    return f"pwl({_points_text(points)})"


def reference_points(edges, vdd, stop):
    """Reference pulses with their rising edges centred on the given times, as PWL points."""
    points = [(0.0, 0.0)]
    for edge in edges:
        rise = edge - REF_EDGE / 2
        fall = edge + REF_PERIOD / 2 - REF_EDGE / 2
        points += [(rise, 0.0), (rise + REF_EDGE, vdd), (fall, vdd), (fall + REF_EDGE, 0.0)]
    points.append((max(stop, points[-1][0]) + 1e-9, 0.0))
    return points


def reference_wave(edges, vdd, stop):
    return _pwl(reference_points(edges, vdd, stop))


def block_deck(bench, band, vctrl, ref_edges, t_stop, inj_en, trims, runs=None,
               output="run.txt", vectors=FREE_VECTORS, steps=None, t_enable=None,
               references=None, pump_code=None):
    """Ring, counter, detector, gate and reference buffer with vctrl from a source.

    `trims` is a list of (time, code); the first entry holds from time 0. `runs` is an
    optional list of (vctrl, output) pairs, run one after another in place of a single run,
    and `references` an optional list of (reference edges, output) pairs, run the same way.
    With `pump_code`, the pump at that code takes the detector's outputs and drives a loop
    capacitor of its own, held at vctrl through 10 Mohm, through the current probe `vpump`.
    """
    vdd = bench.vdd
    ports = subckt_ports(bench.netlists)
    missing = [name for name in DECK_BLOCKS if name not in ports]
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
    lines += [instance(name, ports[name]) for name in DECK_BLOCKS]
    if pump_code is None:
        lines += [f"c{name} {name} 0 {SWITCH_LOAD:.3e}" for name in ("up", "upb", "dn", "dnb")]
    else:
        for name in ("cp", "loopcap"):
            if name not in ports:
                raise SimulationError(f"no subcircuit {name} in the netlists")
        lines += _static(_gain_bits(pump_code) + [("trickle", 0), ("preset", 0)], vdd)
        lines += [instance("cp", ports["cp"], {"vctrl": "pumped"}), "vpump pumped held 0",
                  instance("loopcap", ports["loopcap"], {"vctrl": "held"}), "rheld held vctrl 10meg",
                  f".ic v(held)={vctrl:.6f}"]
    lines += [f"cout out 0 {LOAD:.3e}", f"crefck refck 0 {REFCK_LOAD:.3e}",
              KLU_OPTIONS, ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames"]
    t_max = REF_PERIOD / bench.n / (steps or bench.steps)
    if references:
        runs = [(f"alter @vref[pwl] = [ {_points_text(reference_points(edges, vdd, t_stop))} ]", name)
                for edges, name in references]
    else:
        runs = [(f"alter vvctrl dc = {level:.6f}", name) for level, name in runs or [(vctrl, output)]]
    for change, name in runs:
        lines += [change, f"tran {t_max:.4e} {t_stop:.6e} 0 {t_max:.4e}",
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
    jobs = []
    for index, level in enumerate(levels):
        place = folder / f"level_{index}"
        place.mkdir(exist_ok=True)
        (place / "run.sp").write_text(block_deck(bench, band, level, refs, t_stop, inj_en=0,
                                                 trims=[(0.0, 0)], output="free.txt",
                                                 vectors=FREE_VECTORS, steps=steps))
        jobs.append(("run.sp", place, "run.log"))
    run_many(jobs, WORKERS)

    results = []
    for level, (_, place, _) in zip(levels, jobs):
        output = place / "free.txt"
        data = read_wrdata(output, FREE_VECTORS)
        edges = rising(data, "v(fb)", bench.vdd)
        edges = edges[edges > bench.t_start]
        fitted = edges[edges > bench.t_start + settle][2:periods + 3]
        if len(fitted) < periods + 1:
            raise SimulationError(f"{output}: only {len(fitted)} fb edges to fit, the "
                                  f"ring does not run at band {band}, vctrl {level:.3f} V")

        # Fit the period through the settled edges
        period = float(np.polyfit(np.arange(len(fitted)), fitted, 1)[0])
        sources = rising(data, "v(ref_in)", bench.vdd)
        buffered = rising(data, "v(ref)", bench.vdd)
        if len(sources) == 0 or len(buffered) != len(sources):
            raise SimulationError(f"{output}: reference edges missing at ref")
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


def injection_deck(bench, band, free, code, pump_code, skews_ps=INJECTION_SKEWS_PS, part=None):
    """Deck of one run with the reference low and one run with a single reference edge at each
    skew, and the time of the raced fb edge that the free run predicts. With `part` (index,
    count), the deck holds only every count-th of those runs from the index."""
    period = 1 / free["frequency"]
    window = first_window(free, bench.n, bench.t_start + INJECTION_SETTLE + REF_PERIOD / 2)
    t_enable = window - REF_PERIOD / 2
    t_stop = window + 2.5 * period
    references = [([], "quiet.txt")]
    references += [([window + skew * 1e-12 - free["ref_delay"]], f"skew_{index}.txt")
                   for index, skew in enumerate(skews_ps)]
    if part is not None:
        references = references[part[0]::part[1]]
    deck = block_deck(bench, band, free["vctrl"], [], t_stop, inj_en=1, trims=[(0.0, code)],
                      t_enable=t_enable, references=references, vectors=INJECTION_VECTORS,
                      pump_code=pump_code)
    return deck, window, references


def injection(bench, band, free, code, pump_code, pump_current, skews_ps=INJECTION_SKEWS_PS):
    """Advance of the next fb edge, net detector pulse, the pump's charge over its current, won
    and late at each reference skew, and the two pulses with the reference low."""
    folder = bench.folder / f"injection_{code}"
    jobs, places = [], {}
    for index in range(WORKERS):
        deck, window, references = injection_deck(bench, band, free, code, pump_code, skews_ps,
                                                  part=(index, WORKERS))
        place = folder / f"part_{index}"
        place.mkdir(parents=True, exist_ok=True)
        (place / "run.sp").write_text(deck)
        jobs.append(("run.sp", place, "run.log"))
        places.update({name: place for _, name in references})
    run_many(jobs, WORKERS)
    period = 1 / free["frequency"]

    def edges(name):
        data = read_wrdata(places[name] / name, INJECTION_VECTORS)
        fb = rising(data, "v(fb)", bench.vdd)
        raced = fb[np.abs(fb - window) < period / 3]
        if len(raced) != 1:
            raise SimulationError(f"{places[name] / name}: no fb edge near the predicted window at "
                                  f"{window * 1e9:.3f} ns")
        following = fb[fb > raced[0] + period / 2]
        if len(following) == 0:
            raise SimulationError(f"{places[name] / name}: no fb edge after the raced one")
        return data, raced[0], following[0]

    quiet, quiet_raced, quiet_next = edges("quiet.txt")
    quiet_net = _window_integral(quiet, quiet_raced, (quiet["v(up)"] - quiet["v(dn)"]) / bench.vdd)
    quiet_pump = _window_integral(quiet, quiet_raced, quiet["i(vpump)"]) / pump_current
    rows = []
    for index in range(len(skews_ps)):
        name = f"skew_{index}.txt"
        data, raced, following = edges(name)
        ref = rising(data, "v(ref)", bench.vdd)
        if len(ref) != 1:
            raise SimulationError(f"{places[name] / name}: {len(ref)} reference edges, need 1")
        sample = raced + period / 2 + REF_PERIOD / 4
        rows.append({"skew": ref[0] - raced, "advance": quiet_next - following,
                     "net": _window_integral(data, raced, (data["v(up)"] - data["v(dn)"]) / bench.vdd),
                     "pump": _window_integral(data, raced, data["i(vpump)"]) / pump_current,
                     "won": bool(np.interp(sample, data["time"], data["v(won)"]) > bench.vdd / 2),
                     "late": bool(np.interp(sample, data["time"], data["v(late)"]) > bench.vdd / 2),
                     "early": bool(np.interp(sample, data["time"], data["v(early)"]) > bench.vdd / 2)})
    return rows, quiet_net, quiet_pump


def _window_integral(data, raced, signal):
    """Integral of a signal over the window around a raced fb edge, to the end of the run."""
    t = data["time"]
    span = t > raced - 0.5e-9
    return float(np.trapezoid(signal[span], t[span]))


def injection_figures(rows, key="pump"):
    """Balance of the detector and the slopes of injection and detector there.

    The pump's charge over its current (or, with key "net", the detector's net pulse) falls as
    the reference comes later. The balance is the skew where it crosses zero, alpha is the fall
    of the next edge's advance per second of skew there, the share of the reference's timing
    that passes to the ring, and the detector gain is the pulse per second of that advance,
    which is the static error that the loop corrects.
    """
    rows = sorted(rows, key=lambda row: row["skew"])
    skews = np.array([row["skew"] for row in rows])
    nets = np.array([row[key] for row in rows])
    advances = np.array([row["advance"] for row in rows])
    crossing = np.flatnonzero((nets[:-1] > 0) & (nets[1:] <= 0))
    if len(crossing) != 1:
        raise SimulationError(f"injection: the {key} pulse crosses zero "
                              f"{len(crossing)} times over the skews (pulses "
                              + ", ".join(f"{1e12 * value:+.1f}" for value in nets) + " ps)")
    k = crossing[0]
    span = skews[k + 1] - skews[k]
    slope = (nets[k] - nets[k + 1]) / span
    alpha = (advances[k] - advances[k + 1]) / span
    if not alpha > 0:
        raise SimulationError(f"injection: the advance does not fall with the skew at the balance "
                              f"({1e12 * advances[k]:+.1f} and {1e12 * advances[k + 1]:+.1f} ps)")
    gain = slope / alpha
    balance = skews[k] + nets[k] / slope
    advance = float(np.interp(balance, skews, advances))
    return {"balance": float(balance), "gain": float(gain), "alpha": float(alpha),
            "advance": advance}


def won_flip(rows):
    """Skew and ring advance where won falls, linear between the two runs around the change.

    Raises when won does not fall exactly once over the skews.
    """
    rows = sorted(rows, key=lambda row: row["skew"])
    bits = [row["won"] for row in rows]
    change = [k for k in range(len(bits) - 1) if bits[k] != bits[k + 1]]
    if len(change) != 1 or not bits[change[0]]:
        raise SimulationError("injection: won does not fall once over the skews ("
                              + ", ".join(f"{1e12 * row['skew']:+.0f} ps {int(row['won'])}" for row in rows) + ")")
    low, high = rows[change[0]], rows[change[0] + 1]
    skew = (low["skew"] + high["skew"]) / 2
    advance = (low["advance"] + high["advance"]) / 2
    return {"skew": float(skew), "advance": float(advance)}


def trim_for(rows, quiet_pump, code, step, target, codes=range(5, 16), authority=3e-12):
    """Trim code whose balance, moved from the measured one, holds the advance nearest a target.

    A code above the measured one adds `step` of DN to the pump's charge per window (seconds of
    its current) at every skew. Codes whose pump would not still pump `authority` of DN with the
    reference low are left out, since an early ring must be pulled back. Returns the code and
    the injection figures of its moved balance, or None when no code qualifies.
    """
    best = None
    for candidate in codes:
        shift = (candidate - code) * step
        if quiet_pump - shift > -authority:
            continue
        moved = [dict(row, pump=row["pump"] - shift) for row in rows]
        try:
            figures = injection_figures(moved)
        except SimulationError:
            continue
        if best is None or abs(figures["advance"] - target) < abs(best[1]["advance"] - target):
            best = (candidate, figures)
    return best
