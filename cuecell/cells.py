import json
from pathlib import Path

from .guard_ring import GuardRing
from .kit import DBU_UM, ParameterError
from .magic import TclScript
from .pair import CommonCentroidPair, Terminals

RING_CLEARANCE = 80


def pair_in_ring(cell, devices, ports, members, pattern, rail, set_name):
    """A common-centroid pair of schematic devices inside a guard ring tied to its rail."""
    if len(members) < 2:
        raise ParameterError("members", f"{cell} needs at least two matched devices")
    chosen = {}
    for letter, name in members.items():
        if name not in devices:
            raise ParameterError("members", f"{cell} has no device {name} in its schematic")
        chosen[letter] = devices[name]
    first = next(iter(chosen.values()))
    for letter, device in chosen.items():
        if (device.model, device.w, device.l, device.nf) != (first.model, first.w, first.l, first.nf):
            raise ParameterError("members", f"{device.name} is not the same unit as {first.name}")
        if device.nf != 1:
            raise ParameterError("members", f"{device.name} has nf={device.nf}; draw units with nf=1")
        if len(device.nets) != 4 or device.nets[3] != rail:
            raise ParameterError("members", f"the body of {device.name} is not on the rail {rail}")

    terminals = {letter: Terminals(device.name, device.nets[0], device.nets[1], device.nets[2])
                 for letter, device in chosen.items()}
    pair = CommonCentroidPair(first.model, first.w, first.l, pattern, terminals, rail)
    for letter, device in chosen.items():
        if pair.units(letter) != device.m:
            raise ParameterError(
                "pattern", f"'{pattern}' has {pair.units(letter)} units of {device.name}, "
                f"the schematic has m={device.m}")

    script = TclScript(cell)
    pair.draw(script)
    x1, y1, x2, y2 = pair.bbox
    box = tuple((value + offset) * DBU_UM for value, offset in
                zip(pair.bbox, (-RING_CLEARANCE, -RING_CLEARANCE, RING_CLEARANCE, RING_CLEARANCE)))
    ring = GuardRing(box, "p" if pair.mos.polarity == "n" else "n", rail, enclose=pair.bbox)
    ring.draw(script)
    for track in pair.tracks[rail]:
        ring.strap(script, track)
    pair.label(script, ports)
    declaration = {"cell": cell, "sets": pair.matched_sets(set_name)}
    return script, declaration


def write_declaration(declaration, path):
    Path(path).write_text(json.dumps(declaration, indent=1, sort_keys=True) + "\n")
