"""Tests of the over-range bench, without ngspice."""

import math
import re

import pytest

from measrail import bench_overrange, spice
from measrail.bench_overrange import Frame
from measrail.trim import INVALID, OUT_OF_RANGE, VALID, Reading, TrimError

# Synthetic monitor: 17 mV/mA from 0.12 V at 0.5 mA, clipped at 0.48 V
CLIP_V = 0.48


def monitor_vmeas(current_ma):
    return min(0.12 + 0.017 * (current_ma - 0.5), CLIP_V)


def reading(current_ma, vref_v=0.2, vmeas_v=None):
    vmeas_v = monitor_vmeas(current_ma) if vmeas_v is None else vmeas_v
    return Reading(2, 4, current_ma, vref_v, vmeas_v, count=1, source="ngspice")


def run_readings(vref_v=None):
    """Readings of the trim frames and the converted frames, V_REF 0.2 V unless given."""
    loads = bench_overrange.TRIM_MA + bench_overrange.CONVERTED_MA
    vref_v = vref_v or [0.2] * len(loads)
    return [reading(load, vref) for load, vref in zip(loads, vref_v)]


def converted(readings):
    result = bench_overrange.transient_trim(readings[:2], 2, 4)
    return bench_overrange.convert_frames(result, readings, 2)


# Signoff's variables for the bench fixture
BENCH_ENVIRONMENT = {"SIGNOFF_CORNER": "slow_cold"}


def answer(text, name):
    """Stand-in for ngspice that answers the operating points and the transient.

    Every gain has the same span, so the gain search ties and takes gain 0, and
    code 4 leaves the most room. The transient takes its loads from the deck's
    load source.
    """
    if text.splitlines()[0].endswith("operating points"):
        lines = []
        for kind, fields in re.findall(r'echo "reading (ref|meas) ([^$]*)\$&v\(vout\)"', text):
            if kind == "ref":
                lines.append(f"reading ref {fields}0.2")
            else:
                _, code, current = fields.split()
                vmeas = monitor_vmeas(float(current)) + 0.01 * (int(code) - 4)
                lines.append(f"reading meas {fields}{vmeas:.6f}")
        return lines
    source = re.search(r"^Iload load 0 pwl\((.*)\)$", text, re.M).group(1).split()[1::2]
    loads = [1e3 * float(value) for value in [source[0]] + source[2::2]]
    return [f"reading {frame} 0.2 {monitor_vmeas(load):.6f}"
            for frame, load in enumerate(loads, start=1)]


# Known answers

def test_trim_frames_give_the_line_and_the_mean_reference():
    readings = [reading(0.5, 0.199), reading(9.5, 0.203)]
    result = bench_overrange.transient_trim(readings, 2, 4)
    assert result.line.slope_v_per_ma == pytest.approx(0.017 - 0.004 / 9, rel=1e-9)
    assert result.vref_v == pytest.approx(0.201, abs=1e-12)
    assert result.span_mv == pytest.approx(153.0, abs=1e-9)
    assert (result.gain, result.code) == (2, 4)


def test_clipped_loads_are_flagged_and_the_others_convert():
    frames = converted(run_readings())
    assert [frame.number for frame in frames] == list(range(3, 10))
    assert [frame.status for frame in frames] == [VALID, VALID, OUT_OF_RANGE, OUT_OF_RANGE,
                                                  OUT_OF_RANGE, VALID, VALID]
    assert frames[0].current_ma == pytest.approx(0.5, abs=1e-9)
    assert frames[5].current_ma == pytest.approx(5.0, abs=1e-9)

    # The clip at 0.48 V makes 30 mA read as 21.68 mA on the line
    assert frames[4].line_ma == pytest.approx(0.5 + (CLIP_V - 0.12) / 0.017, abs=1e-9)
    assert frames[4].current_ma is None


def test_each_frame_takes_the_reference_of_the_frame_before():
    # A bad V_REF in the 30 mA frame makes the first 5 mA frame invalid, not the 30 mA frame's own flag
    vref_v = [0.2] * 9
    vref_v[6] = 0.25
    frames = converted(run_readings(vref_v))
    assert [frame.status for frame in frames][-3:] == [INVALID, INVALID, VALID]


def test_summary_counts_the_flags():
    frames = converted(run_readings())
    counts = bench_overrange.summary(frames)
    assert counts == {"over_range_frames": 3, "over_range_not_flagged": 0,
                      "over_range_converted": 0, "in_range_frames": 4, "in_range_valid": 4,
                      "recovery_valid": 1, "largest_error_pct": pytest.approx(0.0, abs=1e-9)}


def test_summary_counts_an_unflagged_reading_above_the_range():
    frames = [Frame(3, 9.5, 0.2, 0.273, 9.5, VALID, 9.5),
              Frame(4, 30.0, 0.2, 0.48, 21.24, VALID, 21.24),
              Frame(5, 20.0, 0.2, 0.48, 21.2, INVALID, None),
              Frame(6, 5.0, 0.2, 0.197, 5.05, INVALID, None)]
    counts = bench_overrange.summary(frames)
    assert counts["over_range_not_flagged"] == 2
    assert counts["over_range_converted"] == 1
    assert counts["in_range_valid"] == 1
    assert counts["recovery_valid"] == 0
    assert counts["largest_error_pct"] == pytest.approx(0.0)


def test_bench_prints_every_frame_and_the_counts(bench_environment, monkeypatch, capsys):
    decks = {}

    def record(text, name):
        decks[name] = text
        return answer(text, name)
    monkeypatch.setattr(spice, "run", record)

    assert bench_overrange.command() == 0
    printed = capsys.readouterr().out.splitlines()
    assert list(decks) == ["overrange_gain", "overrange_code", "overrange"]
    for line in ("gain = 0", "code = 4", "stored_vref_v = 0.2", "frame_7_load_ma = 30",
                 "frame_7_out_of_range = 1", "frame_8_current_ma = 5", "over_range_frames = 3",
                 "over_range_not_flagged = 0", "in_range_valid = 4", "recovery_valid = 1"):
        assert line in printed
    assert not any(line.startswith("frame_7_current_ma") for line in printed)


# Runs that the bench refuses

def test_garbled_frame_fails(bench_environment, monkeypatch, capsys):
    def garble(text, name):
        lines = answer(text, name)
        if name == "overrange":
            lines[6] = "reading 7 0.2 $&vmeas_7"
        return lines
    monkeypatch.setattr(spice, "run", garble)
    assert bench_overrange.command() == 1
    assert "overrange: garbled reading 7 0.2 $&vmeas_7" in capsys.readouterr().err


def test_missing_frame_fails(bench_environment, monkeypatch, capsys):
    def drop_last(text, name):
        lines = answer(text, name)
        return lines[:-1] if name == "overrange" else lines
    monkeypatch.setattr(spice, "run", drop_last)
    assert bench_overrange.command() == 1
    assert "overrange: expected 9 readings, found 8" in capsys.readouterr().err


def test_first_frame_cannot_be_converted():
    readings = run_readings()
    result = bench_overrange.transient_trim(readings[:2], 2, 4)
    with pytest.raises(TrimError, match="needs a frame before it"):
        bench_overrange.convert_frames(result, readings, 0)


def test_trim_frames_at_other_codes_fail():
    with pytest.raises(TrimError, match="no reading at gain 2, code 4 and 9.5 mA"):
        bench_overrange.transient_trim([reading(0.5), Reading(2, 5, 9.5, 0.2, 0.27, count=1,
                                                              source="ngspice")], 2, 4)


def test_run_without_frames_above_the_range_fails():
    frames = [frame for frame in converted(run_readings()) if not frame.over_range]
    with pytest.raises(TrimError, match="both inside and above"):
        bench_overrange.summary(frames)


def test_reading_that_is_not_a_number_is_flagged_invalid():
    readings = run_readings()
    readings[6] = reading(30.0, vmeas_v=math.nan)
    assert converted(readings)[4].status == INVALID
