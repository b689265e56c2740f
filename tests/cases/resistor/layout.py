from cuecell.layout.resistor import string_in_ring

MEMBERS = {"A": ("R1", "A", "C"), "B": ("R2", "C", "B")}


def demo_string(devices, ports):
    return string_in_ring("demo_string", devices, ports, MEMBERS, pattern="ABBA", rail="VSS", set_name="R")


def extra_segment(devices, ports):
    return string_in_ring("extra_segment", devices, ports, MEMBERS, pattern="ABBA", rail="VSS", set_name="R")


def odd_length(devices, ports):
    return string_in_ring("odd_length", devices, ports, MEMBERS, pattern="ABBA", rail="VSS", set_name="R")


def stray_port(devices, ports):
    return string_in_ring("stray_port", devices, ports, MEMBERS, pattern="ABBA", rail="VSS", set_name="R")


CELLS = {
    "demo_string": demo_string,
    "extra_segment": extra_segment,
    "odd_length": odd_length,
    "stray_port": stray_port,
}
