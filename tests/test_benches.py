"""Tests of the bench readers."""

import pytest

from measrail import bench_trim, bench_trim_dc, spice
from measrail.trim import TrimError


def test_values_keep_only_the_tagged_lines():
    lines = ["Circuit: trim", "reading 1 0.2 0.12", "value 3", "reading 2 0.2 0.13"]
    assert spice.values(lines, "reading") == [["1", "0.2", "0.12"], ["2", "0.2", "0.13"]]


def test_pwl_holds_each_level_through_its_frame():
    # Frame 1 holds 0.5 mA, frame 2 holds 9.5 mA; frame 2 starts at 5.5 us
    assert bench_trim.pwl([0.5e-3, 9.5e-3]) == "pwl(0 0.0005 5.5140u 0.0005 5.5150u 0.0095)"


def test_frames_start_two_microseconds_apart():
    assert bench_trim.frame_start(1) == pytest.approx(3.5)
    assert bench_trim.frame_start(4) - bench_trim.frame_start(3) == pytest.approx(2.0)


def test_transient_reads_meas_and_ref_at_their_edges():
    body = bench_trim.transient([(4, 0.5), (4, 9.5)], 1.2)
    assert "vmeas_1 find v(vout) when v(sc)=0.5 rise=2" in body
    assert "vref_1 find v(vout) when v(sc)=0.5 rise=3" in body
    assert "vmeas_2 find v(vout) when v(sc)=0.5 rise=4" in body
    assert "vref_2 find v(vout) when v(sc)=0.5 rise=5" in body


def test_transient_readings_keep_reference_and_measurement_apart():
    points = [(3, 0.5), (3, 9.5)]
    found = bench_trim.readings(points, ["reading 1 0.201 0.118", "reading 2 0.202 0.268"], "t")
    assert [(r.code, r.current_ma, r.vref_v, r.vmeas_v) for r in found] == [
        (3, 0.5, 0.201, 0.118), (3, 9.5, 0.202, 0.268)]


def test_transient_missing_reading_fails():
    with pytest.raises(TrimError, match="expected 2 readings, found 1"):
        bench_trim.readings([(3, 0.5), (3, 9.5)], ["reading 1 0.201 0.118"], "t")


def test_transient_garbled_reading_fails():
    with pytest.raises(TrimError, match="garbled"):
        bench_trim.readings([(3, 0.5)], ["reading 1 0.201 $&vmeas_1"], "t")


def test_operating_points_pair_each_current_with_its_reference():
    lines = ["reading ref 0.5 0.200", "reading meas 0.5 0 0.080",
             "reading ref 9.5 0.203", "reading meas 9.5 0 0.233"]
    found = bench_trim_dc.readings(lines)
    assert [(r.code, r.current_ma, r.vref_v, r.vmeas_v) for r in found] == [
        (0, 0.5, 0.200, 0.080), (0, 9.5, 0.203, 0.233)]


def test_operating_points_without_reference_fail():
    with pytest.raises(TrimError, match="no V_REF reading at 9.5 mA"):
        bench_trim_dc.readings(["reading ref 0.5 0.2", "reading meas 9.5 1 0.24"])


def test_operating_points_garbled_line_fails():
    with pytest.raises(TrimError, match="garbled"):
        bench_trim_dc.readings(["reading ref 0.5 0.2", "reading meas 0.5 1"])


def test_failed_simulation_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(spice.SimulationError):
        spice.run("broken deck\nR1 a 0 1k\n.control\nop\nprint v(nonexistent)\n.endc\n.end\n", "broken")


def test_deck_needs_the_signoff_header(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SimulationError, match="SIGNOFF_HEADER is not set"):
        spice.deck("title", "body")


@pytest.mark.parametrize("line, benign", [
    ("Warning: Dynamic gmin stepping failed", True),
    ("Warning: source stepping failed", True),
    ("Warning: singular matrix:  check node xdut.xbuffer.zero", True),
    ("Error: singular matrix", False),
    ("Transient op failed", False),
])
def test_only_stepping_warnings_are_benign(line, benign):
    assert bool(spice.STEPPING.match(line)) == benign
    assert spice.FAILURE.search(line)
