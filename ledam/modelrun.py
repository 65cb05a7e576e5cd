"""Model runs under the controller, and their figures."""

import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from ledam.measure import crossings
from ledam.modeldeck import REF_PERIOD, RESET_RELEASE, cosim_deck, read_raw, simulate
from ledam.spiceio import SimulationError

LOCKED = re.compile(r"^cosim: locked at ([0-9.]+) us after reset release$", re.M)
ENDED = re.compile(r"^cosim: bring-up ended (.+) after \d+ bus cycles", re.M)
LATE_STEP = re.compile(r"^cosim: step .+ comes [0-9.]+ us late$", re.M)
STEP_AT_US = 22.0
STEP_PS = -30.0
STEP_CYCLES = 24


class Scenario:
    """One model run: a ratio from reset, a phase step, then bus and reference events.

    `script` holds the bus steps of the test harness (TIME:ACTION, TIME in us after reset
    release), `events` the reference's own: ("loss", start, length), ("stuck", start),
    ("dying", start) or ("drift", start, length, fraction).
    """

    def __init__(self, name, n, script, events, end_us):
        self.name, self.n, self.script, self.events, self.end_us = name, n, script, events, end_us

    def reference(self):
        """Transitions of the normalised reference and the drift points, in deck time."""
        release = RESET_RELEASE
        stop = release + self.end_us * 1e-6 + 1e-6
        step_at = release + STEP_AT_US * 1e-6
        rises = list(np.arange(1e-9, stop, REF_PERIOD))
        rises = [t + (STEP_PS * 1e-12 if t > step_at else 0.0) for t in rises]
        high = {t: REF_PERIOD / 2 for t in rises}
        stuck_at = None
        drift = None
        for event in self.events:
            kind, start = event[0], release + event[1] * 1e-6
            if kind == "loss":
                end = start + event[2] * 1e-6
                rises = [t for t in rises if not start <= t < end]
            elif kind == "stuck":
                rises = [t for t in rises if t < start]
                stuck_at = start
            elif kind == "dying":
                # Each edge later by 20 ps more than the one before, for 10 edges, then none
                kept, late = [], 0.0
                for t in rises:
                    if t >= start:
                        late += 20e-12
                        if late > 200e-12:
                            break
                    kept.append(t + late)
                rises = kept
            elif kind == "drift":
                end = start + event[2] * 1e-6
                drift = [(0.0, 0.0), (start, 0.0), (end, event[3])]
            else:
                raise ValueError(f"unknown reference event {kind}")
        transitions = []
        for t in rises:
            transitions += [(t, 1.0), (t + high.get(t, REF_PERIOD / 2), 0.0)]
        if stuck_at is not None:
            transitions.append((max(stuck_at, transitions[-1][0] + 1e-9), 1.0))
        return transitions, stop, drift


SCENARIOS = (
    Scenario("n6", 6, "24:ratio=8;66:end", [("loss", 50.0, 2.0)], 66.0),
    Scenario("n7", 7, "24:reset;45:end", [("dying", 43.0)], 45.0),
    Scenario("n8", 8, "34:ratio=6;66:end", [("drift", 24.0, 8.0, 0.05), ("stuck", 64.0)], 66.0),
)


def pulses(t, out, level=0.5):
    """Narrowest high or low pulse of out as a share of its burst's period, in %, and where.

    Pulses are grouped into bursts, split where out stays low for more than 1.5 periods (a
    parked gate), and each pulse is judged against its own burst's median period.
    """
    rises = crossings(t, out, level, "rise")
    falls = crossings(t, out, level, "fall")
    if len(rises) < 8 or len(falls) < 8:
        raise ValueError(f"pulses: {len(rises)} rising and {len(falls)} falling edges of out")
    period = float(np.median(np.diff(rises)))
    gaps = np.flatnonzero(np.diff(rises) > 1.5 * period)
    starts = np.r_[0, gaps + 1]
    stops = np.r_[gaps + 1, len(rises)]
    worst, where = 100.0, None
    for first, last in zip(starts, stops):
        burst = rises[first:last]
        if len(burst) < 4:
            local = period
        else:
            local = float(np.median(np.diff(burst)))
        for k, rise in enumerate(burst):
            after = falls[falls > rise]
            if len(after):
                high = after[0] - rise
                if 100 * high / local < worst:
                    worst, where = 100 * high / local, rise
            if k + 1 < len(burst):
                low = burst[k + 1] - after[0] if len(after) else np.nan
                if np.isfinite(low) and 100 * low / local < worst:
                    worst, where = 100 * low / local, after[0]
    return worst, where


def slower_pole(errors, weight_floor=0.05):
    """Magnitude of the slower pole of a settling sequence, from a fit of two real modes,
    A p^k + B q^k, or of one ringing mode, r^k (C cos k phi + D sin k phi), whichever fits
    better. A real mode that carries under 5% of the sequence is left out, so a first-order
    settling gives its one pole."""
    from scipy.optimize import least_squares

    errors = np.asarray(errors, dtype=float)
    if len(errors) < 6:
        raise ValueError(f"settling: {len(errors)} cycles, need 6")
    if not np.any(errors):
        raise ValueError("settling: no error to fit")
    k = np.arange(len(errors))
    scale = float(np.max(np.abs(errors)))
    data = errors / scale

    def real(x):
        return x[0] * x[2] ** k + x[1] * x[3] ** k - data

    def ringing(x):
        return x[0] ** k * (x[2] * np.cos(x[1] * k) + x[3] * np.sin(x[1] * k)) - data

    fits = []
    for start in ([data[0], 0.0, 0.8, 0.3], [data[0] * 2, -data[0], 0.9, 0.6],
                  [0.5 * data[0], 0.5 * data[0], 0.95, 0.1]):
        fits.append(("real", least_squares(real, start, bounds=([-10, -10, 0, 0], [10, 10, 1.2, 1.2]))))
    for start in ([0.8, 0.5, data[0], 0.0], [0.9, 0.2, data[0], 0.0]):
        fits.append(("ringing", least_squares(ringing, start,
                                              bounds=([0, 0.01, -10, -10], [1.2, np.pi, 10, 10]))))
    kind, best = min(fits, key=lambda item: item[1].cost)
    if kind == "ringing":
        return float(best.x[0])
    weights = [abs(best.x[0]) * np.sqrt(np.sum(best.x[2] ** (2 * k))),
               abs(best.x[1]) * np.sqrt(np.sum(best.x[3] ** (2 * k)))]
    poles = [pole for pole, weight in zip(best.x[2:], weights)
             if weight >= weight_floor * sum(weights)]
    return float(max(poles))


def bandwidth_mhz(errors):
    """Loop bandwidth from the slower pole of the settling, f_ref ln(1/|p|) / 2 pi, in MHz."""
    slow = slower_pole(errors)
    if not 0 < slow < 1:
        raise ValueError(f"settling: slower pole {slow:.3f} does not decay")
    return 1e-6 / REF_PERIOD * np.log(1 / slow) / (2 * np.pi)


def window_leads(t, lead, refs, after=150e-12):
    """n0's advance in each window, read just after each reference edge, in ps."""
    return np.interp(np.asarray(refs) + after, t, lead)


def step_errors(t, lead, refs):
    """Advance per window over the settling after the phase step, from the first window after it."""
    step_at = RESET_RELEASE + STEP_AT_US * 1e-6
    after = refs[refs > step_at][:STEP_CYCLES]
    if len(after) < STEP_CYCLES:
        raise ValueError("phase step: the run ends before the settling")
    leads = window_leads(t, lead, after)
    before = window_leads(t, lead, refs[(refs < step_at) & (refs > step_at - 10 * REF_PERIOD)])
    # Drop the step's own window, where the reference alone moved
    return leads[1:] - float(np.median(before))


def run_scenario(scenario, params, osdi, library, folder, trim):
    transitions, stop, drift = scenario.reference()
    deck = cosim_deck(params, osdi, library, transitions, stop, drift=drift,
                      title=f"Ledam model at N = {scenario.n} under the controller, {scenario.name}")
    env = {"LEDAM_RATIO": str(scenario.n), "LEDAM_TRIM": str(trim), "LEDAM_SCRIPT": scenario.script}
    log = simulate(folder / scenario.name, deck, env=env)
    data = read_raw(folder / scenario.name / "run.raw", ["time", "v(out)", "v(refn)", "v(lead)",
                                                         "v(vctrl)"])
    return judge(scenario, log, data)


def judge(scenario, log, data):
    """Lock time, settling, narrowest pulse and the log's report of one run.

    A bring-up that ends without lock is a result, not a failure of the run: its lock time and
    settling are left out, and its pulses are judged if there were any.
    """
    ended = ENDED.search(log)
    if ended is None:
        raise SimulationError(f"{scenario.name}: the bring-up code did not end")
    if LATE_STEP.search(log):
        raise SimulationError(f"{scenario.name}: a script step came after its time: "
                              + LATE_STEP.search(log).group(0))
    locks = [float(value) for value in LOCKED.findall(log)]
    t = data["time"]
    result = {"lock_us": locks[0] if locks else None, "locks_us": locks,
              "outcome": ended.group(1), "errors_ps": [], "bandwidth_mhz": None,
              "min_pulse_pct": None, "min_pulse_at_us": None}
    if locks:
        refs = crossings(t, data["v(refn)"], 0.5, "rise")
        result["errors_ps"] = step_errors(t, data["v(lead)"], refs)
        try:
            result["bandwidth_mhz"] = bandwidth_mhz(result["errors_ps"])
        except ValueError as error:
            result["bandwidth_note"] = str(error)
    if min(len(crossings(t, data["v(out)"], 0.5, edge)) for edge in ("rise", "fall")) >= 8:
        narrowest, at = pulses(t, data["v(out)"])
        result["min_pulse_pct"] = narrowest
        result["min_pulse_at_us"] = (at - RESET_RELEASE) * 1e6
    return result


def run_all(params, osdi, library, folder, trim, workers=2, scenarios=SCENARIOS):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {scenario.name: pool.submit(run_scenario, scenario, params, osdi, library,
                                              folder, trim) for scenario in scenarios}
        return {name: future.result() for name, future in futures.items()}
