"""A pair of temperature frames in the whole macro in transient."""

import sys

from measrail import bench_linear, bench_trim, spice
from measrail.bench_drift import difference_v, run_readings
from measrail.bench_overrange import transient_trim
from measrail.trim import HIGH_MA, LOW_MA, VALID, TrimError

# Loads of the two trim frames, then of the frames around the pair, in mA
TRIM_MA = (LOW_MA, HIGH_MA)
CONVERTED_MA = (5.0, 5.0, 5.0, 5.0, LOW_MA, HIGH_MA)

# The request rises in tick 8 of the frame before the pair and falls a frame
# later, so the sequencer runs the pair in the two frames after it.
REQUEST_FRAME = 3
PAIR = (REQUEST_FRAME + 1, REQUEST_FRAME + 2)
REQUEST_RISE_US = 0.5


def request_source(vdd):
    rise = bench_trim.frame_start(REQUEST_FRAME) + REQUEST_RISE_US
    fall = rise + bench_trim.FRAME_US
    return (f"Vtemp_req temp_req 0 pwl(0 0 {rise:.4f}u 0 {rise + 0.001:.4f}u {vdd} "
            f"{fall:.4f}u {vdd} {fall + 0.001:.4f}u 0)")


def transient(points, vdd):
    """The trim bench's transient with a temperature request and the marks read at each SC."""
    body = bench_trim.transient(points, vdd)
    body = body.replace("Vtemp_req temp_req 0 0", request_source(vdd))
    body = body.replace("save v(vout) v(sc)", "save v(vout) v(sc) v(temp_frame) v(temp_tap)")
    lines = []
    for line in body.splitlines():
        if line == ".endc":
            for frame in range(1, len(points) + 1):
                lines += [f"meas tran mark_{frame} find v(temp_frame) when v(sc)=0.5 rise={2 * frame}",
                          f"meas tran tap_{frame} find v(temp_tap) when v(sc)=0.5 rise={2 * frame}",
                          f'echo "mark {frame} $&mark_{frame} $&tap_{frame}"']
        lines.append(line)
    return "\n".join(lines)


def marks(lines, vdd, count):
    """(temperature frame, tap) of each frame, read at the SC that converts its V_MEAS slot."""
    found = {}
    for row in spice.values(lines, "mark"):
        try:
            found[int(row[0])] = (float(row[1]) > vdd / 2, float(row[2]) > vdd / 2)
        except (ValueError, IndexError):
            raise TrimError(f"garbled mark line: mark {' '.join(row)}") from None
    if sorted(found) != list(range(1, count + 1)):
        raise TrimError(f"expected marks of frames 1 to {count}, found {sorted(found)}")
    return found


def main():
    vdd = float(spice.environment("SIGNOFF_VDD"))
    vcore = float(spice.environment("SIGNOFF_VCORE"))
    celsius = float(spice.environment("SIGNOFF_TEMP"))
    corner = spice.environment("SIGNOFF_CORNER")

    # Choose the codes on operating points
    chosen = bench_linear.trimmed(vdd, corner, "temperature_frame")
    gain, code = chosen.gain, chosen.code
    spice.say(f"chose gain {gain} and code {code} on operating points")

    # Read both taps on operating points at the corner's own conditions
    values = run_readings(chosen, [("corner", celsius, vdd, vcore)], (5.0,), "temperature_taps")
    settled = {True: values[("upper", "corner", 0.0)], False: values[("lower", "corner", 0.0)]}
    settled_difference = difference_v(values, "corner")
    spice.say(f"taps on operating points: upper {settled[True]:.5f} V, lower {settled[False]:.5f} V")

    # Run the trim frames, the pair and the frames around it in one transient
    loads = TRIM_MA + CONVERTED_MA
    points = [(gain, code, load) for load in loads]
    spice.say("transient with a temperature request in frame "
              f"{REQUEST_FRAME}, loads " + ", ".join(f"{load:g}" for load in loads) + " mA")
    lines = spice.run(spice.deck("temperature frame transient", transient(points, vdd),
                                 bench_trim.FILES), "temperature_frame")
    readings = bench_trim.readings(points, lines, "temperature_frame")
    marked = marks(lines, vdd, len(points))

    # Check that the pair came where the request puts it
    pair = [frame for frame, (temperature, _) in marked.items() if temperature]
    if tuple(pair) != PAIR or not marked[PAIR[0]][1] or marked[PAIR[1]][1]:
        raise TrimError(f"temperature frames {pair} with taps "
                        f"{[marked[frame][1] for frame in pair]}, expected {PAIR} upper then lower")

    # Compare the converted taps with their operating points
    result = transient_trim(readings[:len(TRIM_MA)], gain, code)
    tap_error_mv = 0.0
    converted = {}
    for frame in PAIR:
        upper = marked[frame][1]
        converted[upper] = readings[frame - 1].vmeas_v
        error = (converted[upper] - settled[upper]) * 1e3
        tap_error_mv = max(tap_error_mv, abs(error))
        spice.say(f"frame {frame}, {'upper' if upper else 'lower'} tap: converted "
                  f"{converted[upper]:.5f} V, {error:+.3f} mV from its operating point")
    # Compare the difference of the taps with its operating point
    # The hold settles to a fixed share of its final value, which the trim's own
    # 27 C point, read through the same frames, divides out. Only the change of
    # that share between two temperatures moves the temperature reading.
    difference = converted[True] - converted[False]
    difference_error = 100 * (difference / settled_difference - 1)
    spice.say(f"difference {difference * 1e3:.3f} mV in transient, {settled_difference * 1e3:.3f} mV "
              f"on operating points, {difference_error:+.3f} %")

    # Convert the current frames before and after the pair
    errors = []
    invalid = 0
    for frame in range(len(TRIM_MA) + 1, len(points) + 1):
        if frame in PAIR:
            continue
        reading = readings[frame - 1]
        done = result.convert(reading.vref_v, reading.vmeas_v, readings[frame - 2].vref_v)
        if done.status != VALID:
            invalid += 1
            spice.say(f"frame {frame}, {reading.current_ma:g} mA: {done.status}")
            continue
        error = 100 * (done.current_ma - reading.current_ma) / (HIGH_MA - LOW_MA)
        errors.append(abs(error))
        spice.say(f"frame {frame}, {reading.current_ma:g} mA: {done.current_ma:.4f} mA, "
                  f"{error:+.3f} % of span")

    print(f"gain = {gain}")
    print(f"code = {code}")
    print(f"tap_error_mv = {tap_error_mv:.4f}")
    print(f"difference_error_pct = {difference_error:.4f}")
    print(f"readings_invalid = {invalid}")
    print(f"reading_error_pct = {max(errors) if errors else float('nan'):.4f}")
    return 0


def command():
    """Exit status for signoff: 1 when a simulation fails or a reading is missing."""
    return spice.exit_status(main, "temperature_frame", TrimError)


if __name__ == "__main__":
    sys.exit(command())
