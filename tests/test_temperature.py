"""Temperature trim and conversion tests on synthetic readings."""

import json
import math
from dataclasses import replace
from pathlib import Path

import numpy
import pytest

from measrail import trim as trim_module
from measrail.temperature import (AVERAGE_PAIRS, RAW_HIGH_C, REFERENCE_CODE, SPAN_MA,
                                  STALE_FRAMES, TEMPERATURE,
                                  TEMPERATURE_INVALID, TEMPERATURE_MISSING, TEMPERATURE_STALE,
                                  CharacterisationPoint, Coefficients, Frame,
                                  TemperatureConversion, coefficients_text, convert_frames,
                                  fit_coefficients, load_coefficients, parse_coefficients,
                                  raw_temperature_c)
from measrail.trim import (INVALID, LEAST_COUNT, LINEAR_LIMIT_V, OUT_OF_RANGE, VALID,
                           RawTemperature, TemperaturePoint, TrimError, average_temperature,
                           parse_record_text, read_record, read_temperature, trim)
from synthetic_part import raw_for

CASES = Path(__file__).parent / "cases"
COEFFICIENTS_FILE = CASES / "temperature_coefficients.toml"
RECORD = CASES / "readings_temperature.txt"
COEFFICIENTS = load_coefficients(COEFFICIENTS_FILE)

# Synthetic part: D27 of 80 mV above a lower tap at 0.17 V, V_REF at 0.2 V
D27_V = 0.08
LOWER_V = 0.17
VREF_V = 0.2


def difference_at(temperature_c, reference_v=D27_V, coefficients=COEFFICIENTS):
    return reference_v * (raw_for(temperature_c, coefficients) + 273.15) / 300.15


def pair(temperature_c, vref_v=VREF_V):
    """The two temperature frames of a die at a true temperature."""
    return [Frame(vref_v, LOWER_V + difference_at(temperature_c), True, 1),
            Frame(vref_v, LOWER_V, True, 0)]


def trimmed():
    text = RECORD.read_text()
    return replace(trim(read_record(text)), temperature=read_temperature(text))


def vmeas_at(result, current_ma, temperature_c, coefficients=COEFFICIENTS):
    """V_MEAS of the synthetic part at a true current and temperature."""
    apparent_ma = (current_ma * coefficients.gain_factor(temperature_c, result.gain)
                   + coefficients.offset_ma(temperature_c, result.gain))
    return VREF_V + result.line.value(apparent_ma)


def reading(current_ma, temperature_c):
    return Frame(VREF_V, vmeas_at(trimmed(), current_ma, temperature_c))


def convert(frames):
    return convert_frames(trimmed(), COEFFICIENTS, frames)


def assert_flagged(result, status):
    assert result.status == status
    assert not result.valid
    assert result.current_ma is None


# Temperature line

def test_part_reads_27_c_at_its_own_trim_point():
    assert raw_temperature_c(D27_V, D27_V) == pytest.approx(27.0, abs=1e-12)
    assert COEFFICIENTS.temperature_c(27.0) == 27.0


@pytest.mark.parametrize("kelvin", [233.15, 300.15, 373.15, 398.15])
def test_known_differences_give_the_exact_raw_temperature(kelvin):
    difference = D27_V * kelvin / 300.15
    assert raw_temperature_c(difference, D27_V) == pytest.approx(kelvin - 273.15, abs=1e-9)


def test_correction_adds_its_polynomial_to_the_raw_temperature():
    coefficients = Coefficients((0.01, 1e-4, -1e-6), (0, 0, 0), (0, 0, 0))
    # 98 C above the trim point: 0.98 + 0.9604 - 0.941192
    assert coefficients.temperature_c(125.0) == pytest.approx(125.0 + 0.999208, abs=1e-9)


# Corrected current

@pytest.mark.parametrize("temperature_c", [-40.0, 27.0, 125.0])
@pytest.mark.parametrize("current_ma", [0.5, 5.0, 9.5])
def test_synthetic_part_comes_back_to_its_current(temperature_c, current_ma):
    results = convert(pair(temperature_c) + [reading(current_ma, temperature_c)])
    assert results[1].temperature_c == pytest.approx(temperature_c, abs=1e-9)
    converted = results[-1]
    print(f"{current_ma} mA at {temperature_c:g} C converts to {converted.current_ma:.9f} mA")
    assert converted.status == VALID
    assert converted.current_ma == pytest.approx(current_ma, abs=1e-6)
    assert converted.temperature_c == pytest.approx(temperature_c, abs=1e-9)


@pytest.mark.parametrize("temperature_c, drift_pct", [(-40.0, -14.0), (125.0, 17.0)])
def test_uncorrected_line_drifts_where_the_corrected_one_holds(temperature_c, drift_pct):
    frame = reading(9.5, temperature_c)
    line_ma = trimmed().line.current(frame.vmeas_v - frame.vref_v)
    drift = 100 * (line_ma - 9.5) / SPAN_MA
    print(f"9.5 mA at {temperature_c:g} C reads {drift:+.2f} percent of span on the 27 C line")
    assert drift == pytest.approx(drift_pct, abs=0.05)
    corrected = convert(pair(temperature_c) + [frame])[-1]
    assert corrected.current_ma == pytest.approx(9.5, abs=1e-6)


def test_range_flag_applies_to_the_corrected_current():
    result = trimmed()

    # 9.7 mA at 125 C reads far above the range on the 27 C line
    frame = reading(9.7, 125.0)
    assert result.convert(frame.vref_v, frame.vmeas_v, VREF_V).status == OUT_OF_RANGE
    assert convert(pair(125.0) + [frame])[-1].status == VALID

    # 10.2 mA at -40 C reads inside the range on the 27 C line
    frame = reading(10.2, -40.0)
    assert result.convert(frame.vref_v, frame.vmeas_v, VREF_V).status == VALID
    converted = convert(pair(-40.0) + [frame])[-1]
    assert_flagged(converted, OUT_OF_RANGE)
    assert converted.temperature_c == pytest.approx(-40.0, abs=1e-9)


def test_linear_limit_cuts_the_corrected_range_when_hot():
    # V_MEAS rises by 17 percent of span at 125 C, so 9.9 mA passes 0.306 V
    frame = reading(9.9, 125.0)
    print(f"9.9 mA at 125 C holds V_MEAS at {frame.vmeas_v:.4f} V")
    assert frame.vmeas_v > LINEAR_LIMIT_V
    assert_flagged(convert(pair(125.0) + [frame])[-1], OUT_OF_RANGE)


def test_linear_limit_applies_to_v_meas():
    # A stored V_REF of 0.2425 V puts a corrected 9 mA or so at the limit
    result = replace(trimmed(), vref_v=0.2425)
    coefficients = Coefficients((0, 0, 0), (0, 0, 0), (0, 0, 0))
    for vmeas_v, status in ((LINEAR_LIMIT_V + 0.0005, OUT_OF_RANGE),
                            (LINEAR_LIMIT_V - 0.0005, VALID)):
        frames = pair(27.0, vref_v=0.2425) + [Frame(0.2425, vmeas_v)]
        assert convert_frames(result, coefficients, frames)[-1].status == status


# Temperature point of a record

def test_record_stores_the_mean_difference_of_sixteen_pairs():
    point = read_temperature(RECORD.read_text())
    assert point.difference_v == pytest.approx(D27_V, abs=1e-12)
    assert (point.count, point.source) == (16, "synthetic")
    assert LEAST_COUNT == 16


def test_temperature_lines_leave_the_current_trim_alone():
    with_temperature = trim(read_record(RECORD.read_text()))
    without = trim(read_record((CASES / "readings_centred.txt").read_text()))
    assert with_temperature == without


def record_with(temperature_lines, source="tester"):
    return (f"source {source}\n" + temperature_lines
            + "point 1 4 0.5\n" + "0.2 0.12\n" * 16)


def test_fifteen_pairs_are_refused():
    with pytest.raises(TrimError, match="temperature point at 27 C: 15 readings from tester, "
                                        "a trim point needs at least 16"):
        read_temperature(record_with("temperature\n" + "0.25 0.17\n" * 15))


def test_ngspice_may_enter_one_pair():
    point = read_temperature(record_with("temperature\n0.25 0.17\n", source="ngspice"))
    assert (point.count, point.difference_v) == (1, pytest.approx(0.08))


def test_repeated_temperature_point_is_refused():
    lines = "temperature\n" + "0.25 0.17\n" * 16 + "temperature\n" + "0.25 0.17\n" * 16
    with pytest.raises(TrimError, match="line 19: temperature point repeats the point on line 2"):
        parse_record_text(record_with(lines))


def test_temperature_reading_that_is_not_a_number_is_refused():
    lines = "temperature\n" + "0.25 0.17\n" * 8 + "nan 0.17\n" + "0.25 0.17\n" * 7
    with pytest.raises(TrimError, match="line 11: upper tap 'nan' is not finite"):
        read_temperature(record_with(lines))


@pytest.mark.parametrize("line, message", [
    ("0.25 O.17", "lower tap 'O.17' is not a number"),
    ("0.25", "expected 2 fields of 'UPPER_V LOWER_V'"),
    ("0.25 0.17 0.1", "expected 2 fields of 'UPPER_V LOWER_V'"),
    ("1.3 0.17", "upper tap '1.3' lies outside 0 to 1.2 V"),
    ("0.25 -0.01", "lower tap '-0.01' lies outside 0 to 1.2 V"),
    ("0.17 0.25", "upper tap 0.17 V does not lie above lower tap 0.25 V"),
    ("0.17 inf", "lower tap 'inf' is not finite"),
])
def test_garbled_temperature_line_is_refused(line, message):
    lines = "temperature\n" + "0.25 0.17\n" * 16 + line + "\n"
    with pytest.raises(TrimError, match=message):
        parse_record_text(record_with(lines))


@pytest.mark.parametrize("record, message", [
    ("source tester\ntemperature 27\n", "expected 1 fields of 'temperature'"),
    ("source tester\ntemperature\npoint 1 4 0.5\n0.2 0.12\n",
     "line 2: temperature point has no readings"),
    ("temperature\n0.25 0.17\nsource tester\n", "source must come before every point"),
    ("source tester\ntemperature\n0.25 0.17\n", "holds no readings"),
])
def test_record_with_a_broken_temperature_point_is_refused(record, message):
    with pytest.raises(TrimError, match=message):
        parse_record_text(record)


def test_record_without_temperature_lines_has_no_temperature_point():
    text = (CASES / "readings_centred.txt").read_text()
    assert read_temperature(text) is None
    result = trim(read_record(text))
    assert result.temperature is None
    with pytest.raises(TrimError, match="trim holds no temperature point"):
        TemperatureConversion(result, COEFFICIENTS)


def test_temperature_point_needs_a_positive_difference():
    with pytest.raises(TrimError, match="tap difference -0.01 is not a positive number"):
        TemperaturePoint(-0.01, count=16, source="tester")
    with pytest.raises(TrimError, match="not a number"):
        average_temperature([RawTemperature(0.25, math.nan)] * 16, "tester")


# Trim command

def test_command_writes_the_temperature_point(tmp_path, capsys):
    out = tmp_path / "trim.json"
    assert trim_module.command([str(RECORD), "--out", str(out)]) == 0
    printed = capsys.readouterr()
    assert "temperature point D27 0.08000 V from 16 readings" in printed.out
    written = json.loads(out.read_text())
    assert written["temperature_difference_v"] == pytest.approx(D27_V, abs=1e-12)
    assert written["temperature_count"] == 16
    assert (written["gain"], written["code"]) == (2, 4)


def test_command_says_when_a_record_has_no_temperature_point(tmp_path, capsys):
    out = tmp_path / "trim.json"
    assert trim_module.command([str(CASES / "readings_centred.txt"), "--out", str(out)]) == 0
    assert "no temperature point" in capsys.readouterr().out
    written = json.loads(out.read_text())
    assert written["temperature_difference_v"] is None
    assert written["temperature_count"] is None


def test_command_writes_nothing_for_a_short_temperature_point(tmp_path, capsys):
    lines = RECORD.read_text().splitlines()
    start = lines.index("temperature")
    del lines[start + 1]
    record = tmp_path / "short.txt"
    record.write_text("\n".join(lines) + "\n")
    out = tmp_path / "trim.json"
    assert trim_module.command([str(record), "--out", str(out)]) == 1
    assert "temperature point at 27 C: 15 readings from synthetic" in capsys.readouterr().err
    assert not out.exists()


# Frames and flags

def test_reading_before_any_pair_is_missing_its_temperature():
    results = convert([Frame(VREF_V, 0.2), reading(5.0, 27.0)])
    for result in results:
        assert result.status in (INVALID, TEMPERATURE_MISSING)
    assert_flagged(results[1], TEMPERATURE_MISSING)


def test_reference_check_comes_first():
    results = convert([Frame(VREF_V, 0.2), Frame(0.012, 0.012)])
    assert_flagged(results[1], INVALID)


def test_marked_frame_is_invalid_with_a_temperature_at_hand():
    frames = pair(27.0) + [replace(reading(5.0, 27.0), wake_frame=True), reading(5.0, 27.0)]
    results = convert(frames)
    assert_flagged(results[2], INVALID)
    assert results[2].temperature_c == pytest.approx(27.0, abs=1e-9)
    assert results[3].status == VALID


def test_temperature_frames_carry_no_current():
    results = convert(pair(60.0))
    assert [r.status for r in results] == [TEMPERATURE, TEMPERATURE]
    assert [r.current_ma for r in results] == [None, None]
    assert results[0].temperature_c is None
    assert results[1].temperature_c == pytest.approx(60.0, abs=1e-9)


def test_temperature_frame_reference_serves_the_next_validity_check():
    frames = pair(27.0)
    frames[1] = replace(frames[1], vref_v=0.012)
    results = convert(frames + [reading(5.0, 27.0)])
    assert_flagged(results[-1], INVALID)


def test_pair_goes_stale_after_1024_frames():
    assert STALE_FRAMES == 1024
    frames = pair(125.0) + [reading(5.0, 125.0)] * (STALE_FRAMES + 1)
    results = convert(frames)

    # The lower tap sits in frame 1, so frame 1025 is the last fresh one
    print(f"frame {STALE_FRAMES + 1}: {results[STALE_FRAMES + 1].status}, "
          f"frame {STALE_FRAMES + 2}: {results[STALE_FRAMES + 2].status}")
    assert results[STALE_FRAMES + 1].status == VALID
    assert_flagged(results[STALE_FRAMES + 2], TEMPERATURE_STALE)
    assert results[STALE_FRAMES + 2].temperature_c is None


def test_new_pair_freshens_a_stale_reading():
    frames = (pair(125.0) + [reading(5.0, 125.0)] * (STALE_FRAMES + 2)
              + pair(-40.0) + [reading(5.0, -40.0)])
    results = convert(frames)
    assert results[-4].status == TEMPERATURE_STALE
    assert results[-1].status == VALID
    assert results[-1].current_ma == pytest.approx(5.0, abs=1e-6)


def test_temperature_is_the_mean_of_the_last_eight_pairs():
    # Nine pairs, the first far off, so that the mean of the last eight shows
    assert AVERAGE_PAIRS == 8
    differences = [difference_at(celsius) for celsius in [125.0] + [27.0] * 4 + [85.0] * 4]
    frames = []
    for difference in differences:
        frames += [Frame(VREF_V, LOWER_V + difference, True, 1), Frame(VREF_V, LOWER_V, True, 0)]
    frames.append(reading(5.0, 27.0))
    results = convert(frames)
    mean = sum(differences[1:]) / AVERAGE_PAIRS
    expected = COEFFICIENTS.temperature_c(300.15 * mean / D27_V - 273.15)
    print(f"mean of the last eight pairs reads {results[-1].temperature_c:.3f} C")
    assert results[-1].temperature_c == pytest.approx(expected, abs=1e-9)


def test_stale_pairs_leave_the_mean():
    frames = (pair(125.0) + [reading(5.0, 125.0)] * (STALE_FRAMES - 10)
              + pair(-40.0) + [reading(5.0, -40.0)] * 20)
    results = convert(frames)

    # Both pairs are fresh at first, and the hot one then drops out
    both = results[STALE_FRAMES - 10 + 3]
    later = results[-1]
    print(f"both pairs: {both.temperature_c:.2f} C, the cold pair alone: {later.temperature_c:.2f} C")
    assert -40.0 < both.temperature_c < 125.0
    assert later.temperature_c == pytest.approx(-40.0, abs=1e-6)


def test_garbled_pair_clears_the_pairs_before_it():
    frames = pair(125.0) + [upper(0.25), upper(0.25)] + pair(27.0) + [reading(5.0, 27.0)]
    results = convert(frames)
    assert results[-1].temperature_c == pytest.approx(27.0, abs=1e-6)


def upper(value_v):
    return Frame(VREF_V, value_v, True, 1)


def lower(value_v):
    return Frame(VREF_V, value_v, True, 0)


GOOD_UPPER_V = LOWER_V + D27_V

GARBLED = {
    "lower tap first": [lower(LOWER_V), upper(GOOD_UPPER_V)],
    "two upper taps": [upper(GOOD_UPPER_V), upper(GOOD_UPPER_V), lower(LOWER_V)],
    "upper tap without its lower tap": [upper(GOOD_UPPER_V)],
    "upper tap above the window": [upper(1.25), lower(LOWER_V)],
    "lower tap below the window": [upper(GOOD_UPPER_V), lower(-0.01)],
    "upper tap not a number": [upper(math.nan), lower(LOWER_V)],
    "lower tap not a number": [upper(GOOD_UPPER_V), lower(math.inf)],
    "raw temperature above 160 C": [upper(LOWER_V + D27_V * (RAW_HIGH_C + 275.15) / 300.15),
                                    lower(LOWER_V)],
    "raw temperature below -60 C": [upper(LOWER_V + 0.05), lower(LOWER_V)],
    "taps the wrong way round": [upper(LOWER_V), lower(GOOD_UPPER_V)],
    "tap number 2": [Frame(VREF_V, GOOD_UPPER_V, True, 2), lower(LOWER_V)],
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_pair_flags_the_reading(case):
    results = convert(GARBLED[case] + [reading(5.0, 27.0)])
    print(f"{case}: {results[-1].status}")
    assert_flagged(results[-1], TEMPERATURE_INVALID)
    assert results[-1].temperature_c is None


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_pair_hides_the_good_pair_before_it(case):
    results = convert(pair(27.0) + [reading(5.0, 27.0)] + GARBLED[case] + [reading(5.0, 27.0)])
    assert results[2].status == VALID
    assert_flagged(results[-1], TEMPERATURE_INVALID)


def test_good_pair_clears_a_garbled_one():
    results = convert(GARBLED["two upper taps"] + pair(125.0) + [reading(5.0, 125.0)])
    assert results[-1].status == VALID
    assert results[-1].current_ma == pytest.approx(5.0, abs=1e-6)


def test_reading_between_the_taps_garbles_the_pair():
    frames = [upper(GOOD_UPPER_V), reading(5.0, 27.0), lower(LOWER_V), reading(5.0, 27.0)]
    results = convert(frames)
    assert_flagged(results[1], TEMPERATURE_INVALID)
    assert_flagged(results[3], TEMPERATURE_INVALID)


def test_conversion_counts_frames_one_by_one():
    conversion = TemperatureConversion(trimmed(), COEFFICIENTS)
    statuses = [conversion.convert(frame).status
                for frame in pair(27.0) + [reading(2.0, 27.0)] * 3]
    assert statuses == [TEMPERATURE, TEMPERATURE, VALID, VALID, VALID]
    assert conversion.frame == 4


# Characterisation fit

CHOSEN = Coefficients((0.004, -2e-5, 6e-8), (0.0018, 2e-6, -4e-9), (-3e-4, 5e-7, 2e-9),
                      gain_per_code=(4e-5, -1e-7, 0.0), offset_per_code=(-2e-4, 1e-7, 1e-9))
FIT_TEMPERATURES = (-40.0, -10.0, 27.0, 60.0, 95.0, 125.0)
FIT_CURRENTS = (0.5, 2.75, 5.0, 7.25, 9.5)


def characterised(temperatures=FIT_TEMPERATURES, currents=FIT_CURRENTS, seed=None, sigma_v=0.0,
                  sigma_ma=0.0):
    """Points of three synthetic processes with the chosen coefficients."""
    generator = numpy.random.default_rng(seed)
    points = []
    for process, reference_v, code in (("tt", 0.080, 3), ("ss", 0.076, 5), ("ff", 0.084, 1)):
        for temperature_c in temperatures:
            for current_ma in currents:
                apparent = (current_ma * CHOSEN.gain_factor(temperature_c, code)
                            + CHOSEN.offset_ma(temperature_c, code))
                difference = difference_at(temperature_c, reference_v, CHOSEN)
                if seed is not None:
                    apparent += generator.normal(0, sigma_ma)
                    difference += generator.normal(0, sigma_v)
                points.append(CharacterisationPoint(process, temperature_c, current_ma,
                                                    apparent, difference, reference_v, code))
    return points


def test_fit_recovers_noiseless_coefficients():
    fit = fit_coefficients(characterised())
    for key in ("temperature", "gain", "offset", "gain_per_code", "offset_per_code"):
        assert getattr(fit, key) == pytest.approx(getattr(CHOSEN, key), rel=1e-6, abs=1e-15)
    assert fit.corners == ("tt", "ss", "ff")
    assert fit.points == 90
    assert fit.worst_temperature_c < 1e-6
    assert fit.worst_current_pct < 1e-6


def test_fit_recovers_seeded_noisy_coefficients():
    # 20 uV on D is about 0.07 C, and 2 uA on the current about 0.02 percent of span
    fit = fit_coefficients(characterised(seed=2024, sigma_v=2e-5, sigma_ma=0.002))
    print(f"fit: temperature {fit.temperature}, gain {fit.gain}, offset {fit.offset}, worst "
          f"{fit.worst_temperature_c:.3f} C and {fit.worst_current_pct:.3f} percent of span")
    assert fit.worst_temperature_c < 0.5
    assert fit.worst_current_pct < 0.3
    for temperature_c in numpy.linspace(-40, 125, 34):
        raw_c = raw_for(temperature_c, CHOSEN)
        assert fit.coefficients.temperature_c(raw_c) == pytest.approx(temperature_c, abs=0.1)
        for current_ma in (0.5, 9.5):
            apparent = (current_ma * CHOSEN.gain_factor(temperature_c, 3)
                        + CHOSEN.offset_ma(temperature_c, 3))
            error = fit.coefficients.current_ma(apparent, temperature_c, 3) - current_ma
            assert abs(error) / SPAN_MA * 100 < 0.1
    assert fit.gain[0] == pytest.approx(CHOSEN.gain[0], rel=0.02)
    assert fit.offset[0] == pytest.approx(CHOSEN.offset[0], rel=0.1)


def test_fit_takes_points_as_mappings_too():
    points = [vars(point) for point in characterised()]
    assert fit_coefficients(points).gain == pytest.approx(CHOSEN.gain, rel=1e-6)


def test_fit_refuses_too_few_temperatures():
    with pytest.raises(TrimError, match="temperature correction: the points fix only 2 of 3 "
                                        "terms"):
        fit_coefficients(characterised(temperatures=(-40.0, 27.0, 125.0)))


def test_fit_refuses_one_current():
    with pytest.raises(TrimError, match="gain and offset: the points fix only 6 of 12 terms"):
        fit_coefficients(characterised(currents=(5.0,)))


def test_fit_refuses_one_gain_code():
    points = [replace(point, gain_code=3) for point in characterised()]
    with pytest.raises(TrimError, match="the points hold one gain code"):
        fit_coefficients(points)


def test_per_code_terms_move_a_high_gain_part():
    # A part at G 6 drifts by the per-code terms as well as the common ones
    for temperature_c in (-40.0, 125.0):
        common = CHOSEN.offset_ma(temperature_c, REFERENCE_CODE)
        high = CHOSEN.offset_ma(temperature_c, 6)
        expected = ((6 - REFERENCE_CODE) * SPAN_MA
                    * sum(term * (temperature_c - 27) ** power
                          for power, term in enumerate(CHOSEN.offset_per_code, start=1)))
        assert high - common == pytest.approx(expected)


def test_fit_refuses_points_at_27_c_alone():
    with pytest.raises(TrimError, match="temperature correction"):
        fit_coefficients(characterised(temperatures=(27.0,)))


@pytest.mark.parametrize("change, message", [
    ({"apparent_ma": math.nan}, "apparent_ma is not a finite number"),
    ({"reference_v": 0.0}, "tap differences must be positive"),
    ({"process": ""}, "process is not a name"),
])
def test_fit_refuses_a_bad_point(change, message):
    points = characterised()
    points[7] = replace(points[7], **change)
    with pytest.raises(TrimError, match=message):
        fit_coefficients(points)


def test_fit_refuses_no_points():
    with pytest.raises(TrimError, match="no characterisation points"):
        fit_coefficients([])


# Coefficients file

def test_written_coefficients_load_back(tmp_path):
    fit = fit_coefficients(characterised())
    text = coefficients_text(fit)
    header = text.splitlines()[:3]
    assert "generated" in header[1].lower()
    assert "`python3 -m measrail.characterise`" in header[1]
    assert "`make temperature-coefficients`" in header[1]
    assert "tt, ss, ff at typical supplies, passives and shunt" in header[2]
    path = tmp_path / "temperature_coefficients.toml"
    path.write_text(text)
    loaded = load_coefficients(path)
    assert loaded == fit.coefficients


def test_test_coefficients_load():
    assert COEFFICIENTS.temperature == (0.002, -1.5e-5, 4e-8)
    assert COEFFICIENTS.corners == ("tt", "ss", "ff")
    assert COEFFICIENTS.points == 90


def edited(old, new):
    text = COEFFICIENTS_FILE.read_text()
    assert old in text
    return text.replace(old, new)


@pytest.mark.parametrize("old, new, message", [
    ("gain = [0.00204, -2.29e-6, -2e-9]\n", "", "missing key gain"),
    ("points = 90\n", "", "missing key points"),
    ("corners = [\"tt\", \"ss\", \"ff\"]\n", "", "missing key corners"),
    ("offset = [-0.0002, 3e-7, 1e-9]", "offset = [-0.0002, 3e-7]", "offset must hold 3 terms"),
    ("gain = [0.00204, -2.29e-6, -2e-9]", "gain = [0.00204, -2.29e-6, -2e-9, 0.0]",
     "gain must hold 3 terms"),
    ("temperature = [0.002, -1.5e-5, 4e-8]", "temperature = 0.002",
     "temperature must hold 3 terms"),
    ("gain = [0.00204, -2.29e-6, -2e-9]", "gain = [0.00204, nan, -2e-9]",
     "gain holds a term that is not a finite number"),
    ("offset = [-0.0002, 3e-7, 1e-9]", "offset = [-0.0002, 3e-7, inf]",
     "offset holds a term that is not a finite number"),
    ("temperature = [0.002, -1.5e-5, 4e-8]", "temperature = [0.002, \"x\", 4e-8]",
     "temperature holds a term that is not a finite number"),
    ("gain = [0.00204, -2.29e-6, -2e-9]", "gain = [0.00204, true, -2e-9]",
     "gain holds a term that is not a finite number"),
    ("corners = [\"tt\", \"ss\", \"ff\"]", "corners = []", "corners must be a list of names"),
    ("points = 90", "points = 0", "points must be a whole number"),
    ("points = 90", "points = 90\nshape = 1", "unknown key shape"),
    ("gain = [0.00204, -2.29e-6, -2e-9]", "gain = [-0.02, 0.0, 0.0]",
     "gain factor .* is not positive"),
    ("points = 90", "points = ", "not TOML"),
])
def test_loader_refuses_a_bad_file(old, new, message, tmp_path):
    path = tmp_path / "temperature_coefficients.toml"
    path.write_text(edited(old, new))
    with pytest.raises(TrimError, match=message):
        load_coefficients(path)


def test_loader_refuses_a_missing_file(tmp_path):
    with pytest.raises(TrimError, match="cannot read .*make temperature-coefficients writes"):
        load_coefficients(tmp_path / "absent.toml")


def test_parse_names_its_text():
    with pytest.raises(TrimError, match="trial: missing key"):
        parse_coefficients("points = 1\n", "trial")
