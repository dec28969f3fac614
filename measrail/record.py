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
from measrail.trim import HIGH_MA, INVALID, LOW_MA, OUT_OF_RANGE, Line, Trim, TrimError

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


@dataclass(frozen=True)
class Change:
    time_ns: float
    current_ma: float
    rail_on: bool


@dataclass(frozen=True)
class Sample:
    """A frame's reading, with the true current and rail as its measurement hold opens."""
    frame: int
    true_ma: float
    rail_on: bool
    vref_v: float
    vmeas_v: float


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


def read_trim(path):
    """Trim result and tap line from a measrail_trim.svh, with the supplies its header names."""
    text = path.read_text()
    values = {}
    for name, number in re.findall(r"^\s*(\w+)\s*=\s*(\S+?);", text, re.M):
        try:
            values[name] = float(number)
        except ValueError:
            raise ModelError(f"{path.name}: {name} = '{number}' is not a number") from None
    for name in TRIM_ORDER:
        if name not in values:
            raise ModelError(f"{path.name} sets no {name}")
    supplies = re.search(r"VDDA ([0-9.]+) V, monitored rail ([0-9.]+) V", text)

    # The record only converts, so the search's span and window figures stay unknown
    trim = Trim(gain=int(values["gain"]), code=int(values["code"]),
                line=Line(values["slope_v_per_ma"], values["intercept_v"]),
                vref_v=values["vref_v"], span_mv=math.nan, low_v=math.nan, high_v=math.nan,
                room_v=math.nan)
    return trim, (float(supplies.group(1)), float(supplies.group(2))) if supplies else None


def samples(lines, frames):
    """Readings 'reading F TRUE_MA RAIL VREF VMEAS', one per frame in order."""
    rows = spice.values(lines, "reading")
    if len(rows) != frames:
        raise ModelError(f"expected {frames} readings, found {len(rows)}")
    found = []
    for frame, row in enumerate(rows, start=1):
        try:
            if len(row) != 5 or int(row[0]) != frame or row[2] not in ("0", "1"):
                raise ValueError
            values = [float(row[1]), float(row[3]), float(row[4])]
            if not all(math.isfinite(value) for value in values):
                raise ValueError
        except ValueError:
            raise ModelError(f"garbled reading: {' '.join(row)}") from None
        found.append(Sample(frame, values[0], row[2] == "1", values[1], values[2]))
    return found


@dataclass(frozen=True)
class Summary:
    readings: int
    valid: int
    mean_pct: float
    sigma_pct: float
    worst_pct: float
    worst_frame: int
    invalid_frames: list
    out_of_range_frames: list
    valid_with_rail_off: int
    errors_pct: list


def summarise(found, trim):
    """Convert every reading and compare each valid one with its true current.

    Errors are shares of the span, 9 mA.
    """
    errors = []
    invalid = []
    out_of_range = []
    valid_with_rail_off = 0
    previous_vref_v = None
    for sample in found:
        result = trim.convert(sample.vref_v, sample.vmeas_v, previous_vref_v)
        previous_vref_v = sample.vref_v
        if result.status == INVALID:
            invalid.append(sample.frame)
            continue
        if result.status == OUT_OF_RANGE:
            out_of_range.append(sample.frame)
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
                   invalid_frames=invalid, out_of_range_frames=out_of_range,
                   valid_with_rail_off=valid_with_rail_off,
                   errors_pct=values)


def stretches(frames):
    """Runs of consecutive frame numbers, as 'first-last' or 'first'."""
    runs = []
    for frame in frames:
        if runs and frame == runs[-1][1] + 1:
            runs[-1][1] = frame
        else:
            runs.append([frame, frame])
    return ", ".join(f"{a}-{b}" if a != b else f"{a}" for a, b in runs)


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
    spice.say(f"parameters from {include}, gain {trim.gain}, code {trim.code}, "
              f"VDDA {supplies[0]} V, rail {supplies[1]} V")

    # Write the record
    changes = record(options.seed, options.frames)
    path = folder / "record.txt"
    path.write_text(record_text(changes))
    spice.say(f"record of {options.frames} frames, seed {options.seed}, "
              f"{len(changes)} level changes")

    # Run the model with the sequencer
    program = compile_model(BENCH, include, folder / "record.vvp",
                            ["-P", f"measrail_record_tb.SEED={options.seed}"])
    program_args = [f"+record={path}", f"+frames={options.frames}",
                    f"+analog={supplies[0]}", f"+rail={supplies[1]}"]
    started = time.monotonic()
    lines = run_model(program, program_args, "record", timeout_s=7200)
    spice.say(f"Icarus took {time.monotonic() - started:.0f} s")

    # Convert and compare
    found = samples(lines, options.frames)
    summary = summarise(found, trim)
    expected = expected_invalid(found)
    unexpected = [frame for frame in summary.invalid_frames if frame not in expected]
    misflagged = [frame for frame in summary.out_of_range_frames if frame not in expected]

    # Keep each valid reading's error for the datasheet
    errors = folder / "errors.txt"
    errors.write_text("# reading error, share of span in percent, one valid reading a line\n"
                      + "".join(f"{value:.5f}\n" for value in summary.errors_pct))
    spice.say(f"errors of the valid readings in {errors}")
    off = [sample.frame for sample in found if not sample.rail_on]
    print("True current: the load current as the measurement hold opens (EN_MEAS falls)")
    print("Error: converted reading less true current, as a share of the 9 mA span")
    print(f"readings = {summary.readings}")
    print(f"valid = {summary.valid}")
    print(f"error_mean_pct = {summary.mean_pct:.4f}")
    print(f"error_sigma_pct = {summary.sigma_pct:.4f}")
    print(f"error_worst_pct = {summary.worst_pct:.4f} (frame {summary.worst_frame})")
    print(f"invalid = {len(summary.invalid_frames)} (frames {stretches(summary.invalid_frames)})")
    out_of_range = summary.out_of_range_frames
    print(f"out_of_range = {len(out_of_range)}"
          + (f" (frames {stretches(out_of_range)})" if out_of_range else ""))
    print(f"rail off in frames {stretches(off)}; the first frame has no V_REF before it")
    print(f"invalid_unexpected = {len(unexpected)}")
    print(f"out_of_range_unexpected = {len(misflagged)}")
    print(f"valid_with_rail_off = {summary.valid_with_rail_off}")
    return 1 if unexpected or misflagged or summary.valid_with_rail_off else 0


def command():
    return spice.exit_status(main, "record", TrimError, ModelError, OSError)


if __name__ == "__main__":
    sys.exit(command())
