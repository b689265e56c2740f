import math
from dataclasses import dataclass
from pathlib import Path

import pytest

from cuecell.analysis.spice import SpiceError, assemble, run

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "core"
REFERENCE = ROOT / "tests" / "cases" / "benches" / "gm_core_reference.spice"

BIAS = {"vcm": 1.0, "vcp": 0.8, "vcn": 0.6, "ibias": 1e-6}
STEP = 0.005
AMPLITUDE = 0.2


@dataclass(frozen=True)
class Reference:
    g0: float = 80e-6
    v0: float = 0.5
    c3: float = 0.0
    vos: float = 0.0
    idd0: float = 20e-6
    idd1: float = 100e-6
    vcon_min: float = 0.6
    vcon_max: float = 1.2

    def params(self, **extra):
        return {**BIAS, "vcon_min": self.vcon_min, "vcon_max": self.vcon_max,
                "ref_g0": self.g0, "ref_v0": self.v0, "ref_c3": self.c3, "ref_vos": self.vos,
                "ref_idd0": self.idd0, "ref_idd1": self.idd1, **extra}

    # the +-5 mV sweeps add c3 STEP^2 to Gm
    def gm(self, vcon):
        return 1e6 * (self.g0 * max(vcon - self.v0, 0.0) + self.c3 * STEP**2)

    def vcon_at(self, target):
        return self.v0 + (target * 1e-6 - self.c3 * STEP**2) / self.g0

    def idd_top(self):
        return 1e6 * (self.idd0 + self.idd1 * (self.vcon_max - self.v0))

    def thd_db(self, target):
        gm = self.g0 * (self.vcon_at(target) - self.v0)
        fundamental = gm * AMPLITUDE + 0.75 * self.c3 * AMPLITUDE**3
        return 20 * math.log10(abs(self.c3 * AMPLITUDE**3 / 4 / fundamental))


def with_thd(thd_db, target, sign=1):
    """A nominal reference whose cubic term gives thd_db at Gm = target (uA/V)."""
    ratio = 10 ** (thd_db / 20)
    return Reference(c3=sign * 4 * ratio * target * 1e-6 / (AMPLITUDE**2 * (1 - 3 * sign * ratio)))


def simulate(bench, reference, folder, **extra):
    deck = assemble(BENCHES / f"{bench}.sp", includes=[REFERENCE], params=reference.params(**extra), corner=None)
    return run(deck, folder / bench)


def meets(value, limit, bound):
    return value <= limit if bound == "max" else value >= limit


# gm bench

GM_CASES = [
    pytest.param(Reference(), None, id="nominal"),
    pytest.param(Reference(g0=99e-6), ("gm_low", 10, "max", True), id="gm_low_9.9"),
    pytest.param(Reference(g0=101e-6), ("gm_low", 10, "max", False), id="gm_low_10.1"),
    pytest.param(Reference(g0=100.2e-6, vcon_min=0.55, vcon_max=1.0), ("gm_high", 50, "min", True), id="gm_high_50.1"),
    pytest.param(Reference(g0=99.8e-6, vcon_min=0.55, vcon_max=1.0), ("gm_high", 50, "min", False), id="gm_high_49.9"),
    pytest.param(Reference(idd0=29.5e-6), ("idd_top", 100, "max", True), id="idd_top_99.5"),
    pytest.param(Reference(idd0=30.5e-6), ("idd_top", 100, "max", False), id="idd_top_100.5"),
]


@pytest.mark.parametrize("reference, limit", GM_CASES)
def test_gm(reference, limit, tmp_path):
    figures = simulate("gm", reference, tmp_path)

    assert figures["gm_low"] == pytest.approx(reference.gm(reference.vcon_min), abs=1e-3)
    assert figures["gm_high"] == pytest.approx(reference.gm(reference.vcon_max), abs=1e-3)
    assert figures["idd_top"] == pytest.approx(reference.idd_top(), abs=1e-3)
    for target in (10, 30, 50):
        assert figures[f"vcon_{target}"] == pytest.approx(reference.vcon_at(target), abs=1e-5)

    if limit:
        name, bound, sense, inside = limit
        assert meets(figures[name], bound, sense) is inside


def test_gm_nominal_figures(tmp_path):
    figures = simulate("gm", Reference(), tmp_path)
    expected = {"gm_low": 8.0, "gm_high": 56.0, "idd_top": 90.0, "vcon_10": 0.625, "vcon_30": 0.875, "vcon_50": 1.125}
    assert figures == pytest.approx(expected, abs=1e-5)


# thd bench

THD_CASES = [
    pytest.param(-40.2, 10, 1, -40, True, id="thd_-40.2"),
    pytest.param(-39.8, 50, 1, -40, False, id="thd_-39.8"),
    pytest.param(-50.2, 30, -1, -50, True, id="stretch_-50.2"),
    pytest.param(-49.8, 30, 1, -50, False, id="stretch_-49.8"),
]


@pytest.mark.parametrize("thd_db, target, sign, limit, inside", THD_CASES)
def test_thd(thd_db, target, sign, limit, inside, tmp_path):
    reference = with_thd(thd_db, target, sign)
    figures = simulate("thd", reference, tmp_path, gm_target=target)

    assert reference.thd_db(target) == pytest.approx(thd_db, abs=1e-3)
    assert figures["thd_db"] == pytest.approx(reference.thd_db(target), abs=0.01)
    assert figures["vcon_target"] == pytest.approx(reference.vcon_at(target), abs=1e-5)
    assert meets(figures["thd_db"], limit, "max") is inside


# offset bench

@pytest.mark.parametrize("vos, inside", [(4.95, True), (5.05, False), (-2.0, True)], ids=["4.95", "5.05", "-2"])
def test_offset(vos, inside, tmp_path):
    reference = Reference(vos=vos * 1e-3)
    figures = simulate("offset", reference, tmp_path, gm_target=30)

    assert figures["vos"] == pytest.approx(vos, abs=1e-3)
    assert figures["vcon_target"] == pytest.approx(reference.vcon_at(30), abs=1e-5)
    assert meets(figures["vos"], 5, "max") is inside


# runs that must fail

@pytest.mark.parametrize("bench", ["gm", "thd", "offset"])
def test_unreached_target_fails(bench, tmp_path):
    # Gm peaks at 40 uA/V at the end of the sweep (vcon_max + 0.1 V)
    with pytest.raises(SpiceError):
        simulate(bench, Reference(g0=50e-6), tmp_path, gm_target=50)


@pytest.mark.parametrize("vos", [101.0, -101.0])
def test_offset_without_crossing_fails(vos, tmp_path):
    with pytest.raises(SpiceError):
        simulate("offset", Reference(vos=vos * 1e-3), tmp_path, gm_target=30)


@pytest.mark.parametrize("bench, name, value", [
    ("gm", "vcon_max", None),
    ("thd", "gm_target", None),
    ("offset", "gm_target", "thirty"),
    ("gm", "vcon_min", "0.6.1"),
])
def test_bad_parameter_fails(bench, name, value, tmp_path):
    params = Reference().params(gm_target=30)
    if value is None:
        del params[name]
    else:
        params[name] = value
    deck = assemble(BENCHES / f"{bench}.sp", includes=[REFERENCE], params=params, corner=None)
    with pytest.raises(SpiceError):
        run(deck, tmp_path / bench)
