"""Sequencer through the kit's OpenROAD flow."""

import math
import os
import signal
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

from measrail import spice

SCRIPT = spice.ROOT / "flow" / "run.sh"
CORNERS = ("slow", "fast")
SLACKS = ("setup_slack_ns", "hold_slack_ns")

# The script stops the flow itself after 25 minutes, and signoff gives the
# bench 30. This limit lies between, for a hang in the timing runs.
TIMEOUT_S = 28 * 60


class FlowError(RuntimeError):
    """A flow run or a report that gives no figures."""


class Figures(NamedTuple):
    route_violations: int
    setup_slack_ns: float
    hold_slack_ns: float


def parse_line(fields):
    """The key and the value of one report line, or ValueError."""
    if len(fields) == 2 and fields[0] == "route_violations":
        count = int(fields[1])
        if count >= 0:
            return fields[0], count
    elif len(fields) == 3 and fields[0] in CORNERS and fields[1] in SLACKS:
        slack = float(fields[2])
        if math.isfinite(slack):
            return (fields[0], fields[1]), slack
    raise ValueError


def read_report(text):
    """Routing violations and the worse slack of the two corners.

    The report has a line 'route_violations N' and, for each corner, the lines
    'CORNER setup_slack_ns X' and 'CORNER hold_slack_ns Y'.
    """
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            key, value = parse_line(fields)
        except ValueError:
            raise FlowError(f"garbled report line {number}: {line.strip()}") from None
        if key in found:
            raise FlowError(f"repeated report line {number}: {line.strip()}")
        found[key] = value

    # Miss no figure at either corner
    if "route_violations" not in found:
        raise FlowError("no route_violations line in the report")
    for corner in CORNERS:
        for name in SLACKS:
            if (corner, name) not in found:
                raise FlowError(f"no {name} line for the {corner} corner in the report")

    return Figures(found["route_violations"],
                   min(found[(corner, "setup_slack_ns")] for corner in CORNERS),
                   min(found[(corner, "hold_slack_ns")] for corner in CORNERS))


def work_folder():
    """The bench's run folder under signoff, else build/flow."""
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) / "flow" if folder else spice.ROOT / "build" / "flow"


def run_flow(work):
    """Run the flow script, and stop it with all its tools on a time-out."""
    spice.say(f"flow/run.sh into {work}")
    with subprocess.Popen(["bash", str(SCRIPT), str(work)], cwd=spice.ROOT,
                          start_new_session=True) as process:
        try:
            status = process.wait(timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"flow/run.sh ran past {TIMEOUT_S} s") from None
    if status != 0:
        raise FlowError(f"flow/run.sh exit {status}")


def main():
    work = work_folder()
    run_flow(work)

    report = work / "flow.rpt"
    if not report.is_file():
        raise FlowError(f"no report at {report}")
    figures = read_report(report.read_text())

    print(f"route_violations = {figures.route_violations}")
    print(f"setup_slack_ns = {figures.setup_slack_ns:.4f}")
    print(f"hold_slack_ns = {figures.hold_slack_ns:.4f}")
    return 0


def command():
    """Exit status for signoff: 1 when the flow fails or a report line is missing."""
    return spice.exit_status(main, "flow", FlowError, OSError)


if __name__ == "__main__":
    sys.exit(command())
