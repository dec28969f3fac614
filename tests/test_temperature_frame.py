"""Tests of the temperature frame bench, without ngspice."""

import re

import pytest

from measrail import bench_temperature_frame, bench_trim, spice
from synthetic_part import VREF_V, OperatingPoints, Part

# Signoff's variables for the bench fixture
BENCH_ENVIRONMENT = {"SIGNOFF_CORNER": "fast_hot", "SIGNOFF_VCORE": "1.2", "SIGNOFF_TEMP": "125"}
CELSIUS = 125.0
VDD = 1.2
HEADER = {"vdd": VDD, "vcore": 1.2, "temp": CELSIUS}

# The transient's holds settle to 99.5 percent of their operating points
SHARE = 0.995
FRAMES = 8


def pwl_levels(text, source):
    """Level of a PWL source in each frame, from a transient deck."""
    values = re.search(rf"^{source} \S+ 0 pwl\((.*)\)$", text, re.M).group(1).split()[1::2]
    return [float(values[0])] + [float(value) for value in values[2::2]]


def word(text, prefix):
    """The 3-bit word of the PWL sources prefix2, prefix1 and prefix0 in each frame."""
    bits = [pwl_levels(text, f"{prefix}{bit}") for bit in range(3)]
    return [sum(round(level / VDD) << bit for bit, level in enumerate(levels))
            for levels in zip(*bits)]


def request_edges(text):
    """Rise and fall of the temperature request, in us."""
    source = re.search(r"^Vtemp_req temp_req 0 pwl\((.*)\)$", text, re.M)
    if source is None:
        return None
    numbers = source.group(1).split()
    times = [float(time.rstrip("u")) for time in numbers[0::2]]
    levels = [float(level) for level in numbers[1::2]]
    rise = next(time for time, level in zip(times, levels) if level > VDD / 2)
    fall = next(time for time, level in zip(times, levels) if time > rise and level < VDD / 2)
    return rise, fall


def frame_of(time_us):
    """The frame that a time falls in."""
    return max(frame for frame in range(FRAMES + 2) if bench_trim.frame_start(frame) <= time_us)


class Transient:
    """Stand-in for ngspice that answers the transient deck's readings and marks.

    The sequencer runs the pair in the two frames after the frame in which the
    request rises, unless pair gives the frames. swap puts the lower tap first,
    and vref_v replaces the V_REF of the frames that it names.
    """

    def __init__(self, part, pair=None, swap=False, vref_v=None):
        self.part = part
        self.pair = pair
        self.swap = swap
        self.vref_v = vref_v or {}

    def __call__(self, text, name):
        loads = [1e3 * level for level in pwl_levels(text, "Iload")]
        gains = word(text, "Vg")
        codes = word(text, "Vk")
        edges = request_edges(text)
        pair = self.pair
        if pair is None:
            pair = () if edges is None else (frame_of(edges[0]) + 1, frame_of(edges[0]) + 2)
        upper = {frame: (index == 0) != self.swap for index, frame in enumerate(pair)}

        # Answer each echo in the deck's order
        lines = []
        for kind, frame in re.findall(r'^echo "(reading|mark) (\d+) ', text, re.M):
            frame = int(frame)
            if kind == "mark":
                tap = VDD if upper.get(frame) else 0.0
                lines.append(f"mark {frame} {VDD if frame in upper else 0.0} {tap}")
                continue
            if frame in upper:
                vmeas = SHARE * self.part.tap_v(upper[frame], CELSIUS)
            else:
                index = frame - 1
                vmeas = self.part.vmeas_v(gains[index], codes[index], loads[index], CELSIUS)
            lines.append(f"reading {frame} {self.vref_v.get(frame, VREF_V):.9f} {vmeas:.9f}")
        return lines


def run_bench(monkeypatch, capsys, transient=None, edit=None):
    """Run the bench, with edit applied to the transient's lines."""
    part = Part()
    operating_points = OperatingPoints(part, HEADER)
    transient = transient or Transient(part)
    decks = {}

    def answer(text, name):
        decks[name] = text
        if name != "temperature_frame":
            return operating_points(text, name)
        lines = transient(text, name)
        return edit(lines) if edit else lines
    monkeypatch.setattr(spice, "run", answer)
    status = bench_temperature_frame.command()
    out, err = capsys.readouterr()
    print(out)
    found = {}
    for line in out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and not line.startswith("["):
            found[name] = float(value)
    return status, found, out, err, decks


# Figures of a synthetic part

def test_pair_in_frames_4_and_5_gives_the_figures(bench_environment, monkeypatch, capsys):
    status, found, _, err, decks = run_bench(monkeypatch, capsys)
    assert status == 0, err

    # At 125 C the synthetic span grows by some 18 percent, so G 2 lies nearest 155 mV
    assert (found["gain"], found["code"]) == (2, 4)
    assert list(decks) == ["temperature_frame_gain", "temperature_frame_code",
                           "temperature_taps", "temperature_frame"]

    # The upper tap lies furthest from 0 V, so its share sets the tap error
    upper_v = Part().tap_v(True, CELSIUS)
    print(f"upper tap {upper_v:.5f} V at {CELSIUS:g} C")
    assert found["tap_error_mv"] == pytest.approx(1e3 * (1 - SHARE) * upper_v, abs=2e-4)
    assert found["difference_error_pct"] == pytest.approx(100 * (SHARE - 1), abs=2e-4)
    assert found["readings_invalid"] == 0
    assert found["reading_error_pct"] == pytest.approx(0.0, abs=2e-4)


def test_request_rises_in_frame_3_for_one_frame(bench_environment, monkeypatch, capsys):
    status, _, _, err, decks = run_bench(monkeypatch, capsys)
    assert status == 0, err
    text = decks["temperature_frame"]
    rise, fall = request_edges(text)
    assert frame_of(rise) == 3
    assert fall - rise == pytest.approx(bench_trim.FRAME_US, abs=0.01)
    assert "save v(vout) v(sc) v(temp_frame) v(temp_tap)" in text.splitlines()
    for frame in range(1, FRAMES + 1):
        assert (f"meas tran mark_{frame} find v(temp_frame) when v(sc)=0.5 rise={2 * frame}"
                in text.splitlines())
    assert pwl_levels(text, "Iload") == [0.5e-3, 9.5e-3, 5e-3, 5e-3, 5e-3, 5e-3, 0.5e-3, 9.5e-3]


# V_REF around the pair

def test_frame_after_the_pair_takes_the_reference_of_the_lower_tap(bench_environment,
                                                                    monkeypatch, capsys):
    # A V_REF 30 mV off in frame 5 fails frame 6, which reads its V_MEAS before its own V_REF
    transient = Transient(Part(), vref_v={5: VREF_V + 0.03})
    status, found, out, err, _ = run_bench(monkeypatch, capsys, transient)
    assert status == 0, err
    assert found["readings_invalid"] == 1
    assert "[measrail] frame 6, 5 mA: invalid" in out.splitlines()


@pytest.mark.parametrize("frame", [3, 4])
def test_frame_after_the_pair_ignores_the_reference_before_the_lower_tap(frame, bench_environment,
                                                                         monkeypatch, capsys):
    transient = Transient(Part(), vref_v={frame: VREF_V + 0.03})
    status, found, out, err, _ = run_bench(monkeypatch, capsys, transient)
    assert status == 0, err
    assert found["readings_invalid"] == (1 if frame == 3 else 0)
    assert found["reading_error_pct"] == pytest.approx(0.0, abs=2e-4)
    assert any(line.startswith("[measrail] frame 6, 5 mA: 5.0000 mA") for line in out.splitlines())


# Runs that the bench refuses

@pytest.mark.parametrize("pair, swap, message", [
    ((5, 6), False, "temperature frames [5, 6] with taps [True, False]"),
    ((3, 4), False, "temperature frames [3, 4] with taps [True, False]"),
    ((4,), False, "temperature frames [4] with taps [True]"),
    ((), False, "temperature frames [] with taps []"),
    (None, True, "temperature frames [4, 5] with taps [False, True]"),
])
def test_pair_out_of_place_fails(pair, swap, message, bench_environment, monkeypatch, capsys):
    status, found, _, err, _ = run_bench(monkeypatch, capsys, Transient(Part(), pair, swap))
    assert status == 1
    assert f"temperature_frame failed: {message}, expected (4, 5) upper then lower" in err
    assert "tap_error_mv" not in found


@pytest.mark.parametrize("edit, message", [
    (lambda lines: [line for line in lines if not line.startswith("mark 6 ")],
     "expected marks of frames 1 to 8, found [1, 2, 3, 4, 5, 7, 8]"),
    (lambda lines: [line.replace("mark 4 1.2", "mark 4 $&mark_4") for line in lines],
     "garbled mark line: mark 4 $&mark_4"),
    (lambda lines: [line for line in lines if not line.startswith("reading 5 ")],
     "temperature_frame: expected 8 readings, found 7"),
])
def test_missing_or_garbled_line_fails(edit, message, bench_environment, monkeypatch, capsys):
    status, _, _, err, _ = run_bench(monkeypatch, capsys, edit=edit)
    assert status == 1
    assert f"temperature_frame failed: {message}" in err
