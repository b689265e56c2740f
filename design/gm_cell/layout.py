from cuecell.layout.cells import mirror_in_ring, pair_in_ring
from cuecell.layout.mim import mim_array
from cuecell.layout.pnp import centred_pattern, pnp_array
from cuecell.layout.resistor import string_in_ring


def gm_input_pair(devices, ports):
    return pair_in_ring("gm_input_pair", devices, ports, members={"A": "M1A", "B": "M1B"},
                        pattern="ABBA", rail="VSS", set_name="M1")


def gm_regulator_pair(devices, ports):
    return pair_in_ring("gm_regulator_pair", devices, ports, members={"A": "M3A", "B": "M3B"},
                        pattern="ABBAABBAABBAABBA", rail="VSS", set_name="M3")


def gm_pmos_mirror(devices, ports):
    return mirror_in_ring("gm_pmos_mirror", devices, ports, members={"A": "M2", "B": "M4", "C": "M9"},
                          cascodes={"B": "M6", "C": "M7"}, rail="VDD", set_names=("M2_M4_M9", "M6_M7"))


def gm_nmos_mirror(devices, ports):
    return mirror_in_ring("gm_nmos_mirror", devices, ports, members={"A": "M10", "B": "M11"},
                          cascodes={"B": "M12"}, rail="VSS", set_names=("M10_M11",))


def gm_io_sources(devices, ports):
    return pair_in_ring("gm_io_sources", devices, ports, members={"A": "M5A", "B": "M5B", "C": "M5R"},
                        pattern="ABCCBA", rail="VDD", set_name="M5")


def gm_cm_sense(devices, ports):
    return string_in_ring("gm_cm_sense", devices, ports, members={"A": ("R1", "A", "C"), "B": ("R2", "C", "B")},
                          pattern="ABBA" * 9, rail="VSS", set_name="R")


def gm_bias_pnp(devices, ports):
    return pnp_array("gm_bias_pnp", devices, ports, members={"A": "Q1", "B": "Q8"},
                     pattern=centred_pattern(8), rail="VSS", set_name="Q")


def mim_load(devices, ports):
    return mim_array("mim_load", devices, ports, members={"A": "C1"},
                     pattern="AAAA/AAAA", bottom="BOTTOM", set_name="C1")


def mim_load_pair(devices, ports):
    return mim_array("mim_load_pair", devices, ports, members={"A": "C1A", "B": "C1B"},
                     pattern="ABBA/BAAB/ABBA/BAAB", bottom="BOTTOM", set_name="C1")


CELLS = {
    "gm_input_pair": gm_input_pair,
    "gm_regulator_pair": gm_regulator_pair,
    "gm_pmos_mirror": gm_pmos_mirror,
    "gm_nmos_mirror": gm_nmos_mirror,
    "gm_io_sources": gm_io_sources,
    "gm_cm_sense": gm_cm_sense,
    "gm_bias_pnp": gm_bias_pnp,
    "mim_load": mim_load,
    "mim_load_pair": mim_load_pair,
}
