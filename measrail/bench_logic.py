"""Sequencer bench and reset test in Icarus."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path
from typing import NamedTuple

from measrail import spice

SEQUENCER = "rtl/measrail_sequencer.sv"
MODEL = "rtl/measrail_model.sv"

# The typical corner's measrail_parameters.svh and measrail_trim.svh sit here
INCLUDE_FOLDER = "rtl/bench/typical"

# The testbenches include their shared checks and harness from their own folder
CHECKS_FOLDER = "rtl/bench"

COMPILE_TIMEOUT_S = 120
RUN_TIMEOUT_S = 600
FIRST_WORD = re.compile(r"\s*([a-z_]+)\b")
FIGURE = re.compile(r"^([a-z_]+) = (\d+)$")
RUN_ERROR = re.compile(r"^(ERROR|FATAL|Error|Fatal)\b")


class LogicError(RuntimeError):
    """A testbench that does not compile, run or report its counts."""


class Bench(NamedTuple):
    top: str
    sources: tuple
    figures: tuple


SEQUENCER_BENCH = Bench("measrail_tb", (SEQUENCER, MODEL, "rtl/bench/measrail_tb.sv"),
                            ("failures", "checks"))
RESET_TEST = Bench("measrail_reset_tb", (SEQUENCER, "rtl/bench/measrail_reset_tb.sv"),
                       ("failures", "checks", "unknown_outputs"))


def read_figures(text, names):
    """Counts of the lines 'NAME = N' for each of names.

    A line whose first word is one of the names must be exactly 'NAME = N' with
    N a whole number, and must appear once. Other lines are the bench's progress.
    """
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        named = FIRST_WORD.match(line)
        if not named or named.group(1) not in names:
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise LogicError(f"garbled line {number}: {line.strip()}")
        if match.group(1) in found:
            raise LogicError(f"repeated line {number}: {line.strip()}")
        found[match.group(1)] = int(match.group(2))

    # Miss no count
    for name in names:
        if name not in found:
            raise LogicError(f"no {name} line")
    return found


def run_folder():
    """The bench's run folder under signoff, else a new temporary folder."""
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        return Path(folder)
    return Path(tempfile.mkdtemp(prefix="measrail-logic-"))


def execute(command, cwd, timeout_s, what):
    try:
        return subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{what} ran past {timeout_s} s") from None
    except OSError as failure:
        raise LogicError(f"{what} could not start: {failure}") from None


def run_testbench(bench, folder, include_folder=INCLUDE_FOLDER, root=spice.ROOT):
    """Compile one testbench from the project's rtl/, run it and return its counts."""
    image = Path(folder).resolve() / f"{bench.top}.vvp"
    log = Path(folder) / f"{bench.top}.log"

    # Compile from the project root
    spice.say(f"iverilog {bench.top}")
    command = ["iverilog", "-g2012", "-I", str(include_folder), "-I", CHECKS_FOLDER,
               "-s", bench.top,
               "-o", str(image), *bench.sources]
    done = execute(command, root, COMPILE_TIMEOUT_S, f"iverilog {bench.top}")
    if done.returncode != 0:
        log.write_text(done.stdout + done.stderr)
        first = (done.stderr or done.stdout).strip().splitlines()[:1]
        raise LogicError(f"iverilog {bench.top}: exit {done.returncode}: {' '.join(first)}")

    # Run in the bench's folder
    spice.say(f"vvp {bench.top}")
    done = execute(["vvp", "-n", str(image)], folder, RUN_TIMEOUT_S, f"vvp {bench.top}")
    output = done.stdout + done.stderr
    log.write_text(output)
    if done.returncode != 0:
        raise LogicError(f"vvp {bench.top}: exit {done.returncode}, see {log.name}")
    for line in output.splitlines():
        if RUN_ERROR.match(line.strip()):
            raise LogicError(f"vvp {bench.top}: {line.strip()}")

    # Pass on the bench's own failure lines
    reported = [line for line in output.splitlines() if line.startswith(("FAIL", "UNKNOWN"))]
    for line in reported[:20]:
        spice.say(f"{bench.top}: {line}")
    if len(reported) > 20:
        spice.say(f"{bench.top}: {len(reported) - 20} more in {log.name}")

    counts = read_figures(output, bench.figures)
    spice.say(f"{bench.top}: " + ", ".join(f"{name} {counts[name]}" for name in bench.figures))
    return counts


def main():
    folder = run_folder()
    spice.say(f"logic bench in {folder}")
    sequencer = run_testbench(SEQUENCER_BENCH, folder)
    reset = run_testbench(RESET_TEST, folder)

    print(f"failures = {sequencer['failures'] + reset['failures']}")
    print(f"checks = {sequencer['checks'] + reset['checks']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    return 0


def command():
    """Exit status for signoff: 1 when a compile or a run fails or a count is missing."""
    return spice.exit_status(main, "logic", LogicError, OSError)


if __name__ == "__main__":
    sys.exit(command())
