"""Noise bench: jitter estimate of the loop from charge kicks and .noise at the ring's bias points."""

import csv
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ledam import blockbench, clockdeck, isf, jitter, loopbench
from ledam.loopdeck import REF_EDGE, REF_PERIOD
from ledam.measure import crossings
from ledam.spiceio import SimulationError, read_wrdata

N = 8
TARGET = N / REF_PERIOD
# Injection share: the least that the window bench's injection_share row allows
ALPHA = 0.9
# Loop gain that GAIN sets, its design point
G_TARGET = 0.20
# Time a reference cycle that the pump's up and down switches are both on at lock: the
# detector's pulses at its balance (pd sweeps, 402 ps at tt)
PUMP_ON = 400e-12

STEPS = clockdeck.STEPS
T_START = clockdeck.T_START
SETTLE = 15e-9
KICK_CHARGE = 2e-15
KICK_WIDTH = 4e-12
RING_KICKS = 16
RING_SPACING = 2
CLOCK_KICKS = 8
REF_KICKS = 8
# Flicker is read from 10 kHz to 1 MHz and white noise at 1 MHz, where both are flat in their
# own way; the noise at 1 GHz, about the ring's first harmonic, tells a device whose noise
# reaches the ring nodes unfiltered from one behind a slow node such as vpc.
SWEEP = (1e4, 1e5, 1e6, 1e7, 1e8, 1e9)
FREQUENCIES = SWEEP[:3]
WHITE_AT = 2
FAST_AT = 5
OFFSETS = (1e4, 1e5, 1e6)
NOISE_OPTIONS = ".option method=trap"
CLOCK_EDGES = {"xring.ckb": "fall", "ck": "rise", "xoutgate.nb": "fall", "xoutgate.b1": "rise",
               "xoutgate.b2": "fall", "out": "rise"}
REF_NODES = {"xrefbuf.sx": "fall", "xrefbuf.sa": "rise", "xrefbuf.ra": "fall", "ref": "rise"}
NOISE_INPUT = ["vnoise_in noise_in 0 dc 0 ac 1", "rnoise_in noise_in 0 1k"]


def operating_point(bench, vmid):
    print(f"tuning {bench.name} to {TARGET / 1e6:.0f} MHz", flush=True)
    band, _ = loopbench.choose_band(bench, TARGET, vmid)
    run, k_rel = clockdeck.tune(bench, band, vmid)
    print(f"  band {band}, vctrl {run['vctrl']:.4f} V, {run['frequency'] / 1e6:.2f} MHz, K_rel {k_rel:.3f} /V",
          flush=True)
    return band, run["vctrl"], k_rel


# Charge kicks

def transition(data, node, sense, vdd, before):
    """Last mid-supply crossing of a node in the given sense up to a time, and its 10-90% span."""
    t = data["time"]
    middle = crossings(t, data[f"v({node})"], vdd / 2, sense)
    middle = middle[middle <= before]
    if len(middle) == 0:
        raise SimulationError(f"no {sense} edge of {node} before {before * 1e9:.3f} ns")
    low = crossings(t, data[f"v({node})"], 0.1 * vdd, sense)
    high = crossings(t, data[f"v({node})"], 0.9 * vdd, sense)
    near_low = low[np.argmin(np.abs(low - middle[-1]))]
    near_high = high[np.argmin(np.abs(high - middle[-1]))]
    return float(middle[-1]), abs(near_high - near_low)


def ring_schedule(base, vdd, t_from):
    """Kick times, nodes and signs of the ring segment, from the unkicked run's fb edges."""
    edges = crossings(base["time"], base["v(fb)"], vdd / 2, "rise")
    edges = edges[edges > t_from]
    count = RING_KICKS * len(clockdeck.RING_NODES)
    if len(edges) < RING_SPACING * count + 3:
        raise SimulationError(f"only {len(edges)} fb edges for {count} ring kicks")
    kicks = []
    for index in range(count):
        cycle = RING_SPACING * index
        period = edges[cycle + 1] - edges[cycle]
        node = clockdeck.RING_NODES[index % len(clockdeck.RING_NODES)]
        fraction = (index // len(clockdeck.RING_NODES) + 0.5) / RING_KICKS
        kicks.append((node, edges[cycle] + fraction * period, 1 if index % 2 == 0 else -1))
    return kicks, edges[RING_SPACING * count + 1]


def edge_schedule(base, vdd, nodes, output, t_from, kicks_per_node):
    """Kicks around each node's edge on the way to successive rising edges of the output node,
    one kick an output edge, spread over twice the node's 10-90% span on either side of its
    mid-supply crossing. Returns (node, time, sign, output edge) for each kick."""
    targets = crossings(base["time"], base[f"v({output})"], vdd / 2, "rise")
    targets = targets[targets > t_from]
    count = kicks_per_node * len(nodes)
    if len(targets) < count + 1:
        raise SimulationError(f"only {len(targets)} {output} edges for {count} kicks")
    kicks = []
    for index in range(count):
        target = targets[index]
        node = list(nodes)[index // kicks_per_node]
        middle, span = transition(base, node, nodes[node], vdd, target + 1e-12)
        share = (index % kicks_per_node) / (kicks_per_node - 1)
        kicks.append((node, middle + (share * 4 - 2) * max(span, 10e-12), 1, target))
    return kicks


def kick_sources(kicks, prefix="ikick"):
    lines = []
    nodes = sorted({kick[0] for kick in kicks})
    for number, node in enumerate(nodes):
        chosen = sorted((kick for kick in kicks if kick[0] == node), key=lambda kick: kick[1])
        points = isf.kick_wave([kick[1] for kick in chosen], [kick[2] * KICK_CHARGE for kick in chosen],
                               KICK_WIDTH)
        text = " ".join(f"{t:.6e} {value:.6e}" for t, value in points)
        lines.append(f"{prefix}{number} 0 {node} pwl({text})")
    return lines


def edges(data, node, vdd):
    """Mid-supply rising and falling edges of a node, with the glitches of kicks taken out."""
    return isf.clean_edges(*(crossings(data["time"], data[f"v({node})"], vdd / 2, sense)
                             for sense in ("rise", "fall")))


def edge_sets(data, nodes, vdd):
    return [edge for node in nodes for edge in edges(data, node, vdd)]


def kick_runs(bench, band, vctrl, clock=True):
    """Impulse sensitivity of the ring nodes, and of the clock path nodes to the rising edge of
    out, from an unkicked and a kicked transient; returns them with the unkicked waveforms."""
    vdd = bench.vdd
    probes = list(clockdeck.RING_NODES) + (list(clockdeck.CLOCK_NODES) if clock else [])
    ring_cycles = RING_SPACING * RING_KICKS * len(clockdeck.RING_NODES) + 3
    clock_cycles = CLOCK_KICKS * len(clockdeck.CLOCK_NODES) + 3 if clock else 0
    t_stop = T_START + SETTLE + (ring_cycles + clock_cycles + 2) * 1.02 / TARGET
    t_max = 1 / TARGET / STEPS
    vectors = " ".join(f"v({node})" for node in probes)
    control = [f"tran {t_max:.4e} {t_stop:.6e} 0 {t_max:.4e}", f"wrdata isf.txt {vectors}"]
    names = ["time"] + [f"v({node})" for node in probes]

    # Unkicked run, then the kicks placed on its edges
    folder = bench.run("isf_base", bench.deck("ring without kicks", band, vctrl, control=control))
    base = read_wrdata(folder / "isf.txt", names)
    ring_kicks, ring_end = ring_schedule(base, vdd, T_START + SETTLE)
    clock_kicks = edge_schedule(base, vdd, CLOCK_EDGES, "out", ring_end + 0.5 / TARGET, CLOCK_KICKS) if clock else []
    sources = kick_sources(ring_kicks + [kick[:3] for kick in clock_kicks])
    folder = bench.run("isf_kicked", bench.deck("ring with charge kicks", band, vctrl, body=sources,
                                                control=control))
    kicked = read_wrdata(folder / "isf.txt", names)

    # Ring: phase steps against the unkicked run
    period = float(np.median(np.diff(crossings(base["time"], base["v(fb)"], vdd / 2, "rise")[-20:])))
    ring_times = np.array([kick[1] for kick in ring_kicks])
    steps = isf.phase_steps(edge_sets(kicked, clockdeck.RING_NODES, vdd),
                            edge_sets(base, clockdeck.RING_NODES, vdd), ring_times, period)
    kicked_rises = edges(kicked, "fb", vdd)[0]
    phase = isf.phases(ring_times, kicked_rises, period)
    ring = {}
    for node in clockdeck.RING_NODES:
        chosen = [index for index, kick in enumerate(ring_kicks) if kick[0] == node]
        signs = np.array([ring_kicks[index][2] for index in chosen])
        ring[node] = {"where": phase[chosen], "isf": steps[chosen] * signs / KICK_CHARGE,
                      "times": ring_times[chosen]}

    # Clock path: shift of the kicked out edge, less the ring's shift at the fb edge before the kick
    # A kick on ckb also moves the ring a little through the ck buffer's input, and that step
    # stays in the ring, so each out edge is measured against the ring's phase just before it.
    clock_nodes = {}
    if clock:
        fb_base, fb_kicked = edges(base, "fb", vdd)[0], edges(kicked, "fb", vdd)[0]
        out_base, out_kicked = edges(base, "out", vdd)[0], edges(kicked, "out", vdd)[0]
        if len(fb_base) != len(fb_kicked) or len(out_base) != len(out_kicked):
            raise SimulationError("the kicks added or removed an fb or out edge")
        for node in CLOCK_EDGES:
            chosen = [kick for kick in clock_kicks if kick[0] == node]
            shifts, where = [], []
            for _, time_kick, _, target in chosen:
                index = int(np.argmin(np.abs(out_base - target)))
                before = np.flatnonzero(fb_base < min(time_kick, target) - 0.1 * period)[-1]
                shifts.append(out_kicked[index] - out_base[index] - (fb_kicked[before] - fb_base[before]))
                where.append(time_kick - target)
            clock_nodes[node] = {"where": np.array(where), "isf": np.array(shifts) / KICK_CHARGE,
                                 "times": np.array([kick[1] for kick in chosen])}
    return ring, clock_nodes, base, period


# Noise at the bias points

def noise_vectors(path):
    """White current PSD at 1 MHz, flicker PSD at FREQUENCIES and white PSD at 1 GHz of each
    device, from a noise1 wrdata file of the SWEEP.

    ngspice gives each device's total and its generators as densities; the flicker generator
    ends in 1overf, and the white part is the rest of the total.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: noise output not found")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    names = lines[0].split() if lines else []
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            row = [float(value) for value in line.split()]
        except ValueError:
            raise SimulationError(f"{path}: line {number} has an unparsable number") from None
        if len(row) != len(names) or not np.all(np.isfinite(row)):
            raise SimulationError(f"{path}: line {number} has {len(row)} values for {len(names)} names")
        rows.append(row)
    if len(rows) != len(SWEEP):
        raise SimulationError(f"{path}: {len(rows)} frequencies in the noise output, need {len(SWEEP)}")
    rows = np.array(rows)
    columns = {name: rows[:, index] for index, name in enumerate(names)}
    # A device's total is the name that its generators extend by a dot or an underscore
    stems = {name.rpartition(mark)[0] for name in names for mark in "._"}
    totals = [name for name in names if name.startswith("onoise") and name != "onoise_spectrum" and name in stems]
    white, flicker, fast = {}, {}, {}
    for name in totals:
        device = name[len("onoise"):].lstrip("._")
        flicker_name = next((other for other in (name + ".1overf", name + "_1overf") if other in columns), None)
        total = columns[name] ** 2
        slow = columns[flicker_name] ** 2 if flicker_name else np.zeros(len(total))
        white[device] = max(float(total[WHITE_AT] - slow[WHITE_AT]), 0.0)
        fast[device] = max(float(total[FAST_AT] - slow[FAST_AT]), 0.0)
        flicker[device] = slow[:len(FREQUENCIES)]
    if not totals:
        raise SimulationError(f"{path}: no device noise in the noise output")
    return white, flicker, fast


def noise_at(bench, band, vctrl, points, held, name):
    """Device noise into one node at each bias point, with every held node at its level there.

    `points` is a list of (output node, {node: level}) pairs. Returns per point the white,
    flicker and fast dicts of noise_vectors.
    """
    sources, control = [], []
    for number, node in enumerate(held):
        sources += [f"vhold{number} {node} 0 dc 0", f"hsense{number} sense{number} 0 vhold{number} 1"]
    sources += NOISE_INPUT + [line.format(vdd=bench.vdd) for line in bench.nodesets]
    sweep = f"dec 1 {SWEEP[0]:g} {SWEEP[-1]:g} 1"
    for index, (output, levels) in enumerate(points):
        control += [f"alter vhold{held.index(node)} dc = {level:.6f}" for node, level in levels.items()]
        control += [f"noise v(sense{held.index(output)}) vnoise_in {sweep}", "setplot noise1",
                    f"wrdata noise_{index}.txt all", "destroy all"]
    deck = bench.deck(f"ring noise at its bias points, {name}", band, vctrl, body=sources, control=control,
                      t_start=None, options=NOISE_OPTIONS)
    folder = bench.run(name, deck)
    return [noise_vectors(folder / f"noise_{index}.txt") for index in range(len(points))]


def levels_at(data, nodes, time, vdd):
    """Node levels at a time, held within the rails.

    An edge that overshoots a rail would otherwise be held beyond it, where the operating
    point needs long gmin stepping and the junctions conduct.
    """
    return {node: float(np.clip(np.interp(time, data["time"], data[f"v({node})"]), 0.0, vdd)) for node in nodes}


def node_noise(bench, band, vctrl, sensitivities, base, held, name):
    points = []
    for node, values in sensitivities.items():
        points += [(node, levels_at(base, held, time, bench.vdd)) for time in values["times"]]
    results = noise_at(bench, band, vctrl, points, held, name)
    nodes, start = [], 0
    for node, values in sensitivities.items():
        chosen = results[start:start + len(values["times"])]
        start += len(values["times"])
        devices = set().union(*(set(point[0]) for point in chosen))
        white = {device: np.array([point[0].get(device, 0.0) for point in chosen]) for device in devices}
        flicker = {device: np.array([point[1].get(device, np.zeros(len(FREQUENCIES))) for point in chosen])
                   for device in devices}
        fast = {device: np.array([point[2].get(device, 0.0) for point in chosen]) for device in devices}
        nodes.append(jitter.NodeNoise(values["where"], values["isf"], white, flicker, fast))
    return nodes


def block_of(device):
    """Top-level block of a device noise name, such as xring for m.xring.xstage1.xm1.m..."""
    for part in device.split("."):
        if part.startswith("x"):
            return part
    return device


# Reference buffer

class ReferenceBench(clockdeck.Bench):
    """The reference buffer driven from 50 ohm, with the loads of the mux and the detector."""

    nodesets = ()

    def deck(self, title, band=None, vctrl=None, body=(), control=(), t_start=None, options=".option method=trap"):
        lines = [f"* {title}", *clockdeck.includes(self.corner, [self.corner.netlist]), f"vdd vdd 0 {self.vdd:g}"]
        lines += clockdeck.reference_source(self.vdd, REF_PERIOD / 2)
        lines += ["xrefbuf ref_in ref refck vdd 0 refbuf", f"crefck refck 0 {clockdeck.REFCK_LOAD:.3e}"]
        lines += clockdeck.reference_loads() + list(body)
        lines += [options, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                  *control, ".endc", ".end", ""]
        return "\n".join(lines)


def reference_kicks(corner):
    """Impulse sensitivity of the reference buffer's nodes to its rising ref edge, and their noise."""
    bench = ReferenceBench(corner, "refbuf", 1 / REF_PERIOD)
    vdd = bench.vdd
    nodes = ["ref_in"] + list(REF_NODES)
    count = REF_KICKS * len(REF_NODES)
    t_stop = (count + 2.5) * REF_PERIOD
    t_max = 10e-12
    control = [f"tran {t_max:.4e} {t_stop:.6e} 0 {t_max:.4e}",
               "wrdata refbuf.txt " + " ".join(f"v({node})" for node in nodes)]
    names = ["time"] + [f"v({node})" for node in nodes]
    folder = bench.run("isf_base", bench.deck("reference buffer without kicks", control=control))
    base = read_wrdata(folder / "refbuf.txt", names)
    kicks = edge_schedule(base, vdd, REF_NODES, "ref", REF_PERIOD, REF_KICKS)
    folder = bench.run("isf_kicked", bench.deck("reference buffer with charge kicks",
                                                body=kick_sources([kick[:3] for kick in kicks]),
                                                control=control))
    kicked = read_wrdata(folder / "refbuf.txt", names)
    ref_base, ref_kicked = edges(base, "ref", vdd)[0], edges(kicked, "ref", vdd)[0]
    if len(ref_base) != len(ref_kicked):
        raise SimulationError("the kicks added or removed a ref edge")
    sensitivities = {}
    for node in REF_NODES:
        chosen = [kick for kick in kicks if kick[0] == node]
        index = [int(np.argmin(np.abs(ref_base - kick[3]))) for kick in chosen]
        sensitivities[node] = {"where": np.array([kick[1] - kick[3] for kick in chosen]),
                               "isf": (ref_kicked[index] - ref_base[index]) / KICK_CHARGE,
                               "times": np.array([kick[1] for kick in chosen])}
    return node_noise(bench, None, None, sensitivities, base, nodes, "noise")


# Pump

def pump_noise(corner, vctrl, code):
    """White and flicker current PSD of the pump into vctrl, both switches on and both off."""
    bench = ReferenceBench(corner, "pump_noise", 1 / REF_PERIOD)
    vdd = corner.vdd
    levels = {"on": (1, 0, 1, 0), "off": (0, 1, 0, 1)}
    lines = [f"* pump noise at code {code}", *clockdeck.includes(corner, [corner.netlist]),
             f"vdd vdd 0 {vdd:g}", f"vbias_en bias_en 0 dc {vdd:g} ac 1",
             "xbias bias_en ibias vbn vbp vmid vdd 0 bias", "cvbn vbn 0 100f", "cvbp vbp 0 100f"]
    for name, level in zip(("up", "upb", "dn", "dnb"), levels["on"]):
        lines.append(f"v{name} {name} 0 {vdd * level:g}")
    for bit in range(5):
        lines.append(f"vcp_gain{bit} cp_gain{bit} 0 {vdd * ((code >> bit) & 1):g}")
    lines += ["vtrickle trickle 0 0", "vpreset preset 0 0",
              "xcp up upb dn dnb cp_gain4 cp_gain3 cp_gain2 cp_gain1 cp_gain0 trickle preset vmid ibias "
              "vctrl vdd 0 cp",
              f"vhold vctrl 0 dc {vctrl:.6f}", "hsense sense 0 vhold 1", NOISE_OPTIONS, ".control",
              "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    sweep = f"dec 1 {SWEEP[0]:g} {SWEEP[-1]:g} 1"
    for state, values in levels.items():
        lines += [f"alter v{name} dc = {vdd * level:g}" for name, level in zip(("up", "upb", "dn", "dnb"), values)]
        lines += [f"noise v(sense) vbias_en {sweep}", "setplot noise1", f"wrdata noise_{state}.txt all",
                  "destroy all"]
    lines += [".endc", ".end", ""]
    folder = bench.run("run", "\n".join(lines))
    result = {}
    for state in levels:
        white, flicker, _ = noise_vectors(folder / f"noise_{state}.txt")
        result[state] = (sum(white.values()), sum(flicker.values()))
    return result


def loop_capacitance(bench, band, vctrl):
    """Small-signal capacitance on vctrl: the loop capacitor and the stopped ring's vctrl load."""
    body = ["xloopcap vctrl 0 loopcap", "rhold vhold vctrl 1g", "iprobe 0 vctrl dc 0 ac 1"]
    control = ["ac lin 1 1e6 1e6", "let c_vctrl = real(imag(1 / v(vctrl)) / (2 * pi * real(frequency)))",
               "print c_vctrl > capacitance.txt"]
    deck = bench.deck("loop capacitance", band, vctrl, body=body, control=control, t_start=1.0)
    deck = deck.replace(f"vvctrl vctrl 0 {vctrl:.6f}", f"vvctrl vhold 0 {vctrl:.6f}", 1)
    folder = bench.run("capacitance", deck)
    text = (folder / "capacitance.txt").read_text()
    value = float(text.split("=")[-1]) if "=" in text else float("nan")
    if not 0.2e-12 < value < 5e-12:
        raise SimulationError(f"{folder}: capacitance {value:.3e} F on vctrl is not plausible")
    return value


# Budget

GROUPS = {"ring": "xring", "bias": "xbias"}


def grouped(values, groups=GROUPS):
    """Sum per-device values into the named blocks; devices of any other block are loads."""
    sums = {}
    for device, value in values.items():
        block = block_of(device)
        name = next((group for group, prefix in groups.items() if block == prefix), "loads")
        sums[name] = sums.get(name, 0) + value
    return sums


def stages_only(values):
    """The devices of the delay stages and the mux, which carry the damping resistors."""
    return {device: value for device, value in values.items()
            if any(part in ("xstage1", "xstage2", "xmux") for part in device.split("."))}


def print_top(name, diffusion, frequency_noise, count=5):
    """The devices that set most of the free ring's white and flicker noise."""
    for label, values in (("white", diffusion), ("flicker at 100 kHz", {key: value[1] for key, value
                                                                        in frequency_noise.items()})):
        total = sum(values.values())
        top = sorted(values.items(), key=lambda item: -item[1])[:count]
        print(f"  {name}, {label}: " + ", ".join(f"{device.split('.msky130')[0]} {100 * value / total:.1f}%"
                                                  for device, value in top), flush=True)


def budget(f_osc, ring, edge, reference, pump, g, current, frequency):
    """Two-sided timing PSD of the output from each source over the frequency grid."""
    alpha = ALPHA
    diffusion, frequency_noise = ring
    t_osc = 1 / f_osc
    sources = {}

    # Ring and bias inside the loop
    for group in diffusion:
        flicker = jitter.power_law(FREQUENCIES, frequency_noise.get(group, np.zeros(len(FREQUENCIES))))(frequency)
        parts = jitter.mdll_psd(frequency, N, 1 / REF_PERIOD, alpha, g, ring_white=diffusion[group],
                                ring_flicker=flicker)
        sources[group] = parts["ring_white"] + parts["ring_flicker"]

    # Reference source and its buffer at the ring
    ref_variance, ref_flicker = reference
    buffer_psd = ref_variance * REF_PERIOD + jitter.power_law(FREQUENCIES, ref_flicker)(frequency) / 2
    sources["reference"] = jitter.mdll_psd(frequency, N, 1 / REF_PERIOD, alpha, g,
                                           reference=jitter.reference_psd(frequency, 1 / REF_PERIOD))["reference"]
    sources["refbuf"] = jitter.mdll_psd(frequency, N, 1 / REF_PERIOD, alpha, g, reference=buffer_psd)["reference"]

    # Pump charge noise into the drift per reference cycle
    (white_on, flicker_on), (white_off, flicker_off) = pump["on"], pump["off"]
    off_time = REF_PERIOD - PUMP_ON
    charge_variance = white_on / 2 * PUMP_ON + white_off / 2 * off_time
    charge_flicker = (PUMP_ON ** 2 * jitter.power_law(FREQUENCIES, flicker_on)(frequency)
                      + off_time ** 2 * jitter.power_law(FREQUENCIES, flicker_off)(frequency)) / 2
    drift = (g / current) ** 2 * (charge_variance * REF_PERIOD + charge_flicker)
    sources["pump"] = jitter.mdll_psd(frequency, N, 1 / REF_PERIOD, alpha, g, drift=drift)["drift"]

    # Clock path after the ring
    edge_variance, edge_flicker = edge
    sources["gate"] = edge_variance * t_osc + jitter.power_law(FREQUENCIES, edge_flicker)(frequency) / 2
    return sources


def free_dbc(ring, offsets, f_osc):
    diffusion, frequency_noise = ring
    if not diffusion:
        raise SimulationError("no device noise reaches the ring nodes")
    flicker = jitter.power_law(FREQUENCIES, sum(frequency_noise.values()))(offsets)
    return jitter.free_running_dbc(offsets, f_osc, sum(diffusion.values()), flicker)


def write_spectra(path, frequency, curves):
    """Phase noise curves in dBc/Hz against frequency, for the plot."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz", *curves])
        for index, value in enumerate(frequency):
            writer.writerow([f"{value:.6e}"] + [f"{curve[index]:.3f}" for curve in curves.values()])


def output_dbc(sources, f_osc):
    """Phase noise at the output of each source and of their sum, from two-sided timing PSDs."""
    scale = (2 * np.pi * f_osc) ** 2
    curves = {name: 10 * np.log10(scale * psd) for name, psd in sources.items()}
    curves["total"] = 10 * np.log10(scale * sum(sources.values()))
    return curves


def ring_measurement(bench, vmid, clock):
    band, vctrl, k_rel = operating_point(bench, vmid)
    print(f"kicking {bench.name}: {RING_KICKS} kicks on each ring node"
          + (f", {CLOCK_KICKS} on each clock path node" if clock else ""), flush=True)
    ring, clock_nodes, base, period = kick_runs(bench, band, vctrl, clock=clock)
    held = list(clockdeck.RING_NODES) + (list(clockdeck.CLOCK_NODES) if clock else [])
    print(f"  ring at {1e-6 / period:.2f} MHz in the kick run", flush=True)
    ring_nodes = node_noise(bench, band, vctrl, ring, base, held, "noise_ring")
    clock_nodes = node_noise(bench, band, vctrl, clock_nodes, base, held, "noise_clock") if clock else []
    return {"band": band, "vctrl": vctrl, "k_rel": k_rel, "period": period, "ring": ring_nodes,
            "clock": clock_nodes, "isf": ring}


def main():
    started = time.time()
    corner = clockdeck.Corner(bench="noise bench")
    print(f"noise bench at {corner.corner}, vdd {corner.vdd} V, {TARGET / 1e6:.0f} MHz, N = {N}; "
          "every figure below is an estimate (ngspice devices are silent in transient)", flush=True)
    vmid = blockbench.pump(corner, 0.85, name="vmid")["vmid"]
    print(f"  vmid {vmid:.4f} V", flush=True)

    # Damped ring as built and a copy with its damping resistors shorted, side by side
    damped = clockdeck.Bench(corner, "damped", TARGET)
    paths, shorted = clockdeck.undamped_netlists(corner, corner.folder / "undamped_netlists")
    undamped = clockdeck.Bench(corner, "undamped", TARGET, netlists=paths)
    print(f"  {shorted} damping resistors shorted in the copy", flush=True)
    with ThreadPoolExecutor(max_workers=min(2, clockdeck.workers())) as pool:
        first = pool.submit(ring_measurement, damped, vmid, True)
        second = pool.submit(ring_measurement, undamped, vmid, False)
        measured, copy = first.result(), second.result()

    # Loop gain at the operating point
    band, vctrl = measured["band"], measured["vctrl"]
    pump = blockbench.pump(corner, vctrl)
    c_loop = loop_capacitance(damped, band, vctrl)
    code = blockbench.gain_code(pump["current"], G_TARGET * c_loop / (REF_PERIOD * measured["k_rel"]))
    current = pump["current"][code]
    g = REF_PERIOD * measured["k_rel"] * current / c_loop
    print(f"  C_loop {c_loop * 1e12:.4f} pF, cp_gain {code}, I_cp {current * 1e6:.2f} uA, g {g:.3f}", flush=True)
    noise = pump_noise(corner, vctrl, code)
    reference = reference_kicks(corner)

    # Budget
    f_osc = 1 / measured["period"]
    offsets = np.array(OFFSETS)
    devices = jitter.ring_coefficients(measured["ring"], FREQUENCIES)
    devices_copy = jitter.ring_coefficients(copy["ring"], FREQUENCIES)
    print_top("damped ring", *devices)
    print_top("Rs shorted", *devices_copy)
    ring = [grouped(part) for part in devices]
    ring_copy = [grouped(part) for part in devices_copy]
    stages = [stages_only(part) for part in devices]
    stages_copy = [stages_only(part) for part in devices_copy]
    edge = [sum(part.values()) for part in jitter.edge_coefficients(measured["clock"], FREQUENCIES)]
    ref = [sum(part.values()) for part in jitter.edge_coefficients(reference, FREQUENCIES)]
    frequency = jitter.band_grid()
    sources = budget(f_osc, ring, edge, ref, noise, g, current, frequency)
    shares = {name: jitter.integrated_ps(frequency, psd) for name, psd in sources.items()}
    total = float(np.sqrt(sum(value ** 2 for value in shares.values())))
    damped_dbc = free_dbc(ring, offsets, f_osc)
    undamped_dbc = free_dbc(ring_copy, offsets, 1 / copy["period"])
    stage_gain = free_dbc(stages_copy, offsets, 1 / copy["period"]) - free_dbc(stages, offsets, f_osc)
    grid = np.geomspace(1e3, 1e8, 121)
    write_spectra(corner.folder / "spectra.csv", frequency, output_dbc(sources, f_osc))
    write_spectra(corner.folder / "free.csv", grid,
                  {"free_damped": free_dbc(ring, grid, f_osc),
                   "free_undamped": free_dbc(ring_copy, grid, 1 / copy["period"])})

    # Report
    print("estimates, integrated from 10 kHz to 50 MHz at the output:")
    for name, value in shares.items():
        print(f"  {name:9s} {value:7.3f} ps  {100 * value ** 2 / total ** 2:5.1f}% of the variance")
    figures = {"jitter_ps": total}
    for name, value in shares.items():
        figures[f"jitter_{name}_ps"] = value
        figures[f"jitter_{name}_pct"] = 100 * value ** 2 / total ** 2
    for offset, damp, undamp in zip(OFFSETS, damped_dbc, undamped_dbc):
        label = {1e4: "10k", 1e5: "100k", 1e6: "1m"}[offset]
        figures[f"ring_pn_{label}_dbc"] = damp
        figures[f"undamped_pn_{label}_dbc"] = undamp
        figures["damping_gain_db" if offset == 1e5 else f"damping_gain_{label}_db"] = undamp - damp
    for offset, gain in zip(OFFSETS, stage_gain):
        label = {1e4: "10k", 1e5: "100k", 1e6: "1m"}[offset]
        figures[f"damping_gain_stages_{label}_db"] = gain
    figures.update({"ring_mhz": f_osc / 1e6, "band": band, "vctrl_v": vctrl, "k_rel_per_v": measured["k_rel"],
                    "undamped_band": copy["band"], "undamped_vctrl_v": copy["vctrl"],
                    "undamped_mhz": 1e-6 / copy["period"], "c_loop_pf": c_loop * 1e12, "cp_gain": code,
                    "i_cp_ua": current * 1e6, "g": g, "alpha_assumed": ALPHA,
                    "wall_s": time.time() - started})
    return figures


if __name__ == "__main__":
    clockdeck.command(main, "noise bench")
