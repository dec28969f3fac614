"""ngspice runs for the command benches."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STANDARD_CELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
FAILURE = re.compile(r"\b(error|aborted|timestep too small|singular matrix|failed|not available)\b", re.I)

# ngspice tries gmin and source stepping first, warns as each gives up, and
# moves on to the transient operating point, which is only a failure if that
# fails too. A singular matrix inside gmin stepping is one of those warnings,
# and ngspice names one node or two in it.
STEPPING = re.compile(r"^Warning: ((dynamic gmin|true gmin|gmin|source) stepping failed"
                      r"|singular matrix: +check (node \S+|nodes \S+ and \S+))$", re.I)


class SimulationError(RuntimeError):
    """An ngspice run that did not finish cleanly."""


def say(message):
    print(f"[measrail] {message}", flush=True)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set; run this bench through signoff")
    return value


def project_file(relative):
    """A project file, inlined with $ROOT replaced, as signoff does for decks."""
    return (ROOT / relative).read_text().replace("$ROOT", str(ROOT))


def deck(title, body, files=()):
    """Corner header, listed cells, project files and the bench body."""
    parts = [title,
             f".include {environment('SIGNOFF_HEADER')}",
             f".include {os.path.expandvars(STANDARD_CELLS)}",
             f".include {environment('SIGNOFF_NETLIST')}"]
    parts += [project_file(name) for name in files]
    parts += [body, ".end", ""]
    return "\n".join(parts)


def run(text, name, timeout_s=3600):
    """Run one deck in the bench's folder and return its output lines."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / f"{name}.sp"
    path.write_text(text)
    say(f"ngspice {path.name}")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                              text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {timeout_s} s") from None
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit {done.returncode}, see {name}.log")
    for line in (done.stdout + done.stderr).splitlines():
        if STEPPING.match(line.strip()) or line.lstrip().startswith("reading"):
            continue
        if FAILURE.search(line):
            raise SimulationError(f"{name}: {line.strip()}")
    return done.stdout.splitlines()


def exit_status(main, name, *errors):
    """Run a bench's main and give signoff 1 when a simulation or a reading fails."""
    try:
        return main()
    except (SimulationError, *errors) as failure:
        print(f"[measrail] {name} failed: {failure}", file=sys.stderr, flush=True)
        return 1


def values(lines, tag):
    """Numbers of the lines 'tag FIELD ... NUMBER' that a deck echoed."""
    rows = []
    for line in lines:
        fields = line.split()
        if fields and fields[0] == tag:
            rows.append(fields[1:])
    return rows
