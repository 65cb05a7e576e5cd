"""Window bench: injection window, race samplers and reference kick of the ring."""

import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from ledam import measure, spiceio, window  # noqa: E402

CELLS = ("ring_stage", "band_bank", "ring_mux", "selcnt", "refbuf")
VMID = 0.85
RATIOS = {6: (0, 0), 7: (0, 1), 8: (1, 0)}
STEP_PS = 6
WINDOW_STEP_PS = 8
START_NS = 0.25
REF_EDGE_PS = 200
COARSE_SPAN_PS = (-300, 100, 40)
RACE_STEP_PS = 6
FINE_POINTS = 5
RACE_WINDOW = 5
PROBES = ("v(fb)", "v(xring.n0)", "v(p1)", "v(ref)", "v(won)", "v(late)", "v(en)", "v(xring.nr)", "v(xring.nf)")


class RaceError(ValueError):
    """A race whose won flip cannot be found."""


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


def kit(name, drain, gate, source, body, model, width, length):
    area = round(0.29 * width, 4)
    perimeter = round(2 * (width + 0.29), 4)
    return (f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} L={length:g} W={width:g} nf=1 "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g} sa=0 sb=0 sd=0 mult=1 m=1")


def inverter(name, out, node, wn, wp, length=0.15):
    return [kit(f"x{name}n", out, node, "vss", "vss", "nfet_01v8", wn, length),
            kit(f"x{name}p", out, node, "vdd", "vdd", "pfet_01v8", wp, length)]


def circuit(corner):
    """Ring, counter and reference buffer with stand-ins for the other blocks."""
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
    lines += [
        f"ven re 0 pwl(0 0 {START_NS - 0.05:g}n 0 {START_NS:g}n {vdd})", "rren re ring_en 1k",
        f"vrst rn 0 pwl(0 0 {START_NS - 0.05:g}n 0 {START_NS:g}n {vdd})", "rrst rn cnt_rst_n 1k",
        "vr1 r1 0 0", "rr1 r1 ratio1 1k", "vr0 r0 0 0", "rr0 r0 ratio0 1k",
        f"vinj ij 0 {vdd}", "rinj ij inj_en 1k",
        "vacq aq 0 0", "racq aq acq 1k",
        "* reference from 50 ohm with real edges through the reference buffer",
        "vrs rs 0 0", "rrs rs ref_in 50",
        "xrefbuf ref_in ref refck vdd vss refbuf",
        "xring ref sel en acq vctrl band3 band2 band1 band0 ring_en vbn vbp ck fb p1 p2 won late vdd vss ring",
        "xsc ck p1 p2 ratio1 ratio0 cnt_rst_n inj_en acq en sel win div s3 s2 s1 s0 vdd vss selcnt",
        "* ck: output gate flops and a controller flop, three kit inverters",
    ]
    for k in range(3):
        lines += inverter(f"lk{k}", f"k{k}", "ck", 2, 4)
    lines += ["* fb: the detector input buffer's copy of the mux fb devices, wired as an inverter",
              kit("xlf1", "qf", "fb", "vss", "vss", "nfet_01v8_lvt", 1.5, 0.3),
              kit("xlf2", "qf", "fb", "vss", "vss", "nfet_01v8_lvt", 3, 0.3),
              kit("xlf3", "qf", "fb", "vdd", "vdd", "pfet_01v8_lvt", 4, 0.35),
              kit("xlf4", "qf", "fb", "vdd", "vdd", "pfet_01v8_lvt", 8, 0.35),
              "* fb and ref: the first inverters of the detector's input buffers"]
    lines += inverter("lfb", "qb", "fb", 0.75, 1.5) + inverter("lrf", "qr", "ref", 0.75, 1.5)
    lines += ["cqf qf 0 2f", "cqb qb 0 2f", "cqr qr 0 2f",
              "* refck, won and late: one controller input each"]
    lines += inverter("lrc", "qc", "refck", 0.42, 0.84)
    lines += inverter("lwn", "qw", "won", 0.42, 0.84)
    lines += inverter("lln", "ql", "late", 0.42, 0.84)
    lines += ["* win, div and the state bits: detector gating and controller flops with their routes",
              "cwin win 0 8f", "cdiv div 0 20f", "cs3 s3 0 20f", "cs2 s2 0 20f", "cs1 s1 0 20f", "cs0 s0 0 20f",
              "csel sel 0 5f"]
    return lines


def pwl(points):
    """PWL list text for alter: [ t v t v ... ]."""
    return "[ " + " ".join(f"{t:.5e} {v:g}" for t, v in points) + " ]"


class Run:
    """One transient of the deck: its settings and the file it writes."""

    def __init__(self, name, band, ratio, tstop, ref=((0, 0), (1, 0)), acq=((0, 0), (1, 0)), inject=True,
                 step=STEP_PS):
        self.name, self.band, self.ratio, self.tstop = name, band, ratio, tstop
        self.ref, self.acq, self.inject, self.step = ref, acq, inject, step

    def lines(self, vdd):
        r1, r0 = RATIOS[self.ratio]
        out = [f"alter vb{bit} dc = {vdd if (self.band >> bit) & 1 else 0}" for bit in range(4)]
        out += [f"alter vr1 dc = {r1 * vdd}", f"alter vr0 dc = {r0 * vdd}",
                f"alter @vrs[pwl] = {pwl(self.ref)}", f"alter @vacq[pwl] = {pwl(self.acq)}",
                f"alter vinj dc = {vdd if self.inject else 0}",
                f"tran {self.step}p {self.tstop:.4e} 0 {self.step}p",
                f"wrdata {self.name}.txt {' '.join(PROBES)}",
                "destroy all"]
        return out


def deck(corner, runs, title):
    lines = [f"* window bench: {title}", *corner.header, corner.netlist,
             (ROOT / "spice" / "ring.spice").read_text(), *circuit(corner)]
    # The sources start as PWL so that alter can rewrite them
    lines = [line.replace("vrs rs 0 0", "vrs rs 0 pwl(0 0 1 0)").replace("vacq aq 0 0", "vacq aq 0 pwl(0 0 1 0)")
             for line in lines]
    lines += [".option klu", ".control", "set num_threads=1", "option method=trap", "set wr_singlescale",
              "set wr_vecnames"]
    for run in runs:
        lines += run.lines(corner.vdd)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def execute(corner, runs, folder, title):
    """Write and run one deck of runs; return their waveforms by name."""
    for run in runs:
        (folder / f"{run.name}.txt").unlink(missing_ok=True)
    name = title.replace(" ", "_")
    (folder / f"{name}.sp").write_text(deck(corner, runs, title))
    started = time.time()
    spiceio.run_ngspice(f"{name}.sp", folder, log=f"{name}.log")
    print(f"  {title}: {len(runs)} runs in {time.time() - started:.0f} s", file=sys.stderr, flush=True)
    return {run.name: spiceio.read_wrdata(folder / f"{run.name}.txt", ["time", *PROBES]) for run in runs}


class Edges:
    """Half-supply edges of one run."""

    def __init__(self, data, vdd, name):
        t = data["time"]
        self.name = name

        def cross(probe, edge):
            return measure.crossings(t, data[probe], vdd / 2, edge)

        self.fb_rise, self.fb_fall = cross("v(fb)", "rise"), cross("v(fb)", "fall")
        self.n0_fall, self.n0_rise = cross("v(xring.n0)", "fall"), cross("v(xring.n0)", "rise")
        self.p1_rise = cross("v(p1)", "rise")
        self.nr_fall, self.nf_fall = cross("v(xring.nr)", "fall"), cross("v(xring.nf)", "fall")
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

    def level(self, probe, at):
        return float(np.interp(at, self.time, self.data[probe])) > self.vdd / 2


def free_periods(corner, folder):
    """Periods of the free ring at vmid in bands 0 and 15, inj_en held low."""
    periods = []
    runs = [Run(f"free_{band}", band, 8, 12 * 1.3e-9 * (1 + 1.5 * band / 15), inject=False, step=2 * STEP_PS)
            for band in (0, 15)]
    waves = execute(corner, runs, folder, "free ring")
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


def race_row(edges, w, natural):
    """The race in window w of a run with one reference pulse: times of ref, p1 and the nr fall,
    and won and late sampled at the next fb rise."""
    if w not in edges.windows or len(edges.ref_rise) != 1 or w + 1 >= len(edges.fb_rise):
        raise spiceio.SimulationError(f"{edges.name}: no window at fb edge {w} with one reference edge")
    opening = edges.p1_rise[np.argmin(np.abs(edges.p1_rise - edges.fb_rise[w]))]
    replica = window.following(edges.nr_fall, [opening - edges.period / 4])[0]
    if not replica < opening + edges.period / 2:
        replica = np.nan
    sample = edges.fb_rise[w + 1]
    return {"ref": edges.ref_rise[0], "p1": opening, "nr": replica, "n0": edges.n0_after[w],
            "won": edges.level("v(won)", sample), "late": edges.level("v(late)", sample)}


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

        # Find the bands that hold 600 and 800 MHz at vmid
        period_0, period_15 = free_periods(corner, folder)
        bands = {6: target_band(period_0, period_15, 600e6), 8: target_band(period_0, period_15, 800e6)}
        print(f"  free ring at vmid: band 0 {1e-6 / period_0:.0f} MHz, band 15 {1e-6 / period_15:.0f} MHz; "
              f"target bands {bands[6]} (N = 6) and {bands[8]} (N = 8)", file=sys.stderr, flush=True)
        estimate = {0: period_0, 15: period_15}
        configs = [(0, 6), (15, 8), (bands[6], 6), (bands[8], 8)]

        def guess(band):
            return estimate.get(band, period_0 + (period_15 - period_0) * band / 15)

        # Run each band with the reference low for one window, then held high, then with acq high
        runs = []
        for band, ratio in configs:
            period = guess(band)
            first = first_window(ratio)
            ref_at = START_NS * 1e-9 + (first + ratio / 2) * period
            acq_at = ref_at + ratio * period
            runs.append(Run(f"window_{band}_{ratio}", band, ratio, START_NS * 1e-9 + (first + 2 * ratio + 2.5) * period,
                            ref=tuple([(0, 0)] + ramp(ref_at, 0, vdd)), acq=((0, 0), (acq_at, 0), (acq_at + 50e-12, vdd)),
                            step=WINDOW_STEP_PS))
        waves = execute(corner, runs, folder, "windows")

        narrow, wide, buffer_delays = [], [], []
        narrow_at = {}
        for band, ratio in configs:
            edges = Edges(waves[f"window_{band}_{ratio}"], vdd, f"window_{band}_{ratio}")
            ref_at = START_NS * 1e-9 + (first_window(ratio) + ratio / 2) * guess(band)
            if len(edges.ref_rise) != 1:
                raise spiceio.SimulationError(f"band {band}, N = {ratio}: {len(edges.ref_rise)} reference edges, need 1")
            buffer_delays.append(edges.ref_rise[0] - ref_at)
            first = first_window(ratio)
            missing = [w for w in (first, first + ratio, first + 2 * ratio) if w not in edges.windows]
            if missing:
                raise spiceio.SimulationError(f"band {band}, N = {ratio}: no window at fb edge(s) {missing}, "
                                              f"windows at {edges.windows}")
            delay = edges.n0_after[first] - edges.fb_rise[first]
            natural = edges.fb_rise[[first + ratio, first + 2 * ratio]] + delay
            lead = window.lead_pct(natural, edges.n0_after[[first + ratio, first + 2 * ratio]], edges.period)
            narrow.append(lead[0])
            wide.append(lead[1])
            narrow_at[band, ratio] = lead[0]
            print(f"  band {band:2d} N = {ratio}: T {edges.period * 1e12:.1f} ps, fb to n0 {delay * 1e12:.1f} ps, "
                  f"W {lead[0]:.2f}%, with acq {lead[1]:.2f}%", file=sys.stderr, flush=True)
        print(f"w_narrow_min_pct = {min(narrow):.3f}")
        print(f"w_narrow_max_pct = {max(narrow):.3f}")
        print(f"w_acq_min_pct = {min(wide):.3f}", flush=True)

        # Run the N = 8 target band with the reference low, and with its edges in closed windows
        band, ratio = bands[8], 8
        period = guess(band)
        first = first_window(ratio)
        tstop = START_NS * 1e-9 + (first + 2 * ratio + 2.5) * period
        waves = execute(corner, [Run("quiet", band, ratio, tstop)], folder, "quiet")
        quiet = Edges(waves["quiet"], vdd, "quiet")
        windows = [w for w in quiet.windows if w >= first]
        shift, where = window.natural_shift(
            {"fb rise": quiet.fb_rise, "fb fall": quiet.fb_fall, "n0 fall": quiet.n0_fall, "n0 rise": quiet.n0_rise},
            quiet.fb_rise, windows)
        delay = float(np.mean([quiet.n0_after[w] - quiet.fb_rise[w] for w in windows]))
        print(f"  band {band} N = {ratio}: natural shift {shift * 1e12:+.3f} ps at the {where[1]} of cycle "
              f"{where[2] - where[0]:+d} from the window", file=sys.stderr, flush=True)

        points = [(0, 0)]
        for w in windows:
            rise = quiet.fb_rise[w] + 0.45 * quiet.period
            points += ramp(rise, 0, vdd) + ramp(rise + ratio * quiet.period / 2, vdd, 0)
        waves = execute(corner, [Run("kick", band, ratio, tstop, ref=tuple(points))], folder, "kick")
        kick = Edges(waves["kick"], vdd, "kick")
        moves = [window.largest_move(a, b, kick.ref_rise[0]) for a, b in
                 ((quiet.fb_rise, kick.fb_rise), (quiet.fb_fall, kick.fb_fall))]
        worst = max(moves, key=abs)
        print(f"  band {band} N = {ratio}: reference kick {worst * 1e12:+.3f} ps", file=sys.stderr, flush=True)
        replica = float(np.mean([quiet.nf_fall[np.searchsorted(quiet.nf_fall, quiet.fb_rise[w])] - quiet.n0_after[w]
                                 for w in windows]))
        print(f"ref_kick_ps = {abs(worst) * 1e12:.3f}")
        print(f"nf_offset_ps = {replica * 1e12:.2f}")
        print(f"natural_shift_ps = {abs(shift) * 1e12:.3f}", flush=True)

        # Race the reference against fb in the first window at N = 6, one fresh start a skew, so that no
        # earlier win moves the ring under the next pulse
        buffer_delay = float(np.median(buffer_delays))
        race_window = RACE_WINDOW
        tstop = quiet.fb_rise[race_window + 2] + 0.2 * quiet.period

        # Take the natural edge of the race window from a run at the race's ratio with the reference low
        waves = execute(corner, [Run("race_quiet", band, 6, tstop)], folder, "race quiet")
        race_quiet = Edges(waves["race_quiet"], vdd, "race_quiet")
        natural = race_quiet.n0_after[race_window]

        def race(name, skews):
            runs = [Run(f"{name}_{k}", band, 6, tstop,
                        ref=tuple([(0, 0)] + ramp(natural + skew - buffer_delay, 0, vdd)), step=RACE_STEP_PS)
                    for k, skew in enumerate(skews)]
            waves = execute(corner, runs, folder, f"{name} race")
            return [race_row(Edges(waves[run.name], vdd, run.name), race_window, natural) for run in runs]

        def advance(rows):
            return np.array([natural - row["n0"] for row in rows])

        # Sweep the reference from before the window opens to past the natural edge
        coarse_skews = np.arange(*COARSE_SPAN_PS) * 1e-12
        coarse = race("coarse", coarse_skews)
        coarse_won = np.array([row["won"] for row in coarse])
        print("  coarse race, reference at the mux against the natural n0 edge: " + ", ".join(
            f"{x * 1e12:+.0f} ps n0 {a * 1e12:+.1f} won {int(row['won'])} late {int(row['late'])}"
            for x, a, row in zip(coarse_skews, advance(coarse), coarse)), file=sys.stderr, flush=True)
        change = np.flatnonzero(coarse_won[:-1] != coarse_won[1:])
        if len(change) != 1 or not coarse_won[change[0]]:
            raise RaceError(f"won changes {len(change)} times in the coarse race, need one fall")

        # Refine between the two skews that bracket the fall of won
        low, high = coarse_skews[change[0]], coarse_skews[change[0] + 1]
        fine_skews = low + (high - low) * np.arange(1, FINE_POINTS + 1) / (FINE_POINTS + 1)
        fine = race("fine", fine_skews)
        skews = np.r_[low, fine_skews, high]
        rows = [coarse[change[0]], *fine, coarse[change[0] + 1]]
        advances = advance(rows)
        print("  fine race: " + ", ".join(f"{x * 1e12:+.1f} ps n0 {a * 1e12:+.2f} won {int(row['won'])}"
                                          for x, a, row in zip(skews, advances, rows)), file=sys.stderr, flush=True)
        try:
            won_flip = window.flip_point(skews, np.array([row["won"] for row in rows]))
        except ValueError as error:
            raise RaceError(f"won: {error}") from error

        # Read n0's advance over its natural edge where won falls
        won_tie = float(np.interp(won_flip, skews, advances))
        print(f"  won falls with the reference {won_flip * 1e12:+.1f} ps from the natural n0 edge, where it "
              f"advances n0 by {won_tie * 1e12:+.2f} ps", file=sys.stderr, flush=True)
        print(f"won_tie_ps = {won_tie * 1e12:.2f}")

        # Refine between the two skews that bracket the fall of late
        late = np.array([row["late"] for row in coarse])
        falls = np.flatnonzero(late[:-1] != late[1:])
        if len(falls) != 1 or not late[falls[0]]:
            print(f"  late: changes {len(falls)} times in the coarse race, need one fall", file=sys.stderr, flush=True)
        else:
            k = falls[0]
            low, high = coarse_skews[k], coarse_skews[k + 1]
            late_skews = low + (high - low) * np.arange(1, FINE_POINTS + 1) / (FINE_POINTS + 1)
            late_fine = race("late", late_skews)
            skews = np.r_[low, late_skews, high]
            rows = [coarse[k], *late_fine, coarse[k + 1]]
            advances = advance(rows)
            print("  late race: " + ", ".join(f"{x * 1e12:+.1f} ps n0 {a * 1e12:+.2f} late {int(row['late'])}"
                                              for x, a, row in zip(skews, advances, rows)), file=sys.stderr, flush=True)
            try:
                late_flip = window.flip_point(skews, np.array([row["late"] for row in rows]))
            except ValueError as error:
                print(f"  late: {error}", file=sys.stderr, flush=True)
            else:
                # Give the threshold as a share of the race band's period and against that band's W
                threshold = float(np.interp(late_flip, skews, advances))
                share = 100 * threshold / race_quiet.period
                margin = narrow_at[band, 8] - share
                print(f"  late falls at {threshold * 1e12:.1f} ps of advance, {share:.2f}% of T "
                      f"({race_quiet.period * 1e12:.1f} ps); W of this band {narrow_at[band, 8]:.2f}%, "
                      f"least W {min(narrow):.2f}%", file=sys.stderr, flush=True)
                print(f"late_advance_ps = {threshold * 1e12:.1f}")
                print(f"late_advance_pct = {share:.3f}")
                print(f"late_margin_pct = {margin:.3f}")
    except RaceError as error:
        # Leave won_tie_ps unprinted, so that its row fails as unmeasured
        print(f"window: won tie not measured: {error}", file=sys.stderr)
    except (spiceio.SimulationError, ValueError, OSError, KeyError) as error:
        print(f"window: {error}", file=sys.stderr)
        return 1

    print(f"window bench took {time.time() - started:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
