from cuecell.layout.cells import mirror_in_ring


def demo_mirror(devices, ports):
    return mirror_in_ring("demo_mirror", devices, ports, members={"A": "M2", "B": "M4", "C": "M9"},
                          cascodes={"B": "M6", "C": "M7"}, rail="VDD", set_names=("M2_M4_M9", "M6_M7"))


def short_cascode(devices, ports):
    return mirror_in_ring("short_cascode", devices, ports, members={"A": "M2", "B": "M4"},
                          cascodes={"B": "M6"}, rail="VDD", set_names=("M2_M4",))


def odd_ratio(devices, ports):
    return mirror_in_ring("odd_ratio", devices, ports, members={"A": "M2", "B": "M4"},
                          cascodes={}, rail="VDD", set_names=("M2_M4",))


CELLS = {
    "demo_mirror": demo_mirror,
    "short_cascode": short_cascode,
    "odd_ratio": odd_ratio,
}
