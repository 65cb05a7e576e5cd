"""Controller benches in Icarus."""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
LOGIC = ROOT / "benches" / "logic"
RESET = ROOT / "benches" / "reset"

CASES = [
    "lock_n6_a", "lock_n6_b", "lock_n6_c",
    "lock_n7_a", "lock_n7_b", "lock_n7_c",
    "lock_n8_a", "lock_n8_b", "lock_n8_c",
    "band_midway_n8", "band_midway_n6", "band_fine_n8", "freq_trickle_strong",
    "trim_offset_pos", "trim_offset_neg", "trim_offset_late", "trim_offset_early",
    "cal_fail_band", "cal_fail_gain",
    "reflost_bias", "reflost_band", "reflost_freq", "reflost_gain",
    "reflost_phase", "reflost_trim", "reflost_locked",
    "ref_stuck_high", "ref_stuck_low",
    "ratio_8_to_6", "ratio_6_to_7",
    "reset_locked",
    "div_35", "div_50", "div_50_shifted", "div_75", "div_100", "div_150", "div_200",
    "div_250", "div_333",
    "count_delay_n6", "count_delay_n7", "count_delay_n8",
    "bus_refusals",
]

RESULT = re.compile(r"^result (\S+) checks = (\d+) failures = (\d+)$")
FAIL = re.compile(r"^FAIL (\S+): (.+)$")
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")


class BenchError(Exception):
    """A bench that cannot give a result."""


def parse_case(text, name):
    """Checks, failures and failure messages of one case's log.

    Raises BenchError for a log that lacks its header or result, names another case, or holds
    a line of no known form.
    """
    header = result = None
    messages = []
    for line in text.splitlines():
        if not line.strip() or line.startswith("  "):
            continue
        if line == f"case {name}":
            header = line
            continue
        match = RESULT.match(line)
        if match:
            if match.group(1) != name or result is not None:
                raise BenchError(f"{name}: unexpected result line: {line}")
            result = int(match.group(2)), int(match.group(3))
            continue
        match = FAIL.match(line)
        if match:
            if match.group(1) != name:
                raise BenchError(f"{name}: failure of another case: {line}")
            messages.append(match.group(2))
            continue
        if FINISH.match(line):
            continue
        raise BenchError(f"{name}: unparsed line: {line}")
    if header is None:
        raise BenchError(f"{name}: no case header")
    if result is None:
        raise BenchError(f"{name}: no result line")
    checks, failures = result
    if failures < len(messages) or (failures == 0 and messages):
        raise BenchError(f"{name}: {len(messages)} failure lines against a count of {failures}")
    return checks, failures, messages


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def compile_bench(sources, top, target):
    """Compile with Icarus and return the path of the vvp image."""
    command = [tool("iverilog"), "-g2012", "-s", top, "-o", str(target)] + [str(s) for s in sources]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed:\n{done.stdout}{done.stderr}")
    return target


def run_image(image, arguments, folder):
    done = subprocess.run([tool("vvp"), "-n", str(image)] + arguments, capture_output=True,
                          text=True, cwd=folder)
    if done.returncode != 0:
        raise BenchError(f"vvp exited with {done.returncode}:\n{done.stdout}{done.stderr}")
    if done.stderr.strip():
        raise BenchError(f"vvp wrote to stderr:\n{done.stderr}")
    return done.stdout


def work_folder(name):
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / name))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def rtl_sources():
    sources = sorted(RTL.glob("*.sv"))
    if not sources:
        raise BenchError(f"no RTL in {RTL}")
    return sources


def logic_bench(cases):
    folder = work_folder("logic")
    print(f"logic: compiling {len(rtl_sources())} RTL files with the plant and bench", flush=True)
    image = compile_bench(rtl_sources() + [LOGIC / "ledam_plant.sv", LOGIC / "ledam_tb.sv"],
                          "ledam_tb", folder / "ledam_tb.vvp")
    total_checks = total_failures = 0
    failed = []
    started = time.time()
    for name in cases:
        began = time.time()
        text = run_image(image, [f"+case={name}"], folder)
        (folder / f"{name}.log").write_text(text)
        checks, failures, messages = parse_case(text, name)
        total_checks += checks
        total_failures += failures
        print(f"logic: {name}: {checks} checks, {failures} failed ({time.time() - began:.1f} s)",
              flush=True)
        for message in messages:
            print(f"logic:   {message}", flush=True)
        if failures:
            failed.append(name)
    for name in failed:
        print(f"failed case {name}")
    print(f"logic: {len(cases)} cases in {time.time() - started:.1f} s")
    print(f"checks = {total_checks}")
    print(f"cases = {len(cases)}")
    print(f"failed_cases = {len(failed)}")
    print(f"failures = {total_failures}")


UNKNOWN = re.compile(r"^unknown_outputs = (\d+)$")


def parse_reset(text):
    """Count of unknown output bits from the reset bench's log."""
    counts = []
    for line in text.splitlines():
        if not line.strip() or line.startswith("  "):
            continue
        match = UNKNOWN.match(line)
        if match:
            counts.append(int(match.group(1)))
        elif not FINISH.match(line):
            raise BenchError(f"reset: unparsed line: {line}")
    if len(counts) != 1:
        raise BenchError(f"reset: {len(counts)} unknown_outputs lines, one expected")
    return counts[0]


def reset_bench():
    folder = work_folder("reset")
    print("reset: compiling the RTL with the reset bench", flush=True)
    image = compile_bench(rtl_sources() + [RESET / "ledam_reset_tb.sv"], "ledam_reset_tb",
                          folder / "ledam_reset_tb.vvp")
    text = run_image(image, [], folder)
    (folder / "reset.log").write_text(text)
    for line in text.splitlines():
        if line.startswith("  "):
            print(f"reset:{line}", flush=True)
    print(f"unknown_outputs = {parse_reset(text)}")


def main(argv):
    if not argv or argv[0] not in ("logic", "reset"):
        print("usage: logicbench logic [CASE ...] | reset", file=sys.stderr)
        return 2
    try:
        if argv[0] == "logic":
            unknown = [name for name in argv[1:] if name not in CASES]
            if unknown:
                raise BenchError(f"unknown cases: {' '.join(unknown)}")
            logic_bench(argv[1:] or CASES)
        else:
            reset_bench()
    except BenchError as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
