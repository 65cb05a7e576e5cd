"""Bring-up code against the loop model at a corner."""

import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ledam import blockbench, modelbench
from ledam.loopbench import Bench, corner
from ledam.modeldeck import compile_ring, cosim_deck, simulate
from ledam.modelrun import LOCKED, Scenario
from ledam.spiceio import SimulationError

RATIOS = (6, 7, 8)
STOP_US = 40.0

REPORT_LINE = re.compile(r"^(bringup|cosim):")
OUTCOME_LINE = re.compile(r"^cosim: bring-up ended (.+) after (\d+) bus cycles")
FAILURE_MARKS = ("simulation(s) aborted", "Timestep too small", "d_cosim failed",
                 "Cannot open shared library", "no such node")


def parse_report(text):
    """The bring-up lines of a log and the outcome, or None when the code never ended."""
    report = [line for line in text.splitlines() if REPORT_LINE.match(line)]
    outcome = None
    for line in report:
        match = OUTCOME_LINE.match(line)
        if match:
            outcome = {"outcome": match.group(1), "bus_cycles": int(match.group(2))}
    if outcome is not None:
        for line in report:
            match = re.match(r"^bringup: band (\d+), gain (\d+), trim (\d+), count (\d+)", line)
            if match:
                outcome.update(zip(("band", "gain", "trim", "count"), map(int, match.groups())))
    return report, outcome


def log_failures(text):
    return [line.strip() for line in text.splitlines()
            if any(mark in line for mark in FAILURE_MARKS) or re.match(r"\s*Error\b", line)]


def bringup_run(n, params, osdi, folder, trim):
    """The bring-up code alone at ratio n, from reset release until it reports."""
    scenario = Scenario(f"n{n}", n, "", [], STOP_US)
    transitions, stop, _ = scenario.reference()
    deck = cosim_deck(params, osdi, modelbench.LIBRARY, transitions, stop,
                      title=f"Ledam bring-up code on the model at N = {n}")
    started = time.time()
    text = simulate(folder / scenario.name, deck, env={"LEDAM_RATIO": str(n),
                                                       "LEDAM_TRIM": str(trim)})
    report, outcome = parse_report(text)
    locks = [float(value) for value in LOCKED.findall(text)]
    return {"n": n, "report": report, "outcome": outcome, "failures": log_failures(text),
            "lock_us": locks[0] if locks else None, "wall_s": time.time() - started}


def main():
    setting = corner()
    bench = Bench(setting)
    blockbench.WORKERS = modelbench.WORKERS
    print(f"bring-up at {bench.corner}, vdd {bench.vdd} V", flush=True)
    if not modelbench.LIBRARY.is_file():
        raise SimulationError(f"{modelbench.LIBRARY} not found: build it with make cosim")
    folder = Path(setting["SIGNOFF_DIR"])
    params, _ = modelbench.measure(bench)
    trim = modelbench.trim_preset(params)
    print(f"trim preset {trim}", flush=True)
    osdi = compile_ring(folder / "model")

    with ThreadPoolExecutor(max_workers=modelbench.WORKERS) as pool:
        results = list(pool.map(lambda n: bringup_run(n, params, osdi, folder / "bringup", trim),
                                RATIOS))

    # Report each ratio's run as the bring-up code printed it
    failed = 0
    for result in results:
        print(f"N = {result['n']}:")
        for line in result["report"]:
            if not line.startswith("bringup: poll"):
                print(f"  {line}")
        outcome = result["outcome"]
        state = outcome["outcome"] if outcome else f"no end within {STOP_US:g} us"
        if result["failures"] or not outcome or outcome["outcome"] != "locked":
            failed += 1
        print(f"  N = {result['n']}: {state}, lock at {result['lock_us']} us after reset release, "
              f"{result['wall_s']:.0f} s", flush=True)
        for line in result["failures"][:5]:
            print(f"  log: {line}")
    for result in results:
        if result["lock_us"] is not None:
            print(f"lock_us_n{result['n']} = {result['lock_us']:.3f}")
    print(f"failed_ratios = {failed}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError) as error:
        print(f"bring-up failed: {error}", file=sys.stderr)
        sys.exit(1)
