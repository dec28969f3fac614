"""Tests of the datasheet's readers."""

import json
import tomllib

import pytest

from measrail import datasheet
from measrail.datasheet import DatasheetError


def test_figure_takes_the_last_printed_value(tmp_path):
    text = "span_mv = 150.0\nspan_mv = 143.885\nspan_mv_other = 1\n"
    assert datasheet.figure(text, "span_mv", tmp_path) == pytest.approx(143.885)


def test_missing_figure_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no 'noise_uv = ' line"):
        datasheet.figure("span_mv = 1\n", "noise_uv", tmp_path)


def test_garbled_figure_fails(tmp_path):
    with pytest.raises(DatasheetError, match="is not a number"):
        datasheet.figure("span_mv = $&span_mv\n", "span_mv", tmp_path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.read(tmp_path / "run.log")


def test_garbled_record_fails(tmp_path):
    (tmp_path / "errors.txt").write_text("# header\n0.12\nabc\n")
    with pytest.raises(DatasheetError, match="line 3 is garbled"):
        datasheet.plot_record(tmp_path, tmp_path / "record.png")


def test_empty_record_fails(tmp_path):
    (tmp_path / "errors.txt").write_text("# header only\n")
    with pytest.raises(DatasheetError, match="no reading errors"):
        datasheet.plot_record(tmp_path, tmp_path / "record.png")


def test_record_plot_is_written(tmp_path):
    (tmp_path / "errors.txt").write_text("# header\n0.12\n-0.4\n1.1\n")
    datasheet.plot_record(tmp_path, tmp_path / "record.png")
    assert (tmp_path / "record.png").stat().st_size > 1000


def test_span_drift_is_against_typical(tmp_path):
    spans = {"typical": 150.0, "slow_cold": 165.0, "fast_hot": 120.0, "cold_low_shunt": 90.0,
             "hot_high_shunt": 225.0}
    for corner, span in spans.items():
        folder = tmp_path / "chain" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"span_mv = {span}\n")
    lines = datasheet.span_drift(tmp_path)
    assert "| slow_cold | 165.0 | +10.0 % |" in lines
    assert "| fast_hot | 120.0 | -20.0 % |" in lines
    assert "| hot_high_shunt | 225.0 | +50.0 % |" in lines


def test_span_drift_with_a_corner_missing_fails(tmp_path):
    folder = tmp_path / "chain" / "typical"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("span_mv = 150\n")
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.span_drift(tmp_path)


def test_rows_come_from_the_limits_and_the_configuration():
    rows = {row["name"]: row for row in datasheet.rows_of_the_specification()}
    assert rows["model_span"]["figure"] == "model.span_error_pct"
    assert rows["trim_yield"]["figure"] == "model.trim_yield_16"
    assert rows["trim_yield"]["min"] == pytest.approx(0.997)


# Synthetic temperature and drift runs

TEMPERATURE_LOG = "low_v = 0.1182\nhigh_v = 0.2796\nslope_mv_k = 0.4155\nsource_ua = 3.687\n"
DRIFT_LOG = ("drift_pct = 1.0242\ntotal_error_pct = 1.0342\ntemperature_error_c = 1.1618\n"
             "uncorrected_drift_pct = 17.2106\nd27_mv = 119.9670\nvmeas_high_v = 0.29471\n"
             "flagged_readings = 1\n")


def drift_table(offset_c=0.0):
    """Points as the drift bench writes them, with a made-up drift."""
    table = []
    for celsius in (-40, 27, 125):
        for current in (0.5, 5.0, 9.5):
            table.append({"celsius": celsius, "current_ma": current,
                          "measured_c": celsius + offset_c * (celsius - 27) / 100,
                          "apparent_ma": current * (1 + 0.002 * (celsius - 27)),
                          "corrected_ma": current + 0.01})
    return table


def make_temperature_run(folder, skip=None):
    """A run folder with the temperature and drift benches at every corner."""
    for number, corner in enumerate(datasheet.CORNERS):
        drift = folder / "drift" / corner
        drift.mkdir(parents=True)
        (drift / "command.log").write_text("[measrail] chose gain 3 and code 4\n" + DRIFT_LOG)
        if corner != skip:
            (drift / "drift.json").write_text(json.dumps(drift_table(offset_c=number)))
        temperature = folder / "temperature" / corner
        temperature.mkdir(parents=True)
        (temperature / "run.log").write_text("temperature: G 0 at -40 C\n" + TEMPERATURE_LOG)
    return folder


def test_every_bench_has_a_netlist():
    configuration = tomllib.loads((datasheet.ROOT / "signoff" / "measrail.toml").read_text())
    names = [bench["name"] for bench in configuration["bench"]]
    print(f"benches in the configuration: {', '.join(names)}")
    assert {"temperature", "drift"} <= set(names)
    assert set(names) <= set(datasheet.NETLISTS)


def test_drift_plots_are_written(tmp_path):
    run = make_temperature_run(tmp_path / "run")
    datasheet.plot_drift(run, tmp_path / "drift.png")
    datasheet.plot_temperature_error(run, tmp_path / "temperature_error.png")
    assert (tmp_path / "drift.png").stat().st_size > 1000
    assert (tmp_path / "temperature_error.png").stat().st_size > 1000


def test_missing_drift_file_fails(tmp_path):
    run = make_temperature_run(tmp_path / "run", skip="fast_hot")
    with pytest.raises(DatasheetError, match="missing .*fast_hot/drift.json"):
        datasheet.plot_drift(run, tmp_path / "drift.png")
    with pytest.raises(DatasheetError, match="missing .*fast_hot/drift.json"):
        datasheet.plot_temperature_error(run, tmp_path / "temperature_error.png")


def test_garbled_drift_file_fails(tmp_path):
    run = make_temperature_run(tmp_path / "run")
    (run / "drift" / "typical" / "drift.json").write_text('[{"celsius": -40,')
    with pytest.raises(DatasheetError, match="is not JSON"):
        datasheet.drift_points(run, "typical")


def test_drift_point_without_a_number_fails(tmp_path):
    run = make_temperature_run(tmp_path / "run")
    table = drift_table()
    table[4]["corrected_ma"] = None
    (run / "drift" / "slow_cold" / "drift.json").write_text(json.dumps(table))
    with pytest.raises(DatasheetError, match="point 5 has no number for corrected_ma"):
        datasheet.drift_points(run, "slow_cold")


def test_drift_file_without_a_current_fails(tmp_path):
    run = make_temperature_run(tmp_path / "run")
    table = [point for point in drift_table() if point["current_ma"] != 9.5]
    (run / "drift" / "typical" / "drift.json").write_text(json.dumps(table))
    with pytest.raises(DatasheetError, match="no point at -40 C and 9.5 mA"):
        datasheet.drift_points(run, "typical")


def test_two_temperature_readings_at_one_temperature_fail(tmp_path):
    run = make_temperature_run(tmp_path / "run")
    table = drift_table()
    table[1]["measured_c"] += 0.5
    (run / "drift" / "typical" / "drift.json").write_text(json.dumps(table))
    with pytest.raises(DatasheetError, match="two temperature readings at -40 C"):
        datasheet.plot_temperature_error(run, tmp_path / "temperature_error.png")


def test_temperature_figures_come_from_both_logs(tmp_path):
    run = make_temperature_run(tmp_path / "run")
    lines = datasheet.temperature_figures(run)
    print("\n".join(lines))
    assert lines[0] == ("| Figure | Unit | typical | slow_cold | fast_hot | cold_low_shunt | "
                        "hot_high_shunt | Bench |")
    assert len(lines) == 2 + len(datasheet.TEMPERATURE_FIGURES)
    assert "| V | 0.2796 | 0.2796 | 0.2796 | 0.2796 | 0.2796 | temperature |" in lines[3]
    assert "| C | 1.162 | 1.162 | 1.162 | 1.162 | 1.162 | drift |" in lines[8]
    assert lines[-1].endswith("|  | 1 | 1 | 1 | 1 | 1 | drift |")


def test_temperature_figure_missing_from_a_log_fails(tmp_path):
    run = make_temperature_run(tmp_path / "run")
    (run / "drift" / "hot_high_shunt" / "command.log").write_text(
        DRIFT_LOG.replace("vmeas_high_v = 0.29471\n", ""))
    with pytest.raises(DatasheetError, match="no 'vmeas_high_v = ' line"):
        datasheet.temperature_figures(run)


def test_temperature_figures_with_a_log_missing_fail(tmp_path):
    run = make_temperature_run(tmp_path / "run")
    (run / "temperature" / "cold_low_shunt" / "run.log").unlink()
    with pytest.raises(DatasheetError, match="missing .*cold_low_shunt/run.log"):
        datasheet.temperature_figures(run)


def test_tables_go_between_the_markers(tmp_path):
    run = make_temperature_run(tmp_path / "run")
    for corner in datasheet.CORNERS:
        for bench, log, text in (("chain", "run.log", "span_mv = 150\n"),
                                 ("model", "command.log", "noise_uv = 765\n")):
            folder = run / bench / corner
            folder.mkdir(parents=True)
            (folder / log).write_text(text)
    (run / "values.csv").write_text("row,where,value,unit\n"
                                    "temperature_low,typical,0.1182,V\n"
                                    "temperature_low,fast_hot,0.1108,V\n"
                                    "drift,typical,1.024,%\n")
    sheet = tmp_path / "datasheet.md"
    sheet.write_text(f"# Head\n\n{datasheet.BEGIN}\nearlier table\n{datasheet.END}\n\n## Tail\n")
    datasheet.write_tables(run, sheet)
    text = sheet.read_text()
    block = text.split(datasheet.BEGIN)[1].split(datasheet.END)[0]
    assert "earlier table" not in block
    assert "### Temperature figures at the five corners" in block
    assert ("| Least converted temperature tap from -40 to 125 C at every G | 0.1108 | 0.1182 | "
            "0.1182 | V | at least 0.1 | schematic temperature string, extracted bias, front "
            "end and buffer |") in block
    assert text.startswith("# Head\n") and text.endswith("\n\n## Tail\n")
