import os
import subprocess
import sys
from collections import Counter
from dataclasses import replace
from pathlib import Path

import pytest

from cuecell.layout import magic
from cuecell.__main__ import main
from cuecell.layout.kit import ParameterError
from cuecell.layout.magic import MagicError, TclScript
from cuecell.netlist import Device, read_devices
from cuecell.layout.resistor import RESISTORS, Resistor, ResistorString, string_in_ring

from magfile import read_mag

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "resistor"
TWO = {"A": Resistor("R1", ("A", "N1", "C")), "B": Resistor("R2", ("C", "N3", "B"))}


def refused(parameter, build, *args, **kwargs):
    with pytest.raises(ParameterError) as caught:
        build(*args, **kwargs)
    assert caught.value.parameter == parameter
    return caught.value


def make_string(device="res_high_po_0p35", length=2.0, pattern="ABBA", resistors=TWO, rail="VSS", taps=()):
    return ResistorString(device, length, pattern, resistors, rail, taps)


def chains(pattern):
    """Two series resistors with as many segments as the pattern gives each."""
    resistors = {}
    for letter, name, first, last in (("A", "R1", "A", "C"), ("B", "R2", "C", "B")):
        count = pattern.count(letter)
        joints = tuple(f"{letter}{index}" for index in range(1, count))
        resistors[letter] = Resistor(name, (first, *joints, last))
    return resistors


def drawn(string):
    script = TclScript("parameters")
    string.draw(script)
    return script


def unit_line(string):
    return drawn(string).lines[2]


# device

def test_unknown_device_fails():
    refused("device", make_string, "nokit")


@pytest.mark.parametrize("device", sorted(RESISTORS))
@pytest.mark.parametrize("prefix", ["", "sky130_fd_pr__"])
def test_kit_device_passes(device, prefix):
    assert f" sky130::sky130_fd_pr__{device} " in unit_line(make_string(prefix + device))


# length

def test_length_below_drawable_minimum_fails():
    error = refused("length", make_string, length=0.5)
    assert "0.51 um" in str(error)
    assert " l 0.510 " in unit_line(make_string(length=0.51))


def test_length_off_manufacturing_grid_fails():
    refused("length", make_string, length=2.002)
    assert " l 2.010 " in unit_line(make_string(length=2.01))


def test_odd_grid_length_fails_because_the_generator_rounds_it():
    error = refused("length", make_string, length=2.005)
    assert "rounds such a size without a warning" in str(error)


@pytest.mark.parametrize("value", ["long", None, float("nan"), float("inf")])
def test_length_not_a_number_fails(value):
    refused("length", make_string, length=value)


# pattern

@pytest.mark.parametrize("pattern", ["ABBA", "AB/BA", "ABBA/BAAB", "ABBA" * 9, "BAAB"])
def test_common_centroid_pattern_passes(pattern):
    assert make_string(pattern=pattern, resistors=chains(pattern)).rows == pattern.split("/")


@pytest.mark.parametrize("pattern", [
    "AABB", "ABAB", "AB/AB", "ABBA/BA", "AbBA", "AB-BA", "ABDDBA", "ABCA", "ABBA/", "",
])
def test_bad_pattern_fails(pattern):
    refused("pattern", make_string, pattern=pattern, resistors=chains(pattern))


def test_pattern_not_a_string_fails():
    refused("pattern", make_string, pattern=None)


@pytest.mark.parametrize("nets", [("A", "C"), ("A", "N1", "N2", "C")], ids=["one", "three"])
def test_segment_count_off_the_pattern_fails(nets):
    error = refused("pattern", make_string, resistors={**TWO, "A": Resistor("R1", nets)})
    assert "R1" in str(error)


def test_resistor_without_segment_fails():
    refused("resistors", make_string, resistors={**TWO, "C": Resistor("R3", ("B", "E"))})


# resistors and rail

@pytest.mark.parametrize("resistors", [
    {},
    {"A": ("R1", "A", "C"), "B": TWO["B"]},
    {"D": TWO["A"], "B": TWO["B"]},
    {"a": TWO["A"], "B": TWO["B"]},
    {"A": TWO["A"], "B": replace(TWO["B"], name="R1")},
    {"A": TWO["A"], "B": replace(TWO["B"], name="R 2")},
    {"A": Resistor("R1", ("A", "N1", "A")), "B": TWO["B"]},
    {"A": TWO["A"], "B": Resistor("R2", ("C", "N1", "B"))},
    {"A": TWO["A"], "B": Resistor("R2", ("C", "VSS", "B"))},
    {"A": TWO["A"], "B": Resistor("R2", ["C", "N3", "B"])},
    {"A": Resistor("R1", ("A", "N1", "C"), parallel=2), "B": TWO["B"]},
    {"A": Resistor("R1", ("A", "C"), parallel=-1), "B": TWO["B"]},
    {"A": Resistor("R1", ("A", "C"), parallel=True), "B": TWO["B"]},
    {"A": Resistor("R1", ("A",)), "B": TWO["B"]},
], ids=["none", "not_resistor", "dummy_letter", "lower_case", "name_twice", "name_space", "loop",
        "joint_shared", "on_rail", "nets_list", "parallel_three_nets", "parallel_negative",
        "parallel_bool", "one_net"])
def test_bad_resistors_fail(resistors):
    refused("resistors", make_string, resistors=resistors)


def test_parallel_resistor_passes():
    resistors = {"A": Resistor("R1", ("A", "C"), parallel=2), "B": TWO["B"]}
    assert make_string(resistors=resistors).units("A") == 2


@pytest.mark.parametrize("rail", ["", None, "V SS"])
def test_bad_rail_fails(rail):
    refused("rail", make_string, rail=rail)


# taps

def test_tap_on_a_joint_passes():
    string = make_string(taps=["N1"])
    drawn(string)
    script = TclScript("parameters")
    string.label(script, ["A", "B", "C", "N1", "VSS"])
    assert "label N1 FreeSans 80 0 0 0 c metal2" in script.lines


@pytest.mark.parametrize("tap", ["A", "C", "VSS", "N2", ""])
def test_tap_that_is_no_joint_fails(tap):
    refused("taps", make_string, taps=[tap])


def test_tap_on_a_parallel_resistor_fails():
    resistors = {"A": Resistor("R1", ("A", "C"), parallel=2), "B": TWO["B"]}
    refused("taps", make_string, resistors=resistors, taps=["N1"])
    assert make_string(resistors=resistors, taps=["N3"]).taps == ("N3",)


def test_tap_named_twice_fails():
    refused("taps", make_string, taps=["N1", "N1"])


def test_taps_as_a_string_fail():
    refused("taps", make_string, taps="N1")


# labels

@pytest.mark.parametrize("order", [
    ["A", "B", "C", "VSS", "nowhere"],
    ["A", "B", "VSS"],
    ["A", "B", "C", "C", "VSS"],
], ids=["unknown", "missing", "twice"])
def test_bad_ports_write_no_label(order):
    string = make_string()
    drawn(string)
    script = TclScript("parameters")
    refused("ports", string.label, script, order)
    assert script.lines == TclScript("parameters").lines


# chains

def links(ends, places):
    return Counter(frozenset(ends[place]) for place in places)


@pytest.mark.parametrize("pattern", ["ABBA", "ABBA" * 9, "AB/BA", "AB/BA/BA/AB", "ABBA/BAAB"])
def test_every_segment_joins_two_neighbours_of_its_chain(pattern):
    string = make_string(pattern=pattern, resistors=chains(pattern))
    ends = string.shortest_ends()
    for letter, resistor in string.resistors.items():
        places = [(row, column + 1) for row, text in enumerate(string.rows)
                  for column, found in enumerate(text) if found == letter]
        expected = Counter(frozenset(pair) for pair in zip(resistor.nets, resistor.nets[1:]))
        assert links(ends, places) == expected
    columns = len(string.rows[0]) + 2
    for row in range(len(string.rows)):
        assert ends[(row, 0)] == ends[(row, columns - 1)] == ("VSS", "VSS")


def test_sense_pattern_joins_neighbours_and_needs_three_tracks():
    pattern = "ABBA" * 9
    string = make_string(pattern=pattern, resistors=chains(pattern))
    tracks = string.draw(TclScript("parameters"))
    # the rail and two levels in each channel, so every via sits on a generator pad
    levels = {(rect[1] + rect[3]) // 2 for rects in tracks.values() for rect in rects}
    assert len(levels) == 6
    assert len(tracks["C"]) == 1
    assert tracks["C"][0][2] - tracks["C"][0][0] == 166 + 52 + 28


def test_parallel_segments_share_their_ends():
    resistors = {"A": Resistor("R1", ("A", "C"), parallel=2), "B": TWO["B"]}
    ends = make_string(resistors=resistors).shortest_ends()
    assert ends[(0, 1)] == ends[(0, 4)] == ("A", "C")


# matched sets

def test_two_resistors_declare_one_set():
    assert make_string().matched_sets("R") == [{
        "name": "R",
        "kind": "res",
        "told_apart_by": "ends",
        "members": [
            {"name": "R1", "ends": ["A", "C"], "body": "VSS"},
            {"name": "R2", "ends": ["C", "B"], "body": "VSS"},
        ],
    }]


def test_one_resistor_declares_no_set():
    assert make_string(pattern="AA", resistors={"A": TWO["A"]}).matched_sets("R") == []


# strings from schematic segments

def segment(name, first, second, length=2.0, **changes):
    return replace(Device(name, "res_high_po_0p35", (first, second, "VSS"), None, length, 1, 1), **changes)


SEGMENTS = [segment("R1_1", "N1", "A"), segment("R1_2", "C", "N1"),
            segment("R2_1", "N3", "C"), segment("R2_2", "B", "N3")]
MEMBERS = {"A": ("R1", "A", "C"), "B": ("R2", "C", "B")}


def ringed(devices, ports=("A", "B", "C", "VSS"), members=MEMBERS, parallel=()):
    schematic = {device.name: device for device in devices}
    return string_in_ring("demo_string", schematic, ports, members, "ABBA", "VSS", "R", parallel)


def test_schematic_string_declares_its_set():
    script, declaration = ringed(SEGMENTS)
    assert any(line.startswith("port make 4") for line in script.lines)
    assert [member["ends"] for member in declaration["sets"][0]["members"]] == [["A", "C"], ["C", "B"]]
    assert declaration["rings"] == [{"net": "VSS", "tap": "p"}]


@pytest.mark.parametrize("devices, parameter", [
    (SEGMENTS[:2], "members"),
    (SEGMENTS[:3] + [segment("R2_2", "B", "N3", length=2.01)], "members"),
    (SEGMENTS[:3] + [segment("R2_2", "B", "N3", m=2)], "members"),
    (SEGMENTS[:3] + [segment("R2_2", "B", "N3", nets=("B", "N3", "VDD"))], "members"),
    (SEGMENTS[:3] + [segment("R2_2", "B", "N3", model="res_high_po_0p69")], "members"),
    (SEGMENTS[:3] + [segment("R2_2", "B", "N4")], "members"),
    (SEGMENTS[:3] + [segment("R2_2", "N3", "D")], "members"),
    (SEGMENTS + [segment("R2_3", "N3", "E")], "members"),
    (SEGMENTS + [segment("R2_3", "E", "F")], "members"),
    (SEGMENTS + [segment("R3", "A", "B")], "members"),
    (SEGMENTS[:2] + [segment("R2_1", "N3", "C"), segment("R2_2", "N4", "N3"), segment("R2_3", "B", "N4")],
     "pattern"),
    (SEGMENTS[:2] + [segment("R2_1", "B", "C")], "pattern"),
], ids=["missing", "unequal_length", "m_not_one", "body_off_rail", "other_width", "broken", "wrong_end",
        "branch", "stray_segment", "other_resistor", "one_more_segment", "one_less_segment"])
def test_bad_schematic_string_fails(devices, parameter):
    refused(parameter, ringed, devices)


def test_no_members_fail():
    refused("members", ringed, SEGMENTS, members={})


def test_schematic_port_on_a_joint_is_a_tap():
    script, _ = ringed(SEGMENTS, ports=("A", "B", "C", "N3", "VSS"))
    assert "label N3 FreeSans 80 0 0 0 c metal2" in script.lines
    refused("taps", ringed, SEGMENTS, ports=("A", "B", "C", "N4", "VSS"))


def test_schematic_parallel_resistor():
    devices = [segment("R1_1", "A", "C"), segment("R1_2", "C", "A")] + SEGMENTS[2:]
    _, declaration = ringed(devices, parallel=("R1",))
    assert declaration["sets"][0]["members"][0]["ends"] == ["A", "C"]
    wrong = [segment("R1_1", "A", "C"), segment("R1_2", "C", "N1")] + SEGMENTS[2:]
    refused("members", ringed, wrong, parallel=("R1",))


# layout command

@pytest.mark.parametrize("cell, parameter", [
    ("extra_segment", "pattern"),
    ("odd_length", "length"),
    ("stray_port", "taps"),
])
def test_layout_command_stops_before_magic(cell, parameter, layout_refusal):
    message = layout_refusal(cell, CASES / "layout.py", CASES / "strings.spice")
    assert message.startswith(f"cuecell: {parameter}: ")


# magic runs

def test_small_string_builds_clean(tmp_path):
    status = main(["layout", "demo_string", "--script", str(CASES / "layout.py"),
                   "--netlist", str(CASES / "strings.spice"), "--out", str(tmp_path / "demo")])
    assert status == 0
    assert (tmp_path / "demo" / "demo_string.gds").stat().st_size > 0
    assert (tmp_path / "demo" / "demo_string.matched.json").is_file()


@pytest.mark.parametrize("device", sorted(RESISTORS))
def test_every_width_builds_clean_with_the_pads_drawn_to(device, tmp_path):
    string = make_string(device, length=3.0)
    script = TclScript("width")
    string.draw(script)
    string.label(script, ["A", "B", "C", "VSS"])
    assert magic.run(script, tmp_path / "width").is_file()

    (unit,) = (tmp_path / "width").glob(f"sky130_fd_pr__{device}_*.mag")
    layers = read_mag(unit)
    kind = RESISTORS[device]
    body = (600 - 32) // 2
    assert {rect[2] - rect[0] for rect in layers["ppolyres"]} == {kind.width}
    assert max(rect[3] for rect in layers["ppolyres"]) == body
    assert max(rect[3] for rect in layers["xpolycontact"]) == body + 432
    pads = [rect for rect in layers["metal1"] if rect[1] > 0]
    assert max(rect[2] for rect in pads) == kind.width // 2 - kind.pad_inset
    assert min(rect[1] for rect in pads) == body + kind.pad_start
    assert max(rect[3] for rect in pads) == body + kind.pad_end


def test_generator_minimum_length_fails_magic_drc(tmp_path):
    # the generator allows l = 0.5 um, which leaves a 0.34 um body under the 0.35 um rule
    script = TclScript("short")
    unit = script.unit("sky130::sky130_fd_pr__res_high_po_0p35", {"l": "0.500", "nx": 1, "m": 1, "guard": 0})
    script.place(unit, 0, 0)
    with pytest.raises(MagicError, match=r"poly\.1a"):
        magic.run(script, tmp_path / "short")


# gm_cm_sense

@pytest.fixture(scope="module")
def sense_netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("xschem")
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    subprocess.run([sys.executable, "-m", "cuecell", "netlist", "design/gm_cell/gm_cm_sense.sch", str(folder)],
                   cwd=ROOT, env=environment, check=True, capture_output=True)
    return folder / "gm_cm_sense.spice"


def test_sense_schematic_has_two_equal_chains(sense_netlist):
    devices = read_devices(sense_netlist, "gm_cm_sense")
    assert len(devices) == 36
    assert {(device.model, device.l, device.m) for device in devices.values()} == {("res_high_po_0p35", 27.0, 1)}
    assert sum(name.startswith("R1_") for name in devices) == 18


def build(netlist, out):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    command = [sys.executable, "-m", "cuecell", "layout", "gm_cm_sense", "--netlist", str(netlist), "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return out / "gm_cm_sense.gds"


def test_sense_string_builds_twice_the_same(sense_netlist, tmp_path):
    first = build(sense_netlist, tmp_path / "first")
    second = build(sense_netlist, tmp_path / "second")
    assert first.read_bytes() == second.read_bytes()
    assert " l 27.000 " in (tmp_path / "first" / "gm_cm_sense.tcl").read_text()
    assert '"told_apart_by": "ends"' in (tmp_path / "first" / "gm_cm_sense.matched.json").read_text()
