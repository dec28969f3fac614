"""Tests of the drift bench, without ngspice."""

import json

import pytest

from measrail import bench_drift, spice, temperature
from measrail.temperature import SPAN_MA
from synthetic_part import COEFFICIENTS_FILE, D27_V, LOGIC, OperatingPoints, Part

# Signoff's variables for the bench fixture, with the supplies apart so that a swap shows
BENCH_ENVIRONMENT = {"SIGNOFF_CORNER": "low_vdda_high_core", "SIGNOFF_VDD": "1.08",
                     "SIGNOFF_VCORE": "1.32"}
HEADER = {"vdd": 1.08, "vcore": 1.32, "temp": 125.0}
CHOSEN_GAIN = 3


@pytest.fixture(autouse=True)
def synthetic_coefficients(monkeypatch):
    """Load the synthetic coefficients wherever the bench asks for the characterised ones."""
    load = temperature.load_coefficients
    monkeypatch.setattr(temperature, "load_coefficients", lambda path=COEFFICIENTS_FILE: load(path))


def figures(printed):
    """The 'name = value' lines that the bench prints for signoff."""
    found = {}
    for line in printed.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and not line.startswith("["):
            found[name] = float(value)
    return found


def run_bench(monkeypatch, capsys, part=None, edit=None):
    """Run the bench on a synthetic part, with edit applied to the reading deck's lines."""
    stand_in = OperatingPoints(part or Part(chosen_gain=CHOSEN_GAIN), HEADER)

    def answer(text, name):
        lines = stand_in(text, name)
        return edit(lines) if edit and name == "drift_readings" else lines
    monkeypatch.setattr(spice, "run", answer)
    status = bench_drift.command()
    out, err = capsys.readouterr()
    print(out)
    return status, figures(out), err, stand_in


def uncorrected_pct(part):
    """Largest change of the apparent current from 27 C, in percent of span."""
    return max(abs(part.apparent_ma(current, celsius, CHOSEN_GAIN)
                   - part.apparent_ma(current, 27, CHOSEN_GAIN)) / SPAN_MA * 100
               for celsius in bench_drift.DRIFT_CELSIUS
               for current in bench_drift.DRIFT_CURRENTS_MA)


# Figures of a synthetic part

def test_part_that_follows_the_coefficients_shows_no_drift(bench_environment, monkeypatch,
                                                           capsys):
    status, found, err, stand_in = run_bench(monkeypatch, capsys)
    assert status == 0, err
    assert list(stand_in.decks) == ["drift_trim_gain", f"drift_trim_code_{CHOSEN_GAIN}",
                                    "drift_readings"]
    assert found["drift_pct"] == pytest.approx(0.0, abs=2e-4)
    assert found["total_error_pct"] == pytest.approx(0.0, abs=2e-4)
    assert found["temperature_error_c"] == pytest.approx(0.0, abs=2e-4)
    assert found["d27_mv"] == pytest.approx(1e3 * D27_V, abs=1e-4)

    # The synthetic drift on the 27 C line is some 15 percent of span
    expected = uncorrected_pct(Part(chosen_gain=CHOSEN_GAIN))
    print(f"uncorrected drift {found['uncorrected_drift_pct']} %, synthetic {expected:.4f} %")
    assert expected > 10
    assert found["uncorrected_drift_pct"] == pytest.approx(expected, abs=2e-4)


def test_zero_shift_at_minus_40_c_shows_as_drift(bench_environment, monkeypatch, capsys):
    # 0.09 mA is 1 percent of the 9 mA span
    part = Part(chosen_gain=CHOSEN_GAIN, zero_shift_ma={-40: 0.09})
    status, found, err, _ = run_bench(monkeypatch, capsys, part)
    assert status == 0, err
    assert found["drift_pct"] == pytest.approx(1.0, abs=2e-4)
    assert found["total_error_pct"] == pytest.approx(1.0, abs=2e-4)
    assert found["temperature_error_c"] == pytest.approx(0.0, abs=2e-4)
    assert found["uncorrected_drift_pct"] == pytest.approx(uncorrected_pct(part), abs=2e-4)


def test_bench_writes_every_point_for_the_datasheet(bench_environment, monkeypatch, capsys):
    part = Part(chosen_gain=CHOSEN_GAIN)
    status, _, err, _ = run_bench(monkeypatch, capsys, part)
    assert status == 0, err
    table = json.loads((bench_environment / bench_drift.DATA_FILE).read_text())
    assert len(table) == 9
    assert [(row["celsius"], row["current_ma"]) for row in table] == [
        (celsius, current) for celsius in (-40, 27, 125) for current in (0.5, 5.0, 9.5)]
    for row in table:
        assert set(row) == {"celsius", "current_ma", "measured_c", "apparent_ma", "corrected_ma"}
        assert row["measured_c"] == pytest.approx(row["celsius"], abs=1e-4)
        assert row["corrected_ma"] == pytest.approx(row["current_ma"], abs=1e-5)
        assert row["apparent_ma"] == pytest.approx(
            part.apparent_ma(row["current_ma"], row["celsius"], CHOSEN_GAIN), abs=1e-5)


# Conditions in the decks

def test_searches_run_at_the_trim_condition(bench_environment, monkeypatch, capsys):
    status, _, err, stand_in = run_bench(monkeypatch, capsys)
    assert status == 0, err
    for name in ("drift_trim_gain", f"drift_trim_code_{CHOSEN_GAIN}"):
        control = stand_in.decks[name].split(".control\n", 1)[1].splitlines()
        first_op = control.index("op")
        for line in ("option temp=27", "alter vanalog dc=1.2", "alter vcore dc=1.2"):
            assert control.index(line) < first_op, f"{name}: {line} after the first op"
        states = [echo.state for echo in stand_in.echoes[name]]
        assert states
        assert {(state["temp"], state["vanalog"], state["vcore"]) for state in states} == {
            (27.0, 1.2, 1.2)}
        assert {state[source] for state in states for source in LOGIC} <= {0.0, 1.2}


def test_readings_run_at_the_corner_supplies(bench_environment, monkeypatch, capsys):
    status, _, err, stand_in = run_bench(monkeypatch, capsys)
    assert status == 0, err
    echoes = stand_in.echoes["drift_readings"]
    labels = {}
    for echo in echoes:
        labels.setdefault(echo.line.split()[2], []).append(echo.state)
    assert sorted(labels) == ["t-40", "t125", "t27", "trim"]

    # Read the trim point at 27 C and 1.2 V, the rest at the corner's supplies
    expected = {"trim": (27.0, 1.2, 1.2), "t-40": (-40.0, 1.08, 1.32),
                "t27": (27.0, 1.08, 1.32), "t125": (125.0, 1.08, 1.32)}
    for label, states in labels.items():
        # Eight lines a condition: three currents with two holds each, and two taps
        assert len(states) == 8
        assert {(s["temp"], s["vanalog"], s["vcore"]) for s in states} == {expected[label]}

        # Drive every logic level at VDDA, codes and phases alike
        highs = {state[source] for state in states for source in LOGIC} - {0.0}
        assert highs == {expected[label][1]}, label
        assert {(s["vg0"], s["vg1"], s["vg2"]) for s in states} == {
            (expected[label][1], expected[label][1], 0.0)}


def test_taps_are_read_in_temperature_mode(bench_environment, monkeypatch, capsys):
    status, _, err, stand_in = run_bench(monkeypatch, capsys)
    assert status == 0, err
    for echo in stand_in.echoes["drift_readings"]:
        kind = echo.line.split()[1]
        vdda = echo.state["vanalog"]
        in_temperature = echo.state["ven_temp"] == vdda
        assert in_temperature == (kind in ("upper", "lower")), echo.line
        if in_temperature:
            assert (echo.state["vtemp_tap"] == vdda) == (kind == "upper"), echo.line


# Runs that the bench refuses

@pytest.mark.parametrize("dropped, message", [
    ("drift meas t125 9.5 ", "no meas reading at t125 and 9.5 mA"),
    ("drift ref t-40 0.5 ", "no ref reading at t-40 and 0.5 mA"),
    ("drift lower t-40 0 ", "no lower tap at t-40"),
    ("drift upper trim 0 ", "no upper tap at trim"),
])
def test_missing_reading_fails(dropped, message, bench_environment, monkeypatch, capsys):
    def drop(lines):
        kept = [line for line in lines if not line.startswith(dropped)]
        assert len(kept) == len(lines) - 1
        return kept
    status, found, err, _ = run_bench(monkeypatch, capsys, edit=drop)
    assert status == 1
    assert f"drift failed: {message}" in err
    assert "drift_pct" not in found


@pytest.mark.parametrize("garbled", ["drift meas t27 5.0 $&v(vout)", "drift meas t27 5.0",
                                     "drift meas t27 5.0 0.2 0.1", "drift upper t125 hot 0.3"])
def test_garbled_reading_fails(garbled, bench_environment, monkeypatch, capsys):
    def garble(lines):
        return lines[:5] + [garbled] + lines[5:]
    status, found, err, _ = run_bench(monkeypatch, capsys, edit=garble)
    assert status == 1
    assert f"drift failed: garbled reading line: {garbled}" in err
    assert not (bench_environment / bench_drift.DATA_FILE).exists()
