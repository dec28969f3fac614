"""Synthetic part of the temperature bench tests."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from measrail.temperature import REFERENCE_K, ZERO_C_K, Coefficients, load_coefficients

CASES = Path(__file__).parent / "cases"
COEFFICIENTS_FILE = CASES / "temperature_coefficients_per_code.toml"
COEFFICIENTS = load_coefficients(COEFFICIENTS_FILE)

# V_REF at 0.2 V, and a D27 of 80 mV above a lower tap at 0.17 V
VREF_V = 0.2
LOWER_V = 0.17
D27_V = 0.08

# Sources that carry a logic level, each at 0 V or at VDDA
LOGIC = ("vg0", "vg1", "vg2", "vk0", "vk1", "vk2", "ven_ref", "ven_meas", "vsel", "ven_temp",
         "vtemp_tap")


def raw_for(temperature_c, coefficients):
    """T_raw that the correction takes to a true temperature, by Newton steps."""
    raw_c = temperature_c
    for _ in range(50):
        step = 1e-3
        slope = (coefficients.temperature_c(raw_c + step)
                 - coefficients.temperature_c(raw_c - step)) / (2 * step)
        raw_c -= (coefficients.temperature_c(raw_c) - temperature_c) / slope
    return raw_c


@dataclass
class Part:
    """A monitor whose apparent current and tap difference follow the given coefficients.

    Its span is 153 mV at chosen_gain, about 1.13 times more a G step, and code 5
    centres it in the window. zero_shift_ma moves the current that the part
    reads at a temperature, as a zero that the coefficients do not know.
    """
    coefficients: Coefficients = COEFFICIENTS
    chosen_gain: int = 3
    zero_shift_ma: dict = field(default_factory=dict)

    def apparent_ma(self, current_ma, celsius, gain):
        current_ma += self.zero_shift_ma.get(celsius, 0.0)
        return (current_ma * self.coefficients.gain_factor(celsius, gain)
                + self.coefficients.offset_ma(celsius, gain))

    def vmeas_v(self, gain, code, current_ma, celsius):
        scale = 1.13 ** (gain - self.chosen_gain)
        apparent_ma = self.apparent_ma(current_ma, celsius, gain)
        return VREF_V + scale * (-0.08 + 0.017 * (apparent_ma - 0.5)) + 0.01 * (code - 5)

    def difference_v(self, celsius):
        """Tap difference of the PTAT string, D27 times the absolute raw temperature."""
        return D27_V * (raw_for(celsius, self.coefficients) + ZERO_C_K) / REFERENCE_K

    def tap_v(self, upper, celsius):
        return LOWER_V + (self.difference_v(celsius) if upper else 0.0)


@dataclass(frozen=True)
class Echo:
    """One echoed line of a deck, with the sources as they stood at its operating point."""
    line: str
    state: dict


def _number(text, header):
    """A source value, a header parameter in braces, or a value in milliunits."""
    if text.startswith("{") and text.endswith("}"):
        return header.get(text[1:-1])
    if text.endswith("m"):
        return float(text[:-1])
    return float(text)


class OperatingPoints:
    """Stand-in for ngspice that walks the control lines of an operating-point deck.

    It keeps the value of every source, answers each op from the synthetic part
    and each echo with the last op. header holds the corner header's vdd, vcore
    and temp, which stand until a deck alters them. An op at an unset
    temperature or supply, or with a logic level off 0 V and VDDA, is refused.
    """

    def __init__(self, part, header=None):
        self.part = part
        self.header = header or {}
        self.decks = {}
        self.echoes = {}

    def __call__(self, text, name):
        self.decks[name] = text
        body, control = text.split("\n.control\n", 1)
        state = {"temp": self.header.get("temp")}
        for source, value in re.findall(r"^([VI]\w+) \S+ 0 (\S+)$", body, re.M):
            state[source.lower()] = _number(value, self.header)
        lines = []
        echoes = self.echoes.setdefault(name, [])
        vout = None
        for line in control.split("\n.endc", 1)[0].splitlines():
            if line.startswith("option temp="):
                state["temp"] = float(line.split("=")[1])
            elif line.startswith("alter "):
                source, value = re.fullmatch(r"alter (\w+) dc=(\S+)", line).groups()
                state[source] = _number(value, self.header)
            elif line == "op":
                vout = self.operating_point(state, name)
            elif line.startswith("echo "):
                said = re.fullmatch(r'echo "(.*)\$&v\(vout\)"', line).group(1)
                lines.append(f"{said}{vout:.9f}")
                echoes.append(Echo(lines[-1], dict(state)))
            elif line != "set num_threads=1":
                raise AssertionError(f"{name}: unexpected control line {line!r}")
        return lines

    def operating_point(self, state, name):
        for needed in ("temp", "vanalog", "vcore"):
            if state.get(needed) is None:
                raise AssertionError(f"{name}: op with {needed} unset")
        vdda = state["vanalog"]
        for source in LOGIC:
            if state[source] not in (0.0, vdda):
                raise AssertionError(f"{name}: {source} at {state[source]} V with VDDA at {vdda} V")
        high = {source: state[source] == vdda for source in LOGIC}
        gain = sum(high[f"vg{bit}"] << bit for bit in range(3))
        code = sum(high[f"vk{bit}"] << bit for bit in range(3))
        mode = tuple(high[source] for source in ("ven_ref", "ven_meas", "vsel", "ven_temp"))
        if mode == (True, False, False, False):
            return VREF_V
        if mode == (False, True, True, False):
            return self.part.vmeas_v(gain, code, state["iload"], state["temp"])
        if mode == (False, False, True, True):
            return self.part.tap_v(high["vtemp_tap"], state["temp"])
        raise AssertionError(f"{name}: phases {mode} of EN_REF, EN_MEAS, SEL and EN_TEMP hold "
                             "no reading")
