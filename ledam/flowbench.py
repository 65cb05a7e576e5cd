"""Controller through the OpenROAD flow."""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
STAGE_PATH = Path("sky130hd") / "ledam_ctrl" / "base"
CORNERS = ("slow", "fast")

CORNER_SLACK = re.compile(r"^(setup|hold) (\S+) (-?\d+(?:\.\d+)?)$")
ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?$")
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$")
DRC_ENTRY = re.compile(r"^violation type: ")
FLOW_STEP = re.compile(r"flow\.sh (\S+) ")

# The flow's own figures, from 6_report.json
METRICS = {
    "setup": "finish__timing__setup__ws",
    "hold": "finish__timing__hold__ws",
    "area": "finish__design__instance__area__stdcell",
    "instances": "finish__design__instance__count__stdcell",
    "taps": "finish__design__instance__count__class:tap_cell",
    "core": "finish__design__core__area",
}

# The report rounds to 0.1 ps and the metric does not
AGREEMENT_NS = 0.0005


class FlowError(Exception):
    """A flow run that cannot give a figure."""


def parse_corner_slacks(text, corners=CORNERS):
    """Setup and hold slack of each corner, in ns, from 6_corner_slack.rpt."""
    slacks = {"setup": {}, "hold": {}}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = CORNER_SLACK.match(line)
        if not match:
            raise FlowError(f"corner slack report: unparsed line: {line}")
        check, corner, value = match.group(1), match.group(2), float(match.group(3))
        if corner not in corners:
            raise FlowError(f"corner slack report: unknown corner {corner}")
        if corner in slacks[check]:
            raise FlowError(f"corner slack report: two {check} lines for {corner}")
        slacks[check][corner] = value
    for check, found in slacks.items():
        missing = [corner for corner in corners if corner not in found]
        if missing:
            raise FlowError(f"corner slack report: no {check} slack for {' '.join(missing)}")
    return slacks


def worst(by_corner):
    """Least slack over the corners."""
    return min(by_corner.values())


def parse_metrics(text):
    """The flow's final figures from 6_report.json."""
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"final metrics: not JSON ({error})") from None
    figures = {}
    for name, key in METRICS.items():
        value = data.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise FlowError(f"final metrics: no number under {key}")
        figures[name] = value
    return figures


def check_agreement(slacks, metrics):
    """The corner report's worst slacks must be the flow's own."""
    for check in ("setup", "hold"):
        ours, flows = worst(slacks[check]), metrics[check]
        if abs(ours - flows) > AGREEMENT_NS:
            raise FlowError(f"worst {check} slack {ours} ns of the corner report differs from "
                            f"the flow's {flows} ns")


def parse_route_log(text):
    """Violations after the last detailed routing pass, and antenna nets after it."""
    routed = antennas = None
    for line in text.splitlines():
        match = ROUTE_COUNT.match(line.strip())
        if match:
            routed = int(match.group(1))
            antennas = None
            continue
        match = ANTENNA_NETS.match(line.strip())
        if match:
            antennas = int(match.group(1))
    if routed is None:
        raise FlowError("route log: no violation count of the detailed router")
    if antennas is None:
        raise FlowError("route log: no antenna check after the last routing pass")
    return routed, antennas


def parse_drc_report(text):
    """Number of entries in the detailed router's violation report."""
    count = 0
    for line in text.splitlines():
        if not line.strip() or line[0] in " \t":
            continue
        if not DRC_ENTRY.match(line):
            raise FlowError(f"route violation report: unparsed line: {line}")
        count += 1
    return count


def check_constraints(text):
    """check_setup prints nothing for fully constrained timing."""
    lines = [line for line in text.splitlines() if line.strip()]
    if lines:
        shown = "\n".join(lines[:10])
        raise FlowError(f"check_setup found {len(lines)} problem lines:\n{shown}")


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise FlowError(f"{name} is not installed")
    return path


def work_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run_flow(folder, cores):
    """Run the stock flow in folder from synthesis to the final report."""
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    if not (Path(flow_home) / "Makefile").is_file():
        raise FlowError(f"no OpenROAD-flow-scripts Makefile under {flow_home} (FLOW_HOME)")
    for tool_name in ("make", "yosys", "openroad"):
        tool(tool_name)

    # Start from an empty flow folder, so no stage is taken from an earlier run
    for name in ("objects", "logs", "reports", "results"):
        shutil.rmtree(folder / name, ignore_errors=True)

    # yosys-abc hangs with a long TMPDIR
    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES=str(cores))
    env.setdefault("PDK_ROOT", "/opt/pdk")
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               "finish"]
    log_path = folder / "flow.log"
    print(f"flow: {' '.join(command)} with {cores} cores in {folder}", flush=True)
    started = time.time()
    with open(log_path, "w") as log, subprocess.Popen(
            command, cwd=folder, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
            text=True) as process:
        for line in process.stdout:
            log.write(line)
            match = FLOW_STEP.search(line)
            if match:
                print(f"flow: {match.group(1)} at {time.time() - started:.0f} s", flush=True)
        process.wait()
    elapsed = time.time() - started
    if process.returncode != 0:
        tail = "".join(log_path.read_text().splitlines(keepends=True)[-30:])
        raise FlowError(f"the flow stopped with status {process.returncode} after "
                        f"{elapsed:.0f} s:\n{tail}")
    return elapsed


def figures(folder):
    """Slacks, violations, area and cells from the reports of a finished run."""
    reports = folder / "reports" / STAGE_PATH
    logs = folder / "logs" / STAGE_PATH
    check_constraints(read(reports / "6_check_setup.rpt"))
    slacks = parse_corner_slacks(read(reports / "6_corner_slack.rpt"))
    metrics = parse_metrics(read(logs / "6_report.json"))
    check_agreement(slacks, metrics)
    routed, antennas = parse_route_log(read(logs / "5_2_route.log"))
    listed = parse_drc_report(read(reports / "5_route_drc.rpt"))
    if listed != routed:
        raise FlowError(f"the router counted {routed} violations and its report lists {listed}")
    result = {
        "setup_slack_ns": worst(slacks["setup"]),
        "hold_slack_ns": worst(slacks["hold"]),
        "drc_violations": routed,
        "antenna_nets": antennas,
        "area_um2": metrics["area"],
        "core_area_um2": metrics["core"],
        "cells": metrics["instances"] - metrics["taps"],
    }
    for check in ("setup", "hold"):
        for corner, value in slacks[check].items():
            result[f"{check}_slack_{corner}_ns"] = value
    return result


def main(argv):
    if argv:
        print("usage: flowbench", file=sys.stderr)
        return 2
    try:
        folder = work_folder()
        cores = int(os.environ.get("NUM_CORES") or os.cpu_count() or 1)
        elapsed = run_flow(folder, cores)
        found = figures(folder)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cores = {cores}")
    print(f"wall_time_s = {elapsed:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
