"""Ring, clock path and output gate decks."""

import os
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ledam.loopdeck import LOAD, RATIO_CODES, REF_EDGE, REF_PERIOD, bits
from ledam.measure import crossings
from ledam.spiceio import SimulationError, read_wrdata, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
RING = ROOT / "spice" / "ring.spice"
RING_CELLS = ("ring_stage", "band_bank", "ring_mux")
CONTROL_EDGE = 50e-12
REFCK_LOAD = 20e-15
T_START = 0.5e-9
STEPS = 200
COARSE_STEPS = 50
TUNE_SETTLE = 30e-9
TUNE_TOLERANCE = 3e-3

# Ring nodes and the clock path from n1 to out, as the flattened deck names them
RING_NODES = ("xring.n0", "xring.n1", "fb")
CLOCK_NODES = ("xring.ckb", "ck", "xoutgate.nb", "xoutgate.b1", "xoutgate.b2", "out")


class Corner:
    """Model header, netlists, supply and run folder that signoff passes in the environment."""

    def __init__(self, environ=None, bench="bench"):
        environ = os.environ if environ is None else environ
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
        missing = [name for name in names if not environ.get(name)]
        if missing:
            raise SimulationError(f"{bench}: {', '.join(missing)} not set (run it through signoff)")
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{bench}: {path} does not exist")
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.corner = environ["SIGNOFF_CORNER"]
        try:
            self.vdd = float(environ["SIGNOFF_VDD"])
        except ValueError:
            raise SimulationError(f"{bench}: SIGNOFF_VDD is not a number") from None

        # Take the ring from the netlist where signoff passes the drawn ring's extraction
        self.netlists = [self.netlist] if defines(self.netlist, "ring") else [self.netlist, RING]


def defines(path, name):
    """Whether a netlist holds a subcircuit of this name."""
    pattern = re.compile(rf"^\.subckt\s+{re.escape(name)}\s", re.MULTILINE | re.IGNORECASE)
    return bool(pattern.search(Path(path).read_text()))


def device(name, drain, gate, source, body, model, width, length):
    """A kit transistor with junction areas for a 0.29 um diffusion."""
    area = round(0.29 * width, 4)
    perimeter = round(2 * (width + 0.29), 4)
    return (f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} L={length:g} W={width:g} "
            f"nf=1 ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g} sa=0 sb=0 sd=0 mult=1 m=1")


def inverter(name, out, node, n_width, p_width, length=0.15):
    return [device(f"x{name}n", out, node, "0", "0", "nfet_01v8", n_width, length),
            device(f"x{name}p", out, node, "vdd", "vdd", "pfet_01v8", p_width, length)]


def step(name, level_from, level_to, time):
    """An ideal control source that moves once, with a 50 ps edge."""
    return (f"v{name} {name} 0 pwl(0 {level_from:g} {time:.6e} {level_from:g} "
            f"{time + CONTROL_EDGE:.6e} {level_to:g})")


def reference_source(vdd, first_edge, period=REF_PERIOD, name="vref_src"):
    """The reference from 50 ohm with real edges, its first rise centred on first_edge."""
    high = period / 2 - REF_EDGE
    start = first_edge - REF_EDGE / 2
    return [f"{name} ref_src 0 pulse(0 {vdd:g} {start:.6e} {REF_EDGE:.3e} {REF_EDGE:.3e} "
            f"{high:.6e} {period:.6e})", "rref ref_src ref_in 50"]


def circuit(vdd, band, vctrl, t_start, ratio=None, first_ref=None, inject=False, ref_period=REF_PERIOD):
    """Bias, ring, ck buffer and output gate into 200 fF with the ring's other loads.

    With `ratio` (6, 7 or 8) the real counter and reference buffer run too, the reference of
    the given period with its first rising edge centred on `first_ref`, and `inject` sets
    inj_en; without it the ring runs free with its reference and window inputs low and
    stand-ins for the counter. The ring starts
    at `t_start`, or runs from the operating point on when it is None. The controls and vctrl
    are ideal sources, so that no bench resistor adds noise to the ring.
    """
    lines = [f"vdd vdd 0 {vdd:g}", f"vbias_en bias_en 0 {vdd:g}",
             "xbias bias_en ibias vbn vbp vmid vdd 0 bias"]

    # Pump inputs on the bias
    lines += [device("xibias", "ibias", "ibias", "0", "0", "nfet_01v8", 1, 4), "cvmid vmid 0 5f"]

    # Ring controls
    lines.append(f"vvctrl vctrl 0 {vctrl:.6f}")
    for index, level in enumerate(bits("band", band, 4)):
        lines.append(f"vband{3 - index} band{3 - index} 0 {vdd * level:g}")
    ring_en = f"vring_en ring_en 0 {vdd:g}" if t_start is None else step("ring_en", 0, vdd, t_start)
    lines += [ring_en, f"vgate_en gate_en 0 {vdd:g}", "vacq acq 0 0"]

    # Ring and output gate
    ports = ring_ports()
    lines += ["xring " + " ".join("0" if port == "vss" else port for port in ports) + " ring",
              "xoutgate ck gate_en ring_en out parked vdd 0 outgate", f"cout out 0 {LOAD:.3e}", "cparked parked 0 5f"]

    # Counter and reference, or their stand-ins
    if ratio is None:
        lines += ["vref ref 0 0", "vsel sel 0 0", "ven en 0 0",
                  "* counter on ck and its select gate on p2"]
        lines += inverter("lck", "qck", "ck", 2, 4)
        lines += [device("xlp2n", "qp2", "p2", "0", "0", "nfet_01v8_lvt", 2, 0.15),
                  device("xlp2p", "qp2", "p2", "vdd", "vdd", "pfet_01v8", 8, 0.15)]
    else:
        if ratio not in RATIO_CODES or first_ref is None:
            raise ValueError(f"ratio must be 6, 7 or 8 with a first reference edge, not {ratio}")
        ratio_bits = bits("ratio", RATIO_CODES[ratio], 2)
        lines += reference_source(vdd, first_ref, ref_period)
        lines += ["xrefbuf ref_in ref refck vdd 0 refbuf", f"crefck refck 0 {REFCK_LOAD:.3e}",
                  step("cnt_rst_n", 0, vdd, t_start) if t_start is not None else f"vcnt_rst_n cnt_rst_n 0 {vdd:g}",
                  f"vinj_en inj_en 0 {vdd * bool(inject):g}",
                  f"vratio1 ratio1 0 {vdd * ratio_bits[0]:g}", f"vratio0 ratio0 0 {vdd * ratio_bits[1]:g}",
                  "xselcnt ck p1 p2 ratio1 ratio0 cnt_rst_n inj_en acq en sel win div state3 state2 "
                  "state1 state0 vdd 0 selcnt",
                  "cwin win 0 8f", "cdiv div 0 20f", "cstate3 state3 0 20f", "cstate2 state2 0 20f",
                  "cstate1 state1 0 20f", "cstate0 state0 0 20f",
                  "* detector input buffer on ref: its first inverter"]
        lines += reference_loads()

    # Controller flop on ck
    lines += inverter("lct", "qct", "ck", 2, 4)

    # Detector inputs: its buffers on the mux's n0d and nfd, or its input buffer on fb
    if "n0d" in ports:
        lines += inverter("ld0", "qd0", "n0d", 2, 2) + inverter("ldf", "qdf", "nfd", 2, 2)
        lines += ["cqd0 qd0 0 2f", "cqdf qdf 0 2f"]
    else:
        lines += [device("xlf1", "qf", "fb", "0", "0", "nfet_01v8_lvt", 1.5, 0.3),
                  device("xlf2", "qf", "fb", "0", "0", "nfet_01v8_lvt", 3, 0.3),
                  device("xlf3", "qf", "fb", "vdd", "vdd", "pfet_01v8_lvt", 4, 0.35),
                  device("xlf4", "qf", "fb", "vdd", "vdd", "pfet_01v8_lvt", 8, 0.35)]
        lines += inverter("lfb", "qb", "fb", 0.75, 1.5) + ["cqf qf 0 2f", "cqb qb 0 2f"]

    # Controller synchronisers on the samplers
    for name in ("won", "late", "early"):
        if name in ports:
            lines += inverter(f"l{name}", f"q{name}", name, 0.42, 0.84)
    return lines


def ring_ports(path=RING):
    """Ports of the ring subcircuit, in order."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    match = re.search(r"^\.subckt\s+ring\s+([^\n]*)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise SimulationError(f"{path}: no .subckt ring line")
    return [port for port in match.group(1).split() if "=" not in port]


def reference_loads():
    """The mux's refg gate and the detector's first input inverter on ref."""
    return inverter("lrm", "qrm", "ref", 3, 2.5) + inverter("lrf", "qr", "ref", 0.75, 1.5) + ["cqr qr 0 2f"]


def includes(corner, netlists=None):
    return [f".include {corner.header}"] + [f".include {path}" for path in (netlists or corner.netlists)]


def short_damping(text):
    """The ring's netlist text with every source damping resistor (res_generic_po) shorted.

    Each resistor becomes a 0 V source, so that the nodes and device count stay as they are.
    Returns the text and the number of resistors shorted.
    """
    pattern = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__res_generic_po\b[^\n]*$",
                         re.MULTILINE | re.IGNORECASE)
    return pattern.subn(lambda match: f"V{match.group(1)} {match.group(2)} {match.group(3)} 0", text)


def undamped_netlists(corner, folder):
    """Copies of the ring's cells and ring.spice with the damping resistors shorted.

    Only ring_stage, ring_mux and the ring itself are changed; every other cell is kept.
    """
    cells = corner.netlist.read_text()
    changed = 0
    for name in ("ring_stage", "ring_mux"):
        match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b", cells, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise SimulationError(f"no subcircuit {name} in {corner.netlist}")
        shorted, count = short_damping(match.group(0))
        if count == 0:
            raise SimulationError(f"no damping resistor found in {name}")
        cells = cells.replace(match.group(0), shorted)
        changed += count
    ring, count = short_damping(RING.read_text())
    if count == 0:
        raise SimulationError(f"no damping resistor found in {RING}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = [folder / "cells_undamped.spice", folder / "ring_undamped.spice"]
    paths[0].write_text(cells)
    paths[1].write_text(ring)
    return paths, changed + count


# Runs

_slots = []


def workers():
    """Simulations that run at once: two unless LEDAM_WORKERS says otherwise."""
    value = os.environ.get("LEDAM_WORKERS", "2")
    if not value.isdigit() or int(value) < 1:
        raise SimulationError(f"LEDAM_WORKERS must be a positive whole number, not {value!r}")
    return int(value)


def simulate(folder):
    """Run folder/run.sp, holding one of the bench's simulation slots while it runs."""
    if not _slots:
        _slots.append(threading.BoundedSemaphore(workers()))
    with _slots[0]:
        return run_ngspice("run.sp", folder, log="run.log")


class Bench:
    """The ring with its clock path at one corner, with its own netlists and folder."""

    # Holds the output gate open in the operating points of the noise runs
    nodesets = (".nodeset v(xoutgate.l)={vdd} v(xoutgate.lx)=0 v(xoutgate.en)={vdd}",)

    def __init__(self, corner, name, target, netlists=None, ratio=None):
        self.corner = corner
        self.name = name
        self.target = target
        self.ratio = ratio
        self.vdd = corner.vdd
        self.netlists = netlists or corner.netlists
        self.folder = corner.folder / name
        self.folder.mkdir(parents=True, exist_ok=True)

    def deck(self, title, band, vctrl, body=(), control=(), t_start=T_START, options=".option method=trap",
             inject=False, first_ref=5e-9, ref_period=REF_PERIOD):
        lines = [f"* {title}", *includes(self.corner, self.netlists)]
        lines += circuit(self.vdd, band, vctrl, t_start, self.ratio, first_ref, inject, ref_period)
        lines += list(body) + [options, ".control", "set num_threads=1", "set wr_singlescale",
                                "set wr_vecnames", *control, ".endc", ".end", ""]
        return "\n".join(lines)

    def run(self, name, deck):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(deck)
        started = time.time()
        simulate(folder)
        print(f"  {self.name}/{name}: {time.time() - started:.0f} s", flush=True)
        return folder

    def free(self, name, band, levels, steps=None, f_min=None, settle=TUNE_SETTLE, periods=16):
        """Free-running frequency at each vctrl level, as the loop bench's band search wants it,
        and the fb rising edges with the reference buffer's delay where the reference runs."""
        f_min = f_min or self.target / 1.3
        t_stop = T_START + settle + (periods + 3) / f_min
        t_max = 1 / self.target / (steps or STEPS)
        probes = "v(fb) v(ref_in) v(ref)" if self.ratio else "v(fb)"
        jobs = []
        for index, level in enumerate(levels):
            folder = self.folder / f"{name}_{index}"
            folder.mkdir(parents=True, exist_ok=True)
            control = [f"tran {t_max:.4e} {t_stop:.6e} 0 {t_max:.4e}", f"wrdata free.txt {probes}"]
            (folder / "run.sp").write_text(self.deck(f"free ring, band {band}, vctrl {level:.4f} V",
                                                     band, level, control=control))
            jobs.append(folder)
        with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
            list(pool.map(simulate, jobs))
        results = []
        for level, folder in zip(levels, jobs):
            names = ("time", "v(fb)", "v(ref_in)", "v(ref)") if self.ratio else ("time", "v(fb)")
            data = read_wrdata(folder / "free.txt", names)
            edges = crossings(data["time"], data["v(fb)"], self.vdd / 2, "rise")
            fitted = edges[edges > T_START + settle][2:periods + 3]
            if len(fitted) < periods + 1:
                raise SimulationError(f"{folder}: only {len(fitted)} fb edges, the ring does not run "
                                      f"at band {band}, vctrl {level:.3f} V")
            period = float(np.polyfit(np.arange(len(fitted)), fitted, 1)[0])
            result = {"vctrl": level, "frequency": 1 / period, "edges": edges[edges > T_START]}
            if self.ratio:
                sources = crossings(data["time"], data["v(ref_in)"], self.vdd / 2, "rise")
                buffered = crossings(data["time"], data["v(ref)"], self.vdd / 2, "rise")
                if len(sources) == 0 or len(buffered) != len(sources):
                    raise SimulationError(f"{folder}: reference edges missing at ref")
                result["ref_delay"] = float(np.median(buffered - sources))
            results.append(result)
        return results


# Tuning

def tune(bench, band, vmid, low=0.45, high=1.25, steps=6, prefix="tune", tolerance=TUNE_TOLERANCE):
    """vctrl that holds the bench's target at the band, by secant steps from vmid.

    Returns the last free run, which lies within the tolerance of the target, and K_rel there.
    """
    target = bench.target
    runs = bench.free(f"{prefix}_0", band, [vmid, vmid + 0.05], steps=COARSE_STEPS)
    for count in range(1, steps + 1):
        (v1, f1), (v2, f2) = [(run["vctrl"], run["frequency"]) for run in runs[-2:]]
        print(f"  vctrl {v2:.4f} V: {f2 / 1e6:.2f} MHz", flush=True)
        if f2 == f1:
            raise SimulationError(f"ring frequency does not move with vctrl at band {band}")
        slope = (f2 - f1) / (v2 - v1)
        if abs(f2 / target - 1) < tolerance:
            return runs[-1], slope / f2
        vctrl = v2 + (target - f2) / slope
        if not low <= vctrl <= high:
            raise SimulationError(f"band {band} needs vctrl {vctrl:.3f} V for {target / 1e6:.0f} MHz, "
                                  f"outside {low} to {high} V")
        runs += bench.free(f"{prefix}_{count}", band, [vctrl], steps=COARSE_STEPS)
    raise SimulationError(f"vctrl search at band {band} did not reach {target / 1e6:.0f} MHz")


def command(main, bench):
    """Run a command bench's main, printing its figures, and exit non-zero when it fails."""
    try:
        figures = main()
    except (SimulationError, ValueError) as error:
        print(f"{bench} failed: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.exit(0)
