from cuecell.cells import pair_in_ring


def gm_input_pair(devices, ports):
    return pair_in_ring("gm_input_pair", devices, ports, members={"A": "M1A", "B": "M1B"},
                        pattern="ABBA", rail="VSS", set_name="M1")


def gm_regulator_pair(devices, ports):
    return pair_in_ring("gm_regulator_pair", devices, ports, members={"A": "M3A", "B": "M3B"},
                        pattern="ABBAABBAABBAABBA", rail="VSS", set_name="M3")


CELLS = {
    "gm_input_pair": gm_input_pair,
    "gm_regulator_pair": gm_regulator_pair,
}
