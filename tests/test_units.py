import re
import subprocess
import sys
from pathlib import Path

import pytest

from cuecell.netlist import NetlistError
from cuecell.checks.units import check, main, read_extracted

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "units"
SCHEMATICS = CASES / "schematic"
EXTRACTED = CASES / "extracted"


def run(cell, case, capsys, extracted=None):
    folder = extracted or EXTRACTED / case
    status = main([cell, "--schematics", str(SCHEMATICS), "--extracted", str(folder)])
    return status, capsys.readouterr().out


def variant(tmp_path, case, cell, old, new):
    """Copy one extracted case with a single line changed."""
    text = (EXTRACTED / case / f"{cell}.spice").read_text()
    assert text.count(old) == 1
    folder = tmp_path / "extracted"
    folder.mkdir()
    (folder / f"{cell}.spice").write_text(text.replace(old, new))
    return folder


# cells that match

@pytest.mark.parametrize(
    ("cell", "case", "line"),
    [
        ("pair", "good", "pair: 4 units matched, 2 dummies, pass"),
        ("pair", "rc", "pair: 4 units matched, 2 dummies, pass"),
        ("fingers", "fingers_good", "fingers: 2 units matched, 2 dummies, pass"),
        ("string", "string_good", "string: 5 units matched, 2 dummies, pass"),
        ("passives", "passives_good", "passives: 3 units matched, 2 dummies, pass"),
    ],
)
def test_matching_cells_pass(cell, case, line, capsys):
    status, out = run(cell, case, capsys)

    assert status == 0
    assert out.splitlines() == [line]


def test_rc_pieces_join_into_port_nets():
    devices, wires = read_extracted(EXTRACTED / "rc" / "pair.spice", "pair")

    assert len(devices) == 6
    assert len(wires) == 30
    assert devices[5].nets == ("VSS__label4xt1", "INN__label3xt1", "XB__label1xt0", "VSS__label4xt0")


def test_resistor_string_groups_anonymous_joints():
    result = check("string", SCHEMATICS / "string.spice", EXTRACTED / "string_good" / "string.spice")

    assert result.problems == []
    assert result.matched == 5


# sizes and counts that differ

@pytest.mark.parametrize(
    ("cell", "case", "message"),
    [
        ("pair", "wide", "M1A (nfet_01v8 XA INP VSS VSS): expected 2 x W=2.8 L=8.4, "
                         "found 1 x W=2.8 L=8.4 + 1 x W=5.6 L=8.4"),
        ("pair", "missing_unit", "M1A (nfet_01v8 XA INP VSS VSS): expected 2 x W=2.8 L=8.4, found 1 x W=2.8 L=8.4"),
        ("pair", "extra_unit", "M1A (nfet_01v8 XA INP VSS VSS): expected 2 x W=2.8 L=8.4, found 3 x W=2.8 L=8.4"),
        ("pair", "long", "M1B (nfet_01v8 XB INN VSS VSS): expected 2 x W=2.8 L=8.4, "
                         "found 1 x W=2.8 L=8.4 + 1 x W=2.8 L=8.6"),
        ("pair", "signal_dummy", "X6 (nfet_01v8 XA VSS XA VSS): no schematic instance has these terminals, "
                                 "found 1 x W=2.8 L=8.4"),
        ("pair", "rc_open", "X5 (nfet_01v8 VSS INN ? VSS): no schematic instance has these terminals"),
        ("pair", "rc_shorted_ports", "ports XA and XB are one net"),
        ("pair", "ports_differ", "ports differ: schematic XA XB INP INN VSS, extracted XA XB INP INN GND"),
        ("fingers", "fingers_one", "M2 (nfet_01v8 D G S VSS): expected 2 x W=2 L=1, found 1 x W=2 L=1"),
        ("fingers", "fingers_whole", "M2 (nfet_01v8 D G S VSS): expected 2 x W=2 L=1, found 1 x W=4 L=1"),
        ("string", "string_long", "R2_2 (res_high_po_0p35 ? ? VSS): expected 1 x L=27, found 1 x L=27.5"),
        ("passives", "passives_swapped", "X2 (cap_mim_m3_1 BOTTOM TOP): no schematic instance"),
        ("passives", "passives_other_pnp", "X3 (pnp_05v5_W3p40L3p40 VSS VSS E1): no schematic instance"),
    ],
)
def test_mismatches_fail_and_name_the_group(cell, case, message, capsys):
    status, out = run(cell, case, capsys)

    assert status == 1
    assert f"{cell}: " in out.splitlines()[0] and "FAIL" in out.splitlines()[0]
    assert f"  {cell}: {message}" in out


@pytest.mark.parametrize("unit", ["X1", "X4"])
def test_wide_unit_fails_in_either_position(unit, tmp_path, capsys):
    old = f"{unit} XA INP VSS VSS sky130_fd_pr__nfet_01v8 ad=0.812 pd=6.18 as=0.812 ps=6.18 w=2.8 l=8.4"
    folder = variant(tmp_path, "good", "pair", old, old.replace("w=2.8", "w=5.6"))

    status, out = run("pair", None, capsys, folder)

    assert status == 1
    assert "expected 2 x W=2.8 L=8.4, found 1 x W=2.8 L=8.4 + 1 x W=5.6 L=8.4" in out


def test_extracted_copies_count_as_units(tmp_path, capsys):
    old = "X4 XA INP VSS VSS sky130_fd_pr__nfet_01v8 ad=0.812 pd=6.18 as=0.812 ps=6.18 w=2.8 l=8.4"
    text = (EXTRACTED / "good" / "pair.spice").read_text().replace(old + "\n", "")
    folder = tmp_path / "extracted"
    folder.mkdir()
    (folder / "pair.spice").write_text(text.replace("w=2.8 l=8.4\nX2", "w=2.8 l=8.4 m=2\nX2"))

    status, out = run("pair", None, capsys, folder)

    assert status == 0
    assert out == "pair: 4 units matched, 2 dummies, pass\n"


# half the 5 nm grid either way

@pytest.mark.parametrize(
    ("drawn", "extracted", "status"),
    [
        ("w=2.8", "w=2.8024", 0), ("w=2.8", "w=2.7976", 0), ("w=2.8", "w=2.8026", 1), ("w=2.8", "w=2.7974", 1),
        ("l=8.4", "l=8.4024", 0), ("l=8.4", "l=8.3976", 0), ("l=8.4", "l=8.4026", 1), ("l=8.4", "l=8.3974", 1),
    ],
)
def test_size_tolerance(drawn, extracted, status, tmp_path, capsys):
    old = "X4 XA INP VSS VSS sky130_fd_pr__nfet_01v8 ad=0.812 pd=6.18 as=0.812 ps=6.18 w=2.8 l=8.4"
    folder = variant(tmp_path, "good", "pair", old, old.replace(drawn, extracted))

    assert run("pair", None, capsys, folder)[0] == status


# inputs that cannot be read

@pytest.mark.parametrize(
    ("case", "message"),
    [
        ("garbled_parameter", r"pair\.spice:4: X1: W=2\.8x is not a plain number"),
        ("garbled_wire", r"pair\.spice:9: cannot read 'Rw0 XA 11\.282'"),
        ("unknown_element", r"pair\.spice:9: D0 is not a kit device, wire or capacitor"),
        ("not_kit", r"pair\.spice:4: X1: nokit__nfet_01v8 is not a kit device"),
        ("no_width", r"pair\.spice:4: X1: no W parameter"),
        ("no_ends", r"pair\.spice:2: \.subckt pair has no \.ends"),
        ("wrong_cell", r"pair\.spice: no \.subckt pair"),
        ("duplicate_device", r"pair\.spice:7: device X3 is already defined on line 6"),
    ],
)
def test_unreadable_extraction_fails(case, message, capsys):
    status, out = run("pair", case, capsys)

    assert status == 1
    assert re.match(rf"pair: not checked: .*{message}", out)


def test_missing_extraction_fails(tmp_path, capsys):
    status, out = run("pair", None, capsys, tmp_path)

    assert status == 1
    assert out.startswith(f"pair: not checked: {tmp_path / 'pair.spice'}: no such netlist")


def test_missing_schematic_fails(tmp_path, capsys):
    status = main(["pair", "--schematics", str(tmp_path), "--extracted", str(EXTRACTED / "good")])

    assert status == 1
    assert capsys.readouterr().out.startswith(f"pair: not checked: {tmp_path / 'pair.spice'}: no such netlist")


def test_cell_missing_from_schematic_raises():
    with pytest.raises(NetlistError, match=r"pair\.spice: no \.subckt fingers"):
        check("fingers", SCHEMATICS / "pair.spice", EXTRACTED / "fingers_good" / "fingers.spice")


def test_schematic_without_kit_devices_raises(tmp_path):
    empty = tmp_path / "pair.spice"
    empty.write_text(".subckt pair XA XB INP INN VSS\n.ends\n")

    with pytest.raises(NetlistError, match="has no kit device"):
        check("pair", empty, EXTRACTED / "good" / "pair.spice")


def test_one_failing_cell_fails_the_run(capsys):
    status = main(["fingers", "pair", "--schematics", str(SCHEMATICS), "--extracted", str(EXTRACTED / "fingers_good")])
    out = capsys.readouterr().out.splitlines()

    assert status == 1
    assert out[0] == "fingers: 2 units matched, 2 dummies, pass"
    assert out[1].startswith("pair: not checked:")


def test_cell_named_twice_fails(capsys):
    assert main(["pair", "pair"]) == 1
    assert "named twice" in capsys.readouterr().err


def test_module_runs_from_the_command_line():
    command = [
        sys.executable, "-m", "cuecell.checks.units", "pair", "fingers",
        "--schematics", str(SCHEMATICS), "--extracted", str(EXTRACTED / "wide"),
    ]
    completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    lines = completed.stdout.splitlines()

    assert completed.returncode == 1
    assert lines[0] == "pair: 3 units matched, 2 dummies, FAIL (1 mismatch)"
    assert lines[-1].startswith("fingers: not checked:")
