"""Trim sweep over the shunt's resistance."""

import os
import sys
from pathlib import Path

from measrail import spice
from measrail.bench_model import codes, measurement_mode, reference_mode
from measrail.bench_trim_dc import BODY, FILES, check_same_circuit
from measrail.trim import (CODES, GAINS, HIGH_MA, LOW_MA, MIDDLE_CODE, NOISELESS_SOURCE, Reading,
                           TrimError, choose_gain, trim_at_gain)

# The shunt inside the rail network, which the DC sweeps step
SHUNT = "r.xrail.xsegment.rsegment"

# Resistance grid as shares of the corner's own shunt at 27 C
# The gain search runs over the wide grid, and the trims are taken where the
# span at the middle G lies between the untrimmed extremes of the five corners
# (94 and 220 mV), with a little to spare. A step of 1 percent puts a point
# within 0.5 percent of every change of G, about 12 points to each G.
WIDE_LOW = 0.58
WIDE_HIGH = 1.65
STEP = 0.01
MIDDLE_GAIN = 3
SPAN_LOW_MV = 90.0
SPAN_HIGH_MV = 230.0
MINIMUM_POINTS = 20


def shunt_ohm():
    """The corner's shunt at 27 C, from its sheet resistance and width delta."""
    sheet = float(spice.environment("SIGNOFF_RSH_SHUNT"))
    delta = float(spice.environment("SIGNOFF_DW_SHUNT_UM"))
    return sheet * 139 / (2.5 + delta)


def grid(nominal_ohm, low, high):
    """Resistances from low to high times the nominal, in steps of STEP times the nominal."""
    count = round((high - low) / STEP)
    return [nominal_ohm * (low + index * STEP) for index in range(count + 1)]


def sweep(resistances, name):
    """A DC sweep of the shunt, nested in a sweep of the load at both trim currents.

    The shunt steps by 1 percent in the inner sweep, so each point starts from
    a near solution, and the load jumps only once.
    """
    first, last = resistances[0], resistances[-1]
    step = (last - first) / (len(resistances) - 1) if len(resistances) > 1 else 1.0
    return [f"dc {SHUNT} {first:.6f} {last + step / 2:.6f} {step:.6f} "
            f"iload {LOW_MA}m {HIGH_MA}m {HIGH_MA - LOW_MA}m",
            f"wrdata {name}.txt v(vout)"]


def read_sweep(folder, name, resistances):
    """V(VOUT) at (resistance index, current) from one sweep's data file."""
    path = folder / f"{name}.txt"
    if not path.exists():
        raise TrimError(f"{name}.txt was not written")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    count = len(resistances)
    if len(rows) != 2 * count:
        raise TrimError(f"{name}.txt holds {len(rows)} rows, expected {2 * count}")
    values = {}
    for index, row in enumerate(rows):
        try:
            resistance, vout = float(row[0]), float(row[1])
        except (ValueError, IndexError):
            raise TrimError(f"{name}.txt: garbled row {' '.join(row)}") from None
        expected = resistances[index % count]
        if abs(resistance - expected) > 1e-4 * expected:
            raise TrimError(f"{name}.txt: row {index + 1} is at {resistance} ohm, not {expected}")
        values[(index % count, LOW_MA if index < count else HIGH_MA)] = vout
    return values


def simulate(plan, vdd, name):
    """Run the sweeps of a plan of (tag, gain, code, mode, resistances) in one ngspice run."""
    lines = []
    for tag, gain, code, mode, resistances in plan:
        lines += codes(gain, code, vdd)
        lines += reference_mode(vdd) if mode == "ref" else measurement_mode(vdd)
        lines += sweep(resistances, tag)
    text = spice.deck(f"{name} operating points", BODY % "\n".join(lines), FILES)
    spice.run(text, name)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    return {tag: read_sweep(folder, tag, resistances)
            for tag, _, _, _, resistances in plan}


def gain_search(resistances, vdd):
    """V_REF and V_MEAS at the middle code for every G, at every resistance.

    Operating points carry no noise, so each point is one reading from ngspice.
    """
    plan = []
    for gain in GAINS:
        plan.append((f"gain_ref_{gain}", gain, MIDDLE_CODE, "ref", resistances))
        plan.append((f"gain_meas_{gain}", gain, MIDDLE_CODE, "meas", resistances))
    values = simulate(plan, vdd, "trim_sweep_gain")
    readings = {index: [] for index in range(len(resistances))}
    for gain in GAINS:
        for index in readings:
            for current in (LOW_MA, HIGH_MA):
                readings[index].append(Reading(gain, MIDDLE_CODE, current,
                                               values[f"gain_ref_{gain}"][(index, current)],
                                               values[f"gain_meas_{gain}"][(index, current)],
                                               count=1, source=NOISELESS_SOURCE))
    return readings


def code_search(chosen, resistances, vdd):
    """V_REF and V_MEAS at every K, at each point's own G.

    G falls as the resistance grows, so the points of one G form one run of
    the grid, which one sweep covers.
    """
    plan = []
    runs = {}
    for gain in sorted(set(chosen.values())):
        indices = sorted(index for index, value in chosen.items() if value == gain)
        if indices != list(range(indices[0], indices[-1] + 1)):
            raise TrimError(f"the points that chose gain {gain} are not one run of the grid")
        runs[gain] = indices
        part = [resistances[index] for index in indices]
        plan.append((f"code_ref_{gain}", gain, MIDDLE_CODE, "ref", part))
        plan += [(f"code_meas_{gain}_{code}", gain, code, "meas", part) for code in CODES]
    values = simulate(plan, vdd, "trim_sweep_code")
    readings = {}
    for gain, indices in runs.items():
        for position, index in enumerate(indices):
            readings[index] = [
                Reading(gain, code, current, values[f"code_ref_{gain}"][(position, current)],
                        values[f"code_meas_{gain}_{code}"][(position, current)],
                        count=1, source=NOISELESS_SOURCE)
                for code in CODES for current in (LOW_MA, HIGH_MA)]
    return readings


def middle_span_mv(readings):
    """Span at the middle G and code, the sweep's measure of the untrimmed gain."""
    values = {r.current_ma: r.vmeas_v for r in readings
              if r.gain == MIDDLE_GAIN and r.code == MIDDLE_CODE}
    return 1e3 * (values[HIGH_MA] - values[LOW_MA])


def main():
    vdd = float(spice.environment("SIGNOFF_VDD"))
    corner = spice.environment("SIGNOFF_CORNER")
    nominal = shunt_ohm()

    # Search every G over the wide grid
    wide = grid(nominal, WIDE_LOW, WIDE_HIGH)
    spice.say(f"gain search at {corner} over {len(wide)} shunt values, "
              f"{wide[0]:.4f} to {wide[-1]:.4f} ohm at 27 C")
    search = gain_search(wide, vdd)

    # Keep the points between the corners' untrimmed extremes
    kept = [index for index in search
            if SPAN_LOW_MV <= middle_span_mv(search[index]) <= SPAN_HIGH_MV]
    if len(kept) < MINIMUM_POINTS:
        raise TrimError(f"only {len(kept)} shunt values give a middle span of "
                        f"{SPAN_LOW_MV:g} to {SPAN_HIGH_MV:g} mV")
    resistances = [wide[index] for index in kept]
    chosen = {position: choose_gain(search[index]) for position, index in enumerate(kept)}
    spice.say(f"{len(kept)} points from {resistances[0]:.4f} to {resistances[-1]:.4f} ohm, "
              f"G {max(chosen.values())} down to {min(chosen.values())}")

    # Search every K at each point's G and trim
    codes_found = code_search(chosen, resistances, vdd)
    trims = []
    for position, index in enumerate(kept):
        gain = chosen[position]
        first = [r for r in search[index] if r.gain == gain]
        check_same_circuit(first, codes_found[position], gain)
        result = trim_at_gain(codes_found[position], gain)
        trims.append(result)
        spice.say(f"{resistances[position]:.4f} ohm: middle span "
                  f"{middle_span_mv(search[index]):.1f} mV, G {result.gain}, K {result.code}, "
                  f"span {result.span_mv:.2f} mV, held {result.low_v:.4f} to "
                  f"{result.high_v:.4f} V")

    # Report the extremes over the sweep
    print(f"points = {len(trims)}")
    print(f"span_low_mv = {min(t.span_mv for t in trims):.3f}")
    print(f"span_high_mv = {max(t.span_mv for t in trims):.3f}")
    print(f"room_mv = {1e3 * min(t.room_v for t in trims):.3f}")
    print(f"code_low = {min(t.code for t in trims)}")
    print(f"code_high = {max(t.code for t in trims)}")
    print(f"gain_low = {min(t.gain for t in trims)}")
    print(f"gain_high = {max(t.gain for t in trims)}")
    return 0


def command():
    """Exit status for signoff: 1 when a simulation fails or a reading is missing."""
    return spice.exit_status(main, "trim_sweep", TrimError)


if __name__ == "__main__":
    sys.exit(command())
