"""Trim tests on synthetic readings."""

from pathlib import Path

import pytest

from measrail.trim import (VALID_WINDOW_V, Line, Reading, TrimError, choose_code, choose_gain,
                           fit, frame_valid, gain_spans, parse_readings, reading_valid, residual_pct, trim,
                           trim_at_gain)

CASES = Path(__file__).parent / "cases"


def synthetic(level_v, gain=0, slope_v_per_ma=0.017, vref_v=0.2, currents=(0.5, 9.5), bow_v=0.0):
    """Readings at one gain of a monitor whose V_MEAS at 0.5 mA is level_v[code]."""
    readings = []
    for code, level in enumerate(level_v):
        for current in currents:
            # Bow is a parabola that is zero at both ends of the range
            bow = bow_v * 4 * (current - 0.5) * (9.5 - current) / 81
            vmeas = level + slope_v_per_ma * (current - 0.5) + bow
            readings.append(Reading(gain, code, current, vref_v, vmeas))
    return readings


def even_levels(first_v=0.08, step_v=0.01):
    return [first_v + step_v * code for code in range(8)]


def gain_search(spans_mv, low_v=0.12, vref_v=0.2):
    """Readings at the middle code whose span at gain g is spans_mv[g]."""
    readings = []
    for gain, span in enumerate(spans_mv):
        readings.append(Reading(gain, 4, 0.5, vref_v, low_v))
        readings.append(Reading(gain, 4, 9.5, vref_v, low_v + span / 1e3))
    return readings


def centred():
    return trim(parse_readings((CASES / "readings_centred.txt").read_text()))


# Known answers

def test_centred_file_gives_gain_1_code_4_and_its_line():
    result = centred()
    assert result.gain == 1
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
    readings = [Reading(r.gain, r.code, r.current_ma,
                        0.198 if r.current_ma == 0.5 else 0.204, r.vmeas_v) for r in readings]
    result = trim_at_gain(readings, 2)
    assert (result.gain, result.code) == (2, 4)
    assert result.vref_v == pytest.approx(0.201, abs=1e-9)


# Gain search

def test_gain_spans_are_read_at_the_middle_code():
    spans = gain_spans(gain_search([120, 153, 195, 250]))
    assert spans == pytest.approx({0: 120, 1: 153, 2: 195, 3: 250})


@pytest.mark.parametrize("better, worse", [(1, 2), (2, 1)])
def test_gain_pick_follows_the_spans_not_their_position(better, worse):
    spans = [60.0] * 4
    spans[better] = 152.0
    spans[worse] = 160.0
    assert choose_gain(gain_search(spans)) == better


@pytest.mark.parametrize("reverse", [False, True])
def test_gain_pick_does_not_depend_on_reading_order(reverse):
    readings = gain_search([100, 140, 158, 240])
    if reverse:
        readings = readings[::-1]
    assert choose_gain(readings) == 2


def test_gain_pick_takes_the_nearest_span_from_either_side():
    # 151 mV lies 4 mV from the target, 160 mV lies 5 mV from it
    assert choose_gain(gain_search([151, 160, 200, 250])) == 0
    assert choose_gain(gain_search([100, 150, 158, 250])) == 2


@pytest.mark.parametrize("reverse", [False, True])
def test_gain_tie_takes_the_lower_gain(reverse):
    readings = gain_search([90, 145, 165, 230])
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
    assert choose_gain(gain_search(spans)) == gain


def test_equal_spans_take_gain_0():
    assert choose_gain(gain_search([150.7] * 4)) == 0


def test_code_search_runs_at_the_chosen_gain():
    # Gain 1 favours code 2; gain 0 would favour code 6
    readings = ([r for r in gain_search([120, 153, 195, 250]) if r.gain != 1]
                + synthetic(even_levels(first_v=0.10), gain=1)
                + [r for r in synthetic(even_levels(first_v=0.06), gain=0) if r.code != 4])
    result = trim(readings)
    assert (result.gain, result.code) == (1, 2)


def test_falling_span_at_one_gain_fails():
    readings = gain_search([120, -153, 195, 250])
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
    swapped = [Reading(r.gain, r.code, r.current_ma, r.vmeas_v, r.vref_v)
               for r in parse_readings((CASES / "readings_centred.txt").read_text())]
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


# Readings that the trim refuses

def test_single_reading_fails():
    with pytest.raises(TrimError, match="no reading"):
        trim(parse_readings((CASES / "readings_single.txt").read_text()))


def test_missing_gain_fails():
    readings = [r for r in parse_readings((CASES / "readings_centred.txt").read_text())
                if r.gain != 2]
    with pytest.raises(TrimError, match="no reading at gain 2, code 4 and 0.5 mA"):
        trim(readings)


def test_missing_code_fails():
    readings = [r for r in parse_readings((CASES / "readings_centred.txt").read_text())
                if r.code != 6]
    with pytest.raises(TrimError, match="no reading at gain 1, code 6 and 0.5 mA"):
        trim(readings)


def test_repeated_reading_fails():
    readings = synthetic(even_levels())
    with pytest.raises(TrimError, match="2 readings at gain 0, code 0"):
        trim_at_gain(readings + readings[:1], 0)


def test_garbled_number_fails():
    with pytest.raises(TrimError, match="line 4: V_REF '0.20O0' is not a number"):
        parse_readings((CASES / "readings_garbled.txt").read_text())


@pytest.mark.parametrize("line, message", [
    ("1 4 0.5 0.2", "expected 5 fields"),
    ("1 4 0.5 0.2 0.12 0.3", "expected 5 fields"),
    ("4 0.5 0.2 0.12", "expected 5 fields"),
    ("4 4 0.5 0.2 0.12", "gain '4' is not 0 to 3"),
    ("0.5 4 0.5 0.2 0.12", "gain '0.5' is not 0 to 3"),
    ("1 9 0.5 0.2 0.12", "code '9' is not 0 to 7"),
    ("1 2.5 0.5 0.2 0.12", "code '2.5' is not 0 to 7"),
    ("1 4 0.5 nan 0.12", "not finite"),
    ("1 4 0.5 0.2 inf", "not finite"),
    ("one 4 0.5 0.2 0.12", "gain 'one' is not a number"),
    ("1 four 0.5 0.2 0.12", "code 'four' is not a number"),
])
def test_garbled_line_fails(line, message):
    with pytest.raises(TrimError, match=message):
        parse_readings(line)


def test_non_number_in_a_reading_fails():
    readings = synthetic(even_levels())
    readings[3] = Reading(readings[3].gain, readings[3].code, readings[3].current_ma,
                          float("nan"), 0.1)
    with pytest.raises(TrimError, match="not a number"):
        trim_at_gain(readings, 0)


def test_first_frame_has_no_reference_before_it_and_is_invalid():
    assert frame_valid(0.2, None, 0.2) is False
    assert frame_valid(0.2, 0.2, 0.2) is True
