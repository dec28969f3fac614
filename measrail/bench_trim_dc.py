"""Trim on operating points of the macro."""

import sys

from measrail import spice
from measrail.trim import CODES, HIGH_MA, LOW_MA, Reading, TrimError, trim

FILES = ("cells/measrail.spice", "cells/shunt.spice", "benches/rail.spice")

# Hold the phases with static controls; the reference hold passes V_S while
# EN_REF is high, the measurement hold while EN_MEAS is high.
BODY = """
Vanalog vdda 0 {vdd}
Vcore core 0 {vcore}
Xrail core tap_hi tap_lo load rail
Iload load 0 0.5m
Vk2 k2 0 0
Vk1 k1 0 0
Vk0 k0 0 0
Ven_ref en_ref 0 {vdd}
Ven_meas en_meas 0 0
Vsel sel_meas 0 0
Vrst_ref rst_ref 0 0
Vrst_meas rst_meas 0 0
Xdut vdda 0 tap_hi tap_lo k2 k1 k0 rst_ref rst_meas en_ref en_meas sel_meas vout measrail
Xadc vout 0 cap_cmim w=36.5u l=36.5u
.control
set num_threads=1
%s
.endc
"""


def control(vdd):
    lines = []
    for current in (LOW_MA, HIGH_MA):
        lines += [f"alter iload dc={current}m",
                  "alter ven_meas dc=0", f"alter ven_ref dc={vdd}", "alter vsel dc=0",
                  "op", f'echo "reading ref {current} $&v(vout)"',
                  f"alter ven_ref dc=0", f"alter ven_meas dc={vdd}", f"alter vsel dc={vdd}"]
        for code in CODES:
            lines += [f"alter vk{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(3)]
            lines += ["op", f'echo "reading meas {current} {code} $&v(vout)"']
    return "\n".join(lines)


def readings(lines):
    """Pair each V_MEAS with the V_REF read at the same current."""
    rows = spice.values(lines, "reading")
    try:
        reference = {float(row[1]): float(row[2]) for row in rows if row[0] == "ref"}
        result = []
        for row in rows:
            if row[0] == "meas":
                current, code, vmeas = float(row[1]), int(row[2]), float(row[3])
                if current not in reference:
                    raise TrimError(f"no V_REF reading at {current} mA")
                result.append(Reading(code, current, reference[current], vmeas))
    except (ValueError, IndexError) as failure:
        raise TrimError(f"garbled reading line: {failure}") from None
    return result


def report(result, low_v, high_v):
    """Print the trim's figures for signoff."""
    print(f"code = {result.code}")
    print(f"span_mv = {result.span_mv:.3f}")
    print(f"low_v = {low_v:.5f}")
    print(f"high_v = {high_v:.5f}")


def main():
    vdd = float(spice.environment("SIGNOFF_VDD"))
    spice.say(f"operating points at {spice.environment('SIGNOFF_CORNER')}")
    lines = spice.run(spice.deck("trim_dc operating points", BODY % control(vdd), FILES), "trim_dc")
    found = readings(lines)
    if len(found) != 2 * len(CODES):
        raise TrimError(f"expected {2 * len(CODES)} readings, found {len(found)}")
    result = trim(found)
    spice.say(f"chose code {result.code}")
    report(result, result.low_v, result.high_v)
    return 0


if __name__ == "__main__":
    sys.exit(main())
