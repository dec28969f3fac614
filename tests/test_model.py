"""Tests of the model bench and the record, without ngspice."""

import math
import re

import pytest

from measrail import bench_model, record, spice
from measrail.bench_model import (BIT_CODES, CURRENTS_MA, ORDER, SELECT_GAINS, ModelError,
                                  Point, assignments, buffer_parameters, hold_parameters, keyed,
                                  line_fit, mirror_parameters, mirror_points, quadratic, rail_on,
                                  rail_sweep, reading_noise, sample_time_constant,
                                  span_error_pct, write_parameters, write_trim)
from measrail.temperature import Coefficients
from measrail.trim import GAINS, Line, Reading, TemperaturePoint, Trim, TrimError


# Synthetic mirror with known terms

TAP_INTERCEPT_V = 0.0004
TAP_SLOPE_V_PER_MA = 0.00104


def drop(current_ma):
    return TAP_INTERCEPT_V + TAP_SLOPE_V_PER_MA * current_ma


def known_terms(gain):
    """Level, gain and curvature at code 0, and what each K bit adds, at one G."""
    base = (0.075 - 0.004 * gain, 10.0 + 4.5 * gain, 45.0 + 20.0 * gain)
    steps = [(0.008 * (1 << bit) * (1 + 0.3 * gain), 0.12 * (1 << bit), -0.5 * bit)
             for bit in range(3)]
    return base, steps


def known_vmeas(gain, code, v):
    base, steps = known_terms(gain)
    level, slope, bow = base
    for bit in range(3):
        if code >> bit & 1:
            level += steps[bit][0]
            slope += steps[bit][1]
            bow += steps[bit][2]
    return level + slope * v + bow * v * v


def known_vref(gain, v):
    return 0.2 - 0.002 * gain - 0.01 * v


def synthetic_points():
    points = []
    for gain in GAINS:
        for current in CURRENTS_MA:
            v = drop(current)
            points.append(Point("ref", gain, 4, current, known_vref(gain, v), 1.199, 1.199 - v))
            for code in BIT_CODES:
                points.append(Point("meas", gain, code, current, known_vmeas(gain, code, v),
                                    1.199, 1.199 - v))
    return points


def point_lines(points):
    return [f"point {p.mode} {p.gain} {p.code} {p.current_ma} {p.vs_v:.9f} {p.tap_hi_v:.9f} "
            f"{p.tap_lo_v:.9f}" for p in points]


# Fits

def test_line_fit_gives_back_a_known_line():
    intercept, slope = line_fit([0.5, 5.0, 9.5], [0.2 + 0.017 * x for x in (0.5, 5.0, 9.5)])
    assert slope == pytest.approx(0.017, rel=1e-9)
    assert intercept == pytest.approx(0.2, rel=1e-9)


def test_line_fit_is_least_squares():
    # Residuals of +1, -2, +1 around y = x leave the line where it was
    intercept, slope = line_fit([0.0, 1.0, 2.0], [1.0, -1.0, 3.0])
    assert slope == pytest.approx(1.0)
    assert intercept == pytest.approx(0.0, abs=1e-12)


def test_line_fit_catches_a_falling_line():
    _, slope = line_fit([1.0, 2.0], [0.3, 0.1])
    assert slope == pytest.approx(-0.2)


def test_quadratic_passes_through_its_three_points():
    xs = [0.0009, 0.0056, 0.0103]
    ys = [0.1 + 15 * x + 80 * x * x for x in xs]
    c0, c1, c2 = quadratic(xs, ys)
    assert c0 == pytest.approx(0.1, rel=1e-9)
    assert c1 == pytest.approx(15.0, rel=1e-7)
    assert c2 == pytest.approx(80.0, rel=1e-5)


def test_quadratic_sign_of_curvature():
    xs = [1.0, 2.0, 4.0]
    assert quadratic(xs, [x - x * x for x in xs]) == pytest.approx((0.0, 1.0, -1.0), abs=1e-12)


def test_quadratic_refuses_two_points_at_one_drop():
    with pytest.raises(ModelError):
        quadratic([1.0, 1.0, 2.0], [0.0, 0.1, 0.2])


def test_mirror_parameters_give_back_the_known_terms():
    fitted = mirror_parameters(synthetic_points())
    for gain in GAINS:
        base, steps = known_terms(gain)
        assert fitted["reference_v"][gain] == pytest.approx(0.2 - 0.002 * gain, abs=1e-9)
        assert fitted["reference_slope"][gain] == pytest.approx(-0.01, abs=1e-6)
        assert fitted["level_v"][gain] == pytest.approx(base[0], abs=1e-9)
        assert fitted["gain"][gain] == pytest.approx(base[1], rel=1e-6)
        assert fitted["curvature_per_v"][gain] == pytest.approx(base[2], rel=1e-4)
        for bit in range(3):
            assert fitted["level_step_v"][gain][bit] == pytest.approx(steps[bit][0], abs=1e-9)
            assert fitted["gain_step"][gain][bit] == pytest.approx(steps[bit][1], abs=1e-5)
            assert fitted["curvature_step_per_v"][gain][bit] == pytest.approx(steps[bit][2],
                                                                              abs=1e-2)


def test_bit_terms_are_differences_from_code_0():
    fitted = mirror_parameters(synthetic_points())
    # Bit 2 at gain 1 adds 0.032 x 1.3 V of level, not twice or with the other sign
    assert fitted["level_step_v"][1][2] == pytest.approx(0.0416, abs=1e-9)
    assert fitted["gain_step"][3][1] == pytest.approx(0.24, abs=1e-5)


def test_tap_line_gives_back_the_shunt():
    intercept, slope = bench_model.tap_line(synthetic_points())
    assert slope == pytest.approx(TAP_SLOPE_V_PER_MA, rel=1e-9)
    assert intercept == pytest.approx(TAP_INTERCEPT_V, rel=1e-6)


# Rail, hold and noise terms

def test_rail_on_is_the_lowest_tap_that_keeps_vref():
    sweep = [(1.19, 0.2014), (1.09, 0.2012), (0.99, 0.2001), (0.89, 0.1960), (0.79, 0.1994)]
    assert rail_on(sweep) == pytest.approx(0.99)


def test_rail_on_fails_when_the_sweep_never_leaves_vref():
    with pytest.raises(ModelError, match="end of the sweep"):
        rail_on([(1.19, 0.2014), (1.09, 0.2012)])


def test_rail_sweep_reads_the_data_file(tmp_path):
    path = tmp_path / "rail.txt"
    path.write_text(" 1.2 1.19 1.2 0.2014\n 1.19 1.18 1.19 0.2013\n")
    assert rail_sweep(path) == [(1.19, 0.2014), (1.18, 0.2013)]
    path.write_text(" 1.2 1.19 1.2\n")
    with pytest.raises(ModelError, match="garbled"):
        rail_sweep(path)
    with pytest.raises(ModelError, match="was not written"):
        rail_sweep(tmp_path / "missing.txt")


def test_sample_time_constant_of_a_known_exponential():
    held = 0.25 + (0.0 - 0.25) * math.exp(-687.5 / 100.0)
    assert sample_time_constant(687.5, 0.25, 0.0, held) == pytest.approx(100.0, rel=1e-6)
    # A slower hold leaves more behind
    held = 0.25 - 0.25 * math.exp(-687.5 / 200.0)
    assert sample_time_constant(687.5, 0.25, 0.0, held) == pytest.approx(200.0, rel=1e-6)


def test_sample_time_constant_bounds_a_residual_below_resolution():
    tau = sample_time_constant(687.5, 0.25, 0.0, 0.25)
    assert tau == pytest.approx(687.5 / math.log(0.25 / bench_model.HOLD_RESOLUTION_V))


def test_hold_parameters_from_echoed_lines():
    held = 0.3 - 0.3 * math.exp(-687.5 / 120.0)
    lines = [f"hold_vs {gain} 0.3" for gain in GAINS]
    lines += [f"hold {gain} 3.0e-07 9.875e-07 0.0 {held:.12f} {held - 0.0004:.12f}"
              for gain in GAINS]
    values = hold_parameters(lines)
    assert values["sample_tau_ns"] == pytest.approx([120.0] * len(GAINS), rel=1e-3)
    assert values["pedestal_v"] == pytest.approx([-0.0004] * len(GAINS), abs=1e-9)
    assert values["reset_level_v"] == 0.0


def test_hold_parameters_missing_gain_fails():
    lines = [f"hold_vs {gain} 0.3" for gain in GAINS]
    lines += [f"hold {gain} 3.0e-07 9.875e-07 0.0 0.2999 0.2995" for gain in GAINS[:-1]]
    with pytest.raises(ModelError, match="no hold line for 7"):
        hold_parameters(lines)


def select_lines(shares, steps, gaps=((0.014, -0.014), (0.182, -0.182))):
    """Select lines of holds that take shares[hold] of the gap and steps[hold]."""
    lines = []
    for gain, (ref_gap, meas_gap) in zip(SELECT_GAINS, gaps):
        for name, gap in (("ref", ref_gap), ("meas", meas_gap)):
            unselected = 0.2
            selected = unselected + shares[name] * gap + steps[name]
            lines.append(f"select {name} {gain} {unselected + gap:.12f} {unselected:.12f} "
                         f"{selected:.12f}")
    return lines


def test_select_parameters_part_share_from_step_for_each_hold():
    values = bench_model.select_parameters(select_lines({"ref": 0.0042, "meas": 0.0065},
                                                        {"ref": 0.0003, "meas": -0.0002}))
    assert values["reference_share"] == pytest.approx(0.0042, rel=1e-6)
    assert values["measurement_share"] == pytest.approx(0.0065, rel=1e-6)
    assert values["reference_select_v"] == pytest.approx(0.0003, rel=1e-5)
    assert values["measurement_select_v"] == pytest.approx(-0.0002, rel=1e-5)


def test_select_parameters_need_the_gaps_apart():
    lines = select_lines({"ref": 0.004, "meas": 0.006}, {"ref": 0.0, "meas": 0.0},
                         gaps=((0.07, -0.07), (0.08, -0.08)))
    with pytest.raises(ModelError, match="too close"):
        bench_model.select_parameters(lines)


def test_select_parameters_missing_gain_fails():
    lines = select_lines({"ref": 0.004, "meas": 0.006}, {"ref": 0.0, "meas": 0.0})
    with pytest.raises(ModelError, match="no select line for meas at gain 7"):
        bench_model.select_parameters(lines[:-1])


def test_buffer_parameters_from_echoed_lines():
    lines = ["buffer_point low 0.1 0.102", "buffer_point high 0.3 0.3005",
             "buffer_noise 0.00025", "buffer_settle 30.0 34.5"]
    values, settle_ns = buffer_parameters(lines)
    assert values["buffer_gain"] == pytest.approx(0.9925)
    assert values["buffer_offset_v"] == pytest.approx(0.102 - 0.09925)
    assert values["buffer_tau_ns"] == pytest.approx(34.5 / math.log(1000))
    assert values["buffer_noise_v"] == 0.00025
    assert settle_ns == 34.5


def test_buffer_without_a_settled_step_fails():
    lines = ["buffer_point low 0.1 0.102", "buffer_point high 0.3 0.3005", "buffer_noise 0.00025"]
    with pytest.raises(ModelError, match="buffer settling"):
        buffer_parameters(lines)


def test_reading_noise_adds_two_holds_and_two_conversions():
    assert reading_noise(3e-4, 4e-4, 0.0) == pytest.approx(5e-4)
    assert reading_noise(0.0, 0.0, 1e-4) == pytest.approx(math.sqrt(2) * 1e-4)


def test_ktc_of_two_picofarads_at_27_c():
    assert bench_model.ktc_v(27.0) == pytest.approx(45.5e-6, rel=2e-3)


def test_span_error_is_a_share_of_the_transistor_span():
    assert span_error_pct(150.0, 145.0) == pytest.approx(100 * 5 / 145)
    assert span_error_pct(140.0, 145.0) == pytest.approx(100 * 5 / 145)


# Reading the echoed lines

def test_mirror_points_read_back():
    points = synthetic_points()
    found = mirror_points(point_lines(points))
    assert len(found) == len(points)
    assert found[0].drop_v == pytest.approx(drop(CURRENTS_MA[0]), abs=1e-9)


def test_mirror_point_missing_fails():
    lines = point_lines(synthetic_points())
    last = GAINS[-1]
    with pytest.raises(ModelError, match=rf"no operating point for \('meas', {last}, 4, 9.5\)"):
        mirror_points(lines[:-1])


def test_mirror_point_garbled_fails():
    lines = point_lines(synthetic_points())
    lines[3] = "point meas 0 1 0.5 $&v(vmux) 1.199 1.198"
    with pytest.raises(ModelError, match="garbled"):
        mirror_points(lines)


def test_mirror_point_twice_fails():
    lines = point_lines(synthetic_points())
    with pytest.raises(ModelError, match="two operating points"):
        mirror_points(lines + lines[:1])


def drift_lines(celsius, scale, shift, reference_shift, shunt_per_k=0.0):
    """Drift points at one temperature: the difference scaled and shifted, V_REF moved.

    The drop rises by shunt_per_k from 27 C.
    """
    lines = []
    for gain in GAINS:
        for current in CURRENTS_MA:
            v = drop(current) * (1 + shunt_per_k * (celsius - 27))
            reference = known_vref(gain, v)
            measured = reference + scale * (known_vmeas(gain, 4, v) - reference) + shift
            for mode, vs in (("ref", reference + reference_shift), ("meas", measured + reference_shift)):
                lines.append(f"drift_point {celsius:g} {mode} {gain} 4 {current} {vs:.12f} 1.199 "
                             f"{1.199 - v:.12f}")
    return lines


def test_drift_points_read_back_and_refuse_a_missing_one():
    lines = drift_lines(-40, 1.0, 0.0, 0.0)
    found = bench_model.drift_points(lines, [-40.0])
    assert len(found[-40.0]) == 2 * len(GAINS) * len(CURRENTS_MA)
    with pytest.raises(ModelError, match="no drift point for meas at gain 7, 9.5 mA and -40 C"):
        bench_model.drift_points(lines[:-1], [-40.0])
    with pytest.raises(ModelError, match="no drift point"):
        bench_model.drift_points(lines, [-40.0, 125.0])
    with pytest.raises(ModelError, match="two drift points"):
        bench_model.drift_points(lines + lines[:1], [-40.0])


def test_reading_drift_gives_back_known_terms():
    # The gain of the difference changes by 0.2 %/K plus 1e-5 /K^2, its level by
    # -20 uV/K, and V_REF by 30 uV/K, so each quadratic through three points is exact
    def scale(t):
        return 1 + 0.002 * t + 1e-5 * t * t

    corner = [p for p in synthetic_points() if p.mode == "ref" or p.code == 4]
    lines = []
    for celsius in (-40, 125):
        t = celsius - 27
        lines += drift_lines(celsius, scale(t), -2e-5 * t, 3e-5 * t)
    found = bench_model.drift_points(lines, [-40.0, 125.0]) | {27.0: corner}
    fitted = bench_model.reading_drift(found, 27.0)
    for gain in GAINS:
        assert fitted["gain_drift"][gain] == pytest.approx([0.002, 1e-5], rel=1e-6)
        assert fitted["level_drift_v"][gain] == pytest.approx([-2e-5, 0.0], abs=1e-11)
        assert fitted["reference_drift_v"][gain] == pytest.approx([3e-5, 0.0], abs=1e-11)


def test_tap_line_drift_follows_the_shunt():
    corner = [p for p in synthetic_points() if p.mode == "ref" or p.code == 4]
    lines = drift_lines(-40, 1.0, 0.0, 0.0, 0.0037) + drift_lines(125, 1.0, 0.0, 0.0, 0.0037)
    found = bench_model.drift_points(lines, [-40.0, 125.0]) | {27.0: corner}
    drift = bench_model.tap_line_drift(found, 27.0)
    assert drift["tap_slope_drift_v_per_ma"][0] == pytest.approx(0.0037 * TAP_SLOPE_V_PER_MA,
                                                                 rel=1e-6)
    assert drift["tap_slope_drift_v_per_ma"][1] == pytest.approx(0.0, abs=1e-12)


def test_drift_terms_are_zero_at_the_corner_temperature():
    slope, curvature = bench_model.drift_terms([-40.0, 27.0, 125.0], [0.3, 0.0, -0.1], -40.0)
    t = 67.0
    assert slope * t + curvature * t * t == pytest.approx(0.0 - 0.3, abs=1e-12)
    t = 165.0
    assert slope * t + curvature * t * t == pytest.approx(-0.1 - 0.3, abs=1e-12)


def test_tap_terms_give_back_a_quadratic_about_27_c():
    def upper(celsius):
        return 0.2387 + 4.07e-4 * (celsius - 27) + 1.6e-7 * (celsius - 27) ** 2

    def lower(celsius):
        return 0.1179 - 1.3e-5 * (celsius - 27)

    lines = [f"tap_block {celsius:g} {name} {value(celsius):.12f}"
             for celsius in (-40, 27, 125) for name, value in (("upper", upper), ("lower", lower))]
    taps = bench_model.tap_values(lines, "tap_block", bench_model.DRIFT_C)
    fitted = bench_model.tap_terms(taps)
    assert fitted["tap_v"] == pytest.approx([0.1179, 0.2387], abs=1e-12)
    assert fitted["tap_slope_v_per_c"] == pytest.approx([-1.3e-5, 4.07e-4], rel=1e-6)
    assert fitted["tap_curvature_v_per_c2"][1] == pytest.approx(1.6e-7, rel=1e-4)
    assert bench_model.tap_value(fitted, 1, 85.0) == pytest.approx(upper(85.0), abs=1e-12)


def test_tap_values_refuse_a_missing_or_crossed_tap():
    lines = [f"tap_macro {celsius:g} {name} {value}" for celsius in (-40, 27, 125)
             for name, value in (("upper", 0.24), ("lower", 0.12))]
    with pytest.raises(ModelError, match="no lower tap_macro at 125 C"):
        bench_model.tap_values(lines[:-1], "tap_macro", bench_model.DRIFT_C)
    crossed = lines[:4] + ["tap_macro 125 upper 0.11", "tap_macro 125 lower 0.12"]
    with pytest.raises(ModelError, match="does not lie above"):
        bench_model.tap_values(crossed, "tap_macro", bench_model.DRIFT_C)
    with pytest.raises(ModelError, match="garbled"):
        bench_model.tap_values(lines + ["tap_macro 27 middle 0.2"], "tap_macro",
                               bench_model.DRIFT_C)


def test_tap_pairs_need_an_upper_tap_then_the_lower_in_the_next_frame():
    lines = ["tap 1 1 0.24", "tap 2 0 0.12", "tap 65 1 0.241", "tap 66 0 0.121"]
    assert bench_model.tap_pairs(lines, 2, "taps") == [(0.24, 0.12), (0.241, 0.121)]
    with pytest.raises(ModelError, match="expected 4 taps, found 3"):
        bench_model.tap_pairs(lines[:3], 2, "taps")
    with pytest.raises(ModelError, match="no pair"):
        bench_model.tap_pairs(["tap 1 0 0.12", "tap 2 1 0.24"], 1, "taps")
    with pytest.raises(ModelError, match="no pair"):
        bench_model.tap_pairs(["tap 1 1 0.24", "tap 3 0 0.12"], 1, "taps")


def test_difference_error_is_a_share_of_the_transistors_d():
    assert bench_model.difference_error_pct(0.1194, 0.1200) == pytest.approx(0.5)
    with pytest.raises(ModelError, match="not positive"):
        bench_model.difference_error_pct(0.12, 0.0)


def test_keyed_rejects_an_unknown_key_and_a_nan():
    with pytest.raises(ModelError, match="garbled"):
        keyed(["off ref 3e-6", "off other 3e-6"], "off", ("ref", "meas"), 1, "rail off")
    with pytest.raises(ModelError, match="not finite"):
        keyed(["off ref nan", "off meas 3e-6"], "off", ("ref", "meas"), 1, "rail off")


# Parameter files

REFERENCE_SHARE = 0.004
LOWER_TAP_V = 0.12
UPPER_TAP_V = 0.24
LOWER_TAP_SLOPE = -1.3e-5
UPPER_TAP_SLOPE = 4.1e-4
UPPER_TAP_CURVATURE = 1.6e-7
REFERENCE_SELECT_V = 0.0003
MEASUREMENT_SHARE = 0.006
MEASUREMENT_SELECT_V = -0.0002


def hand_parameters():
    """Parameters whose readings follow from the equations alone: no noise, instant sampling."""
    values = {"rail_on_v": 0.5, "rail_off_level_v": 0.0,
              "reference_v": [0.2 + 0.001 * g for g in GAINS],
              "reference_slope": [0.5] * len(GAINS),
              "sample_tau_ns": [1.0] * len(GAINS),
              "pedestal_v": [-0.001] * len(GAINS),
              "reference_share": REFERENCE_SHARE, "reference_select_v": REFERENCE_SELECT_V,
              "measurement_share": MEASUREMENT_SHARE,
              "measurement_select_v": MEASUREMENT_SELECT_V,
              "reset_level_v": 0.0, "reference_noise_v": 0.0, "measurement_noise_v": 0.0,
              "buffer_gain": 0.98, "buffer_offset_v": 0.002, "buffer_tau_ns": 2.0,
              "buffer_noise_v": 0.0, "corner_temperature_c": 27.0,
              "tap_v": [LOWER_TAP_V, UPPER_TAP_V],
              "tap_slope_v_per_c": [LOWER_TAP_SLOPE, UPPER_TAP_SLOPE],
              "tap_curvature_v_per_c2": [0.0, UPPER_TAP_CURVATURE]}
    for name in ("reference_drift_v", "gain_drift", "level_drift_v"):
        values[name] = [[0.0, 0.0] for _ in GAINS]
    for name in ("level_v", "gain", "curvature_per_v", "level_step_v", "gain_step",
                 "curvature_step_per_v"):
        values[name] = []
    for gain in GAINS:
        base, steps = known_terms(gain)
        for index, name in enumerate(("level_v", "gain", "curvature_per_v")):
            values[name].append(base[index])
        for index, name in enumerate(("level_step_v", "gain_step", "curvature_step_per_v")):
            values[name].append([steps[bit][index] for bit in range(3)])
    return values


def test_parameter_file_names_the_bench_and_corner(tmp_path):
    path = tmp_path / "measrail_parameters.svh"
    write_parameters(path, hand_parameters(), "slow_cold", "ss, VDDA 1.08 V, monitored rail 1.08 V")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("// ")
    assert "python3 -m measrail.bench_model" in lines[1] and "slow_cold" in lines[1]
    assert "Do not edit" in lines[2]
    assert "reference_v[3] = 0.203;" in lines
    assert "level_step_v[1][2] = 0.0416;" in lines
    assert "buffer_tau_ns = 2;" in lines


def test_parameter_file_sets_every_variable_of_the_model(tmp_path):
    path = tmp_path / "measrail_parameters.svh"
    write_parameters(path, hand_parameters(), "typical", "tt")
    text = path.read_text()
    declared = re.findall(r"^\s*real (\w+)(?: ?\[0:\d\])*;$",
                          (spice.ROOT / "rtl/measrail_model.sv").read_text().split("// State")[0],
                          re.M)
    assert sorted(declared) == sorted(ORDER)
    for name in ORDER:
        assert re.search(rf"^{name}(\[\d\])*(\[\d\])? = ", text, re.M), name
    assert len(re.findall(r"^level_step_v\[", text, re.M)) == 3 * len(GAINS)


def test_parameter_writer_refuses_a_missing_or_infinite_value():
    values = hand_parameters()
    values["buffer_gain"] = math.inf
    with pytest.raises(ModelError, match="not finite"):
        assignments(values, ORDER)
    del values["buffer_gain"]
    with pytest.raises(ModelError, match="no value for buffer_gain"):
        assignments(values, ORDER)


TRIM_VALUES = {"gain": 2, "code": 5, "slope_v_per_ma": 0.0162, "intercept_v": -0.08,
               "vref_v": 0.2015, "tap_intercept_v": 0.0004, "tap_slope_v_per_ma": 0.00104,
               "tap_intercept_drift_v": [1.5e-6, 0.0], "tap_slope_drift_v_per_ma": [3.8e-6, 1e-9],
               "temperature_difference_v": 0.1193, "temperature_count": 16}


def test_trim_file_reads_back(tmp_path):
    path = tmp_path / "measrail_trim.svh"
    write_trim(path, TRIM_VALUES, "typical", "tt, VDDA 1.2 V, monitored rail 1.2 V, 27 C")
    lines = path.read_text().splitlines()
    assert "gain = 2;" in lines
    assert "tap_slope_drift_v_per_ma[1] = 1e-09;" in lines
    assert "temperature_count = 16;" in lines
    trim, supplies = record.read_trim(path)
    assert (trim.gain, trim.code) == (2, 5)
    assert trim.line == Line(0.0162, -0.08)
    assert trim.vref_v == 0.2015
    assert trim.temperature == TemperaturePoint(0.1193, count=16, source="model")
    assert supplies == (1.2, 1.2)


def test_trim_file_without_the_temperature_point_fails(tmp_path):
    path = tmp_path / "measrail_trim.svh"
    values = dict(TRIM_VALUES)
    del values["temperature_difference_v"]
    path.write_text("\n".join(assignments(values, [name for name in bench_model.TRIM_ORDER
                                                   if name in values])) + "\n")
    with pytest.raises(ModelError, match="sets no temperature_difference_v"):
        record.read_trim(path)


def test_trim_file_with_too_few_temperature_pairs_fails(tmp_path):
    path = tmp_path / "measrail_trim.svh"
    write_trim(path, TRIM_VALUES | {"temperature_count": 4}, "typical", "tt")
    with pytest.raises(ModelError, match="4 readings from model"):
        record.read_trim(path)


def test_trim_file_without_the_tap_line_fails(tmp_path):
    path = tmp_path / "measrail_trim.svh"
    path.write_text("gain = 1;\ncode = 4;\nslope_v_per_ma = 0.016;\nintercept_v = -0.08;\n"
                    "vref_v = 0.2;\n")
    with pytest.raises(ModelError, match="tap_intercept_v"):
        record.read_trim(path)


# The model in Icarus

@pytest.fixture
def hand_model(tmp_path, monkeypatch):
    """The trim harness compiled with hand-set parameters."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_parameters(tmp_path / "measrail_parameters.svh", hand_parameters(), "typical", "tt")
    return bench_model.compile_model(bench_model.TRIM_BENCH, tmp_path, tmp_path / "trim.vvp")


def hand_readings(points, gain_change=0.0, level_change=0.0, reference_change=0.0):
    """V_REF and V_MEAS at VOUT for frames 1 to N, from the equations of hand_parameters.

    Each hold is selected after it has sampled, and takes its share of the value
    that the other hold left on the mux output, plus its step. The reference hold
    before frame 1 is taken at 0 V, which moves frame 1 by well under 1 nV. Away
    from the corner's temperature V_MEAS - V_REF scales by 1 + gain_change and
    shifts by level_change, and V_REF moves by reference_change.
    """
    readings = []
    reference = 0.0
    for gain, code, current in points[:1] + points:
        v = drop(current)
        at_corner = 0.2 + 0.001 * gain + 0.5 * v
        measurement = known_vmeas(gain, code, v)
        measurement += (gain_change * (measurement - at_corner) + level_change
                        + reference_change - 0.001)
        measurement += MEASUREMENT_SHARE * (reference - measurement) + MEASUREMENT_SELECT_V
        reference = at_corner + reference_change - 0.001
        reference += REFERENCE_SHARE * (measurement - reference) + REFERENCE_SELECT_V
        readings.append((0.98 * reference + 0.002, 0.98 * measurement + 0.002))
    return readings[1:]


def test_model_returns_the_equations_and_pairs_each_frame(hand_model):
    # Each frame has its own gain, code and current, so a reading paired with
    # the wrong frame's V_REF or V_MEAS would differ by millivolts
    points = [(1, 4, 0.5), (6, 3, 9.5), (0, 7, 3.0), (3, 1, 7.25), (5, 4, 5.0), (7, 2, 2.0)]
    taps = (TAP_INTERCEPT_V, TAP_SLOPE_V_PER_MA)
    found = bench_model.model_readings(hand_model, points, "hand", (1.2, 1.2), taps)
    assert len(found) == len(points)
    for reading, point, (vref, vmeas) in zip(found, points, hand_readings(points)):
        assert (reading.gain, reading.code, reading.current_ma) == point
        assert reading.vmeas_v == pytest.approx(vmeas, abs=1e-7)
        assert reading.vref_v == pytest.approx(vref, abs=1e-7)


def test_selecting_a_hold_shares_its_charge(hand_model):
    # Frame 2's V_MEAS sits near 0.3 V and takes 0.6 percent of frame 1's V_REF
    # near 0.2 V, so it reads about 0.6 mV lower than without the share
    points = [(1, 4, 0.5), (2, 3, 9.5)]
    found = bench_model.model_readings(hand_model, points, "share", (1.2, 1.2),
                                       (TAP_INTERCEPT_V, TAP_SLOPE_V_PER_MA))
    alone = 0.98 * (known_vmeas(2, 3, drop(9.5)) - 0.001 + MEASUREMENT_SELECT_V) + 0.002
    assert found[1].vmeas_v == pytest.approx(hand_readings(points)[1][1], abs=1e-7)
    assert 0.5e-3 < alone - found[1].vmeas_v < 0.7e-3


def test_model_reads_the_rail_off_level(hand_model, tmp_path):
    # A rail below rail_on_v leaves both holds at the rail-off level, less the
    # pedestal, plus each hold's select step and a share of the few tenths of a
    # millivolt between the holds
    found = bench_model.model_readings(hand_model, [(1, 4, 5.0)], "off", (1.2, 0.3),
                                       (TAP_INTERCEPT_V, TAP_SLOPE_V_PER_MA))
    assert found[0].vmeas_v == pytest.approx(0.98 * (-0.001 + MEASUREMENT_SELECT_V) + 0.002,
                                             abs=1e-5)
    assert found[0].vref_v == pytest.approx(0.98 * (-0.001 + REFERENCE_SELECT_V) + 0.002,
                                            abs=1e-5)


def die_readings(program, points, name, die_c):
    """Readings of the trim harness with the die at die_c."""
    (program.parent / f"{name}.frames").write_text(bench_model.frames_text(points))
    arguments = [f"+frames={name}.frames", f"+die={die_c}", "+analog=1.2", "+rail=1.2",
                 f"+tap_intercept={TAP_INTERCEPT_V}", f"+tap_slope={TAP_SLOPE_V_PER_MA}"]
    return [[float(field) for field in row]
            for row in spice.values(bench_model.run_model(program, arguments, name), "reading")]


def drifting_parameters():
    """hand_parameters with temperature terms at every G."""
    values = hand_parameters()
    values["gain_drift"] = [[0.002, 1e-5] for _ in GAINS]
    values["level_drift_v"] = [[-2e-5, 1e-7] for _ in GAINS]
    values["reference_drift_v"] = [[3e-5, -1e-7] for _ in GAINS]
    return values


def compile_trim(folder, values):
    write_parameters(folder / "measrail_parameters.svh", values, "typical", "tt")
    return bench_model.compile_model(bench_model.TRIM_BENCH, folder, folder / "trim.vvp")


def test_model_does_not_move_at_the_corner_temperature(tmp_path, monkeypatch):
    # The temperature terms are zero at 27 C, so the readings are those of the equations alone
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    program = compile_trim(tmp_path, drifting_parameters())
    points = [(1, 4, 0.5), (6, 3, 9.5), (0, 7, 3.0)]
    found = bench_model.model_readings(program, points, "corner", (1.2, 1.2),
                                       (TAP_INTERCEPT_V, TAP_SLOPE_V_PER_MA))
    for reading, (vref, vmeas) in zip(found, hand_readings(points)):
        assert reading.vmeas_v == pytest.approx(vmeas, abs=1e-7)
        assert reading.vref_v == pytest.approx(vref, abs=1e-7)


@pytest.mark.parametrize("die_c", [-40.0, 125.0])
def test_die_temperature_moves_the_readings_by_their_terms(tmp_path, monkeypatch, die_c):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    program = compile_trim(tmp_path, drifting_parameters())
    points = [(1, 4, 0.5), (6, 3, 9.5), (0, 7, 3.0)]
    t = die_c - 27.0
    expected = hand_readings(points, gain_change=0.002 * t + 1e-5 * t * t,
                             level_change=-2e-5 * t + 1e-7 * t * t,
                             reference_change=3e-5 * t - 1e-7 * t * t)
    found = die_readings(program, points, "drift", die_c)
    assert len(found) == len(points)
    for (_, vref, vmeas), (reference, measurement) in zip(found, expected):
        assert vmeas == pytest.approx(measurement, abs=1e-7)
        assert vref == pytest.approx(reference, abs=1e-7)
    # At 125 C the difference is about 1.3 times the corner's, so a missing term shows
    corner = hand_readings(points)
    assert abs((found[1][2] - found[1][1]) - (corner[1][1] - corner[1][0])) > 5e-3


@pytest.mark.parametrize("die_c", [-40.0, 27.0, 125.0])
def test_model_holds_the_selected_tap_in_a_temperature_frame(tmp_path, monkeypatch, die_c):
    # Both taps take the same pedestal, select step and buffer offset, so their
    # difference is the string's less the measurement hold's share, times the buffer's gain
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    program = compile_trim(tmp_path, hand_parameters())
    pairs = bench_model.model_taps(program, (3, 4), die_c, 2, (1.2, 1.2),
                                   (TAP_INTERCEPT_V, TAP_SLOPE_V_PER_MA), "taps")
    t = die_c - 27.0
    upper = UPPER_TAP_V + UPPER_TAP_SLOPE * t + UPPER_TAP_CURVATURE * t * t
    lower = LOWER_TAP_V + LOWER_TAP_SLOPE * t
    assert len(pairs) == 2
    for upper_v, lower_v in pairs:
        assert upper_v - lower_v == pytest.approx(0.98 * (1 - MEASUREMENT_SHARE) * (upper - lower),
                                                  abs=2e-5)
        assert lower_v == pytest.approx(0.98 * (lower - 0.001 + MEASUREMENT_SELECT_V) + 0.002,
                                        abs=2e-3)


def test_harness_refuses_a_garbled_frame_file(hand_model, tmp_path):
    (tmp_path / "bad.frames").write_text("1 4 0.5\n1 four 9.5\n")
    arguments = ["+frames=bad.frames", "+analog=1.2", "+rail=1.2", "+tap_intercept=0.0004",
                 "+tap_slope=0.00104"]
    with pytest.raises(spice.SimulationError):
        bench_model.run_model(hand_model, arguments, "bad")


def test_garbled_or_missing_model_reading_fails(monkeypatch, tmp_path):
    program = tmp_path / "trim.vvp"
    points = [(1, 4, 0.5), (1, 4, 9.5)]
    monkeypatch.setattr(bench_model, "run_model",
                        lambda *arguments: ["reading 1 0.2015 0.1180", "reading 2 0.2 nan x"])
    with pytest.raises(TrimError, match="garbled"):
        bench_model.model_readings(program, points, "garbled", (1.2, 1.2), (0.0, 0.001))
    monkeypatch.setattr(bench_model, "run_model", lambda *arguments: ["reading 1 0.2015 0.1180"])
    with pytest.raises(TrimError, match="expected 2 readings, found 1"):
        bench_model.model_readings(program, points, "missing", (1.2, 1.2), (0.0, 0.001))


# Trim yield on the noisy model

def compile_yield(folder, values):
    write_parameters(folder / "measrail_parameters.svh", values, "typical", "tt")
    return bench_model.compile_model(bench_model.YIELD_BENCH, folder, folder / "yield.vvp")


def run_points(program, text, name):
    (program.parent / f"{name}.points").write_text(text)
    arguments = [f"+points={name}.points", "+analog=1.2", "+rail=1.2",
                 f"+tap_intercept={TAP_INTERCEPT_V}", f"+tap_slope={TAP_SLOPE_V_PER_MA}"]
    return [[float(field) for field in row]
            for row in spice.values(bench_model.run_model(program, arguments, name), "reading")]


def test_study_text_gives_each_part_its_seed_and_count():
    parts = [[(3, 4, 0.5), (3, 4, 9.5)], [(5, 2, 0.5)]]
    assert bench_model.study_text(parts, 16, 1000) == (
        "1000 3 4 0.500000 16\n1000 3 4 9.500000 16\n1001 5 2 0.500000 16\n")


def test_yield_harness_reads_each_point_count_times(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    program = compile_yield(tmp_path, hand_parameters())
    found = run_points(program, "1 1 4 0.5 2\n1 6 3 9.5 2\n2 7 2 2.0 2\n", "repeat")
    frames = [(1, 4, 0.5)] * 2 + [(6, 3, 9.5)] * 2 + [(7, 2, 2.0)] * 2
    assert [row[0] for row in found] == [1, 2, 3, 4, 5, 6]
    for (_, vref, vmeas), (reference, measurement) in zip(found, hand_readings(frames)):
        assert vmeas == pytest.approx(measurement, abs=1e-7)
        assert vref == pytest.approx(reference, abs=1e-7)


def test_yield_harness_reseeds_the_model_for_each_part(tmp_path, monkeypatch):
    # Parts 2 and 4 share seed 6, so their readings agree but for the few uV
    # that the mux carries over from the part before. Part 3 draws other noise.
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    values = hand_parameters() | {"reference_noise_v": 0.0005, "measurement_noise_v": 0.0005}
    program = compile_yield(tmp_path, values)
    text = "".join(f"{seed} 1 4 {current} 3\n" for seed in (5, 6, 7, 6) for current in (0.5, 9.5))
    found = run_points(program, text, "seeds")
    parts = [found[6 * part:6 * part + 6] for part in range(4)]
    for second, fourth in zip(parts[1], parts[3]):
        assert second[1:] == pytest.approx(fourth[1:], abs=2e-5)
    assert max(abs(a[2] - b[2]) for a, b in zip(parts[1], parts[2])) > 2e-4
    assert max(abs(a[2] - b[2]) for a, b in zip(parts[1][:3], parts[1][1:3])) > 1e-4


def test_yield_harness_refuses_a_point_read_no_times(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    program = compile_yield(tmp_path, hand_parameters())
    with pytest.raises(spice.SimulationError):
        run_points(program, "1 1 4 0.5 2\n1 1 4 9.5 0\n", "none")


def test_study_readings_average_each_part_apart():
    parts = [[(3, 4, 0.5)], [(3, 4, 0.5), (3, 4, 9.5)]]
    lines = ["reading 1 0.200 0.120", "reading 2 0.202 0.122",
             "reading 3 0.201 0.110", "reading 4 0.203 0.112",
             "reading 5 0.199 0.260", "reading 6 0.201 0.262"]
    first, second = bench_model.study_readings(lines, parts, 2, "study")
    assert [(r.current_ma, r.count, r.source) for r in first] == [(0.5, 2, "model")]
    assert first[0].vref_v == pytest.approx(0.201)
    assert first[0].vmeas_v == pytest.approx(0.121)
    assert [r.vmeas_v for r in second] == pytest.approx([0.111, 0.261])


def test_study_readings_refuse_a_missing_or_misplaced_reading():
    parts = [[(3, 4, 0.5)]]
    with pytest.raises(ModelError, match="expected 2 readings, found 1"):
        bench_model.study_readings(["reading 1 0.2 0.12"], parts, 2, "study")
    with pytest.raises(ModelError, match="in place of frame 2"):
        bench_model.study_readings(["reading 1 0.2 0.12", "reading 3 0.2 0.12"], parts, 2,
                                   "study")
    with pytest.raises(ModelError, match="garbled"):
        bench_model.study_readings(["reading 1 0.2 0.12", "reading 2 0.2"], parts, 2, "study")


@pytest.mark.parametrize("count", [1, 16])
def test_study_points_carry_their_count(count):
    lines = [f"reading {frame} 0.2 0.12" for frame in range(1, count + 1)]
    points = bench_model.study_readings(lines, [[(3, 4, 0.5)]], count, "study")[0]
    assert [(r.count, r.source) for r in points] == [(count, "model")]


def test_parts_search_code_at_their_own_gain(monkeypatch):
    # In the gain search part 0 has a span of 153 mV at G 3, part 1 at G 4, and
    # part 2's readings fall with current, so the trim refuses it
    gain_scales = (0.7, 0.79, 0.89, 1.0, 1.13, 1.28, 1.44, 1.63)
    part_scales = {"gain": (1.0, 0.885, -1.0), "code": (1.0, 1.0)}
    searches = []

    def point(scale, gain, code, current, count):
        vmeas = 0.2 + scale * gain_scales[gain] * (-0.08 + 0.017 * (current - 0.5))
        return Reading(gain, code, current, 0.2, vmeas + 0.01 * (code - 5), count=count,
                       source="model", least_count=count)

    def study(program, parts, count, search, supplies, taps):
        searches.append((search, sorted({gain for points in parts for gain, _, _ in points})))
        return [[point(scale, *frame, count) for frame in points]
                for scale, points in zip(part_scales[search], parts)]

    monkeypatch.setattr(bench_model, "study", study)
    monkeypatch.setattr(bench_model, "YIELD_PARTS", 3)
    trims = bench_model.trim_parts(None, 1, (1.2, 1.2), (0.0, 0.001))
    assert searches == [("gain", list(GAINS)), ("code", [3, 4])]
    assert [(trim.gain, trim.code) for trim in trims[:2]] == [(3, 5), (4, 5)]
    assert trims[2] is None


def test_trim_yield_counts_refused_parts_as_failed():
    line = Line(0.016, -0.08)
    exact = Trim(gain=3, code=4, line=line, vref_v=0.2, span_mv=144.0, low_v=0.12,
                 high_v=0.27, room_v=0.02)
    steep = Trim(gain=3, code=5, line=Line(0.016, -0.08 - 0.016 * 0.27), vref_v=0.2,
                 span_mv=144.0, low_v=0.13, high_v=0.28, room_v=0.02)
    quiet = {}
    for code in (4, 5):
        quiet[(3, code)] = [Reading(3, code, current, 0.2, 0.2 + line.value(current), count=1,
                                    source="model", least_count=1)
                            for current in bench_model.YIELD_CURRENTS_MA]
    share, mean, worst = bench_model.trim_yield([exact, steep, None, exact], quiet)
    assert share == pytest.approx(0.5)
    assert worst == pytest.approx(3.0)
    assert mean == pytest.approx(1.0)
    with pytest.raises(ModelError, match="refused every part"):
        bench_model.trim_yield([None, None], quiet)


def test_yield_currents_run_from_0_5_to_9_5_ma_in_ten_steps():
    assert bench_model.YIELD_CURRENTS_MA == pytest.approx([0.5 + step for step in range(10)])
    assert bench_model.YIELD_PARTS >= 200
    assert len(set(bench_model.YIELD_SEEDS.values())) == len(bench_model.YIELD_SEEDS)


# Processor-current record

def test_record_is_seeded_and_stays_in_range():
    first = record.record(3, 2000)
    assert first == record.record(3, 2000)
    assert first != record.record(4, 2000)
    on = [c.current_ma for c in first if c.rail_on]
    assert min(on) >= record.LOW_MA / 2 and max(on) <= record.HIGH_MA
    assert all(b.time_ns > a.time_ns for a, b in zip(first, first[1:]))


def test_record_has_bursts_idle_stretches_and_1_ns_edges():
    changes = record.record(3, 5000)
    levels = changes[2::2]
    assert any(c.current_ma > 6 for c in levels) and any(c.current_ma < 1.5 for c in levels)
    for start, middle, end in zip(changes[::2], changes[1::2], changes[2::2]):
        assert end.time_ns - middle.time_ns == pytest.approx(0.5)
        assert middle.current_ma == pytest.approx((start.current_ma + end.current_ma) / 2)


def test_record_takes_the_rail_off_for_ten_frames():
    changes = record.record(3, 5000)
    off = [c for c in changes if not c.rail_on]
    assert [c.current_ma for c in off][1:] == [0.0]
    first = min(c.time_ns for c in off)
    back = min(c.time_ns for c in changes if c.rail_on and c.time_ns > first)
    assert back - first == pytest.approx(record.RAIL_OFF_FRAMES * record.FRAME_NS, abs=1)


# A trim with its temperature point, and coefficients that correct nothing
D27_V = 0.12
RECORD_TRIM = Trim(gain=1, code=4, line=Line(0.016, -0.08), vref_v=0.2, span_mv=math.nan,
                   low_v=math.nan, high_v=math.nan, room_v=math.nan,
                   temperature=TemperaturePoint(D27_V, count=16, source="model"))
FLAT = Coefficients((0.0, 0.0, 0.0), (0.0, 0.0, 0.0), (0.0, 0.0, 0.0), ("tt",), 1)


def reading_line(frame, current, on=1, reading_ma=None, die_c=27.0):
    """A current frame's reading line, read as reading_ma (by default the true current)."""
    reading_ma = current if reading_ma is None else reading_ma
    vref = 0.2 if on else 0.0
    vmeas = vref + 0.016 * reading_ma - 0.08 if on else 0.0
    return f"reading {frame} {current} {on} {vref:.9f} {vmeas:.9f} 0 0 {die_c:.4f}"


def pair_lines(first, die_c=27.0, measured_c=27.0, vref=0.0):
    """A temperature pair in frames first and first + 1 whose D reads measured_c."""
    difference = D27_V * (measured_c + 273.15) / 300.15
    return [f"reading {first} 5.0 1 {vref:.9f} {0.12 + difference:.9f} 1 1 {die_c:.4f}",
            f"reading {first + 1} 5.0 1 {vref:.9f} 0.120000000 1 0 {die_c:.4f}"]


def test_record_samples_and_summary():
    # The pair's V_REF at 0 V makes frame 3 invalid, as a first frame would be
    lines = pair_lines(1) + [reading_line(3, 5.0), reading_line(4, 0.5, reading_ma=0.59),
                             reading_line(5, 9.5, reading_ma=9.455), reading_line(6, 0.0, on=0),
                             reading_line(7, 2.0), reading_line(8, 3.0)]
    found = record.samples(lines, 8)
    assert found[0].temp_frame and found[0].temp_tap == 1 and not found[1].temp_tap
    summary = record.summarise(found, RECORD_TRIM, FLAT)
    assert summary.readings == 8
    assert summary.invalid_frames == [3, 6, 7]
    assert summary.statuses["temperature"] == [1, 2]
    assert summary.valid == 3
    assert summary.worst_pct == pytest.approx(1.0, abs=1e-6)
    assert summary.worst_frame == 4
    assert summary.mean_pct == pytest.approx(0.5 / 3, abs=1e-6)
    assert summary.temperature_errors_c == pytest.approx([0.0], abs=1e-6)
    assert record.expected_invalid(found) == {1, 5, 6, 7}
    assert record.stretches([1, 4, 5, 6, 9]) == "1, 4-6, 9"


def test_record_counts_out_of_range_apart_from_invalid():
    lines = pair_lines(1) + [reading_line(3, 5.0), reading_line(4, 12.0),
                             reading_line(5, 5.0), reading_line(6, 0.5, reading_ma=0.0),
                             reading_line(7, 30.0, reading_ma=21.24), reading_line(8, 2.0)]
    summary = record.summarise(record.samples(lines, 8), RECORD_TRIM, FLAT)
    assert summary.invalid_frames == [3]
    assert summary.out_of_range_frames == [4, 6, 7]
    assert summary.valid == 2
    assert summary.worst_pct == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("order", [(4, 5), (5, 4)])
def test_record_worst_follows_the_errors_not_their_frames(order):
    # The larger error of 0.18 mA sits in frame order[0], the smaller of 0.09 mA in order[1]
    errors = {order[0]: 0.18, order[1]: -0.09}
    lines = pair_lines(1)
    for frame in range(3, 7):
        lines.append(reading_line(frame, 5.0, reading_ma=5.0 + errors.get(frame, 0.0)))
    lines.append(reading_line(7, 20.0))
    summary = record.summarise(record.samples(lines, 7), RECORD_TRIM, FLAT)
    assert summary.out_of_range_frames == [7]
    assert summary.worst_frame == order[0]
    assert summary.worst_pct == pytest.approx(2.0, abs=1e-6)


def test_record_corrects_with_the_pair_and_flags_a_missing_one():
    # Frames 1 and 2 come before any pair. The pair in frames 3 and 4 reads
    # 85 C, where a gain of 1 + 0.01 x 58 makes the apparent 5.8 mA a true 3.67 mA.
    gain = Coefficients((0.0, 0.0, 0.0), (0.01, 0.0, 0.0), (0.0, 0.0, 0.0), ("tt",), 1)
    lines = ([reading_line(1, 5.0), reading_line(2, 5.0)]
             + pair_lines(3, die_c=85.5, measured_c=85.0, vref=0.2)
             + [reading_line(frame, 3.67, reading_ma=5.8, die_c=85.5) for frame in (5, 6)])
    found = record.samples(lines, 6)
    summary = record.summarise(found, RECORD_TRIM, gain)
    assert summary.statuses["invalid"] == [1]
    assert summary.statuses["temperature_missing"] == [2]
    assert summary.valid == 2
    assert summary.errors_pct == pytest.approx([100 * (5.8 / 1.58 - 3.67) / 9] * 2, abs=1e-6)
    assert summary.temperature_errors_c == pytest.approx([-0.5], abs=1e-6)
    assert summary.uncorrected_errors_pct == pytest.approx([0.0] + [100 * (5.8 - 3.67) / 9] * 2,
                                                           abs=1e-6)
    assert record.expected_missing(found) == {1, 2, 3}


def test_record_garbled_or_missing_sample_fails():
    with pytest.raises(ModelError, match="expected 2 readings"):
        record.samples([reading_line(1, 5.0)], 2)
    with pytest.raises(ModelError, match="garbled"):
        record.samples([reading_line(1, 5.0), "reading 2 5.0 yes 0.2 0.0 0 0 27.0"], 2)
    with pytest.raises(ModelError, match="garbled"):
        record.samples(["reading 1 5.0 1 0.2 0.0"], 1)
    with pytest.raises(ModelError, match="garbled"):
        record.samples(["reading 1 5.0 1 0.2 0.1 0 2 27.0"], 1)


def test_ramp_runs_through_its_corners_in_steps():
    steps = record.ramp(6400)
    assert steps[0] == (record.RAMP_OFFSET_NS, 27.0)
    celsius = [value for _, value in steps]
    assert max(celsius) == pytest.approx(125.0, abs=0.5)
    assert min(celsius) == pytest.approx(-40.0, abs=0.5)
    assert celsius[-1] == pytest.approx(27.0, abs=1.0)
    spacing = record.RAMP_STEP_FRAMES * record.FRAME_NS
    assert all(b[0] - a[0] == pytest.approx(spacing) for a, b in zip(steps, steps[1:]))
    assert record.ramp_celsius(0.15) == pytest.approx(76.0)
    assert record.ramp_celsius(0.9) == pytest.approx(-6.5)


# The bench's exit status

# Signoff's variables for the bench fixture
BENCH_ENVIRONMENT = {"SIGNOFF_VCORE": "1.2", "SIGNOFF_TEMP": "27", "SIGNOFF_PROCESS": "tt"}


def test_bench_exits_1_on_a_garbled_operating_point(bench_environment, monkeypatch, capsys):
    lines = point_lines(synthetic_points())
    lines[5] = "point meas 0 2 5.0 0.2 1.199"
    monkeypatch.setattr(spice, "run", lambda text, name: lines)
    assert bench_model.command() == 1
    assert "model failed: garbled operating point line" in capsys.readouterr().err


def test_bench_exits_1_when_the_rail_sweep_is_missing(bench_environment, monkeypatch, capsys):
    monkeypatch.setattr(spice, "run", lambda text, name: point_lines(synthetic_points()))
    assert bench_model.command() == 1
    assert "model_rail.txt was not written" in capsys.readouterr().err


def test_hold_measures_carry_the_gain_in_their_names():
    control = bench_model.hold_control(1.2)
    for gain in GAINS:
        assert f"meas tran t_open_{gain} when v(en_meas)=0.6 fall=2" in control
        assert f'echo "hold {gain} $&t_close_{gain} $&t_open_{gain} $&reset_{gain}' in control
