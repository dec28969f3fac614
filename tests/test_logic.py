"""Tests of the logic bench and its count reader."""

import re
from pathlib import Path

import pytest

from measrail import bench_logic, spice
from measrail.bench_logic import (RESET_TEST, SEQUENCER_BENCH, Bench, LogicError, read_figures,
                                  run_testbench)

CASES = Path(__file__).parent / "cases"
SMOKE = CASES / "logic_smoke"


def case(name):
    return (CASES / name).read_text()


# Known outputs

def test_sequencer_output_gives_its_counts():
    assert read_figures(case("logic_sequencer.log"), SEQUENCER_BENCH.figures) == {
        "failures": 0, "checks": 496857}


def test_reset_output_gives_its_counts():
    assert read_figures(case("logic_reset.log"), RESET_TEST.figures) == {
        "failures": 0, "checks": 5682, "unknown_outputs": 0}


# Outputs that must fail

def test_missing_line_fails():
    with pytest.raises(LogicError, match="no checks line"):
        read_figures(case("logic_missing.log"), RESET_TEST.figures)


def test_garbled_line_fails():
    with pytest.raises(LogicError, match="garbled line 10: unknown_outputs = none"):
        read_figures(case("logic_garbled.log"), RESET_TEST.figures)


@pytest.mark.parametrize("line", ["failures = -1", "failures = 1.5", "checks=12", "checks = ",
                                  "unknown_outputs = 2 3", "failures = 1e3"])
def test_odd_line_fails(line):
    with pytest.raises(LogicError, match="garbled"):
        read_figures(case("logic_reset.log") + line + "\n", RESET_TEST.figures)


def test_repeated_line_fails():
    with pytest.raises(LogicError, match="repeated"):
        read_figures(case("logic_reset.log") + "failures = 0\n", RESET_TEST.figures)


def test_empty_output_fails():
    with pytest.raises(LogicError, match="no failures line"):
        read_figures("", SEQUENCER_BENCH.figures)


# Testbenches in Icarus

def test_reset_test_passes_on_the_sequencer(tmp_path):
    counts = run_testbench(RESET_TEST, tmp_path)
    assert counts["failures"] == 0
    assert counts["unknown_outputs"] == 0
    assert counts["checks"] >= 50
    log = (tmp_path / "measrail_reset_tb.log").read_text()
    for tick in range(32):
        assert f"power-down at tick {tick}: " in log
    assert "request pending at power-down" in log


def test_sequencer_bench_passes_with_its_own_trim(tmp_path):
    counts = run_testbench(SEQUENCER_BENCH, tmp_path, include_folder=SMOKE)
    assert counts == {"failures": 0, "checks": 496857}
    log = (tmp_path / "measrail_tb.log").read_text()
    assert "frame 1: first frame after reset, WAKE_FRAME 1" in log
    assert "frame 18: temperature frame, upper tap" in log
    assert "frame 19: temperature frame, lower tap" in log
    assert "at most 2 temperature frames in any 64" in log
    for tick in range(32):
        assert f"power-down at tick {tick}: first valid reading" in log
    assert "power-down: 32 cases" in log


# Ports of the sequencer and its subcircuit

INPUTS = ["clk", "rst_n", "temp_req", "pd"]
PORTS = INPUTS + ["rst_ref", "en_ref", "rst_meas", "en_meas", "sel_meas", "sc", "en_temp",
                  "temp_tap", "temp_frame", "wake_frame"]


def sequencer_ports():
    text = (spice.ROOT / "rtl/measrail_sequencer.sv").read_text()
    header = text[text.index("module measrail_sequencer ("):text.index(");")]
    return re.findall(r"(?:input|output)\s+logic\s+(\w+)", header)


def bridge_lists(name):
    text = (spice.ROOT / "benches/sequencer.spice").read_text().replace("\n+", " ")
    line = next(line for line in text.splitlines() if line.startswith(name + " "))
    return [group.split() for group in re.findall(r"\[([^\]]*)\]", line)]


def test_sequencer_ports_in_their_order():
    assert sequencer_ports() == PORTS


def test_subcircuit_hands_over_the_ports_in_their_order():
    inputs, outputs = bridge_lists("Alogic")
    assert [port.removesuffix("_digital") for port in inputs] == ["clock", "reset", "temp_req", "pd"]
    assert [port.removesuffix("_digital") for port in outputs] == PORTS[len(INPUTS):]


def test_subcircuit_pins_follow_the_fixture_order():
    text = (spice.ROOT / "benches/sequencer.spice").read_text().replace("\n+", " ")
    line = next(line for line in text.splitlines() if line.startswith(".subckt sequencer "))
    assert line.split()[2:] == ["CLK", "RSTN", "TEMP_REQ", "PD", "VDD", "VSS", "RST_REF", "EN_REF",
                                "RST_MEAS", "EN_MEAS", "SEL_MEAS", "SC", "EN_TEMP", "TEMP_TAP",
                                "TEMP_FRAME", "WAKE_FRAME"]


def test_every_output_passes_two_inverters():
    text = (spice.ROOT / "benches/sequencer.spice").read_text()
    for port in PORTS[len(INPUTS):]:
        assert f"X{port}_1 {port}_b {port}_bridge VDD VSS sg13g2_inv_1" in text
        assert f"X{port}_2 {port.upper()} {port}_b VDD VSS sg13g2_inv_2" in text


def test_sequencer_bench_fails_a_wrong_slope(tmp_path):
    include = tmp_path / "include"
    include.mkdir()
    (include / "measrail_parameters.svh").write_text((SMOKE / "measrail_parameters.svh").read_text())
    trim = (SMOKE / "measrail_trim.svh").read_text()
    assert "slope_v_per_ma = 0.0167433;" in trim
    (include / "measrail_trim.svh").write_text(trim.replace("slope_v_per_ma = 0.0167433;",
                                                            "slope_v_per_ma = 0.0180;"))
    counts = run_testbench(SEQUENCER_BENCH, tmp_path, include_folder=include)
    assert counts["failures"] > 0
    assert "read" in (tmp_path / "measrail_tb.log").read_text()


def test_missing_trim_file_fails_the_compile(tmp_path):
    with pytest.raises(LogicError, match="iverilog measrail_tb: exit"):
        run_testbench(SEQUENCER_BENCH, tmp_path, include_folder=tmp_path)


def test_missing_source_fails_the_compile(tmp_path):
    bench = Bench("measrail_reset_tb", ("rtl/measrail_sequencer.sv", "rtl/bench/absent_tb.sv"),
                  RESET_TEST.figures)
    with pytest.raises(LogicError, match="iverilog measrail_reset_tb: exit"):
        run_testbench(bench, tmp_path)


# The bench around stand-ins for the testbenches

@pytest.fixture
def bench_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def test_bench_prints_three_figures(bench_folder, monkeypatch, capsys):
    counts = {"measrail_tb": {"failures": 2, "checks": 2475},
              "measrail_reset_tb": {"failures": 1, "checks": 316, "unknown_outputs": 4}}
    monkeypatch.setattr(bench_logic, "run_testbench", lambda bench, folder: counts[bench.top])
    assert bench_logic.command() == 0
    figures = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    assert figures == ["failures = 3", "checks = 2791", "unknown_outputs = 4"]


def test_bench_fails_when_a_testbench_fails(bench_folder, monkeypatch, capsys):
    def failed(bench, folder):
        raise LogicError(f"vvp {bench.top}: exit 1")

    monkeypatch.setattr(bench_logic, "run_testbench", failed)
    assert bench_logic.command() == 1
    assert " = " not in capsys.readouterr().out
