"""Temperature drift of the locked model: -40 to 125 degC and back, band held."""

import re
import sys
import time
from pathlib import Path

import numpy as np

from ledam import blockbench, modelbench, modelblocks
from ledam.loopbench import Bench, corner
from ledam.loopdeck import REF_PERIOD
from ledam.modeldeck import RESET_RELEASE, compile_ring, cosim_deck, read_raw, simulate
from ledam.modelrun import LOCKED, Scenario, pulses
from ledam.spiceio import SimulationError

COLD, HOT = -40, 125
N = 8
LOCK_BY_US = 24.0
RAMP_US = 20.0
HOLD_US = 5.0
UNLOCKED = re.compile(r"^cosim: unlocked at ([0-9.]+) us", re.M)


def bench_at(setting, temperature, name):
    """A bench on the corner's models at another temperature, in its own folder."""
    folder = Path(setting["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    header = Path(setting["SIGNOFF_HEADER"]).read_text()
    if not re.search(r"^\.temp\s", header, re.M):
        raise SimulationError("the corner's header sets no .temp to change")
    header = re.sub(r"^\.temp\s+\S+", f".temp {temperature}", header, flags=re.M)
    (folder / "header.spice").write_text(header)
    return Bench(dict(setting, SIGNOFF_HEADER=str(folder / "header.spice"),
                      SIGNOFF_DIR=str(folder)))


def vctrl_for(params, band, frequency):
    """vctrl at which the model's band gives the frequency, held to the tuning table's span."""
    levels = np.linspace(params.tune_v[0], params.tune_v[-1], 801)
    misses = [abs(params.frequency(band, level) - frequency) for level in levels]
    return float(levels[int(np.argmin(misses))])


def loop_gain(params, vctrl, code):
    """g = T_ref K_rel I_cp G_pd / C_loop at a vctrl and gain code."""
    k = modelblocks.k_rel(params.tune_v, params.tune_r, vctrl)
    current = (params.up[code] + params.dn[code]) / 2
    return REF_PERIOD * k * current * params.gain_pd / params.c_loop


def main():
    started = time.time()
    setting = corner()
    blockbench.WORKERS = modelbench.WORKERS
    print(f"drift run on the {setting['SIGNOFF_CORNER']} models from {COLD} to {HOT} degC", flush=True)
    cold, _ = modelbench.measure(bench_at(setting, COLD, "cold"))
    hot, _ = modelbench.measure(bench_at(setting, HOT, "hot"))
    band = modelbench.nearest_band(cold, 800e6)

    # Frequency drift of the band at the cold lock, as a share of the cold frequency
    vctrl = vctrl_for(cold, band, 800e6)
    drift = hot.frequency(band, vctrl) / cold.frequency(band, vctrl) - 1
    print(f"band {band} at {vctrl:.3f} V: {cold.frequency(band, vctrl) / 1e6:.1f} MHz at {COLD} "
          f"degC, {hot.frequency(band, vctrl) / 1e6:.1f} MHz at {HOT} degC, drift "
          f"{100 * drift:+.2f}%", flush=True)

    # Lock cold, then drift to hot and back, frequency linear in time
    end_us = LOCK_BY_US + 2 * RAMP_US + HOLD_US + 3.0
    scenario = Scenario("drift", N, f"{end_us:g}:end", [], end_us)
    transitions, stop, _ = scenario.reference()
    start = RESET_RELEASE + LOCK_BY_US * 1e-6
    points = [(0.0, 0.0), (start, 0.0), (start + RAMP_US * 1e-6, drift),
              (start + (RAMP_US + HOLD_US) * 1e-6, drift),
              (start + (2 * RAMP_US + HOLD_US) * 1e-6, 0.0)]
    folder = Path(setting["SIGNOFF_DIR"]) / "run"
    osdi = compile_ring(folder)
    trim = modelbench.trim_preset(cold)
    deck = cosim_deck(cold, osdi, modelbench.LIBRARY, transitions, stop, drift=points,
                      title="Ledam model locked cold, drifting hot and back")
    text = simulate(folder / "drift", deck, env={"LEDAM_RATIO": str(N), "LEDAM_TRIM": str(trim),
                                                 "LEDAM_SCRIPT": scenario.script})
    data = read_raw(folder / "drift" / "run.raw", ["time", "v(out)", "v(vctrl)"])

    # Judge: lock before the drift and kept through it, pulses, and g at both ends
    locks = [float(value) for value in LOCKED.findall(text)]
    losses = [float(value) for value in UNLOCKED.findall(text)]
    code = re.findall(r"^bringup: band (\d+), gain (\d+), trim (\d+)", text, re.M)
    if not locks or not code:
        raise SimulationError("drift run: the model did not lock cold")
    gain_code = int(code[-1][1])
    t = data["time"]
    drift_start = start
    window = t > drift_start
    narrowest, at = pulses(t[window], data["v(out)"][window])
    v_cold = float(np.interp(drift_start, t, data["v(vctrl)"]))
    v_hot = float(np.interp(start + (RAMP_US + HOLD_US / 2) * 1e-6, t, data["v(vctrl)"]))
    g_cold = loop_gain(cold, v_cold, gain_code)
    g_hot = loop_gain(hot, v_hot, gain_code)
    print(f"locked at {locks[0]:.2f} us, gain code {gain_code}, vctrl {v_cold:.4f} V cold and "
          f"{v_hot:.4f} V hot; losses of lock after the drift began: "
          f"{[value for value in losses if value > LOCK_BY_US] or 'none'}", flush=True)
    print(f"narrowest pulse during the drift {narrowest:.2f}% at "
          f"{(at - RESET_RELEASE) * 1e6:.2f} us", flush=True)
    print(f"drift_pct = {100 * drift:.4f}")
    print(f"lock_losses = {len([value for value in losses if value > LOCK_BY_US])}")
    print(f"min_pulse_pct = {narrowest:.4f}")
    print(f"g_cold = {g_cold:.4f}")
    print(f"g_hot = {g_hot:.4f}")
    print(f"wall_s = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError) as error:
        print(f"drift run failed: {error}", file=sys.stderr)
        sys.exit(1)
