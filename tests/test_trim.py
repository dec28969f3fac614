"""Trim tests on synthetic readings."""

import json
import math
import random
from dataclasses import replace
from pathlib import Path

import pytest

from measrail import trim as trim_module
from measrail.trim import (GAINS, HIGH_MA, INVALID, LEAST_COUNT, LINEAR_LIMIT_V, LOW_MA,
                           OUT_OF_RANGE, RANGE_HIGH_MA, RANGE_LOW_MA, VALID, VALID_WINDOW_V, Line,
                           RawReading, Reading, TrimError, average, choose_code, choose_gain, fit, frame_valid,
                           gain_spans, parse_record, read_record, reading_valid, residual_pct,
                           trim, trim_at_gain)

CASES = Path(__file__).parent / "cases"

# Synthetic points stand for means of 16 readings
SOURCE = "synthetic"
COUNT = 16


def point(gain, code, current_ma, vref_v, vmeas_v):
    return Reading(gain, code, current_ma, vref_v, vmeas_v, count=COUNT, source=SOURCE)


def synthetic(level_v, gain=0, slope_v_per_ma=0.017, vref_v=0.2, currents=(0.5, 9.5), bow_v=0.0):
    """Readings at one gain of a monitor whose V_MEAS at 0.5 mA is level_v[code]."""
    readings = []
    for code, level in enumerate(level_v):
        for current in currents:
            # Bow is a parabola that is zero at both ends of the range
            bow = bow_v * 4 * (current - 0.5) * (9.5 - current) / 81
            vmeas = level + slope_v_per_ma * (current - 0.5) + bow
            readings.append(point(gain, code, current, vref_v, vmeas))
    return readings


def even_levels(first_v=0.08, step_v=0.01):
    return [first_v + step_v * code for code in range(8)]


def gain_search(spans_mv, low_v=0.12, vref_v=0.2):
    """Readings at the middle code whose span at gain g is spans_mv[g]."""
    readings = []
    for gain, span in enumerate(spans_mv):
        readings.append(point(gain, 4, 0.5, vref_v, low_v))
        readings.append(point(gain, 4, 9.5, vref_v, low_v + span / 1e3))
    return readings


def spread(spans):
    """Eight gain spans, with the ones given at the lowest gains and 60 mV elsewhere."""
    return list(spans) + [60.0] * (len(GAINS) - len(spans))


def centred_readings():
    return read_record((CASES / "readings_centred.txt").read_text())


def centred():
    return trim(centred_readings())


# Known answers

def test_centred_file_gives_gain_2_code_4_and_its_line():
    result = centred()
    assert result.gain == 2
    assert result.code == 4
    assert result.line.slope_v_per_ma == pytest.approx(0.017, rel=1e-6)
    assert result.line.intercept_v == pytest.approx(-0.0885, abs=1e-9)
    assert result.vref_v == pytest.approx(0.2)
    assert result.span_mv == pytest.approx(153.0, abs=1e-6)
    assert result.low_v == pytest.approx(0.12)
    assert result.high_v == pytest.approx(0.273)
    assert result.room_v == pytest.approx(0.02)


def test_slope_catches_a_factor_of_two():
    line = fit(synthetic(even_levels(), slope_v_per_ma=0.034), 0, 4)
    assert line.slope_v_per_ma == pytest.approx(0.034, rel=1e-3)
    assert line.slope_v_per_ma != pytest.approx(0.017, rel=0.1)


def test_fitted_line_gives_the_current_back():
    line = fit(synthetic(even_levels()), 0, 2)
    for current in (0.5, 3.0, 7.25, 9.5):
        difference = 0.08 + 0.02 + 0.017 * (current - 0.5) - 0.2
        assert line.current(difference) == pytest.approx(current, abs=1e-9)


def test_low_code_when_levels_sit_high():
    # Levels 40 mV higher move the best code down by four
    assert choose_code(synthetic(even_levels(first_v=0.12)), 0) == 0


def test_high_code_when_levels_sit_low():
    assert choose_code(synthetic(even_levels(first_v=0.045)), 0) == 7


def test_stored_reference_is_the_mean_at_the_chosen_codes():
    readings = synthetic(even_levels(), gain=2)
    readings = [replace(r, vref_v=0.198 if r.current_ma == 0.5 else 0.204) for r in readings]
    result = trim_at_gain(readings, 2)
    assert (result.gain, result.code) == (2, 4)
    assert result.vref_v == pytest.approx(0.201, abs=1e-9)


# Gain search

def test_gain_trim_has_eight_codes():
    assert list(GAINS) == list(range(8))


def test_gain_spans_are_read_at_the_middle_code():
    spans = gain_spans(gain_search([110, 122, 136, 153, 169, 187, 207, 229]))
    assert spans == pytest.approx({0: 110, 1: 122, 2: 136, 3: 153, 4: 169, 5: 187, 6: 207,
                                   7: 229})


@pytest.mark.parametrize("better, worse", [(1, 6), (6, 1)])
def test_gain_pick_follows_the_spans_not_their_position(better, worse):
    spans = [60.0] * 8
    spans[better] = 152.0
    spans[worse] = 160.0
    assert choose_gain(gain_search(spans)) == better


@pytest.mark.parametrize("reverse", [False, True])
def test_gain_pick_does_not_depend_on_reading_order(reverse):
    readings = gain_search(spread([100, 140, 158, 240]))
    if reverse:
        readings = readings[::-1]
    assert choose_gain(readings) == 2


def test_gain_pick_takes_the_nearest_span_from_either_side():
    # 151 mV lies 4 mV from the target, 160 mV lies 5 mV from it
    assert choose_gain(gain_search(spread([151, 160, 200, 250]))) == 0
    assert choose_gain(gain_search(spread([100, 150, 158, 250]))) == 2


@pytest.mark.parametrize("reverse", [False, True])
def test_gain_tie_takes_the_lower_gain(reverse):
    readings = gain_search(spread([90, 145, 165, 230]))
    if reverse:
        readings = readings[::-1]
    assert choose_gain(readings) == 1


@pytest.mark.parametrize("spans, gain", [
    ([90, 144.95, 165, 230], 1),
    ([90, 145, 165.05, 230], 1),
    ([90, 144.8, 165, 230], 2),
    ([90, 145, 165.2, 230], 1),
])
def test_gain_tie_holds_within_a_tenth_of_a_millivolt(spans, gain):
    assert choose_gain(gain_search(spread(spans))) == gain


def test_equal_spans_take_gain_0():
    assert choose_gain(gain_search([150.7] * 8)) == 0


def test_code_search_runs_at_the_chosen_gain():
    # Gain 1 favours code 2; gain 0 would favour code 6
    readings = ([r for r in gain_search(spread([120, 153, 195, 250])) if r.gain != 1]
                + synthetic(even_levels(first_v=0.10), gain=1)
                + [r for r in synthetic(even_levels(first_v=0.06), gain=0) if r.code != 4])
    result = trim(readings)
    assert (result.gain, result.code) == (1, 2)


def test_falling_span_at_one_gain_fails():
    readings = gain_search(spread([120, -153, 195, 250]))
    with pytest.raises(TrimError, match="gain 1, code 4: reading falls with current"):
        choose_gain(readings)


# Order of unequal values in the code search

@pytest.mark.parametrize("better, worse", [(2, 5), (5, 2)])
def test_pick_follows_the_values_not_their_position(better, worse):
    levels = [0.02] * 8
    levels[better] = 0.125
    levels[worse] = 0.110
    assert choose_code(synthetic(levels), 0) == better


@pytest.mark.parametrize("reverse", [False, True])
def test_pick_does_not_depend_on_reading_order(reverse):
    readings = synthetic(even_levels())
    if reverse:
        readings = readings[::-1]
    assert choose_code(readings, 0) == 4


def test_swapped_pair_of_codes_moves_the_pick():
    levels = even_levels()
    levels[4], levels[1] = levels[1], levels[4]
    assert choose_code(synthetic(levels), 0) == 1


def test_tie_takes_the_lower_code():
    levels = [0.02] * 8
    levels[3] = levels[6] = 0.12
    assert choose_code(synthetic(levels), 0) == 3


# Sign and residual

def test_swapped_reference_and_measurement_fail():
    swapped = [replace(r, vref_v=r.vmeas_v, vmeas_v=r.vref_v) for r in centred_readings()]
    with pytest.raises(TrimError, match="falls with current"):
        trim(swapped)


def test_residual_of_a_straight_monitor_is_zero():
    readings = synthetic(even_levels(), currents=[0.5 + k for k in range(10)])
    assert residual_pct(fit(readings, 0, 4), readings, 0, 4) == pytest.approx(0.0, abs=1e-9)


def test_residual_reports_a_bow_of_one_percent():
    currents = [0.5 + k for k in range(10)]
    readings = synthetic(even_levels(), currents=currents, bow_v=0.00153)
    # The bow peaks at 5 mA, where the readings at 4.5 and 5.5 mA sit at 99 percent of it
    assert residual_pct(fit(readings, 0, 4), readings, 0, 4) == pytest.approx(0.9877, rel=1e-3)


# Validity and conversion

@pytest.mark.parametrize("vref_v, valid", [
    (0.200, True), (0.219, True), (0.181, True),
    (0.221, False), (0.179, False), (0.0, False), (float("nan"), False),
])
def test_reading_is_valid_within_20_mv_of_the_stored_reference(vref_v, valid):
    assert VALID_WINDOW_V == pytest.approx(0.020)
    assert reading_valid(vref_v, 0.2) is valid


@pytest.mark.parametrize("current", [0.5, 2.0, 7.25, 9.5])
def test_valid_reading_converts_to_its_current(current):
    result = centred()
    vmeas = 0.12 + 0.017 * (current - 0.5)
    converted = result.convert(0.2, vmeas, 0.2)
    assert converted.valid
    assert converted.current_ma == pytest.approx(current, abs=1e-9)


def test_conversion_uses_the_difference_of_the_reading():
    # The same difference 15 mV higher gives the same 2 mA
    converted = centred().convert(0.215, 0.12 + 0.017 * 1.5 + 0.015, 0.215)
    assert converted.valid
    assert converted.current_ma == pytest.approx(2.0, abs=1e-9)


def test_rail_that_is_off_is_flagged_and_never_converted(monkeypatch):
    result = centred()

    # Make any conversion through the line fail the test
    def refuse(line, difference_v):
        raise AssertionError("an invalid reading reached the line")
    monkeypatch.setattr(Line, "current", refuse)

    for vref, vmeas in ((0.0, 0.0), (0.002, 0.001), (0.15, 0.14)):
        converted = result.convert(vref, vmeas, vref)
        assert converted.status == INVALID
        assert not converted.valid
        assert converted.current_ma is None


@pytest.mark.parametrize("previous_vref_v, vref_v, valid", [
    (0.017, 0.201, False), (0.201, 0.017, False), (0.012, 0.012, False), (0.201, 0.199, True),
])
def test_reading_needs_the_reference_before_it_valid_too(previous_vref_v, vref_v, valid):
    # On a rising rail the frame's own V_REF passes while its earlier V_MEAS was taken too low
    converted = centred().convert(vref_v, 0.118, previous_vref_v)
    assert converted.valid is valid
    assert (converted.current_ma is None) is not valid


def test_reading_that_is_not_a_number_is_invalid():
    converted = centred().convert(0.2, float("nan"), 0.2)
    assert not converted.valid
    assert converted.current_ma is None


# Power-down and wake

def test_wiped_measurement_hold_is_flagged_out_of_range():
    # A power-down in ticks 15 to 17 reset the measurement hold, and the SC at
    # tick 18 converted 0 V against good V_REF values on both sides
    result = centred()
    assert result.line.current(0.0 - 0.2) == pytest.approx(-6.6, abs=0.05)
    converted = result.convert(0.2, 0.0, 0.2)
    assert converted.status == OUT_OF_RANGE
    assert converted.current_ma is None


@pytest.mark.parametrize("vmeas_v", [0.12 + 0.017 * 4.5, 0.0, 0.12])
def test_marked_frame_is_invalid_whatever_it_holds(vmeas_v):
    # A good 5 mA reading, a wiped hold and a 0.5 mA reading
    converted = centred().convert(0.2, vmeas_v, 0.2, wake=True)
    assert converted.status == INVALID
    assert converted.current_ma is None


def test_reading_after_the_marked_frame_converts_again():
    result = centred()
    frames = [(0.201, 0.12 + 0.017 * 4.5, True), (0.199, 0.12 + 0.017 * 1.5, False)]
    statuses = []
    previous_vref_v = None
    for vref_v, vmeas_v, wake in frames:
        statuses.append(result.convert(vref_v, vmeas_v, previous_vref_v, wake=wake).status)
        previous_vref_v = vref_v
    assert statuses == [INVALID, VALID]


def test_wake_is_given_by_name():
    with pytest.raises(TypeError):
        centred().convert(0.2, 0.12, 0.2, True)


# Range flags

def vmeas_at(current_ma):
    """V_MEAS of the centred monitor at a current, with V_REF at 0.2 V."""
    return 0.12 + 0.017 * (current_ma - 0.5)


def test_range_reaches_five_percent_of_span_past_each_end():
    assert RANGE_LOW_MA == pytest.approx(0.05)
    assert RANGE_HIGH_MA == pytest.approx(9.95)


@pytest.mark.parametrize("current, status", [
    (9.5, VALID), (9.94, VALID), (9.96, OUT_OF_RANGE), (12.0, OUT_OF_RANGE),
    (21.24, OUT_OF_RANGE), (0.5, VALID), (0.06, VALID), (0.04, OUT_OF_RANGE),
    (0.0, OUT_OF_RANGE), (-3.0, OUT_OF_RANGE),
])
def test_reading_outside_the_trimmed_range_is_flagged(current, status):
    converted = centred().convert(0.2, vmeas_at(current), 0.2)
    assert converted.status == status
    assert converted.valid is (status == VALID)
    if status == VALID:
        assert converted.current_ma == pytest.approx(current, abs=1e-9)
    else:
        assert converted.current_ma is None


def test_linear_limit_lies_above_the_trimmed_range_of_both_corners():
    # V_MEAS at 9.95 mA at the chosen codes: 0.2828 V at slow_cold, 0.2876 V at fast_hot
    assert 0.2876 < LINEAR_LIMIT_V < 0.3068


@pytest.mark.parametrize("vmeas_v, status", [
    (LINEAR_LIMIT_V + 0.0005, OUT_OF_RANGE), (LINEAR_LIMIT_V - 0.0005, VALID),
])
def test_reading_past_the_linear_limit_is_flagged(vmeas_v, status):
    # A stored V_REF of 0.2425 V puts 9 mA at 0.307 V, so the current alone lies in range
    result = replace(centred(), vref_v=0.2425)
    converted = result.convert(0.2425, vmeas_v, 0.2425)
    assert 8.8 < result.line.current(vmeas_v - 0.2425) < 9.1
    assert converted.status == status
    assert (converted.current_ma is None) is (status != VALID)


@pytest.mark.parametrize("first, second", [((12.0, OUT_OF_RANGE), (9.0, VALID)),
                                           ((9.0, VALID), (12.0, OUT_OF_RANGE))])
def test_flags_follow_each_reading_not_the_one_before(first, second):
    result = centred()
    statuses = [result.convert(0.2, vmeas_at(current), 0.2).status
                for current, _ in (first, second)]
    assert statuses == [first[1], second[1]]


def test_out_of_range_stays_distinct_from_invalid():
    result = centred()

    # A rail that is off is invalid, whatever its difference converts to
    assert result.convert(0.012, 0.012, 0.012).status == INVALID
    assert result.convert(0.012, vmeas_at(30.0), 0.012).status == INVALID

    # A good reference with a reading far above the range is out of range
    assert result.convert(0.2, vmeas_at(30.0), 0.2).status == OUT_OF_RANGE
    assert result.convert(0.2, vmeas_at(5.0), 0.2).status == VALID


# Frames of the over-range run at slow_cold, G 2 and K 4, in transient with the
# front end and the buffer extracted: load, V_REF of the frame before, V_REF, V_MEAS
SLOW_COLD_LINE = Line(0.016688, -0.091986)
SLOW_COLD_VREF_V = 0.206811
SLOW_COLD_FRAMES = [(12.0, 0.20703, 0.207166, 0.317515),
                    (20.0, 0.207166, 0.207662, 0.458522),
                    (30.0, 0.207662, 0.2077, 0.504316),
                    (5.0, 0.2077, 0.206807, 0.196723)]


@pytest.mark.parametrize("load_ma, previous_vref_v, vref_v, vmeas_v", SLOW_COLD_FRAMES)
def test_transient_readings_above_the_range_carry_no_current(load_ma, previous_vref_v, vref_v,
                                                             vmeas_v):
    result = replace(centred(), gain=2, code=4, line=SLOW_COLD_LINE, vref_v=SLOW_COLD_VREF_V)
    converted = result.convert(vref_v, vmeas_v, previous_vref_v)
    line_ma = SLOW_COLD_LINE.current(vmeas_v - vref_v)
    expected = VALID if load_ma < HIGH_MA else OUT_OF_RANGE
    assert converted.status == expected, (
        f"{load_ma:g} mA reads {line_ma:.2f} mA on the line and is flagged {converted.status}")
    assert (converted.current_ma is None) is (expected != VALID)


# Readings that the trim refuses

def test_single_reading_fails():
    with pytest.raises(TrimError, match="no reading at gain 0, code 4"):
        trim(read_record((CASES / "readings_single.txt").read_text()))


def test_missing_gain_fails():
    readings = [r for r in centred_readings() if r.gain != 5]
    with pytest.raises(TrimError, match="no reading at gain 5, code 4 and 0.5 mA"):
        trim(readings)


def test_missing_code_fails():
    readings = [r for r in centred_readings() if r.code != 6]
    with pytest.raises(TrimError, match="no reading at gain 2, code 6 and 0.5 mA"):
        trim(readings)


def test_repeated_reading_fails():
    readings = synthetic(even_levels())
    with pytest.raises(TrimError, match="2 readings at gain 0, code 0"):
        trim_at_gain(readings + readings[:1], 0)


def test_garbled_number_fails():
    with pytest.raises(TrimError, match="line 7: V_REF '0.20O0' is not a number"):
        parse_record((CASES / "readings_garbled.txt").read_text())


@pytest.mark.parametrize("line, message", [
    ("point 1 4 0.5 0.2", "expected 4 fields"),
    ("point 1 4", "expected 4 fields"),
    ("point 8 4 0.5", "gain '8' is not 0 to 7"),
    ("point 0.5 4 0.5", "gain '0.5' is not 0 to 7"),
    ("point 1 9 0.5", "code '9' is not 0 to 7"),
    ("point 1 2.5 0.5", "code '2.5' is not 0 to 7"),
    ("point one 4 0.5", "gain 'one' is not a number"),
    ("point 1 four 0.5", "code 'four' is not a number"),
    ("point 1 4 nan", "current 'nan' is not finite"),
    ("0.2", "expected 2 fields"),
    ("0.2 0.12 0.3", "expected 2 fields"),
    ("nan 0.12", "V_REF 'nan' is not finite"),
    ("0.2 inf", "V_MEAS 'inf' is not finite"),
    ("0.2 O.12", "V_MEAS 'O.12' is not a number"),
    ("source tester", "a second source line"),
])
def test_garbled_line_fails(line, message):
    record = "source tester\npoint 1 4 0.5\n" + "0.2 0.12\n" * 16 + line + "\n"
    with pytest.raises(TrimError, match=message):
        parse_record(record)


@pytest.mark.parametrize("record, message", [
    ("point 1 4 0.5\n0.2 0.12\n", "names no source"),
    ("source tester\n", "holds no readings"),
    ("source tester\n0.2 0.12\n", "line 2: reading before the first point"),
    ("source tester\npoint 1 4 0.5\npoint 1 4 9.5\n0.2 0.2\n", "line 2: point has no readings"),
    ("source tester\npoint 1 4 0.5\n0.2 0.12\nsource model\n", "a second source line"),
    ("point 1 4 0.5\nsource tester\n0.2 0.12\n", "source must come before every point"),
    ("source\npoint 1 4 0.5\n0.2 0.12\n", "expected 2 fields"),
])
def test_record_without_its_parts_fails(record, message):
    with pytest.raises(TrimError, match=message):
        parse_record(record)


def test_non_number_in_a_reading_fails():
    readings = synthetic(even_levels())
    readings[3] = replace(readings[3], vref_v=float("nan"), vmeas_v=0.1)
    with pytest.raises(TrimError, match="not a number"):
        trim_at_gain(readings, 0)


def test_first_frame_has_no_reference_before_it_and_is_invalid():
    assert frame_valid(0.2, None, 0.2) is False
    assert frame_valid(0.2, 0.2, 0.2) is True


# Averaged points

def test_record_points_are_the_means_of_their_readings():
    readings = read_record("source tester\npoint 3 5 9.5\n"
                           + "".join(f"0.{200 + k} 0.{250 + 2 * k}\n" for k in range(16)))
    assert len(readings) == 1
    only = readings[0]
    assert (only.gain, only.code, only.current_ma) == (3, 5, 9.5)
    assert (only.count, only.source) == (16, "tester")
    assert only.vref_v == pytest.approx(0.2075, abs=1e-12)
    assert only.vmeas_v == pytest.approx(0.265, abs=1e-12)


def test_centred_record_holds_sixteen_readings_at_every_point():
    readings = centred_readings()
    assert len(readings) == 30
    assert {r.count for r in readings} == {16}
    assert {r.source for r in readings} == {"synthetic"}


def test_average_groups_raw_readings_by_their_point():
    raw = [RawReading(1, 4, current, 0.2 + 0.001 * k, 0.1 + current / 100 + 0.002 * k)
           for k in range(16) for current in (LOW_MA, HIGH_MA)]
    points = {r.current_ma: r for r in average(raw, "tester")}
    assert points[LOW_MA].vmeas_v == pytest.approx(0.105 + 0.015, abs=1e-12)
    assert points[HIGH_MA].vmeas_v == pytest.approx(0.195 + 0.015, abs=1e-12)
    assert points[HIGH_MA].vref_v == pytest.approx(0.2075, abs=1e-12)


def test_point_of_fifteen_readings_is_refused():
    with pytest.raises(TrimError, match="gain 2, code 4 and 9.5 mA: 15 readings from tester, "
                                        "a trim point needs at least 16"):
        read_record((CASES / "readings_fifteen.txt").read_text())


def test_repeated_point_is_refused():
    with pytest.raises(TrimError, match="line 37: point at gain 2, code 4 and 0.5 mA repeats "
                                        "the point on line 3"):
        read_record((CASES / "readings_repeated.txt").read_text())


def test_reading_that_is_not_a_number_is_refused():
    with pytest.raises(TrimError, match="line 9: V_MEAS 'nan' is not finite"):
        read_record((CASES / "readings_nan.txt").read_text())


def test_raw_reading_that_is_not_a_number_is_refused():
    raw = [RawReading(1, 4, 0.5, 0.2, 0.12)] * 15 + [RawReading(1, 4, 0.5, 0.2, math.nan)]
    with pytest.raises(TrimError, match="not a number"):
        average(raw, "tester")


@pytest.mark.parametrize("count, source, allowed", [
    (1, "ngspice", True), (16, "ngspice", True),
    (16, "model", True), (64, "tester", True),
    (15, "model", False), (1, "model", False), (4, "tester", False),
])
def test_only_ngspice_may_enter_fewer_than_sixteen_readings(count, source, allowed):
    assert LEAST_COUNT == 16
    if allowed:
        assert Reading(1, 4, 0.5, 0.2, 0.12, count=count, source=source).count == count
    else:
        with pytest.raises(TrimError, match=f"gain 1, code 4 and 0.5 mA: {count} readings? "
                                            f"from {source}"):
            Reading(1, 4, 0.5, 0.2, 0.12, count=count, source=source)


@pytest.mark.parametrize("count, source, message", [
    (0, "ngspice", "count 0 is not a whole number"),
    (16.0, "tester", "count 16.0 is not a whole number"),
    (True, "ngspice", "count True is not a whole number"),
    (16, "", "source '' is not one word"),
    (16, "two words", "source 'two words' is not one word"),
])
def test_count_and_source_must_be_given_properly(count, source, message):
    with pytest.raises(TrimError, match=message):
        Reading(1, 4, 0.5, 0.2, 0.12, count=count, source=source)


def test_reading_has_no_default_count_or_source():
    with pytest.raises(TypeError):
        Reading(1, 4, 0.5, 0.2, 0.12)


def test_a_study_may_lower_the_least_count_of_its_own_points():
    point = Reading(1, 4, 0.5, 0.2, 0.12, count=1, source="model", least_count=1)
    assert point.count == 1
    assert (Reading(1, 4, 0.5, 0.2, 0.12, count=16, source="model", least_count=1)
            == Reading(1, 4, 0.5, 0.2, 0.12, count=16, source="model"))
    raw = [RawReading(1, 4, 0.5, 0.2, 0.12)]
    assert [r.count for r in average(raw, "model", least_count=1)] == [1]
    with pytest.raises(TrimError, match="1 reading from model, a trim point needs at least 16"):
        average(raw, "model")
    with pytest.raises(TrimError, match="2 readings from model, a trim point needs at least 4"):
        average(raw * 2, "model", least_count=4)


@pytest.mark.parametrize("least_count", [0, 1.0, True])
def test_least_count_must_be_a_whole_number(least_count):
    with pytest.raises(TrimError, match="least count"):
        Reading(1, 4, 0.5, 0.2, 0.12, count=16, source="model", least_count=least_count)


# Averaging against noise

SIGMA_V = 0.0008
TRIALS = 300
SLOPE_V_PER_MA = 0.017
INTERCEPT_V = 0.12 - 0.2 - SLOPE_V_PER_MA * LOW_MA

# The rms error over 300 trials scatters by about 4 percent, so 15 percent is
# near four times its spread and still catches a factor of the square root of 2.
LINE_TOLERANCE = 0.15


def single_reading_sigmas():
    """Line errors of one reading per point, with SIGMA_V on V_REF and on V_MEAS alone."""
    difference = math.sqrt(2) * SIGMA_V
    reach = LOW_MA / (HIGH_MA - LOW_MA)
    slope = math.sqrt(2) * difference / (HIGH_MA - LOW_MA)
    intercept = difference * math.hypot(1 + reach, reach)
    return slope, intercept


def noisy_line(count, generator):
    raw = []
    for current in (LOW_MA, HIGH_MA):
        vmeas = 0.12 + SLOPE_V_PER_MA * (current - LOW_MA)
        for _ in range(count):
            raw.append(RawReading(0, 4, current, 0.2 + generator.gauss(0, SIGMA_V),
                                  vmeas + generator.gauss(0, SIGMA_V)))
    return fit(average(raw, "tester"), 0, 4)


@pytest.mark.parametrize("count", [16, 64, 256])
def test_line_error_falls_as_one_over_the_root_of_the_count(count):
    generator = random.Random(2024 + count)
    slope_errors = []
    intercept_errors = []
    for _ in range(TRIALS):
        line = noisy_line(count, generator)
        slope_errors.append(line.slope_v_per_ma - SLOPE_V_PER_MA)
        intercept_errors.append(line.intercept_v - INTERCEPT_V)
    slope_rms = math.sqrt(sum(e * e for e in slope_errors) / TRIALS)
    intercept_rms = math.sqrt(sum(e * e for e in intercept_errors) / TRIALS)

    slope_sigma, intercept_sigma = (sigma / math.sqrt(count) for sigma in single_reading_sigmas())
    print(f"{count} readings: slope error {slope_rms * 1e6:.3f} uV/mA rms against "
          f"{slope_sigma * 1e6:.3f}, intercept error {intercept_rms * 1e6:.2f} uV rms "
          f"against {intercept_sigma * 1e6:.2f}")
    assert slope_rms == pytest.approx(slope_sigma, rel=LINE_TOLERANCE)
    assert intercept_rms == pytest.approx(intercept_sigma, rel=LINE_TOLERANCE)


@pytest.mark.parametrize("count", [1, 4, 15])
def test_noisy_source_with_too_few_readings_gets_no_line(count):
    with pytest.raises(TrimError, match=f"{count} readings? from tester"):
        noisy_line(count, random.Random(1))


# Trim command

def run_command(record, out, capsys):
    status = trim_module.command([str(record), "--out", str(out)])
    return status, capsys.readouterr()


def test_command_writes_the_trim_of_a_record(tmp_path, capsys):
    out = tmp_path / "trim.json"
    status, printed = run_command(CASES / "readings_centred.txt", out, capsys)
    assert status == 0
    assert "30 points from synthetic, 16 to 16 readings each" in printed.out
    written = json.loads(out.read_text())
    assert (written["gain"], written["code"]) == (2, 4)
    assert written["source"] == "synthetic"
    assert written["least_count"] == 16
    assert written["slope_v_per_ma"] == pytest.approx(0.017, rel=1e-6)
    assert written["intercept_v"] == pytest.approx(-0.0885, abs=1e-9)
    assert written["vref_v"] == pytest.approx(0.2, abs=1e-9)
    assert written["span_mv"] == pytest.approx(153.0, abs=1e-6)


@pytest.mark.parametrize("case, message", [
    ("readings_fifteen.txt", "15 readings from tester"),
    ("readings_repeated.txt", "repeats the point on line 3"),
    ("readings_nan.txt", "V_MEAS 'nan' is not finite"),
    ("readings_garbled.txt", "V_REF '0.20O0' is not a number"),
    ("readings_single.txt", "no reading at gain 0, code 4"),
    ("readings_missing.txt", "cannot read"),
])
def test_command_writes_nothing_for_a_refused_record(case, message, tmp_path, capsys):
    out = tmp_path / "trim.json"
    status, printed = run_command(CASES / case, out, capsys)
    assert status == 1
    assert message in printed.err
    assert not out.exists()
    assert list(tmp_path.iterdir()) == []


def test_command_refuses_a_whole_record_with_one_short_point(tmp_path, capsys):
    lines = (CASES / "readings_centred.txt").read_text().splitlines()

    # Drop the last reading of the point at gain 2, code 6 and 9.5 mA
    start = lines.index("point 2 6 9.5")
    del lines[start + 16]
    record = tmp_path / "short.txt"
    record.write_text("\n".join(lines) + "\n")
    out = tmp_path / "trim.json"
    status, printed = run_command(record, out, capsys)
    assert status == 1
    assert "gain 2, code 6 and 9.5 mA: 15 readings from synthetic" in printed.err
    assert not out.exists()
