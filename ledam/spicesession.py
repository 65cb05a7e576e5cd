"""Interactive ngspice session"""

import os
import subprocess
from pathlib import Path

from ledam.spiceio import ABORT_MARKS, ERROR_LINE, SimulationError

MARK = "@@ledam-done"


class Session:
    """One ngspice process in pipe mode that holds a circuit for a whole bench.

    The circuit is parsed once, so every analysis of the session sees the same mismatch
    draw, and a halted transient can be altered and resumed.
    """

    def __init__(self, folder, deck, log="run.log"):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "run.sp").write_text(deck)
        self.log = open(self.folder / log, "w")
        self.count = 0

        # Start one thread of ngspice
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        self.process = subprocess.Popen(
            ["ngspice", "-p", "run.sp"], cwd=self.folder, env=environment, stdin=subprocess.PIPE,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace", bufsize=1)

        # Refuse a deck with lines that ngspice skipped
        text = self.send("set num_threads=1", "set wr_singlescale", "set wr_vecnames")
        skipped = [line.strip() for line in text.splitlines() if "ignored" in line]
        if skipped:
            self.close()
            raise SimulationError(f"{self.folder}: {skipped[0]}")

    def send(self, *commands):
        """Run control commands and return their output; any error or abort raises."""
        self.count += 1
        mark = f"{MARK} {self.count}"
        if self.process.poll() is not None:
            raise SimulationError(f"{self.folder}: ngspice exited with status {self.process.returncode}")
        for command in commands:
            self.log.write(f"> {command}\n")
        self.process.stdin.write("\n".join(commands) + f"\necho {mark}\n")
        self.process.stdin.flush()

        # Read up to the mark
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == mark:
                break
            lines.append(line)
        else:
            self.log.flush()
            raise SimulationError(f"{self.folder}: ngspice stopped during '{commands[-1]}'")
        self.log.flush()
        for line in lines:
            if ERROR_LINE.match(line) or any(mark in line for mark in ABORT_MARKS):
                raise SimulationError(f"{self.folder}: {line.strip()} (after '{commands[-1]}')")
        return "".join(lines)

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait()
        self.log.close()
        if self.process.returncode != 0:
            raise SimulationError(f"{self.folder}: ngspice exited with status {self.process.returncode}")

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        if kind is None:
            self.close()
            return
        self.process.kill()
        self.process.wait()
        self.log.close()
