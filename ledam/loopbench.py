"""Transistor loop testbench."""

import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ledam import blockbench
from ledam.loopdeck import BLOCKS, REF_EDGE, REF_PERIOD, ROOT, VECTORS, loop_deck
from ledam.measure import crossings, lock_error_ps, spur_dbc, static_errors, supply_power_mw
from ledam.spiceio import SimulationError, read_wrdata, run_ngspice

# The ratio is 8 in sign-off; LEDAM_LOOP_RATIO runs 6 or 7 by hand
N = int(os.environ.get("LEDAM_LOOP_RATIO", "8"))
if N not in (6, 7, 8):
    raise SystemExit(f"loop bench: LEDAM_LOOP_RATIO {N} is not 6, 7 or 8")
PHASE_ERROR_PS = 40.0
# Trim code of the injection runs (the detector's centre, where its fixed bank equals the trim
# bank), and the step a code moves the detector's balance (the pd_gain bench at tt, 1.9 ps; the
# bench keeps the code whose moved balance lies nearest the won flip, the tie of n0 with nf)
TRIM_CENTRE = 7
TRIM_STEP = 1.94e-12
EARLY_DN = 5e-12
G_TARGET = 0.215
CYCLES = 32
WINDOWS = 16
STEPS_PER_CYCLE = 160
COARSE_STEPS = 50
SLOWEST = 200e6
T_START = 3e-9
SETTLE = 30e-9
COARSE_TOLERANCE = 1e-3
COARSE_READING = -1.4e-3
FINE_TOLERANCE = 2e-3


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
        self.n = N
        self.t_start = T_START
        self.settle = SETTLE
        self.steps = STEPS_PER_CYCLE

    def simulate(self, name, deck, output="loop.txt", vectors=("time",) + VECTORS):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(deck)
        started = time.time()
        run_ngspice("run.sp", folder, log="run.log")
        print(f"  {name}: {time.time() - started:.0f} s", flush=True)
        return read_wrdata(folder / output, vectors)

    def deck(self, **settings):
        return loop_deck(N, settings.pop("phase_error_ps", 0.0), settings.pop("t_start", T_START),
                         transistor=BLOCKS, netlists=self.netlists, header=self.header,
                         vdd=self.vdd, steps_per_cycle=settings.pop("steps", STEPS_PER_CYCLE),
                         klu=True, **settings)

    def free(self, name, band, levels, steps=None, f_min=None, settle=SETTLE, periods=2 * N):
        started = time.time()
        results = blockbench.free_runs(self, name, band, levels, periods=periods, steps=steps,
                                       f_min=f_min, settle=settle)
        print(f"  {name}: {time.time() - started:.0f} s", flush=True)
        return results


def choose_band(bench, target, vmid):
    """Band whose frequency at vmid is nearest the target.

    Both ends of the bank give a law 1/f linear in the code, and the band it predicts is then
    measured with its neighbours, at a coarse step.
    """
    measured = {}

    def measure(bands):
        bands = [band for band in bands if 0 <= band <= 15 and band not in measured]

        def run(band):
            return bench.free(f"band_{band}", band, [vmid], steps=COARSE_STEPS, f_min=SLOWEST,
                              settle=0.0, periods=N)[0]

        with ThreadPoolExecutor(max_workers=blockbench.WORKERS) as pool:
            for band, result in zip(bands, pool.map(run, bands)):
                measured[band] = result["frequency"]
                print(f"  band {band}: {measured[band] / 1e6:.1f} MHz at vctrl {vmid:.3f} V",
                      flush=True)

    # Predict from the ends, code 0 fastest
    # A target beyond both ends keeps the end band, and the vctrl search decides whether the
    # fine range still reaches it.
    measure([0, 15])
    if not measured[15] <= target <= measured[0]:
        band = 0 if target > measured[0] else 15
        print(f"  the target lies beyond the bank at vmid, band {band} kept", flush=True)
        return band, measured
    inverse = 1 / measured[0] + (1 / measured[15] - 1 / measured[0]) * np.arange(16) / 15
    band = int(np.argmin(np.abs(1 / inverse - target)))

    # Walk to the nearest band, at most four steps
    for _ in range(4):
        measure([band - 1, band, band + 1])
        nearest = min(measured, key=lambda code: abs(measured[code] - target))
        if nearest == band:
            break
        band = nearest
    return band, measured


def tune(bench, band, target, vmid, vlow=0.45, vhigh=1.25):
    """Free run near the target at the band, and K_rel there.

    Secant steps at the coarse step find vctrl and the slope, and one run at the loop's step
    gives the frequency and the edges from which the reference is placed.
    """
    def check(vctrl):
        if not vlow <= vctrl <= vhigh:
            raise SimulationError(f"no band reaches {target / 1e6:.2f} MHz at {bench.corner}: "
                                  f"band {band} needs vctrl {vctrl:.3f} V, outside {vlow} to "
                                  f"{vhigh} V")
        return vctrl

    # Search at the coarse step, which reads the frequency low by about COARSE_READING
    aim = target * (1 + COARSE_READING)
    runs = bench.free("tune_0", band, [vmid, vmid + 0.03], steps=COARSE_STEPS)
    slope = None
    for step in range(1, 7):
        (v1, f1), (v2, f2) = [(run["vctrl"], run["frequency"]) for run in runs[-2:]]
        print(f"  vctrl {v2:.4f} V: {f2 / 1e6:.3f} MHz (coarse)", flush=True)
        if abs(v2 - v1) > 4e-3 or slope is None:
            if f2 == f1:
                raise SimulationError(f"ring frequency does not move with vctrl at band {band}")
            slope = (f2 - f1) / (v2 - v1)
        vctrl = check(v2 + (aim - f2) / slope)
        if abs(f2 / aim - 1) < COARSE_TOLERANCE:
            break
        runs += bench.free(f"tune_{step}", band, [vctrl], steps=COARSE_STEPS)
    else:
        raise SimulationError(f"vctrl search at band {band} did not reach {target / 1e6:.2f} MHz")

    # Check at the loop's step
    fine = bench.free("tune_fine", band, [vctrl])[0]
    print(f"  vctrl {vctrl:.4f} V: {fine['frequency'] / 1e6:.3f} MHz", flush=True)
    if abs(fine["frequency"] / target - 1) > FINE_TOLERANCE:
        raise SimulationError(f"vctrl {vctrl:.4f} V at band {band} gives "
                              f"{fine['frequency'] / 1e6:.3f} MHz at the loop's step, more than "
                              f"{100 * FINE_TOLERANCE:g}% from {target / 1e6:.2f} MHz")
    return fine, slope / fine["frequency"]


def windows(data, refs, t_start, signal, level):
    """Sampler level after each window, read half a reference period after each edge."""
    samples = refs[refs > t_start] + REF_PERIOD / 2
    samples = samples[samples < data["time"][-1]]
    if len(samples) < WINDOWS:
        raise SimulationError(f"only {len(samples)} windows in the run, need {WINDOWS}")
    return np.interp(samples, data["time"], data[signal]) > level


def main():
    started = time.time()
    setting = corner()
    bench = Bench(setting)
    print(f"loop bench at {bench.corner}, vdd {bench.vdd} V, N = {N}", flush=True)
    target = N / REF_PERIOD

    # Take vmid from the bias
    print("measuring vmid", flush=True)
    vmid = blockbench.pump(bench, 0.85, name="vmid")["vmid"]
    print(f"  vmid {vmid:.4f} V", flush=True)

    # Preset band and vctrl from the ring's tuning
    # The ring is tuned slow by the phase error, so that the loop settles from it.
    print("measuring the ring's tuning", flush=True)
    band, _ = choose_band(bench, target, vmid)
    slow = N / (REF_PERIOD + PHASE_ERROR_PS * 1e-12)
    free, k_rel = tune(bench, band, slow, vmid)
    vctrl = free["vctrl"]
    slow_ps = 1e12 * (N / free["frequency"] - REF_PERIOD)
    print(f"  band {band}, vctrl {vctrl:.4f} V, K_rel {k_rel:.3f} /V, ring {slow_ps:+.1f} ps "
          f"a reference cycle", flush=True)

    # Measure the pump and the loop capacitance at the preset vctrl
    print("measuring the pump and the loop capacitance", flush=True)
    pump = blockbench.pump(bench, vctrl)
    c_loop = blockbench.capacitance(bench, vctrl)
    mismatch = 100 * np.max(np.abs(pump["up"] / pump["down"] - 1))
    print(f"  I_cp {pump['current'][0] * 1e6:.2f} to {pump['current'][-1] * 1e6:.2f} uA, "
          f"up/down within {mismatch:.2f}%, "
          f"C_loop {c_loop * 1e12:.4f} pF", flush=True)

    # Measure injection, detector and pump against single reference edges
    # The pump runs at the code that a detector gain of 1 would want, and its charge per window,
    # over its current, sets the balance, since its offsets shift the lock as the detector's do.
    trim = TRIM_CENTRE
    first_code = blockbench.gain_code(pump["current"], G_TARGET * c_loop / (REF_PERIOD * k_rel))
    print(f"injecting single reference edges at trim {trim}, cp_gain {first_code}", flush=True)
    injection_started = time.time()
    rows, quiet_net, quiet_pump = blockbench.injection(bench, band, free, trim, first_code,
                                                       pump["current"][first_code])
    print(f"  injection: {time.time() - injection_started:.0f} s", flush=True)
    print(f"  reference low: detector net pulse {1e12 * quiet_net:+.1f} ps, "
          f"pump {1e12 * quiet_pump:+.1f} ps")
    for row in rows:
        print(f"  reference {1e12 * row['skew']:+6.1f} ps after fb: next fb edge advanced "
              f"{1e12 * row['advance']:+6.1f} ps, detector net pulse {1e12 * row['net']:+7.1f} ps, "
              f"pump {1e12 * row['pump']:+7.1f} ps, won {int(row['won'])}, late {int(row['late'])}")
    balances = {}
    for name, key in (("detector alone", "net"), ("with the pump", "pump")):
        try:
            balances[key] = blockbench.injection_figures(rows, key=key)
        except SimulationError as error:
            print(f"  {name}: {error}", flush=True)
            continue
        print(f"  {name}: balance with the reference {1e12 * balances[key]['balance']:+.1f} ps "
              f"after fb, where it advances the ring by {1e12 * balances[key]['advance']:.1f} ps; "
              f"gain {balances[key]['gain']:.3f} per ps of advance, "
              f"alpha {balances[key]['alpha']:.3f}", flush=True)

    # Preset the trim that moves the balance nearest the won flip
    # Without a won flip over the skews, keep the centre code's balance and say so
    try:
        flip = blockbench.won_flip(rows)
        print(f"  won falls with the reference {1e12 * flip['skew']:+.1f} ps after fb, where it advances the "
              f"ring by {1e12 * flip['advance']:.1f} ps", flush=True)
        target = flip["advance"]
    except SimulationError as error:
        if "pump" not in balances:
            raise
        flip = None
        target = balances["pump"]["advance"]
        print(f"  {error}; the trim stays at the centre code's balance", flush=True)
    chosen = blockbench.trim_for(rows, quiet_pump, trim, TRIM_STEP, target, codes=range(16),
                                 authority=EARLY_DN)
    if chosen is None:
        raise SimulationError(f"no trim code balances the pump while it still pumps "
                              f"{1e12 * EARLY_DN:g} ps of DN with the reference low")
    trim, found = chosen
    print(f"  trim {trim} predicted to balance {1e12 * found['balance']:+.1f} ps after fb, at "
          f"{1e12 * found['advance']:.1f} ps of advance; gain {found['gain']:.3f}, "
          f"alpha {found['alpha']:.3f}", flush=True)

    # Preset the pump gain for the target g
    i_wanted = G_TARGET * c_loop / (REF_PERIOD * k_rel * found["gain"])
    cp_gain = blockbench.gain_code(pump["current"], i_wanted)
    g = REF_PERIOD * k_rel * pump["current"][cp_gain] * found["gain"] / c_loop
    print(f"  cp_gain {cp_gain} (I_cp {i_wanted * 1e6:.2f} uA wanted, "
          f"{pump['current'][cp_gain] * 1e6:.2f} uA set), g {g:.3f}, trim {trim}", flush=True)

    # Place the reference at the balance behind the first enabled window's fb edge, less the
    # phase error, and enable injection and pumping half a period ahead of that window
    window = blockbench.first_window(free, N, T_START + SETTLE + REF_PERIOD / 2)
    t_enable = window - REF_PERIOD / 2
    aligned = window + found["balance"] - free["ref_delay"] - REF_EDGE / 2
    ref_delay = aligned - REF_PERIOD * np.floor((aligned - PHASE_ERROR_PS * 1e-12) / REF_PERIOD)

    # Run the loop from the phase error with acq low
    print(f"closed loop enabled at {t_enable * 1e9:.4f} ns, {CYCLES} reference cycles",
          flush=True)
    data = bench.simulate("lock", bench.deck(phase_error_ps=PHASE_ERROR_PS, t_start=T_START,
                                             t_enable=t_enable, band=band, trim=trim,
                                             cp_gain=cp_gain, vctrl=vctrl, cycles=CYCLES,
                                             acq_cycles=0, ref_delay=ref_delay, hold=True))
    t = data["time"]
    level = bench.vdd / 2
    out = crossings(t, data["v(out)"], level, "fall")
    refs = crossings(t, data["v(xdut.ref)"], level, "rise")
    if len(out) < N * (CYCLES - 2):
        raise SimulationError(f"only {len(out)} output edges in {CYCLES} reference cycles")
    errors, counts = static_errors(out, refs, N)
    won = windows(data, refs, t_enable, "v(won)", level)
    late = windows(data, refs, t_enable, "v(late)", level)
    early = windows(data, refs, t_enable, "v(early)", level)

    # Take power over the last 10 reference cycles
    power = supply_power_mw(t, data["i(vanalog)"], bench.vdd, t[-1] - 10 * REF_PERIOD, t[-1])

    # Report
    print("static error per reference cycle, ps:")
    for first in range(0, len(errors), 10):
        print("  " + " ".join(f"{1e12 * value:+7.1f}" for value in errors[first:first + 10]))
    print("edges per cycle: " + " ".join(str(count) for count in counts))
    print("won per window: " + "".join(str(int(bit)) for bit in won))
    print("late per window: " + "".join(str(int(bit)) for bit in late))
    print("early per window: " + "".join(str(int(bit)) for bit in early))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {
        "lock_error_ps": lock_error_ps(out, refs, N),
        "power_mw": power,
        "won_count": int(np.sum(won[-WINDOWS:])),
        "late_count": int(np.sum(late[-WINDOWS:])),
        "early_count": int(np.sum(early[-WINDOWS:])),
        "band": band,
        "vctrl_preset_v": vctrl,
        "k_rel_per_v": k_rel,
        "c_loop_pf": c_loop * 1e12,
        "pd_gain": found["gain"],
        "injection_alpha": found["alpha"],
        "balance_advance_ps": found["advance"] * 1e12,
        "measured_trim": TRIM_CENTRE,
        "cp_gain": cp_gain,
        "g_preset": g,
        "trim": trim,
        "cpu_s": usage.ru_utime + usage.ru_stime,
        "wall_s": time.time() - started,
    }

    if "net" in balances:
        figures["detector_balance_advance_ps"] = balances["net"]["advance"] * 1e12
    if flip is not None:
        figures["won_flip_advance_ps"] = flip["advance"] * 1e12

    # Leave the spur unprinted when the loop slips cycles, so that its row reads as unmeasured
    try:
        figures["spur_dbc"] = spur_dbc(out, refs, N)
    except ValueError as error:
        print(f"spur not measured: {error}", flush=True)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
