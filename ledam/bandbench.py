"""Band search ends on the ring."""

import time

from ledam import clockdeck
from ledam.dutybench import Circuit, vmid_level
from ledam.loopdeck import REF_PERIOD

# BAND counts ck over 32 reference cycles and keeps an end band while the count lies within
# fine_reach = target32/16 + target32/8 of target32 = 32 N
CYCLES = 32
REACH = 1 / 16 + 1 / 8
# The ring runs from ring_en for 60 ns before the fit, which takes the 0.7% rise of its first
# 60 ns as vpc settles. BAND itself counts after several reference cycles of a running ring.
SETTLE = 60e-9
PERIODS = 16
STEPS = 50
# Ratio for each end band, and the slowest and fastest frequency that it takes at any corner
ENDS = {0: 8, 15: 6}
SPANS = {0: (500e6, 1.5e9), 15: (120e6, 500e6)}


def free_frequency(circuit, band, n, vmid, slowest, fastest):
    """Free frequency of a band with vctrl at vmid, injection off and the reference at 100 MHz.

    The step is 50 points of a period at the fastest frequency expected at any corner, and the
    run is sized for the slowest.
    """
    circuit.set(band=band, ratio=n, vctrl=vmid, inject=False)
    circuit.reference(5e-9)
    since = clockdeck.T_START + SETTLE
    circuit.start(1 / fastest / STEPS, since + 2 * (PERIODS + 2) / slowest, since)
    period, _, _ = circuit.run_fit(f"band_{band}.txt", since, PERIODS, slowest)
    return 1 / period


def open_circuit(bench, folder, what):
    """The ring's circuit at the corner that signoff passes, in one session, and the bias's vmid."""
    corner = clockdeck.Corner(bench=bench)
    print(f"{bench} at {corner.corner}, vdd {corner.vdd} V, {what}", flush=True)
    circuit = Circuit(corner, folder)
    vmid = vmid_level(circuit)
    print(f"  vmid {vmid:.4f} V", flush=True)
    return circuit, vmid


def band_ends(circuit, vmid):
    """Free frequencies of bands 0 and 15 at vmid, each with the ratio that BAND judges it for."""
    return {band: free_frequency(circuit, band, ENDS[band], vmid, *SPANS[band]) for band in ENDS}


def band_count(frequency, n):
    """BAND's count of a ring frequency over its reference cycles, and that count over target32."""
    count = CYCLES * frequency * REF_PERIOD
    return count, count / (CYCLES * n)


def main():
    started = time.time()
    circuit, vmid = open_circuit("band bench", "band", "bands 0 and 15 at vmid")

    # Count each end band as BAND does, from its settled frequency
    figures = {"vmid_v": vmid}
    frequencies = band_ends(circuit, vmid)
    for name, band in (("fast", 0), ("slow", 15)):
        frequency, n = frequencies[band], ENDS[band]
        target = CYCLES * n
        count, share = band_count(frequency, n)
        print(f"  band {band:2d}: {frequency / 1e6:.2f} MHz, count {count:.1f} against target32 {target} "
              f"for N = {n}, kept from {target * (1 - REACH):.0f} to {target * (1 + REACH):.0f}", flush=True)
        figures.update({f"f_band{band}_vmid_mhz": frequency / 1e6, f"band_{name}_count": count,
                        f"band_{name}_reach": share})
    circuit.close()

    if figures["band_fast_reach"] < 1 - REACH:
        print("  band 0 too slow for N = 8: BAND raises cal_fail", flush=True)
    if figures["band_slow_reach"] > 1 + REACH:
        print("  band 15 too fast for N = 6: BAND raises cal_fail", flush=True)
    figures["wall_s"] = time.time() - started
    return figures


if __name__ == "__main__":
    clockdeck.command(main, "band bench")
