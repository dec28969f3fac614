"""Tests of the flow report reader."""

from pathlib import Path

import pytest

from measrail import bench_flow
from measrail.bench_flow import FlowError, read_report

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# Known answers

def test_slow_first_report_gives_its_figures():
    figures = read_report(case("flow_slow_first.rpt"))
    assert figures.route_violations == 0
    assert figures.setup_slack_ns == pytest.approx(41.2845)
    assert figures.hold_slack_ns == pytest.approx(0.1726)


def test_fast_first_report_picks_the_worse_corner():
    figures = read_report(case("flow_fast_first.rpt"))
    assert figures.route_violations == 3
    assert figures.setup_slack_ns == pytest.approx(12.5)
    assert figures.hold_slack_ns == pytest.approx(-0.0412)


# Reports that must fail

def test_missing_line_fails():
    with pytest.raises(FlowError, match="no hold_slack_ns line for the fast corner"):
        read_report(case("flow_missing.rpt"))


def test_garbled_line_fails():
    with pytest.raises(FlowError, match="garbled report line 4"):
        read_report(case("flow_garbled.rpt"))


def test_missing_violation_count_fails():
    text = case("flow_slow_first.rpt").replace("route_violations 0\n", "")
    with pytest.raises(FlowError, match="no route_violations line"):
        read_report(text)


@pytest.mark.parametrize("line", ["route_violations -1", "route_violations 0.5",
                                  "slow setup_slack_ns inf", "typical setup_slack_ns 1.0",
                                  "slow setup_slack_ns"])
def test_odd_line_fails(line):
    with pytest.raises(FlowError, match="garbled"):
        read_report(case("flow_slow_first.rpt") + line + "\n")


def test_repeated_line_fails():
    with pytest.raises(FlowError, match="repeated"):
        read_report(case("flow_slow_first.rpt") + "fast hold_slack_ns 5.0\n")


def test_empty_report_fails():
    with pytest.raises(FlowError):
        read_report("")


# The bench around a stand-in for the flow script

@pytest.fixture
def bench_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path / "flow"


def test_bench_prints_three_figures(bench_folder, monkeypatch, capsys):
    def write_report(work):
        work.mkdir()
        (work / "flow.rpt").write_text(case("flow_slow_first.rpt"))

    monkeypatch.setattr(bench_flow, "run_flow", write_report)
    assert bench_flow.command() == 0
    figures = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    assert figures == ["route_violations = 0", "setup_slack_ns = 41.2845", "hold_slack_ns = 0.1726"]


def test_bench_fails_without_a_report(bench_folder, monkeypatch, capsys):
    monkeypatch.setattr(bench_flow, "run_flow", lambda work: work.mkdir())
    assert bench_flow.command() == 1
    assert " = " not in capsys.readouterr().out


def test_bench_fails_when_the_script_fails(bench_folder, monkeypatch, capsys):
    def failed_flow(work):
        raise FlowError("flow/run.sh exit 1")

    monkeypatch.setattr(bench_flow, "run_flow", failed_flow)
    assert bench_flow.command() == 1
    assert "flow failed: flow/run.sh exit 1" in capsys.readouterr().err
