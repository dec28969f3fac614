"""Linear limit of V_S and the buffer."""

import math
import sys

from measrail import bench_trim_dc, spice
from measrail.trim import (CODES, GAINS, HIGH_MA, LOW_MA, MIDDLE_CODE, TrimError, choose_gain,
                           trim_at_gain)

# Load currents of the sweep, in mA, with the trim's ends first
SWEEP_MA = [LOW_MA, 5.0, HIGH_MA] + [10.0 + 0.5 * step for step in range(61)]

# Loads that the conversion is shown at, in mA
SHOWN_MA = (12.0, 20.0, 30.0, 40.0)

# V_MEAS may leave the line through the trim's ends by 1 percent of span
DEPARTURE_PCT = 1.0


def departures(readings):
    """Each reading's V_MEAS less the line through V_MEAS at 0.5 and 9.5 mA, in percent of span.

    Returns (current, V_MEAS, departure) in order of current.
    """
    ordered = sorted(readings, key=lambda reading: reading.current_ma)
    ends = {}
    for reading in ordered:
        if not all(math.isfinite(value) for value in (reading.current_ma, reading.vmeas_v)):
            raise TrimError(f"reading at {reading.current_ma} mA is not a number")
        for end in (LOW_MA, HIGH_MA):
            if math.isclose(reading.current_ma, end):
                if end in ends:
                    raise TrimError(f"two readings at {end} mA")
                ends[end] = reading.vmeas_v
    for end in (LOW_MA, HIGH_MA):
        if end not in ends:
            raise TrimError(f"no reading at {end} mA")
    span_v = ends[HIGH_MA] - ends[LOW_MA]
    if span_v <= 0:
        raise TrimError(f"V_MEAS falls from {LOW_MA} to {HIGH_MA} mA")
    slope = span_v / (HIGH_MA - LOW_MA)
    return [(r.current_ma, r.vmeas_v,
             100 * (r.vmeas_v - ends[LOW_MA] - slope * (r.current_ma - LOW_MA)) / span_v)
            for r in ordered]


def linear_limit(readings):
    """V_MEAS and load where V_MEAS above 9.5 mA first leaves the line by DEPARTURE_PCT.

    The crossing is interpolated between the last reading within the departure
    and the first beyond it. Returns None when no reading of the sweep leaves
    the line.
    """
    above = [row for row in departures(readings) if row[0] >= HIGH_MA]
    for (current_a, vmeas_a, departure_a), (current_b, vmeas_b, departure_b) in zip(above,
                                                                                     above[1:]):
        if abs(departure_b) > DEPARTURE_PCT:
            share = (DEPARTURE_PCT - abs(departure_a)) / (abs(departure_b) - abs(departure_a))
            return (vmeas_a + share * (vmeas_b - vmeas_a),
                    current_a + share * (current_b - current_a))
    return None


def fold_back(readings):
    """The first load at which V_MEAS falls below the reading before it, or None."""
    rows = departures(readings)
    for (_, vmeas_a, _), (current_b, vmeas_b, _) in zip(rows, rows[1:]):
        if vmeas_b < vmeas_a:
            return current_b
    return None


def trimmed(vdd, corner, name="linear"):
    """The product trim on operating points, as the trim_dc bench runs it.

    name begins the names of the two decks.
    """
    spice.say(f"gain search at {corner}, code {MIDDLE_CODE}")
    groups = [(gain, current, [MIDDLE_CODE]) for current in (LOW_MA, HIGH_MA) for gain in GAINS]
    search = bench_trim_dc.simulate(groups, vdd, f"{name}_gain")
    gain = choose_gain(search)

    spice.say(f"code search at gain {gain}")
    groups = [(gain, current, list(CODES)) for current in (LOW_MA, HIGH_MA)]
    codes = bench_trim_dc.simulate(groups, vdd, f"{name}_code")
    bench_trim_dc.check_same_circuit(search, codes, gain)
    return trim_at_gain(codes, gain)


def show(result, readings):
    """Print the sweep and the conversion of each load that SHOWN_MA names."""
    print("current_ma vref_v vmeas_v departure_pct")
    by_current = {reading.current_ma: reading for reading in readings}
    for current, vmeas, departure in departures(readings):
        print(f"sweep {current:6.2f} {by_current[current].vref_v:.5f} {vmeas:.5f} "
              f"{departure:8.3f}")
    for current in SHOWN_MA:
        reading = by_current[current]
        line_ma = result.line.current(reading.vmeas_v - reading.vref_v)
        converted = result.convert(reading.vref_v, reading.vmeas_v, reading.vref_v)
        print(f"load {current:.0f} mA: the line reads {line_ma:.2f} mA, flagged {converted.status}")


def main():
    vdd = float(spice.environment("SIGNOFF_VDD"))
    corner = spice.environment("SIGNOFF_CORNER")

    # Trim as production does
    result = trimmed(vdd, corner)
    spice.say(f"chose gain {result.gain} and code {result.code}, span {result.span_mv:.1f} mV")

    # Sweep the load at the chosen codes
    groups = [(result.gain, current, [result.code]) for current in SWEEP_MA]
    spice.say(f"load sweep from {SWEEP_MA[0]} to {SWEEP_MA[-1]} mA, {len(groups)} loads")
    readings = bench_trim_dc.simulate(groups, vdd, "linear_sweep")
    show(result, readings)

    # Find where V_MEAS leaves the line
    limit = linear_limit(readings)
    if limit is None:
        raise TrimError(f"V_MEAS stays within {DEPARTURE_PCT} % of span up to {SWEEP_MA[-1]} mA")
    falls = fold_back(readings)
    print(f"gain = {result.gain}")
    print(f"code = {result.code}")
    print(f"span_mv = {result.span_mv:.3f}")
    print(f"linear_limit_v = {limit[0]:.4f}")
    print(f"limit_current_ma = {limit[1]:.2f}")
    print(f"highest_vmeas_v = {max(reading.vmeas_v for reading in readings):.4f}")
    if falls is None:
        print(f"V_MEAS rises at every load up to {SWEEP_MA[-1]} mA")
    else:
        print(f"fold_back_ma = {falls:.2f}")
    return 0


def command():
    """Exit status: 1 when a simulation fails, a reading is missing or no limit is found."""
    return spice.exit_status(main, "linear_limit", TrimError)


if __name__ == "__main__":
    sys.exit(command())
