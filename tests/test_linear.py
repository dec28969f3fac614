"""Tests of the linear limit search, without ngspice."""

import math
import re

import pytest

from measrail import bench_linear, spice
from measrail.trim import GAINS, Reading, TrimError

# Synthetic monitor: 17 mV/mA from 0.12 V at 0.5 mA, then 5 mV/mA above the knee
KNEE_MA = 20.0


def clipped_vmeas(current_ma, knee_ma=KNEE_MA):
    vmeas = 0.12 + 0.017 * (min(current_ma, knee_ma) - 0.5)
    return vmeas + 0.005 * max(current_ma - knee_ma, 0.0)


def sweep(vmeas=clipped_vmeas, currents=None):
    currents = bench_linear.SWEEP_MA if currents is None else currents
    return [Reading(1, 4, current, 0.2, vmeas(current), count=1, source="ngspice")
            for current in currents]


# Known answers

def test_straight_monitor_has_no_departure():
    rows = bench_linear.departures(sweep(lambda current: 0.12 + 0.017 * (current - 0.5)))
    assert all(abs(departure) < 1e-9 for _, _, departure in rows)
    assert bench_linear.linear_limit(sweep(lambda current: 0.12 + 0.017 * (current - 0.5))) is None


def test_limit_of_a_knee_at_20_ma():
    # Past the knee V_MEAS falls behind the line by 12 mV/mA against a 153 mV span
    vmeas, current = bench_linear.linear_limit(sweep())
    crossing_ma = KNEE_MA + 0.01 * 0.153 / 0.012
    assert current == pytest.approx(crossing_ma, abs=1e-9)
    assert vmeas == pytest.approx(clipped_vmeas(crossing_ma), abs=1e-9)


def test_departure_is_a_share_of_the_span():
    rows = {current: departure for current, _, departure in bench_linear.departures(sweep())}
    assert rows[30.0] == pytest.approx(-100 * 0.012 * 10 / 0.153, rel=1e-9)
    assert rows[9.5] == pytest.approx(0.0, abs=1e-9)


def test_departure_above_the_line_counts_as_well():
    def rising(current):
        return 0.12 + 0.017 * (current - 0.5) + 0.012 * max(current - KNEE_MA, 0.0)
    _, current = bench_linear.linear_limit(sweep(rising))
    assert current == pytest.approx(KNEE_MA + 0.01 * 0.153 / 0.012, abs=1e-9)


@pytest.mark.parametrize("reverse", [False, True])
def test_limit_takes_the_first_departure_in_either_order(reverse):
    # A knee at 15 mA comes before a second, steeper one at 30 mA
    def two_knees(current):
        return clipped_vmeas(current, 15.0) - 0.05 * max(current - 30.0, 0.0)
    readings = sweep(two_knees)
    if reverse:
        readings = readings[::-1]
    _, current = bench_linear.linear_limit(readings)
    assert current == pytest.approx(15.0 + 0.01 * 0.153 / 0.012, abs=1e-9)


@pytest.mark.parametrize("reverse", [False, True])
def test_fold_back_is_the_first_load_where_vmeas_falls(reverse):
    def folding(current):
        return clipped_vmeas(current) - 0.02 * max(current - 32.0, 0.0)
    readings = sweep(folding)
    if reverse:
        readings = readings[::-1]
    assert bench_linear.fold_back(readings) == pytest.approx(32.5)
    assert bench_linear.fold_back(sweep()) is None


# Sweeps that the search refuses

@pytest.mark.parametrize("missing", [0.5, 9.5])
def test_sweep_without_an_end_fails(missing):
    currents = [current for current in bench_linear.SWEEP_MA if current != missing]
    with pytest.raises(TrimError, match=f"no reading at {missing} mA"):
        bench_linear.linear_limit(sweep(currents=currents))


def test_sweep_with_a_repeated_end_fails():
    with pytest.raises(TrimError, match="two readings at 9.5 mA"):
        bench_linear.linear_limit(sweep(currents=bench_linear.SWEEP_MA + [9.5]))


def test_sweep_with_a_reading_that_is_not_a_number_fails():
    readings = sweep()
    readings[10] = Reading(1, 4, readings[10].current_ma, 0.2, math.nan, count=1,
                           source="ngspice")
    with pytest.raises(TrimError, match="not a number"):
        bench_linear.linear_limit(readings)


def test_sweep_that_falls_across_the_range_fails():
    with pytest.raises(TrimError, match="V_MEAS falls"):
        bench_linear.linear_limit(sweep(lambda current: 0.3 - 0.017 * current))


# The bench with a stand-in for ngspice

# Signoff's variables for the bench fixture
BENCH_ENVIRONMENT = {"SIGNOFF_CORNER": "slow_cold"}


def monitor_vmeas(gain, code, current):
    """Spans of 122.4 mV at gain 0 and 153 mV at gain 1, centred at code 5, with a knee."""
    scale = (0.8, 1.0, 1.25, 1.55, 1.9, 2.3, 2.8, 3.4)[gain]
    return 0.2 + scale * (clipped_vmeas(current) - 0.2) + 0.01 * (code - 5)


def answer(text, name):
    lines = []
    for kind, fields in re.findall(r'echo "reading (ref|meas) ([^$]*)\$&v\(vout\)"', text):
        if kind == "ref":
            lines.append(f"reading ref {fields}0.2")
        else:
            gain, code, current = fields.split()
            vmeas = monitor_vmeas(int(gain), int(code), float(current))
            lines.append(f"reading meas {fields}{vmeas:.7f}")
    return lines


def test_bench_trims_sweeps_and_prints_the_limit(bench_environment, monkeypatch, capsys):
    runs = []

    def record(text, name):
        runs.append(name)
        return answer(text, name)
    monkeypatch.setattr(spice, "run", record)

    assert bench_linear.command() == 0
    printed = capsys.readouterr().out.splitlines()
    assert runs == ["linear_gain", "linear_code", "linear_sweep"]
    for line in ("gain = 1", "code = 5", "span_mv = 153.000", "linear_limit_v = 0.4521",
                 "limit_current_ma = 20.13", "V_MEAS rises at every load up to 40.0 mA",
                 "load 12 mA: the line reads 12.00 mA, flagged out_of_range",
                 "load 30 mA: the line reads 22.94 mA, flagged out_of_range"):
        assert line in printed
    assert len([line for line in printed if line.startswith("sweep ")]) == len(
        bench_linear.SWEEP_MA)


def test_bench_exits_non_zero_on_a_missing_reading(bench_environment, monkeypatch, capsys):
    monkeypatch.setattr(spice, "run", lambda text, name: answer(text, name)[:-1])
    assert bench_linear.command() == 1
    assert f"no V_MEAS reading at gain {GAINS[-1]}, code 4 and 9.5 mA" in capsys.readouterr().err


def test_bench_exits_non_zero_when_the_sweep_stays_straight(bench_environment, monkeypatch,
                                                            capsys):
    monkeypatch.setattr(bench_linear, "SWEEP_MA", [0.5, 5.0, 9.5, 10.0, 12.0, 14.0])
    monkeypatch.setattr(bench_linear, "SHOWN_MA", (12.0,))
    monkeypatch.setattr(spice, "run", answer)
    assert bench_linear.command() == 1
    assert "stays within 1.0 % of span up to 14.0 mA" in capsys.readouterr().err
