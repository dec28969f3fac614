"""Tests of the characterisation of the temperature correction, without ngspice."""

import json
import sys

import pytest

from measrail import characterise, spice, temperature
from measrail.temperature import POLYNOMIAL_KEYS
from synthetic_part import COEFFICIENTS, D27_V, OperatingPoints, Part

# Signoff's variables for the bench fixture
BENCH_ENVIRONMENT = {"SIGNOFF_CORNER": "slow_typical", "SIGNOFF_PROCESS": "ss",
                     "SIGNOFF_VCORE": "1.2"}
HEADER = {"vdd": 1.2, "vcore": 1.2, "temp": 27.0}
POINT_KEYS = {"gain_code", "process", "temperature_c", "current_ma", "apparent_ma",
              "difference_v", "reference_v"}


def run_command(monkeypatch, capsys, *arguments):
    monkeypatch.setattr(sys, "argv", ["measrail.characterise", *arguments])
    status = characterise.command()
    out, err = capsys.readouterr()
    print(out, err)
    return status, out, err


def run_points(monkeypatch, capsys, chosen_gain):
    stand_in = OperatingPoints(Part(chosen_gain=chosen_gain), HEADER)
    monkeypatch.setattr(spice, "run", stand_in)
    status, out, err = run_command(monkeypatch, capsys, "points")
    return status, out, err, stand_in


def synthetic_points(process, gains, d27_v=D27_V):
    """Points of a part that follows the synthetic coefficients exactly, at each gain."""
    part = Part()
    return [{"process": process, "gain_code": gain, "temperature_c": celsius,
             "current_ma": current, "apparent_ma": part.apparent_ma(current, celsius, gain),
             "difference_v": part.difference_v(celsius) * d27_v / D27_V, "reference_v": d27_v}
            for gain in gains for celsius in characterise.CELSIUS
            for current in characterise.CURRENTS_MA]


def assert_same_coefficients(found, expected=COEFFICIENTS):
    for key in POLYNOMIAL_KEYS:
        assert getattr(found, key) == pytest.approx(getattr(expected, key), rel=1e-6,
                                                    abs=1e-13), key


# Points step

def test_points_trim_beside_the_chosen_gain_and_read_the_grid(bench_environment, monkeypatch,
                                                              capsys):
    status, out, err, stand_in = run_points(monkeypatch, capsys, 3)
    assert status == 0, err
    assert list(stand_in.decks) == ["characterise_trim_gain", "characterise_trim_code_3",
                                    "characterise_trim_code_1", "characterise_trim_code_5",
                                    "characterise_readings_3", "characterise_readings_1",
                                    "characterise_readings_5"]
    assert "points = 120" in out.splitlines()
    assert f"d27_mv = {1e3 * D27_V:.4f}" in out.splitlines()

    # Check every point against the synthetic part
    found = json.loads((bench_environment / characterise.POINTS_FILE).read_text())
    assert len(found) == 3 * 8 * 5
    part = Part()
    for point in found:
        assert set(point) == POINT_KEYS
        assert point["process"] == "ss"
        assert point["reference_v"] == pytest.approx(D27_V, abs=1e-9)
        assert point["difference_v"] == pytest.approx(part.difference_v(point["temperature_c"]),
                                                      abs=1e-8)
        assert point["apparent_ma"] == pytest.approx(
            part.apparent_ma(point["current_ma"], point["temperature_c"], point["gain_code"]),
            abs=1e-6)
    assert [point["gain_code"] for point in found] == [3] * 40 + [1] * 40 + [5] * 40
    assert sorted({point["temperature_c"] for point in found}) == list(characterise.CELSIUS)
    assert sorted({point["current_ma"] for point in found}) == list(characterise.CURRENTS_MA)


@pytest.mark.parametrize("chosen, beside", [(0, 2), (7, 5), (1, 3), (6, 4)])
def test_points_trim_only_at_a_gain_that_exists(chosen, beside, bench_environment, monkeypatch,
                                                capsys):
    status, out, err, stand_in = run_points(monkeypatch, capsys, chosen)
    assert status == 0, err
    assert list(stand_in.decks) == ["characterise_trim_gain", f"characterise_trim_code_{chosen}",
                                    f"characterise_trim_code_{beside}",
                                    f"characterise_readings_{chosen}",
                                    f"characterise_readings_{beside}"]
    found = json.loads((bench_environment / characterise.POINTS_FILE).read_text())
    assert [point["gain_code"] for point in found] == [chosen] * 40 + [beside] * 40
    assert "points = 80" in out.splitlines()


def test_points_trim_at_27_c_and_read_every_temperature(bench_environment, monkeypatch, capsys):
    status, _, err, stand_in = run_points(monkeypatch, capsys, 3)
    assert status == 0, err
    for name in ("characterise_trim_gain", "characterise_trim_code_1"):
        assert {(echo.state["temp"], echo.state["vanalog"]) for echo in stand_in.echoes[name]} == {
            (27.0, 1.2)}
    temperatures = {echo.state["temp"] for echo in stand_in.echoes["characterise_readings_5"]}
    assert sorted(temperatures) == sorted(float(celsius) for celsius in characterise.CELSIUS)


def test_points_exit_1_on_a_missing_tap(bench_environment, monkeypatch, capsys):
    stand_in = OperatingPoints(Part(), HEADER)

    def drop(text, name):
        lines = stand_in(text, name)
        if name == "characterise_readings_5":
            lines = [line for line in lines if not line.startswith("drift upper t100 ")]
        return lines
    monkeypatch.setattr(spice, "run", drop)
    status, _, err = run_command(monkeypatch, capsys, "points")
    assert status == 1
    assert "characterise failed: no upper tap at t100" in err
    assert not (bench_environment / characterise.POINTS_FILE).exists()


# Fit step

def write_points(folder, name, points):
    path = folder / name
    path.write_text(json.dumps(points, indent=1) + "\n")
    return path


def test_fit_gives_back_the_synthetic_coefficients(tmp_path, monkeypatch, capsys):
    files = [write_points(tmp_path, "tt.json", synthetic_points("tt", (3, 1, 5))),
             write_points(tmp_path, "ss.json", synthetic_points("ss", (4, 2, 6), 0.078)),
             write_points(tmp_path, "ff.json", synthetic_points("ff", (2, 0, 4), 0.082))]
    out = tmp_path / "coefficients.toml"
    status, _, err = run_command(monkeypatch, capsys, "fit", *map(str, files), "--out", str(out))
    assert status == 0, err
    fitted = temperature.load_coefficients(out)
    assert fitted.corners == ("tt", "ss", "ff")
    assert fitted.points == 360
    assert_same_coefficients(fitted)
    assert out.read_text().startswith("# Temperature coefficients of the measrail conversion\n")
    assert not (tmp_path / "coefficients.toml.partial").exists()


def test_points_then_fit_give_back_the_synthetic_coefficients(bench_environment, monkeypatch,
                                                              capsys):
    status, _, err, _ = run_points(monkeypatch, capsys, 3)
    assert status == 0, err
    points = bench_environment / characterise.POINTS_FILE
    out = bench_environment / "coefficients.toml"
    status, _, err = run_command(monkeypatch, capsys, "fit", str(points), "--out", str(out))
    assert status == 0, err
    fitted = temperature.load_coefficients(out)
    assert fitted.corners == ("ss",)
    for key in POLYNOMIAL_KEYS:
        # The echoed values carry 1 nV, so the terms come back to a part in 1e4
        assert getattr(fitted, key) == pytest.approx(getattr(COEFFICIENTS, key), rel=1e-4,
                                                     abs=1e-10), key


# Points files that the fit refuses

def fit_one(tmp_path, monkeypatch, capsys, text):
    path = tmp_path / "points.json"
    if text is not None:
        path.write_text(text)
    out = tmp_path / "coefficients.toml"
    status, _, err = run_command(monkeypatch, capsys, "fit", str(path), "--out", str(out))
    assert not out.exists()
    return status, err


def one_point_less(key):
    points = synthetic_points("tt", (3, 5))
    del points[7][key]
    return json.dumps(points)


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("", "cannot read"),
    ('[{"process": "tt", "gain_code": 3,', "cannot read"),
    ("[]", "no characterisation points to fit"),
    (one_point_less("apparent_ma"), "missing 1 required positional argument: 'apparent_ma'"),
    (json.dumps(synthetic_points("tt", (3, 5))).replace("0.08}", "NaN}", 1),
     "reference_v is not a finite number"),
    (json.dumps(synthetic_points("tt", (3,))), "the points hold one gain code"),
])
def test_fit_exits_1_on_a_missing_or_garbled_file(text, message, tmp_path, monkeypatch, capsys):
    status, err = fit_one(tmp_path, monkeypatch, capsys, text)
    assert status == 1
    assert "characterise failed: " in err
    assert message in err


@pytest.mark.parametrize("text", [one_point_less("process"), '{"process": "tt"}', "3",
                                  '["tt"]'])
def test_fit_exits_1_on_a_file_that_is_not_a_list_of_points(text, tmp_path, monkeypatch, capsys):
    status, err = fit_one(tmp_path, monkeypatch, capsys, text)
    assert status == 1
    assert "characterise failed: " in err
