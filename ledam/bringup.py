"""Bring-up code against the behavioural loop."""

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

from ledam.loopdeck import BEHAVIOURAL, BLOCKS, CONTROL_EDGE, REF_EDGE, REF_PERIOD, ROOT, TOP, TOP_PORTS

RUN_DIR = ROOT / "build" / "run" / "bringup"
LIBRARY = ROOT / "build" / "bringup" / "ledam_cosim.so"

VDD = 1.8
TIME_STEP = 2.5e-12
STOP = 32e-6
RESET_RELEASE = 200e-9
BUS_PERIOD = 20e-9
COSIM_DELAY = 100e-12
REF_DELAY = 2e-9
VCTRL_START = 0.85

# Bit order of the wrapper's two vectors, most significant bit first
SENSE = ("rst_n", "refck", "div", "won", "late", "parked", "state3", "state2", "state1", "state0",
         "bus_clk")
DRIVE = ("bias_en", "ring_en", "cnt_rst_n", "inj_en", "acq", "cp_en", "preset", "trickle",
         "pump_up", "pump_dn", "gate_en", "ratio1", "ratio0", "band3", "band2", "band1", "band0",
         "trim3", "trim2", "trim1", "trim0", "cp_gain4", "cp_gain3", "cp_gain2", "cp_gain1",
         "cp_gain0", "done")

REPORT_LINE = re.compile(r"^(bringup|cosim):")
OUTCOME_LINE = re.compile(r"^cosim: bring-up ended (.+) after (\d+) bus cycles")
FAILURE_MARKS = ("simulation(s) aborted", "Timestep too small", "d_cosim failed",
                 "Cannot open shared library", "no such node")


def bringup_deck(library, *, time_step=TIME_STEP, stop=STOP, behavioural=BEHAVIOURAL, top=TOP):
    """Return the text of the bring-up deck: the behavioural loop driven by the controller."""
    if time_step <= 0 or stop <= RESET_RELEASE:
        raise ValueError("the time step must be positive and the run must outlast the reset")
    missing = set(SENSE) - set(TOP_PORTS) - {"rst_n", "bus_clk"}
    if missing or set(DRIVE) - set(TOP_PORTS) - {"done"}:
        raise ValueError("the wrapper's vectors do not match the ports of the top")

    lines = ["* Ledam bring-up, N = 8, behavioural loop under the controller", ""]

    # Include the behavioural blocks and the top
    lines += [f'.include "{Path(behavioural) / (block + ".spice")}"' for block in BLOCKS]
    lines += [f'.include "{Path(top)}"', ""]

    # Supply and reference
    high = REF_PERIOD / 2 - REF_EDGE
    lines += [f"vanalog vdd 0 {VDD}",
              f"vref ref_src 0 pulse(0 {VDD} {REF_DELAY:.6e} {REF_EDGE:.3e} {REF_EDGE:.3e} "
              f"{high:.6e} {REF_PERIOD:.3e})",
              "rref ref_src ref_in 50", ""]

    # Pulse reset once, then release it, and run the bus clock
    # The short high pulse gives the verilated flops a falling reset edge, since a two-state
    # model starts with every signal at 0.
    edge = CONTROL_EDGE
    lines += [f"vrst rst_n 0 pwl(0 0 2n 0 {2e-9 + edge:.4e} {VDD} 4n {VDD} {4e-9 + edge:.4e} 0 "
              f"{RESET_RELEASE:.4e} 0 {RESET_RELEASE + edge:.4e} {VDD})",
              f"vbus bus_clk 0 pulse(0 {VDD} 5n {edge:.3e} {edge:.3e} "
              f"{BUS_PERIOD / 2 - edge:.4e} {BUS_PERIOD:.3e})", ""]

    # Bridge the plant into the controller and its controls back out
    sense_digital = " ".join(f"d_{name}" for name in SENSE)
    drive_digital = " ".join(f"d_{name}" for name in DRIVE)
    drive_analog = " ".join(f"{name}_src" if name != "done" else "done" for name in DRIVE)
    lines += [f"asense [{' '.join(SENSE)}] [{sense_digital}] cosim_adc",
              f"actrl [{sense_digital}] [{drive_digital}] ledam_ctrl",
              f"adrive [{drive_digital}] [{drive_analog}] cosim_dac"]
    lines += [f"r{name} {name}_src {name} 1k" for name in DRIVE if name != "done"]
    lines += ["rdone done 0 1meg", ""]
    lines += [f".model ledam_ctrl d_cosim simulation=\"{Path(library).resolve()}\" "
              f"delay={COSIM_DELAY:.3e}",
              f".model cosim_adc adc_bridge (in_low={VDD / 2} in_high={VDD / 2} "
              "rise_delay=1e-12 fall_delay=1e-12)",
              f".model cosim_dac dac_bridge (out_low=0 out_high={VDD} out_undef={VDD / 2} "
              f"t_rise={edge:.3e} t_fall={edge:.3e})", ""]

    # Load the output and place the top
    lines += ["cload out 0 200f",
              "xdut " + " ".join(TOP_PORTS) + " vdd 0 ledam", "",
              f".ic v(xdut.vctrl)={VCTRL_START}",
              ".option method=trap", ""]

    # Run until the bring-up code reports its end
    # Saving only the stop node and vctrl keeps a run of some million steps in memory.
    lines += [".save v(done) v(xdut.vctrl)",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              f"stop when v(done) > {VDD / 2}",
              f"tran 1n {stop:.6e} 0 {time_step:.4e}",
              "let end_time = time[length(time) - 1]",
              "let end_done = v(done)[length(time) - 1]",
              "echo bench: simulation ended at $&end_time s with done at $&end_done V",
              "linearize v(xdut.vctrl)",
              "wrdata vctrl.txt v(xdut.vctrl)",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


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


def trim_vctrl(path, end_time):
    """Drop the rows that linearize writes past the end of a stopped run."""
    lines = path.read_text().splitlines()
    kept = lines[:1] + [line for line in lines[1:] if float(line.split()[0]) <= end_time]
    path.write_text("\n".join(kept) + "\n")
    return len(kept) - 1


def log_failures(text):
    return [line.strip() for line in text.splitlines()
            if any(mark in line for mark in FAILURE_MARKS) or re.match(r"\s*Error\b", line)]


def run(library, folder, time_step, stop):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "bringup.sp"
    deck.write_text(bringup_deck(library, time_step=time_step, stop=stop))
    print(f"bench: deck {deck}, step {time_step * 1e12:g} ps, "
          f"stop {stop * 1e6:g} us", flush=True)

    # Run ngspice and echo the bring-up lines as they come
    env = dict(os.environ, OMP_NUM_THREADS="1")
    started = time.monotonic()
    lines = []
    with subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, env=env, text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          errors="replace") as process:
        for line in process.stdout:
            lines.append(line)
            if REPORT_LINE.match(line) or line.startswith("bench:"):
                print(line.rstrip(), flush=True)
    wall = time.monotonic() - started
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = "".join(lines)
    (folder / "bringup.log").write_text(text)
    print(f"bench: ngspice exit {process.returncode}, wall {wall / 60:.1f} min, "
          f"cpu {(cpu.ru_utime + cpu.ru_stime) / 60:.1f} min")
    return process.returncode, text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ledam.bringup")
    parser.add_argument("--library", type=Path, default=LIBRARY,
                        help="d_cosim library with the controller and the bring-up code")
    parser.add_argument("--step", type=float, default=TIME_STEP, help="largest time step, s")
    parser.add_argument("--stop", type=float, default=STOP, help="end of the run, s")
    parser.add_argument("--folder", type=Path, default=RUN_DIR)
    args = parser.parse_args(argv)
    if not args.library.is_file():
        print(f"bench: {args.library} not found, build it with make cosim")
        return 1

    status, text = run(args.library, args.folder, args.step, args.stop)
    failures = log_failures(text)
    _, outcome = parse_report(text)
    end = re.search(r"^bench: simulation ended at (\S+) s", text, re.M)
    if end and (args.folder / "vctrl.txt").is_file():
        rows = trim_vctrl(args.folder / "vctrl.txt", float(end.group(1)))
        print(f"bench: {rows} rows of vctrl in {args.folder / 'vctrl.txt'}")

    # Judge the run
    if status != 0 or failures:
        for line in failures[:10]:
            print(f"bench: log: {line}")
        print(f"bench: FAILED, ngspice exit {status}")
        return 1
    if outcome is None:
        print(f"bench: FAILED, the bring-up code did not end within {args.stop * 1e6:g} us")
        return 1
    if outcome["outcome"] != "locked":
        print(f"bench: FAILED, bring-up ended {outcome['outcome']}")
        return 1
    print("bench: bring-up locked")
    return 0


if __name__ == "__main__":
    sys.exit(main())
