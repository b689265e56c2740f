import json
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from cuecell.__main__ import main as cuecell_command
from cuecell.checks.geometry import GeometryError, Layout, assign, check_cell, main, moments, worst_offset

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases" / "geometry"))
import draw  # noqa: E402

FAULT = ROOT / "tests" / "faults" / "guard_ring_gap.py"
STRINGS = ROOT / "tests" / "cases" / "geometry"
BUILT = ROOT / "build" / "layout" / "gm_input_pair"


def build(tmp_path, case):
    cell, sets, rings = case
    cell.write(tmp_path, sets, rings)
    return cell.name


def check(tmp_path, case):
    return check_cell(build(tmp_path, case), tmp_path)


def fails_with(tmp_path, case, text):
    with pytest.raises(GeometryError, match=text):
        check(tmp_path, case)


# centroids

def test_common_centroid_pair_passes(tmp_path):
    sets, rings, failures = check(tmp_path, draw.gate_row("abba", "ABBA"))
    assert failures == []
    assert sets[0].worst_nm == 0
    assert [len(member.pieces) for member in sets[0].members] == [2, 2]
    assert rings[0].devices == 4


def test_centroid_matches_hand_calculation(tmp_path):
    # A in slots 0 and 3 at a 4 um pitch: gates centred 1.5 um into each unit, 1 um up
    sets, _, _ = check(tmp_path, draw.gate_row("abba", "ABBA"))
    x, y = sets[0].centroids["MA"]
    assert x == pytest.approx((0 + 3) / 2 * draw.PITCH + 1500, abs=1e-6)
    assert y == pytest.approx(1000, abs=1e-6)


def test_mirror_drawn_abbcc_fails(tmp_path):
    sets, _, failures = check(tmp_path, draw.shared_gate_row("abbcc", "ABBCC"))
    # A at slot 0, C at 3.5 pitches
    assert sets[0].worst_pair == ("MA", "MC")
    assert sets[0].worst_nm == pytest.approx(3.5 * draw.PITCH)
    assert len(failures) == 1 and "MA and MC" in failures[0]


def test_m3_pair_drawn_aabb_fails(tmp_path):
    sets, _, failures = check(tmp_path, draw.shared_gate_row("aabb", "AABB"))
    assert sets[0].worst_nm == pytest.approx(2 * draw.PITCH)
    assert len(failures) == 1


def test_shared_gate_pair_drawn_abba_passes(tmp_path):
    sets, _, failures = check(tmp_path, draw.shared_gate_row("abba", "ABBA"))
    assert failures == [] and sets[0].worst_nm == 0


def test_offset_just_inside_tolerance(tmp_path):
    # B's units move 4 and 5 nm, so its centroid moves 4.5 nm
    sets, _, failures = check(tmp_path, draw.gate_row("inside", "ABBA", shifts={1: 4, 2: 5}))
    assert sets[0].worst_nm == pytest.approx(4.5, abs=1e-9)
    assert failures == []


def test_offset_just_outside_tolerance(tmp_path):
    sets, _, failures = check(tmp_path, draw.gate_row("outside", "ABBA", shifts={1: 5, 2: 6}))
    assert sets[0].worst_nm == pytest.approx(5.5, abs=1e-9)
    assert len(failures) == 1 and "5.50 nm" in failures[0]


def test_offset_exactly_at_tolerance_passes(tmp_path):
    _, _, failures = check(tmp_path, draw.gate_row("at", "ABBA", shifts={1: 5, 2: 5}))
    assert failures == []


@pytest.mark.parametrize("order", [("A", "B", "C"), ("C", "B", "A")])
def test_worst_offset_in_both_orders(order):
    places = {"A": (0.0, 0.0), "B": (3.0, 0.0), "C": (8.0, 0.0)}
    worst, pair = worst_offset({name: places[name] for name in order})
    assert worst == 8.0
    assert set(pair) == {"A", "C"}


@pytest.mark.parametrize("order", ["AB", "BA"])
def test_worst_set_named_in_both_orders(tmp_path, order):
    # one cell, one set 2 nm off and one 7 nm off, declared in either order
    cell = draw.Cell(f"two_sets_{order}")
    for slot, (letter, shift) in enumerate(zip("ABBA", (0, 2, 2, 0))):
        cell.mos(slot * draw.PITCH + shift, 0, f"IN{letter}", "VSS", f"X{letter}")
    for slot, (letter, shift) in enumerate(zip("CDDC", (0, 7, 7, 0))):
        cell.mos(slot * draw.PITCH + shift, 4000, f"IN{letter}", "VSS", f"X{letter}")
    cell.ring(-2000, -2000, 17000, 9000, "VSS")
    small = draw.mos_set("small", "gate", {"MA": ("INA", "VSS", "XA"), "MB": ("INB", "VSS", "XB")})
    large = draw.mos_set("large", "gate", {"MC": ("INC", "VSS", "XC"), "MD": ("IND", "VSS", "XD")})
    sets = [small, large] if order == "AB" else [large, small]
    cell.write(tmp_path, sets, [{"net": "VSS", "tap": "p"}])
    results, _, failures = check_cell(cell.name, tmp_path)
    assert {result.name: round(result.worst_nm, 6) for result in results} == {"small": 2, "large": 7}
    assert len(failures) == 1 and "set large" in failures[0]


def test_moments_of_a_box_and_of_a_ring():
    area, moment_x, moment_y = moments(db.Polygon(db.Box(0, 0, 4, 2)))
    assert (moment_x / area, moment_y / area) == (2, 1)
    ring = db.Polygon(db.Box(0, 0, 10, 10))
    ring.insert_hole(db.Box(1, 1, 3, 9))
    area, moment_x, _ = moments(ring)
    # 100 um2 at x = 5 less 16 um2 at x = 2
    assert moment_x / area == pytest.approx((100 * 5 - 16 * 2) / 84)


def test_resistor_string_passes_and_offset_string_fails(tmp_path):
    sets, _, failures = check(tmp_path, draw.resistor_string("abba", "ABBAABBA"))
    assert failures == [] and [len(member.pieces) for member in sets[0].members] == [4, 4]
    sets, _, failures = check(tmp_path, draw.resistor_string("aabb", "AAAABBBB"))
    assert sets[0].worst_nm == pytest.approx(4 * 2000) and len(failures) == 1


def test_pnp_and_capacitor_arrays(tmp_path):
    sets, _, failures = check(tmp_path, draw.pnp_array("pnp", "BBBBABBBB"))
    assert failures == [] and [len(member.pieces) for member in sets[0].members] == [1, 8]
    sets, _, failures = check(tmp_path, draw.pnp_array("pnp_offset", "ABBBBBBBB"))
    assert len(failures) == 1
    sets, _, failures = check(tmp_path, draw.capacitor_array("caps", "ABBA"))
    assert failures == [] and sets[0].worst_nm == 0
    sets, _, failures = check(tmp_path, draw.capacitor_array("caps_offset", "ABAB"))
    assert sets[0].worst_nm == pytest.approx(5000)


# resistor strings with taps

@pytest.fixture(scope="module")
def strings(tmp_path_factory):
    """The strings of tests/cases/geometry, drawn by the project's resistor string in Magic."""
    folder = tmp_path_factory.mktemp("strings")
    for cell in ("tapped_string", "tapped_string_reversed", "tapped_rows", "edge_taps", "centre_tap"):
        status = cuecell_command(["layout", cell, "--script", str(STRINGS / "layout.py"),
                                  "--netlist", str(STRINGS / "strings.spice"), "--out", str(folder / cell)])
        assert status == 0, cell
    return folder


def copy_string(strings, cell, tmp_path):
    shutil.copytree(strings / cell, tmp_path / cell)
    return tmp_path / cell


def move_segment(folder, cell, column, nm):
    """Move the segment in a column of the row, counted from the left dummy, nm to the right."""
    gds = folder / f"{cell}.gds"
    layout = db.Layout()
    layout.read(str(gds))
    segments = sorted(layout.cell(cell).each_inst(), key=lambda instance: instance.bbox().center().x)
    segments[column].transform(db.Trans(round(nm / (layout.dbu * 1000)), 0))
    layout.write(str(gds))


def declare_ends(folder, cell, member, ends):
    path = folder / f"{cell}.matched.json"
    declaration = json.loads(path.read_text())
    declaration["sets"][0]["members"][member]["ends"] = ends
    path.write_text(json.dumps(declaration))


@pytest.mark.parametrize("cell, order, units", [
    ("tapped_string", ["R1", "R2"], 2),
    ("tapped_string_reversed", ["R2", "R1"], 2),
    ("tapped_rows", ["R1", "R2"], 2),
    ("edge_taps", ["R1", "R2"], 4),
])
def test_built_string_with_taps_passes(strings, cell, order, units):
    sets, _, failures = check_cell(cell, strings)
    assert failures == []
    assert [member.name for member in sets[0].members] == order
    assert [len(member.pieces) for member in sets[0].members] == [units, units]
    assert sets[0].worst_nm == pytest.approx(0, abs=1e-9)


def test_built_string_with_a_segment_moved_to_the_limit_passes(strings, tmp_path):
    # R1 has two equal segments, so moving one 10 nm moves its centroid 5 nm
    move_segment(copy_string(strings, "tapped_string", tmp_path), "tapped_string", 1, 10)
    sets, _, failures = check_cell("tapped_string", tmp_path)
    assert sets[0].worst_nm == pytest.approx(5, abs=1e-6)
    assert failures == []


def test_built_string_with_a_segment_moved_past_the_limit_fails(strings, tmp_path):
    move_segment(copy_string(strings, "tapped_string", tmp_path), "tapped_string", 1, 11)
    sets, _, failures = check_cell("tapped_string", tmp_path)
    assert [len(member.pieces) for member in sets[0].members] == [2, 2]
    assert failures == ["tapped_string: set R has centroids R1 and R2 5.50 nm apart, more than 5 nm"]


def test_built_centre_tap_shared_by_both_members_passes(strings):
    sets, _, failures = check_cell("centre_tap", strings)
    assert failures == []
    assert [len(member.pieces) for member in sets[0].members] == [2, 2]


@pytest.mark.parametrize("cell", ["centre_tap", "tapped_string"])
@pytest.mark.parametrize("ends", [["A", "C"], ["C", "A"]], ids=["same_order", "reversed"])
def test_built_members_with_one_pair_of_ends_cannot_be_told_apart(strings, tmp_path, cell, ends):
    declare_ends(copy_string(strings, cell, tmp_path), cell, 1, ends)
    with pytest.raises(GeometryError, match="members R1 and R2 of set R share their ends"):
        check_cell(cell, tmp_path)


@pytest.mark.parametrize("order", ["R1_R2", "R2_R1"])
def test_drawn_string_with_taps_passes_in_both_orders(tmp_path, order):
    cell, sets, rings = draw.resistor_string(f"taps_{order}", "ABBAABBA", taps=("NA1", "NA3", "NB2"))
    if order == "R2_R1":
        sets[0]["members"].reverse()
    results, _, failures = check(tmp_path, (cell, sets, rings))
    assert failures == []
    assert {member.name: len(member.pieces) for member in results[0].members} == {"R1": 4, "R2": 4}


def test_drawn_string_with_taps_off_centre_fails(tmp_path):
    sets, _, failures = check(tmp_path, draw.resistor_string("taps_aabb", "AAAABBBB", taps=("NA2", "NB1")))
    assert sets[0].worst_nm == pytest.approx(4 * 2000)
    assert failures == ["taps_aabb: set R has centroids R1 and R2 8000.00 nm apart, more than 5 nm"]


def test_tap_where_three_segments_meet_fails(tmp_path):
    # a spur on the labelled joint NA1 makes it a branch, not a joint of R1 alone
    case = draw.resistor_string("spur", "ABBA", taps=("NA1",), spur="NA1")
    fails_with(tmp_path, case, r"spur: a resistor chain at .* reaches [AC] and NA1, which are not the ends "
                               r"of one member of set R")


def test_chain_that_stops_at_a_tap_fails(tmp_path):
    case = draw.resistor_string("broken", "ABBA", taps=("NA1",), broken="NA1")
    fails_with(tmp_path, case, r"broken: a resistor chain at .* reaches (A and NA1|C), which are not the ends")


def test_tap_declared_as_the_end_of_another_member_fails(tmp_path):
    cell, sets, rings = draw.resistor_string("claimed", "ABBA", taps=("NA1",))
    sets[0]["members"][1]["ends"] = ["NA1", "B"]
    fails_with(tmp_path, (cell, sets, rings), "reaches A and NA1, which are not the ends")


def test_chain_that_fits_two_members_fails(tmp_path):
    # the declaration refuses such a set, so the set goes to assign directly
    cell, sets, _ = draw.resistor_string("twice", "ABBA", taps=("NA1",))
    cell.write(tmp_path, sets, [])
    sets[0]["members"][1]["ends"] = ["C", "A"]
    layout = Layout(tmp_path / "twice" / "twice.gds", "twice")
    with pytest.raises(GeometryError, match="the resistor chain from A to C could be R1 or R2 of set R"):
        assign(layout, sets[0])


# guard rings

def test_ring_with_one_side_deleted_fails(tmp_path):
    cell, sets, rings = draw.shared_gate_row("gap", "ABBA", ring=False)
    cell.ring(-2000, -2000, 4 * draw.PITCH + 1000, 5000, "VSS", skip="right")
    fails_with(tmp_path, (cell, sets, [{"net": "VSS", "tap": "p"}]), "gap: guard ring on VSS is open")


def test_device_outside_the_ring_fails(tmp_path):
    cell, sets, rings = draw.gate_row("outside_ring", "ABBA")
    cell.mos(30000, 0, "VSS", "VSS", "VSS")
    fails_with(tmp_path, (cell, sets, rings), "1 device.* lie in no hole")


def test_ring_on_the_wrong_net_fails(tmp_path):
    cell, sets, _ = draw.gate_row("wrong_net", "ABBA")
    fails_with(tmp_path, (cell, sets, [{"net": "VDD", "tap": "p"}]), "no p tap on VDD")


def test_ring_of_the_wrong_type_fails(tmp_path):
    cell, sets, _ = draw.gate_row("wrong_tap", "ABBA")
    fails_with(tmp_path, (cell, sets, [{"net": "VSS", "tap": "n"}]), "no n tap on VSS")


def test_devices_without_a_declared_ring_fail(tmp_path):
    cell, sets, _ = draw.gate_row("no_ring", "ABBA")
    fails_with(tmp_path, (cell, sets, []), "lie in no hole of a guard ring")


def test_n_ring_passes(tmp_path):
    cell = draw.Cell("n_ring")
    for slot, letter in enumerate("ABBA"):
        cell.mos(slot * draw.PITCH, 0, f"IN{letter}", "VDD", f"X{letter}")
    cell.ring(-2000, -2000, 17000, 5000, "VDD", tap="n")
    members = {f"M{letter}": (f"IN{letter}", "VDD", f"X{letter}") for letter in "AB"}
    cell.write(tmp_path, [draw.mos_set("M", "gate", members)], [{"net": "VDD", "tap": "n"}])
    _, rings, failures = check_cell("n_ring", tmp_path)
    assert failures == [] and rings[0].tap == "n"


# bad input

def test_set_of_one_member_fails(tmp_path):
    cell, sets, rings = draw.gate_row("one", "ABBA")
    sets[0]["members"] = sets[0]["members"][:1]
    fails_with(tmp_path, (cell, sets, rings), "1 member")


def test_member_with_no_devices_fails(tmp_path):
    cell, sets, rings = draw.gate_row("empty", "ABBA")
    # a member whose nets are labelled but meet on no gate
    sets[0]["members"].append({"name": "MC", "gate": "XA", "source": "VSS", "drain": "XB", "body": "VSS"})
    fails_with(tmp_path, (cell, sets, rings), "member MC of set M has no devices")


def test_missing_label_fails(tmp_path):
    cell, sets, rings = draw.gate_row("unlabelled_member", "ABBA")
    sets[0]["members"][1]["drain"] = "XZ"
    fails_with(tmp_path, (cell, sets, rings), "no label XZ")


def test_members_that_cannot_be_told_apart_fail(tmp_path):
    cell, sets, rings = draw.shared_gate_row("same", "ABBA")
    sets[0]["members"][1]["drain"] = sets[0]["members"][0]["drain"]
    fails_with(tmp_path, (cell, sets, rings), "cannot be told apart")


def test_gds_without_labels_fails(tmp_path):
    cell, sets, rings = draw.gate_row("bare", "ABBA")
    cell.top.shapes(cell.layout.layer(*draw.LI_LABEL)).clear()
    fails_with(tmp_path, (cell, sets, rings), "no port labels")


def test_two_names_on_one_net_fail(tmp_path):
    cell, sets, rings = draw.gate_row("short", "ABBA")
    # on the drain pad of the first unit, which is XA
    cell.label(draw.LI_LABEL, 2500, 1000, "XB")
    fails_with(tmp_path, (cell, sets, rings), "labels XA and XB are on one net")


def test_label_on_no_metal_fails(tmp_path):
    cell, sets, rings = draw.gate_row("stray", "ABBA")
    cell.label(draw.LI_LABEL, 90000, 90000, "XA")
    fails_with(tmp_path, (cell, sets, rings), "label XA .* touches no li")


TWO = '[{"name": "MA"}, {"name": "MB"}]'
PNP = ('{"name": "Q", "kind": "pnp", "told_apart_by": "emitter", '
       '"members": [{"name": "QA", "emitter": "EA"}, {"name": "QB", "emitter": "EB"}]}')
RES = ('{{"name": "R", "kind": "res", "told_apart_by": "ends", '
       '"members": [{{"name": "R1", "ends": {}}}, {{"name": "R2", "ends": {}}}]}}')


@pytest.mark.parametrize("text, message", [
    ("{not json", "unreadable declaration"),
    ('{"cell": "garbled", "sets": []}', "'rings' is missing"),
    ('{"cell": "other", "sets": [], "rings": []}', "expected 'garbled'"),
    ('{"cell": "garbled", "sets": [{"name": "M", "kind": "bjt", "members": ' + TWO + '}], "rings": []}', "kind 'bjt'"),
    ('{"cell": "garbled", "sets": [{"name": "M", "kind": "mos", "told_apart_by": "ends", "members": ' + TWO + '}],'
     ' "rings": []}', "told apart by 'ends'"),
    ('{"cell": "garbled", "sets": [{"name": "M", "members": [{"name": "MA"}, {"name": "MA"}]}], "rings": []}',
     "member MA appears twice"),
    ('{"cell": "garbled", "sets": [' + PNP + ', ' + PNP + '], "rings": []}', "set Q is declared twice"),
    ('{"cell": "garbled", "sets": [], "rings": [{"net": "VSS", "tap": "x"}]}', "tap of 'p' or 'n'"),
    ('{"cell": "garbled", "sets": [' + RES.format('["A", "C"]', '["C", "A"]') + '], "rings": []}',
     "members R1 and R2 of set R share their ends"),
    ('{"cell": "garbled", "sets": [' + RES.format('["A", "A"]', '["A", "B"]') + '], "rings": []}',
     "member R1 of set R has both ends on A"),
])
def test_garbled_declaration_fails(tmp_path, text, message):
    cell, sets, rings = draw.gate_row("garbled", "ABBA")
    folder = cell.write(tmp_path, sets, rings)
    (folder / "garbled.matched.json").write_text(text)
    with pytest.raises(GeometryError, match=message):
        check_cell("garbled", tmp_path)


def test_member_without_its_terminal_fails(tmp_path):
    cell, sets, rings = draw.gate_row("no_gate", "ABBA")
    del sets[0]["members"][0]["gate"]
    fails_with(tmp_path, (cell, sets, rings), "has no gate net")


def test_unreadable_and_missing_files_fail(tmp_path):
    folder = draw.gate_row("junk", "ABBA")[0].write(tmp_path, [], [])
    (folder / "junk.gds").write_bytes(b"not a gds file")
    with pytest.raises(GeometryError, match="unreadable GDS"):
        check_cell("junk", tmp_path)
    (folder / "junk.gds").unlink()
    with pytest.raises(GeometryError, match="no GDS"):
        check_cell("junk", tmp_path)
    with pytest.raises(GeometryError, match="no matched-set declaration"):
        check_cell("absent", tmp_path)


def test_command_fails_on_any_bad_cell(tmp_path, capsys):
    build(tmp_path, draw.gate_row("good", "ABBA"))
    build(tmp_path, draw.shared_gate_row("bad", "AABB"))
    assert main(["good", "--layout-dir", str(tmp_path)]) == 0
    assert main(["good", "bad", "--layout-dir", str(tmp_path)]) == 1
    assert main(["good", "absent", "--layout-dir", str(tmp_path)]) == 1
    output = capsys.readouterr().out
    assert "FAIL bad: set M has centroids MA and MB" in output


# the planted fault, on a copy of the built input pair

def test_guard_ring_gap_fault_opens_the_built_ring(tmp_path):
    if not (BUILT / "gm_input_pair.gds").is_file():
        pytest.fail("build/layout/gm_input_pair is not built; run make first")
    copy = tmp_path / "build" / "layout" / "gm_input_pair"
    copy.mkdir(parents=True)
    for name in ("gm_input_pair.gds", "gm_input_pair.matched.json"):
        (copy / name).write_bytes((BUILT / name).read_bytes())
    check_cell("gm_input_pair", copy.parent)
    first = FAULT.read_text().splitlines()[0]
    assert "deliberate test bug" in first
    subprocess.run([sys.executable, str(FAULT)], cwd=tmp_path, check=True)
    with pytest.raises(GeometryError, match="gm_input_pair: guard ring on VSS is open"):
        check_cell("gm_input_pair", copy.parent)


@pytest.mark.parametrize("side", ["left", "right"])
def test_largest_tap_on_the_net_is_the_ring_on_either_side(tmp_path, side):
    # a small closed ring beside the cell must not stand in for the real one
    cell, sets, rings = draw.shared_gate_row(f"small_{side}", "ABBA", ring=False)
    x = -9000 if side == "left" else 20000
    cell.ring(x, 0, x + 3000, 3000, "VSS")
    cell.ring(-2000, -2000, 4 * draw.PITCH + 1000, 5000, "VSS")
    _, found, failures = check(tmp_path, (cell, sets, [{"net": "VSS", "tap": "p"}]))
    assert failures == [] and found[0].devices == 4
    cell, sets, rings = draw.shared_gate_row(f"small_open_{side}", "ABBA", ring=False)
    cell.ring(x, 0, x + 3000, 3000, "VSS")
    cell.ring(-2000, -2000, 4 * draw.PITCH + 1000, 5000, "VSS", skip="top")
    fails_with(tmp_path, (cell, sets, [{"net": "VSS", "tap": "p"}]), "guard ring on VSS is open")
