from cuecell.layout.cells import mirror_in_ring, pair_in_ring

MIRROR_MEMBERS = {"A": "M1", "B": "M2", "C": "M3", "E": "M4"}
MIRROR_CASCODES = {"A": "MC1", "B": "MC2", "C": "MC3", "E": "MC4"}


def limit_nfet_pair(devices, ports):
    return pair_in_ring("limit_nfet_pair", devices, ports, members={"A": "MA", "B": "MB"},
                        pattern="ABBA", rail="VSS", set_name="M")


def limit_nfet_lvt_pair(devices, ports):
    return pair_in_ring("limit_nfet_lvt_pair", devices, ports, members={"A": "MA", "B": "MB"},
                        pattern="ABBA", rail="VSS", set_name="M")


def limit_nfet_mirror(devices, ports):
    return mirror_in_ring("limit_nfet_mirror", devices, ports, members=MIRROR_MEMBERS,
                          cascodes=MIRROR_CASCODES, rail="VSS", set_names=("M", "MC"))


def limit_nfet_lvt_mirror(devices, ports):
    return mirror_in_ring("limit_nfet_lvt_mirror", devices, ports, members=MIRROR_MEMBERS,
                          cascodes=MIRROR_CASCODES, rail="VSS", set_names=("M", "MC"))


CELLS = {
    "limit_nfet_pair": limit_nfet_pair,
    "limit_nfet_lvt_pair": limit_nfet_lvt_pair,
    "limit_nfet_mirror": limit_nfet_mirror,
    "limit_nfet_lvt_mirror": limit_nfet_lvt_mirror,
}
