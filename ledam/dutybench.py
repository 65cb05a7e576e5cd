"""Duty bench: output duty cycle into 200 fF at 600, 700 and 800 MHz with injection running."""

import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from ledam import blockbench, clockdeck
from ledam.loopdeck import REF_PERIOD
from ledam.measure import crossings, duty_pct
from ledam.spiceio import SimulationError, read_wrdata

RATIOS = (6, 7, 8)
# 50 steps a period read the mean duty within 0.05% of 200 steps (duty sweeps)
STEPS = 50
# The ring speeds up by about 0.7% over its first 60 ns as vpc settles, so the reference is
# matched to the period after that.
SETTLE = 60e-9
CYCLES = 2
# Reference cycles before the measured ones. Without the loop, a reference that ties with fb at
# the pins still advances n0 through the first ring's mux, and each advance stays; the ring
# settles at the tie within about six cycles.
CONVERGE = 6
END_SETTLE = 10e-9
# The duty cycle hardly moves with a percent of frequency, and the reference follows the ring's
# own period in the injected run, so the search stops within 1% of each target.
TOLERANCE = 0.01
VECTORS = ("time", "v(out)", "v(ck)", "v(fb)", "v(ref)", "v(en)")


def band_ends(bench, vmid):
    """Frequency of bands 0 and 15 at vmid."""
    runs = {}

    # Lowest frequencies that each end may run at, at any corner, which set the runs' length
    slowest = {0: 450e6, 15: 170e6}

    def measure(band):
        runs[band] = bench.free(f"band_{band}", band, [vmid], steps=clockdeck.COARSE_STEPS,
                                settle=END_SETTLE, periods=6, f_min=slowest[band])[0]["frequency"]

    with ThreadPoolExecutor(max_workers=2) as pool:
        list(pool.map(measure, (0, 15)))
    print(f"  at vmid {vmid:.4f} V: band 0 {runs[0] / 1e6:.1f} MHz, band 15 {runs[15] / 1e6:.1f} MHz", flush=True)
    return runs[0], runs[15]


def predicted_band(target, fastest, slowest):
    """Band whose frequency at vmid lies nearest the target, with 1/f linear in the code."""
    inverse = 1 / fastest + (1 / slowest - 1 / fastest) * np.arange(16) / 15
    return int(np.argmin(np.abs(1 / inverse - target)))


def injected(bench, band, run):
    """Duty of out and ck over the last reference cycles, with the reference matched to the ring.

    `run` is a free run at the injected run's own time step. The reference runs at exactly N
    times its period, with its edges at the ring on the windows' fb edges of that run, so the
    injection holds the ring as the loop would.
    """
    n = bench.ratio
    period = 1 / run["frequency"]
    ref_period = n * period
    window = blockbench.first_window(run, n, clockdeck.T_START + SETTLE)
    t_stop = window + (CONVERGE + CYCLES + 0.2) * ref_period
    t_max = period / STEPS
    control = [f"tran {t_max:.4e} {t_stop:.6e} 0 {t_max:.4e}", "wrdata duty.txt " + " ".join(VECTORS[1:])]
    deck = bench.deck(f"ring and output gate at N = {n}, injection running", band, run["vctrl"],
                      control=control, inject=True, first_ref=window - run["ref_delay"],
                      ref_period=ref_period)
    folder = bench.run("injected", deck)
    data = read_wrdata(folder / "duty.txt", VECTORS)
    vdd = bench.vdd
    t = data["time"]

    # Measure over whole reference cycles at the end of the run
    refs = crossings(t, data["v(ref)"], vdd / 2, "rise")
    start = t_stop - (CYCLES + 0.7) * ref_period
    figures = {}
    for node in ("out", "ck"):
        rises = crossings(t, data[f"v({node})"], vdd / 2, "rise")
        falls = crossings(t, data[f"v({node})"], vdd / 2, "fall")
        rises = rises[rises > start]
        figures[node] = duty_pct(rises, falls, n * CYCLES)

    # Skew of the reference at the ring against each window's fb edge
    fb = crossings(t, data["v(fb)"], vdd / 2, "rise")
    skews = [fb[np.argmin(np.abs(fb - edge))] - edge for edge in refs[refs > window - period / 2]]
    return figures, np.array(skews)


def measure_ratio(corner, n, vmid, ends):
    bench = clockdeck.Bench(corner, f"n{n}", n / REF_PERIOD, ratio=n)
    band = predicted_band(bench.target, *ends)
    print(f"N = {n}: band {band}", flush=True)
    run, _ = clockdeck.tune(bench, band, vmid, tolerance=TOLERANCE)
    run = bench.free("fine", band, [run["vctrl"]], steps=STEPS, settle=SETTLE)[0]
    print(f"  N = {n}: band {band}, vctrl {run['vctrl']:.4f} V, {run['frequency'] / 1e6:.2f} MHz", flush=True)
    figures, skews = injected(bench, band, run)
    return {"band": band, "vctrl": run["vctrl"], "frequency": run["frequency"], "out": figures["out"],
            "ck": figures["ck"], "skews": skews}


def worst(values, centre=50.0):
    """The value farthest from the centre."""
    values = list(values)
    if not values:
        raise ValueError("worst: no values")
    return max(values, key=lambda value: abs(value - centre))


def main():
    started = time.time()
    corner = clockdeck.Corner(bench="duty bench")
    print(f"duty bench at {corner.corner}, vdd {corner.vdd} V, N = 6, 7 and 8", flush=True)
    vmid = blockbench.pump(corner, 0.85, name="vmid")["vmid"]
    ends = band_ends(clockdeck.Bench(corner, "bands", 800e6, ratio=8), vmid)
    with ThreadPoolExecutor(max_workers=len(RATIOS)) as pool:
        results = dict(zip(RATIOS, pool.map(lambda n: measure_ratio(corner, n, vmid, ends), RATIOS)))

    # Report
    figures = {}
    for n, result in results.items():
        mean, narrow, wide = result["out"]
        skews = ", ".join(f"{1e12 * skew:+.1f}" for skew in result["skews"])
        print(f"N = {n}: out duty {mean:.3f}% (pulses {narrow:.2f}% to {wide:.2f}%), ck duty "
              f"{result['ck'][0]:.3f}%; fb less ref at the windows {skews} ps", flush=True)
        figures.update({f"duty_{n}_pct": mean, f"duty_{n}_narrow_pct": narrow, f"duty_{n}_wide_pct": wide,
                        f"ck_duty_{n}_pct": result["ck"][0], f"band_{n}": result["band"],
                        f"vctrl_{n}_v": result["vctrl"]})
    figures["duty_pct"] = worst(results[n]["out"][0] for n in RATIOS)
    figures["wall_s"] = time.time() - started
    return figures


if __name__ == "__main__":
    clockdeck.command(main, "duty bench")
