"""Production trim of measrail."""

import argparse
import json
import math
import os
import statistics
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

GAINS = range(8)
CODES = range(8)
MIDDLE_CODE = 4
LOW_MA = 0.5
HIGH_MA = 9.5
TARGET_SPAN_MV = 155.0
WINDOW_LOW_V = 0.1
WINDOW_HIGH_V = 0.3
VALID_WINDOW_V = 0.020

# Each trim point on the product path is the mean of 16 readings. Only ngspice,
# whose devices make no noise, may enter a point of one reading. A study of
# fewer readings on a noisy source lowers least_count for its own points.
LEAST_COUNT = 16
NOISELESS_SOURCE = "ngspice"

# Readings more than 5 percent of span outside 0.5 to 9.5 mA are out of range
RANGE_MARGIN = 0.05
RANGE_LOW_MA = LOW_MA - RANGE_MARGIN * (HIGH_MA - LOW_MA)
RANGE_HIGH_MA = HIGH_MA + RANGE_MARGIN * (HIGH_MA - LOW_MA)

# V_MEAS past 0.306 V leaves the line through the trim's ends by more than 1
# percent of span. The linear_limit bench of the crossing configuration found
# 0.3068 V at slow_cold and 0.3093 V at fast_hot on operating points, at 11.3
# and 11.1 mA, where MP3's curvature rather than a clip sets the departure.
LINEAR_LIMIT_V = 0.306

# Conversion results
VALID = "valid"
INVALID = "invalid"
OUT_OF_RANGE = "out_of_range"

# Temperature trim point
REFERENCE_C = 27.0
TAP_LOW_V = 0.0
TAP_HIGH_V = 1.2

# Spans whose distances to the target differ by less than 0.1 mV tie. That is
# far below the reading's noise of about 0.65 mV rms and above the few uV that a
# transient's first frame leaves, so numerical noise cannot pick G.
TIE_MV = 0.1


class TrimError(ValueError):
    """Readings that the trim cannot use."""


@dataclass(frozen=True)
class RawReading:
    """One frame's V_REF and V_MEAS at a trim point."""
    gain: int
    code: int
    current_ma: float
    vref_v: float
    vmeas_v: float


@dataclass(frozen=True)
class Reading:
    """A trim point: the mean of count readings at one gain, code and current.

    least_count is the fewest readings that the point may hold. It is LEAST_COUNT
    on the product path and takes no part in comparing points.
    """
    gain: int
    code: int
    current_ma: float
    vref_v: float
    vmeas_v: float
    count: int
    source: str
    least_count: int = field(default=LEAST_COUNT, kw_only=True, compare=False, repr=False)

    def __post_init__(self):
        _check_count(f"gain {self.gain}, code {self.code} and {self.current_ma} mA",
                     self.count, self.source, self.least_count)

    @property
    def difference_v(self):
        return self.vmeas_v - self.vref_v


def _check_count(point, count, source, least_count):
    """Refuse a trim point whose source, count or least count is not given properly."""
    if not isinstance(source, str) or not source or len(source.split()) != 1:
        raise TrimError(f"{point}: source {source!r} is not one word")
    if not isinstance(count, int) or isinstance(count, bool) or count < 1:
        raise TrimError(f"{point}: count {count!r} is not a whole number of readings")
    if not isinstance(least_count, int) or isinstance(least_count, bool) or least_count < 1:
        raise TrimError(f"{point}: least count {least_count!r} is not a whole number "
                        "of readings")
    if count < least_count and source != NOISELESS_SOURCE:
        readings = "reading" if count == 1 else "readings"
        raise TrimError(f"{point}: {count} {readings} from {source}, "
                        f"a trim point needs at least {least_count}")


@dataclass(frozen=True)
class RawTemperature:
    """One temperature reading: the upper tap in one frame and the lower tap in the next."""
    upper_v: float
    lower_v: float


@dataclass(frozen=True)
class TemperaturePoint:
    """The temperature trim point: the mean of count tap differences at 27 C."""
    difference_v: float
    count: int
    source: str
    least_count: int = field(default=LEAST_COUNT, kw_only=True, compare=False, repr=False)

    def __post_init__(self):
        point = f"temperature point at {REFERENCE_C:g} C"
        _check_count(point, self.count, self.source, self.least_count)
        if (not isinstance(self.difference_v, (int, float))
                or not math.isfinite(self.difference_v) or self.difference_v <= 0):
            raise TrimError(f"{point}: tap difference {self.difference_v!r} is not a positive "
                            "number")


@dataclass(frozen=True)
class Line:
    slope_v_per_ma: float
    intercept_v: float

    def value(self, current_ma):
        return self.slope_v_per_ma * current_ma + self.intercept_v

    def current(self, difference_v):
        return (difference_v - self.intercept_v) / self.slope_v_per_ma


@dataclass(frozen=True)
class Conversion:
    """A converted reading, whose current_ma is None unless its status is valid.

    temperature_c is the die temperature of a temperature-corrected conversion,
    from a pair that is neither garbled nor stale, and None otherwise.
    """
    status: str
    current_ma: float | None
    temperature_c: float | None = None

    @property
    def valid(self):
        return self.status == VALID


def reading_valid(vref_v, stored_vref_v):
    """True when a reading's V_REF lies within VALID_WINDOW_V of the stored V_REF."""
    return (math.isfinite(vref_v) and math.isfinite(stored_vref_v)
            and abs(vref_v - stored_vref_v) <= VALID_WINDOW_V)


def frame_valid(vref_v, previous_vref_v, stored_vref_v):
    """True when both V_REF samples around a frame's V_MEAS pass reading_valid.

    A frame takes V_MEAS about 1 us before its own V_REF, so the V_REF of the
    frame before must pass too. The two then bracket V_MEAS on a rail that rises
    or falls. A frame with no frame before it is invalid.
    """
    return (previous_vref_v is not None and reading_valid(previous_vref_v, stored_vref_v)
            and reading_valid(vref_v, stored_vref_v))


@dataclass(frozen=True)
class Trim:
    gain: int
    code: int
    line: Line
    vref_v: float
    span_mv: float
    low_v: float
    high_v: float
    room_v: float
    temperature: TemperaturePoint | None = field(default=None, kw_only=True)

    def convert(self, vref_v, vmeas_v, previous_vref_v, *, wake=False):
        """Current of one reading, or a flag that carries no current.

        A monitored rail that is off or ramping holds both values near 0 V, and
        their zero difference would convert to a plausible current, so such a
        reading is flagged invalid. wake is the sequencer's WAKE_FRAME at the
        frame's V_MEAS conversion, which marks the first frame that converts
        after a power-down or a reset. The reader holds no V_REF from before the
        release, and the marked frame's earlier V_REF was sampled within about
        2 us of it, while the bias may still be starting, so that frame is
        flagged invalid as well. A reading more than 5 percent of span
        outside the trimmed range, or with V_MEAS past LINEAR_LIMIT_V, is flagged
        out of range, because the line is only known inside it and a load far
        above it clips V_S and the buffer.
        """
        # Drop the V_REF before a marked frame
        if wake:
            previous_vref_v = None

        if not (frame_valid(vref_v, previous_vref_v, self.vref_v) and math.isfinite(vmeas_v)):
            return Conversion(INVALID, None)
        current_ma = self.line.current(vmeas_v - vref_v)
        if vmeas_v > LINEAR_LIMIT_V or not RANGE_LOW_MA <= current_ma <= RANGE_HIGH_MA:
            return Conversion(OUT_OF_RANGE, None)
        return Conversion(VALID, current_ma)


# Reading records

def _number(text, what, line_number):
    try:
        value = float(text)
    except ValueError:
        raise TrimError(f"line {line_number}: {what} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise TrimError(f"line {line_number}: {what} '{text}' is not finite")
    return value


def _whole(text, what, allowed, line_number):
    value = _number(text, what, line_number)
    if value != int(value) or int(value) not in allowed:
        raise TrimError(f"line {line_number}: {what} '{text}' is not {allowed[0]} to {allowed[-1]}")
    return int(value)


def _fields(line, count, what, raw, line_number):
    fields = line.split()
    if len(fields) != count:
        raise TrimError(f"line {line_number}: expected {count} fields of {what}, "
                        f"found {len(fields)}: '{raw}'")
    return fields


@dataclass(frozen=True)
class Record:
    """A parsed record: its source, the raw current readings and the raw temperature readings."""
    source: str
    raw: list
    temperature: list


def _tap(text, what, line_number):
    value = _number(text, what, line_number)
    if not TAP_LOW_V <= value <= TAP_HIGH_V:
        raise TrimError(f"line {line_number}: {what} '{text}' lies outside "
                        f"{TAP_LOW_V:g} to {TAP_HIGH_V:g} V")
    return value


def parse_record_text(text):
    """Source, raw current readings and raw temperature readings of a record.

    The record names its source once, on a line 'source NAME' ahead of every
    point. A line 'point GAIN CODE CURRENT_MA' opens a trim point, and each line
    'VREF_V VMEAS_V' under it is one raw reading of that point. A line
    'temperature' opens the temperature point at 27 C, and each line
    'UPPER_V LOWER_V' under it is one temperature reading, the upper tap of one
    frame and the lower tap of the next. '#' starts a comment.
    """
    source = None
    points = []
    raw = []
    temperature = []
    temperature_point = None
    open_point = None
    for line_number, text_line in enumerate(text.splitlines(), start=1):
        line = text_line.split("#", 1)[0].strip()
        if not line:
            continue
        keyword = line.split()[0]

        # Name the source once, ahead of the points
        if keyword == "source":
            name = _fields(line, 2, "'source NAME'", text_line, line_number)[1]
            if source is not None:
                raise TrimError(f"line {line_number}: a second source line")
            if points or temperature_point is not None:
                raise TrimError(f"line {line_number}: the source must come before every point")
            source = name

        # Open a point, and refuse one that was opened before
        elif keyword == "point":
            fields = _fields(line, 4, "'point GAIN CODE CURRENT_MA'", text_line, line_number)
            gain = _whole(fields[1], "gain", GAINS, line_number)
            code = _whole(fields[2], "code", CODES, line_number)
            current_ma = _number(fields[3], "current", line_number)
            for first in points:
                if ((first["gain"], first["code"]) == (gain, code)
                        and math.isclose(first["current_ma"], current_ma)):
                    raise TrimError(f"line {line_number}: point at gain {gain}, code {code} and "
                                    f"{current_ma} mA repeats the point on line {first['line']}")
            open_point = {"line": line_number, "gain": gain, "code": code,
                          "current_ma": current_ma, "count": 0}
            points.append(open_point)

        # Open the temperature point, once
        elif keyword == "temperature":
            _fields(line, 1, "'temperature'", text_line, line_number)
            if temperature_point is not None:
                raise TrimError(f"line {line_number}: temperature point repeats the point on "
                                f"line {temperature_point['line']}")
            temperature_point = {"line": line_number, "count": 0}
            open_point = temperature_point

        # Add a raw temperature reading to the temperature point
        elif open_point is not None and open_point is temperature_point:
            fields = _fields(line, 2, "'UPPER_V LOWER_V'", text_line, line_number)
            upper_v = _tap(fields[0], "upper tap", line_number)
            lower_v = _tap(fields[1], "lower tap", line_number)
            if upper_v <= lower_v:
                raise TrimError(f"line {line_number}: upper tap {upper_v:g} V does not lie above "
                                f"lower tap {lower_v:g} V")
            temperature.append(RawTemperature(upper_v, lower_v))
            open_point["count"] += 1

        # Add a raw reading to the open point
        else:
            if open_point is None:
                raise TrimError(f"line {line_number}: reading before the first point: "
                                f"'{text_line}'")
            fields = _fields(line, 2, "'VREF_V VMEAS_V'", text_line, line_number)
            raw.append(RawReading(open_point["gain"], open_point["code"],
                                  open_point["current_ma"],
                                  _number(fields[0], "V_REF", line_number),
                                  _number(fields[1], "V_MEAS", line_number)))
            open_point["count"] += 1

    # Refuse an empty point or record
    if temperature_point is not None:
        points.append(temperature_point)
    for point in sorted(points, key=lambda point: point["line"]):
        if point["count"] == 0:
            name = "temperature point" if point is temperature_point else "point"
            raise TrimError(f"line {point['line']}: {name} has no readings")
    if source is None:
        raise TrimError("the record names no source")
    if not raw:
        raise TrimError("the record holds no readings")
    return Record(source, raw, temperature)


def parse_record(text):
    """Source and raw current readings of a record, whose temperature lines are checked too."""
    record = parse_record_text(text)
    return record.source, record.raw


def average(raw, source, least_count=LEAST_COUNT):
    """Trim points from raw readings, one point for each gain, code and current.

    A point with fewer than least_count readings is refused unless its source is
    ngspice.
    """
    if not raw:
        raise TrimError("no raw readings to average")
    groups = {}
    for reading in raw:
        for value in (reading.current_ma, reading.vref_v, reading.vmeas_v):
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise TrimError(f"raw reading {reading} holds a value that is not a number")
        key = (reading.gain, reading.code, reading.current_ma)
        groups.setdefault(key, []).append(reading)
    return [Reading(gain, code, current_ma,
                    statistics.fmean(r.vref_v for r in group),
                    statistics.fmean(r.vmeas_v for r in group),
                    count=len(group), source=source, least_count=least_count)
            for (gain, code, current_ma), group in groups.items()]


def average_temperature(raw, source, least_count=LEAST_COUNT):
    """Temperature point from raw temperature readings, or None when there are none."""
    if not raw:
        return None
    for reading in raw:
        for value in (reading.upper_v, reading.lower_v):
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise TrimError(f"raw temperature reading {reading} holds a value that is not "
                                "a number")
    return TemperaturePoint(statistics.fmean(r.upper_v - r.lower_v for r in raw),
                            count=len(raw), source=source, least_count=least_count)


def read_record(text):
    """Trim points of a record."""
    source, raw = parse_record(text)
    return average(raw, source)


def read_temperature(text):
    """Temperature point of a record, or None when it holds no temperature lines."""
    record = parse_record_text(text)
    return average_temperature(record.temperature, record.source)


def _check(reading):
    for value in (reading.current_ma, reading.vref_v, reading.vmeas_v):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TrimError(f"reading {reading} holds a value that is not a number")


def _at(readings, gain, code, current_ma):
    found = [r for r in readings
             if r.gain == gain and r.code == code and math.isclose(r.current_ma, current_ma)]
    if not found:
        raise TrimError(f"no reading at gain {gain}, code {code} and {current_ma} mA")
    if len(found) > 1:
        raise TrimError(f"{len(found)} readings at gain {gain}, code {code} and {current_ma} mA")
    _check(found[0])
    return found[0]


def _ends(readings):
    """The readings at 0.5 and 9.5 mA, which the searches use."""
    return [r for r in readings
            if math.isclose(r.current_ma, LOW_MA) or math.isclose(r.current_ma, HIGH_MA)]


# Line and span at one pair of codes

def fit(readings, gain, code):
    """Two-point line of V_MEAS - V_REF against current at one pair of codes."""
    low = _at(readings, gain, code, LOW_MA)
    high = _at(readings, gain, code, HIGH_MA)
    slope = (high.difference_v - low.difference_v) / (HIGH_MA - LOW_MA)
    if slope <= 0:
        raise TrimError(f"gain {gain}, code {code}: reading falls with current "
                        f"(slope {slope:.4g} V/mA)")
    return Line(slope, low.difference_v - slope * LOW_MA)


def span_mv(readings, gain, code):
    """V_MEAS at 9.5 mA less V_MEAS at 0.5 mA."""
    return 1e3 * (_at(readings, gain, code, HIGH_MA).vmeas_v
                  - _at(readings, gain, code, LOW_MA).vmeas_v)


def held_values(readings, gain, code):
    values = []
    for reading in readings:
        if reading.gain == gain and reading.code == code:
            _check(reading)
            values += [reading.vref_v, reading.vmeas_v]
    if not values:
        raise TrimError(f"no readings at gain {gain}, code {code}")
    return values


def room(readings, gain, code):
    """Least distance of the held values at one pair of codes to the edges of the window."""
    values = held_values(readings, gain, code)
    return min(min(values) - WINDOW_LOW_V, WINDOW_HIGH_V - max(values))


# Gain search at the middle code

def gain_spans(readings):
    """Span at every G with K at the middle code, in mV."""
    search = _ends(readings)
    spans = {}
    for gain in GAINS:
        fit(search, gain, MIDDLE_CODE)
        spans[gain] = span_mv(search, gain, MIDDLE_CODE)
    return spans


def choose_gain(readings):
    """The G whose span at the middle code lies nearest TARGET_SPAN_MV.

    Both spans of a tie serve the rule equally well, so the side only has to be
    fixed. A tie goes to the lower G, which keeps the choice independent of the
    order of the readings.
    """
    distances = {gain: abs(span - TARGET_SPAN_MV) for gain, span in gain_spans(readings).items()}
    nearest = min(distances.values())
    return min(gain for gain in GAINS if distances[gain] - nearest < TIE_MV)


# Code search at the chosen gain

def choose_code(readings, gain):
    """The K whose readings at 0.5 and 9.5 mA leave the most room in the window."""
    search = _ends(readings)
    rooms = {}
    for code in CODES:
        fit(search, gain, code)
        rooms[code] = room(search, gain, code)

    # Take the lower code on a tie, so that the choice does not hang on reading order
    return max(CODES, key=lambda code: (rooms[code], -code))


def trim_at_gain(readings, gain):
    """K search, line and stored V_REF at a G that the gain search chose."""
    code = choose_code(readings, gain)
    low = _at(readings, gain, code, LOW_MA)
    high = _at(readings, gain, code, HIGH_MA)
    values = held_values(readings, gain, code)
    return Trim(gain=gain, code=code, line=fit(readings, gain, code),
                vref_v=(low.vref_v + high.vref_v) / 2,
                span_mv=span_mv(readings, gain, code),
                low_v=min(values), high_v=max(values),
                room_v=room(readings, gain, code))


def trim(readings):
    """Whole trim on one record that holds both searches."""
    return trim_at_gain(readings, choose_gain(readings))


def residual_pct(line, readings, gain, code):
    """Largest error of the fitted line at one pair of codes, as a share of its span."""
    span_v = line.slope_v_per_ma * (HIGH_MA - LOW_MA)
    errors = [abs(r.difference_v - line.value(r.current_ma)) / span_v * 100
              for r in readings if r.gain == gain and r.code == code]
    if not errors:
        raise TrimError(f"no readings at gain {gain}, code {code}")
    return max(errors)


# Command

def say(message):
    print(f"[measrail] {message}", flush=True)


def result_text(result, readings):
    counts = [reading.count for reading in readings]
    values = {"source": readings[0].source,
              "points": len(readings),
              "least_count": min(counts),
              "gain": result.gain,
              "code": result.code,
              "slope_v_per_ma": result.line.slope_v_per_ma,
              "intercept_v": result.line.intercept_v,
              "vref_v": result.vref_v,
              "span_mv": result.span_mv,
              "low_v": result.low_v,
              "high_v": result.high_v,
              "room_v": result.room_v,
              "temperature_difference_v": None,
              "temperature_count": None}
    if result.temperature is not None:
        values["temperature_difference_v"] = result.temperature.difference_v
        values["temperature_count"] = result.temperature.count
    return json.dumps(values, indent=2) + "\n"


def write_whole(path, text):
    """Write through a temporary file, so that a failed write leaves no partial result."""
    temporary = path.with_name(path.name + ".partial")
    try:
        temporary.write_text(text)
        os.replace(temporary, path)
    finally:
        temporary.unlink(missing_ok=True)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Average a record of trim readings and trim.")
    parser.add_argument("record", type=Path, help="record of raw readings")
    parser.add_argument("--out", type=Path, required=True, help="trim result, JSON")
    options = parser.parse_args(arguments)

    # Read and average the record
    try:
        text = options.record.read_text()
    except OSError as failure:
        raise TrimError(f"cannot read {options.record}: {failure.strerror}") from None
    record = parse_record_text(text)
    readings = average(record.raw, record.source)
    temperature = average_temperature(record.temperature, record.source)
    counts = [reading.count for reading in readings]
    say(f"{options.record}: {len(readings)} points from {readings[0].source}, "
        f"{min(counts)} to {max(counts)} readings each")

    # Trim
    result = replace(trim(readings), temperature=temperature)
    say(f"chose gain {result.gain} and code {result.code}, span {result.span_mv:.1f} mV, "
        f"V_REF {result.vref_v:.4f} V")
    if temperature is None:
        say("no temperature point, so a conversion with temperature correction refuses "
            "this trim")
    else:
        say(f"temperature point D27 {temperature.difference_v:.5f} V from "
            f"{temperature.count} readings")

    # Write the result
    try:
        write_whole(options.out, result_text(result, readings))
    except OSError as failure:
        raise TrimError(f"cannot write {options.out}: {failure.strerror}") from None
    say(f"trim result in {options.out}")
    return 0


def command(arguments=None):
    """Exit status: 1 when the record is refused, and then nothing is written."""
    try:
        return main(arguments)
    except TrimError as failure:
        print(f"[measrail] trim refused: {failure}", file=sys.stderr, flush=True)
        return 1


if __name__ == "__main__":
    sys.exit(command())
