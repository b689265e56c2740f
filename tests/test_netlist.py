import re
import shutil
from pathlib import Path

import pytest

from cuecell.netlist import Device, NetlistError, netlist, ports, read_devices

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "netlist"


def test_reads_xschem_devices_by_schematic_name():
    devices = read_devices(CASES / "pairs.spice", "demo_input")

    assert devices == {
        "M1A": Device("M1A", "nfet_01v8", ("XA", "INP", "VSS", "VSS"), 1.0, 6.0, 1, 2),
        "M1B": Device("M1B", "nfet_01v8", ("XB", "INN", "VSS", "VSS"), 1.0, 6.0, 1, 2),
    }


def test_ports_keep_subckt_order():
    assert ports(CASES / "pairs.spice", "demo_input") == ("XA", "XB", "INP", "INN", "VSS")
    assert ports(CASES / "pairs.spice", "demo_mixed") == ("YA", "YB", "VCON", "XA", "XB", "VDD", "VSS")


def test_continuation_lines_and_parameter_case():
    devices = read_devices(CASES / "pairs.spice", "demo_mixed")

    assert devices["M3A"] == Device("M3A", "nfet_01v8", ("YA", "VCON", "XA", "VSS"), 12.5, 4.0, 1, 4)
    assert devices["M2"] == Device("M2", "pfet_01v8_lvt", ("XA", "YA", "VDD", "VDD"), 4.0, 2.0, 1, 1)


def test_mosfet_lines_are_kept_and_other_elements_skipped():
    devices = read_devices(CASES / "pairs.spice", "demo_mixed")

    assert set(devices) == {"M3A", "M2", "M9"}
    assert devices["M9"] == Device("M9", "pfet_behavioural", ("YB", "YB", "VDD", "VDD"), 2.5, 1.0, 1, 3)


def test_passive_and_bipolar_devices_keep_the_sizes_they_give():
    devices = read_devices(CASES / "pairs.spice", "demo_passive")

    assert devices == {
        "R1": Device("R1", "res_high_po_0p35", ("A", "C", "VSS"), None, 20.0, 1, 4),
        "C1": Device("C1", "cap_mim_m3_1", ("A", "VSS"), 10.0, 12.5, 1, 2),
        "Q1": Device("Q1", "pnp_05v5_W0p68L0p68", ("VSS", "VSS", "B"), None, None, 1, 8),
    }


@pytest.mark.parametrize(
    ("name", "cell", "message"),
    [
        ("absent.spice", "demo_input", r"absent\.spice: no such netlist"),
        ("pairs.spice", "demo_output", r"pairs\.spice: no \.subckt demo_output"),
        ("missing_w.spice", "demo_input", r"missing_w\.spice:3: XM1B: no W parameter"),
        ("garbled_number.spice", "demo_input", r"garbled_number\.spice:3: XM1B: W=1\.0\.5 is not"),
        ("duplicate_instance.spice", "demo_input", r"duplicate_instance\.spice:3: instance M1A is already"),
        ("bad_values.spice", "suffix", r":2: XM1: W=1u is not a plain number"),
        ("bad_values.spice", "metres", r":6: XM1: L=6e-6 is not a size in µm"),
        ("bad_values.spice", "expression", r":10: XM1: W='2\*0\.5' is not"),
        ("bad_values.spice", "fraction", r":14: XM1: m=2\.5 is not a whole number"),
        ("bad_values.spice", "mult_differs", r":18: XM1: mult=1 differs from m=2"),
        ("bad_values.spice", "mf_differs", r":22: XC1: mf=2 differs from m=1"),
        ("bad_values.spice", "resistor_no_m", r":26: XR1: no M parameter"),
        ("bad_values.spice", "no_ends", r":29: \.subckt no_ends has no \.ends"),
    ],
)
def test_unreadable_netlists_raise(name, cell, message):
    with pytest.raises(NetlistError, match=message):
        read_devices(CASES / name, cell)


def test_missing_xschem_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))

    with pytest.raises(NetlistError, match="gm_input_pair.sch: xschem is not installed"):
        netlist(ROOT / "design" / "gm_cell" / "gm_input_pair.sch", tmp_path)


def test_missing_kit_symbols_raise(tmp_path):
    shutil.copy(ROOT / "design" / "gm_cell" / "gm_input_pair.sch", tmp_path)
    (tmp_path / "xschemrc").write_text("")

    with pytest.raises(NetlistError, match="gm_input_pair.sch: xschem exited with status"):
        netlist(tmp_path / "gm_input_pair.sch", tmp_path / "out")


# needs xschem and PDK_ROOT, and fails without them
def test_netlists_input_pair_schematic(tmp_path):
    spice = netlist(ROOT / "design" / "gm_cell" / "gm_input_pair.sch", tmp_path / "out")

    assert spice.resolve() == (tmp_path / "out" / "gm_input_pair.spice").resolve()
    assert re.search(r"^XM1A XA INP VSS VSS sky130_fd_pr__nfet_01v8 ", spice.read_text(), re.MULTILINE)
    assert ports(spice, "gm_input_pair") == ("XA", "XB", "INP", "INN", "VSS")
    block = re.search(r"\{name=M1A\n(.*?)\n\}", (ROOT / "design" / "gm_cell" / "gm_input_pair.sch").read_text(),
                      re.DOTALL).group(1)
    drawn = dict(re.findall(r"^(W|L|mult)=(\S+)$", block, re.MULTILINE))
    assert read_devices(spice, "gm_input_pair")["M1A"] == Device(
        "M1A", "nfet_01v8", ("XA", "INP", "VSS", "VSS"), float(drawn["W"]), float(drawn["L"]), 1, int(drawn["mult"])
    )
