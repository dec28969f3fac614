"""Readings of the whole chain with the monitored rail off and ramping."""

import math
import sys

from measrail import spice
from measrail.bench_trim import CHANGE_US, FILES, frame_start, tran
from measrail.trim import frame_valid

# Codes of the run, as in the chain bench
GAIN = 3
CODE = 4

# Tick of the 16 MHz bench clock, in us
TICK_US = 0.0625

# A frame's V_MEAS is sampled until tick 15 and its V_REF until tick 31
MEAS_END_TICK = 15
REF_END_TICK = 31

# Frames converted in each case
STORED_FRAMES = 1
OFF_FRAMES = 3
RAMP_FRAMES = 6

# The rail ramps from the start of frame 1 to the start of frame 4
RAMP_FIRST_FRAME = 1
RAMP_LAST_FRAME = 4

# The trim stores V_REF from a reading at 0.5 mA
STORED_MA = 0.5


class RailError(RuntimeError):
    """Readings that the bench cannot use."""


def controls(vdd):
    """Static K and G sources at the run's codes."""
    lines = [f"Vk{bit} k{bit} 0 {vdd if CODE >> bit & 1 else 0}" for bit in range(3)]
    lines += [f"Vg{bit} g{bit} 0 {vdd if GAIN >> bit & 1 else 0}" for bit in range(3)]
    return lines


def transient(load, frames, vdd, rail_points=None):
    """Deck body that converts frames 1 to N and echoes each frame's values.

    rail_points replaces the fixture's core supply with a PWL of (us, V)
    pairs; without it the rail rises with VDDA as in every other bench.
    """
    lines = [load, *controls(vdd), "Vtemp_req temp_req 0 0", "Vpd pd 0 0",
             "Xfixture load vout sc k2 k1 k0 g2 g1 g0 temp_req temp_frame temp_tap pd wake_frame fixture",
             ".control", "set num_threads=1", "save v(vout) v(sc) v(xfixture.tap_hi)"]
    if rail_points is not None:
        points = " ".join(f"{time_us:.4f}u {volts:.6g}" for time_us, volts in rail_points)
        lines.append(f"alter @v.xfixture.vcore[pwl] = [ {points} ]")

    # Convert one frame past the last, for its V_REF
    stop = frame_start(frames + 1) + 0.2
    lines.append(tran(stop))
    for frame in range(1, frames + 1):
        meas_end = frame_start(frame) + MEAS_END_TICK * TICK_US
        ref_end = frame_start(frame) + REF_END_TICK * TICK_US
        lines.append(f"meas tran vmeas_{frame} find v(vout) when v(sc)=0.5 rise={2 * frame}")
        lines.append(f"meas tran vref_{frame} find v(vout) when v(sc)=0.5 rise={2 * frame + 1}")
        lines.append(f"meas tran rail_meas_{frame} find v(xfixture.tap_hi) at={meas_end:.4f}u")
        lines.append(f"meas tran rail_ref_{frame} find v(xfixture.tap_hi) at={ref_end:.4f}u")
        lines.append(f'echo "reading {frame} $&vref_{frame} $&vmeas_{frame} '
                     f'$&rail_ref_{frame} $&rail_meas_{frame}"')
    lines.append(".endc")
    return "\n".join(lines)


def readings(frames, lines, name):
    """(V_REF, V_MEAS, rail at V_REF's sample, rail at V_MEAS's sample) of frames 1 to N."""
    rows = spice.values(lines, "reading")
    if len(rows) != frames:
        raise RailError(f"{name}: expected {frames} readings, found {len(rows)}")
    found = []
    for frame, row in enumerate(rows, start=1):
        try:
            if len(row) != 5 or int(row[0]) != frame:
                raise ValueError
            values = tuple(float(field) for field in row[1:])
            if not all(math.isfinite(value) for value in values):
                raise ValueError
        except ValueError:
            raise RailError(f"{name}: garbled reading {' '.join(row)}") from None
        found.append(values)
    return found


def simulate(name, load, frames, vdd, rail_points=None):
    text = spice.deck(f"{name} transient", transient(load, frames, vdd, rail_points), FILES)
    return readings(frames, spice.run(text, name), name)


def report(case, found, stored_vref_v):
    """Print each frame with its flag, and return the number of invalid frames."""
    invalid = 0
    previous_vref_v = None
    for frame, (vref_v, vmeas_v, rail_ref_v, rail_meas_v) in enumerate(found, start=1):
        valid = frame_valid(vref_v, previous_vref_v, stored_vref_v)
        previous_vref_v = vref_v
        invalid += not valid
        spice.say(f"{case} frame {frame}: V_REF {vref_v:.4f} V at a rail of {rail_ref_v:.4f} V, "
                  f"V_MEAS {vmeas_v:.4f} V at {rail_meas_v:.4f} V, "
                  f"{'valid' if valid else 'invalid'}")
        print(f"{case}_{frame}_rail_ref_v = {rail_ref_v:.6g}")
        print(f"{case}_{frame}_rail_meas_v = {rail_meas_v:.6g}")
        print(f"{case}_{frame}_vref_v = {vref_v:.6g}")
        print(f"{case}_{frame}_vmeas_v = {vmeas_v:.6g}")
        print(f"{case}_{frame}_valid = {int(valid)}")
    print(f"{case}_frames = {len(found)}")
    print(f"{case}_invalid_frames = {invalid}")
    return invalid


def main():
    vdd = float(spice.environment("SIGNOFF_VDD"))
    vcore = float(spice.environment("SIGNOFF_VCORE"))
    corner = spice.environment("SIGNOFF_CORNER")

    # Store V_REF as the trim does
    spice.say(f"stored V_REF at {corner}, gain {GAIN}, code {CODE}, {STORED_MA} mA")
    found = simulate("rail_stored", f"Iload load 0 {STORED_MA}m", STORED_FRAMES, vdd)
    stored_vref_v = found[-1][0]
    spice.say(f"stored V_REF {stored_vref_v:.4f} V")
    print(f"stored_vref_v = {stored_vref_v:.6g}")

    # Model the domain as a resistor that draws 0.5 mA at the full rail
    domain = f"Rdomain load 0 {vcore / (STORED_MA * 1e-3):.6g}"

    # Hold the rail at 0 V with VDDA up
    spice.say(f"rail at 0 V, {OFF_FRAMES} frames")
    off = simulate("rail_off", domain, OFF_FRAMES, vdd, [(0, 0), (1, 0)])
    invalid = report("off", off, stored_vref_v)

    # Ramp the rail over three frames while the sequencer runs
    ramp_start = frame_start(RAMP_FIRST_FRAME) + CHANGE_US
    ramp_end = frame_start(RAMP_LAST_FRAME) + CHANGE_US
    spice.say(f"rail ramp from 0 to {vcore} V between {ramp_start:.3f} and {ramp_end:.3f} us, "
              f"{RAMP_FRAMES} frames")
    ramp = simulate("rail_ramp", domain, RAMP_FRAMES, vdd,
                    [(0, 0), (ramp_start, 0), (ramp_end, vcore)])
    invalid += report("ramp", ramp, stored_vref_v)

    print(f"frames = {len(off) + len(ramp)}")
    print(f"invalid_frames = {invalid}")
    return 0


if __name__ == "__main__":
    sys.exit(spice.exit_status(main, "rail bench", RailError))
