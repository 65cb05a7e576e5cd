"""Stop and start of the ring through ring_mux."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ringdeck  # noqa: E402

from ledam import spiceio  # noqa: E402

CODE = 8
VCTRL = 0.85


def bench_body():
    """The ring bench's circuit, stand-ins included, without its control block and include."""
    bench = (ringdeck.ROOT / "benches" / "ring" / "ring.sp").read_text()
    body = bench.split(".control")[0]
    return "\n".join(line for line in body.splitlines()[1:] if not line.lower().startswith(".include"))


def stop_deck(vdd):
    """Whole ring in band 8, held stopped for 5 ns and then started."""
    bits = [vdd if (CODE >> bit) & 1 else 0 for bit in (3, 2, 1, 0)]
    body = bench_body().replace("vre re 0 pwl(0 0 0.2n 0 0.25n {vdd})", "vre re 0 pwl(0 0 5n 0 5.05n {vdd})")
    return "\n".join([
        "* ring_mux in the ring, stopped and started", *ringdeck.header(), ringdeck.netlists(),
        ringdeck.ring_netlist(), body,
        ".control", "set num_threads=1", "option method=trap",
        f"alter vb3 dc = {bits[0]}", f"alter vb2 dc = {bits[1]}", f"alter vb1 dc = {bits[2]}",
        f"alter vb0 dc = {bits[3]}", f"alter vvc dc = {VCTRL}",
        "tran 2p 12n 0 2p",
        "meas tran n0_rest find v(xring.n0) at=4.9n", "meas tran n1_rest find v(xring.n1) at=4.9n",
        "meas tran fb_rest find v(fb) at=4.9n", "meas tran ck_rest find v(ck) at=4.9n",
        f"meas tran ten when v(ring_en)={vdd / 2} rise=1",
        f"meas tran tn0 when v(xring.n0)={vdd / 2} rise=1",
        f"meas tran tn1 when v(xring.n1)={vdd / 2} fall=1",
        f"meas tran tfb when v(fb)={vdd / 2} rise=1",
        "echo stopped_at $&n0_rest $&n1_rest $&fb_rest $&ck_rest $&ten $&tn0 $&tn1 $&tfb",
        ".endc", ".end", ""])


def tagged(log, tag, count):
    """Numbers of the last log line that starts with tag."""
    lines = [line.split()[1:] for line in log.splitlines() if line.startswith(tag + " ")]
    if not lines or len(lines[-1]) != count:
        raise spiceio.SimulationError(f"log has no line '{tag}' with {count} numbers")
    return [float(x) for x in lines[-1]]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", str(ringdeck.ROOT / "build" / "mux_check")))
    args = parser.parse_args(argv)
    vdd = ringdeck.corner()["vdd"]

    # Stop and start the ring
    try:
        print("running stop and start", file=sys.stderr, flush=True)
        log = ringdeck.run(stop_deck(vdd), Path(args.work), "stop")
        n0, n1, fb, ck, t_en, t_n0, t_n1, t_fb = tagged(log, "stopped_at", 8)
    except (spiceio.SimulationError, ValueError, OSError) as error:
        print(f"mux_check: {error}", file=sys.stderr)
        return 1

    print(f"rest_n0_v = {n0:.3f}")
    print(f"rest_n1_v = {n1:.3f}")
    print(f"rest_fb_v = {fb:.3f}")
    print(f"rest_ck_v = {ck:.3f}")
    print(f"start_n0_first = {int(t_n0 < t_n1 < t_fb)}")
    print(f"start_delay_ps = {1e12 * (t_n0 - t_en):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
