"""Characterisation of the temperature correction."""

import argparse
import json
import os
import sys
from pathlib import Path

from measrail import spice, temperature
from measrail.bench_drift import TRIM_CELSIUS, apparent_ma, difference_v, run_readings, run_trim
from measrail.trim import TrimError, write_whole

# Fit grid
# Eight temperatures and five currents at typical supplies, so that the cubic
# terms of the fit rest on more than twice as many points as they have.
CELSIUS = (-40, -20, 0, 27, 50, 75, 100, 125)
CURRENTS_MA = (0.5, 2.75, 5.0, 7.25, 9.5)
POINTS_FILE = "points.json"


def points():
    """Trim at 27 C, read the grid, and write the points for the fit."""
    corner = spice.environment("SIGNOFF_CORNER")
    process = spice.environment("SIGNOFF_PROCESS")
    vdda = float(spice.environment("SIGNOFF_VDD"))
    vcore = float(spice.environment("SIGNOFF_VCORE"))

    # Trim at 27 C and 1.2 V
    spice.say(f"characterisation at {corner} ({process}): trim at {TRIM_CELSIUS} C")
    result = run_trim("characterise_trim")
    spice.say(f"chose gain {result.gain} and code {result.code}, span {result.span_mv:.1f} mV")

    # Read the grid at the corner's supplies
    conditions = [("trim", TRIM_CELSIUS, 1.2, 1.2)]
    conditions += [(f"t{celsius}", celsius, vdda, vcore) for celsius in CELSIUS]
    values = run_readings(result, conditions, CURRENTS_MA, "characterise_readings")
    d27 = difference_v(values, "trim")

    # Write one point for each temperature and current
    found = []
    for celsius in CELSIUS:
        label = f"t{celsius}"
        for current in CURRENTS_MA:
            found.append({"process": process, "temperature_c": celsius, "current_ma": current,
                          "apparent_ma": apparent_ma(result, values, label, current),
                          "difference_v": difference_v(values, label), "reference_v": d27})
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    (folder / POINTS_FILE).write_text(json.dumps(found, indent=1) + "\n")
    spice.say(f"{len(found)} points in {folder / POINTS_FILE}")
    print(f"points = {len(found)}")
    print(f"d27_mv = {d27 * 1e3:.4f}")
    return 0


def fit(files, out):
    """Fit one set of coefficients to the points of every corner and write them."""
    found = []
    for path in files:
        spice.say(f"reading {path}")
        try:
            found += json.loads(Path(path).read_text())
        except (OSError, ValueError) as failure:
            raise TrimError(f"cannot read {path}: {failure}") from None
    processes = sorted({point["process"] for point in found})
    spice.say(f"fitting {len(found)} points of {', '.join(processes)}")
    result = temperature.fit_coefficients(found)
    spice.say(f"worst residuals {result.worst_temperature_c:.3f} C and "
              f"{result.worst_current_pct:.3f} percent of span")
    write_whole(out, temperature.coefficients_text(result))
    spice.say(f"coefficients in {out}")
    return 0


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="step")
    commands.add_parser("points", help="simulate the grid at one corner, through signoff")
    fitting = commands.add_parser("fit", help="fit the coefficients to the corners' points")
    fitting.add_argument("files", nargs="+", type=Path)
    fitting.add_argument("--out", type=Path, required=True)
    options = parser.parse_args(arguments)
    if options.step == "fit":
        return fit(options.files, options.out)
    return points()


def command():
    """Exit status: 1 when a simulation fails, a reading is missing or the fit is refused."""
    return spice.exit_status(main, "characterise", TrimError)


if __name__ == "__main__":
    sys.exit(command())
