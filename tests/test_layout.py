import os
import subprocess
import sys
from pathlib import Path

import pytest

import cuecell.__main__ as command
from cuecell.layout import magic
from cuecell.layout.cells import pair_in_ring
from cuecell.layout.kit import mos
from cuecell.layout.magic import MagicError, TclScript
from cuecell.layout.pair import PAD_ENTRY
from cuecell.netlist import Device

from magfile import read_mag

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "tcl"
PORTS = ("DA", "DB", "GA", "GB", "VSS")


def small_pair():
    devices = {
        "MA": Device("MA", "nfet_01v8", ("DA", "GA", "VSS", "VSS"), 1.0, 0.5, 1, 2),
        "MB": Device("MB", "nfet_01v8", ("DB", "GB", "VSS", "VSS"), 1.0, 0.5, 1, 2),
    }
    return pair_in_ring("small_pair", devices, PORTS, {"A": "MA", "B": "MB"}, "AB/BA", "VSS", "M")


# tcl writer

def test_script_matches_case():
    script, _ = small_pair()
    expected = (CASES / "small_pair.tcl").read_text()
    assert script.text("small_pair.gds") == expected


def test_declaration_of_small_pair():
    _, declaration = small_pair()
    (matched,) = declaration["sets"]
    assert matched["told_apart_by"] == "gate"
    assert [member["name"] for member in matched["members"]] == ["MA", "MB"]
    assert declaration["rings"] == [{"net": "VSS", "tap": "p"}]


# magic runs

def test_small_pair_builds_clean(tmp_path):
    script, _ = small_pair()
    gds = magic.run(script, tmp_path / "small_pair")
    assert gds.stat().st_size > 0


@pytest.mark.parametrize("pattern", ["ABBA", "AB/BA"])
@pytest.mark.parametrize("model", ["nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt"])
def test_every_device_kind_builds_clean(model, pattern, tmp_path):
    rail = "VSS" if model.startswith("n") else "VDD"
    devices = {
        "MA": Device("MA", model, ("DA", "GA", rail, rail), 1.0, 0.5, 1, 2),
        "MB": Device("MB", model, ("DB", "GB", rail, rail), 1.0, 0.5, 1, 2),
    }
    ports = ("DA", "DB", "GA", "GB", rail)
    script, _ = pair_in_ring("kind", devices, ports, {"A": "MA", "B": "MB"}, pattern, rail, "M")
    assert magic.run(script, tmp_path / "kind").is_file()

    # the offsets the pair draws to must be those of the unit Magic saved
    (unit,) = (tmp_path / "kind").glob(f"sky130_fd_pr__{model}_*.mag")
    layers = read_mag(unit)
    (channel,) = [rect for name, rects in layers.items() if name.endswith(("mos", "moslvt")) for rect in rects]
    kind = mos(model)
    assert (channel[1] + channel[3]) // 2 == kind.channel_centre
    pads = [rect for rect in layers["metal1"] if rect[3] <= channel[1]]
    assert min(rect[1] for rect in pads) == channel[1] - kind.pad_far

    # a gate strip entering the pad from its track stops inside it
    assert max(rect[3] for rect in pads) > channel[1] - kind.pad_far + PAD_ENTRY


def test_unknown_layer_fails_with_magics_message(tmp_path):
    script = TclScript("bad")
    script.paint("nolayer", (0, 0, 100, 100))
    with pytest.raises(MagicError, match="Unrecognized layer: nolayer"):
        magic.run(script, tmp_path / "bad")


def test_drc_error_fails(tmp_path):
    script = TclScript("narrow")
    script.paint("metal1", (0, 0, 20, 200))
    with pytest.raises(MagicError, match=r"1 Magic DRC errors: Metal1 width < 28 \(met1.1\)"):
        magic.run(script, tmp_path / "narrow")


def test_tcl_error_fails(tmp_path):
    script = TclScript("broken")
    script.add("no_such_command 1 2")
    with pytest.raises(MagicError, match="no_such_command"):
        magic.run(script, tmp_path / "broken")


# what a failed build leaves

def views(folder):
    return sorted(path.name for path in folder.iterdir() if path.suffix in (".gds", ".mag", ".json"))


def test_drc_failure_leaves_no_views(tmp_path):
    script = TclScript("narrow")
    script.paint("metal1", (0, 0, 20, 200))
    with pytest.raises(MagicError, match="met1.1"):
        magic.run(script, tmp_path / "narrow")
    assert views(tmp_path / "narrow") == []
    assert "met1.1" in (tmp_path / "narrow" / "magic.out").read_text()
    assert (tmp_path / "narrow" / "narrow.tcl").is_file()


def test_drc_failure_of_a_pair_leaves_no_unit_cells(tmp_path):
    script, _ = small_pair()
    script.paint("metal1", (0, 0, 20, 200))
    with pytest.raises(MagicError, match="Magic DRC errors"):
        magic.run(script, tmp_path / "small_pair")
    assert views(tmp_path / "small_pair") == []


def test_tcl_error_leaves_no_views(tmp_path):
    script = TclScript("broken")
    script.paint("metal1", (0, 0, 100, 200))
    script.add("no_such_command 1 2")
    with pytest.raises(MagicError, match="no_such_command"):
        magic.run(script, tmp_path / "broken")
    assert views(tmp_path / "broken") == []


def test_error_after_magic_leaves_no_views(tmp_path, monkeypatch):
    def broken(gds):
        raise MagicError(f"{gds}: broken GDS record at byte 6")

    monkeypatch.setattr(magic, "clear_dates", broken)
    with pytest.raises(MagicError, match="broken GDS record"):
        magic.run(small_pair()[0], tmp_path / "small_pair")
    assert views(tmp_path / "small_pair") == []


def test_missing_magic_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MagicError, match="magic is not on PATH"):
        magic.run(small_pair()[0], tmp_path / "run")


def test_missing_pdk_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(MagicError, match="PDK_ROOT"):
        magic.run(small_pair()[0], tmp_path / "run")


def test_output_without_drc_count_fails():
    with pytest.raises(MagicError, match="no DRC count"):
        magic.check_output(f"{magic.DONE}\n", "", "cell")


def test_unfinished_script_fails():
    with pytest.raises(MagicError, match="did not finish"):
        magic.check_output(f"{magic.DRC_COUNT} 0\n", "", "cell")


def test_broken_gds_fails(tmp_path):
    gds = tmp_path / "broken.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58\x02\x00\x01\x02")
    with pytest.raises(MagicError, match="broken GDS record at byte 6"):
        magic.clear_dates(gds)


def test_truncated_gds_fails(tmp_path):
    gds = tmp_path / "truncated.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58")
    with pytest.raises(MagicError, match="ends before its ENDLIB"):
        magic.clear_dates(gds)


# cells of gm_cell

def build(cell, netlist_dir, out):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    command = [sys.executable, "-m", "cuecell", "layout", cell,
               "--netlist", str(netlist_dir / f"{cell}.spice"), "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return out / f"{cell}.gds"


@pytest.mark.parametrize("cell", ["gm_input_pair", "gm_regulator_pair", "gm_pmos_mirror", "gm_nmos_mirror",
                                  "gm_io_sources"])
def test_cell_builds_twice_the_same(cell, tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    netlists = tmp_path / "xschem"
    subprocess.run([sys.executable, "-m", "cuecell", "netlist", f"design/gm_cell/{cell}.sch", str(netlists)],
                   cwd=ROOT, env=environment, check=True, capture_output=True)

    first = build(cell, netlists, tmp_path / "first")
    second = build(cell, netlists, tmp_path / "second")
    assert first.is_file() and first.stat().st_size > 0
    assert first.read_bytes() == second.read_bytes()
    assert (tmp_path / "first" / f"{cell}.matched.json").is_file()


FAILED_BUILD = ROOT / "tests" / "cases" / "failed_build"


def strap(netlist, out):
    return command.main(["layout", "strap", "--script", str(FAILED_BUILD / "layout.py"),
                         "--netlist", str(FAILED_BUILD / netlist), "--out", str(out)])


def test_layout_command_writes_every_view(tmp_path):
    assert strap("wide.spice", tmp_path / "strap") == 0
    assert views(tmp_path / "strap") == ["strap.gds", "strap.mag", "strap.matched.json"]


def test_layout_command_failing_drc_leaves_no_views(tmp_path, capsys):
    out = tmp_path / "strap"
    assert strap("wide.spice", out) == 0
    assert strap("narrow.spice", out) == 1
    assert "met1.1" in capsys.readouterr().err
    assert views(out) == []
    assert sorted(path.name for path in out.iterdir()) == ["magic.out", "strap.tcl"]


def test_layout_command_failing_after_magic_leaves_no_views(tmp_path, monkeypatch):
    def full(declaration, path):
        raise OSError(28, "No space left on device")

    monkeypatch.setattr(command, "write_declaration", full)
    with pytest.raises(OSError, match="No space left"):
        strap("wide.spice", tmp_path / "strap")
    assert views(tmp_path / "strap") == []


def test_layout_command_refusing_a_cell_removes_its_earlier_views(tmp_path):
    out = tmp_path / "strap"
    assert strap("wide.spice", out) == 0
    (out / "sky130_fd_pr__nfet_01v8_UNIT.mag").write_text("magic\n")
    assert strap("missing.spice", out) == 1
    assert views(out) == []


def test_unknown_cell_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "cuecell", "layout", "nocell", "--out", str(tmp_path / "out")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "draws no cell 'nocell'" in result.stderr
    assert not (tmp_path / "out").exists()


if __name__ == "__main__":
    # rewrite the expected script after an intended change to the writer
    (CASES / "small_pair.tcl").write_text(small_pair()[0].text("small_pair.gds"))
