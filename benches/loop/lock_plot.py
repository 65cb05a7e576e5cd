"""Lock transient plot of the transistor loop."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from ledam.loopdeck import REF_PERIOD, VECTORS  # noqa: E402
from ledam.measure import crossings, static_errors  # noqa: E402
from ledam.spiceio import read_wrdata  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves", help="loop.txt of the loop bench's lock run")
    parser.add_argument("--n", type=int, default=8)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--title", default="Transistor loop, tt")
    parser.add_argument("--plot", default=str(ROOT / "doc" / "lock-transistor.png"))
    args = parser.parse_args(argv)

    # Read the lock run
    print(f"reading {args.waves}", flush=True)
    data = read_wrdata(args.waves, ("time",) + VECTORS)
    t = data["time"]
    out = crossings(t, data["v(out)"], args.vdd / 2, "fall")
    refs = crossings(t, data["v(xdut.ref)"], args.vdd / 2, "rise")
    errors, _ = static_errors(out, refs, args.n)

    # Average vctrl over each reference period, since the ring ripples it
    starts = refs[:-1]
    means = []
    for start in starts:
        span = (t >= start) & (t < start + REF_PERIOD)
        means.append(np.trapezoid(data["v(xdut.vctrl)"][span], t[span]) / (t[span][-1] - t[span][0]))

    # Plot static error and vctrl by reference cycle
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.plot(np.arange(len(errors)), 1e12 * errors, "o-", markersize=3)
    top.axhline(20, color="grey", linestyle="--", linewidth=0.8)
    top.set_ylabel("static error (ps)")
    top.set_title(args.title)
    bottom.plot(np.arange(len(means)), 1e3 * np.array(means), "o-", markersize=3, color="tab:green")
    bottom.set_ylabel("mean vctrl (mV)")
    bottom.set_xlabel("reference cycle")
    figure.tight_layout()
    figure.savefig(args.plot, dpi=90)
    print(f"wrote {args.plot}: last static error {1e12 * errors[-1]:+.1f} ps", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
