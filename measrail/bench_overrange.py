"""Over-range readings of the whole macro in transient."""

import statistics
import sys
from dataclasses import dataclass

from measrail import bench_linear, bench_trim, spice
from measrail.trim import (HIGH_MA, LOW_MA, OUT_OF_RANGE, RANGE_HIGH_MA, RANGE_LOW_MA, VALID, Trim,
                           TrimError, fit, held_values, room, span_mv)

# Loads of the two trim frames, then of the converted frames, in mA
TRIM_MA = (LOW_MA, HIGH_MA)
CONVERTED_MA = (LOW_MA, HIGH_MA, 12.0, 20.0, 30.0, 5.0, 5.0)


@dataclass(frozen=True)
class Frame:
    """One converted frame, with what the trimmed line reads whatever its status."""
    number: int
    load_ma: float
    vref_v: float
    vmeas_v: float
    line_ma: float
    status: str
    current_ma: float | None

    @property
    def over_range(self):
        return not RANGE_LOW_MA <= self.load_ma <= RANGE_HIGH_MA


def transient_trim(readings, gain, code):
    """The product trim's line and stored V_REF from transient frames at the chosen codes.

    readings holds one frame at 0.5 mA and one at 9.5 mA. The codes come from
    the operating-point trim, so the searches are not repeated in transient.
    """
    line = fit(readings, gain, code)
    ends = [r for r in readings if (r.gain, r.code) == (gain, code) and r.current_ma in TRIM_MA]
    values = held_values(readings, gain, code)
    return Trim(gain=gain, code=code, line=line,
                vref_v=statistics.fmean(r.vref_v for r in ends),
                span_mv=span_mv(readings, gain, code),
                low_v=min(values), high_v=max(values), room_v=room(readings, gain, code))


def convert_frames(result, readings, first):
    """Convert readings[first:] in order, each with the V_REF of the frame before it."""
    if first < 1:
        raise TrimError("the first converted frame needs a frame before it")
    frames = []
    for index in range(first, len(readings)):
        reading = readings[index]
        converted = result.convert(reading.vref_v, reading.vmeas_v, readings[index - 1].vref_v)
        frames.append(Frame(index + 1, reading.current_ma, reading.vref_v, reading.vmeas_v,
                            result.line.current(reading.difference_v), converted.status,
                            converted.current_ma))
    return frames


def summary(frames):
    """Counts of the flags, and the largest error of a valid in-range frame in percent of span."""
    over = [frame for frame in frames if frame.over_range]
    inside = [frame for frame in frames if not frame.over_range]
    if not over or not inside:
        raise TrimError("the run needs frames both inside and above the range")

    # Take the first frame after the last over-range frame as the recovery
    last_over = max(frame.number for frame in over)
    after = [frame for frame in frames if frame.number > last_over]
    if not after:
        raise TrimError("no frame follows the last over-range frame")

    errors = [100 * abs(frame.current_ma - frame.load_ma) / (HIGH_MA - LOW_MA)
              for frame in inside if frame.status == VALID]
    return {"over_range_frames": len(over),
            "over_range_not_flagged": sum(frame.status != OUT_OF_RANGE for frame in over),
            "over_range_converted": sum(frame.status == VALID for frame in over),
            "in_range_frames": len(inside),
            "in_range_valid": sum(frame.status == VALID for frame in inside),
            "recovery_valid": int(after[0].status == VALID),
            "largest_error_pct": max(errors) if errors else float("nan")}


def report(result, trim_readings, frames):
    """Print the trim, every frame and the counts for signoff."""
    for number, reading in enumerate(trim_readings, start=1):
        spice.say(f"trim frame {number}, {reading.current_ma:g} mA: V_REF {reading.vref_v:.4f} V, "
                  f"V_MEAS {reading.vmeas_v:.4f} V")
    print(f"gain = {result.gain}")
    print(f"code = {result.code}")
    print(f"stored_vref_v = {result.vref_v:.6g}")
    print(f"slope_mv_per_ma = {1e3 * result.line.slope_v_per_ma:.5g}")
    print(f"intercept_v = {result.line.intercept_v:.6g}")
    print(f"span_mv = {result.span_mv:.3f}")

    for frame in frames:
        current = "no current" if frame.current_ma is None else f"{frame.current_ma:.3f} mA"
        spice.say(f"frame {frame.number}, {frame.load_ma:g} mA: V_REF {frame.vref_v:.4f} V, "
                  f"V_MEAS {frame.vmeas_v:.4f} V, the line reads {frame.line_ma:.3f} mA, "
                  f"{frame.status}, {current}")
        name = f"frame_{frame.number}"
        print(f"{name}_load_ma = {frame.load_ma:g}")
        print(f"{name}_vref_v = {frame.vref_v:.6g}")
        print(f"{name}_vmeas_v = {frame.vmeas_v:.6g}")
        print(f"{name}_line_ma = {frame.line_ma:.5g}")
        print(f"{name}_valid = {int(frame.status == VALID)}")
        print(f"{name}_out_of_range = {int(frame.status == OUT_OF_RANGE)}")
        if frame.current_ma is not None:
            print(f"{name}_current_ma = {frame.current_ma:.5g}")

    for name, value in summary(frames).items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


def main():
    vdd = float(spice.environment("SIGNOFF_VDD"))
    corner = spice.environment("SIGNOFF_CORNER")

    # Choose the codes on operating points
    chosen = bench_linear.trimmed(vdd, corner, "overrange")
    gain, code = chosen.gain, chosen.code
    spice.say(f"chose gain {gain} and code {code} on operating points")

    # Read the trim frames and the converted frames in one transient
    loads = TRIM_MA + CONVERTED_MA
    spice.say(f"transient at gain {gain} and code {code}, loads "
              + ", ".join(f"{load:g}" for load in loads) + " mA")
    readings = bench_trim.simulate([(gain, code, load) for load in loads], vdd, "overrange")

    # Fit the line on the trim frames and convert the rest
    trim_readings = readings[:len(TRIM_MA)]
    result = transient_trim(trim_readings, gain, code)
    spice.say(f"line {1e3 * result.line.slope_v_per_ma:.3f} mV/mA, "
              f"stored V_REF {result.vref_v:.4f} V")
    report(result, trim_readings, convert_frames(result, readings, len(TRIM_MA)))
    return 0


def command():
    """Exit status for signoff: 1 when a simulation fails or a reading is missing."""
    return spice.exit_status(main, "overrange", TrimError)


if __name__ == "__main__":
    sys.exit(command())
