"""Transistor loop testbench."""

import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

from ledam import blockbench
from ledam.loopdeck import BLOCKS, REF_PERIOD, ROOT, VECTORS, loop_deck
from ledam.measure import crossings, lock_error_ps, spur_dbc, static_errors, supply_power_mw
from ledam.spiceio import SimulationError, read_wrdata, run_ngspice

N = 8
PHASE_ERROR_PS = 40.0
LAG_TARGET_PS = 10.0
G_TARGET = 0.215
CYCLES = 40
ACQ_CYCLES = 15
WINDOWS = 16
STEPS_PER_CYCLE = 200
T_FREE = 5e-9
FREE_TOLERANCE_PS = 2.0


def corner():
    """Corner files and settings that signoff passes in the environment."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"loop bench: {', '.join(missing)} not set (run it through signoff)")
    setting = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(setting[name]).is_file():
            raise SimulationError(f"loop bench: {name} {setting[name]} does not exist")
    return setting


class Bench:
    """One corner's runs, each in its own folder under the bench's folder."""

    def __init__(self, setting):
        self.header = Path(setting["SIGNOFF_HEADER"])
        self.netlist = Path(setting["SIGNOFF_NETLIST"])
        self.folder = Path(setting["SIGNOFF_DIR"])
        self.corner = setting["SIGNOFF_CORNER"]
        self.vdd = float(setting["SIGNOFF_VDD"])
        self.netlists = [self.netlist, ROOT / "spice" / "ring.spice"]

    def simulate(self, name, deck, output="loop.txt", vectors=("time",) + VECTORS):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(deck)
        started = time.time()
        run_ngspice("run.sp", folder, log="run.log")
        print(f"  {name}: {time.time() - started:.0f} s")
        return read_wrdata(folder / output, vectors)

    def deck(self, **settings):
        return loop_deck(N, settings.pop("phase_error_ps", 0.0), settings.pop("t_start", T_FREE),
                         transistor=BLOCKS, netlists=self.netlists, header=self.header,
                         vdd=self.vdd, steps_per_cycle=settings.pop("steps", STEPS_PER_CYCLE),
                         **settings)

    # Free-running ring in the whole top, injection and pump off
    def free_run(self, name, band, vctrl, cycles=3, steps=50):
        data = self.simulate(name, self.deck(band=band, vctrl=vctrl, cycles=cycles,
                                             inj_en=False, cp_en=False, acq_cycles=0,
                                             steps=steps))
        rises = crossings(data["time"], data["v(xdut.fb)"], self.vdd / 2, "rise")
        rises = rises[rises > T_FREE]
        if len(rises) < N + 4:
            raise SimulationError(f"{self.folder / name}: only {len(rises)} fb edges, "
                                  f"the ring does not run at band {band}, vctrl {vctrl:.3f} V")

        # Fit the period through the edges after the first two
        index = np.arange(2, len(rises))
        period = float(np.polyfit(index, rises[2:], 1)[0])
        refs = crossings(data["time"], data["v(xdut.ref)"], self.vdd / 2, "rise")
        return {"frequency": 1 / period, "nth": rises[N - 1] - T_FREE, "refs": refs}


def choose_band(bench, target, vmid):
    """Band whose frequency at vmid is nearest the target, by a binary search and its neighbour."""
    measured = {}

    def frequency(band):
        if band not in measured:
            measured[band] = bench.free_run(f"band_{band}", band, vmid)["frequency"]
            print(f"  band {band}: {measured[band] / 1e6:.1f} MHz at vctrl {vmid} V")
        return measured[band]

    # Search the bank, code 0 fastest
    low, high = 0, 15
    while low < high:
        middle = (low + high) // 2
        if frequency(middle) > target:
            low = middle + 1
        else:
            high = middle
    candidates = [band for band in (low - 1, low) if 0 <= band <= 15]
    band = min(candidates, key=lambda code: abs(frequency(code) - target))
    return band, measured


def tune(bench, band, target, vmid, vlow=0.45, vhigh=1.25):
    """vctrl that gives the target frequency at the band, and K_rel there, by secant steps."""
    points = [(vmid, bench.free_run(f"band_{band}", band, vmid)["frequency"])]
    vctrl = vmid + 0.1 if points[0][1] < target else vmid - 0.1
    for step in range(6):
        frequency = bench.free_run(f"tune_{step}", band, vctrl)["frequency"]
        points.append((vctrl, frequency))
        print(f"  vctrl {vctrl:.4f} V: {frequency / 1e6:.2f} MHz")
        (v1, f1), (v2, f2) = points[-2], points[-1]
        if f2 == f1:
            raise SimulationError(f"ring frequency does not move with vctrl at band {band}")
        slope = (f2 - f1) / (v2 - v1)
        if abs(f2 / target - 1) < 2e-4:
            return v2, slope / f2
        vctrl = v2 + (target - f2) / slope
        if not vlow <= vctrl <= vhigh:
            raise SimulationError(f"band {band} needs vctrl {vctrl:.3f} V for "
                                  f"{target / 1e6:.1f} MHz, outside {vlow} to {vhigh} V")
    raise SimulationError(f"vctrl search at band {band} did not reach {target / 1e6:.1f} MHz")


def windows(data, refs, t_start, signal):
    """Sampler level after each window, read half a reference period after each edge."""
    samples = refs[refs > t_start] + REF_PERIOD / 2
    samples = samples[samples < data["time"][-1]]
    if len(samples) < WINDOWS:
        raise SimulationError(f"only {len(samples)} windows in the run")
    return np.interp(samples, data["time"], data[signal]) > bench_level(data)


def bench_level(data):
    return 0.5 * float(np.max(data["v(xdut.ref)"]))


def main():
    started = time.time()
    setting = corner()
    bench = Bench(setting)
    print(f"loop bench at {bench.corner}, vdd {bench.vdd} V, N = {N}")

    # Measure the blocks at this corner
    print("measuring the pump, the loop capacitor and the detector")
    blocks = blockbench.measure(bench)
    vmid = blocks["vmid"]
    print(f"  vmid {vmid:.4f} V, I_unit {blocks['i_unit'] * 1e6:.3f} uA, "
          f"C_loop {blocks['c_loop'] * 1e12:.4f} pF")

    # Preset band and vctrl from the ring's tuning
    # The ring starts slow by the phase error, so that the loop settles from it.
    print("measuring the ring's tuning")
    error = PHASE_ERROR_PS * 1e-12
    target = N / (REF_PERIOD + error)
    band, bands = choose_band(bench, N / REF_PERIOD, vmid)
    if not min(bands.values()) <= N / REF_PERIOD <= max(bands.values()) * 1.2:
        raise SimulationError(f"no band reaches {N / REF_PERIOD / 1e6:.0f} MHz at {bench.corner}")
    vctrl, k_rel = tune(bench, band, target, vmid)
    print(f"  band {band}, vctrl {vctrl:.4f} V, K_rel {k_rel:.3f} /V")

    # Preset the pump gain and the trim
    i_cp = G_TARGET * blocks["c_loop"] / (REF_PERIOD * k_rel)
    cp_gain = int(np.clip(round(i_cp / blocks["i_unit"] - 16), 0, 31))
    g = REF_PERIOD * k_rel * blocks["i_unit"] * (16 + cp_gain) / blocks["c_loop"]
    trim = blockbench.trim_for(blocks["lag_ps"], LAG_TARGET_PS)
    print(f"  cp_gain {cp_gain} (I_cp {i_cp * 1e6:.1f} uA wanted, g {g:.3f}), trim {trim} "
          f"(lag {blocks['lag_ps'][trim]:.1f} ps)")

    # Align the start so that the Nth edge falls on a reference edge
    free = bench.free_run("align", band, vctrl, cycles=4, steps=STEPS_PER_CYCLE)
    free_error = N / free["frequency"] - REF_PERIOD
    print(f"  free ring static error {free_error * 1e12:+.2f} ps, "
          f"Nth fb edge {free['nth'] * 1e9:.4f} ns after start")
    later = free["refs"][free["refs"] - free["nth"] >= T_FREE]
    if len(later) == 0:
        raise SimulationError("no reference edge after the free run's start")
    t_start = float(later[0] - free["nth"])

    # Run the loop from the phase error
    print(f"closed loop from {t_start * 1e9:.4f} ns, {CYCLES} reference cycles")
    data = bench.simulate("lock", bench.deck(phase_error_ps=PHASE_ERROR_PS, t_start=t_start,
                                             band=band, trim=trim, cp_gain=cp_gain, vctrl=vctrl,
                                             cycles=CYCLES, acq_cycles=ACQ_CYCLES))
    t = data["time"]
    level = bench.vdd / 2
    out = crossings(t, data["v(out)"], level, "fall")
    refs = crossings(t, data["v(xdut.ref)"], level, "rise")
    errors, counts = static_errors(out, refs, N)
    won = windows(data, refs, t_start, "v(won)")
    late = windows(data, refs, t_start, "v(late)")

    # Take power over the last 10 reference cycles
    power = supply_power_mw(t, data["i(vanalog)"], bench.vdd, t[-1] - 10 * REF_PERIOD, t[-1])

    # Report
    print("static error per reference cycle, ps:")
    for start in range(0, len(errors), 10):
        print("  " + " ".join(f"{1e12 * value:+7.1f}" for value in errors[start:start + 10]))
    print("won per window: " + "".join(str(int(bit)) for bit in won))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {
        "lock_error_ps": lock_error_ps(out, refs, N),
        "spur_dbc": spur_dbc(out, refs, N),
        "power_mw": power,
        "won_windows": int(np.sum(won[-WINDOWS:])),
        "late_windows": int(np.sum(late[-WINDOWS:])),
        "band": band,
        "vctrl_preset_v": vctrl,
        "k_rel_per_v": k_rel,
        "cp_gain": cp_gain,
        "loop_gain": g,
        "trim": trim,
        "cpu_s": usage.ru_utime + usage.ru_stime,
        "wall_s": time.time() - started,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
