import json
from pathlib import Path

from .guard_ring import GuardRing
from .kit import DBU_UM, ParameterError
from .magic import TclScript
from .mirror import CascodeMirror
from .pair import CommonCentroidPair, Terminals

RING_CLEARANCE = 80


def pair_in_ring(cell, devices, ports, members, pattern, rail, set_name):
    """A common-centroid pair of schematic devices inside a guard ring tied to its rail."""
    if len(members) < 2:
        raise ParameterError("members", f"{cell} needs at least two matched devices")
    chosen = schematic_devices(cell, devices, members)
    first = same_units(chosen.values(), rail, "members")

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
    ring = ring_around(script, pair, rail)
    pair.label(script, ports)
    declaration = {"cell": cell, "sets": pair.matched_sets(set_name), "rings": [ring]}
    return script, declaration


def mirror_in_ring(cell, devices, ports, members, cascodes, rail, set_names, pattern=None):
    """A cascode mirror of schematic devices inside a guard ring tied to its rail."""
    def unit_of(names, parameter):
        chosen = list(schematic_devices(cell, devices, dict(enumerate(names)), parameter).values())
        first = same_units(chosen, rail, parameter)
        return chosen, (first.model, first.w, first.l)

    def terminals(device):
        return Terminals(device.name, device.nets[0], device.nets[1], device.nets[2])

    mirror_devices, unit = unit_of(list(members.values()), "members")
    chosen = dict(zip(members, mirror_devices))
    cascode_devices, cascode_unit = unit_of(list(cascodes.values()), "cascodes") if cascodes else ([], unit)
    for (letter, name), device in zip(cascodes.items(), cascode_devices):
        if letter not in chosen or device.m != chosen[letter].m:
            raise ParameterError("cascodes", f"{name} must have as many units as the member it cascodes")

    mirror = CascodeMirror(
        unit, cascode_unit, [(letter, terminals(device), device.m) for letter, device in chosen.items()],
        {letter: terminals(device) for letter, device in zip(cascodes, cascode_devices)}, rail, pattern)
    script = TclScript(cell)
    mirror.draw(script)
    ring = ring_around(script, mirror, rail)
    mirror.label(script, ports)
    declaration = {"cell": cell, "sets": mirror.matched_sets(*set_names), "rings": [ring]}
    return script, declaration


def ring_around(script, array, rail, tap=None, clearance=RING_CLEARANCE):
    """A guard ring on the rail around an array, strapped to each of its rail tracks, as declared."""
    if tap is None:
        tap = "p" if array.mos.polarity == "n" else "n"
    box = tuple((value + offset) * DBU_UM for value, offset in
                zip(array.bbox, (-clearance, -clearance, clearance, clearance)))
    ring = GuardRing(box, tap, rail, enclose=array.bbox)
    ring.draw(script)
    for track in array.tracks[rail]:
        ring.strap(script, track)
    return {"net": rail, "tap": tap}


def same_units(chosen, rail, parameter):
    """The first of a set of schematic MOS devices, once all are single-finger units of one size on the rail."""
    chosen = list(chosen)
    first = chosen[0]
    for device in chosen:
        if (device.model, device.w, device.l, device.nf) != (first.model, first.w, first.l, first.nf):
            raise ParameterError(parameter, f"{device.name} is not the same unit as {first.name}")
        if device.nf != 1:
            raise ParameterError(parameter, f"{device.name} has nf={device.nf}; draw units with nf=1")
        if len(device.nets) != 4 or device.nets[3] != rail:
            raise ParameterError(parameter, f"the body of {device.name} is not on the rail {rail}")
    return first


def schematic_devices(cell, devices, members, parameter="members"):
    """The schematic devices that members names, by their letters."""
    chosen = {}
    for letter, name in members.items():
        if name not in devices:
            raise ParameterError(parameter, f"{cell} has no device {name} in its schematic")
        chosen[letter] = devices[name]
    return chosen


def write_declaration(declaration, path):
    Path(path).write_text(json.dumps(declaration, indent=1, sort_keys=True) + "\n")
