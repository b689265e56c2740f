from pathlib import Path

import pytest

from cuecell.checks.match import parse_currents, set_mismatch, set_mismatches, worst_mismatch
from cuecell.netlist import netlist
from cuecell.analysis.spice import CORNERS, SpiceError, assemble, run

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "match.sp"
REFERENCE = ROOT / "tests" / "cases" / "match" / "reference"
CELLS = ["gm_input_pair", "gm_regulator_pair", "gm_pmos_mirror", "gm_nmos_mirror", "gm_io_sources",
         "gm_cm_sense", "gm_bias_pnp", "mim_load", "mim_load_pair"]

# unequal stand-in values, first member lower in every set
VALUES = {
    "ref_m1a": 20e3, "ref_m1b": 20.1e3,
    "ref_m3a": 400e3, "ref_m3b": 404e3,
    "ref_m2": 200e3, "ref_m4": 201e3, "ref_m9": 203e3, "ref_m6": 300e3, "ref_m7": 303e3,
    "ref_m10": 250e3, "ref_m11": 251e3, "ref_m12": 100e3,
    "ref_m5a": 500e3, "ref_m5b": 502e3, "ref_m5r": 505e3,
    "ref_r1": 500e3, "ref_r2": 502e3,
    "ref_q1": 0.7, "ref_q8": 0.704,
    "ref_load": 1.1e-12, "ref_c1a": 1.0e-12, "ref_c1b": 1.02e-12,
}
SETS = {
    ("gm_input_pair", "M1"): ["ref_m1a", "ref_m1b"],
    ("gm_regulator_pair", "M3"): ["ref_m3a", "ref_m3b"],
    ("gm_pmos_mirror", "M2_M4_M9"): ["ref_m2", "ref_m4", "ref_m9"],
    ("gm_pmos_mirror", "M6_M7"): ["ref_m6", "ref_m7"],
    ("gm_nmos_mirror", "M10_M11"): ["ref_m10", "ref_m11"],
    ("gm_io_sources", "M5"): ["ref_m5a", "ref_m5b", "ref_m5r"],
    ("gm_cm_sense", "R"): ["ref_r1", "ref_r2"],
    ("gm_bias_pnp", "Q"): ["ref_q1", "ref_q8"],
    ("mim_load_pair", "C1"): ["ref_c1a", "ref_c1b"],
}


def hand(values):
    """What each match line must print for the stand-ins, from the bench's own bias levels."""
    v = values
    return {
        ("gm_input_pair", "M1", "M1A"): 0.1 / v["ref_m1a"],
        ("gm_input_pair", "M1", "M1B"): 0.1 / v["ref_m1b"],
        ("gm_regulator_pair", "M3", "M3A"): 0.5 / v["ref_m3a"],
        ("gm_regulator_pair", "M3", "M3B"): 0.5 / v["ref_m3b"],
        # pmos currents leave the cell at the drain, so the ammeters read them negative
        ("gm_pmos_mirror", "M2_M4_M9", "M2"): -0.9 / v["ref_m2"],
        ("gm_pmos_mirror", "M2_M4_M9", "M4"): -0.9 / v["ref_m4"],
        ("gm_pmos_mirror", "M2_M4_M9", "M9"): -0.9 / v["ref_m9"],
        ("gm_pmos_mirror", "M6_M7", "M6"): -0.6 / v["ref_m6"],
        ("gm_pmos_mirror", "M6_M7", "M7"): -0.6 / v["ref_m7"],
        ("gm_nmos_mirror", "M10_M11", "M10"): 0.7 / v["ref_m10"],
        ("gm_nmos_mirror", "M10_M11", "M11"): 0.7 / v["ref_m11"],
        ("gm_io_sources", "M5", "M5A"): -0.6 / v["ref_m5a"],
        ("gm_io_sources", "M5", "M5B"): -0.6 / v["ref_m5b"],
        ("gm_io_sources", "M5", "M5R"): -0.6 / v["ref_m5r"],
        ("gm_cm_sense", "R", "R1"): v["ref_r1"],
        ("gm_cm_sense", "R", "R2"): v["ref_r2"],
        ("gm_bias_pnp", "Q", "Q1"): v["ref_q1"],
        ("gm_bias_pnp", "Q", "Q8"): v["ref_q8"],
        ("mim_load_pair", "C1", "C1A"): v["ref_c1a"] * 1e12,
        ("mim_load_pair", "C1", "C1B"): v["ref_c1b"] * 1e12,
    }


def swapped(values):
    """Every set's values in the reverse order of its members."""
    result = dict(values)
    for names in SETS.values():
        for name, other in zip(names, reversed(names)):
            result[name] = values[other]
    return result


def run_bench(folder, params=None, cells=None, corner=None):
    cells = cells or {cell: REFERENCE / f"{cell}.spice" for cell in CELLS}
    deck = assemble(BENCH, includes=list(cells.values()), params=params, corner=corner)
    figures = run(deck, folder)
    return figures, parse_currents((Path(folder) / "run.out").read_text())


def declarations(measured):
    found = {}
    for cell, name, member in measured:
        found.setdefault(cell, {}).setdefault(name, []).append(member)
    return found


@pytest.mark.parametrize("order", ["as_given", "swapped"])
def test_every_line_reads_its_stand_in(order, tmp_path):
    values = VALUES if order == "as_given" else swapped(VALUES)
    figures, measured = run_bench(tmp_path / "match", {name: f"{value:.6g}" for name, value in values.items()})

    expected = hand(values)
    assert measured == {key: pytest.approx(value, rel=1e-5) for key, value in expected.items()}
    assert figures["mim_load_pf"] == pytest.approx(values["ref_load"] * 1e12, rel=1e-5)

    # 2 % between C1A and C1B is the largest step of any set, whichever member is larger
    percent, where = worst_mismatch(declarations(measured), measured)
    assert where == ("mim_load_pair", "C1")
    assert percent == pytest.approx(100 * 0.02 / 1.01, rel=1e-4)


def test_sets_keep_their_order_and_size(tmp_path):
    _, measured = run_bench(tmp_path / "match", {name: f"{value:.6g}" for name, value in VALUES.items()})
    results = {(cell, name): percent for cell, name, percent in set_mismatches(declarations(measured), measured)}

    # the pnp stand-ins give 0.700 V and 0.704 V, so 0.57 % of V_BE
    assert results[("gm_bias_pnp", "Q")] == pytest.approx(100 * 0.004 / 0.702, rel=1e-4)
    assert results[("gm_pmos_mirror", "M2_M4_M9")] == pytest.approx(
        100 * (1 / 200 - 1 / 203) / ((1 / 200 + 1 / 201 + 1 / 203) / 3), rel=1e-4)


def test_bench_without_its_cells_fails(tmp_path):
    with pytest.raises(SpiceError):
        run_bench(tmp_path / "match", cells={"gm_input_pair": REFERENCE / "gm_input_pair.spice"})


@pytest.fixture(scope="module")
def pnp_netlist(tmp_path_factory):
    return netlist(ROOT / "design" / "gm_cell" / "gm_bias_pnp.sch", tmp_path_factory.mktemp("xschem"))


@pytest.mark.parametrize("drawn, inside", [(None, True), (ROOT / "tests" / "cases" / "pnp" / "seven_units.spice", False)],
                         ids=["eight_units", "seven_units"])
def test_pnp_lines_on_the_kit_model(drawn, inside, pnp_netlist, tmp_path):
    cells = {cell: REFERENCE / f"{cell}.spice" for cell in CELLS}
    cells["gm_bias_pnp"] = drawn or pnp_netlist
    _, measured = run_bench(tmp_path / "match", cells=cells, corner=CORNERS["tt"])

    voltages = [value for (cell, _, _), value in measured.items() if cell == "gm_bias_pnp"]
    assert len(voltages) == 2
    assert 0.6 < min(voltages) and max(voltages) < 0.9
    assert (set_mismatch(voltages) <= 0.1) is inside
