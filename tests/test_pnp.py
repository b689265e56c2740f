import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import pytest

from cuecell.__main__ import load_layout_script
from cuecell.analysis.spice import CORNERS, assemble, run
from cuecell.checks import units
from cuecell.layout import magic
from cuecell.layout.kit import ParameterError
from cuecell.layout.magic import TclScript
from cuecell.layout.pair import Terminals
from cuecell.layout.pnp import PNP, PnpArray, PnpTerminals, centred_pattern, pnp_array
from cuecell.netlist import Device, netlist, ports, read_devices

from magfile import read_mag

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "pnp"
SMALL = "pnp_05v5_W0p68L0p68"
LARGE = "pnp_05v5_W3p40L3p40"
ONE_TO_EIGHT = "BBB/BAB/BBB"
TERMINALS = {"A": PnpTerminals("Q1", "E1", "VSS", "VSS"), "B": PnpTerminals("Q8", "E8", "VSS", "VSS")}
Q1 = Device("Q1", SMALL, ("VSS", "VSS", "E1"), None, None, 1, 1)
Q8 = Device("Q8", SMALL, ("VSS", "VSS", "E8"), None, None, 1, 8)
PORTS = ("E1", "E8", "VSS")


def refused(parameter, build, *args, **kwargs):
    with pytest.raises(ParameterError) as caught:
        build(*args, **kwargs)
    assert caught.value.parameter == parameter
    return caught.value


def make_array(device=SMALL, pattern=ONE_TO_EIGHT, devices=TERMINALS, rail="VSS"):
    return PnpArray(device, pattern, devices, rail)


def array_script(model, cell="array"):
    array = make_array(model)
    script = TclScript(cell)
    array.draw(script)
    array.label(script, PORTS)
    return script


def terminals(letters):
    return {letter: PnpTerminals(f"Q{letter}", f"E{letter}", "VSS", "VSS") for letter in letters}


def bias_cell(q1=Q1, q8=Q8, ports=PORTS, pattern=ONE_TO_EIGHT):
    devices = {device.name: device for device in (q1, q8)}
    return pnp_array("gm_bias_pnp", devices, ports, {"A": "Q1", "B": "Q8"}, pattern, "VSS", "Q")


# device

@pytest.mark.parametrize("device", ["nokit", "nfet_01v8", "pfet_01v8_lvt", "pnp_05v5"])
def test_unknown_or_mos_device_fails(device):
    refused("device", make_array, device)


@pytest.mark.parametrize("device", sorted(PNP))
def test_kit_pnp_passes(device):
    assert make_array(device).units("B") == 8


# pattern

@pytest.mark.parametrize("pattern", ["BBB/ABB/BBB", "ABB/BBB/BBB", "BBB/BBA/BBB", "BBBB/BABB/BBBB", "AB", "AAB"])
def test_off_centre_pattern_fails(pattern):
    error = refused("pattern", make_array, pattern=pattern)
    assert "centroid" in str(error)


@pytest.mark.parametrize("pattern", [ONE_TO_EIGHT, "BBBBB/BBBBB/BBABB/BBBBB/BBBBB", "AB/BA", "ABBA", "BAB"])
def test_common_centroid_pattern_passes(pattern):
    assert make_array(pattern=pattern).rows == pattern.split("/")


@pytest.mark.parametrize("pattern", ["", "BBB/BAB/BB", "BBB/BaB/BBB", "BBB/BDB/BBB", "BBB/BCB/BBB"])
def test_malformed_pattern_fails(pattern):
    refused("pattern", make_array, pattern=pattern)


def test_device_without_unit_fails():
    refused("devices", make_array, pattern="BBB/BBB/BBB")


# ratio

@pytest.mark.parametrize("ratio, pattern", [
    (8, ONE_TO_EIGHT),
    (24, "BBBBB/BBBBB/BBABB/BBBBB/BBBBB"),
])
def test_placeable_ratio_passes(ratio, pattern):
    assert centred_pattern(ratio) == pattern
    assert make_array(pattern=centred_pattern(ratio)).units("B") == ratio


@pytest.mark.parametrize("ratio", [7, 9, 23, 25, 3, 0, -8, 8.0, True, "8", None])
def test_unplaceable_ratio_fails(ratio):
    refused("ratio", centred_pattern, ratio)


# devices

@pytest.mark.parametrize("changed", [
    PnpTerminals("Q8", "E8", "VB", "VSS"),
    PnpTerminals("Q8", "E8", "VSS", "VC"),
    PnpTerminals("Q8", "VSS", "VSS", "VSS"),
    PnpTerminals("Q8", "E1", "VSS", "VSS"),
    PnpTerminals("Q8", "", "VSS", "VSS"),
    Terminals("Q8", "E8", "VSS", "VSS"),
], ids=["base_off_rail", "collector_off_rail", "emitter_on_rail", "shared_emitter", "no_emitter", "mos_terminals"])
def test_bad_terminals_fail(changed):
    refused("devices", make_array, devices={**TERMINALS, "B": changed})


# four emitter tracks fit between two rows of the small unit, five of the large one
@pytest.mark.parametrize("device, letters, passes", [
    (SMALL, "ABCE", True),
    (SMALL, "ABCEF", False),
    (LARGE, "ABCEF", True),
    (LARGE, "ABCEFG", False),
])
def test_emitter_tracks_per_channel(device, letters, passes):
    pattern = letters + "/" + letters[::-1]
    if passes:
        assert len(make_array(device, pattern, terminals(letters)).devices) == len(letters)
    else:
        refused("devices", make_array, device, pattern, terminals(letters))


@pytest.mark.parametrize("rail", ["", None])
def test_missing_rail_fails(rail):
    refused("rail", make_array, rail=rail)


# ports

@pytest.mark.parametrize("ports", [("E1", "E8"), ("E1", "E8", "VSS", "VDD"), ("E1", "E8", "E8", "VSS")],
                         ids=["missing", "unknown", "twice"])
def test_bad_ports_write_no_label(ports):
    array = make_array()
    array.draw(TclScript("parameters"))
    script = TclScript("parameters")
    before = list(script.lines)
    refused("ports", array.label, script, ports)
    assert script.lines == before


# schematic devices

@pytest.mark.parametrize("q1, q8, parameter", [
    (Q1, replace(Q8, m=7), "pattern"),
    (Q1, replace(Q8, m=9), "pattern"),
    (replace(Q1, m=2), Q8, "pattern"),
    (Q1, replace(Q8, model=LARGE), "members"),
    (Q1, replace(Q8, nets=("VSS", "VSS", "E8", "VSS")), "members"),
    (replace(Q1, model="nfet_01v8"), replace(Q8, model="nfet_01v8"), "device"),
    (Q1, replace(Q8, name="Q9"), "members"),
], ids=["seven_units", "nine_units", "two_singles", "mixed_sizes", "four_terminals", "mos", "absent"])
def test_bad_schematic_fails(q1, q8, parameter):
    refused(parameter, bias_cell, q1, q8)


def test_schematic_ports_must_be_the_arrays():
    refused("ports", bias_cell, ports=("E1", "E8", "VSS", "B"))


def test_good_schematic_declares_the_pnp_set():
    script, declaration = bias_cell()

    assert sum(line.startswith("magic::gencell sky130::sky130_fd_pr__pnp_05v5_W0p68L0p68 ")
               for line in script.lines) == 25
    assert declaration == {"cell": "gm_bias_pnp", "sets": [{
        "name": "Q",
        "kind": "pnp",
        "told_apart_by": "emitter",
        "members": [
            {"name": "Q1", "emitter": "E1", "base": "VSS", "collector": "VSS"},
            {"name": "Q8", "emitter": "E8", "base": "VSS", "collector": "VSS"},
        ],
    }], "rings": [{"net": "VSS", "tap": "p"}]}


@pytest.mark.parametrize("cell", ["seven_units", "two_singles", "mixed_sizes"])
def test_layout_command_stops_before_magic(cell, layout_refusal):
    message = layout_refusal(cell, CASES / "layout.py", CASES / "bias_pnp.spice")
    assert re.match(r"cuecell: (pattern|members): ", message)


# kit cells

def kit_layers(model):
    return read_mag(Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_pr/mag" / f"{PNP[model].kit_cell}.mag")


def runs(rects, y):
    """The x spans of a layer along the horizontal line at y."""
    spans = []
    for x1, _, x2, _ in sorted(rect for rect in rects if rect[1] <= y < rect[3]):
        if spans and x1 <= spans[-1][1]:
            spans[-1][1] = max(spans[-1][1], x2)
        else:
            spans.append([x1, x2])
    return spans


@pytest.mark.parametrize("model", sorted(PNP))
def test_unit_extents_are_the_kit_cells(model):
    kind = PNP[model]
    layers = kit_layers(model)
    centre = kind.centre

    assert max(rect[2] for rect in layers["pwell"]) == kind.size
    assert max(rect[3] for rect in layers["pwell"]) == kind.size
    collector = [rect for rect in layers["psubdiff"]]
    assert max(rect[2] for rect in collector) - min(rect[0] for rect in collector) == kind.pitch
    locali = runs(layers["locali"], centre)
    assert locali[0][1] == kind.collector_inner
    assert locali[1] == [kind.base_outer, kind.base_inner]
    assert locali[2][0] == kind.emitter_outer
    assert runs(layers["metal1"], centre) == [[centre - kind.pad_half, centre + kind.pad_half]]

    # the generator's array step is the pitch at which the collector rings abut
    tcl = (Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.tcl").read_text()
    defaults = re.search(rf"proc sky130::sky130_fd_pr__{model}_defaults {{}} {{\s*return {{([^}}]*)}}", tcl)
    assert f"xstep {kind.pitch * 0.005:.2f}" in defaults.group(1)


# magic runs

def test_one_to_eight_is_18_86_um_square():
    assert make_array().size() == (3772, 3772)


@pytest.mark.parametrize("model", sorted(PNP))
def test_array_builds_clean(model, tmp_path):
    assert magic.run(array_script(model), tmp_path / "array").is_file()


def test_array_writes_only_its_top_cell():
    lines = array_script(LARGE).text("array.gds").splitlines()
    assert [line.strip() for line in lines if line.strip().startswith(("save", "writeall"))] == [
        "save array", "writeall force array"]


# Magic locks every cell file it reads, and a second build of the same kit device opens the kit's
# cell read-only, so a build that writes that cell back fails
def test_two_arrays_of_one_kit_device_build_at_once(tmp_path):
    scripts = [array_script(LARGE) for _ in range(2)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        builds = [pool.submit(magic.run, script, tmp_path / f"array{index}") for index, script in enumerate(scripts)]
        gds = [build.result() for build in builds]
    assert gds[0].read_bytes() == gds[1].read_bytes()
    assert [path.name for path in (tmp_path / "array0").glob("*.mag")] == ["array.mag"]


def test_bias_pnp_builds_twice_the_same(tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    spice = netlist(ROOT / "design/gm_cell/gm_bias_pnp.sch", tmp_path / "xschem")
    outputs = []
    for name in ("first", "second"):
        out = tmp_path / name
        command = [sys.executable, "-m", "cuecell", "layout", "gm_bias_pnp", "--netlist", str(spice), "--out", str(out)]
        result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
        assert result.returncode == 0, result.stderr
        outputs.append((out / "gm_bias_pnp.gds").read_bytes())
    assert outputs[0] == outputs[1]
    assert (tmp_path / "first" / "gm_bias_pnp.matched.json").is_file()


# resistance extraction

def rc_netlist(gds, top, cell, folder):
    """Magic's flat netlist of a built cell with wire resistance, its wire resistors named Rw as signoff names them."""
    lines = [
        "drc off",
        f"gds read {gds}",
        f"load {top}",
        "flatten -dotoplabels flat",
        "load flat",
        # extresist extracts nothing until the box covers the cell
        "select top cell",
        "extract do local",
        "extract all",
        "extresist all",
        "ext2spice lvs",
        "ext2spice hierarchy off",
        "ext2spice subcircuit top on",
        "ext2spice extresist on",
        "ext2spice -o flat.spice",
    ]
    (folder / "rc.tcl").write_text(
        "if {[catch {\n" + "\n".join(lines) + "\n} message]} {\n    puts \"rc-error $message\"\n} else {\n"
        "    puts rc-done\n}\nquit -noprompt\n")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magic.magicrc()), "rc.tcl"],
                            cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if "rc-done" not in result.stdout.split():
        raise magic.MagicError(magic.tail(result.stdout + result.stderr))

    text = (folder / "flat.spice").read_text()
    if not re.search(r"^R", text, re.MULTILINE):
        raise magic.MagicError(f"{folder / 'flat.spice'} holds no wire resistor")
    text = re.sub(r"^\.subckt flat ", f".subckt {cell} ", text, flags=re.MULTILINE)
    text = re.sub(r"^R", "Rw", text, flags=re.MULTILINE)
    netlist_path = folder / f"{cell}.spice"
    netlist_path.write_text(text)
    return netlist_path


def rc_unit_check(cell, spice, draw, folder):
    devices, order = read_devices(spice, cell), ports(spice, cell)
    script, _ = draw(devices, order)
    gds = magic.run(script, folder / "build")
    return units.check(cell, spice, rc_netlist(gds.resolve(), script.cell, cell, folder))


def test_rc_extraction_of_a_pnp_pair_keeps_every_terminal(tmp_path):
    def draw(devices, order):
        return pnp_array("rc_pair", devices, order, {"A": "QA", "B": "QB"}, "AB/BA", "VSS", "Q")

    result = rc_unit_check("rc_pair", CASES / "rc_pair.spice", draw, tmp_path)
    assert result.problems == []
    assert (result.matched, result.dummies) == (4, 12)


# signoff/primitives.toml extracts gm_bias_pnp with capacitance only until this passes
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="known miss, tool: Magic's resistance extraction of the 1:8 array leaves two dummy emitters "
                          "on a node that no wire resistor reaches")
def test_rc_extraction_of_bias_pnp_keeps_every_terminal(bias_netlist, tmp_path):
    draw = load_layout_script(ROOT / "design/gm_cell/layout.py").CELLS["gm_bias_pnp"]
    result = rc_unit_check("gm_bias_pnp", bias_netlist, draw, tmp_path)
    assert result.problems == []
    assert (result.matched, result.dummies) == (9, 16)


# simulation

K_OVER_Q = 1.380649e-23 / 1.602176634e-19


def hand_delta_vbe(temp_c=27.0, current=1e-6, ratio=8, veb_single=0.74):
    """V_EB(Q1) - V_EB(Q8) with equal emitter currents, from the kit model's Gummel-Poon terms."""
    nf, ikf, var, re_ohm = 1.028, 3.3057e-5, 4.3, 219.0
    thermal = K_OVER_Q * (temp_c + 273.15)

    # base charge from high injection (ikf) and the emitter-base Early voltage (var)
    def base_charge(collector_current, emitter_base):
        q1 = 1 / (1 - emitter_base / var)
        charge = q1
        for _ in range(50):
            charge = q1 * (1 + math.sqrt(1 + 4 * collector_current * charge / ikf)) / 2
        return charge

    delta = nf * thermal * math.log(ratio)
    for _ in range(10):
        single = base_charge(current, veb_single)
        shared = base_charge(current / ratio, veb_single - delta)
        delta = nf * thermal * (math.log(ratio) + math.log(single / shared)) + re_ohm * (current - current / ratio)
    return delta


@pytest.fixture(scope="module")
def bias_netlist(tmp_path_factory):
    return netlist(ROOT / "design/gm_cell/gm_bias_pnp.sch", tmp_path_factory.mktemp("xschem"))


def test_delta_vbe_matches_hand_calculation(bias_netlist, tmp_path):
    figures = run(assemble(CASES / "delta_vbe.sp", includes=[bias_netlist], corner=CORNERS["tt"]), tmp_path / "run")

    # V_T ln 8 alone is 53.79 mV, and the kit's nf of 1.028 and the base charge add about 5 %
    assert hand_delta_vbe() == pytest.approx(56.74e-3, abs=0.01e-3)
    assert figures["dvbe"] == pytest.approx(hand_delta_vbe(), rel=0.005)
    assert figures["ve1"] - figures["ve8"] == pytest.approx(figures["dvbe"], abs=2e-6)
