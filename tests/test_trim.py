"""Trim tests on synthetic readings."""

from pathlib import Path

import pytest

from measrail.trim import (Reading, TrimError, choose_code, fit, parse_readings,
                           residual_pct, trim)

CASES = Path(__file__).parent / "cases"


def synthetic(level_v, slope_v_per_ma=0.017, vref_v=0.2, currents=(0.5, 9.5), bow_v=0.0):
    """Readings of a monitor whose V_MEAS at 0.5 mA is level_v[code]."""
    readings = []
    for code, level in enumerate(level_v):
        for current in currents:
            # Bow is a parabola that is zero at both ends of the range
            bow = bow_v * 4 * (current - 0.5) * (9.5 - current) / 81
            vmeas = level + slope_v_per_ma * (current - 0.5) + bow
            readings.append(Reading(code, current, vref_v, vmeas))
    return readings


def even_levels(first_v=0.08, step_v=0.01):
    return [first_v + step_v * code for code in range(8)]


# Known answers

def test_centred_file_gives_code_4_and_its_line():
    result = trim(parse_readings((CASES / "readings_centred.txt").read_text()))
    assert result.code == 4
    assert result.line.slope_v_per_ma == pytest.approx(0.017, rel=1e-6)
    assert result.line.intercept_v == pytest.approx(-0.0885, abs=1e-9)
    assert result.span_mv == pytest.approx(153.0, abs=1e-6)
    assert result.low_v == pytest.approx(0.12)
    assert result.high_v == pytest.approx(0.273)
    assert result.room_v == pytest.approx(0.02)


def test_slope_catches_a_factor_of_two():
    line = fit(synthetic(even_levels(), slope_v_per_ma=0.034), 4)
    assert line.slope_v_per_ma == pytest.approx(0.034, rel=1e-3)
    assert line.slope_v_per_ma != pytest.approx(0.017, rel=0.1)


def test_fitted_line_gives_the_current_back():
    line = fit(synthetic(even_levels()), 2)
    for current in (0.5, 3.0, 7.25, 9.5):
        difference = 0.08 + 0.02 + 0.017 * (current - 0.5) - 0.2
        assert line.current(difference) == pytest.approx(current, abs=1e-9)


def test_low_code_when_levels_sit_high():
    # Levels 40 mV higher move the best code down by four
    assert choose_code(synthetic(even_levels(first_v=0.12))) == 0


def test_high_code_when_levels_sit_low():
    assert choose_code(synthetic(even_levels(first_v=0.045))) == 7


# Order of unequal values

@pytest.mark.parametrize("better, worse", [(2, 5), (5, 2)])
def test_pick_follows_the_values_not_their_position(better, worse):
    levels = [0.02] * 8
    levels[better] = 0.125
    levels[worse] = 0.110
    assert choose_code(synthetic(levels)) == better


@pytest.mark.parametrize("reverse", [False, True])
def test_pick_does_not_depend_on_reading_order(reverse):
    readings = synthetic(even_levels())
    if reverse:
        readings = readings[::-1]
    assert choose_code(readings) == 4


def test_swapped_pair_of_codes_moves_the_pick():
    levels = even_levels()
    levels[4], levels[1] = levels[1], levels[4]
    assert choose_code(synthetic(levels)) == 1


def test_tie_takes_the_lower_code():
    levels = [0.02] * 8
    levels[3] = levels[6] = 0.12
    assert choose_code(synthetic(levels)) == 3


# Sign and residual

def test_swapped_reference_and_measurement_fail():
    swapped = [Reading(r.code, r.current_ma, r.vmeas_v, r.vref_v) for r in synthetic(even_levels())]
    with pytest.raises(TrimError, match="falls with current"):
        trim(swapped)


def test_residual_of_a_straight_monitor_is_zero():
    readings = synthetic(even_levels(), currents=[0.5 + k for k in range(10)])
    assert residual_pct(fit(readings, 4), readings, 4) == pytest.approx(0.0, abs=1e-9)


def test_residual_reports_a_bow_of_one_percent():
    currents = [0.5 + k for k in range(10)]
    readings = synthetic(even_levels(), currents=currents, bow_v=0.00153)
    # The bow peaks at 5 mA, where the readings at 4.5 and 5.5 mA sit at 99 percent of it
    assert residual_pct(fit(readings, 4), readings, 4) == pytest.approx(0.9877, rel=1e-3)


# Readings that the trim refuses

def test_single_reading_fails():
    with pytest.raises(TrimError, match="no reading"):
        trim(parse_readings((CASES / "readings_single.txt").read_text()))


def test_missing_code_fails():
    readings = [r for r in synthetic(even_levels()) if r.code != 6]
    with pytest.raises(TrimError, match="code 6"):
        trim(readings)


def test_repeated_reading_fails():
    readings = synthetic(even_levels())
    with pytest.raises(TrimError, match="2 readings"):
        trim(readings + readings[:1])


def test_garbled_number_fails():
    with pytest.raises(TrimError, match="line 4: V_REF '0.20O0' is not a number"):
        parse_readings((CASES / "readings_garbled.txt").read_text())


@pytest.mark.parametrize("line, message", [
    ("4 0.5 0.2", "expected 4 fields"),
    ("4 0.5 0.2 0.12 0.3", "expected 4 fields"),
    ("9 0.5 0.2 0.12", "not 0 to 7"),
    ("2.5 0.5 0.2 0.12", "not 0 to 7"),
    ("4 0.5 nan 0.12", "not finite"),
    ("4 0.5 0.2 inf", "not finite"),
    ("four 0.5 0.2 0.12", "not a number"),
])
def test_garbled_line_fails(line, message):
    with pytest.raises(TrimError, match=message):
        parse_readings(line)


def test_non_number_in_a_reading_fails():
    readings = synthetic(even_levels())
    readings[3] = Reading(readings[3].code, readings[3].current_ma, float("nan"), 0.1)
    with pytest.raises(TrimError, match="not a number"):
        trim(readings)
