"""Tests of the power-down bench's schedule and readers."""

import math
import re
from pathlib import Path

import pytest

from measrail import bench_power_down as bench

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2


def test_each_case_enters_at_its_tick():
    cases, _ = bench.schedule()
    frame_zero = bench.frame_start(bench.FIRST_ENTRY_FRAME)
    for tick, rise, _, start in cases:
        offset = (rise - frame_zero) % bench.FRAME_US
        print(f"PD at {rise:.4f} us, {offset:.4f} us into its frame")
        assert math.isclose(offset, tick * bench.TICK_US + bench.CHANGE_US, abs_tol=1e-9)
        frame_zero = start


def test_releases_fall_between_clock_edges():
    cases, _ = bench.schedule()
    for _, _, fall, _ in cases:
        after_edge = fall % bench.TICK_US
        assert math.isclose(after_edge, bench.RELEASE_AFTER_EDGE_US, abs_tol=1e-9)


def test_each_case_watches_its_readings_before_the_next_entry():
    cases, stop = bench.schedule()
    ends = [rise for _, rise, _, _ in cases[1:]] + [stop]
    for (tick, _, _, start), end in zip(cases, ends):
        reference = start + bench.WATCHED_FRAMES * bench.FRAME_US + bench.REFERENCE_TICK * bench.TICK_US
        print(f"case at tick {tick}: frame 2's V_REF at {reference:.4f} us, next entry {end:.4f} us")
        assert reference < end


def test_first_case_holds_long_enough_for_the_currents():
    cases, _ = bench.schedule()
    _, rise, fall, _ = cases[0]
    assert fall - rise >= bench.FIRST_HOLD_US
    assert bench.CURRENT_WINDOW_US < fall - rise


def test_pd_source_rises_and_falls_once_a_case():
    cases, _ = bench.schedule()
    source = bench.pd_source(cases)
    levels = re.search(r"pwl\((.*)\)", source).group(1).split()[1::2]
    assert levels.count("{vdd}") == 2 * len(cases)


def conversion(time_us, kind, vout, mark=False):
    return (time_us, kind, vout, mark)


def test_readings_pair_meas_with_the_references_around_it():
    found = [conversion(1.0, "ref", 0.20), conversion(2.0, "meas", 0.27),
             conversion(3.0, "ref", 0.21), conversion(4.0, "meas", 0.28, True),
             conversion(5.0, "ref", 0.22)]
    readings = bench.frames_of(found)
    assert readings == [(2.0, 0.20, 0.27, 0.21, False, 3.0), (4.0, 0.21, 0.28, 0.22, True, 5.0)]


def test_meas_split_by_power_down_has_no_reading():
    found = [conversion(1.0, "ref", 0.20), conversion(2.0, "meas", 0.27),
             conversion(9.0, "ref", 0.21), conversion(10.0, "meas", 0.28),
             conversion(11.0, "ref", 0.22)]
    assert [reading[0] for reading in bench.frames_of(found)] == [10.0]


def test_meas_without_its_own_reference_fails():
    found = [conversion(2.0, "meas", 0.27), conversion(3.0, "ref", 0.21)]
    with pytest.raises(bench.PowerDownError, match="no V_REF of its own frame"):
        bench.frames_of(found)


def test_garbled_wave_line_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("0 0 0 0 0 0\n1e-9 0.1 nan? 0 0 0\n")
    with pytest.raises(bench.PowerDownError, match="garbled line 2"):
        bench.read_waves(path)


def test_short_wave_line_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("0 0 0 0 0 0\n1e-9 0.1 0 0 0\n")
    with pytest.raises(bench.PowerDownError, match="line 2 has 5 columns"):
        bench.read_waves(path)


def test_missing_current_fails():
    lines = ["current pd vdda 0.4", "current pd tap_hi 0.1"]
    with pytest.raises(bench.PowerDownError, match="no pd current of tap_lo"):
        bench.currents(lines, "pd", ("vdda", "tap_hi", "tap_lo"))


def test_currents_keep_their_state():
    lines = ["current pd vdda 0.4", "current off tap_hi 0.1", "current pd tap_hi 0.2"]
    assert bench.currents(lines, "pd", ("vdda", "tap_hi")) == {"vdda": 0.4, "tap_hi": 0.2}


def test_conversions_read_select_and_mark_at_each_edge():
    rows = []
    for step in range(400):
        time_s = step * 1e-9
        sc = VDD if 100 <= step < 110 or 300 <= step < 310 else 0.0
        select = VDD if step >= 200 else 0.0
        mark = VDD if step >= 250 else 0.0
        rows.append([time_s, 0.2 + step * 1e-4, sc, mark, select, 0.0])
    found = bench.conversions(rows, VDD)
    print(found)
    assert [(kind, mark) for _, kind, _, mark in found] == [("ref", False), ("meas", True)]
    assert found[0][2] == pytest.approx(0.2 + 99.5e-4, abs=1e-6)


def test_entry_tick_is_read_from_the_select_line():
    rows = []
    for step in range(3000):
        time_us = step * 0.001
        tick = int(time_us / bench.TICK_US) % 32
        rows.append([time_us * 1e-6, 0.0, 0.0, 0.0, VDD if tick >= 16 else 0.0, 0.0])
    bench.check_entry(rows, 17, 17 * bench.TICK_US + bench.CHANGE_US, VDD)
    with pytest.raises(bench.PowerDownError, match="rose in tick 17, not 16"):
        bench.check_entry(rows, 16, 17 * bench.TICK_US + bench.CHANGE_US, VDD)
