"""Top level on the drawn ring."""

import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from ledam import clockdeck, loopdeck
from ledam.loopdeck import RATIO_CODES, REF_PERIOD, TOP, TOP_PORTS, bits
from ledam.measure import crossings, lock_error_ps, static_errors
from ledam.spiceio import SimulationError, read_wrdata, run_ngspice

REF_EDGE = 100e-12
LOAD = 200e-15
CONTROL_OHMS = 500
FIRST_REF = 2e-9
ENABLE_DELAY = 0.5e-9
WORKERS = 2

# Free-run step, settling and counted fb periods
FREE_STEPS = 50
SETTLE = 10e-9
COUNTED = 24
BAND_PERIODS = 6
MIDDLE_BAND = 7
TOLERANCE = 3e-3
VLOW, VHIGH = 0.4, 1.3

# Closed loop as the controller leaves it after FREQ
LOOP_TIME = 1e-6
ACQ_TIME = 300e-9
GATE_TIME = 340e-9
LOOP_STEPS = 50
TAIL = 300e-9
TRIM = 8
CP_GAIN = 11

FREE_VECTORS = ("v(xdut.fb)", "v(xdut.n0d)", "v(xdut.nfd)", "v(xdut.xring.n0)", "v(xdut.xring.nf)",
                "v(xdut.vmid)")
SENSE_NETS = ("xmux_n0s", "xmux_nfb", "xmux_n0q", "xmux_nfq")
LOOP_VECTORS = ("v(out)", "v(xdut.ref)", "v(xdut.vctrl)", "v(xdut.fb)", "v(xdut.n0d)",
                "v(xdut.nfd)")


class Corner(clockdeck.Corner):
    """The corner's files, with the mux's inner sense nets that its ring netlist names."""

    def __init__(self, bench, environ=None):
        super().__init__(environ, bench)
        text = self.netlist.read_text()
        self.sense_nets = [name for name in SENSE_NETS if f" {name} " in text]


def control(name, vdd, level=0, t_high=None, t_low=None):
    """A control input through 500 ohm, as from a standard cell."""
    return loopdeck.control(name, level, vdd, t_high, t_low, resistance=CONTROL_OHMS)


def deck(corner, n, band, vctrl, t_stop, *, loop=False, trim=TRIM, cp_gain=CP_GAIN,
         steps=FREE_STEPS, vectors=FREE_VECTORS, output="run.txt", title=None):
    """Whole ledam top level with the corner's ring, the reference at 100 MHz from 50 ohm.

    Free (`loop` false): inj_en and cp_en low, vctrl held by an ideal source at `vctrl`, or
    buffered from vmid when `vctrl` is "vmid". Loop: vctrl starts at `vctrl`, inj_en and cp_en
    rise with ring_en, acq falls at 300 ns and gate_en rises at 340 ns.
    """
    if n not in RATIO_CODES:
        raise ValueError(f"ratio N must be 6, 7 or 8, not {n}")
    vdd = corner.vdd
    t_start = FIRST_REF + ENABLE_DELAY
    title = title or f"Ledam on the drawn ring, N = {n}, band {band}, vctrl {vctrl}"
    lines = [f"* {title}", f'.include "{corner.header}"', f'.include "{corner.netlist}"',
             f'.include "{TOP}"', "", f"vanalog vdd 0 {vdd:g}"]

    # Drive the reference from 50 ohm
    high = REF_PERIOD / 2 - REF_EDGE
    lines += [f"vref ref_src 0 pulse(0 {vdd:g} {FIRST_REF - REF_EDGE / 2:.6e} {REF_EDGE:.3e} "
              f"{REF_EDGE:.3e} {high:.6e} {REF_PERIOD:.3e})", "rref ref_src ref_in 50"]

    # Drive the enables
    lines += control("bias_en", vdd, 1)
    for name in ("ring_en", "cnt_rst_n"):
        lines += control(name, vdd, t_high=t_start)
    for name in ("inj_en", "cp_en"):
        lines += control(name, vdd, t_high=t_start) if loop else control(name, vdd, 0)
    if loop:
        lines += control("acq", vdd, t_low=ACQ_TIME) + control("gate_en", vdd, t_high=GATE_TIME)
    else:
        lines += control("acq", vdd, 0) + control("gate_en", vdd, 1)
    for name in ("preset", "trickle", "pump_up", "pump_dn"):
        lines += control(name, vdd, 0)

    # Set the codes
    codes = {"ratio": bits("ratio", RATIO_CODES[n], 2), "band": bits("band", band, 4),
             "trim": bits("trim", trim, 4), "cp_gain": bits("cp_gain", cp_gain, 5)}
    for prefix, levels in codes.items():
        for index, level in enumerate(levels):
            lines += control(f"{prefix}{len(levels) - 1 - index}", vdd, level)

    # Load the top level with 200 fF
    lines += [f"cload out 0 {LOAD:.3e}", "xdut " + " ".join(TOP_PORTS) + " vdd 0 ledam"]

    # Hold or start vctrl
    if loop:
        lines.append(f".ic v(xdut.vctrl)={vctrl:.6f}")
    elif vctrl == "vmid":
        lines.append("evctrl xdut.vctrl 0 xdut.vmid 0 1")
    else:
        lines.append(f"vvctrl xdut.vctrl 0 {vctrl:.6f}")

    t_max = REF_PERIOD / n / steps
    lines += [".option method=trap klu", ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", f"tran {t_max:.4e} {t_stop:.6e} 0 {t_max:.4e}",
              f"wrdata {output} " + " ".join(vectors), ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    started = time.time()
    run_ngspice("run.sp", folder, log="run.log")
    return time.time() - started


def run_all(jobs):
    """Run (folder, deck) pairs two at a time."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(lambda job: simulate(*job), jobs))


def falls(data, name, vdd):
    return crossings(data["time"], data[name], vdd / 2, "fall")


class Free:
    """Free runs of the top level at one corner, each in its own folder."""

    def __init__(self, corner):
        self.corner = corner
        self.vdd = corner.vdd
        self.t_start = FIRST_REF + ENABLE_DELAY
        self.vectors = FREE_VECTORS + tuple(f"v(xdut.xring.{net})" for net in corner.sense_nets)
        self.bands = {}
        self.vmid = None

    def runs(self, jobs, t_stop, settle, periods):
        """Run (name, n, band, vctrl) jobs and fit each one's frequency to its settled fb edges."""
        decks = [(self.corner.folder / name, deck(self.corner, n, band, vctrl, t_stop, vectors=self.vectors))
                 for name, n, band, vctrl in jobs]
        seconds = run_all(decks)
        results = []
        for (name, n, band, vctrl), (folder, _), spent in zip(jobs, decks, seconds):
            data = read_wrdata(folder / "run.txt", ("time",) + self.vectors)
            edges = falls(data, "v(xdut.fb)", self.vdd)
            fitted = edges[edges > self.t_start + settle][:periods + 1]
            if len(fitted) < periods + 1:
                raise SimulationError(f"{folder}: only {len(fitted)} settled fb edges, the ring does not "
                                      f"run at band {band}, vctrl {vctrl}")
            frequency = 1 / float(np.polyfit(np.arange(len(fitted)), fitted, 1)[0])
            if self.vmid is None:
                self.vmid = float(np.median(data["v(xdut.vmid)"][data["time"] > self.t_start]))
            results.append({"name": name, "n": n, "band": band, "vctrl": vctrl, "frequency": frequency,
                            "fb": fitted, "data": data})
            print(f"  {name}: band {band}, vctrl {vctrl if isinstance(vctrl, str) else f'{vctrl:.4f} V'}, "
                  f"{frequency / 1e6:.2f} MHz ({spent:.0f} s)", flush=True)
        return results

    def measure_bands(self, bands, slowest):
        """Frequency of each band at vmid."""
        bands = [band for band in dict.fromkeys(bands) if 0 <= band <= 15 and band not in self.bands]
        if not bands:
            return
        t_stop = self.t_start + 3e-9 + (BAND_PERIODS + 3) / slowest
        jobs = [(f"band_{band}", 8, band, "vmid") for band in bands]
        for result in self.runs(jobs, t_stop, 3e-9, BAND_PERIODS):
            self.bands[result["band"]] = result["frequency"]

    def band(self, target):
        """The controller's band: the slowest band at or above the target at vmid, or the next
        slower one where that lies nearer, and an end band beyond the bank."""
        self.measure_bands([0, MIDDLE_BAND], 250e6)
        if self.bands[0] < target:
            return 0

        # Predict from a law 1/f linear in the code, then walk to the bracket
        slope = (1 / self.bands[MIDDLE_BAND] - 1 / self.bands[0]) / MIDDLE_BAND
        guess = int(np.clip(np.floor((1 / target - 1 / self.bands[0]) / slope), 0, 14))
        for _ in range(8):
            self.measure_bands([guess, guess + 1], 0.85 * min(self.bands.values()))
            if self.bands[guess] < target:
                guess -= 1
            elif self.bands[guess + 1] >= target:
                if guess + 1 == 15:
                    return 15
                guess += 1
            else:
                break
        else:
            raise SimulationError(f"band search for {target / 1e6:.0f} MHz does not settle")
        above, below = self.bands[guess], self.bands[guess + 1]
        return guess + 1 if above - target > target - below else guess


def sense_runs(free, targets):
    """vctrl search at each ratio's band, two ratios at a time, ending on runs within 0.3%."""
    t_stop = free.t_start + SETTLE + (COUNTED + 3) * REF_PERIOD / min(targets) * 1.05
    state = {}
    for n, band in targets.items():
        target = n / REF_PERIOD
        f_vmid = free.bands[band]
        guess = free.vmid + (target - f_vmid) / (f_vmid * 1.2)
        state[n] = {"band": band, "target": target, "points": [(free.vmid, f_vmid)], "vctrl": guess,
                    "done": None}
    for step in range(6):
        pending = [n for n in state if state[n]["done"] is None]
        if not pending:
            break
        jobs = []
        for n in pending:
            vctrl = state[n]["vctrl"]
            if not VLOW <= vctrl <= VHIGH:
                raise SimulationError(f"N = {n}: band {state[n]['band']} needs vctrl {vctrl:.3f} V, "
                                      f"outside {VLOW} to {VHIGH} V")
            jobs.append((f"sense_n{n}_{step}", n, state[n]["band"], vctrl))
        for result in free.runs(jobs, t_stop, SETTLE, COUNTED):
            entry = state[result["n"]]
            entry["points"].append((result["vctrl"], result["frequency"]))
            if abs(result["frequency"] / entry["target"] - 1) < TOLERANCE:
                entry["done"] = result
                continue
            (v1, f1), (v2, f2) = entry["points"][-2:]
            if f2 == f1:
                raise SimulationError(f"N = {result['n']}: the ring does not move with vctrl")
            entry["vctrl"] = v2 + (entry["target"] - f2) * (v2 - v1) / (f2 - f1)
    missing = [n for n in state if state[n]["done"] is None]
    if missing:
        raise SimulationError(f"vctrl search did not reach the target for N = {missing}")
    return {n: state[n]["done"] for n in state}


def per_fb(result, name, vdd):
    """Falling edges of a node in each counted fb period (fall to fall)."""
    fb = result["fb"]
    edges = falls(result["data"], name, vdd)
    return np.histogram(edges, bins=fb)[0]


def swing(result, name):
    data = result["data"]
    settled = data["time"] > result["fb"][0]
    return float(np.min(data[name][settled])), float(np.max(data[name][settled]))


def sense_main():
    started = time.time()
    corner = Corner("sense bench")
    free = Free(corner)
    print(f"sense bench at {corner.corner}, vdd {corner.vdd} V", flush=True)

    # Choose each ratio's band at vmid
    print("measuring the bands at vmid", flush=True)
    targets = {}
    for n in (6, 7, 8):
        targets[n] = free.band(n / REF_PERIOD)
    print(f"  vmid {free.vmid:.4f} V; bands " + ", ".join(f"{targets[n]} at N = {n}" for n in targets),
          flush=True)

    # Set vctrl for each target and count the detector's edges
    print("setting vctrl for each target and counting n0d and nfd falls per fb fall", flush=True)
    results = sense_runs(free, targets)
    figures = {}
    worst = []
    for n, result in sorted(results.items()):
        print(f"  ratio {n}: band {result['band']}, vctrl {result['vctrl']:.4f} V, "
              f"{result['frequency'] / 1e6:.2f} MHz, {len(result['fb']) - 1} fb periods", flush=True)
        for node in ("n0d", "nfd"):
            counts = per_fb(result, f"v(xdut.{node})", corner.vdd)
            figures[f"{node}_per_fb_min_n{n}"] = int(counts.min())
            figures[f"{node}_per_fb_max_n{n}"] = int(counts.max())
            worst.append(counts)
            print(f"    {node} falls per fb period: " + "".join(str(count) for count in counts),
                  flush=True)
        names = ["xring.n0", "xring.nf"] + [f"xring.{net}" for net in corner.sense_nets] + ["n0d", "nfd"]
        print("    swing (V): " + ", ".join(
            "{} {:.2f} to {:.2f}".format(name.split(".")[-1], *swing(result, f"v(xdut.{name})"))
            for name in names), flush=True)
        figures[f"vctrl_n{n}"] = result["vctrl"]
        figures[f"band_n{n}"] = result["band"]
    counts = np.concatenate(worst)
    figures["edges_per_fb_min"] = int(counts.min())
    figures["edges_per_fb_max"] = int(counts.max())
    print(f"sense bench: {time.time() - started:.0f} s", flush=True)
    return figures


def loop_main():
    started = time.time()
    corner = Corner("loop_drawn bench")
    free = Free(corner)
    n = 8
    target = n / REF_PERIOD
    print(f"loop_drawn bench at {corner.corner}, vdd {corner.vdd} V, N = {n}", flush=True)

    # Preset band and vctrl as FREQ leaves them
    print("measuring the bands at vmid", flush=True)
    band = free.band(target)
    print(f"  vmid {free.vmid:.4f} V; band {band}", flush=True)
    print("setting vctrl for the target", flush=True)
    preset = sense_runs(free, {n: band})[n]
    vctrl = preset["vctrl"]
    for node in ("n0d", "nfd"):
        counts = per_fb(preset, f"v(xdut.{node})", corner.vdd)
        print(f"  free ring, {node} falls per fb period: " + "".join(str(count) for count in counts),
              flush=True)

    # Close the loop from the preset
    print(f"closed loop from vctrl {vctrl:.4f} V, trim {TRIM}, cp_gain {CP_GAIN}, "
          f"{LOOP_TIME * 1e6:g} us", flush=True)
    folder = corner.folder / "loop"
    spent = simulate(folder, deck(corner, n, band, vctrl, LOOP_TIME, loop=True, steps=LOOP_STEPS,
                                  vectors=LOOP_VECTORS, title=f"Ledam loop on the drawn ring, N = {n}, "
                                  f"band {band}, vctrl from {vctrl:.4f} V"))
    print(f"  loop: {spent:.0f} s", flush=True)
    data = read_wrdata(folder / "run.txt", ("time",) + LOOP_VECTORS)
    figures = loop_figures(data, n, corner.vdd)
    figures.update({"band": band, "vctrl_preset_v": vctrl,
                    "free_mhz": preset["frequency"] / 1e6, "wall_s": time.time() - started})
    return figures


def loop_figures(data, n, vdd):
    """Output edges per reference cycle over the last 300 ns, vctrl at the end and, where every
    cycle holds N edges, the static error."""
    t = data["time"]
    out = crossings(t, data["v(out)"], vdd / 2, "rise")
    refs = crossings(t, data["v(xdut.ref)"], vdd / 2, "rise")
    tail = t[-1] - TAIL
    out, refs = out[out > tail - REF_PERIOD], refs[refs > tail]
    if len(refs) < TAIL / REF_PERIOD - 1 or len(out) < 2:
        raise SimulationError(f"only {len(refs)} reference and {len(out)} output edges in the last "
                              f"{TAIL * 1e9:.0f} ns")
    errors, counts = static_errors(out, refs, n)
    print("edges per reference cycle, last 300 ns: " + " ".join(str(count) for count in counts),
          flush=True)
    print(f"vctrl from {data['v(xdut.vctrl)'][0]:.4f} V to {data['v(xdut.vctrl)'][-1]:.4f} V",
          flush=True)
    figures = {"edges_min": int(counts.min()), "edges_max": int(counts.max()),
               "vctrl_end_v": float(data["v(xdut.vctrl)"][-1]),
               "vctrl_drift_mv": 1e3 * float(np.ptp(data["v(xdut.vctrl)"][t > tail]))}
    if np.all(counts == n):
        figures["lock_error_ps"] = lock_error_ps(out, refs, n)
    else:
        print("no lock: the static error is not measured", flush=True)
    return figures


if __name__ == "__main__":
    benches = {"sense": sense_main, "loop": loop_main}
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        raise SystemExit(f"usage: python -m ledam.drawnbench {' | '.join(benches)}")
    clockdeck.command(benches[sys.argv[1]], f"{sys.argv[1]} bench")
