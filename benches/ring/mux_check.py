"""Capture flip-flop, samplers and stop of ring_mux."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ringdeck  # noqa: E402

from ledam import measure, spiceio  # noqa: E402

CODE = 8
VCTRL = 0.85
SETUPS_PS = list(range(300, -101, -10))
DELTAS_PS = list(range(-100, 41, 5))
RACE_CODES = (0, 15)
EDGE = 12
REF_HALF_RISE = 75e-12


def bench_body():
    """The ring bench's circuit, stand-ins included, without its control block and include."""
    bench = (ringdeck.ROOT / "benches" / "ring" / "ring.sp").read_text()
    body = bench.split(".control")[0]
    return "\n".join(line for line in body.splitlines()[1:] if not line.lower().startswith(".include"))


def generator_lines():
    """The vpc generator of ring.spice, for the stand-alone mux."""
    ring = ringdeck.ring_netlist()
    lines = re.findall(r"^XMG\d.*(?:\n\+.*)*", ring, re.MULTILINE)
    if len(lines) != 2:
        raise spiceio.SimulationError("ring.spice: vpc generator (XMG1, XMG2) not found")
    return [line.replace("vpc", "vpc_a").replace("vctrl", "vc_a") for line in lines]


def common(vdd, ring=True, enable="pwl(0 0 0.2n 0 0.25n {vdd})"):
    if not ring:
        return [*ringdeck.header(), ringdeck.netlists(), "vdd vdd 0 {vdd}", "vss vss 0 0", *ringdeck.bias_lines()]
    body = bench_body().replace("vsl sl 0 0", "vsl sl 0 pwl(0 0 1 0)").replace("vrf rf 0 0", "vrf rf 0 pwl(0 0 1 0)")
    body = body.replace("ven en 0 pwl(0 0 0.2n 0 0.25n {vdd})", f"ven en 0 {enable}")
    return [*ringdeck.header(), ringdeck.netlists(), ringdeck.ring_netlist(), body]


def flop_deck(vdd):
    """Stand-alone ring_mux: sweep sel's lead on ref, then drop sel."""
    out = ["* capture flip-flop timing", *common(vdd, ring=False),
           "vca vc_a 0 0.85", *generator_lines(),
           "vfa fa 0 0", "rfa fa fb_a 1k",
           "vea ea 0 {vdd}", "rea ea en_a 1k",
           f"vra ra 0 pulse(0 {vdd} 3n 150p 150p 3n 20n)", "rra ra ref_a 50",
           f"vsa sa 0 pulse(0 {vdd} 2.7n 50p 50p 10n 20n)", "rsa sa sel_a 1k",
           "xmux_a ref_a sel_a fb_a en_a vc_a vpc_a vbn vbp n0_a won_a late_a vdd vss ring_mux",
           "xbank_a n0_a vss vss vss vss vss band_bank",
           ".control", "set num_threads=1", "option method=trap", "set wr_singlescale", "set wr_vecnames"]
    for k, setup in enumerate(SETUPS_PS):
        td = 3e-9 + REF_HALF_RISE - setup * 1e-12 - 25e-12
        out += [f"alter @vsa[pulse] = [ 0 {vdd} {td:.4e} 50p 50p 10n 20n ]",
                "tran 2p 4.5n 0 2p",
                f"wrdata flop_{k}.txt v(ref_a) v(sel_a) v(xmux_a.inj)",
                "destroy all"]
    # Drop sel while inj is high
    out += [f"alter @vsa[pulse] = [ 0 {vdd} 2n 50p 50p 1.5n 20n ]",
            "tran 2p 4.5n 0 2p",
            "wrdata flop_clear.txt v(ref_a) v(sel_a) v(xmux_a.inj)",
            ".endc", ".end", ""]
    return "\n".join(out)


def ring_deck(vdd, mode):
    """Full ring at one band: find a natural fb edge, then race inj against it or stop the ring."""
    bits = [vdd if (CODE >> b) & 1 else 0 for b in (3, 2, 1, 0)]
    enable = "pwl(0 0 5n 0 5.05n {vdd})" if mode == "stop" else "pwl(0 0 0.2n 0 0.25n {vdd})"
    out = [f"* ring_mux in the ring, {mode}", *common(vdd, enable=enable),
           ".control", "set num_threads=1", "option method=trap",
           f"alter vb3 dc = {bits[0]}", f"alter vb2 dc = {bits[1]}", f"alter vb1 dc = {bits[2]}",
           f"alter vb0 dc = {bits[3]}", f"alter vvc dc = {VCTRL}"]
    if mode == "stop":
        out += ["tran 2p 12n 0 2p",
                "meas tran n0_rest find v(xring.n0) at=4.9n", "meas tran n1_rest find v(xring.n1) at=4.9n",
                "meas tran fb_rest find v(fb) at=4.9n", "meas tran ck_rest find v(ck) at=4.9n",
                f"meas tran ten when v(ring_en)={vdd / 2} rise=1",
                f"meas tran tn0 when v(xring.n0)={vdd / 2} rise=1",
                f"meas tran tn1 when v(xring.n1)={vdd / 2} fall=1",
                f"meas tran tfb when v(fb)={vdd / 2} rise=1",
                "echo stopped_at $&n0_rest $&n1_rest $&fb_rest $&ck_rest $&ten $&tn0 $&tn1 $&tfb",
                ".endc", ".end", ""]
        return "\n".join(out)
    out += ["tran 2p 40n 0 2p",
            f"meas tran tfb when v(fb)={vdd / 2} rise={EDGE}",
            f"meas tran tfb2 when v(fb)={vdd / 2} rise={EDGE - 6}",
            "let period = (tfb - tfb2)/6",
            "echo natural_at $&tfb $&period"]
    return "\n".join(out + [".endc", ".end", ""])


def race_deck(vdd, clk2q, code):
    """Stand-alone mux whose fb comes through two ring stages with their banks; sweep the ref edge."""
    bits = [vdd if (code >> b) & 1 else 0 for b in (3, 2, 1, 0)]
    out = ["* inj against fb at the mux", *common(vdd, ring=False),
           "vca vc_a 0 0.85", *generator_lines(),
           f"vfi fi 0 pwl(0 0 2.6n 0 2.75n {vdd})", "rfi fi fpre 1k",
           "xpre fpre fin vc_a vpc_a vbn vbp vdd vss ring_stage", "xbank_c fin b3 b2 b1 b0 vss band_bank",
           "cfin fin vss 60f",
           "xdrv fin fb_a vc_a vpc_a vbn vbp vdd vss ring_stage",
           "xbank_a fb_a b3 b2 b1 b0 vss band_bank", "xbank_b n0_a b3 b2 b1 b0 vss band_bank",
           f"vbits3 b3 0 {bits[0]}", f"vbits2 b2 0 {bits[1]}", f"vbits1 b1 0 {bits[2]}", f"vbits0 b0 0 {bits[3]}",
           "* stand-in for the detector replica, the ck buffer and the wire on fb",
           "cfb fb_a vss 60f",
           "vea ea 0 {vdd}", "rea ea en_a 1k",
           "vra ra 0 pwl(0 0 1 0)", "rra ra ref_a 50",
           f"vsa sa 0 pwl(0 0 2.4n 0 2.45n {vdd})", "rsa sa sel_a 1k",
           "xmux_a ref_a sel_a fb_a en_a vc_a vpc_a vbn vbp n0_a won_a late_a vdd vss ring_mux",
           ".control", "set num_threads=1", "option method=trap", "set wr_singlescale", "set wr_vecnames",
           "tran 2p 4.5n 0 2p",
           f"meas tran tfb0 when v(fb_a)={vdd / 2} rise=1",
           "set tfbtext = $&tfb0",
           "setplot const",
           "let tfb0 = $tfbtext"]
    for k, delta in enumerate(DELTAS_PS):
        offset = delta * 1e-12 - clk2q - REF_HALF_RISE
        out += [f"let tr1 = tfb0 + {offset:.5e}",
                "let tr2 = tr1 + 150e-12",
                f"alter @vra[pwl] = [ 0 0 $&tr1 0 $&tr2 {vdd} ]",
                "let tstop = tfb0 + 1.2e-9",
                "tran 2p $&tstop 0 2p",
                f"wrdata race_{code}_{k}.txt v(fb_a) v(xmux_a.inj) v(won_a) v(late_a) v(n0_a)",
                "set lastplot = $curplot", "setplot const", "destroy $lastplot"]
    return "\n".join(out + [".endc", ".end", ""])


def first(t, v, level, edge, after=0.0):
    """First crossing after a time, or None."""
    times = measure.crossings(t, v, level, edge)
    times = times[times > after]
    return float(times[0]) if len(times) else None


def tagged(log, tag, count):
    """Numbers of the last log line that starts with tag."""
    lines = [line.split()[1:] for line in log.splitlines() if line.startswith(tag + " ")]
    if not lines or len(lines[-1]) != count:
        raise spiceio.SimulationError(f"log has no line '{tag}' with {count} numbers")
    return [float(x) for x in lines[-1]]


def flip(x, bits):
    """Midpoint between the last x with bit 1 and the first x with bit 0, for x rising."""
    change = np.flatnonzero(bits[:-1] != bits[1:])
    if len(change) != 1:
        raise spiceio.SimulationError(f"sampler does not flip exactly once: {bits.astype(int).tolist()}")
    k = change[0]
    return (x[k] + x[k + 1]) / 2, bool(bits[k])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", str(ringdeck.ROOT / "build" / "mux_check")))
    args = parser.parse_args(argv)
    work = Path(args.work)
    vdd = ringdeck.corner()["vdd"]

    try:
        # Measure the capture flip-flop's setup and clock-to-Q
        print("running the capture flip-flop sweep", file=sys.stderr, flush=True)
        ringdeck.run(flop_deck(vdd), work, "flop")
        names = ["time", "v(ref_a)", "v(sel_a)", "v(xmux_a.inj)"]
        delays = []
        for k, setup_ps in enumerate(SETUPS_PS):
            data = spiceio.read_wrdata(work / f"flop_{k}.txt", names)
            t_ref = first(data["time"], data["v(ref_a)"], vdd / 2, "rise")
            t_inj = first(data["time"], data["v(xmux_a.inj)"], vdd / 2, "rise")
            delays.append(None if t_inj is None else t_inj - t_ref)
        nominal = delays[0]
        if nominal is None:
            raise spiceio.SimulationError("the flip-flop did not capture with 300 ps of setup")
        setup = SETUPS_PS[0]
        for setup_ps, delay in zip(SETUPS_PS, delays):
            if delay is None or delay > 1.1 * nominal:
                break
            setup = setup_ps
        data = spiceio.read_wrdata(work / "flop_clear.txt", names)
        t_sel = first(data["time"], data["v(sel_a)"], vdd / 2, "fall")
        t_clear = first(data["time"], data["v(xmux_a.inj)"], vdd / 2, "fall")
        if t_sel is None or t_clear is None:
            raise spiceio.SimulationError("inj was not cleared when sel fell")
        clear = t_clear - t_sel

        # Find the free ring's period in band 8
        print("running the free ring", file=sys.stderr, flush=True)
        log = ringdeck.run(ring_deck(vdd, "natural"), work, "natural")
        t_fb, period = tagged(log, "natural_at", 2)

        # Race inj against fb in the fastest and the slowest band
        flips = {}
        for code in RACE_CODES:
            print(f"running the race sweep in band {code}", file=sys.stderr, flush=True)
            ringdeck.run(race_deck(vdd, nominal, code), work, f"race_{code}")
            actual, won, late = [], [], []
            names = ["time", "v(fb_a)", "v(xmux_a.inj)", "v(won_a)", "v(late_a)"]
            for k, delta in enumerate(DELTAS_PS):
                data = spiceio.read_wrdata(work / f"race_{code}_{k}.txt", names)
                t = data["time"]
                t_inj = first(t, data["v(xmux_a.inj)"], vdd / 2, "rise")
                t_edge = first(t, data["v(fb_a)"], vdd / 2, "rise")
                if t_inj is None or t_edge is None:
                    raise spiceio.SimulationError(f"race at {delta} ps: no inj or fb edge")
                actual.append(1e12 * (t_inj - t_edge))
                won.append(data["v(won_a)"][-1] > vdd / 2)
                late.append(data["v(late_a)"][-1] > vdd / 2)
            order = np.argsort(actual)
            won_flip, won_before = flip(np.array(actual)[order], np.array(won)[order])
            late_flip, late_before = flip(np.array(actual)[order], np.array(late)[order])
            if not (won_before and late_before):
                raise spiceio.SimulationError(f"band {code}: won or late reads high with inj after fb")
            flips[code] = (won_flip, late_flip)

        # Stop and start the ring
        print("running stop and start", file=sys.stderr, flush=True)
        log = ringdeck.run(ring_deck(vdd, "stop"), work, "stop")
        n0, n1, fb, ck, t_en, t_n0, t_n1, t_fb1 = tagged(log, "stopped_at", 8)
    except (spiceio.SimulationError, ValueError, OSError) as error:
        print(f"mux_check: {error}", file=sys.stderr)
        return 1

    print(f"flop_clk2q_ps = {1e12 * nominal:.1f}")
    print(f"flop_setup_ps = {setup:.0f}")
    print(f"flop_clear_ps = {1e12 * clear:.1f}")
    print(f"flop_window_pct = {100 * (setup * 1e-12 + nominal) / period:.2f}")
    print(f"ring_period_ps = {1e12 * period:.1f}")
    for code, (won_flip, late_flip) in flips.items():
        print(f"won_flip_band{code}_ps = {won_flip:.1f}")
        print(f"late_delay_band{code}_ps = {-late_flip:.1f}")
    print(f"rest_n0_v = {n0:.3f}")
    print(f"rest_n1_v = {n1:.3f}")
    print(f"rest_fb_v = {fb:.3f}")
    print(f"rest_ck_v = {ck:.3f}")
    print(f"start_n0_first = {int(t_n0 < t_n1 < t_fb1)}")
    print(f"start_delay_ps = {1e12 * (t_n0 - t_en):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
