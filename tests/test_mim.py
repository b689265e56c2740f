import json
import math
import os
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from cuecell.layout import magic
from cuecell.layout.kit import ParameterError
from cuecell.layout.magic import TclScript
from cuecell.layout.mim import MIMS, MimArray, Plates, mim_array, unit_shapes
from cuecell.netlist import Device
from cuecell.analysis.spice import CORNERS, assemble, run

from magfile import read_mag

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "mim"
PAIR = {"A": Plates("C1A", "TOPA", "BOTTOM"), "B": Plates("C1B", "TOPB", "BOTTOM")}
LOAD = {"A": Plates("C1", "TOP", "BOTTOM")}


def refused(parameter, build, *args, **kwargs):
    with pytest.raises(ParameterError) as caught:
        build(*args, **kwargs)
    assert caught.value.parameter == parameter
    return caught.value


def make_array(device="cap_mim_m3_1", w=4.0, l=4.0, pattern="AB/BA", capacitors=PAIR, bottom="BOTTOM"):
    return MimArray(device, w, l, pattern, capacitors, bottom)


def drawn(array):
    script = TclScript("mim")
    array.draw(script)
    return script


def unit_line(array):
    return drawn(array).lines[2]


# device

def test_unknown_device_fails():
    refused("device", make_array, "nokit")


def test_kit_device_passes():
    assert " sky130::sky130_fd_pr__cap_mim_m3_1 " in unit_line(make_array())


# unit sizes

@pytest.mark.parametrize("parameter", ["w", "l"])
def test_size_below_kit_minimum_fails(parameter):
    refused(parameter, make_array, **{parameter: 1.99})
    assert f" {parameter} 2.0 " in unit_line(make_array(**{parameter: 2.0}))


@pytest.mark.parametrize("parameter", ["w", "l"])
def test_size_above_kit_maximum_fails(parameter):
    refused(parameter, make_array, **{parameter: 30.01})
    assert f" {parameter} 30.0 " in unit_line(make_array(**{parameter: 30.0}))


@pytest.mark.parametrize("parameter", ["w", "l"])
def test_size_off_manufacturing_grid_fails(parameter):
    refused(parameter, make_array, **{parameter: 4.002})
    assert f" {parameter} 4.01 " in unit_line(make_array(**{parameter: 4.01}))


@pytest.mark.parametrize("parameter", ["w", "l"])
def test_odd_grid_size_fails(parameter):
    error = refused(parameter, make_array, **{parameter: 4.005})
    assert "rounds such a size" in str(error)


@pytest.mark.parametrize("value", ["wide", None, float("nan"), float("inf"), -4.0])
def test_size_not_a_size_fails(value):
    refused("w", make_array, w=value)


# pattern

@pytest.mark.parametrize("pattern", ["AB/BA", "ABBA", "ABBA/BAAB", "ABBA/BAAB/ABBA/BAAB"])
def test_common_centroid_pattern_passes(pattern):
    assert make_array(pattern=pattern).rows == pattern.split("/")


@pytest.mark.parametrize("pattern", ["AABB", "AB/AB", "AA/BB", "BAA/ABB"])
def test_centroids_apart_fail(pattern):
    error = refused("pattern", make_array, pattern=pattern)
    assert "centroid" in str(error)


@pytest.mark.parametrize("pattern", ["", None, "ab/ba", "AB-BA", "ABBA/BA", "ADDA"])
def test_garbled_pattern_fails(pattern):
    refused("pattern", make_array, pattern=pattern)


def test_letter_without_capacitor_fails():
    refused("pattern", make_array, pattern="ABCCBA")
    refused("pattern", make_array, pattern="ABBA", capacitors=LOAD)


def test_capacitor_without_unit_fails():
    refused("capacitors", make_array, pattern="AA")
    assert make_array(pattern="AA", capacitors=LOAD).units("A") == 2


# capacitors

def test_three_capacitors_fail():
    capacitors = {**PAIR, "C": Plates("C1C", "TOPC", "BOTTOM")}
    refused("capacitors", make_array, pattern="ABCCBA", capacitors=capacitors)
    assert len(make_array(pattern="ABBA").capacitors) == 2


@pytest.mark.parametrize("capacitors", [
    {},
    None,
    {"A": ("C1", "TOP", "BOTTOM")},
    {"A": Plates("", "TOP", "BOTTOM")},
    {"A": Plates("C1", "", "BOTTOM")},
    {"A": Plates("C1", "TOP", "VSS")},
    {"A": Plates("C1", "BOTTOM", "BOTTOM")},
    {"A": Plates("C1A", "TOP", "BOTTOM"), "B": Plates("C1B", "TOP", "BOTTOM")},
], ids=["none", "not_a_dict", "not_plates", "no_name", "no_top", "other_bottom", "top_on_bottom", "shared_top"])
def test_bad_capacitors_fail(capacitors):
    pattern = "AB/BA" if capacitors and len(capacitors) == 2 else "AA"
    refused("capacitors", make_array, pattern=pattern, capacitors=capacitors)


@pytest.mark.parametrize("bottom", ["", None])
def test_bottom_without_net_fails(bottom):
    refused("bottom", make_array, bottom=bottom)


# labels

def test_unknown_port_writes_no_label():
    array = make_array()
    script = drawn(array)
    before = list(script.lines)
    refused("ports", array.label, script, ["TOPA", "TOPB", "BOTTOM", "nowhere"])
    refused("ports", array.label, script, ["TOPA", "BOTTOM"])
    assert script.lines == before
    array.label(script, ["TOPA", "TOPB", "BOTTOM"])
    assert sum(line.startswith("port make") for line in script.lines) == 3


# schematic arrays

C1A = Device("C1A", "cap_mim_m3_1", ("TOPA", "BOTTOM"), 4.0, 4.0, 1, 2)
C1B = Device("C1B", "cap_mim_m3_1", ("TOPB", "BOTTOM"), 4.0, 4.0, 1, 2)
MEMBERS = {"A": "C1A", "B": "C1B"}


def schematic_pair(devices, members=MEMBERS, ports=("TOPA", "TOPB", "BOTTOM"), pattern="AB/BA", device="cap_mim_m3_1"):
    schematic = {capacitor.name: capacitor for capacitor in devices}
    return mim_array("demo_pair", schematic, ports, members, pattern, "BOTTOM", "C1", device)


@pytest.mark.parametrize("units", [1, 3])
def test_unit_count_off_the_schematic_fails(units):
    error = refused("pattern", schematic_pair, [C1A, replace(C1B, m=units)])
    assert f"m={units}" in str(error)


def test_unit_count_of_the_schematic_passes():
    script, declaration = schematic_pair([C1A, C1B])
    assert sum(line.startswith("getcell") for line in script.lines) == 16
    assert declaration == {"cell": "demo_pair", "sets": [{
        "name": "C1", "kind": "cap", "told_apart_by": "top",
        "members": [{"name": "C1A", "top": "TOPA", "bottom": "BOTTOM"},
                    {"name": "C1B", "top": "TOPB", "bottom": "BOTTOM"}],
    }], "rings": []}


@pytest.mark.parametrize("devices, parameter", [
    ([C1A], "members"),
    ([C1A, replace(C1B, w=5.0)], "members"),
    ([C1A, replace(C1B, model="cap_mim_m3_2")], "members"),
    ([C1A, replace(C1B, w=None)], "members"),
    ([C1A, replace(C1B, nets=("TOPB", "BOTTOM", "VSS"))], "members"),
    ([C1A, replace(C1B, nets=("TOPB", "VSS"))], "capacitors"),
    ([replace(C1A, w=1.99), replace(C1B, w=1.99)], "w"),
], ids=["missing", "unequal_w", "other_model", "no_w", "three_terminals", "bottom_off_net", "below_minimum"])
def test_bad_schematic_array_fails(devices, parameter):
    refused(parameter, schematic_pair, devices)


@pytest.mark.parametrize("ports", [("TOPA", "BOTTOM"), ("TOPA", "TOPB", "BOTTOM", "VSS"), ("TOPA", "TOPB", "VSS")])
def test_ports_other_than_the_plates_fail(ports):
    refused("ports", schematic_pair, [C1A, C1B], ports=ports)


def test_unknown_device_of_schematic_array_fails():
    refused("device", schematic_pair, [C1A, C1B], device="nokit")


def test_one_capacitor_declares_no_matched_set():
    devices = {"C1": Device("C1", "cap_mim_m3_1", ("TOP", "BOTTOM"), 4.0, 4.0, 1, 2)}
    _, declaration = mim_array("demo_load", devices, ("TOP", "BOTTOM"), {"A": "C1"}, "AA", "BOTTOM", "C1")
    assert declaration == {"cell": "demo_load", "sets": [], "rings": []}


@pytest.mark.parametrize("cell, parameter", [
    ("short_count", "pattern"),
    ("odd_size", "w"),
    ("too_long", "l"),
    ("other_model", "members"),
    ("absent", "cell"),
])
def test_layout_command_stops_before_magic(cell, parameter, layout_refusal):
    message = layout_refusal(cell, CASES / "layout.py", CASES / "cells.spice")
    assert message.startswith(f"cuecell: {parameter}: ")


# magic runs

def extent(rects):
    return (min(r[0] for r in rects), min(r[1] for r in rects), max(r[2] for r in rects), max(r[3] for r in rects))


@pytest.mark.parametrize("w, l, pattern, capacitors", [
    (2.0, 2.0, "AB/BA", PAIR),
    (3.1, 5.2, "ABBA", PAIR),
    (2.0, 2.0, "AA", LOAD),
], ids=["smallest_pair", "oblong_row", "smallest_load"])
def test_small_array_builds_clean(w, l, pattern, capacitors, tmp_path):
    array = make_array(w=w, l=l, pattern=pattern, capacitors=capacitors)
    script = TclScript("small_mim")
    array.draw(script)
    array.label(script, [plates.top for _, plates in sorted(capacitors.items())] + ["BOTTOM"])
    assert magic.run(script, tmp_path / "small_mim").is_file()

    # the shapes the array draws to must be those of the unit Magic saved
    (unit,) = (tmp_path / "small_mim").glob("sky130_fd_pr__cap_mim_m3_1_*.mag")
    layers = read_mag(unit)
    shapes = unit_shapes(array.w // 2, array.l // 2)
    assert extent(layers["mimcap"] + layers["mimcapcontact"]) == shapes["cap"]
    assert extent(layers["metal3"] + layers["via3"]) == shapes["bottom"]
    plate = [rect for rect in layers["metal4"] if rect[2] <= shapes["plate"][2]]
    strip = [rect for rect in layers["metal4"] if rect[0] >= shapes["strip"][0]]
    assert extent(plate) == shapes["plate"]
    assert extent(strip) == shapes["strip"]
    assert len(plate) + len(strip) == len(layers["metal4"])


@pytest.mark.parametrize("cell, sets", [("mim_load", []), ("mim_load_pair", ["C1"])])
def test_design_cell_builds_from_its_schematic(cell, sets, tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    netlists = tmp_path / "xschem"
    subprocess.run([sys.executable, "-m", "cuecell", "netlist", f"design/gm_cell/{cell}.sch", str(netlists)],
                   cwd=ROOT, env=environment, check=True, capture_output=True)
    out = tmp_path / cell
    result = subprocess.run([sys.executable, "-m", "cuecell", "layout", cell,
                             "--netlist", str(netlists / f"{cell}.spice"), "--out", str(out)],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert (out / f"{cell}.gds").stat().st_size > 0
    declaration = json.loads((out / f"{cell}.matched.json").read_text())
    assert [entry["name"] for entry in declaration["sets"]] == sets


def test_kit_unit_matches_hand_calculation(tmp_path):
    w = l = 7.75
    deck = assemble(CASES / "unit.sp", params={"unit_w": w, "unit_l": l}, corner=CORNERS["tt"])
    figures = run(deck, tmp_path / "unit")

    # sw_cap_mim_ca = 2 fF/um2 on each side grown by sw_cap_mim_dw = 0.15 um
    hand = 2.0 * (w + 0.15) * (l + 0.15)
    assert hand == pytest.approx(124.82)
    assert MIMS["cap_mim_m3_1"].unit_ff(w, l) == pytest.approx(hand)
    assert figures["unit_ff"] == pytest.approx(hand, rel=1e-4)

    # the generator's own terms, 2 fF/um2 and 0.19 fF/um of perimeter, read about 1 % higher
    generator = 2.0 * w * l + 0.19 * 2 * (w + l)
    assert math.isclose(generator / figures["unit_ff"], 1.0095, rel_tol=1e-3)
