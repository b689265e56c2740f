import pytest

from cuecell.layout import magic
from cuecell.layout.cells import mirror_in_ring, pair_in_ring
from cuecell.layout.kit import MOS
from cuecell.netlist import Device

NMOS = ["nfet_01v8", "nfet_01v8_lvt"]
LEAST_W = 0.42


def rail_of(model):
    return "VSS" if MOS[model].polarity == "n" else "VDD"


def pair(model, w, l):
    rail = rail_of(model)
    devices = {name: Device(name, model, (drain, gate, rail, rail), w, l, 1, 2)
               for name, drain, gate in (("MA", "DA", "GA"), ("MB", "DB", "GB"))}
    ports = ("DA", "DB", "GA", "GB", rail)
    return pair_in_ring("short_pair", devices, ports, {"A": "MA", "B": "MB"}, "ABBA", rail, "M")


def mirror(model, cascode_model, w, l):
    """A 1:2:2:2 mirror with a cascode of the same size on every member."""
    rail = rail_of(model)
    devices, members, cascodes = {}, {}, {}
    ports = ["G", "VC"]
    for index, (letter, count) in enumerate(zip("ABCE", (1, 2, 2, 2)), start=1):
        devices[f"M{index}"] = Device(f"M{index}", model, (f"D{index}", "G", rail, rail), w, l, 1, count)
        devices[f"MC{index}"] = Device(f"MC{index}", cascode_model, (f"OUT{index}", "VC", f"D{index}", rail),
                                       w, l, 1, count)
        members[letter] = f"M{index}"
        cascodes[letter] = f"MC{index}"
        ports += [f"D{index}", f"OUT{index}"]
    ports.append(rail)
    return mirror_in_ring("short_mirror", devices, ports, members, cascodes, rail, ("M", "MC"))


def builds_clean(script, folder):
    assert magic.run(script, folder).is_file()


# least length of every kind, at the least and a wider unit

@pytest.mark.parametrize("w", [LEAST_W, 2.0])
@pytest.mark.parametrize("model", sorted(MOS))
def test_pair_at_least_length_builds_clean(model, w, tmp_path):
    script, _ = pair(model, w, MOS[model].lmin)
    builds_clean(script, tmp_path / "pair")


@pytest.mark.parametrize("w", [LEAST_W, 2.0])
@pytest.mark.parametrize("model, cascode_model", [
    ("nfet_01v8", "nfet_01v8_lvt"),
    ("nfet_01v8_lvt", "nfet_01v8"),
    ("pfet_01v8", "pfet_01v8"),
    ("pfet_01v8_lvt", "pfet_01v8_lvt"),
])
def test_mirror_at_least_length_builds_clean(model, cascode_model, w, tmp_path):
    l = max(MOS[model].lmin, MOS[cascode_model].lmin)
    script, _ = mirror(model, cascode_model, w, l)
    builds_clean(script, tmp_path / "mirror")


# just above the least length, where the rows failed met1.2 up to 0.30 um

@pytest.mark.parametrize("l", [0.2, 0.3])
@pytest.mark.parametrize("model", NMOS)
def test_pair_above_least_length_builds_clean(model, l, tmp_path):
    script, _ = pair(model, LEAST_W, l)
    builds_clean(script, tmp_path / "pair")


@pytest.mark.parametrize("l", [0.2, 0.3])
def test_mirror_above_least_length_builds_clean(l, tmp_path):
    script, _ = mirror("nfet_01v8", "nfet_01v8_lvt", 2.0, l)
    builds_clean(script, tmp_path / "mirror")
