"""Tests of the macro's LEF abstract."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LEF = ROOT / "build" / "lef" / "measrail.lef"
SCHEMATIC = ROOT / "cells" / "measrail.spice"
TECH_LEF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
TIMEOUT_S = 120

# OpenROAD lists each pin of the macro as: pin NAME DIRECTION USE
READ_SCRIPT = """\
read_lef {tech}
read_lef {lef}
set found 0
foreach lib [[ord::get_db] getLibs] {{
    set master [$lib findMaster measrail]
    if {{$master eq "NULL"}} {{continue}}
    set found 1
    puts "macro [$master getName] [$master getType] [$master getWidth] [$master getHeight]"
    foreach mterm [$master getMTerms] {{
        puts "pin [$mterm getName] [$mterm getIoType] [$mterm getSigType]"
    }}
}}
if {{!$found}} {{
    puts "no macro measrail"
    exit 1
}}
"""


def subcircuit_ports(path, name):
    """Give the ports of one .subckt, continuation lines included."""
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port for port in ports if "=" not in port]
    raise AssertionError(f"{path} holds no .subckt {name}")


@pytest.fixture(scope="module")
def abstract(tmp_path_factory):
    """The macro as OpenROAD reads it from the built LEF."""
    assert LEF.is_file(), f"{LEF} is missing: run make lef"
    assert TECH_LEF.is_file(), f"the kit's tech LEF {TECH_LEF} is missing"
    openroad = shutil.which("openroad")
    assert openroad, "openroad is missing from PATH"

    # Read the tech LEF, then the macro's
    script = tmp_path_factory.mktemp("lef") / "read_lef.tcl"
    script.write_text(READ_SCRIPT.format(tech=TECH_LEF, lef=LEF))
    print(f"test_lef: reading {LEF} with {openroad}")
    result = subprocess.run([openroad, "-no_init", "-exit", str(script)],
                            capture_output=True, text=True, timeout=TIMEOUT_S, check=False)
    assert result.returncode == 0, \
        f"openroad exited with {result.returncode}:\n{result.stdout}\n{result.stderr}"

    # Collect the macro line and the pins
    macro = None
    pins = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if words[:1] == ["macro"]:
            macro = words[1:]
        elif words[:1] == ["pin"]:
            assert len(words) == 4, f"unread pin line: {line}"
            assert words[1] not in pins, f"pin {words[1]} listed twice"
            pins[words[1]] = (words[2], words[3])
    assert macro is not None, f"openroad listed no macro:\n{result.stdout}"
    print(f"test_lef: macro {' '.join(macro)}, {len(pins)} pins")
    return macro, pins


def test_schematic_ports_are_read():
    ports = subcircuit_ports(SCHEMATIC, "measrail")
    assert "VDDA" in ports and "VOUT" in ports
    assert len(ports) == len(set(ports)) == 19


def test_macro_is_a_block_of_nonzero_size(abstract):
    macro, _ = abstract
    name, kind, width, height = macro
    assert name == "measrail"
    assert kind == "BLOCK"
    assert int(width) > 0 and int(height) > 0


def test_pins_are_the_ports_of_the_schematic(abstract):
    _, pins = abstract
    ports = set(subcircuit_ports(SCHEMATIC, "measrail"))
    assert set(pins) == ports, \
        f"only in the LEF: {sorted(set(pins) - ports)}, only in the schematic: {sorted(ports - set(pins))}"


@pytest.mark.parametrize("pin, use", [("VDDA", "POWER"), ("VSSA", "GROUND")])
def test_supplies_are_marked(abstract, pin, use):
    _, pins = abstract
    assert pins[pin] == ("INOUT", use)


def test_vout_is_an_analog_output(abstract):
    _, pins = abstract
    assert pins["VOUT"] == ("OUTPUT", "ANALOG")


@pytest.mark.parametrize("pin", ["TAP_HI", "TAP_LO"])
def test_taps_are_analog_inputs(abstract, pin):
    _, pins = abstract
    assert pins[pin] == ("INPUT", "ANALOG")


def test_every_other_pin_is_a_digital_input(abstract):
    _, pins = abstract
    others = {name: kind for name, kind in pins.items()
              if name not in {"VDDA", "VSSA", "VOUT", "TAP_HI", "TAP_LO"}}
    assert others, "no digital pins in the LEF"
    wrong = {name: kind for name, kind in others.items() if kind != ("INPUT", "SIGNAL")}
    assert not wrong, f"pins that are no digital input: {wrong}"


def test_subcircuit_reader_takes_continuation_lines(tmp_path):
    netlist = tmp_path / "top.spice"
    netlist.write_text(".subckt top A B\n+ C D\n* comment\n.ends top\n")
    assert subcircuit_ports(netlist, "top") == ["A", "B", "C", "D"]


def test_subcircuit_reader_fails_on_a_missing_subcircuit(tmp_path):
    netlist = tmp_path / "top.spice"
    netlist.write_text(".subckt other A\n.ends other\n")
    with pytest.raises(AssertionError, match="no .subckt top"):
        subcircuit_ports(netlist, "top")
