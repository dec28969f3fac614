"""Real-number model against the transistors."""

import json
import math
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from measrail import bench_trim, bench_trim_dc, spice
from measrail.trim import (CODES, GAINS, HIGH_MA, LEAST_COUNT, LOW_MA, MIDDLE_CODE, REFERENCE_C,
                           RawReading, RawTemperature, Reading, TrimError, average,
                           average_temperature, choose_gain, gain_spans, span_mv, trim_at_gain)

BENCH = "python3 -m measrail.bench_model"
FILES = ("cells/shunt.spice", "benches/rail.spice")
MODEL = spice.ROOT / "rtl/measrail_model.sv"
SEQUENCER = spice.ROOT / "rtl/measrail_sequencer.sv"
TRIM_BENCH = spice.ROOT / "rtl/bench/measrail_trim_tb.sv"
YIELD_BENCH = spice.ROOT / "rtl/bench/measrail_yield_tb.sv"
HARNESS_FOLDER = spice.ROOT / "rtl/bench"
PARAMETERS = "measrail_parameters.svh"
TRIM = "measrail_trim.svh"

# Mirror operating points, at currents evenly spaced for one DC sweep
MID_MA = 5.0
CURRENTS_MA = (LOW_MA, MID_MA, HIGH_MA)
BIT_CODES = (0, 1, 2, 4)
NOISE_GAIN = 3

# Temperatures of the drift terms and of the tap comparison
DRIFT_C = (-40.0, 27.0, 125.0)

# Frames of one temperature pair, upper tap then lower tap
TAPS = ("upper", "lower")
UPPER_TAP = 1
LOWER_TAP = 0

# A request held high gives a pair in frames 1 and 2 and then every 64 frames
PAIR_SPACING = 64

# Both selects are read at the lowest and the highest G, where the holds lie
# furthest apart at 9.5 mA
SELECT_GAINS = (GAINS[0], GAINS[-1])

# Rail sweep, from the corner's rail down in 10 mV steps
RAIL_STEP_V = 0.01
RAIL_LOWEST_V = 0.5
RAIL_SETTLED_V = 0.002

# Hold transient, in ns
TICK_NS = 62.5
HOLD_START_NS = 50.0
HOLD_AFTER_NS = 60.0

# A hold is read 20 ns after a switch moves, once its node and the mux output have settled
READ_DELAY_NS = 20.0

# Largest time step of the hold transients. At 1 ns the held values, pedestals
# and select steps agree with a 0.2 ns step within 5 uV at G 0 and G 7, well
# inside the transient's own accuracy at reltol 1e-4, and the run is five times
# shorter. The control edges are breakpoints, so the steps stay short there.
HOLD_STEP_NS = 1.0

# The held value lies within a few uV of V_S at the lowest G, where the
# transient's own accuracy at reltol 1e-4 is of the same size. A smaller
# residual then only bounds the time constant from above.
HOLD_RESOLUTION_V = 5e-6

# Hold capacitor and Boltzmann's constant, for the kT/C share
HOLD_CAPACITANCE_F = 2e-12
BOLTZMANN_J_PER_K = 1.380649e-23

# Buffer step, 0.1 percent of 160 mV
SETTLE_BAND = 1000.0

# Trim yield on the noisy model: parts, readings per trim point, and the ten
# currents at which each part's line is checked against the quiet model
YIELD_PARTS = 200
YIELD_COUNTS = (16, 1)
YIELD_CURRENTS_MA = tuple(LOW_MA + step for step in range(10))
YIELD_LIMIT_PCT = 2.0

# Part p of a search takes seed base + p, a different base for each search and
# count, so that no two searches replay the same noise
YIELD_SEEDS = {("gain", 16): 160_000, ("code", 16): 170_000,
               ("gain", 1): 10_000, ("code", 1): 20_000}


class ModelError(ValueError):
    """Simulation output or parameters that the model cannot be built from."""


@dataclass(frozen=True)
class Point:
    """One operating point of the mirror with its taps."""
    mode: str
    gain: int
    code: int
    current_ma: float
    vs_v: float
    tap_hi_v: float
    tap_lo_v: float

    @property
    def drop_v(self):
        return self.tap_hi_v - self.tap_lo_v


# Fits

def line_fit(xs, ys):
    """Least-squares line y = intercept + slope x."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise ModelError(f"a line needs two points or more, found {len(xs)}")
    count = len(xs)
    x_mean = sum(xs) / count
    y_mean = sum(ys) / count
    spread = sum((x - x_mean) ** 2 for x in xs)
    if spread == 0:
        raise ModelError("a line through points at one abscissa")
    slope = sum((x - x_mean) * (y - y_mean) for x, y in zip(xs, ys)) / spread
    return y_mean - slope * x_mean, slope


def quadratic(xs, ys):
    """Exact quadratic y = c0 + c1 x + c2 x^2 through three points."""
    if len(xs) != 3 or len(ys) != 3:
        raise ModelError(f"a quadratic needs three points, found {len(xs)}")
    (x0, x1, x2), (y0, y1, y2) = xs, ys
    if x0 == x1 or x1 == x2 or x0 == x2:
        raise ModelError("a quadratic through two points at one abscissa")

    # Take divided differences
    first = (y1 - y0) / (x1 - x0)
    second = ((y2 - y1) / (x2 - x1) - first) / (x2 - x0)
    return (y0 - first * x0 + second * x0 * x1, first - second * (x0 + x1), second)


def mirror_parameters(points):
    """V_REF line and V_MEAS quadratics at every G, with what each K bit adds."""
    fitted = {name: [] for name in ("reference_v", "reference_slope", "level_v", "gain",
                                    "curvature_per_v", "level_step_v", "gain_step",
                                    "curvature_step_per_v")}
    for gain in GAINS:
        reference = [p for p in points if p.mode == "ref" and p.gain == gain]
        level, slope = line_fit([p.drop_v for p in reference], [p.vs_v for p in reference])
        fitted["reference_v"].append(level)
        fitted["reference_slope"].append(slope)

        # Fit each code, then take each bit as its code less code 0
        terms = {}
        for code in BIT_CODES:
            measured = sorted((p for p in points
                               if p.mode == "meas" and p.gain == gain and p.code == code),
                              key=lambda p: p.current_ma)
            terms[code] = quadratic([p.drop_v for p in measured], [p.vs_v for p in measured])
        base = terms[0]
        fitted["level_v"].append(base[0])
        fitted["gain"].append(base[1])
        fitted["curvature_per_v"].append(base[2])
        for index, name in enumerate(("level_step_v", "gain_step", "curvature_step_per_v")):
            fitted[name].append([terms[1 << bit][index] - base[index] for bit in range(3)])
    return fitted


def drift_terms(temperatures, values, corner_c):
    """Slope and curvature in (T - T_corner) of a change that is zero at the corner's temperature."""
    _, slope, curvature = quadratic([t - corner_c for t in temperatures], values)
    return [slope, curvature]


def difference_line(points, gain):
    """Level and gain of V_MEAS - V_REF against the shunt drop at one G, and the mean V_REF.

    Reference and measurement points pair by their load current.
    """
    reference = {p.current_ma: p for p in points if p.mode == "ref" and p.gain == gain}
    measured = sorted((p for p in points
                       if p.mode == "meas" and p.gain == gain and p.code == MIDDLE_CODE),
                      key=lambda p: p.current_ma)
    if len(measured) != len(CURRENTS_MA) or set(reference) != {p.current_ma for p in measured}:
        raise ModelError(f"no pair of reference and measurement points at every current, gain {gain}")
    level, slope = line_fit([p.drop_v for p in measured],
                            [p.vs_v - reference[p.current_ma].vs_v for p in measured])
    return level, slope, sum(p.vs_v for p in reference.values()) / len(reference)


def reading_drift(points_by_c, corner_c):
    """Temperature terms of V_REF and of the gain and level of V_MEAS - V_REF at every G.

    points_by_c holds the reference and code 4 points at each temperature of
    DRIFT_C, the corner's own among them. At temperature T the difference is
    (1 + dgain) times the corner's plus dlevel, and V_REF moves by dref.
    """
    temperatures = sorted(points_by_c)
    fitted = {"reference_drift_v": [], "gain_drift": [], "level_drift_v": []}
    for gain in GAINS:
        level_c, slope_c, reference_c = difference_line(points_by_c[corner_c], gain)
        changes = {"reference_drift_v": [], "gain_drift": [], "level_drift_v": []}
        for celsius in temperatures:
            level, slope, reference = difference_line(points_by_c[celsius], gain)
            ratio = slope / slope_c
            changes["reference_drift_v"].append(reference - reference_c)
            changes["gain_drift"].append(ratio - 1)
            changes["level_drift_v"].append(level - ratio * level_c)
        for name, values in changes.items():
            fitted[name].append(drift_terms(temperatures, values, corner_c))
    return fitted


def tap_line_drift(points_by_c, corner_c):
    """Temperature terms of the tap line's intercept and slope, from the code 4 points."""
    temperatures = sorted(points_by_c)
    intercepts, slopes = [], []
    for celsius in temperatures:
        measured = [p for p in points_by_c[celsius] if p.mode == "meas"]
        intercept, slope = tap_line(measured)
        intercepts.append(intercept)
        slopes.append(slope)
    at_corner = temperatures.index(corner_c)
    return {"tap_intercept_drift_v": drift_terms(temperatures, [i - intercepts[at_corner]
                                                                 for i in intercepts], corner_c),
            "tap_slope_drift_v_per_ma": drift_terms(temperatures, [s - slopes[at_corner]
                                                                    for s in slopes], corner_c)}


def tap_terms(taps):
    """Value at 27 C, slope and curvature in (T - 27 C) of each tap, lower tap first.

    taps maps each temperature of DRIFT_C to its (upper, lower) pair.
    """
    temperatures = sorted(taps)
    fitted = {"tap_v": [], "tap_slope_v_per_c": [], "tap_curvature_v_per_c2": []}
    for index in (LOWER_TAP, UPPER_TAP):
        position = 0 if index == UPPER_TAP else 1
        value, slope, curvature = quadratic([t - REFERENCE_C for t in temperatures],
                                            [taps[t][position] for t in temperatures])
        fitted["tap_v"].append(value)
        fitted["tap_slope_v_per_c"].append(slope)
        fitted["tap_curvature_v_per_c2"].append(curvature)
    return fitted


def tap_value(values, index, celsius):
    t = celsius - REFERENCE_C
    return (values["tap_v"][index] + values["tap_slope_v_per_c"][index] * t
            + values["tap_curvature_v_per_c2"][index] * t * t)


def difference_error_pct(model_v, transistor_v):
    if transistor_v <= 0:
        raise ModelError(f"transistor tap difference {transistor_v * 1e3:.3f} mV is not positive")
    return 100 * abs(model_v - transistor_v) / transistor_v


def tap_line(points):
    """Shunt drop between the taps against load current, intercept in V and slope in V/mA."""
    return line_fit([p.current_ma for p in points], [p.drop_v for p in points])


def rail_on(sweep, settled_v=RAIL_SETTLED_V):
    """Lowest TAP_LO from which V_REF stays within settled_v of its value at the full rail.

    The sweep runs from the corner's rail downwards as (TAP_LO, V_REF) pairs.
    """
    if len(sweep) < 2:
        raise ModelError(f"the rail sweep holds {len(sweep)} points")
    full = sweep[0][1]
    lowest = sweep[0][0]
    for tap_lo, vref in sweep[1:]:
        if abs(vref - full) > settled_v:
            return lowest
        lowest = tap_lo
    raise ModelError(f"V_REF stays within {1e3 * settled_v:g} mV down to TAP_LO {lowest:.3f} V, "
                     "the end of the sweep")


def sample_time_constant(window_ns, vs_v, reset_v, held_v):
    """Time constant of a hold that charges from reset_v towards vs_v and reaches held_v."""
    if vs_v - reset_v <= HOLD_RESOLUTION_V:
        raise ModelError(f"V_S {vs_v:.6f} V lies no higher than the reset level {reset_v:.6f} V")
    residual = max(vs_v - held_v, HOLD_RESOLUTION_V)
    return window_ns / math.log((vs_v - reset_v) / residual)


def reading_noise(reference_v, measurement_v, buffer_v):
    """Rms noise of V_MEAS - V_REF: two held samples and two conversions."""
    return math.sqrt(reference_v ** 2 + measurement_v ** 2 + 2 * buffer_v ** 2)


def ktc_v(temperature_c, capacitance_f=HOLD_CAPACITANCE_F):
    return math.sqrt(BOLTZMANN_J_PER_K * (temperature_c + 273.15) / capacitance_f)


def span_error_pct(model_mv, transistor_mv):
    if transistor_mv <= 0:
        raise ModelError(f"transistor span {transistor_mv:.3f} mV is not positive")
    return 100 * abs(model_mv - transistor_mv) / transistor_mv


# Reading ngspice output

def numbers(row, count, what):
    """The fields of an echoed row as finite numbers, or a ModelError."""
    try:
        if len(row) != count:
            raise ValueError
        values = [float(field) for field in row]
    except ValueError:
        raise ModelError(f"garbled {what} line: {' '.join(row)}") from None
    if not all(math.isfinite(value) for value in values):
        raise ModelError(f"{what} line holds a value that is not finite: {' '.join(row)}")
    return values


def single(lines, tag, count, what):
    """The one row of a tag, with count numbers after it."""
    rows = spice.values(lines, tag)
    if len(rows) != 1:
        raise ModelError(f"expected one {what} line, found {len(rows)}")
    return numbers(rows[0], count, what)


def keyed(lines, tag, keys, count, what):
    """Rows 'tag KEY NUMBERS' for each key given, each found once."""
    found = {}
    for row in spice.values(lines, tag):
        if not row or row[0] not in keys:
            raise ModelError(f"garbled {what} line: {' '.join(row)}")
        if row[0] in found:
            raise ModelError(f"two {what} lines for {row[0]}")
        found[row[0]] = numbers(row[1:], count, what)
    for key in keys:
        if key not in found:
            raise ModelError(f"no {what} line for {key}")
    return found


def mirror_points(lines):
    """Operating points 'point MODE G K MA V_S TAP_HI TAP_LO', each expected one found once."""
    points = {}
    for row in spice.values(lines, "point"):
        if not row or row[0] not in ("ref", "meas"):
            raise ModelError(f"garbled operating point line: {' '.join(row)}")
        gain, code, current, vs, tap_hi, tap_lo = numbers(row[1:], 6, "operating point")
        if gain != int(gain) or code != int(code):
            raise ModelError(f"garbled operating point line: {' '.join(row)}")
        point = Point(row[0], int(gain), int(code), current, vs, tap_hi, tap_lo)
        key = (point.mode, point.gain, point.code, point.current_ma)
        if key in points:
            raise ModelError(f"two operating points for {key}")
        points[key] = point
    expected = [("ref", gain, MIDDLE_CODE, current) for gain in GAINS for current in CURRENTS_MA]
    expected += [("meas", gain, code, current)
                 for gain in GAINS for code in BIT_CODES for current in CURRENTS_MA]
    for key in expected:
        if key not in points:
            raise ModelError(f"no operating point for {key}")
    return [points[key] for key in expected]


def drift_points(lines, temperatures):
    """Points 'drift_point CELSIUS MODE G K MA V_S TAP_HI TAP_LO' for each temperature given.

    Each holds V_REF at the middle code and V_MEAS at code 4 at every G and current.
    """
    points = {}
    for row in spice.values(lines, "drift_point"):
        if len(row) < 2 or row[1] not in ("ref", "meas"):
            raise ModelError(f"garbled drift point line: {' '.join(row)}")
        celsius, gain, code, current, vs, tap_hi, tap_lo = numbers(row[:1] + row[2:], 7,
                                                                   "drift point")
        if gain != int(gain) or code != int(code) or celsius not in temperatures:
            raise ModelError(f"garbled drift point line: {' '.join(row)}")
        key = (celsius, row[1], int(gain), current)
        if key in points:
            raise ModelError(f"two drift points for {key}")
        points[key] = Point(row[1], int(gain), int(code), current, vs, tap_hi, tap_lo)
    found = {}
    for celsius in temperatures:
        found[celsius] = []
        for mode in ("ref", "meas"):
            for gain in GAINS:
                for current in CURRENTS_MA:
                    if (celsius, mode, gain, current) not in points:
                        raise ModelError(f"no drift point for {mode} at gain {gain}, "
                                         f"{current} mA and {celsius:g} C")
                    found[celsius].append(points[(celsius, mode, gain, current)])
    return found


def corner_points(points):
    """The corner's reference points and its measurement points at code 4."""
    return [p for p in points if p.mode == "ref" or p.code == MIDDLE_CODE]


def tap_values(lines, tag, temperatures):
    """(upper, lower) at each temperature from lines 'tag CELSIUS upper|lower V'."""
    found = {}
    for row in spice.values(lines, tag):
        if len(row) != 3 or row[1] not in TAPS:
            raise ModelError(f"garbled {tag} line: {' '.join(row)}")
        celsius, value = numbers([row[0], row[2]], 2, tag)
        if celsius not in temperatures or (celsius, row[1]) in found:
            raise ModelError(f"unexpected or repeated {tag} line: {' '.join(row)}")
        found[(celsius, row[1])] = value
    taps = {}
    for celsius in temperatures:
        for name in TAPS:
            if (celsius, name) not in found:
                raise ModelError(f"no {name} {tag} at {celsius:g} C")
        taps[celsius] = (found[(celsius, "upper")], found[(celsius, "lower")])
        if taps[celsius][0] <= taps[celsius][1]:
            raise ModelError(f"upper {tag} {taps[celsius][0]:.6f} V at {celsius:g} C does not "
                             f"lie above the lower {taps[celsius][1]:.6f} V")
    return taps


def tap_pairs(lines, pairs, name):
    """Pairs (upper, lower) of the model's lines 'tap SLOT TAP V', each upper tap followed by its lower."""
    rows = spice.values(lines, "tap")
    if len(rows) != 2 * pairs:
        raise ModelError(f"{name}: expected {2 * pairs} taps, found {len(rows)}")
    found = []
    for first, second in zip(rows[::2], rows[1::2]):
        upper_slot, upper_tap, upper_v = numbers(first, 3, f"{name} tap")
        lower_slot, lower_tap, lower_v = numbers(second, 3, f"{name} tap")
        if (upper_tap, lower_tap) != (UPPER_TAP, LOWER_TAP) or lower_slot != upper_slot + 1:
            raise ModelError(f"{name}: taps '{' '.join(first)}' and '{' '.join(second)}' "
                             "are no pair of consecutive frames")
        found.append((upper_v, lower_v))
    return found


def rail_sweep(path):
    """(TAP_LO, V_REF) pairs from the sweep's data file."""
    if not path.exists():
        raise ModelError(f"{path.name} was not written")
    sweep = []
    for line in path.read_text().splitlines():
        if line.strip():
            _, tap_lo, _, vref = numbers(line.split(), 4, "rail sweep")
            sweep.append((tap_lo, vref))
    return sweep


# Decks

def level(value, bit, vdd):
    return vdd if value >> bit & 1 else 0


def codes(gain, code, vdd):
    lines = [f"alter vg{bit} dc={level(gain, bit, vdd)}" for bit in range(3)]
    return lines + [f"alter vk{bit} dc={level(code, bit, vdd)}" for bit in range(3)]


def reference_mode(vdd):
    return ["alter ven_meas dc=0", f"alter ven_ref dc={vdd}", "alter vsel dc=0"]


def measurement_mode(vdd):
    return ["alter ven_ref dc=0", f"alter ven_meas dc={vdd}", f"alter vsel dc={vdd}"]


# Bias and front end on the rail network. The buffer's bias diode stands in
# for the buffer on IBUF, and the wire loads are those of the top level.
BLOCKS = """
Vanalog vdda 0 {vdd}
Vcore core 0 {vcore}
Xrail core tap_hi tap_lo load rail
Iload load 0 dc %gm ac 1
Vk2 k2 0 0
Vk1 k1 0 0
Vk0 k0 0 0
Vg2 g2 0 0
Vg1 g1 0 0
Vg0 g0 0 0
Ven_temp en_temp 0 0
Vtemp_tap temp_tap 0 0
Xbias vdda 0 0 imir ibuf itemp iped bias
* Temperature string as the bias's ITEMP and IPED load
Xtemperature vdda 0 itemp iped temp_tap vtemp temperature
Xbuffer_diode ibuf ibuf vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1
Xfront_end vdda 0 0 tap_hi tap_lo imir k2 k1 k0 g2 g1 g0 rst_ref rst_meas en_ref en_meas sel_meas
+ en_temp vtemp vmux front_end
Cwire_imir imir 0 10f
Cwire_ibuf ibuf 0 10f
Cwire_vmux vmux 0 5f
"""

# Hold the phases with static sources, as the trim's operating points do,
# with 1e12 ohm on every node for the hold that floats
MIRROR = """
.option rshunt=1e12
%s
Ven_ref en_ref 0 0
Ven_meas en_meas 0 0
Vsel sel_meas 0 0
Vrst_ref rst_ref 0 0
Vrst_meas rst_meas 0 0
.control
set num_threads=1
%s
.endc
"""


def temperature_mode(vdd, tap):
    """A temperature frame's phases held: the measurement hold follows one tap."""
    return ["alter ven_ref dc=0", "alter ven_meas dc=0", f"alter ven_temp dc={vdd}",
            f"alter vsel dc={vdd}", f"alter vtemp_tap dc={vdd if tap else 0}"]


def end_temperature_mode():
    return ["alter ven_temp dc=0", "alter vtemp_tap dc=0"]


def tap_control(vdd, node, tag, celsius):
    """Both taps at one temperature, each echoed as 'tag CELSIUS upper|lower V'."""
    lines = []
    for tap, name in ((UPPER_TAP, "upper"), (LOWER_TAP, "lower")):
        lines += [*temperature_mode(vdd, tap), "op", f'echo "{tag} {celsius:g} {name} $&v({node})"']
    return lines + end_temperature_mode()


def load_sweep(mode, gain, code, tag="point"):
    """Sweep the load over CURRENTS_MA and echo one operating point per current.

    Each point after the first starts from the one before, so a sweep costs
    about one operating point from scratch instead of three.
    """
    step = CURRENTS_MA[1] - CURRENTS_MA[0]
    lines = [f"dc iload {CURRENTS_MA[0]}m {CURRENTS_MA[-1]}m {step}m"]
    for index, current in enumerate(CURRENTS_MA):
        for name, node in (("vs", "vmux"), ("hi", "tap_hi"), ("lo", "tap_lo")):
            lines.append(f"let {name}_{index} = v({node})[{index}]")
        lines.append(f'echo "{tag} {mode} {gain} {code} {current} $&vs_{index} $&hi_{index} '
                     f'$&lo_{index}"')
    return lines


def mirror_control(vdd, vcore, corner_c):
    """V_REF and V_MEAS at every G and current, the rail terms, the noise of each hold, and the temperature terms."""
    lines = []
    for gain in GAINS:
        lines += codes(gain, MIDDLE_CODE, vdd) + reference_mode(vdd)
        lines += load_sweep("ref", gain, MIDDLE_CODE)
        lines += measurement_mode(vdd)
        for code in BIT_CODES:
            lines += codes(gain, code, vdd) + load_sweep("meas", gain, code)

    # Sweep the rail down with the reference hold tracking
    lines.append(f"alter iload dc={LOW_MA}m")
    lines += codes(NOISE_GAIN, MIDDLE_CODE, vdd) + reference_mode(vdd)
    lines += [f"dc vcore {vcore:.4f} {RAIL_LOWEST_V:.4f} {-RAIL_STEP_V:.4f}",
              "wrdata model_rail.txt v(tap_lo) v(vmux)"]

    # Read V_S in both modes with the rail at 0 V and no load
    lines += ["alter vcore dc=0", "alter iload dc=0", "op", 'echo "off ref $&v(vmux)"']
    lines += measurement_mode(vdd) + ["op", 'echo "off meas $&v(vmux)"']

    # Integrate the noise on each hold capacitor while it tracks, 1 Hz to 10 GHz
    # The hold's own node is read rather than VMUX, where the mux switch adds its
    # thermal noise on 5 fF, about 0.9 mV rms out to GHz. The buffer filters that
    # away, and its own noise, fed through the same 5 kohm, already carries it.
    lines += [f"alter vcore dc={vcore}", f"alter iload dc={MID_MA}m"] + reference_mode(vdd)
    lines += ["noise v(xfront_end.vref) iload dec 10 1 10g", 'echo "noise ref $&onoise_total"']
    lines += measurement_mode(vdd)
    lines += ["noise v(xfront_end.vmeas) iload dec 10 1 10g", 'echo "noise meas $&onoise_total"']
    return "\n".join(lines + drift_control(vdd, corner_c))


def drift_control(vdd, corner_c):
    """V_REF and V_MEAS at code 4 at the temperatures of DRIFT_C other than the corner's, and both taps at all.

    The temperature moves in the control block, and the corner's own
    temperature is set again at the end.
    """
    lines = []
    for celsius in DRIFT_C:
        lines.append(f"option temp={celsius:g}")
        if celsius != corner_c:
            tag = f"drift_point {celsius:g}"
            for gain in GAINS:
                lines += codes(gain, MIDDLE_CODE, vdd) + reference_mode(vdd)
                lines += load_sweep("ref", gain, MIDDLE_CODE, tag)
                lines += measurement_mode(vdd) + load_sweep("meas", gain, MIDDLE_CODE, tag)
        lines += codes(NOISE_GAIN, MIDDLE_CODE, vdd) + tap_control(vdd, "vmux", "tap_block", celsius)
    return lines + [f"option temp={corner_c:g}"]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.4f}n {value:.6g}" for time, value in points) + ")"


def pulse(vdd, first_tick, end_tick, high_at_zero=False):
    """Ideal control that is high from first_tick to end_tick, in ticks after HOLD_START_NS."""
    edge = 0.2
    first = HOLD_START_NS + first_tick * TICK_NS
    end = HOLD_START_NS + end_tick * TICK_NS
    points = [(0, 0)]
    if high_at_zero:
        points = [(0, vdd), (HOLD_START_NS, vdd), (HOLD_START_NS + edge, 0)]
    return pwl(points + [(first, 0), (first + edge, vdd), (end, vdd), (end + edge, 0)])


def hold_sources(vdd):
    """Hold controls of one frame, with the measurement hold tracking at time zero.

    EN_MEAS opens at HOLD_START_NS, and the ticks after it follow the sequencer:
    RST_MEAS in ticks 1 and 2, EN_MEAS in 4 to 14, EN_REF in 20 to 30. The
    reference hold stays in reset until tick 19, so no node floats. SEL_MEAS
    passes the measurement hold until tick 32 and again from tick 48.
    """
    release = HOLD_START_NS + 19 * TICK_NS
    reset_ref = pwl([(0, vdd), (release, vdd), (release + 0.2, 0)])
    deselect = HOLD_START_NS + 32 * TICK_NS
    select = HOLD_START_NS + 48 * TICK_NS
    selection = pwl([(0, vdd), (deselect, vdd), (deselect + 0.2, 0), (select, 0),
                     (select + 0.2, vdd)])
    lines = [f"Ven_meas en_meas_ideal 0 {pulse(vdd, 4, 15, high_at_zero=True)}",
             f"Vrst_meas rst_meas_ideal 0 {pulse(vdd, 1, 3)}",
             f"Vrst_ref rst_ref_ideal 0 {reset_ref}",
             f"Ven_ref en_ref_ideal 0 {pulse(vdd, 20, 31)}",
             f"Vsel sel_meas_ideal 0 {selection}"]

    # Drive each control through two kit inverters, as the sequencer's outputs are driven
    for name in ("en_meas", "rst_meas", "rst_ref", "en_ref", "sel_meas"):
        lines.append(f"X{name}_1 {name}_b {name}_ideal vdda 0 sg13g2_inv_1")
        lines.append(f"X{name}_2 {name} {name}_b vdda 0 sg13g2_inv_2")
    return "\n".join(lines)


def hold_control(vdd):
    """Sample the measurement hold once at each G, and at SELECT_GAINS run on to both selects."""
    threshold = vdd / 2
    lines = ["save v(vmux) v(en_meas) v(sel_meas) v(xfront_end.vref) v(xfront_end.vmeas)"]
    for gain in GAINS:
        last_tick = 48 if gain in SELECT_GAINS else 15
        stop = HOLD_START_NS + last_tick * TICK_NS + HOLD_AFTER_NS
        lines += codes(gain, MIDDLE_CODE, vdd)
        lines += ["op", f'echo "hold_vs {gain} $&v(vmux)"',
                  f"tran 0.2n {stop:.1f}n 0 {HOLD_STEP_NS:g}n",
                  f"meas tran t_close_{gain} when v(en_meas)={threshold} rise=1",
                  f"meas tran t_open_{gain} when v(en_meas)={threshold} fall=2",
                  f"let before_{gain} = t_open_{gain} - 1n",
                  f"let after_{gain} = t_open_{gain} + {READ_DELAY_NS:g}n",
                  f"let start_{gain} = t_close_{gain} - 1n",
                  f"meas tran held_{gain} find v(vmux) at=$&before_{gain}",
                  f"meas tran opened_{gain} find v(vmux) at=$&after_{gain}",
                  f"meas tran reset_{gain} find v(vmux) at=$&start_{gain}",
                  f'echo "hold {gain} $&t_close_{gain} $&t_open_{gain} $&reset_{gain} '
                  f'$&held_{gain} $&opened_{gain}"']
        if gain in SELECT_GAINS:
            lines += select_control(threshold, gain)
    return "\n".join(lines)


def select_control(threshold, gain):
    """Read each hold and the mux output on either side of the select that passes the hold.

    The reference hold is selected at tick 32 and the measurement hold at tick 48.
    """
    lines = [f"meas tran t_ref_{gain} when v(sel_meas)={threshold} fall=1",
             f"meas tran t_meas_{gain} when v(sel_meas)={threshold} rise=1"]
    for name, node in (("ref", "vref"), ("meas", "vmeas")):
        tag = f"{name}_{gain}"
        lines += [f"let before_{tag} = t_{tag} - 1n",
                  f"let after_{tag} = t_{tag} + {READ_DELAY_NS:g}n",
                  f"meas tran mux_{tag} find v(vmux) at=$&before_{tag}",
                  f"meas tran unselected_{tag} find v(xfront_end.{node}) at=$&before_{tag}",
                  f"meas tran selected_{tag} find v(xfront_end.{node}) at=$&after_{tag}",
                  f'echo "select {name} {gain} $&mux_{tag} $&unselected_{tag} '
                  f'$&selected_{tag}"']
    return lines


HOLD = """
%s
%s
.control
set num_threads=1
%s
.endc
"""

# Buffer in unity gain into the ADC's 2 pF, fed through the mux's 5 kohm as
# the buffer step bench feeds it. The NMOS diode stands for the sense mirror's
# input on IMIR.
BUFFER = """
Vsupply vdda 0 {vdd}
Xbias vdda 0 0 imir ibias itemp iped bias
* Temperature string as the bias's ITEMP and IPED load
Xtemperature vdda 0 itemp iped 0 vtemp temperature
Xsense imir imir 0 0 sg13_lv_nmos w=4u l=2u
Vstep source 0 dc 0.12 ac 1 pwl(0 0.12 100n 0.12 101n 0.28 600n 0.28 601n 0.12 1100n 0.12)
Xsource source drive 0 rppd w=0.5u l=9.6u
Vprobe drive in 0
Xdut vdda 0 0 in out out ibias buffer
Xload out 0 cap_cmim w=36.5u l=36.5u
.control
set num_threads=1

* Read both ends of the input window
alter vstep dc=0.1
op
echo "buffer_point low $&v(in) $&v(out)"
alter vstep dc=0.3
op
echo "buffer_point high $&v(in) $&v(out)"

* Measure the input capacitance at 1 MHz
ac lin 1 1meg 1meg
let cin = imag(i(vprobe)/v(in))/(2*pi*1e6)
echo "buffer_input $&cin"

* Integrate the output noise in the middle of the window
alter vstep dc=0.2
noise v(out) vstep dec 10 1 10g
echo "buffer_noise $&onoise_total"

* Step up and down
alter vstep dc=0.12
tran 0.05n 1100n 0 0.1n
linearize v(out)
let t = time
let vout = v(out)
let band = 0.16/%g

* Average each final value over the end of its half
let window = (t ge 540n) and (t le 595n)
let final_up = mean(vout*window)/mean(window)
let window = (t ge 1040n) and (t le 1095n)
let final_down = mean(vout*window)/mean(window)

* Find the last sample outside the band after each edge
let half = (t ge 100n) and (t le 600n)
let last_up = vecmax(t*half*(abs(vout - final_up) gt band))
let half = (t ge 600n) and (t le 1100n)
let last_down = vecmax(t*half*(abs(vout - final_down) gt band))
let settle_up_ns = 1e9*(last_up - 100n)
let settle_down_ns = 1e9*(last_down - 600n)

* Print only a settled, full-size step
let sane = (abs(final_up - 0.28) lt 10m) and (abs(final_down - 0.12) lt 10m)
let sane = sane and (last_up lt 540n) and (last_down lt 1040n)
let sane = sane and (settle_up_ns gt 0) and (settle_down_ns gt 0)
if sane
  echo "buffer_settle $&settle_up_ns $&settle_down_ns"
end
.endc
""" % SETTLE_BAND


# Block results

def hold_parameters(lines):
    """Sampling time constant and pedestal at each G, and the reset level."""
    gains = [str(gain) for gain in GAINS]
    settled = keyed(lines, "hold_vs", gains, 1, "hold V_S")
    held = keyed(lines, "hold", gains, 5, "hold")
    tau, pedestal, reset = [], [], []
    for gain in gains:
        vs = settled[gain][0]
        closed, opened, reset_v, before, after = held[gain]
        window_ns = 1e9 * (opened - closed)
        tau.append(sample_time_constant(window_ns, vs, reset_v, before))
        pedestal.append(after - before)
        reset.append(reset_v)
        spice.say(f"hold at gain {gain}: V_S {vs:.6f} V, held {before:.6f} V after "
                  f"{window_ns:.1f} ns from {reset_v * 1e3:.3f} mV")
    return {"sample_tau_ns": tau, "pedestal_v": pedestal, "reset_level_v": sum(reset) / len(reset)}


def select_parameters(lines):
    """Share of the mux output that each hold takes on as it is selected, and its fixed step.

    A select moves the hold by share x (mux output - hold) + step. Each hold is
    selected once at each of SELECT_GAINS, with the other hold at another
    distance, and the line through the two gives its share and step.
    """
    found = {}
    for row in spice.values(lines, "select"):
        if len(row) != 5 or row[0] not in ("ref", "meas") or row[1] not in map(str, SELECT_GAINS):
            raise ModelError(f"garbled select line: {' '.join(row)}")
        if (row[0], row[1]) in found:
            raise ModelError(f"two select lines for {row[0]} at gain {row[1]}")
        found[(row[0], row[1])] = numbers(row[2:], 3, "select")
    values = {}
    for name, hold in (("ref", "reference"), ("meas", "measurement")):
        gaps, steps = [], []
        for gain in map(str, SELECT_GAINS):
            if (name, gain) not in found:
                raise ModelError(f"no select line for {name} at gain {gain}")
            mux, unselected, selected = found[(name, gain)]
            gaps.append(mux - unselected)
            steps.append(selected - unselected)
        if abs(gaps[1] - gaps[0]) < 0.02:
            raise ModelError(f"the {hold} hold sits {1e3 * gaps[0]:.1f} and {1e3 * gaps[1]:.1f} mV "
                             "from the mux output at its selects, too close to part share from step")
        step, share = line_fit(gaps, steps)
        values[f"{hold}_share"] = share
        values[f"{hold}_select_v"] = step
    return values


def buffer_parameters(lines):
    points = keyed(lines, "buffer_point", ("low", "high"), 2, "buffer operating point")
    (low_in, low_out), (high_in, high_out) = points["low"], points["high"]
    gain = (high_out - low_out) / (high_in - low_in)
    up_ns, down_ns = single(lines, "buffer_settle", 2, "buffer settling")
    settle_ns = max(up_ns, down_ns)
    return {"buffer_gain": gain,
            "buffer_offset_v": low_out - gain * low_in,
            "buffer_tau_ns": settle_ns / math.log(SETTLE_BAND),
            "buffer_noise_v": single(lines, "buffer_noise", 1, "buffer noise")[0]}, settle_ns


def buffer_input_capacitance(lines):
    capacitance = single(lines, "buffer_input", 1, "buffer input capacitance")[0]
    if not 0 < capacitance < 1e-12:
        raise ModelError(f"buffer input capacitance {capacitance:.3g} F lies outside 0 to 1 pF")
    return capacitance


# Parameter files

ORDER = ("rail_on_v", "rail_off_level_v", "reference_v", "reference_slope", "level_v", "gain",
         "curvature_per_v", "level_step_v", "gain_step", "curvature_step_per_v", "sample_tau_ns",
         "pedestal_v", "reference_share", "reference_select_v", "measurement_share",
         "measurement_select_v", "reset_level_v", "reference_noise_v", "measurement_noise_v",
         "buffer_gain", "buffer_offset_v", "buffer_tau_ns", "buffer_noise_v",
         "corner_temperature_c", "reference_drift_v", "gain_drift", "level_drift_v", "tap_v",
         "tap_slope_v_per_c", "tap_curvature_v_per_c2")
TRIM_ORDER = ("gain", "code", "slope_v_per_ma", "intercept_v", "vref_v", "tap_intercept_v",
              "tap_slope_v_per_ma", "tap_intercept_drift_v", "tap_slope_drift_v_per_ma",
              "temperature_difference_v", "temperature_count")


def literal(value):
    """A SystemVerilog number; integers stay integers."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{value!r} is not a number")
    if isinstance(value, int):
        return str(value)
    if not math.isfinite(value):
        raise ModelError(f"{value} is not finite")
    return f"{value:.9g}"


def assignments(values, order):
    """One SystemVerilog assignment per element, in the order given."""
    lines = []
    for name in order:
        if name not in values:
            raise ModelError(f"no value for {name}")
        value = values[name]
        if not isinstance(value, list):
            lines.append(f"{name} = {literal(value)};")
            continue
        for index, item in enumerate(value):
            if isinstance(item, list):
                lines += [f"{name}[{index}][{bit}] = {literal(step)};"
                          for bit, step in enumerate(item)]
            else:
                lines.append(f"{name}[{index}] = {literal(item)};")
    return lines


def header(title, corner, conditions):
    return [f"// {title}",
            f"// Generated by the model bench ({BENCH}) at corner {corner}.",
            "// Do not edit: run the bench again instead.",
            f"// {conditions}"]


def write_parameters(path, values, corner, conditions):
    lines = header("measrail model parameters", corner, conditions) + assignments(values, ORDER)
    path.write_text("\n".join(lines) + "\n")


def write_trim(path, values, corner, conditions):
    lines = header("measrail trim result and tap line", corner, conditions)
    path.write_text("\n".join(lines + assignments(values, TRIM_ORDER)) + "\n")


def quiet(values):
    """The parameters with every noise term at zero, for comparing with operating points."""
    result = dict(values)
    for name in ("reference_noise_v", "measurement_noise_v", "buffer_noise_v"):
        result[name] = 0.0
    return result


# Model runs in Icarus

def compile_model(bench, include, program, options=()):
    """Compile a bench with the sequencer and the model, whose parameters come from include."""
    command = ["iverilog", "-g2012", *options, "-I", str(include), "-I", str(HARNESS_FOLDER),
               "-o", str(program), str(bench), str(MODEL), str(SEQUENCER)]
    spice.say(f"iverilog {program.name}")
    done = subprocess.run(command, capture_output=True, text=True)
    program.with_suffix(".compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise spice.SimulationError(f"{program.stem}: iverilog exit {done.returncode}: "
                                    f"{(done.stdout + done.stderr).strip()}")
    return program


def run_model(program, arguments, name, timeout_s=3600):
    """Run one compiled model bench in vvp and return its output lines."""
    folder = program.parent
    spice.say(f"vvp {program.name} for {name}")
    try:
        done = subprocess.run(["vvp", "-n", str(program), *arguments], cwd=folder,
                              capture_output=True, text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise spice.SimulationError(f"{name}: vvp ran past {timeout_s} s") from None
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    if done.returncode != 0:
        raise spice.SimulationError(f"{name}: vvp exit {done.returncode}, see {name}.log")
    for line in output.splitlines():
        if line.startswith(("FATAL", "ERROR", "Error")) or ": error" in line.lower():
            raise spice.SimulationError(f"{name}: {line.strip()}")
    return done.stdout.splitlines()


def frames_text(points):
    return "".join(f"{gain} {code} {current:.6f}\n" for gain, code, current in points)


def supply_arguments(supplies, taps):
    analog_v, rail_v = supplies
    intercept_v, slope_v_per_ma = taps
    return [f"+analog={analog_v:.6f}", f"+rail={rail_v:.6f}",
            f"+tap_intercept={intercept_v:.9e}", f"+tap_slope={slope_v_per_ma:.9e}"]


def model_readings(program, points, name, supplies, taps):
    """Readings of the quiet model for (gain, code, current) frames, paired as bench_trim does.

    The quiet model's noise terms are zero, so one reading makes a trim point.
    """
    (program.parent / f"{name}.frames").write_text(frames_text(points))
    arguments = [f"+frames={name}.frames", *supply_arguments(supplies, taps)]
    found = bench_trim.readings(points, run_model(program, arguments, name), name)
    return [Reading(r.gain, r.code, r.current_ma, r.vref_v, r.vmeas_v, count=1, source="model",
                    least_count=1) for r in found]


def model_taps(program, codes_chosen, celsius, pairs, supplies, taps, name):
    """Temperature pairs of the quiet model with the die at celsius and a request held high."""
    gain, code = codes_chosen
    (program.parent / f"{name}.frames").write_text(frames_text([(gain, code, LOW_MA)]))
    arguments = [f"+frames={name}.frames", f"+temperature_pairs={pairs}", f"+die={celsius:g}",
                 *supply_arguments(supplies, taps)]
    return tap_pairs(run_model(program, arguments, name), pairs, name)


def model_trim(program, supplies, taps):
    """G search at the middle code, then K search at the chosen G."""
    points = [(gain, MIDDLE_CODE, current) for gain in GAINS for current in (LOW_MA, HIGH_MA)]
    search = model_readings(program, points, "model_trim_gain", supplies, taps)
    spans = gain_spans(search)
    gain = choose_gain(search)
    spice.say("model spans " + ", ".join(f"{spans[g]:.1f}" for g in GAINS)
              + f" mV, chose gain {gain}")
    points = [(gain, code, current) for code in CODES for current in (LOW_MA, HIGH_MA)]
    readings = model_readings(program, points, "model_trim_code", supplies, taps)
    return trim_at_gain(readings, gain), readings


# Trim yield on the noisy model

def study_text(parts, count, seed_base):
    """Points of the yield harness, 'seed gain code current_ma count', for each part's points."""
    return "".join(f"{seed_base + part} {gain} {code} {current:.6f} {count}\n"
                   for part, points in enumerate(parts) for gain, code, current in points)


def study_readings(lines, parts, count, name):
    """Each part's trim points, the means of count readings of the noisy model."""
    frames = [(part, point) for part, points in enumerate(parts) for point in points
              for _ in range(count)]
    rows = spice.values(lines, "reading")
    if len(rows) != len(frames):
        raise ModelError(f"{name}: expected {len(frames)} readings, found {len(rows)}")
    raw = [[] for _ in parts]
    for number, (row, (part, (gain, code, current))) in enumerate(zip(rows, frames), start=1):
        frame, vref_v, vmeas_v = numbers(row, 3, f"{name} reading")
        if frame != number:
            raise ModelError(f"{name}: reading {' '.join(row)} in place of frame {number}")
        raw[part].append(RawReading(gain, code, current, vref_v, vmeas_v))
    return [average(readings, "model", least_count=count) for readings in raw]


def study(program, parts, count, search, supplies, taps):
    """Run one search of every part in one vvp run and return each part's trim points."""
    name = f"yield_{search}_{count}"
    (program.parent / f"{name}.points").write_text(study_text(parts, count,
                                                              YIELD_SEEDS[(search, count)]))
    arguments = [f"+points={name}.points", *supply_arguments(supplies, taps)]
    return study_readings(run_model(program, arguments, name), parts, count, name)


def trim_parts(program, count, supplies, taps):
    """Trim YIELD_PARTS parts on the noisy model, as the product trims, with count readings a point.

    A part whose readings the trim refuses gets None.
    """
    search = [(gain, MIDDLE_CODE, current) for gain in GAINS for current in (LOW_MA, HIGH_MA)]
    gains = []
    for readings in study(program, [search] * YIELD_PARTS, count, "gain", supplies, taps):
        try:
            gains.append(choose_gain(readings))
        except TrimError as refusal:
            spice.say(f"gain search refused, {refusal}")
            gains.append(None)

    # Search K only on the parts that have a G
    searched = [part for part, gain in enumerate(gains) if gain is not None]
    parts = [[(gains[part], code, current) for code in CODES for current in (LOW_MA, HIGH_MA)]
             for part in searched]
    trims = [None] * YIELD_PARTS
    for part, readings in zip(searched, study(program, parts, count, "code", supplies, taps)):
        try:
            trims[part] = trim_at_gain(readings, gains[part])
        except TrimError as refusal:
            spice.say(f"code search refused, {refusal}")
    return trims


def line_error_pct(trim, readings):
    """Largest error of a part's line over noiseless readings, as a share of the 9 mA span."""
    return max(100 * abs(trim.line.current(r.difference_v) - r.current_ma) / (HIGH_MA - LOW_MA)
               for r in readings)


def trim_yield(trims, quiet):
    """Share of parts within YIELD_LIMIT_PCT, and the mean and worst of the parts' errors.

    quiet maps each part's (G, K) to the quiet model's readings at YIELD_CURRENTS_MA.
    A refused part counts as outside the limit and has no error.
    """
    errors = [line_error_pct(trim, quiet[(trim.gain, trim.code)]) for trim in trims if trim]
    if not errors:
        raise ModelError("the trim refused every part")
    passed = sum(error <= YIELD_LIMIT_PCT for error in errors)
    return passed / len(trims), sum(errors) / len(errors), max(errors)


def code_counts(trims):
    counts = {}
    for trim in trims:
        key = "refused" if trim is None else f"G {trim.gain}, K {trim.code}"
        counts[key] = counts.get(key, 0) + 1
    return ", ".join(f"{key} ({number})" for key, number in sorted(counts.items()))


def yield_study(noisy, quiet, supplies, taps):
    """trim_yield_COUNT, trim_error_mean_pct_COUNT and trim_error_worst_pct_COUNT for each count."""
    figures = {}
    lines = {}
    for count in YIELD_COUNTS:
        readings = "1 reading" if count == 1 else f"{count} readings"
        spice.say(f"trim of {YIELD_PARTS} parts on the noisy model, {readings} a point")
        trims = trim_parts(noisy, count, supplies, taps)
        spice.say(f"codes with {readings} a point: {code_counts(trims)}")

        # Read the quiet model once at each pair of codes that a part chose
        for gain, code in sorted({(trim.gain, trim.code) for trim in trims if trim}):
            if (gain, code) not in lines:
                points = [(gain, code, current) for current in YIELD_CURRENTS_MA]
                lines[(gain, code)] = model_readings(quiet, points, f"yield_quiet_{gain}_{code}",
                                                     supplies, taps)
        share, mean, worst = trim_yield(trims, lines)
        figures[f"trim_yield_{count}"] = share
        figures[f"trim_error_mean_pct_{count}"] = mean
        figures[f"trim_error_worst_pct_{count}"] = worst
        figures[f"trim_refused_{count}"] = sum(trim is None for trim in trims)
    return figures


def lap(stage, since):
    """Say how long a stage took and start the next."""
    now = time.monotonic()
    spice.say(f"{stage} took {now - since:.1f} s")
    return now


def compare(name, model, transistors):
    """Say the held values of the model and the macro at the chosen codes."""
    for label, readings in (("model", model), ("transistors", transistors)):
        values = ", ".join(f"{r.current_ma:g} mA: V_REF {r.vref_v:.5f} V, V_MEAS {r.vmeas_v:.5f} V"
                           for r in readings)
        spice.say(f"{label} at {name}, {values}")


def main():
    vdd = float(spice.environment("SIGNOFF_VDD"))
    vcore = float(spice.environment("SIGNOFF_VCORE"))
    temperature = float(spice.environment("SIGNOFF_TEMP"))
    corner = spice.environment("SIGNOFF_CORNER")
    folder = Path(spice.environment("SIGNOFF_DIR"))
    process = spice.environment("SIGNOFF_PROCESS")
    conditions = f"{process}, VDDA {vdd:g} V, monitored rail {vcore:g} V, {temperature:g} C"
    started = time.monotonic()
    mark = started

    # Mirror
    if temperature not in DRIFT_C:
        raise ModelError(f"the corner's temperature {temperature:g} C is none of the drift "
                         f"temperatures {', '.join(f'{c:g}' for c in DRIFT_C)} C")
    spice.say(f"mirror operating points at {corner}, every G, codes 0, 1, 2 and 4, and at "
              f"code 4 and both taps at {', '.join(f'{c:g}' for c in DRIFT_C)} C")
    rail_file = folder / "model_rail.txt"
    rail_file.unlink(missing_ok=True)
    body = MIRROR % (BLOCKS % LOW_MA, mirror_control(vdd, vcore, temperature))
    lines = spice.run(spice.deck("model mirror", body, FILES), "model_mirror")
    points = mirror_points(lines)
    values = mirror_parameters(points)
    tap_intercept_v, tap_slope_v_per_ma = tap_line(points)
    worst_tap_uv = 1e6 * max(abs(p.drop_v - tap_intercept_v - tap_slope_v_per_ma * p.current_ma)
                             for p in points)
    spice.say(f"tap line {tap_intercept_v * 1e3:.4f} mV + {tap_slope_v_per_ma * 1e3:.5f} mV/mA, "
              f"largest residual {worst_tap_uv:.1f} uV")
    values["rail_on_v"] = rail_on(rail_sweep(rail_file))
    off = keyed(lines, "off", ("ref", "meas"), 1, "rail off")
    values["rail_off_level_v"] = (off["ref"][0] + off["meas"][0]) / 2
    noise = keyed(lines, "noise", ("ref", "meas"), 1, "hold noise")
    values["reference_noise_v"] = noise["ref"][0]
    values["measurement_noise_v"] = noise["meas"][0]
    ktc_uv = 1e6 * ktc_v(temperature)
    spice.say(f"rail on from TAP_LO {values['rail_on_v']:.3f} V, V_S with the rail off "
              f"{off['ref'][0] * 1e3:.4f} mV (reference) and {off['meas'][0] * 1e3:.4f} mV "
              f"(measurement)")
    spice.say(f"hold noise {noise['ref'][0] * 1e6:.1f} uV (reference) and "
              f"{noise['meas'][0] * 1e6:.1f} uV (measurement), kT/C share {ktc_uv:.1f} uV")

    # Temperature terms of the readings, the tap line and the taps
    values["corner_temperature_c"] = temperature
    others = [celsius for celsius in DRIFT_C if celsius != temperature]
    drifted = drift_points(lines, others) | {temperature: corner_points(points)}
    values.update(reading_drift(drifted, temperature))
    tap_drift = tap_line_drift(drifted, temperature)
    block_taps = tap_values(lines, "tap_block", DRIFT_C)
    values.update(tap_terms(block_taps))
    for celsius in DRIFT_C:
        upper, lower = block_taps[celsius]
        spice.say(f"taps at {celsius:g} C on the front end: upper {upper:.6f} V, lower "
                  f"{lower:.6f} V, difference {(upper - lower) * 1e3:.3f} mV")
    mark = lap("mirror", mark)

    # Buffer
    spice.say("buffer operating points, input capacitance, noise and step")
    lines = spice.run(spice.deck("model buffer", BUFFER), "model_buffer")
    buffer, settle_ns = buffer_parameters(lines)
    values.update(buffer)
    buffer_input = buffer_input_capacitance(lines)
    mark = lap("buffer", mark)

    # Holds
    # The buffer's input capacitance loads the mux output, as the buffer does in the macro.
    spice.say(f"measurement hold in transient at every G, {HIGH_MA} mA, and both selects at "
              f"gains {SELECT_GAINS[0]} and {SELECT_GAINS[1]}, with {buffer_input * 1e15:.2f} fF "
              "for the buffer's input")
    blocks = BLOCKS % HIGH_MA + f"Cbuffer_input vmux 0 {buffer_input:.4e}\n"
    lines = spice.run(spice.deck("model holds", HOLD % (blocks, hold_sources(vdd),
                                                        hold_control(vdd)), FILES), "model_hold")
    values.update(hold_parameters(lines))
    values.update(select_parameters(lines))
    mark = lap("holds", mark)
    for name in ORDER:
        spice.say(f"{name} {values[name]}")

    # Write the parameters, and a copy without noise for the trim
    write_parameters(folder / PARAMETERS, values, corner, conditions)
    (folder / "model_trim").mkdir(exist_ok=True)
    write_parameters(folder / "model_trim" / PARAMETERS, quiet(values), corner,
                     conditions + ", noise terms at zero for the trim")

    # Trim the model
    # The noise terms are left out, so that the model's span compares with the
    # operating points of the transistors, which carry no noise.
    spice.say("model trim in Icarus")
    program = compile_model(TRIM_BENCH, folder / "model_trim", folder / "model_trim.vvp")
    taps = (tap_intercept_v, tap_slope_v_per_ma)
    chosen, readings = model_trim(program, (vdd, vcore), taps)
    spice.say(f"model chose code {chosen.code}, span {chosen.span_mv:.2f} mV, "
              f"V_REF {chosen.vref_v:.4f} V")

    # Read the temperature point at 27 C and both taps at each drift temperature
    spice.say(f"model taps at {', '.join(f'{c:g}' for c in DRIFT_C)} C, {LEAST_COUNT} pairs "
              f"at {REFERENCE_C:g} C for the trim's temperature point")
    model_pairs = {}
    for celsius in DRIFT_C:
        pairs = LEAST_COUNT if celsius == REFERENCE_C else 1
        model_pairs[celsius] = model_taps(program, (chosen.gain, chosen.code), celsius, pairs,
                                          (vdd, vcore), taps, f"model_taps_{celsius:g}")
    point = average_temperature([RawTemperature(*pair) for pair in model_pairs[REFERENCE_C]],
                                "model")
    spice.say(f"model D27 {point.difference_v * 1e3:.4f} mV from {point.count} pairs")
    trim = {"gain": chosen.gain, "code": chosen.code,
            "slope_v_per_ma": chosen.line.slope_v_per_ma,
            "intercept_v": chosen.line.intercept_v, "vref_v": chosen.vref_v,
            "tap_intercept_v": tap_intercept_v, "tap_slope_v_per_ma": tap_slope_v_per_ma,
            **tap_drift, "temperature_difference_v": point.difference_v,
            "temperature_count": point.count}
    write_trim(folder / TRIM, trim, corner, conditions)
    mark = lap("model trim", mark)

    # Read the whole macro at the model's codes
    spice.say(f"macro operating points at gain {chosen.gain}, code {chosen.code}")
    groups = [(chosen.gain, current, [chosen.code]) for current in (LOW_MA, HIGH_MA)]
    macro = bench_trim_dc.simulate(groups, vdd, "model_macro")
    transistor_mv = span_mv(macro, chosen.gain, chosen.code)
    compare(f"gain {chosen.gain} and code {chosen.code}",
            [r for r in readings if r.code == chosen.code], macro)

    # Read both taps of the whole macro at each drift temperature
    control = codes(chosen.gain, chosen.code, vdd)
    for celsius in DRIFT_C:
        control += [f"option temp={celsius:g}"] + tap_control(vdd, "vout", "tap_macro", celsius)
    text = spice.deck("model macro taps", bench_trim_dc.BODY % "\n".join(control), bench_trim_dc.FILES)
    macro_taps = tap_values(spice.run(text, "model_macro_taps"), "tap_macro", DRIFT_C)
    tap_errors = {}
    for celsius in DRIFT_C:
        model_upper, model_lower = model_pairs[celsius][0]
        upper, lower = macro_taps[celsius]
        tap_errors[celsius] = difference_error_pct(model_upper - model_lower, upper - lower)
        spice.say(f"taps at {celsius:g} C, model: upper {model_upper:.6f} V, lower "
                  f"{model_lower:.6f} V, D {(model_upper - model_lower) * 1e3:.4f} mV; "
                  f"transistors: upper {upper:.6f} V, lower {lower:.6f} V, "
                  f"D {(upper - lower) * 1e3:.4f} mV; D differs by {tap_errors[celsius]:.4f} %")
    mark = lap("macro", mark)

    # Trim many parts on the noisy model and check each line against the quiet model
    noisy = compile_model(YIELD_BENCH, folder, folder / "model_yield.vvp")
    yields = yield_study(noisy, program, (vdd, vcore), taps)
    mark = lap("trim yield", mark)
    spice.say(f"took {time.monotonic() - started:.0f} s")

    # Report the figures and keep a plain copy
    figures = {"span_error_pct": span_error_pct(chosen.span_mv, transistor_mv),
               "model_span_mv": chosen.span_mv,
               "transistor_span_mv": transistor_mv,
               "gain": chosen.gain,
               "code": chosen.code,
               "noise_uv": 1e6 * reading_noise(values["reference_noise_v"],
                                                values["measurement_noise_v"],
                                                values["buffer_noise_v"]),
               "ktc_uv": ktc_uv,
               "settle_ns": settle_ns,
               "temperature_model_error_pct": max(tap_errors.values()),
               "model_d27_mv": 1e3 * point.difference_v} | yields
    record = {"bench": BENCH, "corner": corner, "conditions": conditions,
              "parameters": {name: values[name] for name in ORDER},
              "taps": {f"{celsius:g}": {"model": model_pairs[celsius][0],
                                        "transistors": macro_taps[celsius]}
                       for celsius in DRIFT_C},
              "trim": trim | {"span_mv": chosen.span_mv, "low_v": chosen.low_v,
                              "high_v": chosen.high_v, "room_v": chosen.room_v},
              "figures": figures}
    (folder / "parameters.json").write_text(json.dumps(record, indent=2) + "\n")
    print(f"span_error_pct = {figures['span_error_pct']:.4f}")
    print(f"model_span_mv = {chosen.span_mv:.3f}")
    print(f"transistor_span_mv = {transistor_mv:.3f}")
    print(f"gain = {chosen.gain}")
    print(f"code = {chosen.code}")
    print(f"noise_uv = {figures['noise_uv']:.1f}")
    print(f"ktc_uv = {ktc_uv:.1f}")
    print(f"settle_ns = {settle_ns:.2f}")
    print(f"temperature_model_error_pct = {figures['temperature_model_error_pct']:.4f}")
    print(f"model_d27_mv = {figures['model_d27_mv']:.4f}")
    for count in YIELD_COUNTS:
        print(f"trim_yield_{count} = {yields[f'trim_yield_{count}']:.4f}")
        print(f"trim_error_mean_pct_{count} = {yields[f'trim_error_mean_pct_{count}']:.4f}")
        print(f"trim_error_worst_pct_{count} = {yields[f'trim_error_worst_pct_{count}']:.4f}")
        print(f"trim_refused_{count} = {yields[f'trim_refused_{count}']}")
    return 0


def command():
    """Exit status for signoff: 1 when a simulation fails or a reading is missing."""
    return spice.exit_status(main, "model", TrimError, ModelError)


if __name__ == "__main__":
    sys.exit(command())
