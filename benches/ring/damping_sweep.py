"""Source damping sweep of the ring."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ringdeck  # noqa: E402

from ledam import measure, spiceio  # noqa: E402

RS_OHMS = (0, 50, 100, 200, 400, 800, 1600)
CHOSEN_OHMS = 200
CODE = 8
SHEET_OHMS = 48.2
WIDTH_LOSS_UM = 0.056
SETTLE_EDGES = 8
GM = {
    "main_n": "@m.xring.xstage1.xm2.msky130_fd_pr__nfet_01v8_lvt[gm]",
    "main_p": "@m.xring.xstage1.xm1.msky130_fd_pr__pfet_01v8[gm]",
    "tune_n": "@m.xring.xstage1.xm6.msky130_fd_pr__nfet_01v8_lvt[gm]",
    "tune_p": "@m.xring.xstage1.xm5.msky130_fd_pr__pfet_01v8[gm]",
}
# Damping resistor of each input device in ring_stage
SOURCE_RESISTOR = {"main_n": "XR2", "main_p": "XR1", "tune_n": "XR4", "tune_p": "XR3"}


def resistor_length(ohms, width):
    return ohms * (width - WIDTH_LOSS_UM) / SHEET_OHMS


def stage_ohms(cells, ohms):
    """Each input device's damping resistance when a 1 um wide resistor has the value ohms."""
    stage = ringdeck.subckt(cells, "ring_stage")
    result = {}
    for device, name in SOURCE_RESISTOR.items():
        match = re.search(rf"^{name}\s+\S+\s+\S+\s+sky130_fd_pr__res_generic_po\s+W=(\S+)", stage,
                          re.MULTILINE | re.IGNORECASE)
        if not match:
            raise spiceio.SimulationError(f"no damping resistor {name} in ring_stage")
        result[device] = ohms * (1.0 - WIDTH_LOSS_UM) / (float(match.group(1)) - WIDTH_LOSS_UM)
    return result


def set_damping(text, ohms):
    """Give every damping resistor (res_generic_po) the value ohms at the stage width."""
    pattern = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__res_generic_po\s+W=(\S+)\s+L=(\S+)(.*)$",
                         re.MULTILINE | re.IGNORECASE)
    count = 0

    def replace(match):
        nonlocal count
        count += 1
        name, a, b, width = match.group(1), match.group(2), match.group(3), float(match.group(4))
        if ohms == 0:
            return f"V{name} {a} {b} 0"
        # Keep each resistor's width, so that each keeps its share: ohms is the value at 1 um
        return f"{name} {a} {b} sky130_fd_pr__res_generic_po W={width:g} L={resistor_length(ohms, 1.0):.4g}{match.group(6)}"

    return pattern.sub(replace, text), count


def probe_stage(cells):
    """A copy of ring_stage whose pull-up and pull-down currents pass through 0 V sources."""
    text = ringdeck.subckt(cells, "ring_stage")
    text = re.sub(r"^\.subckt\s+ring_stage\b", ".subckt ring_stage_probe", text, flags=re.MULTILINE)
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("XM") and len(fields) > 4 and fields[1] == "out":
            kind = "outp" if "pfet" in line else "outn"
            line = " ".join([fields[0], kind] + fields[2:])
        lines.append(line)
    body = "\n".join(lines)
    return body.replace(".ends", "vpullup outp out 0\nvpulldown out outn 0\n.ends", 1)


def deck(ohms):
    cells, found = set_damping(ringdeck.netlists(), ohms)
    ring, found_ring = set_damping(ringdeck.ring_netlist(), ohms)
    if found < 8 or found_ring < 4:
        raise spiceio.SimulationError(f"found {found} damping resistors in the cells and {found_ring} in the "
                                      "ring, expected at least 8 and 4")
    ring = ring.replace("xstage1 n0 n1 vctrl vpc vbn vbp vdd vss ring_stage",
                        "xstage1 n0 n1 vctrl vpc vbn vbp vdd vss ring_stage_probe")
    bench = (ringdeck.ROOT / "benches" / "ring" / "ring.sp").read_text()
    body = bench.split(".control")[0]
    body = "\n".join(line for line in body.splitlines()[1:] if not line.lower().startswith(".include"))
    vdd = ringdeck.TT["vdd"]
    return "\n".join([f"* damping sweep, Rs {ohms} ohm", *ringdeck.header(), cells, probe_stage(cells), ring,
                      body,
                      ".control", "set num_threads=1", "option method=trap", "set wr_singlescale", "set wr_vecnames",
                      f"alter vb3 dc = {vdd if CODE & 8 else 0}", f"alter vb2 dc = {vdd if CODE & 4 else 0}",
                      f"alter vb1 dc = {vdd if CODE & 2 else 0}", f"alter vb0 dc = {vdd if CODE & 1 else 0}",
                      "op", "let vmid_now = v(vmid)", "alter vvc dc = $&vmid_now", "echo vmid $&vmid_now",
                      "save all " + " ".join(GM.values()),
                      "tran 5p 50n 0 5p",
                      "wrdata damping.txt v(fb) v(xring.n1) v(ck) i(vdd) i(v.xring.xstage1.vpullup) "
                      "i(v.xring.xstage1.vpulldown) " + " ".join(GM.values()),
                      ".endc", ".end", ""])


def figures(path, vdd, resistance):
    names = ["time", "v(fb)", "v(xring.n1)", "v(ck)", "i(vdd)", "i(v.xring.xstage1.vpullup)",
             "i(v.xring.xstage1.vpulldown)", *GM.values()]
    data = spiceio.read_wrdata(path, names)
    t = data["time"]
    rises = measure.crossings(t, data["v(fb)"], vdd / 2, "rise")
    if len(rises) < SETTLE_EDGES + 6:
        return None
    edges = rises[SETTLE_EDGES:]
    period = float(np.median(np.diff(edges)))
    window = (t >= edges[0]) & (t <= edges[-1])
    n1 = data["v(xring.n1)"][window]

    # Measure the duties at half supply
    duties = {}
    for node in ("v(fb)", "v(xring.n1)", "v(ck)"):
        up = measure.crossings(t, data[node], vdd / 2, "rise")
        down = measure.crossings(t, data[node], vdd / 2, "fall")
        up = up[up > edges[0]]
        down = down[down > up[0]]
        duties[node] = 100 * (down[0] - up[0]) / period
    # Take the damping factor 1 + gm Rs at each input device's peak gm
    # The flicker current of an input device falls by this factor squared, a first estimate
    # that leaves out the starving devices and the resistors' own noise.
    factors = {name: 1 + float(data[vector][window].max()) * resistance[name] for name, vector in GM.items()}
    pull_up = data["i(v.xring.xstage1.vpullup)"][window].max()
    pull_down = data["i(v.xring.xstage1.vpulldown)"][window].max()
    return {
        "f_mhz": 1e-6 / period,
        "swing_low_v": float(n1.min()),
        "swing_high_v": float(n1.max()),
        "duty_fb_pct": duties["v(fb)"],
        "duty_n1_pct": duties["v(xring.n1)"],
        "flicker_db": float(np.mean([20 * np.log10(f) for f in factors.values()])),
        "gm_rs_main_n": factors["main_n"] - 1,
        "duty_ck_pct": duties["v(ck)"],
        "power_mw": measure.supply_power_mw(t, data["i(vdd)"], vdd, edges[0], edges[-1]),
        "pull_up_ma": 1e3 * float(pull_up),
        "pull_down_ma": 1e3 * float(pull_down),
        "asymmetry_pct": 100 * float(pull_up - pull_down) / float(pull_up + pull_down),
    }


def plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    ohms = [max(r["rs_ohm"], 20) for r in rows]
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(7.0, 2.8), dpi=100)
    left.semilogx(ohms, [r["f_mhz"] for r in rows], "o-", label="frequency (MHz)")
    left.semilogx(ohms, [100 * r["power_mw"] for r in rows], "s-", label="power (10 uW)")
    left.set_xlabel("Rs at 1 um (ohm), 0 drawn at 20")
    left.legend(fontsize=7)
    left.grid(True, linewidth=0.3)
    right.semilogx(ohms, [r["pull_up_ma"] for r in rows], "o-", label="peak pull-up (mA)")
    right.semilogx(ohms, [r["pull_down_ma"] for r in rows], "s-", label="peak pull-down (mA)")
    right.semilogx(ohms, [r["swing_high_v"] - r["swing_low_v"] for r in rows], "^-", label="n1 swing (V)")
    right.semilogx(ohms, [-r["flicker_db"] / 10 for r in rows], "v-", label="flicker estimate (10 dB)")
    right.set_xlabel("Rs at 1 um (ohm), 0 drawn at 20")
    right.legend(fontsize=7)
    for axes in (left, right):
        axes.axvline(CHOSEN_OHMS, color="0.5", linestyle="--", linewidth=0.8)
    right.grid(True, linewidth=0.3)
    figure.suptitle(f"Ring at tt, band {CODE}, vctrl at vmid", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=str(ringdeck.ROOT / "build" / "damping"), help="run folder")
    parser.add_argument("--plot", help="save the sweep as this PNG")
    args = parser.parse_args(argv)
    vdd = ringdeck.TT["vdd"]

    rows = []
    stopped = []
    try:
        for ohms in RS_OHMS:
            print(f"running Rs = {ohms} ohm", file=sys.stderr, flush=True)
            folder = Path(args.work) / f"rs{ohms}"
            ringdeck.run(deck(ohms), folder, "damping")
            result = figures(folder / "damping.txt", vdd, stage_ohms(ringdeck.netlists(), ohms))
            if result is None:
                print(f"Rs = {ohms} ohm: fewer than {SETTLE_EDGES + 6} fb edges in 50 ns, stopping the sweep",
                      file=sys.stderr)
                stopped.append(ohms)
                break
            rows.append({"rs_ohm": ohms, **result})
    except spiceio.SimulationError as error:
        print(f"damping_sweep: {error}", file=sys.stderr)
        return 1

    # Print the table and the plot
    print("| Rs at 1 um (ohm) | f (MHz) | n1 swing (V) | fb duty (%) | ck duty (%) | power (mW) "
          "| peak up (mA) | peak down (mA) | asymmetry (%) | gm Rs, main nfet | flicker (dB) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for r in rows:
        print(f"| {r['rs_ohm']} | {r['f_mhz']:.0f} | {r['swing_low_v']:.2f} to {r['swing_high_v']:.2f} "
              f"| {r['duty_fb_pct']:.1f} | {r['duty_ck_pct']:.1f} | {r['power_mw']:.2f} | {r['pull_up_ma']:.2f} "
              f"| {r['pull_down_ma']:.2f} | {r['asymmetry_pct']:+.1f} | {r['gm_rs_main_n']:.2f} "
              f"| {-r['flicker_db']:.1f} |")
    for ohms in stopped:
        print(f"| {ohms} | fewer than {SETTLE_EDGES + 6} periods in 50 ns | | | | | | | | | |")
    if args.plot:
        plot(rows, args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
