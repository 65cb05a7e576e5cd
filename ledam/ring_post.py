"""Ring bench figures."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from ledam import measure, spiceio, tuning

INDEX = "tune_index.txt"
SETTLE_EDGES = 5
MIN_EDGES = 8


def read_index(folder):
    """Return vmid and [(code, vctrl, path)] from the index the deck writes."""
    path = folder / INDEX
    if not path.is_file():
        raise spiceio.SimulationError(f"{path}: index not found")
    runs, vmid = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] == "file":
            continue
        if fields[0] == "vmid":
            try:
                vmid.append(float(fields[1]))
            except (IndexError, ValueError):
                raise spiceio.SimulationError(f"{path}: line {number} is not 'vmid VOLTS'") from None
            continue
        if len(fields) != 3:
            raise spiceio.SimulationError(f"{path}: line {number} is not 'file code vctrl'")
        try:
            code, vctrl = int(fields[1]), float(fields[2])
        except ValueError:
            raise spiceio.SimulationError(f"{path}: line {number} has no code and vctrl") from None
        runs.append((code, vctrl, folder / fields[0]))
    if len(vmid) != 1 or not 0.3 < vmid[0] < 1.5:
        raise spiceio.SimulationError(f"{path}: needs one vmid line with the bias's vmid, found {vmid}")
    if not runs:
        raise spiceio.SimulationError(f"{path}: no runs listed")
    return vmid[0], runs


def analyse_run(path, vdd, code, vctrl):
    """Frequency, ck duty cycle and supply power of one free-running run."""
    data = spiceio.read_wrdata(path, ["time", "v(fb)", "v(ck)", "i(vdd)"])
    t = data["time"]
    fb = data["v(fb)"]
    where = f"band {code} at vctrl {vctrl:g} V"

    # Check that the ring runs rail to rail
    rises = measure.crossings(t, fb, vdd / 2, "rise")
    if len(rises) < SETTLE_EDGES + MIN_EDGES:
        raise spiceio.SimulationError(f"{where}: {len(rises)} rising edges of fb, the ring did not oscillate")
    edges = rises[SETTLE_EDGES:]
    window = (t >= edges[0]) & (t <= edges[-1])
    low, high = fb[window].min(), fb[window].max()
    if low > 0.15 * vdd or high < 0.85 * vdd:
        raise spiceio.SimulationError(f"{where}: fb swings {low:.2f} to {high:.2f} V, not rail to rail")

    # Measure period, duty and power over the settled edges
    period = float(np.median(np.diff(edges)))
    spread = float(np.ptp(np.diff(edges))) / period
    if spread > 0.02:
        raise spiceio.SimulationError(f"{where}: period varies by {100 * spread:.1f}%, not settled")
    ck_falls = measure.crossings(t, data["v(ck)"], vdd / 2, "fall")
    ck_rises = measure.crossings(t, data["v(ck)"], vdd / 2, "rise")
    ck_rises = ck_rises[ck_rises > edges[0]]
    ck_falls = ck_falls[ck_falls > ck_rises[0]]
    duty = 100 * (ck_falls[0] - ck_rises[0]) / period
    power = measure.supply_power_mw(t, data["i(vdd)"], vdd, edges[0], edges[-1])
    return {"f_mhz": 1e-6 / period, "power_mw": power, "ck_duty_pct": float(duty)}


def collect(folder, vdd):
    """Analyse every listed run and return vmid and {code: [(vctrl, result)]}."""
    vmid, runs = read_index(folder)
    print(f"vmid from the bias: {vmid:.4f} V", file=sys.stderr, flush=True)
    results = {}
    for code, vctrl, path in runs:
        result = analyse_run(path, vdd, code, vctrl)
        print(f"band {code:2d} vctrl {vctrl:.2f} V: {result['f_mhz']:7.1f} MHz, "
              f"{result['power_mw']:.2f} mW", file=sys.stderr, flush=True)
        results.setdefault(code, []).append((vctrl, result))
    missing = sorted(set(range(16)) - set(results))
    if missing:
        raise spiceio.SimulationError(f"no runs for band(s) {missing}")
    return vmid, {code: sorted(points, key=lambda item: item[0]) for code, points in results.items()}


def figures(results, vmid):
    """Bench figures from the analysed runs, with vmid the bias's vmid."""
    curves = {code: [(v, r["f_mhz"]) for v, r in points] for code, points in results.items()}
    ranges = tuning.range_figures(curves, vmid=vmid)

    # Check the fine range of each band
    down, up, gains, near, at_vmid = [], [], [], [], []
    for code, points in curves.items():
        vctrl = np.array([v for v, f in points])
        f = np.array([f for v, f in points])
        if np.any(np.diff(f) <= 0):
            raise spiceio.SimulationError(f"band {code}: frequency not monotonic in vctrl: "
                                          + ", ".join(f"{x:.1f}" for x in f))
        if not vctrl[0] < vmid < vctrl[-1]:
            raise spiceio.SimulationError(f"band {code}: vmid {vmid:.3f} V lies outside the runs' "
                                          f"{vctrl[0]:.2f} to {vctrl[-1]:.2f} V")
        mid = np.interp(vmid, vctrl, f)
        at_vmid.append(mid)
        down.append(100 * (1 - f[0] / mid))
        up.append(100 * (f[-1] / mid - 1))
        gains.append(np.interp(vmid, vctrl, np.gradient(f, vctrl)) / mid)

        # Take the gain over vmid +/- 0.1 V, where the loop holds vctrl
        low, high = np.interp([vmid - 0.1, vmid + 0.1], vctrl, f)
        near.append((high - low) / 0.2 / mid)

    # Take the power near 800 MHz at vmid
    nearest = min(results, key=lambda code: abs(np.interp(vmid, *zip(*curves[code])) - 800))
    at_mid = min(results[nearest], key=lambda item: abs(item[0] - vmid))[1]
    duties = [r["ck_duty_pct"] for points in results.values() for v, r in points]
    return {
        "f_min_mhz": ranges["f_min_mhz"],
        "f_max_mhz": ranges["f_max_mhz"],
        "f_vmid_fast_mhz": max(at_vmid),
        "f_vmid_slow_mhz": min(at_vmid),
        "overlap_pct": ranges["overlap_pct"],
        "band_step_pct": ranges["band_step_pct"],
        "fine_down_pct": min(down),
        "fine_up_pct": min(up),
        "krel_min_per_v": min(gains),
        "krel_max_per_v": max(gains),
        "krel_vmid_min_per_v": min(near),
        "krel_vmid_max_per_v": max(near),
        "ck_duty_min_pct": min(duties),
        "ck_duty_max_pct": max(duties),
        "power_mw": at_mid["power_mw"],
    }, ranges


def plot(results, path, title, vmid):
    """Save the tuning curves of all bands as a small PNG."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5.0, 3.6), dpi=100)
    colours = pyplot.cm.viridis(np.linspace(0, 0.9, len(results)))
    for colour, code in zip(colours, sorted(results)):
        vctrl = [v for v, r in results[code]]
        f = [r["f_mhz"] for v, r in results[code]]
        axes.plot(vctrl, f, marker=".", color=colour, linewidth=1, label=str(code) if code % 5 == 0 else None)
    axes.axhspan(600, 800, color="0.9", zorder=0)
    axes.axvline(vmid, color="0.5", linewidth=0.6, linestyle="--")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(title, fontsize=9)
    axes.legend(title="band", fontsize=7, title_fontsize=7, loc="upper left")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply in V (default: $SIGNOFF_VDD)")
    parser.add_argument("--plot", help="also save the tuning curves to this PNG")
    args = parser.parse_args(argv)

    try:
        where = args.dir or os.environ.get("SIGNOFF_DIR", "")
        if not where or not Path(where).is_dir():
            raise spiceio.SimulationError("no run folder: give --dir or set SIGNOFF_DIR")
        folder = Path(where)
        vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not np.isfinite(vdd):
            raise spiceio.SimulationError("no supply voltage: give --vdd or set SIGNOFF_VDD")

        # Analyse the runs and print the figures
        vmid, results = collect(folder, vdd)
        values, detail = figures(results, vmid)
        print(f"overlap least between bands {detail['overlap_pair']}, "
              f"largest step between bands {detail['step_pair']}", file=sys.stderr)
        for name, value in values.items():
            print(f"{name} = {value:.4g}")
        if args.plot:
            corner = os.environ.get("SIGNOFF_CORNER", "")
            plot(results, args.plot, f"Ring tuning curves {corner}".strip(), vmid)
    except (spiceio.SimulationError, ValueError) as error:
        print(f"ring_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
