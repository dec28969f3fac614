"""Real-number model over a long processor-current record."""

import argparse
import math
import random
import re
import statistics
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from measrail import spice
from measrail.bench_model import TRIM, TRIM_ORDER, ModelError, compile_model, run_model
from measrail.temperature import (TEMPERATURE, TEMPERATURE_INVALID, TEMPERATURE_MISSING,
                                  TEMPERATURE_STALE, Frame, TemperatureConversion,
                                  load_coefficients)
from measrail.trim import (HIGH_MA, INVALID, LOW_MA, OUT_OF_RANGE, VALID, Line, TemperaturePoint,
                           Trim, TrimError)

BENCH = spice.ROOT / "rtl/bench/measrail_record_tb.sv"
FRAME_NS = 2000.0
EDGE_NS = 1.0

# Record shape, in us and mA
IDLE_US = 60.0
BURST_US = 30.0
SHORTEST_US = 2.0
IDLE_MA = (LOW_MA, 1.5)
BURST_MA = (3.0, HIGH_MA)
BURST_STEP_US = (1.0, 8.0)

# The rail goes off once, 40 percent into the record, for ten frames
RAIL_OFF_SHARE = 0.4
RAIL_OFF_FRAMES = 10

# The first level change waits for the sequencer to leave reset
FIRST_CHANGE_NS = 5000.0

# Die temperature: 27 C up to 125 C, down to -40 C and back to 27 C, each
# corner at a share of the record, in steps every 32 frames
RAMP = ((0.0, 27.0), (0.3, 125.0), (0.8, -40.0), (1.0, 27.0))
RAMP_STEP_FRAMES = 32
RAMP_OFFSET_NS = 100.0

# A temperature pair is requested every 64 frames, the fastest that the sequencer allows
REQUEST_FRAMES = 64

# Results of a current reading, in the order that the summary counts them
STATUSES = (VALID, INVALID, OUT_OF_RANGE, TEMPERATURE_INVALID, TEMPERATURE_MISSING,
            TEMPERATURE_STALE, TEMPERATURE)


@dataclass(frozen=True)
class Change:
    time_ns: float
    current_ma: float
    rail_on: bool


@dataclass(frozen=True)
class Sample:
    """A frame's reading, with the true current, rail and die temperature as its hold opens.

    In a temperature frame the V_MEAS slot holds a tap, and the true current and
    rail are those of the frame before.
    """
    frame: int
    true_ma: float
    rail_on: bool
    vref_v: float
    vmeas_v: float
    temp_frame: bool = False
    temp_tap: int = 0
    true_c: float = 27.0


def edge(changes, time_ns, current_ma, rail_on):
    """A 1 ns edge from the last level to a new one, in two steps."""
    last = changes[-1].current_ma
    changes.append(Change(time_ns + EDGE_NS / 2, (last + current_ma) / 2, rail_on))
    changes.append(Change(time_ns + EDGE_NS, current_ma, rail_on))


def record(seed, frames):
    """Load current of idle stretches and bursts, with one stretch of the rail off."""
    generator = random.Random(seed)
    end_ns = (frames + 4) * FRAME_NS
    off_start_ns = round(RAIL_OFF_SHARE * end_ns / FRAME_NS) * FRAME_NS + FRAME_NS / 4
    off_end_ns = off_start_ns + RAIL_OFF_FRAMES * FRAME_NS
    changes = [Change(0.0, generator.uniform(*IDLE_MA), True)]
    now = FIRST_CHANGE_NS
    bursting = False
    rail_done = False
    while now < end_ns:
        # Take the rail off once, with the load, and bring it back idle
        if not rail_done and now >= off_start_ns:
            edge(changes, off_start_ns, 0.0, False)
            edge(changes, off_end_ns, generator.uniform(*IDLE_MA), True)
            now = off_end_ns + 1e3 * SHORTEST_US
            bursting = False
            rail_done = True
            continue

        # Alternate idle stretches and bursts of random length
        length_us = max(SHORTEST_US, generator.expovariate(1 / (BURST_US if bursting else IDLE_US)))
        stop = min(now + 1e3 * length_us, end_ns)
        if not rail_done:
            stop = min(stop, off_start_ns)
        if bursting:
            while now < stop:
                edge(changes, now, generator.uniform(*BURST_MA), True)
                now += 1e3 * generator.uniform(*BURST_STEP_US)
        else:
            edge(changes, now, generator.uniform(*IDLE_MA), True)
            now = stop
        bursting = not bursting
    return changes


def record_text(changes):
    return "".join(f"{c.time_ns:.3f} {c.current_ma:.6f} {int(c.rail_on)}\n" for c in changes)


def ramp_celsius(share):
    """Die temperature at a share of the record, straight between the corners of RAMP."""
    for (start, low), (end, high) in zip(RAMP, RAMP[1:]):
        if share <= end:
            return low + (high - low) * (share - start) / (end - start)
    return RAMP[-1][1]


def ramp(frames):
    """Steps '(time_ns, celsius)' of the die temperature over a record of frames."""
    steps = []
    for frame in range(0, frames + 4, RAMP_STEP_FRAMES):
        steps.append((frame * FRAME_NS + RAMP_OFFSET_NS, ramp_celsius(frame / frames)))
    return steps


def ramp_text(steps):
    return "".join(f"{time_ns:.3f} {celsius:.4f}\n" for time_ns, celsius in steps)


def read_trim(path):
    """Trim result, temperature point and tap line from a measrail_trim.svh, with the supplies its header names.

    An element of an array counts under its name with its index, as 'name[0]'.
    """
    text = path.read_text()
    values = {}
    for name, index, number in re.findall(r"^\s*(\w+)((?:\[\d+\])*)\s*=\s*(\S+?);", text, re.M):
        try:
            values[name + index] = float(number)
        except ValueError:
            raise ModelError(f"{path.name}: {name}{index} = '{number}' is not a number") from None
    for name in TRIM_ORDER:
        if name not in values and f"{name}[0]" not in values:
            raise ModelError(f"{path.name} sets no {name}")
    supplies = re.search(r"VDDA ([0-9.]+) V, monitored rail ([0-9.]+) V", text)

    # Take the temperature point as the model trim read it
    try:
        point = TemperaturePoint(values["temperature_difference_v"],
                                 count=int(values["temperature_count"]), source="model")
    except TrimError as refusal:
        raise ModelError(f"{path.name}: {refusal}") from None

    # The record only converts, so the search's span and window figures stay unknown
    trim = Trim(gain=int(values["gain"]), code=int(values["code"]),
                line=Line(values["slope_v_per_ma"], values["intercept_v"]),
                vref_v=values["vref_v"], span_mv=math.nan, low_v=math.nan, high_v=math.nan,
                room_v=math.nan, temperature=point)
    return trim, (float(supplies.group(1)), float(supplies.group(2))) if supplies else None


def samples(lines, frames):
    """Readings 'reading F TRUE_MA RAIL VREF VMEAS TEMP_FRAME TEMP_TAP TRUE_C', one per frame in order."""
    rows = spice.values(lines, "reading")
    if len(rows) != frames:
        raise ModelError(f"expected {frames} readings, found {len(rows)}")
    found = []
    for frame, row in enumerate(rows, start=1):
        try:
            if (len(row) != 8 or int(row[0]) != frame
                    or any(row[index] not in ("0", "1") for index in (2, 5, 6))):
                raise ValueError
            values = [float(row[index]) for index in (1, 3, 4, 7)]
            if not all(math.isfinite(value) for value in values):
                raise ValueError
        except ValueError:
            raise ModelError(f"garbled reading: {' '.join(row)}") from None
        found.append(Sample(frame, values[0], row[2] == "1", values[1], values[2],
                            temp_frame=row[5] == "1", temp_tap=int(row[6]), true_c=values[3]))
    return found


@dataclass(frozen=True)
class Summary:
    """Corrected readings against the true current and measured against true die temperatures.

    statuses maps each result of STATUSES to its frames. Errors are shares of
    the 9 mA span, and uncorrected errors those of the 27 C line alone.
    """
    readings: int
    valid: int
    mean_pct: float
    sigma_pct: float
    worst_pct: float
    worst_frame: int
    statuses: dict
    valid_with_rail_off: int
    errors_pct: list
    temperature_errors_c: list
    uncorrected_errors_pct: list

    @property
    def invalid_frames(self):
        return self.statuses[INVALID]

    @property
    def out_of_range_frames(self):
        return self.statuses[OUT_OF_RANGE]


def summarise(found, trim, coefficients):
    """Convert every frame with the temperature correction and compare with the truth.

    Each valid reading is compared with its true current, and each pair's
    temperature with the die's as the lower tap's hold opens. Frames that are
    no temperature frame are also read through the 27 C line alone.
    """
    conversion = TemperatureConversion(trim, coefficients)
    statuses = {status: [] for status in STATUSES}
    errors = []
    temperature_errors = []
    uncorrected = []
    valid_with_rail_off = 0
    previous_vref_v = None
    for sample in found:
        result = conversion.convert(Frame(sample.vref_v, sample.vmeas_v, sample.temp_frame,
                                          sample.temp_tap))
        statuses[result.status].append(sample.frame)

        # Compare a pair's temperature with the die
        if sample.temp_frame:
            if result.temperature_c is not None:
                temperature_errors.append(result.temperature_c - sample.true_c)
            previous_vref_v = sample.vref_v
            continue

        # Read through the 27 C line alone for comparison
        alone = trim.convert(sample.vref_v, sample.vmeas_v, previous_vref_v)
        previous_vref_v = sample.vref_v
        if alone.valid and sample.rail_on:
            uncorrected.append(100 * (alone.current_ma - sample.true_ma) / (HIGH_MA - LOW_MA))

        if result.status != VALID:
            continue
        if not sample.rail_on:
            valid_with_rail_off += 1
        error_ma = result.current_ma - sample.true_ma
        errors.append((100 * error_ma / (HIGH_MA - LOW_MA), sample.frame))
    if len(errors) < 2:
        raise ModelError(f"only {len(errors)} valid readings")
    values = [error for error, _ in errors]
    worst, worst_frame = max(errors, key=lambda item: abs(item[0]))
    return Summary(readings=len(found), valid=len(errors), mean_pct=statistics.fmean(values),
                   sigma_pct=statistics.pstdev(values), worst_pct=worst, worst_frame=worst_frame,
                   statuses=statuses, valid_with_rail_off=valid_with_rail_off,
                   errors_pct=values, temperature_errors_c=temperature_errors,
                   uncorrected_errors_pct=uncorrected)


def stretches(frames):
    """Runs of consecutive frame numbers, as 'first-last' or 'first'."""
    runs = []
    for frame in frames:
        if runs and frame == runs[-1][1] + 1:
            runs[-1][1] = frame
        else:
            runs.append([frame, frame])
    return ", ".join(f"{a}-{b}" if a != b else f"{a}" for a, b in runs)


def expected_missing(found):
    """Frames that may lack a temperature: those before the first pair's lower tap."""
    for sample in found:
        if sample.temp_frame and sample.temp_tap == 0:
            return set(range(1, sample.frame))
    return {sample.frame for sample in found}


def expected_invalid(found):
    """Frames that may be flagged: the first, and those within one frame of the rail being off.

    The frame before the stretch may have sampled its V_REF after the rail went
    off, and the frame after it still takes the last V_REF of the stretch.
    """
    expected = {1}
    for sample in found:
        if not sample.rail_on:
            expected |= {sample.frame - 1, sample.frame, sample.frame + 1}
    return expected


def spread(values):
    """Mean, sigma and worst of some errors, the worst with its sign."""
    return statistics.fmean(values), statistics.pstdev(values), max(values, key=abs)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", default="rtl/bench/typical", type=Path,
                        help="folder of measrail_parameters.svh and measrail_trim.svh")
    parser.add_argument("--frames", type=int, default=100_000)
    parser.add_argument("--seed", type=int, default=7)
    parser.add_argument("--folder", default=spice.ROOT / "build/record", type=Path)
    options = parser.parse_args(arguments)

    folder = options.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    include = options.parameters.resolve()
    trim, supplies = read_trim(include / TRIM)
    if supplies is None:
        raise ModelError(f"{TRIM} names no supplies in its header")
    coefficients = load_coefficients()
    spice.say(f"parameters from {include}, gain {trim.gain}, code {trim.code}, "
              f"VDDA {supplies[0]} V, rail {supplies[1]} V, "
              f"D27 {trim.temperature.difference_v * 1e3:.4f} mV")
    spice.say(f"temperature coefficients fitted on {', '.join(coefficients.corners)}")

    # Write the record and the die temperature
    changes = record(options.seed, options.frames)
    path = folder / "record.txt"
    path.write_text(record_text(changes))
    steps = ramp(options.frames)
    temperature_path = folder / "temperature.txt"
    temperature_path.write_text(ramp_text(steps))
    corners = ", ".join(f"{celsius:g}" for _, celsius in RAMP)
    spice.say(f"record of {options.frames} frames, seed {options.seed}, "
              f"{len(changes)} level changes, die through {corners} C in {len(steps)} steps, "
              f"a temperature request every {REQUEST_FRAMES} frames")

    # Run the model with the sequencer
    program = compile_model(BENCH, include, folder / "record.vvp",
                            ["-P", f"measrail_record_tb.SEED={options.seed}"])
    program_args = [f"+record={path}", f"+frames={options.frames}",
                    f"+analog={supplies[0]}", f"+rail={supplies[1]}",
                    f"+temperature={temperature_path}", f"+request_frames={REQUEST_FRAMES}"]
    started = time.monotonic()
    lines = run_model(program, program_args, "record", timeout_s=7200)
    spice.say(f"Icarus took {time.monotonic() - started:.0f} s")

    # Convert and compare
    found = samples(lines, options.frames)
    summary = summarise(found, trim, coefficients)
    expected = expected_invalid(found)
    unexpected = [frame for frame in summary.invalid_frames if frame not in expected]
    misflagged = [frame for frame in summary.out_of_range_frames if frame not in expected]
    missing = [frame for frame in summary.statuses[TEMPERATURE_MISSING]
               if frame not in expected_missing(found)]
    garbled = summary.statuses[TEMPERATURE_INVALID] + summary.statuses[TEMPERATURE_STALE]
    if not summary.temperature_errors_c:
        raise ModelError("no temperature pair converted")

    # Keep each valid reading's error for the datasheet
    errors = folder / "errors.txt"
    errors.write_text("# corrected reading error, share of span in percent, one valid reading "
                      "a line\n" + "".join(f"{value:.5f}\n" for value in summary.errors_pct))
    spice.say(f"errors of the valid readings in {errors}")
    off = [sample.frame for sample in found if not sample.rail_on and not sample.temp_frame]
    mean_c, sigma_c, worst_c = spread(summary.temperature_errors_c)
    mean_raw, sigma_raw, worst_raw = spread(summary.uncorrected_errors_pct)
    print("True current: the load current as the measurement hold opens (EN_MEAS falls)")
    print("True temperature: the die temperature as the lower tap's hold opens (EN_TEMP falls)")
    print("Error: corrected reading less true current, as a share of the 9 mA span")
    print(f"readings = {summary.readings}")
    print(f"valid = {summary.valid}")
    print(f"error_mean_pct = {summary.mean_pct:.4f}")
    print(f"error_sigma_pct = {summary.sigma_pct:.4f}")
    print(f"error_worst_pct = {summary.worst_pct:.4f} (frame {summary.worst_frame})")
    print(f"temperature_pairs = {len(summary.temperature_errors_c)}")
    print(f"temperature_error_mean_c = {mean_c:.4f}")
    print(f"temperature_error_sigma_c = {sigma_c:.4f}")
    print(f"temperature_error_worst_c = {worst_c:.4f}")
    print(f"uncorrected_error_mean_pct = {mean_raw:.4f}")
    print(f"uncorrected_error_worst_pct = {worst_raw:.4f}")
    for status in STATUSES:
        frames = summary.statuses[status]
        listed = frames and status not in (VALID, TEMPERATURE)
        shown = f" (frames {stretches(frames)})" if listed else ""
        print(f"{status} = {len(frames)}{shown}")
    print(f"rail off in frames {stretches(off)}; the first frame has no V_REF before it")
    print(f"invalid_unexpected = {len(unexpected)}")
    print(f"out_of_range_unexpected = {len(misflagged)}")
    print(f"temperature_missing_unexpected = {len(missing)}")
    print(f"temperature_garbled_or_stale = {len(garbled)}")
    print(f"valid_with_rail_off = {summary.valid_with_rail_off}")
    failed = unexpected or misflagged or missing or garbled or summary.valid_with_rail_off
    return 1 if failed else 0


def command():
    return spice.exit_status(main, "record", TrimError, ModelError, OSError)


if __name__ == "__main__":
    sys.exit(command())
