"""Production trim of measrail."""

import math
from dataclasses import dataclass

CODES = range(8)
LOW_MA = 0.5
HIGH_MA = 9.5
WINDOW_LOW_V = 0.1
WINDOW_HIGH_V = 0.3


class TrimError(ValueError):
    """Readings that the trim cannot use."""


@dataclass(frozen=True)
class Reading:
    code: int
    current_ma: float
    vref_v: float
    vmeas_v: float

    @property
    def difference_v(self):
        return self.vmeas_v - self.vref_v


@dataclass(frozen=True)
class Line:
    slope_v_per_ma: float
    intercept_v: float

    def value(self, current_ma):
        return self.slope_v_per_ma * current_ma + self.intercept_v

    def current(self, difference_v):
        return (difference_v - self.intercept_v) / self.slope_v_per_ma


@dataclass(frozen=True)
class Trim:
    code: int
    line: Line
    span_mv: float
    low_v: float
    high_v: float
    room_v: float


def _number(text, what, line_number):
    try:
        value = float(text)
    except ValueError:
        raise TrimError(f"line {line_number}: {what} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise TrimError(f"line {line_number}: {what} '{text}' is not finite")
    return value


def parse_readings(text):
    """Read lines of 'code current_ma vref_v vmeas_v'; '#' starts a comment."""
    readings = []
    for line_number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 4:
            raise TrimError(f"line {line_number}: expected 4 fields, found {len(fields)}: '{raw}'")
        code = _number(fields[0], "code", line_number)
        if code != int(code) or int(code) not in CODES:
            raise TrimError(f"line {line_number}: code '{fields[0]}' is not 0 to 7")
        readings.append(Reading(int(code),
                                _number(fields[1], "current", line_number),
                                _number(fields[2], "V_REF", line_number),
                                _number(fields[3], "V_MEAS", line_number)))
    return readings


def _at(readings, code, current_ma):
    found = [r for r in readings if r.code == code and math.isclose(r.current_ma, current_ma)]
    if not found:
        raise TrimError(f"no reading at code {code} and {current_ma} mA")
    if len(found) > 1:
        raise TrimError(f"{len(found)} readings at code {code} and {current_ma} mA")
    return found[0]


def _check(reading):
    for value in (reading.current_ma, reading.vref_v, reading.vmeas_v):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TrimError(f"reading {reading} holds a value that is not a number")


def fit(readings, code):
    """Two-point line of V_MEAS - V_REF against current at one code."""
    low = _at(readings, code, LOW_MA)
    high = _at(readings, code, HIGH_MA)
    _check(low)
    _check(high)
    slope = (high.difference_v - low.difference_v) / (HIGH_MA - LOW_MA)
    if slope <= 0:
        raise TrimError(f"code {code}: reading falls with current (slope {slope:.4g} V/mA)")
    return Line(slope, low.difference_v - slope * LOW_MA)


def held_values(readings, code):
    values = []
    for reading in readings:
        if reading.code == code:
            _check(reading)
            values += [reading.vref_v, reading.vmeas_v]
    return values


def room(readings, code):
    """Least distance of the held values at a code to the edges of the window."""
    values = held_values(readings, code)
    return min(min(values) - WINDOW_LOW_V, WINDOW_HIGH_V - max(values))


def choose_code(readings):
    """The code whose readings at 0.5 and 9.5 mA leave the most room in the window."""
    search = [r for r in readings
              if math.isclose(r.current_ma, LOW_MA) or math.isclose(r.current_ma, HIGH_MA)]
    rooms = {}
    for code in CODES:
        fit(search, code)
        rooms[code] = room(search, code)

    # Take the lower code on a tie, so that the choice does not hang on reading order
    return max(CODES, key=lambda code: (rooms[code], -code))


def trim(readings):
    code = choose_code(readings)
    line = fit(readings, code)
    low = _at(readings, code, LOW_MA)
    high = _at(readings, code, HIGH_MA)
    values = held_values(readings, code)
    return Trim(code=code, line=line,
                span_mv=1e3 * (high.vmeas_v - low.vmeas_v),
                low_v=min(values), high_v=max(values),
                room_v=room(readings, code))


def residual_pct(line, readings, code):
    """Largest error of the fitted line at one code, as a share of its span."""
    span_v = line.slope_v_per_ma * (HIGH_MA - LOW_MA)
    errors = [abs(r.difference_v - line.value(r.current_ma)) / span_v * 100
              for r in readings if r.code == code]
    if not errors:
        raise TrimError(f"no readings at code {code}")
    return max(errors)
