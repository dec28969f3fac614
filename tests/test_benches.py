"""Tests of the bench readers."""

import re
from pathlib import Path

import pytest

from measrail import bench_rail, bench_trim, bench_trim_dc, spice
from measrail.trim import GAINS, TrimError

ROOT = Path(__file__).resolve().parent.parent


def monitor_vmeas(gain, code, current):
    """Synthetic V_MEAS of 153 mV span at G 3, about 1.13 times more a G step, centred at K 5."""
    scale = (0.7, 0.79, 0.89, 1.0, 1.13, 1.28, 1.44, 1.63)[gain]
    return 0.2 + scale * (-0.08 + 0.017 * (current - 0.5)) + 0.01 * (code - 5)


def answer_operating_points(text, name):
    """Stand-in for ngspice that answers each echo of the operating-point deck."""
    lines = []
    for kind, fields in re.findall(r'echo "reading (ref|meas) ([^$]*)\$&v\(vout\)"', text):
        if kind == "ref":
            lines.append(f"reading ref {fields}0.2")
        else:
            gain, code, current = fields.split()
            vmeas = monitor_vmeas(int(gain), int(code), float(current))
            lines.append(f"reading meas {fields}{vmeas:.6f}")
    return lines


def pwl_levels(text, source):
    """Level of a PWL source in each frame, from a transient deck."""
    values = re.search(rf"^{source} \S+ 0 pwl\((.*)\)$", text, re.M).group(1).split()[1::2]
    return [float(values[0])] + [float(value) for value in values[2::2]]


def answer_transient(text, name):
    """Stand-in for ngspice that reads the frames' codes from the deck's sources."""
    gains = [round(g2 / 1.2) * 4 + round(g1 / 1.2) * 2 + round(g0 / 1.2)
             for g2, g1, g0 in zip(pwl_levels(text, "Vg2"), pwl_levels(text, "Vg1"),
                                   pwl_levels(text, "Vg0"))]
    codes = [round(k2 / 1.2) * 4 + round(k1 / 1.2) * 2 + round(k0 / 1.2)
             for k2, k1, k0 in zip(pwl_levels(text, "Vk2"), pwl_levels(text, "Vk1"),
                                   pwl_levels(text, "Vk0"))]
    currents = [1e3 * current for current in pwl_levels(text, "Iload")]
    return [f"reading {frame} 0.2 {monitor_vmeas(gain, code, current):.6f}"
            for frame, (gain, code, current) in enumerate(zip(gains, codes, currents), start=1)]


def test_values_keep_only_the_tagged_lines():
    lines = ["Circuit: trim", "reading 1 0.2 0.12", "value 3", "reading 2 0.2 0.13"]
    assert spice.values(lines, "reading") == [["1", "0.2", "0.12"], ["2", "0.2", "0.13"]]


# Transient trim

def test_pwl_holds_each_level_through_its_frame():
    # Frame 1 holds 0.5 mA, frame 2 holds 9.5 mA; frame 2 starts at 5.5 us
    assert bench_trim.pwl([0.5e-3, 9.5e-3]) == "pwl(0 0.0005 5.5140u 0.0005 5.5150u 0.0095)"


def test_frames_start_two_microseconds_apart():
    assert bench_trim.frame_start(1) == pytest.approx(3.5)
    assert bench_trim.frame_start(4) - bench_trim.frame_start(3) == pytest.approx(2.0)


def test_transient_reads_meas_and_ref_at_their_edges():
    body = bench_trim.transient([(1, 4, 0.5), (1, 4, 9.5)], 1.2)
    assert "vmeas_1 find v(vout) when v(sc)=0.5 rise=2" in body
    assert "vref_1 find v(vout) when v(sc)=0.5 rise=3" in body
    assert "vmeas_2 find v(vout) when v(sc)=0.5 rise=4" in body
    assert "vref_2 find v(vout) when v(sc)=0.5 rise=5" in body


def test_transient_drives_every_fixture_port():
    ports = re.search(r"^\.subckt fixture (.*)$", (ROOT / "benches/fixture.spice").read_text(),
                      re.M).group(1).split()
    body = bench_trim.transient([(2, 5, 0.5)], 1.2)
    nodes = re.search(r"^Xfixture (.*) fixture$", body, re.M).group(1).split()
    assert [node.upper() for node in nodes] == ports
    assert ports[6:9] == ["G2", "G1", "G0"]
    assert ports[-5:] == ["TEMP_REQ", "TEMP_FRAME", "TEMP_TAP", "PD", "WAKE_FRAME"]


def test_transient_sets_the_gain_bits_of_each_frame():
    body = bench_trim.transient([(1, 4, 0.5), (6, 4, 9.5), (3, 6, 0.5)], 1.2)
    assert pwl_levels(body, "Vg0") == [1.2, 0, 1.2]
    assert pwl_levels(body, "Vg1") == [0, 1.2, 1.2]
    assert pwl_levels(body, "Vg2") == [0, 1.2, 0]
    assert pwl_levels(body, "Vk2") == [1.2, 1.2, 1.2]
    assert pwl_levels(body, "Vk1") == [0, 0, 1.2]


def test_transient_readings_keep_reference_and_measurement_apart():
    points = [(2, 3, 0.5), (2, 3, 9.5)]
    found = bench_trim.readings(points, ["reading 1 0.201 0.118", "reading 2 0.202 0.268"], "t")
    assert [(r.gain, r.code, r.current_ma, r.vref_v, r.vmeas_v) for r in found] == [
        (2, 3, 0.5, 0.201, 0.118), (2, 3, 9.5, 0.202, 0.268)]


def test_transient_missing_reading_fails():
    with pytest.raises(TrimError, match="expected 2 readings, found 1"):
        bench_trim.readings([(0, 3, 0.5), (0, 3, 9.5)], ["reading 1 0.201 0.118"], "t")


def test_transient_garbled_reading_fails():
    with pytest.raises(TrimError, match="garbled"):
        bench_trim.readings([(0, 3, 0.5)], ["reading 1 0.201 $&vmeas_1"], "t")


def test_transient_reading_out_of_order_fails():
    with pytest.raises(TrimError, match="garbled"):
        bench_trim.readings([(0, 3, 0.5), (0, 3, 9.5)],
                            ["reading 2 0.202 0.268", "reading 1 0.201 0.118"], "t")


def test_transient_trim_searches_gain_then_code(bench_environment, monkeypatch, capsys):
    runs = []

    def answer(text, name):
        runs.append(name)
        return answer_transient(text, name)
    monkeypatch.setattr(spice, "run", answer)

    assert bench_trim.command() == 0
    printed = capsys.readouterr().out.splitlines()
    for line in ("gain = 3", "code = 5", "span_mv = 153.000", "low_v = 0.12000",
                 "high_v = 0.27300", "error_pct = 0.0000"):
        assert line in printed
    assert runs == ["trim_gain", "trim_code", "trim_linearity"]


def test_transient_trim_exits_non_zero_on_a_missing_reading(bench_environment, monkeypatch,
                                                            capsys):
    monkeypatch.setattr(spice, "run", lambda text, name: answer_transient(text, name)[:-1])
    assert bench_trim.command() == 1
    frames = 2 * len(GAINS)
    assert f"expected {frames} readings, found {frames - 1}" in capsys.readouterr().err


# Rail bench

def test_rail_bench_drives_every_fixture_port_at_its_codes():
    ports = re.search(r"^\.subckt fixture (.*)$", (ROOT / "benches/fixture.spice").read_text(),
                      re.M).group(1).split()
    body = bench_rail.transient("Iload load 0 0.5m", 2, 1.2)
    nodes = re.search(r"^Xfixture (.*) fixture$", body, re.M).group(1).split()
    assert [node.upper() for node in nodes] == ports
    assert bench_rail.controls(1.2) == ["Vk0 k0 0 0", "Vk1 k1 0 0", "Vk2 k2 0 1.2",
                                        "Vg0 g0 0 1.2", "Vg1 g1 0 1.2", "Vg2 g2 0 0"]


# Operating-point trim

def test_operating_points_read_the_reference_before_the_codes():
    lines = bench_trim_dc.control([(6, 9.5, [3, 4])], 1.2).splitlines()
    assert lines[:7] == ["alter iload dc=9.5m", "alter vg0 dc=0", "alter vg1 dc=1.2",
                         "alter vg2 dc=1.2", "alter vk0 dc=0", "alter vk1 dc=0",
                         "alter vk2 dc=1.2"]
    assert lines.index('echo "reading ref 6 9.5 $&v(vout)"') < lines.index("alter ven_meas dc=1.2")
    assert lines[-2:] == ["op", 'echo "reading meas 6 4 9.5 $&v(vout)"']


def test_operating_points_pair_each_code_with_its_reference():
    lines = ["reading ref 1 0.5 0.200", "reading meas 1 0 0.5 0.080",
             "reading ref 1 9.5 0.203", "reading meas 1 0 9.5 0.233"]
    found = bench_trim_dc.readings([(1, 0.5, [0]), (1, 9.5, [0])], lines)
    assert [(r.gain, r.code, r.current_ma, r.vref_v, r.vmeas_v) for r in found] == [
        (1, 0, 0.5, 0.200, 0.080), (1, 0, 9.5, 0.203, 0.233)]


def test_operating_points_without_reference_fail():
    with pytest.raises(TrimError, match="no V_REF reading at gain 1 and 9.5 mA"):
        bench_trim_dc.readings([(1, 9.5, [1])], ["reading meas 1 1 9.5 0.24"])


def test_operating_points_missing_code_fails():
    with pytest.raises(TrimError, match="no V_MEAS reading at gain 0, code 2 and 0.5 mA"):
        bench_trim_dc.readings([(0, 0.5, [1, 2])],
                               ["reading ref 0 0.5 0.2", "reading meas 0 1 0.5 0.09"])


@pytest.mark.parametrize("line", ["reading meas 0 0.5 0.09", "reading ref 0 0.5 $&v(vout)",
                                  "reading hold 0 0.5 0.2"])
def test_operating_points_garbled_line_fails(line):
    with pytest.raises(TrimError, match="garbled"):
        bench_trim_dc.readings([(0, 0.5, [1])], ["reading ref 0 0.5 0.2", line])


def test_searches_that_read_another_circuit_fail():
    search = bench_trim_dc.readings([(1, 0.5, [4])], ["reading ref 1 0.5 0.2",
                                                      "reading meas 1 4 0.5 0.1200"])
    codes = bench_trim_dc.readings([(1, 0.5, [4])], ["reading ref 1 0.5 0.2",
                                                     "reading meas 1 4 0.5 0.1215"])
    bench_trim_dc.check_same_circuit(search, search, 1)
    with pytest.raises(TrimError, match="V_MEAS at gain 1, code 4 and 0.5 mA"):
        bench_trim_dc.check_same_circuit(search, codes, 1)


def test_operating_point_trim_searches_gain_then_code(bench_environment, monkeypatch, capsys):
    decks = {}

    def answer(text, name):
        decks[name] = text
        return answer_operating_points(text, name)
    monkeypatch.setattr(spice, "run", answer)

    assert bench_trim_dc.command() == 0
    printed = capsys.readouterr().out.splitlines()
    for line in ("gain = 3", "code = 5", "span_mv = 153.000", "low_v = 0.12000",
                 "high_v = 0.27300"):
        assert line in printed
    assert list(decks) == ["trim_dc_gain", "trim_dc_code"]
    assert "alter vg0 dc=1.2" in decks["trim_dc_code"]
    assert "alter vg1 dc=1.2" in decks["trim_dc_code"]
    assert "alter vg2 dc=1.2" not in decks["trim_dc_code"]


def test_operating_point_trim_exits_non_zero_on_a_missing_reading(bench_environment, monkeypatch,
                                                                  capsys):
    monkeypatch.setattr(spice, "run", lambda text, name: answer_operating_points(text, name)[:-1])
    assert bench_trim_dc.command() == 1
    assert f"no V_MEAS reading at gain {GAINS[-1]}, code 4 and 9.5 mA" in capsys.readouterr().err


@pytest.mark.parametrize("bench", [bench_trim, bench_trim_dc])
def test_failed_simulation_exits_non_zero(bench, bench_environment, capsys):
    # Headers that do not exist make ngspice itself fail
    assert bench.command() == 1
    assert re.search(r"failed: \S+: ", capsys.readouterr().err)


# ngspice runs

def test_failed_simulation_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(spice.SimulationError):
        spice.run("broken deck\nR1 a 0 1k\n.control\nop\nprint v(nonexistent)\n.endc\n.end\n",
                  "broken")


def test_deck_needs_the_signoff_header(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SimulationError, match="SIGNOFF_HEADER is not set"):
        spice.deck("title", "body")


@pytest.mark.parametrize("line, benign", [
    ("Warning: Dynamic gmin stepping failed", True),
    ("Warning: source stepping failed", True),
    ("Warning: singular matrix:  check node xdut.xbuffer.zero", True),
    ("Warning: singular matrix:  check nodes xdut.xfront_end.xmirror_vcg and vanalog#branch", True),
    ("Warning: singular matrix:  check nodes xdut.vcg and", False),
    ("Error: singular matrix", False),
    ("Transient op failed", False),
])
def test_only_stepping_warnings_are_benign(line, benign):
    assert bool(spice.STEPPING.match(line)) == benign
    assert spice.FAILURE.search(line)
