"""Trim of the whole macro in transient."""

import sys

from measrail import spice
from measrail.bench_trim_dc import report
from measrail.trim import CODES, HIGH_MA, LOW_MA, Reading, TrimError, fit, residual_pct, trim

FILES = ("cells/measrail.spice", "cells/shunt.spice", "benches/rail.spice",
         "benches/sequencer.spice", "benches/fixture.spice")

# Frame timing of the fixture, in us
FIRST_FRAME_US = 1.5
FRAME_US = 2.0
EDGE_US = 0.001

# Levels change 15 ns into tick 0, between clock edges. A source breakpoint on a
# clock edge makes ngspice step back in time, which the Icarus shim refuses.
CHANGE_US = 0.015
LINEARITY_MA = [LOW_MA + step * (HIGH_MA - LOW_MA) / 9 for step in range(10)]


def frame_start(frame):
    return FIRST_FRAME_US + frame * FRAME_US


def pwl(levels):
    """A PWL source that holds levels[f] through frame f + 1."""
    points = [f"0 {levels[0]:.6g}"]
    for frame in range(1, len(levels)):
        start = frame_start(frame + 1) + CHANGE_US
        points.append(f"{start - EDGE_US:.4f}u {levels[frame - 1]:.6g}")
        points.append(f"{start:.4f}u {levels[frame]:.6g}")
    return "pwl(" + " ".join(points) + ")"


def transient(points, vdd):
    """Deck body for frames 1 to N at the (code, current) pairs given."""
    codes = [code for code, _ in points]
    currents = [current * 1e-3 for _, current in points]
    lines = [f"Iload load 0 {pwl(currents)}"]
    for bit in range(3):
        lines.append(f"Vk{bit} k{bit} 0 {pwl([vdd if code >> bit & 1 else 0 for code in codes])}")
    lines.append("Xfixture load vout sc k2 k1 k0 fixture")

    # Convert one frame past the last, for its V_REF
    stop = frame_start(len(points) + 1) + 0.2
    lines += [".control", "set num_threads=1", "save v(vout) v(sc)", f"tran 0.5n {stop:.3f}u"]
    for index in range(len(points)):
        frame = index + 1
        lines.append(f"meas tran vmeas_{frame} find v(vout) when v(sc)=0.5 rise={2 * frame}")
        lines.append(f"meas tran vref_{frame} find v(vout) when v(sc)=0.5 rise={2 * frame + 1}")
        lines.append(f'echo "reading {frame} $&vref_{frame} $&vmeas_{frame}"')
    lines.append(".endc")
    return "\n".join(lines)


def readings(points, lines, name):
    rows = spice.values(lines, "reading")
    if len(rows) != len(points):
        raise TrimError(f"{name}: expected {len(points)} readings, found {len(rows)}")
    found = []
    for (code, current), row in zip(points, rows):
        try:
            found.append(Reading(code, current, float(row[1]), float(row[2])))
        except (ValueError, IndexError):
            raise TrimError(f"{name}: garbled reading {' '.join(row)}") from None
    return found


def simulate(points, vdd, name):
    text = spice.deck(f"{name} transient", transient(points, vdd), FILES)
    return readings(points, spice.run(text, name), name)


def main():
    vdd = float(spice.environment("SIGNOFF_VDD"))
    corner = spice.environment("SIGNOFF_CORNER")

    # Search every code at both ends of the range
    spice.say(f"code search at {corner}, 16 frames")
    search_points = [(code, current) for code in CODES for current in (LOW_MA, HIGH_MA)]
    search = simulate(search_points, vdd, "trim_search")
    chosen = trim(search)
    spice.say(f"chose code {chosen.code}, span {chosen.span_mv:.1f} mV")

    # Read ten evenly spaced currents at the chosen code
    spice.say(f"linearity at code {chosen.code}, 10 frames")
    linearity = simulate([(chosen.code, current) for current in LINEARITY_MA], vdd,
                         "trim_linearity")
    line = fit(search, chosen.code)
    error = residual_pct(line, linearity, chosen.code)
    held = [value for reading in linearity for value in (reading.vref_v, reading.vmeas_v)]

    report(chosen, min(chosen.low_v, min(held)), max(chosen.high_v, max(held)))
    print(f"error_pct = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
