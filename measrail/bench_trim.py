"""Trim of the whole macro in transient."""

import sys

from measrail import spice
from measrail.bench_trim_dc import report
from measrail.trim import (CODES, GAINS, HIGH_MA, LOW_MA, MIDDLE_CODE, Reading, TrimError,
                           choose_gain, gain_spans, residual_pct, trim_at_gain)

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


def tran(stop_us):
    """Transient printed every 0.5 ns with steps of up to 2 ns.

    The largest step must be given, because ngspice otherwise takes the print
    step for it and spends 2000 points on every microsecond of a still hold.
    """
    return f"tran 0.5n {stop_us:.3f}u 0 2n"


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
    """Deck body for frames 1 to N at the (gain, code, current) points given."""
    gains = [gain for gain, _, _ in points]
    codes = [code for _, code, _ in points]
    currents = [current * 1e-3 for _, _, current in points]
    lines = [f"Iload load 0 {pwl(currents)}"]
    for bit in range(3):
        lines.append(f"Vk{bit} k{bit} 0 {pwl([vdd if code >> bit & 1 else 0 for code in codes])}")
    for bit in range(3):
        lines.append(f"Vg{bit} g{bit} 0 {pwl([vdd if gain >> bit & 1 else 0 for gain in gains])}")
    lines += ["Vtemp_req temp_req 0 0", "Vpd pd 0 0",
              "Xfixture load vout sc k2 k1 k0 g2 g1 g0 temp_req temp_frame temp_tap pd wake_frame fixture"]

    # Convert one frame past the last, for its V_REF
    stop = frame_start(len(points) + 1) + 0.2
    lines += [".control", "set num_threads=1", "save v(vout) v(sc)", tran(stop)]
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
    for frame, ((gain, code, current), row) in enumerate(zip(points, rows), start=1):
        try:
            if int(row[0]) != frame or len(row) != 3:
                raise ValueError
            # Enter one reading per point, because ngspice's devices make no noise
            found.append(Reading(gain, code, current, float(row[1]), float(row[2]),
                                 count=1, source="ngspice"))
        except (ValueError, IndexError):
            raise TrimError(f"{name}: garbled reading {' '.join(row)}") from None
    return found


def simulate(points, vdd, name):
    text = spice.deck(f"{name} transient", transient(points, vdd), FILES)
    return readings(points, spice.run(text, name), name)


def main():
    vdd = float(spice.environment("SIGNOFF_VDD"))
    corner = spice.environment("SIGNOFF_CORNER")

    # Search every gain at the middle code
    points = [(gain, MIDDLE_CODE, current) for gain in GAINS for current in (LOW_MA, HIGH_MA)]
    spice.say(f"gain search at {corner}, code {MIDDLE_CODE}, {len(points)} frames")
    search = simulate(points, vdd, "trim_gain")
    spans = gain_spans(search)
    gain = choose_gain(search)
    spice.say("spans " + ", ".join(f"{spans[g]:.1f}" for g in GAINS) + f" mV, chose gain {gain}")

    # Search every code at the chosen gain
    points = [(gain, code, current) for code in CODES for current in (LOW_MA, HIGH_MA)]
    spice.say(f"code search at gain {gain}, {len(points)} frames")
    chosen = trim_at_gain(simulate(points, vdd, "trim_code"), gain)
    spice.say(f"chose code {chosen.code}, span {chosen.span_mv:.1f} mV, "
              f"V_REF {chosen.vref_v:.4f} V")

    # Read ten evenly spaced currents at the chosen codes
    points = [(gain, chosen.code, current) for current in LINEARITY_MA]
    spice.say(f"linearity at gain {gain} and code {chosen.code}, {len(points)} frames")
    linearity = simulate(points, vdd, "trim_linearity")
    error = residual_pct(chosen.line, linearity, gain, chosen.code)
    held = [value for reading in linearity for value in (reading.vref_v, reading.vmeas_v)]

    report(chosen, min(chosen.low_v, min(held)), max(chosen.high_v, max(held)))
    print(f"error_pct = {error:.4f}")
    return 0


def command():
    """Exit status for signoff: 1 when a simulation fails or a reading is missing."""
    return spice.exit_status(main, "trim", TrimError)


if __name__ == "__main__":
    sys.exit(command())
