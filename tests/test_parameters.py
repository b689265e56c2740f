from dataclasses import replace
from pathlib import Path

import pytest

from cuecell.layout.cells import pair_in_ring
from cuecell.layout.guard_ring import MIN_CLEARANCE, GuardRing
from cuecell.layout.kit import DBU_UM, ParameterError
from cuecell.layout.magic import TclScript
from cuecell.netlist import Device
from cuecell.layout.pair import CommonCentroidPair, Terminals

CASES = Path(__file__).resolve().parent / "cases" / "parameters"
KIT_DEVICES = ["nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt"]
TERMINALS = {"A": Terminals("M1A", "XA", "INP", "VSS"), "B": Terminals("M1B", "XB", "INN", "VSS")}


def refused(parameter, build, *args, **kwargs):
    with pytest.raises(ParameterError) as caught:
        build(*args, **kwargs)
    assert caught.value.parameter == parameter
    return caught.value


def make_pair(device="nfet_01v8", w=1.0, l=1.0, pattern="ABBA", devices=TERMINALS, rail="VSS"):
    return CommonCentroidPair(device, w, l, pattern, devices, rail)


def drawn(pair):
    script = TclScript("parameters")
    pair.draw(script)
    return script


def unit_line(pair):
    return drawn(pair).lines[2]


# pair sizes

@pytest.mark.parametrize("device, parameter, below, minimum", [
    ("nfet_01v8", "w", 0.41, 0.42),
    ("nfet_01v8", "l", 0.14, 0.15),
    ("pfet_01v8_lvt", "l", 0.34, 0.35),
])
def test_size_below_kit_minimum_fails(device, parameter, below, minimum):
    refused(parameter, make_pair, device, **{parameter: below})
    assert f" {parameter} {minimum} " in unit_line(make_pair(device, **{parameter: minimum}))


@pytest.mark.parametrize("parameter", ["w", "l"])
def test_size_off_manufacturing_grid_fails(parameter):
    refused(parameter, make_pair, **{parameter: 1.002})
    assert f" {parameter} 1.01 " in unit_line(make_pair(**{parameter: 1.01}))


@pytest.mark.parametrize("parameter", ["w", "l"])
def test_odd_grid_size_fails_because_the_generator_rounds_it(parameter):
    error = refused(parameter, make_pair, **{parameter: 1.005})
    assert "rounds such a size without a warning" in str(error)


@pytest.mark.parametrize("value", ["wide", None, float("nan"), float("inf")])
def test_size_not_a_number_fails(value):
    refused("w", make_pair, w=value)


# pair pattern

@pytest.mark.parametrize("pattern", ["ABBA", "AB/BA", "ABBA/ABBA"])
def test_common_centroid_pattern_passes(pattern):
    assert make_pair(pattern=pattern).rows == pattern.split("/")


@pytest.mark.parametrize("pattern", [
    "AABB", "ABAB", "AB/AB", "ABBA/BA", "AbBA", "AB-BA", "", "ABDDBA", "ABCA",
])
def test_bad_pattern_fails(pattern):
    refused("pattern", make_pair, pattern=pattern)


def test_device_without_unit_fails():
    devices = {**TERMINALS, "C": Terminals("M1C", "XC", "INC", "VSS")}
    refused("devices", make_pair, devices=devices)


def test_empty_rail_fails():
    refused("rail", make_pair, rail="")


# pair device

def test_unknown_device_fails():
    refused("device", make_pair, "nokit")


@pytest.mark.parametrize("device", KIT_DEVICES)
def test_kit_device_passes(device):
    assert f" sky130::sky130_fd_pr__{device} " in unit_line(make_pair(device))


# pair labels

def test_unknown_port_writes_no_label():
    pair = make_pair()
    drawn(pair)
    script = TclScript("parameters")
    before = list(script.lines)
    refused("ports", pair.label, script, ["XA", "nowhere"])
    assert script.lines == before


# guard ring

ENCLOSED = (0, 0, 400, 400)
RING_BOX = (0, 0, 4, 4)


def around(enclosed, shift=(0, 0, 0, 0)):
    x1, y1, x2, y2 = enclosed
    need = (x1 - MIN_CLEARANCE, y1 - MIN_CLEARANCE, x2 + MIN_CLEARANCE, y2 + MIN_CLEARANCE)
    return tuple((value + step) * DBU_UM for value, step in zip(need, shift))


def drawn_ring(*args, **kwargs):
    script = TclScript("parameters")
    GuardRing(*args, **kwargs).draw(script)
    return script


def test_ring_holding_enclosed_box_exactly_passes():
    assert len(drawn_ring(around(ENCLOSED), "p", "VSS", enclose=ENCLOSED).lines) > 2


@pytest.mark.parametrize("shift", [(1, 0, 0, 0), (0, 1, 0, 0), (0, 0, -1, 0), (0, 0, 0, -1)],
                         ids=["left", "bottom", "right", "top"])
def test_ring_one_grid_short_of_enclosed_box_fails(shift):
    refused("box", GuardRing, around(ENCLOSED, shift), "p", "VSS", enclose=ENCLOSED)


# corners need 2 x (0.55 + 0.41) um across
@pytest.mark.parametrize("box", [(0, 0, 1.915, 1.92), (0, 0, 1.92, 1.915)])
def test_ring_too_small_for_its_corners_fails(box):
    refused("box", GuardRing, box, "p", "VSS")


@pytest.mark.parametrize("tap", ["p", "n"])
def test_ring_just_wide_enough_for_its_corners_passes(tap):
    assert len(drawn_ring((0, 0, 1.92, 1.92), tap, "VSS").lines) > 2


def test_unknown_tap_fails():
    refused("tap", GuardRing, RING_BOX, "x", "VSS")


@pytest.mark.parametrize("net", ["", None])
def test_ring_without_net_fails(net):
    refused("net", GuardRing, RING_BOX, "p", net)


def test_ring_width_below_met1_minimum_fails():
    refused("width", GuardRing, RING_BOX, "p", "VSS", width=0.225)
    assert len(drawn_ring(RING_BOX, "p", "VSS", width=0.23).lines) > 2


# pair in ring

M1A = Device("M1A", "nfet_01v8", ("XA", "INP", "VSS", "VSS"), 1.0, 1.0, 1, 2)
M1B = Device("M1B", "nfet_01v8", ("XB", "INN", "VSS", "VSS"), 1.0, 1.0, 1, 2)
MEMBERS = {"A": "M1A", "B": "M1B"}


def ringed(devices, members=MEMBERS, pattern="ABBA"):
    schematic = {device.name: device for device in devices}
    ports = tuple(dict.fromkeys(net for device in devices for net in device.nets))
    return pair_in_ring("demo_pair", schematic, ports, members, pattern, "VSS", "M1")


@pytest.mark.parametrize("devices, parameter", [
    ([M1A], "members"),
    ([M1A, replace(M1B, w=2.0)], "members"),
    ([M1A, replace(M1B, nets=("XB", "INN", "VSS", "VDD"))], "members"),
    ([M1A, replace(M1B, m=3)], "pattern"),
    ([M1A, replace(M1B, nets=("XA", "INP", "VSS", "VSS"))], "devices"),
], ids=["missing", "unequal_w", "body_off_rail", "m_not_units", "gate_and_drain_shared"])
def test_bad_schematic_pair_fails(devices, parameter):
    refused(parameter, ringed, devices)


@pytest.mark.parametrize("members", [{}, {"A": "M1A"}], ids=["none", "one"])
def test_pair_of_fewer_than_two_members_fails(members):
    refused("members", ringed, [M1A], members, pattern="AA")


@pytest.mark.parametrize("devices, told_apart_by", [
    ([M1A, M1B], "gate"),
    ([replace(M1A, nets=("XA", "VB", "VSS", "VSS")), replace(M1B, nets=("XB", "VB", "VSS", "VSS"))], "drain"),
])
def test_good_pair_declares_one_matched_set(devices, told_apart_by):
    script, declaration = ringed(devices)

    assert isinstance(script, TclScript)
    assert any(line.startswith("port make") for line in script.lines)
    assert declaration["cell"] == "demo_pair"
    [matched] = declaration["sets"]
    assert matched["name"] == "M1"
    assert matched["told_apart_by"] == told_apart_by
    assert [member["name"] for member in matched["members"]] == ["M1A", "M1B"]


# layout command

@pytest.mark.parametrize("cell, parameter", [
    ("off_centre", "pattern"),
    ("odd_width", "w"),
    ("absent", "cell"),
])
def test_layout_command_stops_before_magic(cell, parameter, layout_refusal):
    message = layout_refusal(cell, CASES / "layout.py", CASES / "pairs.spice")
    assert message.startswith(f"cuecell: {parameter}: ")
