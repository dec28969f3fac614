"""Trim on operating points of the macro."""

import sys

from measrail import spice
from measrail.trim import (CODES, GAINS, HIGH_MA, LOW_MA, MIDDLE_CODE, Reading, TrimError,
                           choose_gain, gain_spans, trim_at_gain)

FILES = ("cells/measrail.spice", "cells/shunt.spice", "benches/rail.spice")

# Both searches read the middle code at the chosen gain. An operating point
# repeats to far better than 0.1 mV on one circuit, and mismatch moves it more.
SAME_CIRCUIT_V = 1e-4

# Hold the phases with static controls; the reference hold passes V_S while
# EN_REF is high, the measurement hold while EN_MEAS is high. The hold that is
# not sampling floats at DC, so every node gets 1e12 ohm to ground (0.3 pA at
# 0.3 V). Without it Newton fails, and the transient operating point that
# ngspice falls back to can stall with the 9.5 mA load pulling the taps low.
BODY = """
.option rshunt=1e12
Vanalog vdda 0 {vdd}
Vcore core 0 {vcore}
Xrail core tap_hi tap_lo load rail
Iload load 0 0.5m
Vk2 k2 0 0
Vk1 k1 0 0
Vk0 k0 0 0
Vg2 g2 0 0
Vg1 g1 0 0
Vg0 g0 0 0
Ven_ref en_ref 0 {vdd}
Ven_meas en_meas 0 0
Vsel sel_meas 0 0
Vrst_ref rst_ref 0 0
Vrst_meas rst_meas 0 0
Ven_temp en_temp 0 0
Vtemp_tap temp_tap 0 0
Xdut vdda 0 tap_hi tap_lo k2 k1 k0 g2 g1 g0 rst_ref rst_meas en_ref en_meas sel_meas en_temp temp_tap 0 vout
+ measrail
Xadc vout 0 cap_cmim w=36.5u l=36.5u
.control
set num_threads=1
%s
.endc
"""


def control(groups, vdd):
    """Read V_REF at each gain and current, then V_MEAS at each of the codes.

    MP3 feeds the dump node in reference mode, so V_REF is read once, at the
    middle code.
    """
    lines = []
    for gain, current, codes in groups:
        lines.append(f"alter iload dc={current}m")
        lines += [f"alter vg{bit} dc={vdd if gain >> bit & 1 else 0}" for bit in range(3)]
        lines += [f"alter vk{bit} dc={vdd if MIDDLE_CODE >> bit & 1 else 0}" for bit in range(3)]
        lines += ["alter ven_meas dc=0", f"alter ven_ref dc={vdd}", "alter vsel dc=0",
                  "op", f'echo "reading ref {gain} {current} $&v(vout)"',
                  "alter ven_ref dc=0", f"alter ven_meas dc={vdd}", f"alter vsel dc={vdd}"]
        for code in codes:
            lines += [f"alter vk{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(3)]
            lines += ["op", f'echo "reading meas {gain} {code} {current} $&v(vout)"']
    return "\n".join(lines)


def readings(groups, lines):
    """Pair each V_MEAS with the V_REF read at its gain and current."""
    reference = {}
    measurement = {}
    for row in spice.values(lines, "reading"):
        try:
            if row[0] == "ref" and len(row) == 4:
                reference[(int(row[1]), float(row[2]))] = float(row[3])
            elif row[0] == "meas" and len(row) == 5:
                measurement[(int(row[1]), int(row[2]), float(row[3]))] = float(row[4])
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise TrimError(f"garbled reading line: {' '.join(row)}") from None

    # Take the readings in the order of the groups, and miss none
    found = []
    for gain, current, codes in groups:
        if (gain, current) not in reference:
            raise TrimError(f"no V_REF reading at gain {gain} and {current} mA")
        for code in codes:
            if (gain, code, current) not in measurement:
                raise TrimError(f"no V_MEAS reading at gain {gain}, code {code} and {current} mA")
            # Enter one reading per point, because ngspice's devices make no noise
            found.append(Reading(gain, code, current, reference[(gain, current)],
                                 measurement[(gain, code, current)], count=1, source="ngspice"))
    return found


def simulate(groups, vdd, name):
    text = spice.deck(f"{name} operating points", BODY % control(groups, vdd), FILES)
    return readings(groups, spice.run(text, name))


def check_same_circuit(search, codes, gain):
    """Compare the readings that both searches took at the chosen gain.

    The searches are two ngspice runs, and each draws its mismatch from the
    seed in the corner header. Readings that disagree would mean that the code
    was chosen on another circuit than the gain.
    """
    later = {(r.code, r.current_ma): r for r in codes}
    for first in search:
        second = later.get((first.code, first.current_ma))
        if first.gain != gain or second is None:
            continue
        for name, one, other in (("V_REF", first.vref_v, second.vref_v),
                                 ("V_MEAS", first.vmeas_v, second.vmeas_v)):
            if abs(one - other) > SAME_CIRCUIT_V:
                raise TrimError(f"{name} at gain {gain}, code {first.code} and "
                                f"{first.current_ma} mA reads {one:.6f} V in the gain search "
                                f"and {other:.6f} V in the code search")


def report(result, low_v, high_v):
    """Print the trim's figures for signoff."""
    print(f"gain = {result.gain}")
    print(f"code = {result.code}")
    print(f"span_mv = {result.span_mv:.3f}")
    print(f"low_v = {low_v:.5f}")
    print(f"high_v = {high_v:.5f}")


def main():
    vdd = float(spice.environment("SIGNOFF_VDD"))
    corner = spice.environment("SIGNOFF_CORNER")

    # Search every gain at the middle code
    spice.say(f"gain search at {corner}, code {MIDDLE_CODE}")
    groups = [(gain, current, [MIDDLE_CODE]) for current in (LOW_MA, HIGH_MA) for gain in GAINS]
    search = simulate(groups, vdd, "trim_dc_gain")
    spans = gain_spans(search)
    gain = choose_gain(search)
    spice.say("spans " + ", ".join(f"{spans[g]:.1f}" for g in GAINS) + f" mV, chose gain {gain}")

    # Search every code at the chosen gain
    spice.say(f"code search at gain {gain}")
    groups = [(gain, current, list(CODES)) for current in (LOW_MA, HIGH_MA)]
    codes = simulate(groups, vdd, "trim_dc_code")
    check_same_circuit(search, codes, gain)
    result = trim_at_gain(codes, gain)
    spice.say(f"chose code {result.code}, V_REF {result.vref_v:.4f} V")

    report(result, result.low_v, result.high_v)
    return 0


def command():
    """Exit status for signoff: 1 when a simulation fails or a reading is missing."""
    return spice.exit_status(main, "trim_dc", TrimError)


if __name__ == "__main__":
    sys.exit(command())
