import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from cuecell import wake
from cuecell.spice import SpiceError, assemble, figures, run

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "core"
REFERENCE = ROOT / "tests" / "cases" / "benches" / "gm_core_wake_reference.spice"
PARAMS = {"vcm": 1.0, "vcp": 0.8, "vcn": 0.6, "ibias": 1e-6, "vcon_min": 0.6, "vcon_max": 1.2,
          "gm_target": 30, "t_sleep": 20e-6}
EDGE = 10e-9

# v_od = v_f (1 - d) with v_f = V_t / 2 gives Gm_app / Gm - 1 = 2d / (1 - d), which is 1 % at d = 1/201.
# v_cm starts 50 mV off and enters its 10 mV band at a fifth of that.
GM_DECAY = 1 / 201
CM_DECAY = 1 / 5


def tau(settle, decay):
    """Time constant that enters the band settle after release; the PD edge adds half its length."""
    return (settle - EDGE / 2) / math.log(1 / decay)


def simulate(bench, folder, **reference):
    params = {**PARAMS, **{f"ref_{name}": value for name, value in reference.items()}}
    deck = assemble(BENCHES / f"{bench}.sp", includes=[REFERENCE], params=params, corner=None)
    return run(deck, folder)


def wake_run(folder, gm_settle, cm_settle, **reference):
    return simulate("wakeup", folder, tau=tau(gm_settle, GM_DECAY), tau_cm=tau(cm_settle, CM_DECAY),
                    cm_start=0.05, cm_offset=-0.004, **reference)


def measure(folder, capsys):
    assert wake.main([str(folder)]) == 0
    return figures(capsys.readouterr().out)


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    folder = tmp_path_factory.mktemp("nominal") / "wakeup"
    wake_run(folder, 1.98e-6, 1.2e-6)
    return folder


@pytest.fixture
def copy(nominal, tmp_path):
    return Path(shutil.copytree(nominal, tmp_path / "run"))


# wake-up time against the hand calculation

@pytest.mark.parametrize("gm_settle, cm_settle, inside", [
    (1.98e-6, 1.2e-6, True),
    (2.02e-6, 1.2e-6, False),
    (1.2e-6, 1.95e-6, True),
], ids=["gm_1.98", "gm_2.02", "cm_1.95"])
def test_wake_time(gm_settle, cm_settle, inside, tmp_path, capsys):
    printed = wake_run(tmp_path, gm_settle, cm_settle)
    # the outputs are forced through 1 ohm, which leaves under 1 uV of the bench's load
    assert printed["vod_settled"] == pytest.approx(0.04, abs=1e-6)
    assert printed["vcm_settled"] == pytest.approx(0.996, abs=1e-6)
    assert printed["cm_error"] == pytest.approx(-4.0, abs=1e-3)
    assert printed["t_release"] == pytest.approx(25e-6)
    assert printed["vcon_target"] == pytest.approx(0.875, abs=1e-5)

    measured = measure(tmp_path, capsys)
    assert measured["t_wake_gm"] == pytest.approx(1e6 * gm_settle, rel=0.005)
    assert measured["t_wake_cm"] == pytest.approx(1e6 * cm_settle, rel=0.005)
    assert measured["t_wake"] == max(measured["t_wake_gm"], measured["t_wake_cm"])
    assert (measured["t_wake"] <= 2.0) is inside


def test_wake_as_post_script(copy):
    # signoff names the log run.log and passes the folder in SIGNOFF_DIR
    (copy / "run.out").rename(copy / "run.log")
    done = subprocess.run([sys.executable, "-m", "cuecell.wake"], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(copy)))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["t_wake"] == pytest.approx(1.98, rel=0.005)


# sleeping state, each limit from both sides

@pytest.mark.parametrize("reference, message", [
    ({"inner_asleep": 1.89}, None),
    ({"inner_asleep": 1.91}, "xdut.inner"),
    ({"inner_asleep": -0.09}, None),
    ({"inner_asleep": -0.11}, "xdut.inner"),
    ({"inner_asleep": 2.0}, "xdut.inner"),
    ({"idd_off": 0.99e-6}, None),
    ({"idd_off": 1.01e-6}, "VDD current"),
    ({"swap": 1}, "VDD current"),
    ({"tau": 3e-6}, "v_od is not settled by the end"),
], ids=["inner_1.89", "inner_1.91", "inner_-0.09", "inner_-0.11", "inner_2.0", "idd_0.99u", "idd_1.01u",
        "swapped_pd", "never_settles"])
def test_sleep_and_settling_limits(reference, message, tmp_path, capsys):
    simulate("wakeup", tmp_path, **reference)
    if message is None:
        measure(tmp_path, capsys)
        return
    assert wake.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "t_wake" not in captured.out
    assert message in captured.err


# inputs that must fail

def replace(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


@pytest.mark.parametrize("spoil, message", [
    (lambda folder: (folder / "wake.raw").unlink(), "no raw file"),
    (lambda folder: replace(folder / "wake.raw", "\n\t1.000000000000000e+00\n", "\n\t1.0000000000O0000e+00\n"),
     "not a number"),
    (lambda folder: replace(folder / "wake.raw", "\tv(outp)\t", "\tv(outq)\t"), "no vector v(outp)"),
    (lambda folder: replace(folder / "wake.raw", "No. Points: ", "No. Points: 1"), "entries after"),
    (lambda folder: replace(folder / "run.out", "t_release =", "t_released ="), "no figure t_release"),
    (lambda folder: replace(folder / "run.out", "vod_settled = 4", "vod_settled = 8"), "not between 0 and v_test"),
    (lambda folder: replace(folder / "run.out", "vod_settled = 4", "vod_settled = -4"), "not between 0 and v_test"),
    (lambda folder: (folder / "run.log").write_text("vod_settled = 1\n"), "no figure vcm_settled"),
], ids=["no_raw", "garbled_value", "missing_vector", "short_raw", "missing_figure", "vod_above_v_test",
        "vod_negative", "run_log_first"])
def test_bad_input_fails(spoil, message, copy, capsys):
    spoil(copy)
    assert wake.main([str(copy)]) == 1
    captured = capsys.readouterr()
    assert "t_wake" not in captured.out
    assert message in captured.err


@pytest.mark.parametrize("pd, current, message", [
    ([0, 1.8, 1.8, 1.8, 1.8], [0, 0, 0, 0, 0], None),
    ([0, 1.8, 1.8, 1.8, 1.8], [0, 0, -1.5e-6, 1.5e-6, -1.5e-6], None),
    ([0, 1.8, 1.8, 1.8, 1.8], [0, 0, -1.01e-6, -1.01e-6, -1.01e-6], "VDD current"),
    ([1.8, 1.8, 1.8, 1.8, 1.8], [0, 0, 0, 0, 0], "high from the start"),
    ([0, 0, 0, 0, 0], [0, 0, 0, 0, 0], "not asserted"),
    ([0, 0, 0, 1.8, 1.8], [0, 0, 0, 0, 0], "less than"),
], ids=["asleep", "ringing_current", "current_1.01u", "pd_always_high", "pd_never_high", "short_sleep"])
def test_sleep_window(pd, current, message):
    vectors = {"time": [0, 1e-6, 2e-6, 2.5e-6, 3e-6], "v(pd)": pd, "i(vsupply)": current}
    if message is None:
        wake.check_sleep(vectors, "i(vsupply)", 1.8, 3e-6)
        return
    with pytest.raises(wake.WakeError, match=message):
        wake.check_sleep(vectors, "i(vsupply)", 1.8, 3e-6)


@pytest.mark.parametrize("change", [{"ref_g0": 30e-6}, {"t_sleep": None}], ids=["unreached_target", "no_t_sleep"])
def test_bad_bench_run_fails(change, tmp_path):
    # with ref_g0 = 30 uA/V2, Gm tops out at 24 uA/V at the end of the sweep, short of 30
    params = {**PARAMS, **change}
    params = {name: value for name, value in params.items() if value is not None}
    deck = assemble(BENCHES / "wakeup.sp", includes=[REFERENCE], params=params, corner=None)
    with pytest.raises(SpiceError):
        run(deck, tmp_path / "wakeup")


def test_no_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert wake.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_settling_takes_the_last_entry():
    time = [0, 1, 2, 3, 4, 5]
    values = [0.0, 1.0, 0.5, 1.5, 1.0, 1.0]
    assert wake.settling_time(time, values, 0.9, 1.1, 0) == pytest.approx(3.8)
    assert wake.settling_time(time, values, 0.9, 1.1, 4) == 0
    with pytest.raises(wake.WakeError, match="not settled"):
        wake.settling_time(time[:4], values[:4], 0.9, 1.1, 0)


def test_gm_band_edges():
    low, high = wake.gm_band(30e-6, 0.08, 1e6 / 30)
    assert wake.apparent_gm(low, 0.08, 1e6 / 30) == pytest.approx(30.3e-6)
    assert wake.apparent_gm(high, 0.08, 1e6 / 30) == pytest.approx(29.7e-6)


# power-down current

@pytest.mark.parametrize("idd_off, expected", [(37e-9, 0.037), (0, 0)])
def test_pd_current(idd_off, expected, tmp_path):
    assert simulate("pd", tmp_path, idd_off=idd_off)["idd_off"] == pytest.approx(expected, abs=1e-9)
