import cmath
import math
from dataclasses import asdict, dataclass
from pathlib import Path

import pytest

from cuecell.analysis import loop
from cuecell.netlist import NetlistError, ports, read_devices
from cuecell.analysis.spice import SpiceError, assemble, run

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "core"
CASES = ROOT / "tests" / "cases" / "loop"

BIAS = {"vcm": 1.0, "vcp": 0.8, "vcn": 0.6, "ibias": 1e-6, "vcon_min": 0.6, "vcon_max": 1.2}
LOAD = 1e-12
LN100 = math.log(100)


def deck(bench, reference, target=30, **values):
    params = {**BIAS, "gm_target": target, **values}
    return assemble(BENCHES / f"{bench}.sp", includes=[CASES / f"{reference}.spice"], params=params, corner=None)


def simulate(bench, reference, folder, target=30, **values):
    return run(deck(bench, reference, target, **values), folder / bench)


# break_loop

def test_break_loop_moves_only_the_named_gates(tmp_path):
    text = (CASES / "regulation.spice").read_text()
    broken = tmp_path / "broken.spice"
    broken.write_text(loop.break_loop(text, cell="demo_core", gates=("M2A", "M4A", "M9A")))

    assert ports(broken, "demo_core") == ("INP", "INN", "OUTP", "OUTN", "VCON", "IBIAS", "PD", "VDD", "VSS",
                                          "YA", "YGA")
    before = read_devices(CASES / "regulation.spice", "demo_core")
    after = read_devices(broken, "demo_core")
    for name in ("M2A", "M4A", "M9A"):
        drain, gate, source, body = before[name].nets
        assert gate == "YA"
        assert after[name].nets == (drain, "YGA", source, body)
    for name in ("M5A", "M2B", "M4B", "M10A"):
        assert after[name] == before[name]

    # the edits are the port line and three gates, and the other cells are untouched
    changed = [line for line in broken.read_text().splitlines() if line not in text.splitlines()]
    assert len(changed) == 4
    assert read_devices(broken, "demo_regulator_pair") == read_devices(CASES / "regulation.spice",
                                                                       "demo_regulator_pair")


def test_break_loop_moves_the_pin_of_a_subcell(tmp_path):
    text = (CASES / "regulation.spice").read_text()
    broken = tmp_path / "broken.spice"
    broken.write_text(loop.break_loop(text, cell="demo_split_core", gates=("XPA",)))

    assert ports(broken, "demo_split_core") == ("INP", "INN", "XA", "VDD", "VSS", "YA", "YGA")
    changed = [line for line in broken.read_text().splitlines() if line not in text.splitlines()]
    assert changed == [".subckt demo_split_core INP INN XA VDD VSS YA YGA",
                       "XPA YGA VCP XA PA OUTP VDD demo_mirror"]


@pytest.mark.parametrize("options, message", [
    ({"gates": ("XPB",)}, "subcell XPB has 0 pins on YA, not one"),
    ({"gates": ("XTWICE",)}, "subcell XTWICE has 2 pins on YA, not one"),
    ({"gates": ("XPA", "XPA")}, "device XPA is named twice"),
])
def test_break_loop_refuses_a_subcell_without_one_pin_on_the_net(options, message):
    text = (CASES / "regulation.spice").read_text()
    with pytest.raises(NetlistError, match=message):
        loop.break_loop(text, **{"cell": "demo_split_core", **options})


@pytest.mark.parametrize("options, message", [
    ({"gates": ("M2A", "M8A")}, "no device M8A"),
    ({"cell": "demo_missing"}, r"no \.subckt demo_missing"),
    ({"gates": ("M5A",)}, "M5A has its gate on IBIAS, not on YA"),
    ({"gates": ("M2A", "M10A")}, "M10A has its gate on QA, not on YA"),
    ({"gates": ("M2A", "M2A")}, "device M2A is named twice"),
    ({"gates": ("1",)}, "no device 1"),
    ({"split": "XA"}, "net XA already exists"),
    ({"split": "PD"}, "PD is already a port"),
    ({"cell": "demo_gates_only"}, "nothing but M2A, M4A, M9A connects to YA"),
])
def test_break_loop_refuses(options, message):
    text = (CASES / "regulation.spice").read_text()
    with pytest.raises(NetlistError, match=message):
        loop.break_loop(text, **{"cell": "demo_core", "gates": ("M2A", "M4A", "M9A"), **options})


@pytest.mark.parametrize("text, message", [
    ("+ YA\n.subckt cell A\nXM2A XA YA VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=1 m=1\n.ends\n", "line 1: continuation"),
    (".subckt cell A\nXM2A XA YA VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=1 m=1\n", "has no .ends"),
    (".subckt cell A\n.ends\n.subckt CELL A\n.ends\n", "defined twice"),
    (".subckt cell A\n.subckt inner B\n.ends\n.ends\n", "inside .subckt cell"),
])
def test_break_loop_refuses_unreadable_text(text, message):
    with pytest.raises(NetlistError, match=message):
        loop.break_loop(text, cell="cell", gates=("M2A",))


# loop gain arithmetic

def test_return_ratio_of_a_loaded_driver():
    # a driver of gain A and output impedance Zd into a load Zl gives Tv = A + Zd/Zl and Ti = (A + 1) Zl/Zd
    gain, ratio = 40 - 3j, 0.25 + 0.5j
    t = loop.return_ratio([gain + ratio], [(gain + 1) / ratio])[0]
    assert t == pytest.approx(gain / (1 + ratio), rel=1e-12)
    assert loop.return_ratio([gain], [math.inf]) == [gain]


def sweep(response, start=1.0, stop=1e9, per_decade=50):
    count = round(per_decade * math.log10(stop / start))
    frequency = [start * 10 ** (k / per_decade) for k in range(count + 1)]
    return frequency, [response(f) for f in frequency]


def test_margin_past_minus_180_degrees():
    # three equal poles at 10 kHz with a DC gain of 100 cross unity at 10 kHz sqrt(100^(2/3) - 1)
    frequency, gain = sweep(lambda f: 100 / (1 + 1j * f / 1e4) ** 3)
    crossing, margin = loop.margins(frequency, gain)

    expected = 1e4 * math.sqrt(100 ** (2 / 3) - 1)
    assert crossing == pytest.approx(expected, rel=0.02)
    assert margin == pytest.approx(180 - 3 * math.degrees(math.atan(expected / 1e4)), abs=1)
    assert margin < 0


# unity at 10 kHz and 10 MHz falling, and between 100 kHz and 1 MHz rising
FREQUENCIES = [1e3, 1e4, 1e5, 1e6, 1e7, 1e8]
MAGNITUDES = [4, 1, 0.5, 2, 1, 0.25]


@pytest.mark.parametrize("phases, expected", [
    ([-10, -60, -90, -100, -140, -170], (1e7, 40)),
    ([-10, -150, -100, -90, -60, -30], (1e4, 30)),
    ([-10, -60, -170, -160, -90, -100], (math.sqrt(1e11), 15)),
], ids=["worst_last", "worst_first", "worst_rising"])
def test_least_margin_over_every_crossing(phases, expected):
    gain = [size * cmath.exp(1j * math.radians(phase)) for size, phase in zip(MAGNITUDES, phases)]
    crossing, margin = loop.margins(FREQUENCIES, gain)
    assert crossing == pytest.approx(expected[0], rel=1e-9)
    assert margin == pytest.approx(expected[1], abs=1e-9)


@pytest.mark.parametrize("frequency, gain, message", [
    ([1, 10, 100], [0.9, 0.5, 0.1], "never crosses unity"),
    ([1, 10, 100], [10, 5, 1.01], "still 1.01 at 100 Hz"),
    ([1, 10, 100], [-10, -5, -0.1], "not negative feedback"),
    ([1, 10, 100], [-10j, 1, 0.1], "not negative feedback"),
    ([1, 10, 10], [10, 1, 0.1], "not positive and rising"),
    ([1, 10], [10, 1, 0.1], "2 frequencies and 3 loop gains"),
    ([1, 10, 100], [10, complex("nan"), 0.1], "not finite"),
    ([1], [10], "fewer than two"),
])
def test_margins_refuse(frequency, gain, message):
    with pytest.raises(loop.LoopError, match=message):
        loop.margins(frequency, gain)


def test_phase_just_inside_negative_feedback():
    gain = [10 * cmath.exp(-1j * math.radians(89)), 1, 0.1]
    assert loop.margins([1, 10, 100], gain) == pytest.approx((10, 180))


HEADER = " frequency drive drive load load probe probe\n"


@pytest.mark.parametrize("text, message", [
    (None, "cannot read probe data"),
    ("", "columns \\(none\\)"),
    (" frequency drive drive load load probe\n1 1 0 1 0 0 0\n", "columns frequency drive drive load load probe,"),
    (HEADER + "1 1 0 1 0 1e-3\n", ":2: expected 7 finite numbers"),
    (HEADER + "1 1 0 1 0 1e-3 0\n10 1 0 1 zero 1e-3 0\n", ":3: cannot read"),
    (HEADER + "1 1 0 1 0 1e-3 nan\n", ":2: expected 7 finite numbers"),
    (HEADER + "1 1 0 0 0 1e-3 0\n", ":2: no voltage on the load side at 1 Hz"),
])
def test_garbled_probe_data_fails(text, message, tmp_path):
    path = tmp_path / loop.PROBE_DATA
    if text is not None:
        path.write_text(text)
    with pytest.raises(loop.LoopError, match=message):
        loop.read_probe(path)


def test_probe_data_gives_voltage_and_current_gains(tmp_path):
    path = tmp_path / loop.PROBE_DATA
    path.write_text(HEADER + "1 -2 0 0.5 0 -0.2 0\n10 -1 0 1 0 0 0\n")
    frequency, voltage_gain, current_gain = loop.read_probe(path)
    assert frequency == [1, 10]
    assert voltage_gain == [4, 1]
    assert current_gain[0] == pytest.approx(4)
    assert current_gain[1] == math.inf


# loop.sp on two-pole references

@dataclass(frozen=True)
class TwoPole:
    g1: float = 10e-6
    r1: float = 1e6
    c1: float = 10e-12
    g2: float = 10e-6
    r2: float = 1e6
    c2: float = 40e-15
    cl: float = 40e-15
    rl: float = 1e18

    def params(self):
        return {f"ref_{name}": value for name, value in asdict(self).items()}

    # once closed, the load side rl || cl sits in parallel with r2 || c2
    def loop_gain(self):
        parallel = self.r2 * self.rl / (self.r2 + self.rl)
        return (self.g1 * self.r1 * self.g2 * parallel, 1 / (2 * math.pi * self.r1 * self.c1),
                1 / (2 * math.pi * parallel * (self.c2 + self.cl)))

    def ugf(self):
        gain, first, second = self.loop_gain()
        a, b, c = 1 / (first * second) ** 2, 1 / first**2 + 1 / second**2, 1 - gain**2
        return math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))

    def pm(self):
        _, first, second = self.loop_gain()
        crossing = self.ugf()
        return 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))


def with_first_pole(frequency, gain=100):
    return TwoPole(g1=gain * 1e-7, c1=1 / (2 * math.pi * 1e6 * frequency), c2=0.5e-18, cl=0.5e-18)


LOOPS = [
    pytest.param(TwoPole(), id="capacitive_load"),
    pytest.param(TwoPole(rl=1e6), id="resistive_load"),
    pytest.param(TwoPole(g1=1.05e-7), id="dc_gain_1.05"),
    pytest.param(with_first_pole(9e6), id="ugf_0.9GHz"),
]


@pytest.mark.parametrize("reference", LOOPS)
def test_loop_gain(reference, tmp_path):
    figures = loop.measure(deck("loop", "loop_reference", **reference.params()), tmp_path / "loop")

    assert figures["loop_ugf"] == pytest.approx(reference.ugf(), rel=0.02)
    assert figures["loop_pm"] == pytest.approx(reference.pm(), abs=1)
    assert figures["vcon_target"] == pytest.approx(0.875, abs=1e-5)


def test_voltage_injection_alone_is_wrong_with_a_resistive_load(tmp_path):
    reference = TwoPole(rl=1e6)
    figures = loop.measure(deck("loop", "loop_reference", **reference.params()), tmp_path / "loop")
    frequency, voltage_gain, _ = loop.read_probe(tmp_path / "loop" / loop.PROBE_DATA)
    crossing, _ = loop.margins(frequency, voltage_gain)

    assert figures["loop_ugf"] == pytest.approx(reference.ugf(), rel=0.02)
    assert crossing > 1.5 * reference.ugf()


@pytest.mark.parametrize("reference, message", [
    (TwoPole(g1=0.95e-7), "never crosses unity"),
    (with_first_pole(11e6), "at 1e\\+09 Hz, the top of the sweep"),
    (TwoPole(g2=-10e-6), "not negative feedback"),
], ids=["dc_gain_0.95", "ugf_1.1GHz", "positive_feedback"])
def test_loop_without_margin_fails(reference, message, tmp_path):
    with pytest.raises(loop.LoopError, match=message):
        loop.measure(deck("loop", "loop_reference", **reference.params()), tmp_path / "loop")


# gm_ac.sp

LOW = 1e3


def pole(tau):
    return {"ref_tau": tau}


def resonance(f0, q, c=1e-9):
    inductance = 1 / ((2 * math.pi * f0) ** 2 * c)
    return {"ref_r": math.sqrt(inductance / c) / q, "ref_l": inductance, "ref_c": c}


def pole_bandwidth(frequency):
    # -3 dB below |Gm| at the lowest frequency, not below Gm at DC
    return frequency * math.sqrt(1 + 2 * (LOW / frequency) ** 2)


def resonance_figures(f0, q):
    low = (LOW / f0) ** 2
    denominator = (1 - low) ** 2 + low / q**2
    b = 2 - 1 / q**2
    x = (b + math.sqrt(b * b - 4 * (1 - 2 * denominator))) / 2
    peak = q / math.sqrt(1 - 1 / (4 * q**2)) if q > 1 / math.sqrt(2) else 1
    return f0 * math.sqrt(x), 20 * math.log10(peak * math.sqrt(denominator))


@pytest.mark.parametrize("frequency", [200e3, 0.9e9, 7.3e3])
def test_gm_bandwidth_single_pole(frequency, tmp_path):
    figures = simulate("gm_ac", "gm_core_pole", tmp_path, ref_tau=1 / (2 * math.pi * frequency))

    assert figures["gm_bandwidth"] == pytest.approx(pole_bandwidth(frequency), rel=0.02)
    assert figures["gm_peaking"] == 0


def test_gm_peaking_ignores_feedthrough_past_the_bandwidth(tmp_path):
    # 20 fF from each input to its output gives |Gm| = 2 pi f 20 fF, 126 uA/V at 1 GHz
    figures = simulate("gm_ac", "gm_core_pole", tmp_path, ref_tau=1 / (2 * math.pi * 200e3), ref_feed=20e-15)

    assert figures["gm_bandwidth"] == pytest.approx(pole_bandwidth(200e3), rel=0.02)
    assert figures["gm_peaking"] == 0


@pytest.mark.parametrize("q", [2.0, 1.0, 0.6])
def test_gm_peaking(q, tmp_path):
    figures = simulate("gm_ac", "gm_core_resonance", tmp_path, **resonance(1e6, q))
    bandwidth, peaking = resonance_figures(1e6, q)

    assert figures["gm_bandwidth"] == pytest.approx(bandwidth, rel=0.02)
    assert figures["gm_peaking"] == pytest.approx(peaking, abs=0.2)


# 1.1 GHz is past the sweep, and at 6.7 kHz Gm at 1 kHz is 1.1 % under its DC value
@pytest.mark.parametrize("frequency, message", [(1.1e9, "gm_bandwidth"), (6.7e3, "Gm at 1 kHz is")])
def test_gm_bandwidth_outside_the_sweep_fails(frequency, message, tmp_path):
    with pytest.raises(SpiceError, match=message):
        simulate("gm_ac", "gm_core_pole", tmp_path, ref_tau=1 / (2 * math.pi * frequency))


# step.sp

@pytest.mark.parametrize("tau", [0.5e-6, 19.5e-6 / LN100])
def test_step_first_order(tau, tmp_path):
    figures = simulate("step", "gm_core_pole", tmp_path, ref_tau=tau)

    assert figures["step_settle"] == pytest.approx(1e6 * tau * LN100, rel=0.02)
    assert figures["step_overshoot"] == pytest.approx(0, abs=1)


@pytest.mark.parametrize("q", [1.0, 2.0])
def test_step_second_order(q, tmp_path):
    figures = simulate("step", "gm_core_resonance", tmp_path, **resonance(1e6, q))

    damping = 1 / (2 * q)
    expected = 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping**2))
    assert figures["step_overshoot"] == pytest.approx(expected, abs=1)


def test_step_unsettled_at_the_end_fails(tmp_path):
    with pytest.raises(SpiceError, match="not within 1 %"):
        simulate("step", "gm_core_pole", tmp_path, ref_tau=20.5e-6 / LN100)


# step_resistor.sp

def resistor_overshoot(gm, tau):
    # v_od / V_t = Gm (1 + s tau) / (C tau s^2 + (C + Gm tau) s + 2 Gm), with R_t = 1 / Gm
    square = 2 * gm / (LOAD * tau)
    decay = (1 / tau + gm / LOAD) / 2
    ringing = math.sqrt(square - decay**2)
    zero = 1 / tau
    peak = (math.pi - math.atan2(ringing, zero - decay)) / ringing
    response = 1 - math.exp(-decay * peak) * (math.cos(ringing * peak) +
                                              (decay - square / zero) / ringing * math.sin(ringing * peak))
    return 100 * (response - 1)


# 0.1181 uA/V settles in 19.5 us of the 20 us after the step
@pytest.mark.parametrize("target", [30, 10, 0.1181])
def test_resistor_first_order(target, tmp_path):
    figures = simulate("step_resistor", "gm_core_pole", tmp_path, target=target, ref_tau=0)

    assert figures["resistor_settle"] == pytest.approx(1e6 * LN100 * LOAD / (2 * target * 1e-6), rel=0.02)
    assert figures["resistor_overshoot"] == pytest.approx(0, abs=1)


@pytest.mark.parametrize("tau", [100e-9, 40e-9])
def test_resistor_second_order(tau, tmp_path):
    figures = simulate("step_resistor", "gm_core_pole", tmp_path, ref_tau=tau)
    assert figures["resistor_overshoot"] == pytest.approx(resistor_overshoot(30e-6, tau), abs=1)


def test_resistor_unsettled_at_the_end_fails(tmp_path):
    with pytest.raises(SpiceError, match="not within 1 %"):
        simulate("step_resistor", "gm_core_pole", tmp_path, target=0.1123, ref_tau=0)


# runs that must fail

REFERENCES = {"loop": ("loop_reference", TwoPole().params()), "gm_ac": ("gm_core_pole", pole(1e-6)),
              "step": ("gm_core_pole", pole(1e-6)), "step_resistor": ("gm_core_pole", pole(0))}


def attempt(bench, folder, **changes):
    reference, values = REFERENCES[bench]
    params = {**BIAS, "gm_target": 30, **values, **changes}
    params = {name: value for name, value in params.items() if value is not None}
    text = assemble(BENCHES / f"{bench}.sp", includes=[CASES / f"{reference}.spice"], params=params, corner=None)
    if bench == "loop":
        return loop.measure(text, folder / bench)
    return run(text, folder / bench)


@pytest.mark.parametrize("bench", list(REFERENCES))
def test_reference_runs(bench, tmp_path):
    assert attempt(bench, tmp_path)["vcon_target"] == pytest.approx(0.875, abs=1e-5)


# Gm reaches 56 uA/V at vcon_max and 64 uA/V at the end of the sweep
@pytest.mark.parametrize("bench", list(REFERENCES))
@pytest.mark.parametrize("target", [64.5, "thirty", None])
def test_bad_target_fails(bench, target, tmp_path):
    with pytest.raises(SpiceError):
        attempt(bench, tmp_path, gm_target=target)
