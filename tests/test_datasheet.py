"""Tests of the datasheet's readers."""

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
