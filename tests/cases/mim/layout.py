from cuecell.layout.mim import mim_array


def short_count(devices, ports):
    return mim_array("short_count", devices, ports, {"A": "C1"}, "AAAA/AAAA", "BOTTOM", "C1")


def odd_size(devices, ports):
    return mim_array("odd_size", devices, ports, {"A": "C1"}, "AAAA/AAAA", "BOTTOM", "C1")


def too_long(devices, ports):
    return mim_array("too_long", devices, ports, {"A": "C1A", "B": "C1B"}, "AB/BA", "BOTTOM", "C1")


def other_model(devices, ports):
    return mim_array("other_model", devices, ports, {"A": "C1"}, "AAAA/AAAA", "BOTTOM", "C1")


CELLS = {
    "short_count": short_count,
    "odd_size": odd_size,
    "too_long": too_long,
    "other_model": other_model,
}
