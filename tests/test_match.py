import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from cuecell.checks.match import (
    MatchError,
    load_declaration,
    main,
    parse_currents,
    set_mismatch,
    set_mismatches,
    worst_mismatch,
)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "match"
LAYOUT = CASES / "layout"
BAD_DECLARATIONS = CASES / "declarations"
CELLS = ["gm_input_pair", "gm_regulator_pair"]


def declarations():
    return {cell: load_declaration(cell, LAYOUT) for cell in CELLS}


def currents_of(log):
    return parse_currents((CASES / "logs" / log).read_text())


def pair(cell, name, first, second):
    return {(cell, name, f"{name}A"): first, (cell, name, f"{name}B"): second}


# declarations

def test_declarations_load():
    assert declarations() == {
        "gm_input_pair": {"M1": ["M1A", "M1B"]},
        "gm_regulator_pair": {"M3": ["M3A", "M3B"]},
    }


@pytest.mark.parametrize("cell, message", [
    ("garbled", "unreadable declaration"),
    ("not_object", "not a JSON object"),
    ("wrong_cell", "expected 'wrong_cell'"),
    ("no_sets", "declares no matched set"),
    ("one_member", "at least 2 are needed"),
    ("unnamed_member", "member without a name"),
    ("absent", "no matched-set declaration"),
])
def test_bad_declaration_fails(cell, message):
    with pytest.raises(MatchError, match=message):
        load_declaration(cell, BAD_DECLARATIONS)


# mismatch arithmetic

def test_exact_value():
    assert set_mismatch([1.000e-6, 1.001e-6]) == pytest.approx(0.0999500250, rel=1e-9)


def test_case_log_values():
    currents = parse_currents((CASES / "run.out").read_text())
    assert set_mismatches(declarations(), currents) == [
        ("gm_input_pair", "M1", pytest.approx(0.0499875031, rel=1e-9)),
        ("gm_regulator_pair", "M3", pytest.approx(0.0800320128, rel=1e-9)),
    ]
    assert worst_mismatch(declarations(), currents) == (pytest.approx(0.0800320128, rel=1e-9), ("gm_regulator_pair", "M3"))


@pytest.mark.parametrize("first, second, expected", [
    (0.999501e-6, 1.00050e-6, 0.0998999501),
    (0.999500e-6, 1.00050e-6, 0.1),
    (0.999499e-6, 1.00050e-6, 0.1001000501),
])
def test_values_near_limit(first, second, expected):
    assert set_mismatch([first, second]) == pytest.approx(expected, rel=1e-8)
    assert set_mismatch([second, first]) == pytest.approx(expected, rel=1e-8)


def test_negative_currents_use_magnitudes():
    assert set_mismatch([-1.000e-6, -1.001e-6]) == pytest.approx(0.0999500250, rel=1e-9)


# worst set

@pytest.mark.parametrize("input_second, regulator_second, worst", [
    (2.004, 2.002, ("gm_input_pair", "M1")),
    (2.002, 2.004, ("gm_regulator_pair", "M3")),
])
def test_worst_across_cells(input_second, regulator_second, worst):
    currents = {**pair("gm_input_pair", "M1", 2.0, input_second),
                **pair("gm_regulator_pair", "M3", 2.0, regulator_second)}
    value, where = worst_mismatch(declarations(), currents)
    assert where == worst
    assert value == pytest.approx(0.1998001998, rel=1e-9)


@pytest.mark.parametrize("first_second, other_second, worst", [
    (2.004, 2.002, "M1"),
    (2.002, 2.004, "M2"),
])
def test_worst_within_cell(first_second, other_second, worst):
    sets = {"gm_input_pair": {"M1": ["M1A", "M1B"], "M2": ["M2A", "M2B"]}}
    currents = {**pair("gm_input_pair", "M1", 2.0, first_second),
                **pair("gm_input_pair", "M2", 2.0, other_second)}
    value, where = worst_mismatch(sets, currents)
    assert where == ("gm_input_pair", worst)
    assert value == pytest.approx(0.1998001998, rel=1e-9)


# bad measurements

@pytest.mark.parametrize("log, message", [
    ("missing_member.out", "not measured: gm_regulator_pair M3 M3B"),
    ("missing_set.out", "not measured: gm_regulator_pair M3 M3A"),
    ("extra_member.out", "not declared: gm_input_pair M1 M1C"),
    ("extra_set.out", "not declared: gm_regulator_pair M4 M4A"),
    ("extra_cell.out", "not declared: gm_cell M1 M1A"),
    ("short_line.out", "expected 'match CELL SET MEMBER CURRENT'"),
    ("assignment.out", "expected 'match CELL SET MEMBER CURRENT'"),
    ("bad_number.out", "is not a number"),
    ("duplicate.out", "measured twice"),
    ("zero.out", "zero current"),
    ("nan.out", "not finite"),
    ("infinite.out", "not finite"),
    ("opposite_sign.out", "opposite sign"),
])
def test_bad_log_fails(log, message):
    with pytest.raises(MatchError, match=message):
        worst_mismatch(declarations(), currents_of(log))


def test_cell_without_sets_fails():
    currents = pair("gm_input_pair", "M1", 1.0, 1.0)
    with pytest.raises(MatchError):
        worst_mismatch({"gm_input_pair": {"M1": ["M1A", "M1B"]}, "gm_regulator_pair": {}}, currents)


def test_set_of_one_fails():
    with pytest.raises(MatchError):
        set_mismatch([1.0e-6])


def test_no_cells_fails():
    with pytest.raises(MatchError):
        worst_mismatch({}, {})


# command line

@pytest.fixture
def project(tmp_path):
    shutil.copytree(LAYOUT, tmp_path / "build" / "layout")
    run = tmp_path / "run"
    run.mkdir()
    shutil.copy(CASES / "run.out", run / "run.log")
    return tmp_path


def run_module(project, cells, signoff_dir):
    environment = dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_DIR=str(signoff_dir))
    return subprocess.run([sys.executable, "-m", "cuecell.checks.match", *cells], cwd=project, env=environment,
                          capture_output=True, text=True)


def test_end_to_end(project):
    result = run_module(project, CELLS, project / "run")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "set gm_input_pair M1 0.049988 %",
        "set gm_regulator_pair M3 0.080032 %",
        "systematic_mismatch_pct = 0.080032",
    ]


def test_end_to_end_failure(project):
    shutil.copy(CASES / "logs" / "missing_member.out", project / "run" / "run.log")
    result = run_module(project, CELLS, project / "run")
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "gm_regulator_pair M3 M3B" in result.stderr


@pytest.mark.parametrize("fault", ["no_cells", "no_signoff_dir", "no_run_log", "missing_declaration"])
def test_main_fails(project, monkeypatch, capsys, fault):
    monkeypatch.chdir(project)
    monkeypatch.setenv("SIGNOFF_DIR", str(project / "run"))
    cells = CELLS
    if fault == "no_cells":
        cells = []
    elif fault == "no_signoff_dir":
        monkeypatch.delenv("SIGNOFF_DIR")
    elif fault == "no_run_log":
        (project / "run" / "run.log").unlink()
    else:
        shutil.rmtree(project / "build" / "layout" / "gm_regulator_pair")

    assert main(cells) != 0
    output = capsys.readouterr()
    assert "=" not in output.out
    assert output.err.strip()
