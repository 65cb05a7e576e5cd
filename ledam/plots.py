"""Plots of the noise and duty benches."""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

LABELS = {"ring": "ring", "bias": "bias", "loads": "ring loads", "reference": "reference (stated)",
          "refbuf": "reference buffer", "pump": "pump", "gate": "ck buffer, gate and output buffer",
          "total": "total", "free_damped": "free ring, damped", "free_undamped": "free ring, Rs shorted"}


def read_columns(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: not found")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 3:
        raise ValueError(f"{path}: no data rows")
    names = rows[0]
    try:
        values = [[float(value) for value in row] for row in rows[1:]]
    except ValueError:
        raise ValueError(f"{path}: unparsable number") from None
    if any(len(row) != len(names) for row in values):
        raise ValueError(f"{path}: a row has the wrong number of values")
    return {name: [row[index] for row in values] for index, name in enumerate(names)}


def noise(folder, output):
    """Output phase noise by source, and the free ring with and without damping."""
    spectra = read_columns(Path(folder) / "spectra.csv")
    free = read_columns(Path(folder) / "free.csv")
    figure, axes = pyplot.subplots(figsize=(6.4, 3.6), dpi=100)
    for name, values in spectra.items():
        if name == "frequency_hz":
            continue
        axes.semilogx(spectra["frequency_hz"], values, linewidth=2.0 if name == "total" else 1.0,
                      color="black" if name == "total" else None, label=LABELS.get(name, name))
    for name, values in free.items():
        if name != "frequency_hz":
            axes.semilogx(free["frequency_hz"], values, linestyle="--", linewidth=0.8,
                          label=LABELS.get(name, name))
    axes.set_xlabel("offset from 800 MHz (Hz)")
    axes.set_ylabel("L(f) at out (dBc/Hz)")
    axes.set_xlim(1e4, 5e7)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(output)


def duty_figures(log):
    """duty_N_pct of each ratio from a duty bench log."""
    text = Path(log).read_text()
    found = {int(n): float(value) for n, value in re.findall(r"^duty_(\d)_pct = (\S+)$", text, re.M)}
    if sorted(found) != [6, 7, 8]:
        raise ValueError(f"{log}: duty figures of N = 6, 7 and 8 not all found")
    return found


def duty(logs, output):
    """Duty cycle of out against the ratio, one line per corner, with the 47% to 53% limits."""
    figure, axes = pyplot.subplots(figsize=(4.8, 3.0), dpi=100)
    for item in logs:
        name, log = item.split("=", 1)
        found = duty_figures(log)
        axes.plot(list(found), list(found.values()), "o-", label=name)
    for limit in (47, 53):
        axes.axhline(limit, color="0.4", linestyle="--", linewidth=0.8)
    axes.axhline(50, color="0.7", linewidth=0.5)
    axes.set_xticks([6, 7, 8], ["N = 6\n600 MHz", "N = 7\n700 MHz", "N = 8\n800 MHz"])
    axes.set_ylabel("duty cycle of out (%)")
    axes.set_ylim(46, 54)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="plot", required=True)
    noise_parser = commands.add_parser("noise", help="a noise bench run's corner folder")
    noise_parser.add_argument("folder")
    noise_parser.add_argument("--out", required=True)
    duty_parser = commands.add_parser("duty", help="CORNER=LOG pairs of duty bench logs")
    duty_parser.add_argument("logs", nargs="+")
    duty_parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    print(f"plotting {args.plot} to {args.out}", flush=True)
    if args.plot == "noise":
        noise(args.folder, args.out)
    else:
        duty(args.logs, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
