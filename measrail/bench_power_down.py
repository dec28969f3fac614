"""Power-down and wake of the whole macro in transient."""

import math
import os
import sys
from pathlib import Path

from measrail import bench_trim_dc, spice
from measrail.bench_trim import CHANGE_US, FILES, FRAME_US, frame_start, tran
from measrail.trim import (CODES, GAINS, HIGH_MA, LOW_MA, MIDDLE_CODE, VALID, Line, Trim,
                           TrimError, choose_gain, trim_at_gain)

# Tick of the 16 MHz bench clock, in us
TICK_US = 0.0625

# PD enters at these ticks of a frame, in this order. Each entry lands after the
# readings that the case before it waits for.
ENTRY_TICKS = (3, 10, 16, 17, 0)

# PD is held 3 us in the first case, where the power-down currents are read over
# the last microsecond, and 0.5 us in the others
FIRST_HOLD_US = 3.0
HOLD_US = 0.5
CURRENT_WINDOW_US = 1.0

# PD falls 42.5 ns after a clock edge, as the fixture's RSTN does, so that its
# release passes the synchroniser at a known edge. Tick 0 of the first frame after
# wake then starts three edges later.
RELEASE_AFTER_EDGE_US = 0.0425
WAKE_TO_FRAME_US = 3 * TICK_US - RELEASE_AFTER_EDGE_US

# Frames after wake that each case watches. The reader drops the V_REF from
# before power-down in the marked first frame, so the first valid reading is
# expected in frame 2 after wake, whose V_REF comes at tick 2 of frame 3.
WATCHED_FRAMES = 3
REFERENCE_TICK = 2

# Preamble: frame 1 at LOW_MA, then HIGH_MA from frame 2, frame 3 the settled reading
STORED_FRAME = 1
SETTLED_FRAME = 3
FIRST_ENTRY_FRAME = 4

# The VDDA-off run holds the rail on and reads the taps over its last microsecond
OFF_STOP_US = 4.0


class PowerDownError(RuntimeError):
    """Waveforms that the bench cannot use."""


def release_time(after_us):
    """The first time after after_us that lies 42.5 ns after a clock edge."""
    edges = math.ceil((after_us - RELEASE_AFTER_EDGE_US) / TICK_US)
    return edges * TICK_US + RELEASE_AFTER_EDGE_US


def schedule():
    """(entry tick, PD rise, PD fall, first frame start after wake) of each case, in us."""
    cases = []
    frame_zero = frame_start(FIRST_ENTRY_FRAME)
    entry_frame = 0
    for number, tick in enumerate(ENTRY_TICKS):
        rise = frame_zero + entry_frame * FRAME_US + tick * TICK_US + CHANGE_US
        hold = FIRST_HOLD_US if number == 0 else HOLD_US
        fall = release_time(rise + hold)
        frame_zero = fall + WAKE_TO_FRAME_US
        cases.append((tick, rise, fall, frame_zero))

        # Enter the next case after frame 2's V_REF at tick 2 of frame 3
        next_tick = ENTRY_TICKS[number + 1] if number + 1 < len(ENTRY_TICKS) else None
        entry_frame = WATCHED_FRAMES + (next_tick is not None and next_tick <= REFERENCE_TICK)
    stop = frame_zero + WATCHED_FRAMES * FRAME_US + (REFERENCE_TICK + 1) * TICK_US
    return cases, stop


def pd_source(cases):
    points = ["0 0"]
    for _, rise, fall, _ in cases:
        points += [f"{rise:.4f}u 0", f"{rise + 0.001:.4f}u {{vdd}}",
                   f"{fall:.4f}u {{vdd}}", f"{fall + 0.001:.4f}u 0"]
    return "Vpd pd 0 pwl(" + " ".join(points) + ")"


def load_source():
    change = frame_start(STORED_FRAME + 1) + CHANGE_US
    return (f"Iload load 0 pwl(0 {LOW_MA}m {change - 0.001:.4f}u {LOW_MA}m "
            f"{change:.4f}u {HIGH_MA}m)")


def controls(vdd, gain, code):
    lines = [f"Vk{bit} k{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(3)]
    lines += [f"Vg{bit} g{bit} 0 {vdd if gain >> bit & 1 else 0}" for bit in range(3)]
    return lines


def trimmed_codes(vdd, corner):
    """G and K of the product trim on operating points, so that V_MEAS stays in range."""
    spice.say(f"gain search at {corner}, code {MIDDLE_CODE}")
    groups = [(gain, current, [MIDDLE_CODE]) for current in (LOW_MA, HIGH_MA) for gain in GAINS]
    gain = choose_gain(bench_trim_dc.simulate(groups, vdd, "power_down_gain"))
    spice.say(f"code search at gain {gain}")
    groups = [(gain, current, list(CODES)) for current in (LOW_MA, HIGH_MA)]
    result = trim_at_gain(bench_trim_dc.simulate(groups, vdd, "power_down_code"), gain)
    spice.say(f"chose gain {gain} and code {result.code}")
    return gain, result.code


WAVES = ("v(vout)", "v(sc)", "v(wake_frame)", "v(xfixture.sel_meas)", "v(pd)")


def wake_deck(vdd, codes, cases, stop):
    """Deck body of the power-down cases, which writes the waves for the readings."""
    first_fall = cases[0][2]
    start = first_fall - CURRENT_WINDOW_US
    lines = [load_source(), *controls(vdd, *codes), "Vtemp_req temp_req 0 0", pd_source(cases),
             "Xfixture load vout sc k2 k1 k0 g2 g1 g0 temp_req temp_frame temp_tap pd wake_frame"
             " fixture",
             ".control", "set num_threads=1",
             "save " + " ".join(WAVES) + " i(v.xfixture.vanalog) i(v.xfixture.vtap_hi)"
             " i(v.xfixture.vtap_lo)",
             tran(stop)]

    # Average the currents over the last microsecond of the first power-down
    for name, vector in (("vdda", "i(v.xfixture.vanalog)"), ("tap_hi", "i(v.xfixture.vtap_hi)"),
                         ("tap_lo", "i(v.xfixture.vtap_lo)")):
        lines.append(f"let pd_{name} = 1")
        lines.append(f"meas tran pd_{name} avg {vector} from={start:.4f}u to={first_fall:.4f}u")
        lines.append(f"if abs(pd_{name}) < 1")
        lines.append(f"  let pd_{name}_ua = pd_{name} * 1e6")
        lines.append(f'  echo "current pd {name} $&pd_{name}_ua"')
        lines.append("end")
    lines.append("set wr_singlescale")
    lines.append("wrdata power_down_waves.txt " + " ".join(WAVES))
    lines.append(".endc")
    return "\n".join(lines)


def off_deck(vdd, codes):
    """Deck body with VDDA and the logic supply off and the rail on."""
    start = OFF_STOP_US - CURRENT_WINDOW_US
    lines = [f"Iload load 0 {LOW_MA}m", *controls(vdd, *codes), "Vtemp_req temp_req 0 0", "Vpd pd 0 0",
             "Xfixture load vout sc k2 k1 k0 g2 g1 g0 temp_req temp_frame temp_tap pd wake_frame"
             " fixture",
             ".control", "set num_threads=1",
             "alter @v.xfixture.vanalog[pwl] = [ 0 0 1u 0 ]",
             "alter @v.xfixture.vdigital[pwl] = [ 0 0 1u 0 ]",
             "save i(v.xfixture.vtap_hi) i(v.xfixture.vtap_lo)",
             tran(OFF_STOP_US)]
    for name, vector in (("tap_hi", "i(v.xfixture.vtap_hi)"), ("tap_lo", "i(v.xfixture.vtap_lo)")):
        lines.append(f"let off_{name} = 1")
        lines.append(f"meas tran off_{name} avg {vector} from={start:.4f}u to={OFF_STOP_US:.4f}u")
        lines.append(f"if abs(off_{name}) < 1")
        lines.append(f"  let off_{name}_ua = off_{name} * 1e6")
        lines.append(f'  echo "current off {name} $&off_{name}_ua"')
        lines.append("end")
    lines.append(".endc")
    return "\n".join(lines)


def currents(lines, state, names):
    found = {}
    for row in spice.values(lines, "current"):
        if len(row) != 3 or row[0] != state:
            continue
        try:
            value = float(row[2])
        except ValueError:
            raise PowerDownError(f"garbled current line: current {' '.join(row)}") from None
        if not math.isfinite(value):
            raise PowerDownError(f"{state} current of {row[1]} is {value}")
        found[row[1]] = value
    for name in names:
        if name not in found:
            raise PowerDownError(f"no {state} current of {name}")
    return found


def read_waves(path):
    """Rows of the wave file: time, then one column per entry of WAVES."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise PowerDownError(f"{path}: garbled line {number}") from None
        if len(values) != len(WAVES) + 1:
            raise PowerDownError(f"{path}: line {number} has {len(values)} columns")
        rows.append(values)
    if len(rows) < 2:
        raise PowerDownError(f"{path}: no waves")
    return rows


def rising(rows, column, level):
    """Times at which a column crosses level upwards, interpolated."""
    times = []
    for before, after in zip(rows, rows[1:]):
        if before[column] < level <= after[column]:
            share = (level - before[column]) / (after[column] - before[column])
            times.append(before[0] + share * (after[0] - before[0]))
    return times


def sample(rows, column, time_s):
    """A column's value at time_s, interpolated."""
    for before, after in zip(rows, rows[1:]):
        if before[0] <= time_s <= after[0]:
            if after[0] == before[0]:
                return after[column]
            share = (time_s - before[0]) / (after[0] - before[0])
            return before[column] + share * (after[column] - before[column])
    raise PowerDownError(f"no wave at {time_s * 1e6:.4f} us")


def conversions(rows, vdd):
    """(time in us, 'ref' or 'meas', VOUT, wake mark) at every rising SC edge."""
    half = 0.5 * vdd
    found = []
    for edge in rising(rows, 2, half):
        vout = sample(rows, 1, edge)
        select = sample(rows, 4, edge) > half
        mark = sample(rows, 3, edge) > half
        found.append((edge * 1e6, "meas" if select else "ref", vout, mark))
    return found


def frames_of(found):
    """Readings (V_MEAS time, V_REF before, V_MEAS, V_REF after, marked, V_REF time).

    A frame converts its V_REF at tick 2 and its V_MEAS at tick 18, and its
    reading takes the V_REF of tick 2 of the next frame. A V_MEAS whose next V_REF
    comes only after a power-down has no reading, because the wake mark of the
    frame after it tells the reader to start again.
    """
    readings = []
    for index, (time_us, kind, vout, mark) in enumerate(found):
        if kind != "meas":
            continue
        before = found[index - 1] if index > 0 else None
        after = found[index + 1] if index + 1 < len(found) else None
        if before is None or before[1] != "ref" or time_us - before[0] > FRAME_US:
            raise PowerDownError(f"V_MEAS at {time_us:.3f} us has no V_REF of its own frame")
        if after is None or after[1] != "ref" or after[0] - time_us > FRAME_US:
            spice.say(f"V_MEAS at {time_us:.3f} us is split from its V_REF by a power-down")
            continue
        readings.append((time_us, before[2], vout, after[2], mark, after[0]))
    return readings


def check_entry(rows, tick, rise_us, vdd):
    """Fail unless PD rose in the tick that the case names."""
    before = [row for row in rows if row[0] * 1e6 <= rise_us]
    edges = [time * 1e6 for time in rising(before, 4, 0.5 * vdd)]
    if not edges:
        raise PowerDownError(f"no SEL_MEAS edge before PD at {rise_us:.3f} us")
    found = (16 + math.floor((rise_us - edges[-1]) / TICK_US)) % 32
    if found != tick:
        raise PowerDownError(f"PD at {rise_us:.3f} us rose in tick {found}, not {tick}")


def main():
    vdd = float(spice.environment("SIGNOFF_VDD"))
    corner = spice.environment("SIGNOFF_CORNER")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    cases, stop = schedule()
    codes = trimmed_codes(vdd, corner)
    print(f"gain = {codes[0]}")
    print(f"code = {codes[1]}")

    # Run the power-down cases
    spice.say(f"power-down at {corner}: PD at ticks {', '.join(map(str, ENTRY_TICKS))}, "
              f"{stop:.1f} us")
    text = spice.deck("power_down transient", wake_deck(vdd, codes, cases, stop), FILES)
    lines = spice.run(text, "power_down")
    down = currents(lines, "pd", ("vdda", "tap_hi", "tap_lo"))
    rows = read_waves(folder / "power_down_waves.txt")
    found = conversions(rows, vdd)
    readings = frames_of(found)

    # Take the stored V_REF, the line and the settled reading from the preamble
    preamble = [reading for reading in readings if reading[0] < cases[0][1]]
    if len(preamble) < SETTLED_FRAME:
        raise PowerDownError(f"preamble gave {len(preamble)} readings, not {SETTLED_FRAME}")
    stored = preamble[STORED_FRAME - 1]
    settled = preamble[SETTLED_FRAME - 1]
    stored_vref_v = stored[3]
    low_v = stored[2] - stored[3]
    settled_v = settled[2] - settled[3]
    span_v = settled_v - low_v
    if not span_v > 0:
        raise PowerDownError(f"span of {span_v * 1e3:.2f} mV")
    spice.say(f"stored V_REF {stored_vref_v:.4f} V, span {span_v * 1e3:.2f} mV, settled "
              f"difference {settled_v * 1e3:.2f} mV at {HIGH_MA} mA")
    print(f"span_mv = {span_v * 1e3:.6g}")

    # Trim the line through the two preamble readings, as the product trim fits its ends
    slope = span_v / (HIGH_MA - LOW_MA)
    line = Line(slope, low_v - slope * LOW_MA)
    values = [stored[2], settled[2]]
    trim = Trim(*codes, line, stored_vref_v, span_v * 1e3, min(values), max(values),
                min(min(values) - 0.1, 0.3 - max(values)))

    # Read each case after its wake
    worst_frames = 0
    worst_error = 0.0
    for number, (tick, rise, fall, _) in enumerate(cases):
        check_entry(rows, tick, rise, vdd)
        end = cases[number + 1][1] if number + 1 < len(cases) else stop
        inside = [reading for reading in readings if rise < reading[0] < end]
        if any(rise < conversion[0] < fall for conversion in found):
            raise PowerDownError(f"PD at tick {tick}: an SC came while PD was high")
        first = None
        for time_us, vref_before, vmeas_v, vref_after, mark, done_us in inside:
            valid = trim.convert(vref_after, vmeas_v, vref_before, wake=mark).status == VALID
            error_pct = 100 * abs((vmeas_v - vref_after) - settled_v) / span_v
            spice.say(f"PD at tick {tick}: reading at {time_us:.3f} us, V_REF {vref_after:.4f} V, "
                      f"V_MEAS {vmeas_v:.4f} V, {'marked, ' if mark else ''}"
                      f"{'valid' if valid else 'invalid'}, {error_pct:.3f} % from settled")
            if valid:
                worst_error = max(worst_error, error_pct)
                if first is None:
                    first = math.ceil((done_us - fall) / FRAME_US)
        if first is None:
            raise PowerDownError(f"PD at tick {tick}: no valid reading in the {WATCHED_FRAMES} "
                                 "frames watched after wake")
        spice.say(f"PD at tick {tick}: first valid reading {first} frames after wake")
        print(f"tick_{tick}_wake_frames = {first}")
        worst_frames = max(worst_frames, first)

    # Run with VDDA off and the rail on
    spice.say("VDDA and the logic supply off, rail on")
    text = spice.deck("power_down VDDA off", off_deck(vdd, codes), FILES)
    off = currents(spice.run(text, "power_down_off"), "off", ("tap_hi", "tap_lo"))

    for name in ("tap_hi", "tap_lo"):
        print(f"pd_{name}_ua = {abs(down[name]):.6g}")
        print(f"off_{name}_ua = {abs(off[name]):.6g}")
    print(f"pd_vdda_ua = {abs(down['vdda']):.6g}")
    print(f"pd_tap_ua = {max(abs(down['tap_hi']), abs(down['tap_lo'])):.6g}")
    print(f"pd_tap_off_ua = {max(abs(off['tap_hi']), abs(off['tap_lo'])):.6g}")
    print(f"wake_frames = {worst_frames}")
    print(f"wake_error_pct = {worst_error:.6g}")
    return 0


def command():
    return spice.exit_status(main, "power_down", PowerDownError, TrimError)


if __name__ == "__main__":
    sys.exit(command())
