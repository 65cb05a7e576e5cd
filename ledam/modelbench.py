"""Model testbench: block measurements, fit, and the model under the controller."""

import json
import os
import resource
import sys
import time
from dataclasses import asdict
from pathlib import Path

import numpy as np

from ledam import blockbench, modelblocks, modelrun
from ledam.loopbench import Bench, corner
from ledam.loopdeck import ROOT
from ledam.modeldeck import compile_ring
from ledam.spiceio import SimulationError

LIBRARY = ROOT / "build" / "bringup" / "ledam_cosim.so"
# Simulations that run at once; LEDAM_WORKERS=1 keeps the bench on one core
WORKERS = int(os.environ.get("LEDAM_WORKERS", "2"))
TARGETS = {6: 600e6, 7: 700e6, 8: 800e6}


def nearest_band(params, frequency):
    return min(range(16), key=lambda band: abs(params.frequency(band, params.vmid) - frequency))


def won_skew(params):
    """Reference time against the natural edge at which won flips."""
    share = min(params.alpha, 0.999)
    return (-params.won_tie - (1 - share) * params.holdoff) / share - params.ref_delay


def trim_preset(params):
    """Code whose detector balance lies nearest the won flip, so that the loop starts trimmed
    as the window bench would preset it."""
    codes = np.arange(16)
    balances = params.balance0 + params.balance_step * codes
    return int(codes[np.argmin(np.abs(balances - won_skew(params)))])


def measure(bench):
    """Every block figure that the model takes, measured at the corner."""
    print("measuring vmid and the pump", flush=True)
    vmid = blockbench.pump(bench, 0.85, name="vmid")["vmid"]
    pump = blockbench.pump(bench, vmid)
    c_loop = blockbench.capacitance(bench, vmid)
    print(f"  vmid {vmid:.4f} V, I_cp {pump['current'][0] * 1e6:.2f} to "
          f"{pump['current'][-1] * 1e6:.2f} uA, C_loop {c_loop * 1e12:.4f} pF", flush=True)

    ports = blockbench.subckt_ports(bench.netlists)
    if "ring" not in ports:
        raise SimulationError("no subcircuit ring in the netlists")
    names = modelblocks.vectors(ports["ring"])
    if "early" not in ports["ring"]:
        print("  the ring has no early sampler: its threshold is taken as late's", flush=True)

    # Bands at vmid, then the fine tuning of the 800 MHz band
    print("measuring the ring", flush=True)
    started = time.time()
    ends = modelblocks.free_runs(bench, [(0, vmid, 500e6), (15, vmid, 250e6)], names, "band")
    inverse = 1 / ends[0]["frequency"] + (1 / ends[1]["frequency"] - 1 / ends[0]["frequency"]) \
        * np.arange(16) / 15
    target = int(np.argmin(np.abs(1 / inverse - TARGETS[8])))
    for run in ends:
        print(f"  band {run['band']:2d} at vmid: {run['frequency'] / 1e6:.1f} MHz", flush=True)
    ends_at = {run["band"]: run for run in ends}
    jobs = [(target, level, 350e6) for level in modelblocks.TUNE_LEVELS]
    if target not in ends_at:
        jobs.append((target, vmid, 550e6))
    tune = modelblocks.free_runs(bench, jobs, names, "tune")
    if target in ends_at:
        tune.append(ends_at[target])
    bands = ends + ([] if target in ends_at else [tune[-1]])
    miss = abs(1 / inverse[target] / tune[-1]["frequency"] - 1)
    print(f"  band {target} at vmid: {tune[-1]['frequency'] / 1e6:.1f} MHz, the 800 MHz band "
          "by a period linear in the code", flush=True)
    for run in tune:
        print(f"  band {target} at {run['vctrl']:.3f} V: {run['frequency'] / 1e6:.1f} MHz",
              flush=True)
    centre = tune[-1]
    print(f"  ring: {time.time() - started:.0f} s; duty {100 * centre['duty']:.2f}%, ck rise "
          f"{100 * centre['ck_rise']:.1f}% of T after n0, counter "
          f"{centre['counter_delay'] * 1e12:.0f} ps, first n0 {centre['first_n0'] * 1e12:.0f} ps, "
          f"reference edge {centre['ref_edge'] * 1e12:.1f} ps", flush=True)

    # Takeover and detector at the 800 MHz band, at the vctrl that gives 800 MHz there
    levels = sorted((run["vctrl"], run["frequency"]) for run in tune)
    v_race = float(np.interp(np.log(TARGETS[8]), np.log([f for _, f in levels]),
                             [v for v, _ in levels]))
    print(f"racing single reference edges in band {target} at {v_race:.3f} V", flush=True)
    raced_free = modelblocks.free_runs(bench, [(target, v_race, 550e6)], names, "race")[0]
    raced = modelblocks.race(bench, target, v_race, raced_free, names)
    for row in raced["rows"]:
        flags = " ".join(f"{key} {int(row[key])}" for key in ("won", "late", "early") if key in row)
        print(f"  reference {row['skew'] * 1e12:+7.1f} ps: n0 advanced {row['advance'] * 1e12:+7.2f} "
              f"ps, detector net {row['net'] * 1e12:+7.2f} ps, {flags}", flush=True)
    take = modelblocks.takeover(raced)
    if take["won_tie"] is None:
        # won that never falls is the mux's own fault (nf trimmed for one band), not the model's
        take["won_tie"] = 0.0
        print("  won does not fall once over the skews: its flip is taken at the tie", flush=True)
    if take["late_advance"] is None:
        # late never fired, so its threshold lies beyond the earliest edge, W
        take["late_advance"] = raced["rows"][0]["advance"]
        print("  late does not fall once over the skews: its threshold is taken as W", flush=True)
    if take["early_delay"] is None:
        take["early_delay"] = take["late_advance"]
    return modelblocks.fit(vmid, bands, tune, centre, pump, c_loop, take, bench.vdd), miss


def report_fit(params, band_miss):
    figures = {
        "fit_f_band0_mhz": params.frequency(0, params.vmid) / 1e6,
        "fit_f_band15_mhz": params.frequency(15, params.vmid) / 1e6,
        "fit_linear_law_miss_pct": 100 * band_miss,
        "fit_k_rel_vmid_per_v": modelblocks.k_rel(params.tune_v, params.tune_r, params.vmid),
        "fit_duty_pct": 100 * params.duty,
        "fit_w_narrow_pct": 100 * params.lead_narrow,
        "fit_w_acq_pct": 100 * params.lead_acq,
        "fit_alpha": params.alpha,
        "fit_ref_delay_ps": params.ref_delay * 1e12,
        "fit_holdoff_ps": params.holdoff * 1e12,
        "fit_won_tie_ps": params.won_tie * 1e12,
        "fit_won_skew_ps": won_skew(params) * 1e12,
        "fit_late_ps": params.late_advance * 1e12,
        "fit_early_ps": params.early_delay * 1e12,
        "fit_pd_gain": params.gain_pd,
        "fit_pd_balance0_ps": params.balance0 * 1e12,
        "fit_pd_step_ps": params.balance_step * 1e12,
        "fit_pd_reset_ps": params.reset_delay * 1e12,
        "fit_c_loop_pf": params.c_loop * 1e12,
        "fit_i_cp0_ua": params.up[0] * 1e6,
        "fit_i_cp31_ua": params.up[31] * 1e6,
        "fit_pump_mismatch_pct": 100 * max(abs(u / d - 1) for u, d in zip(params.up, params.dn)),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    started = time.time()
    setting = corner()
    bench = Bench(setting)
    blockbench.WORKERS = WORKERS
    print(f"model bench at {bench.corner}, vdd {bench.vdd} V", flush=True)
    if not LIBRARY.is_file():
        raise SimulationError(f"{LIBRARY} not found: build it with make cosim")
    folder = Path(setting["SIGNOFF_DIR"])
    params, miss = measure(bench)
    report_fit(params, miss)
    trim = trim_preset(params)
    print(f"trim preset {trim}; measuring took {time.time() - started:.0f} s", flush=True)

    # Run the model under the controller and the bring-up code
    # The fitted figures are written beside the runs as their record; nothing reads them back.
    osdi = compile_ring(folder / "model")
    (folder / "model" / "params.json").write_text(json.dumps(asdict(params), indent=1))
    print("running the model under the controller", flush=True)
    results = modelrun.run_all(params, osdi, LIBRARY, folder / "model", trim, workers=WORKERS)
    for name, result in results.items():
        locks = ", ".join(f"{value:.2f}" for value in result["locks_us"]) or "never"
        pulse = ("no output pulse" if result["min_pulse_pct"] is None else
                 f"narrowest pulse {result['min_pulse_pct']:.2f}% at "
                 f"{result['min_pulse_at_us']:.2f} us")
        print(f"  {name}: bring-up ended {result['outcome']}, locked at {locks} us, {pulse}",
              flush=True)
        if len(result["errors_ps"]):
            print("    advance after the phase step, ps: "
                  + " ".join(f"{value:+.1f}" for value in result["errors_ps"]), flush=True)
        if "bandwidth_note" in result:
            print(f"    bandwidth not measured: {result['bandwidth_note']}", flush=True)

    # Print a row's figure only where every run gives it, so that a run without lock leaves
    # the row unmeasured
    if all(result["bandwidth_mhz"] is not None for result in results.values()):
        for result in results.values():
            print(f"bandwidth_mhz = {result['bandwidth_mhz']:.4f}")
    if all(result["lock_us"] is not None for result in results.values()):
        print(f"lock_time_us = {max(result['lock_us'] for result in results.values()):.4f}")
    if all(result["min_pulse_pct"] is not None for result in results.values()):
        print(f"min_pulse_pct = "
              f"{min(result['min_pulse_pct'] for result in results.values()):.4f}")
    print(f"trim_preset = {trim}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"wall_s = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
