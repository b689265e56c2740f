from cuecell.layout.kit import DBU_UM
from cuecell.layout.magic import TclScript


def strap(devices, ports):
    # a metal1 strap as wide as the device, so that a narrow one fails met1.1
    width = round(devices["M1"].w / DBU_UM)
    script = TclScript("strap")
    script.paint("metal1", (0, 0, width, 200))
    return script, {"cell": "strap", "sets": [], "rings": []}


CELLS = {"strap": strap}
