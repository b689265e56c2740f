from pathlib import Path

import pytest

from cuecell.layout import magic
from cuecell.__main__ import main
from cuecell.layout.kit import ParameterError
from cuecell.layout.magic import TclScript
from cuecell.layout.mirror import CascodeMirror, interleave
from cuecell.layout.pair import Terminals

CASES = Path(__file__).resolve().parent / "cases" / "mirror"
UNIT = ("pfet_01v8_lvt", 2.0, 1.0)
CASCODE = ("pfet_01v8_lvt", 1.0, 0.5)
M2 = Terminals("M2", "X", "Y", "VDD")
M4 = Terminals("M4", "P", "Y", "VDD")
M9 = Terminals("M9", "Q", "Y", "VDD")
M6 = Terminals("M6", "OUT", "VCP", "P")
M7 = Terminals("M7", "N", "VCP", "Q")
MEMBERS = [("A", M2, 2), ("B", M4, 2), ("C", M9, 2)]
CASCODES = {"B": M6, "C": M7}


def refused(parameter, *args, **kwargs):
    with pytest.raises(ParameterError) as caught:
        make(*args, **kwargs)
    assert caught.value.parameter == parameter
    return caught.value


def make(unit=UNIT, cascode_unit=CASCODE, members=MEMBERS, cascodes=CASCODES, rail="VDD", pattern=None):
    return CascodeMirror(unit, cascode_unit, members, cascodes, rail, pattern)


def unit_lines(mirror):
    script = TclScript("mirror")
    mirror.draw(script)
    return [line for line in script.lines if line.startswith("set unit")]


# unit sizes

@pytest.mark.parametrize("parameter", ["unit", "cascode_unit"])
@pytest.mark.parametrize("device", ["nokit", "pnp_05v5_W0p68L0p68"])
def test_unknown_device_fails(parameter, device):
    refused("device", **{parameter: (device, 2.0, 1.0)})


@pytest.mark.parametrize("parameter", ["unit", "cascode_unit"])
@pytest.mark.parametrize("size", [("pfet_01v8", 0.41, 1.0), ("pfet_01v8", 2.0, 0.14), ("pfet_01v8_lvt", 2.0, 0.34)],
                         ids=["w", "l", "lvt_l"])
def test_size_below_kit_minimum_fails(parameter, size):
    refused(parameter, **{parameter: size})


@pytest.mark.parametrize("parameter", ["unit", "cascode_unit"])
def test_size_at_kit_minimum_passes(parameter):
    mirror = make(**{parameter: ("pfet_01v8_lvt", 0.42, 0.35)})
    assert any(" w 0.42 l 0.35 " in line for line in unit_lines(mirror))


@pytest.mark.parametrize("parameter", ["unit", "cascode_unit"])
@pytest.mark.parametrize("size", [("pfet_01v8", 2.002, 1.0), ("pfet_01v8", 2.0, 1.005)], ids=["off_grid", "odd_grid"])
def test_size_off_the_generator_grid_fails(parameter, size):
    refused(parameter, **{parameter: size})


@pytest.mark.parametrize("parameter", ["unit", "cascode_unit"])
@pytest.mark.parametrize("size", [None, ("pfet_01v8", 2.0), ("pfet_01v8", "wide", 1.0)])
def test_garbled_unit_fails(parameter, size):
    refused(parameter, **{parameter: size})


def test_cascode_of_the_other_polarity_fails():
    refused("cascode_unit", cascode_unit=("nfet_01v8", 1.0, 0.5))


# members and ratios

def test_mirror_without_an_output_fails():
    refused("members", members=MEMBERS[:1], cascodes={})


def test_members_on_different_gates_fail():
    refused("members", members=[("A", M2, 2), ("B", Terminals("M4", "P", "Z", "VDD"), 2)], cascodes={})


@pytest.mark.parametrize("drain", ["X", "VDD"])
def test_member_without_its_own_drain_fails(drain):
    refused("members", members=[("A", M2, 2), ("B", Terminals("M4", drain, "Y", "VDD"), 2)], cascodes={})


@pytest.mark.parametrize("count", [0, 1.5, True])
def test_unit_count_that_is_not_a_whole_number_fails(count):
    refused("members", members=[("A", M2, 2), ("B", M4, count)], cascodes={})


@pytest.mark.parametrize("reference, output", [(2, 3), (4, 2)])
def test_ratio_that_is_not_whole_fails(reference, output):
    refused("members", members=[("A", M2, reference), ("B", M4, output)], cascodes={})


@pytest.mark.parametrize("reference, output, row", [(2, 4, "BABBAB"), (1, 2, "BAB"), (1, 8, "BBBBABBBB")])
def test_whole_ratio_is_placed_on_one_centroid(reference, output, row):
    mirror = make(members=[("A", M2, reference), ("B", M4, output)], cascodes={})
    assert mirror.pattern == row


@pytest.mark.parametrize("counts", [{"A": 1, "B": 3}, {"A": 3, "B": 3}, {"A": 2, "B": 1, "C": 1}])
def test_ratio_that_one_row_cannot_centre_fails(counts):
    with pytest.raises(ParameterError, match="odd unit counts") as caught:
        interleave(counts)
    assert caught.value.parameter == "members"


def test_interleave_spreads_equal_members_from_the_reference():
    assert interleave({"A": 2, "B": 2, "C": 2}) == "ABCCBA"
    assert interleave({"C": 2, "A": 2}) == "CAAC"


# patterns

@pytest.mark.parametrize("pattern", ["ABCCBA", "CBAABC", "ACBBCA"])
def test_given_common_centroid_pattern_passes(pattern):
    assert make(pattern=pattern).pattern == pattern


@pytest.mark.parametrize("pattern", ["AABBCC", "ABCABC", "ABC/CBA", "ABCCBAA", "ABDDBA", ""])
def test_bad_pattern_fails(pattern):
    refused("pattern", pattern=pattern)


# cascodes

def test_cascode_of_no_member_fails():
    refused("cascodes", cascodes={"E": M6})


def test_cascode_not_on_its_members_drain_fails():
    refused("cascodes", cascodes={"B": Terminals("M6", "OUT", "VCP", "Q"), "C": M7})


def test_cascodes_sharing_a_drain_fail():
    refused("cascodes", cascodes={"B": M6, "C": Terminals("M7", "OUT", "VCP", "Q")})


def test_cascodes_on_different_gates_are_no_matched_set():
    mirror = make(cascodes={"B": M6, "C": Terminals("M7", "N", "VCN", "Q")})
    with pytest.raises(ParameterError) as caught:
        mirror.matched_sets("M2_M4_M9", "M6_M7")
    assert caught.value.parameter == "cascodes"


def test_empty_rail_fails():
    refused("rail", rail="")


# drawing and declarations

def test_cascode_row_sits_over_its_members_with_dummies_elsewhere():
    mirror, cascode = make().rows()
    assert [cell.name for cell in mirror.cells] == ["dummy", "M2", "M4", "M9", "M9", "M4", "M2", "dummy"]
    assert [cell.name for cell in cascode.cells] == ["dummy", "dummy", "M6", "M7", "M7", "M6", "dummy", "dummy"]
    assert {cell.drain for cell in cascode.cells if cell.name == "dummy"} == {"VDD"}


def test_declares_the_mirror_and_its_cascodes():
    mirror_set, cascode_set = make().matched_sets("M2_M4_M9", "M6_M7")
    assert [member["name"] for member in mirror_set["members"]] == ["M2", "M4", "M9"]
    assert [member["name"] for member in cascode_set["members"]] == ["M6", "M7"]
    assert {mirror_set["told_apart_by"], cascode_set["told_apart_by"]} == {"drain"}


def test_single_cascode_is_not_a_set():
    sets = make(members=MEMBERS[:2], cascodes={"B": M6}).matched_sets("M2_M4")
    assert [matched["name"] for matched in sets] == ["M2_M4"]


def test_unknown_port_fails():
    mirror = make()
    mirror.draw(TclScript("mirror"))
    with pytest.raises(ParameterError, match="VSS is not a terminal"):
        mirror.label(TclScript("mirror"), ["X", "VSS"])


@pytest.mark.parametrize("rail, model", [("VDD", "pfet_01v8_lvt"), ("VSS", "nfet_01v8")])
def test_small_mirror_builds_clean_in_magic(rail, model, tmp_path):
    members = [("A", Terminals("MA", "DA", "G", rail), 2), ("B", Terminals("MB", "DB", "G", rail), 2)]
    mirror = CascodeMirror((model, 1.0, 0.5), (model, 1.0, 0.5), members,
                           {"B": Terminals("MC", "OUT", "VC", "DB")}, rail)
    script = TclScript("small_mirror")
    mirror.draw(script)
    mirror.label(script, ["DA", "DB", "G", "OUT", "VC", rail])
    assert magic.run(script, tmp_path / "small_mirror").is_file()


# layout command

@pytest.mark.parametrize("cell, parameter", [
    ("short_cascode", "cascodes"),
    ("odd_ratio", "members"),
])
def test_layout_command_stops_before_magic(cell, parameter, layout_refusal):
    message = layout_refusal(cell, CASES / "layout.py", CASES / "mirrors.spice")
    assert message.startswith(f"cuecell: {parameter}: ")


def test_layout_command_draws_the_demo_mirror(tmp_path):
    out = tmp_path / "out"
    status = main(["layout", "demo_mirror", "--script", str(CASES / "layout.py"),
                   "--netlist", str(CASES / "mirrors.spice"), "--out", str(out)])
    assert status == 0
    assert (out / "demo_mirror.gds").is_file()
    assert (out / "demo_mirror.matched.json").is_file()
