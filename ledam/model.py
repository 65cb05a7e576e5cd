"""Behavioural loop runs."""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from ledam.loopdeck import REF_PERIOD, ROOT, VECTORS, loop_deck
from ledam.measure import crossings, lock_error_ps, spur_dbc, static_errors
from ledam.spiceio import SimulationError, read_wrdata, run_ngspice

RUN_DIR = ROOT / "build" / "run" / "model"
FIGURE = ROOT / "doc" / "lock-model.png"

# Behavioural ring, as set in model/behav/ring.spice
F_BAND6 = 800e6
BAND_STEP = 1.04
K_REL = 0.42
VMID = 0.85

TRIM = 8
CP_GAIN = 10
CYCLES = 40
ACQ_CYCLES = 15
TIME_STEP = 1e-12
LOCK_LIMIT_PS = 20.0
WINDOWS = 16
FREE_TOLERANCE_PS = 1.0


@dataclass
class Case:
    name: str
    n: int
    phase_error_ps: float
    settles: bool
    acq_cycles: int = ACQ_CYCLES


CASES = (
    Case("n6_late", 6, 40.0, True),
    Case("n7_late", 7, 40.0, True),
    Case("n8_late", 8, 40.0, True),
    Case("n8_early", 8, -0.03 * REF_PERIOD / 8 * 1e12, False),
    Case("n8_early_narrow", 8, -0.03 * REF_PERIOD / 8 * 1e12, False, acq_cycles=0),
)


def nearest_band(n):
    target = n / REF_PERIOD
    return min(range(16), key=lambda band: abs(F_BAND6 * BAND_STEP ** (6 - band) - target))


def vctrl_for(frequency, band):
    return VMID + (frequency / (F_BAND6 * BAND_STEP ** (6 - band)) - 1) / K_REL


def steps(n):
    # Hold the step near 1 ps: at 2.5 ps the behavioural ring's period moves by up to 2 ps
    # from cycle to cycle, and bridge events land on the coarser grid.
    return round(REF_PERIOD / n / TIME_STEP)


def simulate(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "loop.sp").write_text(deck)
    run_ngspice("loop.sp", folder, log="loop.log")
    return read_wrdata(folder / "loop.txt", ("time",) + VECTORS)


def free_run(case, band, vctrl, t_start):
    """Nth rising edge of fb after the start and the static error of the free ring, in s."""
    folder = RUN_DIR / f"{case.name}_free"
    data = simulate(folder, loop_deck(case.n, 0.0, t_start, band=band, trim=TRIM,
                                      cp_gain=CP_GAIN, vctrl=vctrl, cycles=4, inj_en=False,
                                      cp_en=False, acq_cycles=0,
                                      steps_per_cycle=steps(case.n)))
    rises = crossings(data["time"], data["v(xdut.fb)"], 0.9, "rise")
    rises = rises[rises > t_start]
    if len(rises) < case.n + 2:
        raise SimulationError(f"{folder}: only {len(rises)} fb edges after the start")

    # Take the period from a line through the edges after the first two
    # The period of a single cycle carries a few tenths of a ps of time-step noise, which N
    # periods would multiply.
    index = np.arange(2, len(rises))
    period = float(np.polyfit(index, rises[2:], 1)[0])
    refs = crossings(data["time"], data["v(xdut.ref)"], 0.9, "rise")
    return rises[case.n - 1] - t_start, case.n * period - REF_PERIOD, refs


def align(case, band):
    """Preset vctrl and start time that leave the ring's Nth edge phase_error_ps late."""
    error = case.phase_error_ps * 1e-12
    target = case.n / (REF_PERIOD + error)
    vctrl = vctrl_for(target, band)
    t_free = 5e-9

    # Correct vctrl from the free ring until its static error matches
    for attempt in range(3):
        first, free_error, refs = free_run(case, band, vctrl, t_free)
        print(f"  free run {attempt + 1}: vctrl {vctrl:.5f} V, static error "
              f"{free_error * 1e12:+.2f} ps, Nth fb edge {first * 1e9:.4f} ns after start")
        if abs(free_error - error) < FREE_TOLERANCE_PS * 1e-12:
            break
        frequency = case.n / (REF_PERIOD + free_error)
        slope = K_REL / (1 + K_REL * (vctrl - VMID))
        vctrl += (target / frequency - 1) / slope
    else:
        raise SimulationError(f"{case.name}: free ring error {free_error * 1e12:.2f} ps, "
                              f"wanted {case.phase_error_ps:.2f} ps")

    # Start so that the Nth edge lands on a reference edge
    later = refs[refs - first >= t_free]
    if len(later) == 0:
        raise SimulationError(f"{case.name}: no reference edge after the free run's start")
    return vctrl, float(later[0] - first)


def windows(data, refs, t_start, signal="v(won)"):
    """Sampler level of each window, read half a reference period after each edge."""
    samples = refs[refs > t_start] + REF_PERIOD / 2
    samples = samples[samples < data["time"][-1]]
    if len(samples) < WINDOWS:
        raise SimulationError(f"only {len(samples)} windows in the run")
    return (np.interp(samples, data["time"], data[signal]) > 0.9).astype(int)


def lock_run(case, band, vctrl, t_start):
    folder = RUN_DIR / f"{case.name}_lock"
    data = simulate(folder, loop_deck(case.n, case.phase_error_ps, t_start, band=band,
                                      trim=TRIM, cp_gain=CP_GAIN, vctrl=vctrl, cycles=CYCLES,
                                      acq_cycles=case.acq_cycles,
                                      steps_per_cycle=steps(case.n)))
    t = data["time"]
    out = crossings(t, data["v(out)"], 0.9, "fall")
    refs = crossings(t, data["v(xdut.ref)"], 0.9, "rise")
    errors, counts = static_errors(out, refs, case.n)
    result = {
        "errors_ps": 1e12 * errors,
        "counts": counts,
        "lock_error_ps": lock_error_ps(out, refs, case.n),
        "won": windows(data, refs, t_start),
        "late": windows(data, refs, t_start, "v(late)"),
        "time": t,
        "vctrl": data["v(xdut.vctrl)"],
        "t_start": t_start,
    }
    try:
        result["spur_dbc"] = spur_dbc(out, refs, case.n)
    except ValueError as error:
        result["spur_dbc"] = None
        result["spur_note"] = str(error)
    return result


def settling_gain(errors_ps):
    """Loop gain g per reference cycle from the decay of the static error after its peak."""
    final = float(np.mean(errors_ps[-10:]))
    excess = errors_ps[int(np.argmax(errors_ps)):] - final
    decay = excess[:np.argmax(excess < 2.0)] if np.any(excess < 2.0) else excess
    if len(decay) < 3:
        return None
    slope = np.polyfit(np.arange(len(decay)), np.log(decay), 1)[0]
    return 1 - float(np.exp(slope))


def report(case, result):
    won = int(np.sum(result["won"][-WINDOWS:]))
    late = int(np.sum(result["late"][-WINDOWS:]))
    settled = result["lock_error_ps"] < LOCK_LIMIT_PS and won == WINDOWS
    spur = (f"{result['spur_dbc']:.1f} dBc" if result["spur_dbc"] is not None
            else f"not measured ({result['spur_note']})")
    print(f"  lock_error_ps {result['lock_error_ps']:.2f}")
    print(f"  spur_dbc {spur}")
    gain = settling_gain(result["errors_ps"]) if settled else None
    if gain is not None:
        print(f"  loop gain from the settling g = {gain:.3f}")
    print(f"  won {won} of the last {WINDOWS} windows, late {late}")
    print(f"  won per window: {''.join(str(bit) for bit in result['won'])}")
    print("  static error per cycle, ps:")
    errors = result["errors_ps"]
    for start in range(0, len(errors), 10):
        row = " ".join(f"{value:+7.1f}" for value in errors[start:start + 10])
        print(f"    {start + 1:3d}: {row}")
    odd = [(k + 1, int(c)) for k, c in enumerate(result["counts"]) if c != case.n]
    if odd:
        print(f"  cycles with an edge count other than {case.n}: {odd}")
    verdict = "settled" if settled else "did not settle"
    expected = "settle" if case.settles else "fail to settle"
    ok = settled == case.settles
    print(f"  {case.name}: {verdict}, expected to {expected}: {'as expected' if ok else 'MISS'}")
    return ok


def plot(results):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 6.0), dpi=80)
    for case, result in results:
        label = f"N = {case.n}, {case.phase_error_ps:+.1f} ps"
        if case.acq_cycles == 0:
            label += ", acq low"
        errors = result["errors_ps"]
        top.plot(np.arange(1, len(errors) + 1), errors, marker=".", label=label)
        t = result["time"]
        keep = np.flatnonzero(t >= result["t_start"])[::max(1, len(t) // 4000)]
        bottom.plot(1e9 * (t[keep] - result["t_start"]), result["vctrl"][keep], label=label)
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_xlabel("reference cycle")
    top.set_ylabel("static error (ps)")
    bottom.set_xlabel("time after start (ns)")
    bottom.set_ylabel("vctrl (V)")
    handles, labels = top.get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=3, fontsize=8, frameon=False)
    figure.tight_layout(rect=(0, 0.08, 1, 1))
    figure.savefig(FIGURE)
    plt.close(figure)
    print(f"wrote {FIGURE.relative_to(ROOT)} ({FIGURE.stat().st_size // 1024} kB)")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ledam.model")
    parser.add_argument("--case", action="append", choices=[case.name for case in CASES],
                        help="run only this case (repeatable); the figure is then left as it is")
    args = parser.parse_args(argv)
    cases = [case for case in CASES if not args.case or case.name in args.case]

    # Align, run and judge each case
    results = []
    misses = []
    for case in cases:
        band = nearest_band(case.n)
        print(f"{case.name}: N = {case.n}, band {band}, natural edge "
              f"{case.phase_error_ps:+.1f} ps against the reference")
        try:
            vctrl, t_start = align(case, band)
            print(f"  lock run from {t_start * 1e9:.4f} ns, vctrl preset {vctrl:.5f} V")
            result = lock_run(case, band, vctrl, t_start)
        except (SimulationError, ValueError) as error:
            print(f"  {case.name}: failed: {error}")
            misses.append(case.name)
            continue
        if not report(case, result):
            misses.append(case.name)
        results.append((case, result))

    # Draw the figure from a run of every case
    if not args.case and results:
        plot(results)
    if misses:
        print(f"model: {len(misses)} case(s) missed: {', '.join(misses)}")
        return 1
    print(f"model: all {len(cases)} case(s) as expected")
    return 0


if __name__ == "__main__":
    sys.exit(main())
