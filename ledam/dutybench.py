"""Duty bench: output duty cycle into 200 fF at 600, 700 and 800 MHz with injection running."""

import time

import numpy as np

from ledam import clockdeck
from ledam.loopdeck import REF_EDGE, REF_PERIOD, RATIO_CODES, bits
from ledam.measure import crossings, duty_pct
from ledam.spiceio import SimulationError, read_wrdata
from ledam.spicesession import Session

# Run N = 8 first, so that its band sets the guesses for the two slower ratios
RATIOS = (8, 7, 6)
# 50 steps a period read the mean duty within 0.05% of 200 steps (duty sweeps)
STEPS = 50
# vpc settles with a time constant of about 15 ns after ring_en or a vctrl step. The injection
# takes up the small period error left after 20 ns, which moves the mean duty by less than 0.05%.
SETTLE = 20e-9
CYCLES = 2
# Reference cycles before the measured ones. A reference that ties with fb at the pins still
# advances n0 through the first ring's mux, and each advance stays; the ring settles at the tie
# within about six cycles.
CONVERGE = 6
END_SETTLE = 10e-9
END_PERIODS = 6
# The duty cycle hardly moves with a percent of frequency, and the reference follows the ring's
# own period in the injected run, so the search stops within 1% of each target.
TOLERANCE = 0.01
TRIALS = 5
# Reference cycles of free running allowed for the period to settle, and the least change of the
# period from one cycle to the next that counts as settled. On the takeover ring vpc settles
# with a time constant of 35 ns at tt and 60 ns at ss_hot after a vctrl step, so the period
# still moves by 0.03% a cycle 18 cycles after it at ss_hot. The reference is then matched to
# the period that the last three fits approach.
FITS = 24
SETTLED = 3e-4
# Relative gain for the first vctrl step, inside the 1.09 to 1.78 /V of every corner (ring sweeps)
GAIN_GUESS = 1.5
VCTRL_RANGE = (0.45, 1.25)
EXTENSIONS = 4
# A pulse source whose first edge lies this far out holds the reference low
NEVER = 1.0
FREE_VECTORS = ("time", "v(fb)", "v(ref_in)", "v(ref)")
VECTORS = ("time", "v(out)", "v(ck)", "v(fb)", "v(ref)", "v(en)")


def predicted_band(target, fastest, slowest):
    """Band whose frequency at vmid lies nearest the target, with 1/f linear in the code."""
    return int(np.argmin(np.abs(band_frequencies(fastest, slowest) - target)))


def band_frequencies(fastest, slowest):
    """Frequency of every band at vmid, with 1/f linear in the code between bands 0 and 15."""
    return 1 / (1 / fastest + (1 / slowest - 1 / fastest) * np.arange(16) / 15)


def next_vctrl(points, target, gain=GAIN_GUESS):
    """vctrl for the target from (vctrl, frequency) points: a secant through the last two, or
    a step at the relative gain from a single point."""
    v2, f2 = points[-1]
    if len(points) == 1:
        return v2 + (target / f2 - 1) / gain
    v1, f1 = points[-2]
    if f2 == f1:
        raise SimulationError(f"ring frequency does not move between vctrl {v1:.4f} and {v2:.4f} V")
    return v2 + (target - f2) * (v2 - v1) / (f2 - f1)


def fitted_period(edges, since, count, skip=0, natural=False):
    """Period fitted through `count` periods of rising edges after a time and `skip` edges, or
    None if too few.

    With `natural`, the longest of the periods is left out and the rest averaged. With injection
    enabled and no reference, the takeover mux holds n0 off in the window cycle, which comes out
    about a quarter of a period long and would skew a straight fit by where it falls.
    """
    after = edges[edges > since][skip:]
    if len(after) < count + 1:
        return None
    if natural:
        periods = np.sort(np.diff(after[:count + 1]))
        return float(np.mean(periods[:-1]))
    return float(np.polyfit(np.arange(count + 1), after[:count + 1], 1)[0])


def settled_period(periods):
    """Period that successive fits approach, taking their changes to shrink geometrically, or
    the last fit where the last three do not show that."""
    if len(periods) < 3:
        return periods[-1]
    first, second, last = periods[-3:]
    before, after = second - first, last - second
    if before == 0 or not 0 < after / before < 0.95:
        return last
    ratio = after / before
    return last + after * ratio / (1 - ratio)


def next_window(edges, n, period, after):
    """Predicted time and number of the first raced fb edge (numbered a multiple of N from the
    ring's start) that comes after a time."""
    number = len(edges)
    while True:
        number += n - number % n if number % n else n
        predicted = edges[-1] + (number - len(edges)) * period
        if predicted > after:
            return predicted, number


def worst(values, centre=50.0):
    """The value farthest from the centre."""
    values = list(values)
    if not values:
        raise ValueError("worst: no values")
    return max(values, key=lambda value: abs(value - centre))


class Circuit:
    """Ring, clock path, counter and reference buffer in one ngspice session."""

    def __init__(self, corner, name="duty"):
        self.corner = corner
        self.vdd = corner.vdd
        self.bench = clockdeck.Bench(corner, name, 800e6, ratio=8)
        deck = self.bench.deck("ring, output gate, counter and reference buffer", 0, 0.85)
        self.session = Session(self.bench.folder, deck)

    def set(self, band=None, ratio=None, vctrl=None, inject=None):
        commands = []
        if band is not None:
            commands += [f"alter vband{3 - index} dc = {self.vdd * level:g}"
                         for index, level in enumerate(bits("band", band, 4))]
        if ratio is not None:
            levels = bits("ratio", RATIO_CODES[ratio], 2)
            commands += [f"alter vratio1 dc = {self.vdd * levels[0]:g}",
                         f"alter vratio0 dc = {self.vdd * levels[1]:g}"]
        if vctrl is not None:
            commands.append(f"alter vvctrl dc = {vctrl:.6f}")
        if inject is not None:
            commands.append(f"alter vinj_en dc = {self.vdd * bool(inject):g}")
        self.session.send(*commands)

    def reference(self, first_edge, period=REF_PERIOD):
        """Reference pulses from 50 ohm with their first rise centred on first_edge."""
        high = period / 2 - REF_EDGE
        self.session.send(f"alter @vref_src[pulse] = [ 0 {self.vdd:g} {first_edge - REF_EDGE / 2:.6e} "
                          f"{REF_EDGE:.3e} {REF_EDGE:.3e} {high:.6e} {period:.6e} ]")

    def start(self, t_max, t_stop, until):
        """Start a new transient from the stopped ring and halt it at `until`."""
        self.t_max = t_max
        self.session.send("delete all", "destroy all", f"stop when time = {until:.6e}",
                          f"tran {t_max:.4e} {t_stop:.6e} 0 {t_max:.4e}")
        self.now = until

    def resume(self, until):
        if until <= self.now:
            return
        self.session.send(f"stop when time = {until:.6e}", "resume")
        self.now = until

    def read(self, name, vectors):
        self.session.send(f"wrdata {name} " + " ".join(vectors[1:]))
        return read_wrdata(self.bench.folder / name, vectors)

    def fb_edges(self, name, vectors=FREE_VECTORS):
        data = self.read(name, vectors)
        edges = crossings(data["time"], data["v(fb)"], self.vdd / 2, "rise")
        return edges[edges > clockdeck.T_START], data

    def run_fit(self, name, since, count, frequency, vectors=FREE_VECTORS, skip=0, natural=False):
        """Run on until `count` fb periods after `since` and `skip` edges are in, and fit their
        period."""
        self.resume(since + (skip + count + 1.5) / frequency)
        for _ in range(EXTENSIONS):
            edges, data = self.fb_edges(name, vectors)
            period = fitted_period(edges, since, count, skip, natural)
            if period is not None:
                return period, edges, data
            missing = skip + count + 1 - len(edges[edges > since])
            self.resume(self.now + (missing + 1) / frequency)
        raise SimulationError(f"only {len(edges[edges > since])} fb edges after {since * 1e9:.1f} ns, "
                              f"the ring does not run at {frequency / 1e6:.0f} MHz")

    def close(self):
        self.session.close()


def vmid_level(circuit):
    """vmid of the bias block at the operating point, with the ring stopped."""
    text = circuit.session.send("op", "print v(vmid)")
    for line in text.splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 2 and words[0].lower() == "v(vmid)":
            return float(words[1])
    raise SimulationError("op: v(vmid) not printed")


def band_end(circuit, band, vmid, fastest, expected):
    """Free frequency of a band at vmid, and the reference buffer's delay, with the reference
    running at 100 MHz and injection off as in a free ring. The step is 50 points of a period
    at `fastest`."""
    circuit.set(band=band, ratio=8, vctrl=vmid, inject=False)
    circuit.reference(5e-9)
    since = clockdeck.T_START + END_SETTLE
    circuit.start(1 / fastest / STEPS, since + 40 * END_PERIODS / expected, since)
    period, _, data = circuit.run_fit(f"band_{band}.txt", since, END_PERIODS, expected, skip=2)
    sources = crossings(data["time"], data["v(ref_in)"], circuit.vdd / 2, "rise")
    buffered = crossings(data["time"], data["v(ref)"], circuit.vdd / 2, "rise")
    if len(sources) == 0 or len(buffered) != len(sources):
        raise SimulationError(f"band {band}: reference edges missing at ref")
    return 1 / period, float(np.median(buffered - sources))


def measure_ratio(circuit, n, band, vctrl, ref_delay):
    """Search vctrl in one transient, then match the reference to the settled ring and inject.

    The reference is held low with injection enabled while the ring runs free. Each vctrl step
    is followed by SETTLE before the period is fitted over one reference cycle. Once the ring
    lies within the tolerance, it runs on a reference cycle at a time until two fits agree
    within SETTLED, and the reference then starts on the next window's fb edge, as in the loop.
    """
    target = n / REF_PERIOD
    circuit.set(band=band, ratio=n, vctrl=vctrl, inject=True)
    circuit.reference(NEVER)
    since = clockdeck.T_START + SETTLE
    span = since + (TRIALS * SETTLE * target + (TRIALS + FITS + CONVERGE + CYCLES + 2) * n) / target
    circuit.start(1 / target / STEPS, span, since)

    # Step vctrl until the free ring is within the tolerance
    points = []
    for trial in range(TRIALS):
        period, edges, _ = circuit.run_fit(f"free_{n}.txt", since, n, target, natural=True)
        points.append((vctrl, 1 / period))
        print(f"  N = {n}, band {band}: vctrl {vctrl:.4f} V, {1e-6 / period:.2f} MHz", flush=True)
        if abs(1 / period / target - 1) < TOLERANCE:
            break
        vctrl = next_vctrl(points, target)
        if not VCTRL_RANGE[0] <= vctrl <= VCTRL_RANGE[1]:
            raise SimulationError(f"band {band} needs vctrl {vctrl:.3f} V for {target / 1e6:.0f} MHz, "
                                  f"outside {VCTRL_RANGE[0]} to {VCTRL_RANGE[1]} V")
        circuit.set(vctrl=vctrl)
        since = circuit.now + SETTLE
    else:
        raise SimulationError(f"vctrl search at band {band} did not reach {target / 1e6:.0f} MHz "
                              f"in {TRIALS} steps")

    # Run on until the period settles
    fits = [period]
    for fit in range(FITS):
        since = edges[edges > since][n - 1]
        settled, edges, _ = circuit.run_fit(f"free_{n}.txt", since, n, target, natural=True)
        change = settled / fits[-1] - 1
        fits.append(settled)
        if abs(change) < SETTLED:
            break
    else:
        raise SimulationError(f"band {band}: the ring's period still moves by {change:+.4%} "
                              f"a reference cycle after {FITS} cycles")
    period = settled_period(fits)
    print(f"  N = {n}: period {period * 1e12:.2f} ps, {change:+.4%} over the last reference cycle, "
          f"{period / fits[-1] - 1:+.4%} still to come", flush=True)

    # Start the reference on the next window
    ref_period = n * period
    window, _ = next_window(edges, n, period, circuit.now + ref_delay + REF_EDGE)
    circuit.reference(window - ref_delay, ref_period)
    start = window + (CONVERGE - 0.5) * ref_period
    circuit.resume(start + CYCLES * ref_period + 3 * period)
    data = circuit.read(f"duty_{n}.txt", VECTORS)
    t = data["time"]
    vdd = circuit.vdd

    # Measure over whole reference cycles, each from half a cycle after a window
    refs = crossings(t, data["v(ref)"], vdd / 2, "rise")
    figures = {}
    for node in ("out", "ck"):
        rises = crossings(t, data[f"v({node})"], vdd / 2, "rise")
        falls = crossings(t, data[f"v({node})"], vdd / 2, "fall")
        figures[node] = duty_pct(rises[rises > start], falls, n * CYCLES)

    # Skew of the reference at the ring against each window's fb edge
    fb = crossings(t, data["v(fb)"], vdd / 2, "rise")
    skews = np.array([fb[np.argmin(np.abs(fb - edge))] - edge for edge in refs[refs > window - period / 2]])
    return {"band": band, "vctrl": vctrl, "frequency": 1 / period, "out": figures["out"],
            "ck": figures["ck"], "skews": skews, "points": points}


def main():
    started = time.time()
    corner = clockdeck.Corner(bench="duty bench")
    print(f"duty bench at {corner.corner}, vdd {corner.vdd} V, N = 6, 7 and 8, one ngspice session", flush=True)
    circuit = Circuit(corner)
    vmid = vmid_level(circuit)

    # Band ends at vmid
    fastest, ref_delay = band_end(circuit, 0, vmid, 800e6, 1.2e9)
    slowest, _ = band_end(circuit, 15, vmid, 800e6, fastest / 3.7)
    print(f"  at vmid {vmid:.4f} V: band 0 {fastest / 1e6:.1f} MHz, band 15 {slowest / 1e6:.1f} MHz, "
          f"reference buffer {ref_delay * 1e12:.1f} ps", flush=True)

    # Guess each ratio's vctrl from the previous ratio's band at vmid
    results = {}
    scale, gain = 1.0, GAIN_GUESS
    predicted = band_frequencies(fastest, slowest)
    for n in RATIOS:
        target = n / REF_PERIOD
        band = predicted_band(target, fastest, slowest)
        guess = float(np.clip(vmid + (target / (scale * predicted[band]) - 1) / gain, vmid - 0.1, vmid + 0.1))
        results[n] = measure_ratio(circuit, n, band, guess, ref_delay)
        points = results[n]["points"]
        if len(points) > 1:
            (v1, f1), (v2, f2) = points[-2:]
            gain = (f2 - f1) / (v2 - v1) / f2
        at_vmid = results[n]["frequency"] * (1 + gain * (vmid - results[n]["vctrl"]))
        scale = at_vmid / predicted[band]
    circuit.close()

    # Report
    figures = {}
    for n in sorted(results):
        result = results[n]
        mean, narrow, wide = result["out"]
        skews = ", ".join(f"{1e12 * skew:+.1f}" for skew in result["skews"])
        print(f"N = {n}: band {result['band']}, vctrl {result['vctrl']:.4f} V, {result['frequency'] / 1e6:.2f} MHz "
              f"after {len(result['points'])} fits; out duty {mean:.3f}% (pulses {narrow:.2f}% to {wide:.2f}%), "
              f"ck duty {result['ck'][0]:.3f}%; fb less ref at the windows {skews} ps", flush=True)
        figures.update({f"duty_{n}_pct": mean, f"duty_{n}_narrow_pct": narrow, f"duty_{n}_wide_pct": wide,
                        f"ck_duty_{n}_pct": result["ck"][0], f"band_{n}": result["band"],
                        f"vctrl_{n}_v": result["vctrl"]})
    figures["duty_pct"] = worst(results[n]["out"][0] for n in sorted(results))
    figures["wall_s"] = time.time() - started
    return figures


if __name__ == "__main__":
    clockdeck.command(main, "duty bench")
