from cuecell.layout.cells import pair_in_ring

MEMBERS = {"A": "M1A", "B": "M1B"}


def off_centre(devices, ports):
    return pair_in_ring("off_centre", devices, ports, MEMBERS, pattern="AABB", rail="VSS", set_name="M1")


def odd_width(devices, ports):
    return pair_in_ring("odd_width", devices, ports, MEMBERS, pattern="ABBA", rail="VSS", set_name="M1")


CELLS = {
    "off_centre": off_centre,
    "odd_width": odd_width,
}
