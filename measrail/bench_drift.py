"""Drift of the corrected reading over temperature after one 27 C trim."""

import json
import os
import sys
from pathlib import Path
from typing import NamedTuple

from measrail import spice, temperature
from measrail.bench_model import (codes, end_temperature_mode, measurement_mode, reference_mode,
                                  temperature_mode)
from measrail.bench_trim_dc import BODY, FILES, check_same_circuit, control, readings
from measrail.trim import (CODES, GAINS, HIGH_MA, LINEAR_LIMIT_V, LOW_MA, MIDDLE_CODE,
                           RANGE_HIGH_MA, RANGE_LOW_MA, Trim, TrimError, choose_gain, trim_at_gain)

# Trim condition
TRIM_CELSIUS = 27
TRIM_SUPPLY_V = 1.2

# Reading conditions of the drift rows
DRIFT_CELSIUS = (-40, 27, 125)
DRIFT_CURRENTS_MA = (0.5, 5.0, 9.5)

SPAN_MA = HIGH_MA - LOW_MA
DATA_FILE = "drift.json"


def condition(celsius, vdda, vcore):
    """Control lines that set the temperature and both supplies."""
    return [f"option temp={celsius}", f"alter vanalog dc={vdda}", f"alter vcore dc={vcore}"]


def trim_control(groups):
    """The trim's searches at 27 C and 1.2 V on both supplies."""
    return "\n".join(condition(TRIM_CELSIUS, TRIM_SUPPLY_V, TRIM_SUPPLY_V)
                     + [control(groups, TRIM_SUPPLY_V)])


def run_trim(name):
    """Gain and code searches at 27 C and 1.2 V, as the production trim reads them."""
    groups = [(gain, current, [MIDDLE_CODE]) for current in (LOW_MA, HIGH_MA) for gain in GAINS]
    text = spice.deck(f"{name} gain search", BODY % trim_control(groups), FILES)
    search = readings(groups, spice.run(text, f"{name}_gain"))
    gain = choose_gain(search)
    result = run_code_search(gain, name)
    check_same_circuit(search, result.readings, gain)
    return result.trim


class CodeSearch(NamedTuple):
    """The trim at one gain and the code search's readings that made it."""
    trim: Trim
    readings: list


def run_code_search(gain, name):
    """The code search and the line at a given gain, at 27 C and 1.2 V."""
    groups = [(gain, current, list(CODES)) for current in (LOW_MA, HIGH_MA)]
    text = spice.deck(f"{name} code search at gain {gain}", BODY % trim_control(groups), FILES)
    found = readings(groups, spice.run(text, f"{name}_code_{gain}"))
    return CodeSearch(trim_at_gain(found, gain), found)


def reading_control(result, conditions, currents):
    """Readings and both temperature taps at each (label, celsius, VDDA, rail) condition.

    The logic levels follow VDDA, as the pins of the product do.
    """
    lines = []
    for label, celsius, vdda, vcore in conditions:
        lines += condition(celsius, vdda, vcore) + codes(result.gain, result.code, vdda)
        for current in currents:
            lines += [f"alter iload dc={current}m", *reference_mode(vdda), "op",
                      f'echo "drift ref {label} {current} $&v(vout)"',
                      *measurement_mode(vdda), "op",
                      f'echo "drift meas {label} {current} $&v(vout)"']
        for tap, word in ((1, "upper"), (0, "lower")):
            lines += [*temperature_mode(vdda, tap), "op",
                      f'echo "drift {word} {label} 0 $&v(vout)"']
        lines += end_temperature_mode()
    return "\n".join(lines)


def run_readings(result, conditions, currents, name):
    """V_REF, V_MEAS and both taps at each condition, keyed by (kind, label, current)."""
    text = spice.deck(f"{name} readings", BODY % reading_control(result, conditions, currents),
                      FILES)
    values = {}
    for row in spice.values(spice.run(text, name), "drift"):
        try:
            if len(row) != 4:
                raise ValueError
            values[(row[0], row[1], float(row[2]))] = float(row[3])
        except ValueError:
            raise TrimError(f"garbled reading line: drift {' '.join(row)}") from None
    for label, _, _, _ in conditions:
        for kind in ("upper", "lower"):
            if (kind, label, 0.0) not in values:
                raise TrimError(f"no {kind} tap at {label}")
        for current in currents:
            for kind in ("ref", "meas"):
                if (kind, label, current) not in values:
                    raise TrimError(f"no {kind} reading at {label} and {current} mA")
    return values


def difference_v(values, label):
    return values[("upper", label, 0.0)] - values[("lower", label, 0.0)]


def apparent_ma(result, values, label, current):
    """Current read through the 27 C line alone."""
    return result.line.current(values[("meas", label, current)] - values[("ref", label, current)])


def main():
    corner = spice.environment("SIGNOFF_CORNER")
    vdda = float(spice.environment("SIGNOFF_VDD"))
    vcore = float(spice.environment("SIGNOFF_VCORE"))
    coefficients = temperature.load_coefficients()

    # Trim at 27 C and 1.2 V
    spice.say(f"trim at {corner}'s process and shunt, {TRIM_CELSIUS} C and {TRIM_SUPPLY_V} V")
    result = run_trim("drift_trim")
    spice.say(f"chose gain {result.gain} and code {result.code}, span {result.span_mv:.1f} mV")

    # Read the trim's temperature point, then the corner's conditions
    conditions = [("trim", TRIM_CELSIUS, TRIM_SUPPLY_V, TRIM_SUPPLY_V)]
    conditions += [(f"t{celsius}", celsius, vdda, vcore) for celsius in DRIFT_CELSIUS]
    values = run_readings(result, conditions, DRIFT_CURRENTS_MA, "drift_readings")
    d27 = difference_v(values, "trim")
    spice.say(f"D(27 C) {d27 * 1e3:.3f} mV at {TRIM_SUPPLY_V} V")

    # Convert every reading
    corrected = {}
    apparent = {}
    measured = {}
    temperature_error = 0.0
    for celsius in DRIFT_CELSIUS:
        label = f"t{celsius}"
        raw_c = temperature.raw_temperature_c(difference_v(values, label), d27)
        measured_c = coefficients.temperature_c(raw_c)
        measured[celsius] = measured_c
        temperature_error = max(temperature_error, abs(measured_c - celsius))
        spice.say(f"{celsius} C reads {measured_c:.2f} C")
        for current in DRIFT_CURRENTS_MA:
            apparent[(celsius, current)] = apparent_ma(result, values, label, current)
            corrected[(celsius, current)] = coefficients.current_ma(apparent[(celsius, current)],
                                                                     measured_c, result.gain)

    # Compare each reading with its 27 C value and with the load
    drift = total = uncorrected = 0.0
    for celsius in DRIFT_CELSIUS:
        for current in DRIFT_CURRENTS_MA:
            change = (corrected[(celsius, current)] - corrected[(27, current)]) / SPAN_MA * 100
            error = (corrected[(celsius, current)] - current) / SPAN_MA * 100
            raw = (apparent[(celsius, current)] - apparent[(27, current)]) / SPAN_MA * 100
            spice.say(f"{celsius} C, {current} mA: corrected {corrected[(celsius, current)]:.4f} mA, "
                      f"drift {change:+.3f} %, total {error:+.3f} %, uncorrected {raw:+.3f} %")
            drift = max(drift, abs(change))
            total = max(total, abs(error))
            uncorrected = max(uncorrected, abs(raw))

    # Count the readings that the product conversion would flag
    # The drift figures take every reading, and these say which of them the
    # conversion refuses: past the linear limit or outside the range once corrected.
    vmeas_high = max(values[("meas", f"t{celsius}", current)]
                     for celsius in DRIFT_CELSIUS for current in DRIFT_CURRENTS_MA)
    flagged = sum(values[("meas", f"t{celsius}", current)] > LINEAR_LIMIT_V
                  or not RANGE_LOW_MA <= corrected[(celsius, current)] <= RANGE_HIGH_MA
                  for celsius in DRIFT_CELSIUS for current in DRIFT_CURRENTS_MA)
    spice.say(f"highest V_MEAS {vmeas_high:.4f} V, {flagged} readings past the linear limit "
              "or the range")

    # Keep every point for the datasheet's plots
    table = [{"celsius": celsius, "current_ma": current,
              "measured_c": measured[celsius],
              "apparent_ma": apparent[(celsius, current)],
              "corrected_ma": corrected[(celsius, current)]}
             for celsius in DRIFT_CELSIUS for current in DRIFT_CURRENTS_MA]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    (folder / DATA_FILE).write_text(json.dumps(table, indent=1) + "\n")

    print(f"drift_pct = {drift:.4f}")
    print(f"total_error_pct = {total:.4f}")
    print(f"temperature_error_c = {temperature_error:.4f}")
    print(f"uncorrected_drift_pct = {uncorrected:.4f}")
    print(f"d27_mv = {d27 * 1e3:.4f}")
    print(f"vmeas_high_v = {vmeas_high:.5f}")
    print(f"flagged_readings = {flagged}")
    return 0


def command():
    """Exit status for signoff: 1 when a simulation fails or a reading is missing."""
    return spice.exit_status(main, "drift", TrimError)


if __name__ == "__main__":
    sys.exit(command())
