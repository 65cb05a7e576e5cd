"""Free-running duty cycle at 600, 700 and 800 MHz."""

import time

from ledam import clockdeck
from ledam.bandbench import band_ends, open_circuit
from ledam.dutybench import next_vctrl, predicted_band
from ledam.loopdeck import REF_PERIOD
from ledam.measure import crossings, duty_pct
from ledam.spiceio import SimulationError

RATIOS = (8, 7, 6)
STEPS = 50
# Every vctrl trial starts the ring afresh from its operating point, so that no slow settling
# of vpc after a vctrl step is left in the fit
SETTLE = 60e-9
PERIODS = 8
# Near 800 MHz the duty cycle moves by about 0.02 points a MHz of the ring, so the search
# stops within 0.3% of each target
TOLERANCE = 0.003
TRIALS = 6
VCTRL_RANGE = (0.2, 1.5)
NEVER = 1.0
VECTORS = ("time", "v(out)", "v(ck)", "v(fb)")


def run_at(circuit, n, band, vctrl):
    """Start the free ring at a vctrl and fit its period over PERIODS after SETTLE."""
    target = n / REF_PERIOD
    circuit.set(band=band, ratio=n, vctrl=vctrl, inject=False)
    circuit.reference(NEVER)
    since = clockdeck.T_START + SETTLE
    circuit.start(1 / target / STEPS, since + 4 * (2 * PERIODS + 2) / target, since)
    period, edges, _ = circuit.run_fit(f"free_{n}.txt", since, PERIODS, target)
    return 1 / period, edges


def band_rule(target, first, frequency):
    """Band that BAND keeps for a target, given `frequency(band)` at vmid and a band to start at.

    BAND takes the slowest band still at or above the target and keeps it, or its slower
    neighbour where that lies nearer. Band 0 stands where even it is below the target, and
    band 15 where even it is above.
    """
    band = first
    if frequency(band) >= target:
        while band < 15 and frequency(band + 1) >= target:
            band += 1
    else:
        while band > 0 and frequency(band) < target:
            band -= 1
        if frequency(band) < target:
            return band
    if band == 15:
        return band
    return band + 1 if frequency(band) - target > target - frequency(band + 1) else band


def guess_vctrl(known, target):
    """vctrl for the target through the two measured (vctrl, frequency) points of the band
    nearest to it, or a step at the guessed gain from a single point."""
    nearest = sorted(known, key=lambda point: abs(point[1] - target))[:2]
    return next_vctrl(sorted(nearest, key=lambda point: abs(point[1] - target), reverse=True), target)


def free_duty(circuit, n, band, known):
    """Duty cycle at out with the free ring set within the tolerance of N x 100 MHz.

    `known` holds the band's measured (vctrl, frequency) points so far, at least its vmid, and
    gains this search's points.
    """
    target = n / REF_PERIOD

    # Step vctrl until the ring is within the tolerance
    for trial in range(TRIALS):
        vctrl = guess_vctrl(known, target)
        if not VCTRL_RANGE[0] <= vctrl <= VCTRL_RANGE[1]:
            raise SimulationError(f"band {band} needs vctrl {vctrl:.3f} V for {target / 1e6:.0f} MHz, "
                                  f"outside {VCTRL_RANGE[0]} to {VCTRL_RANGE[1]} V")
        frequency, edges = run_at(circuit, n, band, vctrl)
        known.append((vctrl, frequency))
        print(f"  N = {n}, band {band}: vctrl {vctrl:.4f} V, {frequency / 1e6:.2f} MHz", flush=True)
        if abs(frequency / target - 1) < TOLERANCE:
            break
    else:
        raise SimulationError(f"vctrl search at band {band} did not reach {target / 1e6:.0f} MHz "
                              f"in {TRIALS} steps")

    # Measure the next PERIODS periods at out
    since = edges[edges > clockdeck.T_START + SETTLE][PERIODS]
    period, _, data = circuit.run_fit(f"duty_{n}.txt", since, PERIODS, target, vectors=VECTORS)
    t = data["time"]
    figures = {}
    for node in ("out", "ck"):
        rises = crossings(t, data[f"v({node})"], circuit.vdd / 2, "rise")
        falls = crossings(t, data[f"v({node})"], circuit.vdd / 2, "fall")
        figures[node] = duty_pct(rises[rises > since], falls, PERIODS)
    drift = frequency * period - 1
    return {"band": band, "vctrl": vctrl, "frequency": 1 / period, "drift": drift, **figures}


def main():
    started = time.time()
    circuit, vmid = open_circuit("free duty bench", "free_duty", "N = 6, 7 and 8")

    # Band ends at vmid
    ends = band_ends(circuit, vmid)
    fastest, slowest = ends[0], ends[15]
    print(f"  band 0 {fastest / 1e6:.1f} MHz, band 15 {slowest / 1e6:.1f} MHz at vmid", flush=True)

    # Measure bands at vmid from the predicted one until BAND's choice is clear
    at_vmid = {0: fastest, 15: slowest}
    known = {0: [(vmid, fastest)], 15: [(vmid, slowest)]}

    def frequency(band):
        if band not in at_vmid:
            at_vmid[band], _ = run_at(circuit, n, band, vmid)
            known[band] = [(vmid, at_vmid[band])]
            print(f"  band {band} {at_vmid[band] / 1e6:.1f} MHz at vmid", flush=True)
        return at_vmid[band]

    # Set each target in the band that BAND keeps for it
    results = {}
    for n in RATIOS:
        band = band_rule(n / REF_PERIOD, predicted_band(n / REF_PERIOD, fastest, slowest), frequency)
        results[n] = free_duty(circuit, n, band, known[band])
    circuit.close()

    # Report
    figures = {"vmid_v": vmid}
    for n in sorted(results):
        result = results[n]
        mean, narrow, wide = result["out"]
        print(f"N = {n}: band {result['band']}, vctrl {result['vctrl']:.4f} V, {result['frequency'] / 1e6:.2f} MHz "
              f"({100 * result['drift']:+.2f}% since the fit); out duty {mean:.3f}% "
              f"(pulses {narrow:.3f}% to {wide:.3f}%), ck duty {result['ck'][0]:.3f}%", flush=True)
        figures.update({f"duty_free_{n}_pct": mean, f"band_free_{n}": result["band"],
                        f"vctrl_free_{n}_v": result["vctrl"], f"f_free_{n}_mhz": result["frequency"] / 1e6})

    # Judge the mean over the periods, since at 50 steps a period a single pulse reads about 0.1 points off
    figures["duty_drawn_min"] = min(results[n]["out"][0] for n in results)
    figures["duty_drawn_max"] = max(results[n]["out"][0] for n in results)
    figures["wall_s"] = time.time() - started
    return figures


if __name__ == "__main__":
    clockdeck.command(main, "free duty bench")
