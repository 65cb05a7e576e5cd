"""ngspice runs and outputs."""

import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ABORT_MARKS = ("simulation(s) aborted", "doAnalyses: TRAN:  Timestep too small")
ERROR_LINE = re.compile(r"\s*(Error|ERROR)\b(?!\s*=)")
FIGURE_LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)")
FAILED_MEASURE = (
    re.compile(r"^\s*Error:\s*measure\s+(\S+)"),
    re.compile(r"^\s*\.?meas(?:ure)?\s+\S+\s+(\S+)\b.*\bfailed", re.IGNORECASE),
)


class SimulationError(RuntimeError):
    """A simulation or its output that cannot give a figure."""


def run_ngspice(deck, cwd, log=None):
    """Run `ngspice -b deck` in cwd and return the log text.

    A relative deck or log path is taken from cwd. The log is written before any check.
    """
    cwd = Path(cwd)
    deck_path = cwd / deck
    if not deck_path.is_file():
        raise SimulationError(f"{deck_path}: deck not found")

    # Run one thread
    # OMP_NUM_THREADS backs up the deck's num_threads setting in case a deck leaves it out.
    env = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(
        ["ngspice", "-b", str(deck)], cwd=cwd, env=env,
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace",
    )
    text = result.stdout
    if log is not None:
        (cwd / log).write_text(text)

    # Check exit and log
    if result.returncode != 0:
        raise SimulationError(f"{deck_path}: ngspice exited with status {result.returncode}")
    for number, line in enumerate(text.splitlines(), 1):
        if ERROR_LINE.match(line) or any(mark in line for mark in ABORT_MARKS):
            raise SimulationError(f"{deck_path}: log line {number}: {line.strip()}")
    return text


def run_many(jobs, workers=2):
    """Run several (deck, cwd, log) jobs of run_ngspice, `workers` at a time, each in its own
    folder; returns their logs in order and raises the first failure."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_ngspice, deck, cwd, log) for deck, cwd, log in jobs]
        return [future.result() for future in futures]


def read_wrdata(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of the requested vectors as numpy arrays. Names match case-insensitively.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: wrdata file not found")
    lines = path.read_text().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if len(lines) < 2:
        raise SimulationError(f"{path}: no data rows")

    # Locate requested columns
    header = [name.lower() for name in lines[0].split()]
    columns = {}
    for name in names:
        found = [index for index, column in enumerate(header) if column == name.lower()]
        if len(found) != 1:
            problem = "not in the header" if not found else "in the header more than once"
            raise SimulationError(f"{path}: vector {name} {problem}")
        columns[name] = found[0]

    # Parse rows
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(header):
            raise SimulationError(
                f"{path}: line {number} has {len(fields)} fields, header has {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise SimulationError(f"{path}: line {number} has an unparsable number") from None
        if not all(math.isfinite(value) for value in row):
            raise SimulationError(f"{path}: line {number} has a non-finite number")
        rows.append(row)

    data = np.array(rows)
    return {name: data[:, index].copy() for name, index in columns.items()}


def read_figures(text, names, source="log"):
    """Parse `name = number` lines from ngspice print, meas or echo output.

    The last value of a name is returned. A failed measure or a garbled value of that name
    anywhere in the text raises, because ngspice keeps the old value of a failed meas.
    """
    values = {}
    bad = {}
    failed = set()
    for line in text.splitlines():
        for pattern in FAILED_MEASURE:
            match = pattern.match(line)
            if match:
                failed.add(match.group(1).lower())
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name = match.group(1).lower()
        try:
            value = float(match.group(2))
        except ValueError:
            bad[name] = match.group(2)
            continue
        if math.isfinite(value):
            values[name] = value
        else:
            bad[name] = match.group(2)

    # Check each requested figure
    figures = {}
    for name in names:
        key = name.lower()
        if key in failed:
            raise SimulationError(f"{source}: measure {name} failed")
        if key in bad:
            raise SimulationError(f"{source}: figure {name} has value '{bad[key]}'")
        if key not in values:
            raise SimulationError(f"{source}: figure {name} missing")
        figures[name] = values[key]
    return figures


def leaf_netlists(cells, root):
    """The leaf netlists as text, from signoff's netlist or from build/xschem under root."""
    if "SIGNOFF_NETLIST" in os.environ:
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    parts = []
    for cell in cells:
        path = Path(root) / "build" / "xschem" / f"{cell}.spice"
        if not path.is_file():
            raise SimulationError(f"{path}: netlist not found, run make netlists")
        parts.append(path.read_text())
    return "\n".join(parts)
