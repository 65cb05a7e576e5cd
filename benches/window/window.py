"""Window bench: injection window, takeover, samplers and detector of the ring."""

import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from ledam import measure, spiceio, window  # noqa: E402
from ledam.clockdeck import device as kit  # noqa: E402

CELLS = ("ring_stage", "band_bank", "ring_mux", "selcnt", "refbuf", "pd")
VMID = 0.85
RATIOS = {6: (0, 0), 7: (0, 1), 8: (1, 0)}
TARGETS = {6: 600e6, 7: 700e6, 8: 800e6}
STEPS_PER_PERIOD = 100
# The natural shift and the kick are fractions of a ps, so their runs take 200 steps a period
FINE_STEPS = 200
START_NS = 0.25
REF_EDGE_PS = 200
TRIM_PRESET = 7
RACE_RATIO = 6
COARSE_PS = (-30, 50, 130, 210)
FINE_PS = (-72, -48, -30, -16, -6, 6, 16, 30, 48, 72)
RACE_SPAN_PS = 90
ALPHA_SPAN_PS = 30
WORKERS = 2
PROBES = ("v(fb)", "v(xring.n0)", "v(p1)", "v(ref)", "v(won)", "v(late)", "v(early)", "v(en)", "v(xring.nf)",
          "v(up)", "v(dn)")


class RaceError(ValueError):
    """A race whose won flip cannot be found, which leaves the race's figures unmeasured."""


class Corner:
    """Supply, temperature and model lines of the run."""

    def __init__(self):
        if "SIGNOFF_HEADER" in os.environ:
            self.name = os.environ.get("SIGNOFF_CORNER", "?")
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.header = [f".include {os.environ['SIGNOFF_HEADER']}"]
        else:
            pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
            self.name, self.vdd = "tt", 1.8
            self.header = [f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt", ".temp 27"]
        self.netlist = spiceio.leaf_netlists(CELLS, ROOT)


def inverter(name, out, node, wn, wp, length=0.15):
    return [kit(f"x{name}n", out, node, "vss", "vss", "nfet_01v8", wn, length),
            kit(f"x{name}p", out, node, "vdd", "vdd", "pfet_01v8", wp, length)]


def circuit(corner):
    """Ring, counter, reference buffer and detector with stand-ins for the other blocks."""
    vdd = corner.vdd
    lines = [
        "* supplies and bias stand-in: the diode devices of the bias block, fed 10 uA each",
        f"vdd vdd 0 {vdd}", "vss vss 0 0",
        "ibn vdd vbn 10u", kit("xbn", "vbn", "vbn", "vss", "vss", "nfet_01v8", 2, 1),
        "ibp vbp vss 10u", kit("xbp", "vbp", "vbp", "vdd", "vdd", "pfet_01v8", 4, 1),
        "* controls through 1 kohm, vctrl with the loop capacitor",
        f"vvc vc 0 {VMID}", "rvc vc vctrl 1k", "cloop vctrl 0 0.5p",
    ]
    for bit in range(4):
        lines += [f"vb{bit} b{bit} 0 0", f"rb{bit} b{bit} band{bit} 1k"]
        level = vdd if (TRIM_PRESET >> bit) & 1 else 0
        lines += [f"vt{bit} tr{bit} 0 {level}", f"rt{bit} tr{bit} trim{bit} 1k"]
    lines += [
        f"ven re 0 pwl(0 0 {START_NS - 0.05:g}n 0 {START_NS:g}n {vdd})", "rren re ring_en 1k",
        f"vrst rn 0 pwl(0 0 {START_NS - 0.05:g}n 0 {START_NS:g}n {vdd})", "rrst rn cnt_rst_n 1k",
        "vr1 r1 0 0", "rr1 r1 ratio1 1k", "vr0 r0 0 0", "rr0 r0 ratio0 1k",
        f"vinj ij 0 {vdd}", "rinj ij inj_en 1k",
        "vacq aq 0 pwl(0 0 1 0)", "racq aq acq 1k",
        f"vcp cpe 0 {vdd}", "rcp cpe cp_en 1k", "vpf pf 0 0", "rpu pf pump_up 1k", "rpd pf pump_dn 1k",
        "* reference from 50 ohm with real edges through the reference buffer",
        "vrs rs 0 pwl(0 0 1 0)", "rrs rs ref_in 50",
        "xrefbuf ref_in ref refck vdd vss refbuf",
        "xring ref sel en acq vctrl band3 band2 band1 band0 ring_en vbn vbp ck fb p1 p2 won late early n0d nfd "
        "vdd vss ring",
        "xsc ck p1 p2 ratio1 ratio0 cnt_rst_n inj_en acq en sel win div s3 s2 s1 s0 vdd vss selcnt",
        "xpd ref n0d nfd win trim3 trim2 trim1 trim0 pump_up pump_dn cp_en up upb dn dnb vdd vss pd",
        "* pump switch gates on the detector's outputs",
        "cup up 0 8f", "cupb upb 0 8f", "cdn dn 0 8f", "cdnb dnb 0 8f",
        "* ck: output gate flops and a controller flop, three kit inverters",
    ]
    for k in range(3):
        lines += inverter(f"lk{k}", f"k{k}", "ck", 2, 4)
    lines += ["* refck, won, late and early: one controller input each"]
    lines += inverter("lrc", "qc", "refck", 0.42, 0.84)
    lines += inverter("lwn", "qw", "won", 0.42, 0.84)
    lines += inverter("lln", "ql", "late", 0.42, 0.84)
    lines += inverter("lel", "qe", "early", 0.42, 0.84)
    lines += ["* div and the state bits: controller flops with their routes",
              "cdiv div 0 20f", "cs3 s3 0 20f", "cs2 s2 0 20f", "cs1 s1 0 20f", "cs0 s0 0 20f", "csel sel 0 5f"]
    return lines


def pwl(points):
    """PWL list text for alter: [ t v t v ... ]."""
    return "[ " + " ".join(f"{t:.5e} {v:g}" for t, v in points) + " ]"


def step_ps(period, steps=STEPS_PER_PERIOD):
    """Largest time step for a period, in whole ps and at least 6 ps."""
    return max(6, int(round(period * 1e12 / steps)))


class Run:
    """One transient of a deck: its settings and the file it writes."""

    def __init__(self, name, band, ratio, tstop, period, ref=((0, 0), (1, 0)), acq=((0, 0), (1, 0)),
                 inject=True, steps=STEPS_PER_PERIOD):
        self.name, self.band, self.ratio = name, band, ratio
        self.ref, self.acq, self.inject, self.step = ref, acq, inject, step_ps(period, steps)
        # Stop on a whole number of steps: a last step cut short can end in "Timestep too small"
        self.stop_ps = -(-round(tstop * 1e12, 3) // self.step) * self.step

    def lines(self, vdd):
        r1, r0 = RATIOS[self.ratio]
        out = [f"alter vb{bit} dc = {vdd if (self.band >> bit) & 1 else 0}" for bit in range(4)]
        out += [f"alter vr1 dc = {r1 * vdd}", f"alter vr0 dc = {r0 * vdd}",
                f"alter @vrs[pwl] = {pwl(self.ref)}", f"alter @vacq[pwl] = {pwl(self.acq)}",
                f"alter vinj dc = {vdd if self.inject else 0}",
                f"tran {self.step}p {self.stop_ps:.0f}p 0 {self.step}p",
                f"wrdata {self.name}.txt {' '.join(PROBES)}",
                "destroy all"]
        return out


def deck(corner, runs, title):
    lines = [f"* window bench: {title}", *corner.header, corner.netlist,
             (ROOT / "spice" / "ring.spice").read_text(), *circuit(corner),
             ".option klu", ".control", "set num_threads=1", "option method=trap", "set wr_singlescale",
             "set wr_vecnames"]
    for run in runs:
        lines += run.lines(corner.vdd)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def execute(corner, decks, folder):
    """Write and run decks of runs, WORKERS at a time, each in its own folder; return every
    run's waveforms by name."""
    jobs = []
    for title, runs in decks:
        name = title.replace(" ", "_")
        place = folder / name
        place.mkdir(parents=True, exist_ok=True)
        for run in runs:
            (place / f"{run.name}.txt").unlink(missing_ok=True)
        (place / "run.sp").write_text(deck(corner, runs, title))
        jobs.append(("run.sp", place, "run.log"))
    started = time.time()
    spiceio.run_many(jobs, workers=WORKERS)
    print(f"  {', '.join(title for title, _ in decks)}: {sum(len(runs) for _, runs in decks)} runs in "
          f"{time.time() - started:.0f} s", file=sys.stderr, flush=True)
    waves = {}
    for title, runs in decks:
        place = folder / title.replace(" ", "_")
        for run in runs:
            waves[run.name] = spiceio.read_wrdata(place / f"{run.name}.txt", ["time", *PROBES])
    return waves


class Edges:
    """Half-supply edges of one run."""

    def __init__(self, data, vdd, name):
        t = data["time"]
        self.name = name

        def cross(probe, edge):
            return measure.crossings(t, data[probe], vdd / 2, edge)

        self.fb_rise, self.fb_fall = cross("v(fb)", "rise"), cross("v(fb)", "fall")
        self.n0_fall, self.n0_rise = cross("v(xring.n0)", "fall"), cross("v(xring.n0)", "rise")
        self.nf_fall = cross("v(xring.nf)", "fall")
        self.p1_rise = cross("v(p1)", "rise")
        self.ref_rise = cross("v(ref)", "rise")
        self.time, self.data, self.vdd = t, data, vdd
        if len(self.fb_rise) < 8:
            raise spiceio.SimulationError(f"{name}: {len(self.fb_rise)} fb rising edges, the ring did not run")
        rough = float(np.median(np.diff(self.fb_rise)))
        self.windows = [k for k, edge in enumerate(self.fb_rise) if self.level("v(en)", edge)]
        try:
            self.period = window.normal_period(self.fb_rise, self.windows)
        except ValueError:
            self.period = rough
        # An early injected n0 edge may precede its own fb edge
        self.n0_after = window.following(self.n0_fall, self.fb_rise - rough / 3)
        self.nf_after = window.following(self.nf_fall, self.fb_rise - rough / 3)
        self.delay = self.natural_delay()

    def level(self, probe, at):
        return float(np.interp(at, self.time, self.data[probe])) > self.vdd / 2

    def natural_delay(self):
        """Median fb to n0 delay of the cycles that neither hold a window nor follow one."""
        cycles = [k for k in range(3, len(self.fb_rise) - 1)
                  if k not in self.windows and k - 1 not in self.windows and np.isfinite(self.n0_after[k])]
        if len(cycles) < 3:
            raise spiceio.SimulationError(f"{self.name}: {len(cycles)} cycles away from the windows, need 3")
        return float(np.median(self.n0_after[cycles] - self.fb_rise[cycles]))

    def natural(self, w):
        """The natural n0 edge of the cycle of fb edge w."""
        return self.fb_rise[w] + self.delay

    def net_pulse(self, w):
        """UP less DN of the detector over window w, in seconds."""
        start = self.fb_rise[w] - self.period / 2
        stop = self.fb_rise[w] + 2 * self.period
        inside = (self.time >= start) & (self.time <= stop)
        if inside.sum() < 10:
            raise spiceio.SimulationError(f"{self.name}: window {w} lies past the end of the run")
        pulse = (self.data["v(up)"][inside] - self.data["v(dn)"][inside]) / self.vdd
        return float(np.trapezoid(pulse, self.time[inside]))

    def check_window(self, w):
        if w not in self.windows or w + 1 >= len(self.fb_rise):
            raise spiceio.SimulationError(f"{self.name}: no window at fb edge {w}, windows at {self.windows}")


def free_periods(corner, folder):
    """Periods of the free ring at vmid in bands 0 and 15, inj_en held low."""
    periods = []
    runs = [Run(f"free_{band}", band, 8, 12 * 1.3e-9 * (1 + 1.5 * band / 15), 2.4e-9, inject=False)
            for band in (0, 15)]
    waves = execute(corner, [("free ring", runs)], folder)
    for run in runs:
        data = waves[run.name]
        rises = measure.crossings(data["time"], data["v(fb)"], corner.vdd / 2, "rise")
        if len(rises) < 6:
            raise spiceio.SimulationError(f"{run.name}: {len(rises)} fb rising edges")
        periods.append(float(np.median(np.diff(rises[3:]))))
    return periods


def target_band(period_0, period_15, f_target):
    """Band whose frequency at vmid is nearest the target, with the period linear in the code."""
    codes = np.arange(16)
    periods = period_0 + (period_15 - period_0) * codes / 15
    return int(np.argmin(np.abs(1 / periods - f_target)))


def ramp(at, start, stop):
    """A real reference edge centred on at."""
    half = REF_EDGE_PS * 1e-12 / 2
    return [(at - half, start), (at + half, stop)]


def first_window(ratio):
    """Index of the first fb edge with a window after the ring has settled."""
    return 2 * ratio - 1


def pulses(times, width):
    """PWL points of reference pulses rising at times and lasting width."""
    points = [(0, 0)]
    for at in times:
        points += ramp(at, 0, 1) + ramp(at + width, 1, 0)
    return points


def scaled(points, vdd):
    return tuple((t, v * vdd) for t, v in points)


class Band:
    """What the windows deck measured at one band."""

    def __init__(self, band, ratio, period, w_pct, acq_pct, stretch):
        self.band, self.ratio, self.period = band, ratio, period
        self.w_pct, self.acq_pct, self.stretch = w_pct, acq_pct, stretch


def windows_deck(corner, folder, configs, race_bands, guess):
    """W with the gate open and with acq, and the hold-off stretch, at each band and ratio, and the
    natural edge of the first race window at each race band."""
    vdd = corner.vdd
    runs = []
    for band, ratio in configs:
        period = guess(band)
        first = first_window(ratio)
        ref_at = START_NS * 1e-9 + (first + ratio / 2) * period
        acq_at = ref_at + ratio * period
        runs.append(Run(f"window_{band}_{ratio}", band, ratio, START_NS * 1e-9 + (first + 2 * ratio + 2.5) * period,
                        period, ref=tuple([(0, 0)] + ramp(ref_at, 0, vdd)),
                        acq=((0, 0), (acq_at, 0), (acq_at + 50e-12, vdd))))
    race = first_window(RACE_RATIO)
    starts = [Run(f"start_{band}", band, RACE_RATIO, START_NS * 1e-9 + (race + 2.5) * guess(band), guess(band))
              for band in race_bands]
    every = runs + starts
    waves = execute(corner, [(f"windows {k}", every[k::WORKERS]) for k in range(WORKERS)], folder)
    start = {}
    for band, run in zip(race_bands, starts):
        edges = Edges(waves[run.name], vdd, run.name)
        edges.check_window(race)
        start[band] = (edges.natural(race), edges.period)
    found, buffer = {}, []
    for (band, ratio), run in zip(configs, runs):
        edges = Edges(waves[run.name], vdd, run.name)
        first = first_window(ratio)
        if len(edges.ref_rise) != 1:
            raise spiceio.SimulationError(f"{run.name}: {len(edges.ref_rise)} reference edges, need 1")
        buffer.append(edges.ref_rise[0] - (START_NS * 1e-9 + (first + ratio / 2) * guess(band)))
        for w in (first, first + ratio, first + 2 * ratio):
            edges.check_window(w)
        natural = np.array([edges.natural(w) for w in (first, first + ratio, first + 2 * ratio)])
        actual = edges.n0_after[[first, first + ratio, first + 2 * ratio]]
        lead = window.lead_pct(natural, actual, edges.period)
        stretch = float(actual[0] - natural[0])
        found[band, ratio] = Band(band, ratio, edges.period, lead[1], lead[2], stretch)
        print(f"  band {band:2d} N = {ratio}: T {edges.period * 1e12:.1f} ps, fb to n0 {edges.delay * 1e12:.1f} ps, "
              f"W {lead[1]:.2f}%, with acq {lead[2]:.2f}%, hold-off stretch {stretch * 1e12:.1f} ps "
              f"({100 * stretch / edges.period:.2f}%)", file=sys.stderr, flush=True)
    print(f"  reference buffer delay {1e12 * np.median(buffer):.1f} ps", file=sys.stderr, flush=True)
    return found, start, float(np.median(buffer))


def quiet_and_kick(corner, folder, band, ratio, period):
    """Natural shift of the window cycles and the reference kick, at one band."""
    vdd = corner.vdd
    first = first_window(ratio)
    tstop = START_NS * 1e-9 + (first + 2 * ratio + 2.5) * period
    waves = execute(corner, [("quiet", [Run("quiet", band, ratio, tstop, period, steps=FINE_STEPS)])], folder)
    quiet = Edges(waves["quiet"], vdd, "quiet")
    windows = [w for w in quiet.windows if w >= first]
    shift, where = window.natural_shift(
        {"fb rise": quiet.fb_rise, "fb fall": quiet.fb_fall, "n0 fall": quiet.n0_fall, "n0 rise": quiet.n0_rise},
        quiet.fb_rise, windows)
    print(f"  band {band} N = {ratio}: natural shift {shift * 1e12:+.3f} ps at the {where[1]} of cycle "
          f"{where[2] - where[0]:+d} from the window", file=sys.stderr, flush=True)

    # nf against n0 in the cycles away from the windows, and against the natural edge in the windows
    normal = [k for k in range(3, len(quiet.fb_rise) - 1) if k not in quiet.windows and k - 1 not in quiet.windows]
    away = float(np.median(quiet.nf_after[normal] - quiet.n0_after[normal]))
    inside = float(np.mean([quiet.nf_after[w] - quiet.natural(w) for w in windows]))
    print(f"  band {band} N = {ratio}: nf falls {away * 1e12:+.2f} ps after n0 away from the windows, "
          f"{inside * 1e12:+.2f} ps after the natural edge in the windows", file=sys.stderr, flush=True)

    points = [(0, 0)]
    for w in windows:
        rise = quiet.fb_rise[w] + 0.45 * quiet.period
        points += ramp(rise, 0, vdd) + ramp(rise + ratio * quiet.period / 2, vdd, 0)
    waves = execute(corner, [("kick", [Run("kick", band, ratio, tstop, period, ref=tuple(points), steps=FINE_STEPS)])],
                    folder)
    kick = Edges(waves["kick"], vdd, "kick")
    moves = [window.largest_move(a, b, kick.ref_rise[0]) for a, b in
             ((quiet.fb_rise, kick.fb_rise), (quiet.fb_fall, kick.fb_fall))]
    worst = max(moves, key=abs)
    print(f"  band {band} N = {ratio}: reference kick {worst * 1e12:+.3f} ps", file=sys.stderr, flush=True)
    return shift, worst, inside


class Window:
    """One race window: the reference's and n0's timing against the natural edge, the samplers
    and the detector pulse."""

    def __init__(self, edges, w):
        edges.check_window(w)
        natural = edges.natural(w)
        self.ref = float(edges.ref_rise[np.argmin(np.abs(edges.ref_rise - natural))] - natural)
        self.n0 = float(edges.n0_after[w] - natural)
        self.next_fb = float(edges.fb_rise[w + 1] - edges.fb_rise[w] - edges.period)
        sample = edges.fb_rise[w + 1]
        self.won, self.late, self.early = (edges.level(probe, sample) for probe in ("v(won)", "v(late)", "v(early)"))
        self.net = edges.net_pulse(w)


def race(corner, folder, title, plan, start, buffer):
    """One reference edge in the first race window of a fresh run for each (band, lead), the
    lead being that of the reference at the ring over the natural edge; returns rows by band."""
    vdd = corner.vdd
    ratio = RACE_RATIO
    w = first_window(ratio)
    runs = []
    for band, leads in plan.items():
        natural, period = start[band]
        runs += [(band, Run(f"{title}_{band}_{k}", band, ratio, natural + 1.5 * period, period,
                            ref=scaled([(0, 0)] + ramp(natural - buffer - lead, 0, 1), vdd)))
                 for k, lead in enumerate(leads)]
    decks = [(f"{title} {k}", [run for _, run in runs[k::WORKERS]]) for k in range(WORKERS)]
    waves = execute(corner, decks, folder)
    rows = {band: [] for band in plan}
    for band, run in runs:
        edges = Edges(waves[run.name], vdd, run.name)
        if len(edges.ref_rise) != 1:
            raise spiceio.SimulationError(f"{run.name}: {len(edges.ref_rise)} reference edges, need 1")
        rows[band].append(Window(edges, w))
    return rows


def centre(rows):
    """Reference timing where won falls between two runs, or None."""
    rows = sorted(rows, key=lambda row: row.ref)
    for low, high in zip(rows, rows[1:]):
        if low.won and not high.won:
            return (low.ref + high.ref) / 2
    return None


class Result:
    """Flips, detector balance and shares of one band's race.

    The flips and the balance are placed on the reference's timing, so the late and early
    thresholds and the detector's offset are ps of reference lead over the won flip. The won
    tie is the move of the ring's next fb edge at the won flip: the phase step that a window
    tied there leaves in the ring, since the reference's n0 edge is steeper than the natural one.
    A figure whose flip the race does not bracket stays None, and `missing` says why.
    """

    def __init__(self, band, rows, period):
        self.band, self.period, self.missing = band, period, {}
        n0 = np.array([row.n0 for row in rows])
        ref = np.array([row.ref for row in rows])
        nets = np.array([row.net for row in rows])
        after = np.array([row.next_fb for row in rows])
        order = np.argsort(ref)
        self.won = window.flip_point(ref, [row.won for row in rows])
        self.tie = float(np.interp(self.won, ref[order], after[order]))
        self.n0_tie = float(np.interp(self.won, ref[order], n0[order]))
        self.late = self.early = self.offset = self.alpha = self.alpha_next = self.alpha_span = None
        self.gain = float("nan")
        try:
            self.late = self.won - window.flip_point(ref, [row.late for row in rows])
        except ValueError as error:
            self.missing["late"] = str(error)
        try:
            self.early = window.flip_point(ref, [row.early for row in rows], falling=False) - self.won
        except ValueError as error:
            self.missing["early"] = str(error)
        try:
            balance = window.zero_crossing(ref, nets)
            self.offset = self.won - balance
            near = np.abs(ref - balance) < 15e-12
            if near.sum() >= 3:
                self.gain = float(np.polyfit(-ref[near], nets[near], 1)[0])
        except ValueError as error:
            self.missing["detector"] = str(error)

        # Take the shares about the won flip
        span = ALPHA_SPAN_PS * 1e-12
        try:
            self.alpha = window.least_slope(ref, n0, self.won, span)
            self.alpha_next = window.least_slope(ref, after, self.won, span)
            low, high = np.interp([self.won - span, self.won + span], ref[order], n0[order])
            self.alpha_span = float((high - low) / (2 * span))
        except ValueError as error:
            self.missing["alpha"] = str(error)


def worst(results, key, pick):
    """The result that pick chooses among those with the figure, or None when a band lacks it."""
    values = [result for result in results if getattr(result, key) is not None]
    if len(values) != len(results):
        for result in results:
            if getattr(result, key) is None:
                print(f"  band {result.band:2d}: no {key} ({next(iter(result.missing.values()), 'not measured')})",
                      file=sys.stderr, flush=True)
        return None
    return pick(values, key=lambda result: getattr(result, key))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "window")))
    args = parser.parse_args(argv)
    folder = Path(args.work)
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()

    try:
        corner = Corner()
        vdd = corner.vdd
        print(f"window bench at {corner.name}, {vdd} V", file=sys.stderr, flush=True)

        # Find the bands that hold 600, 700 and 800 MHz at vmid
        period_0, period_15 = free_periods(corner, folder)
        targets = {ratio: target_band(period_0, period_15, f) for ratio, f in TARGETS.items()}
        print(f"  free ring at vmid: band 0 {1e-6 / period_0:.0f} MHz, band 15 {1e-6 / period_15:.0f} MHz; "
              f"target bands {targets[6]}, {targets[7]} and {targets[8]} (N = 6, 7 and 8)", file=sys.stderr, flush=True)

        def guess(band):
            return period_0 + (period_15 - period_0) * band / 15

        # Measure W, W with acq and the hold-off stretch at each band and ratio
        configs = list(dict.fromkeys([(0, 6), (15, 8), (targets[6], 6), (targets[7], 7), (targets[8], 8)]))
        bands = sorted(set([0, 15, *targets.values()]))
        found, start, buffer = windows_deck(corner, folder, configs, bands, guess)
        narrow = [b.w_pct for b in found.values()]
        print(f"w_narrow_min_pct = {min(narrow):.3f}")
        print(f"w_narrow_max_pct = {max(narrow):.3f}")
        print(f"w_acq_min_pct = {min(b.acq_pct for b in found.values()):.3f}")
        print(f"hold_stretch_pct = {max(100 * b.stretch / b.period for b in found.values()):.3f}", flush=True)
        by_band = {}
        for (band, ratio), measured in found.items():
            by_band.setdefault(band, measured)

        # Take the natural shift and the reference kick at the 800 MHz band
        band8 = targets[8]
        shift, kick, replica = quiet_and_kick(corner, folder, band8, 8, found[band8, 8].period)
        print(f"ref_kick_ps = {abs(kick) * 1e12:.3f}")
        print(f"nf_offset_ps = {replica * 1e12:.2f}", flush=True)

        # Race the reference against the natural edge at bands 0, 15 and the target bands
        coarse = race(corner, folder, "coarse", {band: np.array(COARSE_PS) * 1e-12 for band in bands}, start, buffer)
        centres = {}
        for band in bands:
            found_centre = centre(coarse[band])
            if found_centre is None:
                raise RaceError(f"band {band}: won does not fall over the coarse race ("
                                              + ", ".join(f"{r.ref * 1e12:+.0f} ps {int(r.won)}" for r in coarse[band]) + ")")
            centres[band] = found_centre
        fine = race(corner, folder, "fine", {band: -(centres[band] + np.array(FINE_PS) * 1e-12) for band in bands},
                    start, buffer)
        results = {}
        for band in bands:
            rows = {band: [row for row in coarse[band] + fine[band]
                           if abs(row.ref - centres[band]) < RACE_SPAN_PS * 1e-12]}
            for row in sorted(rows[band], key=lambda row: row.ref):
                print(f"  band {band:2d} race: reference {row.ref * 1e12:+7.1f} ps, n0 {row.n0 * 1e12:+7.1f} ps, "
                      f"next fb {row.next_fb * 1e12:+7.1f} ps, won {int(row.won)} late {int(row.late)} "
                      f"early {int(row.early)}, net pulse {row.net * 1e12:+7.1f} ps", file=sys.stderr, flush=True)
            try:
                results[band] = result = Result(band, rows[band], by_band[band].period)
            except ValueError as error:
                raise RaceError(f"band {band}: {error}") from error
            def ps(value, digits=1):
                return "none" if value is None else f"{value * 1e12:+.{digits}f}"

            print(f"  band {band:2d}: won falls with the reference {result.won * 1e12:+.1f} ps from the natural n0 edge, "
                  f"n0 {result.n0_tie * 1e12:+.1f} ps and the next fb edge {result.tie * 1e12:+.2f} ps from theirs; late "
                  f"{ps(result.late)} ps and early {ps(result.early)} ps of reference timing from it; detector balance "
                  f"{ps(result.offset, 2)} ps from it, gain {result.gain:.3f}; alpha {result.alpha_span}, halves "
                  f"{result.alpha}, next fb {result.alpha_next}", file=sys.stderr, flush=True)

        # Report the worst band of each figure; a band without the figure leaves it unprinted
        every = list(results.values())
        tie = max(every, key=lambda r: abs(r.tie))
        print(f"won_tie_ps = {tie.tie * 1e12:.2f}")
        print(f"natural_shift_ps = {max(abs(shift), abs(tie.tie)) * 1e12:.3f}")
        late = worst(every, "late", min)
        if late is not None:
            print(f"late_advance_ps = {late.late * 1e12:.1f}")
            print(f"late_advance_pct = {100 * late.late / late.period:.3f}")
            print(f"late_margin_pct = {min(by_band[r.band].w_pct - 100 * r.late / r.period for r in every):.3f}")
        early = worst(every, "early", min)
        if early is not None:
            print(f"early_lag_ps = {early.early * 1e12:.1f}")
            print(f"early_margin_pct = {min(100 * (by_band[r.band].stretch - r.early) / r.period for r in every):.3f}")
        offset = worst(every, "offset", lambda values, key: max(values, key=lambda r: abs(key(r))))
        if offset is not None:
            print(f"detector_offset_ps = {offset.offset * 1e12:.2f}")
        alpha = worst(every, "alpha_span", min)
        if alpha is not None:
            print(f"alpha_min = {alpha.alpha_span:.3f}", flush=True)
    except RaceError as error:
        # Leave the race's figures unprinted, so that their rows fail as unmeasured
        print(f"window: race not measured: {error}", file=sys.stderr)
    except (spiceio.SimulationError, ValueError, OSError, KeyError) as error:
        print(f"window: {error}", file=sys.stderr)
        return 1

    print(f"window bench took {time.time() - started:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
