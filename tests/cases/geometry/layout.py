from cuecell.layout.resistor import string_in_ring

MEMBERS = {"A": ("R1", "A", "C"), "B": ("R2", "C", "B")}
REVERSED = {"B": ("R2", "C", "B"), "A": ("R1", "A", "C")}


def string(cell, pattern, members=MEMBERS):
    def draw(devices, ports):
        return string_in_ring(cell, devices, ports, members, pattern=pattern, rail="VSS", set_name="R")
    return draw


CELLS = {
    "tapped_string": string("tapped_string", "ABBA"),
    "tapped_string_reversed": string("tapped_string_reversed", "ABBA", REVERSED),
    "tapped_rows": string("tapped_rows", "AB/BA"),
    "edge_taps": string("edge_taps", "ABBAABBA"),
    "centre_tap": string("centre_tap", "ABBA"),
}
