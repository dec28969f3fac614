"""Temperature conversion of measrail."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy

from measrail.trim import (HIGH_MA, INVALID, LINEAR_LIMIT_V, LOW_MA, OUT_OF_RANGE, RANGE_HIGH_MA,
                           RANGE_LOW_MA, REFERENCE_C, TAP_HIGH_V, TAP_LOW_V, VALID, Conversion,
                           TrimError, frame_valid)

SPAN_MA = HIGH_MA - LOW_MA
REFERENCE_K = 300.15
ZERO_C_K = 273.15
TERMS = 3

# A raw temperature outside -60 to 160 C comes from a garbled pair, not from the die
RAW_LOW_C = -60.0
RAW_HIGH_C = 160.0

# A pair whose lower tap lies more than 1024 frames (2 ms at 2 us a frame) before
# a reading is stale. That is far longer than the 64-frame request period, so the
# requests have stopped, and short against the die's thermal time constant.
STALE_FRAMES = 1024

# The temperature of a reading is the mean of the last eight good pairs. One
# pair carries about 0.75 mV rms of noise on D in the model, near 1.9 C, and
# eight pairs at one request in 64 frames span about 1 ms, far shorter than the
# die's thermal time constant.
AVERAGE_PAIRS = 8

# Results beside valid, invalid and out_of_range
TEMPERATURE = "temperature"
TEMPERATURE_MISSING = "temperature_missing"
TEMPERATURE_STALE = "temperature_stale"
TEMPERATURE_INVALID = "temperature_invalid"

# Upper and lower tap of the PTAT string
UPPER_TAP = 1
LOWER_TAP = 0

COEFFICIENTS = Path(__file__).with_name("temperature_coefficients.toml")
COMMAND = "python3 -m measrail.characterise"
TARGET = "make temperature-coefficients"
POLYNOMIAL_KEYS = ("temperature", "gain", "offset", "gain_per_code", "offset_per_code")

# Gain code about which the per-code terms are taken, the middle of G 0 to 7
REFERENCE_CODE = 3.5
KEYS = POLYNOMIAL_KEYS + ("corners", "points")


def _polynomial(terms, x):
    return sum(term * x ** power for power, term in enumerate(terms, start=1))


@dataclass(frozen=True)
class Coefficients:
    """Characterised terms of powers 1 to 3 in (T - 27 C), one set for every part.

    temperature corrects the raw temperature, gain and offset give the apparent
    current I_app = I g(T, G) + b(T, G) SPAN_MA of the 27 C line, and the per-code
    terms scale with the part's own gain code G less REFERENCE_CODE. A part's
    zero drifts more at a high G, whose R_L and MP3 fingers are larger.
    """
    temperature: tuple
    gain: tuple
    offset: tuple
    corners: tuple = ()
    points: int = 0
    gain_per_code: tuple = (0.0,) * TERMS
    offset_per_code: tuple = (0.0,) * TERMS

    def temperature_c(self, raw_c):
        """Die temperature from the raw temperature of the one-point PTAT line."""
        return raw_c + _polynomial(self.temperature, raw_c - REFERENCE_C)

    def gain_factor(self, temperature_c, code):
        x = temperature_c - REFERENCE_C
        return (1 + _polynomial(self.gain, x)
                + (code - REFERENCE_CODE) * _polynomial(self.gain_per_code, x))

    def offset_ma(self, temperature_c, code):
        x = temperature_c - REFERENCE_C
        return (_polynomial(self.offset, x)
                + (code - REFERENCE_CODE) * _polynomial(self.offset_per_code, x)) * SPAN_MA

    def current_ma(self, apparent_ma, temperature_c, code):
        """Current from the apparent current of the 27 C line at a die temperature and G."""
        return ((apparent_ma - self.offset_ma(temperature_c, code))
                / self.gain_factor(temperature_c, code))


def raw_temperature_c(difference_v, reference_v):
    """T_raw of a tap difference D against the difference D27 stored at 27 C."""
    return REFERENCE_K * difference_v / reference_v - ZERO_C_K


# Coefficients file

def _finite(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value))


def parse_coefficients(text, name="coefficients"):
    """Coefficients of a TOML text, refused when a key is missing, too long or not finite."""
    try:
        values = tomllib.loads(text)
    except tomllib.TOMLDecodeError as failure:
        raise TrimError(f"{name}: not TOML: {failure}") from None

    # Check the keys
    missing = [key for key in KEYS if key not in values]
    if missing:
        raise TrimError(f"{name}: missing key {', '.join(missing)}")
    unknown = sorted(set(values) - set(KEYS))
    if unknown:
        raise TrimError(f"{name}: unknown key {', '.join(unknown)}")

    # Check each polynomial
    terms = {}
    for key in POLYNOMIAL_KEYS:
        value = values[key]
        if not isinstance(value, list) or len(value) != TERMS:
            raise TrimError(f"{name}: {key} must hold {TERMS} terms, found {value!r}")
        if not all(_finite(term) for term in value):
            raise TrimError(f"{name}: {key} holds a term that is not a finite number: {value!r}")
        terms[key] = tuple(float(term) for term in value)

    # Check the fit's corners and count
    corners = values["corners"]
    if (not isinstance(corners, list) or not corners
            or not all(isinstance(corner, str) and corner for corner in corners)):
        raise TrimError(f"{name}: corners must be a list of names, found {corners!r}")
    points = values["points"]
    if not isinstance(points, int) or isinstance(points, bool) or points < 1:
        raise TrimError(f"{name}: points must be a whole number of fit points, found {points!r}")
    coefficients = Coefficients(terms["temperature"], terms["gain"], terms["offset"],
                                tuple(corners), points, terms["gain_per_code"],
                                terms["offset_per_code"])

    # Refuse a gain that reaches zero, since the correction divides by it
    for whole_c in range(int(RAW_LOW_C), int(RAW_HIGH_C) + 1):
        for code in range(8):
            if coefficients.gain_factor(whole_c, code) <= 0:
                raise TrimError(f"{name}: gain factor {coefficients.gain_factor(whole_c, code):.4g}"
                                f" at {whole_c} C and G {code} is not positive")
    return coefficients


def load_coefficients(path=COEFFICIENTS):
    """Coefficients of a file, by default the characterised file beside this module."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as failure:
        raise TrimError(f"cannot read {path}: {failure.strerror}; {TARGET} writes "
                        f"{COEFFICIENTS.name}") from None
    return parse_coefficients(text, str(path))


def coefficients_text(fit, conditions="typical supplies, passives and shunt"):
    """TOML text of a fit, with a header that names its command, target and corners."""
    corners = ", ".join(fit.corners)
    lines = ["# Temperature coefficients of the measrail conversion",
             f"# Generated by `{COMMAND}` through `{TARGET}`. Do not edit it by hand.",
             f"# Fitted on the corners {corners} at {conditions}.",
             f"# Worst residuals {fit.worst_temperature_c:.3f} C and "
             f"{fit.worst_current_pct:.3f} percent of span.",
             ""]
    for key in POLYNOMIAL_KEYS:
        lines.append(f"{key} = [{', '.join(repr(float(term)) for term in getattr(fit, key))}]")
    lines.append("corners = [" + ", ".join(f'"{corner}"' for corner in fit.corners) + "]")
    lines.append(f"points = {fit.points}")
    return "\n".join(lines) + "\n"


# Characterisation fit

@dataclass(frozen=True)
class CharacterisationPoint:
    """One reading of a characterised part, apparent_ma from the part's own 27 C trim."""
    process: str
    temperature_c: float
    current_ma: float
    apparent_ma: float
    difference_v: float
    reference_v: float
    gain_code: int


@dataclass(frozen=True)
class Fit:
    """Coefficients by least squares, with the worst residuals through the whole conversion."""
    temperature: tuple
    gain: tuple
    offset: tuple
    gain_per_code: tuple
    offset_per_code: tuple
    corners: tuple
    points: int
    worst_temperature_c: float
    worst_current_pct: float

    @property
    def coefficients(self):
        return Coefficients(self.temperature, self.gain, self.offset, self.corners, self.points,
                            self.gain_per_code, self.offset_per_code)


def _characterisation_point(point):
    if isinstance(point, dict):
        try:
            point = CharacterisationPoint(**point)
        except TypeError as failure:
            raise TrimError(f"characterisation point {point!r}: {failure}") from None
    if not isinstance(point.process, str) or not point.process:
        raise TrimError(f"characterisation point {point}: process is not a name")
    for name in ("temperature_c", "current_ma", "apparent_ma", "difference_v", "reference_v"):
        if not _finite(getattr(point, name)):
            raise TrimError(f"characterisation point {point}: {name} is not a finite number")
    if point.gain_code not in range(8) or isinstance(point.gain_code, bool):
        raise TrimError(f"characterisation point {point}: gain_code is not a code from 0 to 7")
    if point.difference_v <= 0 or point.reference_v <= 0:
        raise TrimError(f"characterisation point {point}: tap differences must be positive")
    return point


def _least_squares(columns, target, what):
    """Least-squares terms, refused when the points do not fix every one of them.

    Each column is scaled to a largest value of 1 first, because powers of
    (T - 27 C) up to 100 C span six decades.
    """
    matrix = numpy.column_stack(columns)
    scale = numpy.abs(matrix).max(axis=0)
    if numpy.any(scale == 0):
        raise TrimError(f"{what}: the points fix none of some terms; read temperatures other "
                        "than 27 C")
    solution, _, rank, _ = numpy.linalg.lstsq(matrix / scale, target, rcond=None)
    if rank < matrix.shape[1]:
        raise TrimError(f"{what}: the points fix only {rank} of {matrix.shape[1]} terms; read "
                        f"at least {TERMS} temperatures other than 27 C")
    return tuple(float(term) for term in solution / scale)


def fit_coefficients(points):
    """Temperature, gain and offset terms of characterisation points, by least squares.

    The temperature correction fits the true temperature against T_raw. Gain and
    offset fit the apparent current against the true current and temperature.
    The residuals run each point through the whole conversion, from its own
    measured temperature.
    """
    points = [_characterisation_point(point) for point in points]
    if not points:
        raise TrimError("no characterisation points to fit")
    raw = numpy.array([raw_temperature_c(p.difference_v, p.reference_v) for p in points])
    true_c = numpy.array([p.temperature_c for p in points])
    current = numpy.array([p.current_ma for p in points])
    apparent = numpy.array([p.apparent_ma for p in points])
    powers = range(1, TERMS + 1)

    # Fit the temperature correction
    distance = raw - REFERENCE_C
    temperature = _least_squares([distance ** k for k in powers], true_c - raw,
                                 "temperature correction")

    # Fit gain and offset, each with its per-code terms
    distance = true_c - REFERENCE_C
    code = numpy.array([p.gain_code for p in points]) - REFERENCE_CODE
    columns = ([current * distance ** k for k in powers]
               + [SPAN_MA * distance ** k for k in powers]
               + [current * code * distance ** k for k in powers]
               + [SPAN_MA * code * distance ** k for k in powers])
    if len(set(p.gain_code for p in points)) < 2:
        raise TrimError("gain and offset: the points hold one gain code, so the per-code terms "
                        "are not fixed; read at least two gain codes")
    terms = _least_squares(columns, apparent - current, "gain and offset")
    gain, offset = terms[:TERMS], terms[TERMS:2 * TERMS]
    gain_per_code, offset_per_code = terms[2 * TERMS:3 * TERMS], terms[3 * TERMS:]

    # Run every point through the conversion
    corners = tuple(dict.fromkeys(p.process for p in points))
    coefficients = Coefficients(temperature, gain, offset, corners, len(points), gain_per_code,
                                offset_per_code)
    measured = [coefficients.temperature_c(value) for value in raw]
    corrected = [coefficients.current_ma(p.apparent_ma, t, p.gain_code)
                 for p, t in zip(points, measured)]
    worst_c = max(abs(t - p.temperature_c) for p, t in zip(points, measured))
    worst_pct = max(100 * abs(i - p.current_ma) / SPAN_MA for p, i in zip(points, corrected))
    return Fit(temperature, gain, offset, gain_per_code, offset_per_code, corners, len(points),
               worst_c, worst_pct)


# Frames

@dataclass(frozen=True)
class Frame:
    """One frame's V_REF and the value in its V_MEAS slot, with the sequencer's marks.

    In a temperature frame (temp_frame high) the V_MEAS slot holds the upper tap
    when temp_tap is 1 and the lower tap when it is 0. wake_frame marks the first
    frame that converts after a power-down or a reset, whose current reading is
    invalid as in the 27 C conversion.
    """
    vref_v: float
    vmeas_v: float
    temp_frame: bool = False
    temp_tap: int = LOWER_TAP
    wake_frame: bool = False


class TemperatureConversion:
    """Temperature-corrected conversion of consecutive frames.

    A current reading in frame n takes the complete pairs before it, each the
    upper tap in frame f and the lower tap in frame f + 1, and its temperature
    comes from the mean difference of the last AVERAGE_PAIRS of them that are
    not stale. That temperature rides on every result that has it, whatever the
    result's status. A garbled pair clears the pairs before it.
    """

    def __init__(self, trim, coefficients):
        if trim.temperature is None:
            raise TrimError("the trim holds no temperature point, so it cannot correct a "
                            "reading for temperature")
        self.trim = trim
        self.coefficients = coefficients
        self.frame = -1
        self.previous_vref_v = None
        self.upper = None
        self.pairs = []
        self.garbled = False

    def convert(self, frame):
        """Result of the next frame."""
        self.frame += 1
        if frame.temp_frame:
            result = self._take_tap(frame)
        else:
            # An upper tap must be followed by the lower tap in the very next frame
            if self.upper is not None:
                self._garble()
            result = self._convert_current(frame)
        self.previous_vref_v = frame.vref_v
        return result

    def _garble(self):
        self.upper = None
        self.pairs = []
        self.garbled = True

    def _take_tap(self, frame):
        value = frame.vmeas_v
        in_window = _finite(value) and TAP_LOW_V <= value <= TAP_HIGH_V

        # Hold an upper tap, unless another one is still waiting
        if frame.temp_tap == UPPER_TAP:
            if self.upper is None and in_window:
                self.upper = value
            else:
                self._garble()
            return Conversion(TEMPERATURE, None)

        # Close the pair with the lower tap
        if frame.temp_tap == LOWER_TAP:
            if self.upper is not None and in_window:
                difference_v = self.upper - value
                raw_c = raw_temperature_c(difference_v, self.trim.temperature.difference_v)
                self.upper = None
                if RAW_LOW_C <= raw_c <= RAW_HIGH_C:
                    self.pairs = (self.pairs + [(self.frame, difference_v)])[-AVERAGE_PAIRS:]
                    self.garbled = False
                    return Conversion(TEMPERATURE, None, self._temperature_c())
        self._garble()
        return Conversion(TEMPERATURE, None)

    def _temperature_c(self):
        """Temperature of the recent pairs, None when garbled, missing or stale."""
        recent = [difference_v for frame, difference_v in self.pairs
                  if self.frame - frame <= STALE_FRAMES]
        if self.garbled or not recent:
            return None
        raw_c = raw_temperature_c(sum(recent) / len(recent), self.trim.temperature.difference_v)
        return self.coefficients.temperature_c(raw_c)

    def _convert_current(self, frame):
        trim = self.trim
        temperature_c = self._temperature_c()

        # Check both V_REF samples first, as the 27 C conversion does
        previous_vref_v = None if frame.wake_frame else self.previous_vref_v
        if not (frame_valid(frame.vref_v, previous_vref_v, trim.vref_v)
                and _finite(frame.vmeas_v)):
            return Conversion(INVALID, None, temperature_c)

        # Flag a temperature that is garbled, missing or stale
        if self.garbled:
            return Conversion(TEMPERATURE_INVALID, None)
        if not self.pairs:
            return Conversion(TEMPERATURE_MISSING, None)
        if temperature_c is None:
            return Conversion(TEMPERATURE_STALE, None)

        # Correct the apparent current and flag it against the range
        apparent_ma = trim.line.current(frame.vmeas_v - frame.vref_v)
        current_ma = self.coefficients.current_ma(apparent_ma, temperature_c, trim.gain)
        if frame.vmeas_v > LINEAR_LIMIT_V or not RANGE_LOW_MA <= current_ma <= RANGE_HIGH_MA:
            return Conversion(OUT_OF_RANGE, None, temperature_c)
        return Conversion(VALID, current_ma, temperature_c)


def convert_frames(trim, coefficients, frames):
    """Results of consecutive frames, the first of them frame 0."""
    conversion = TemperatureConversion(trim, coefficients)
    return [conversion.convert(frame) for frame in frames]
