import json
from pathlib import Path

# the nets each kind of member names
TERMINALS = {
    "mos": ("gate", "drain", "source"),
    "res": ("ends",),
    "cap": ("top", "bottom"),
    "pnp": ("emitter",),
}
TAPS = ("p", "n")


class DeclarationError(Exception):
    pass


def read_declaration(path, cell):
    """The matched sets and guard rings that a primitive declares, checked in full."""
    try:
        declaration = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise DeclarationError(f"{path}: no matched-set declaration for cell {cell}") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DeclarationError(f"{path}: unreadable declaration ({error})") from None

    if not isinstance(declaration, dict):
        raise DeclarationError(f"{path}: the declaration is not a JSON object")
    if declaration.get("cell") != cell:
        raise DeclarationError(f"{path}: declares cell {declaration.get('cell')!r}, expected {cell!r}")
    sets = declaration.get("sets")
    if not isinstance(sets, list):
        raise DeclarationError(f"{path}: 'sets' is missing or not a list")
    rings = declaration.get("rings")
    if not isinstance(rings, list):
        raise DeclarationError(f"{path}: 'rings' is missing or not a list")

    names = set()
    for entry in sets:
        if not isinstance(entry, dict) or not is_name(entry.get("name")):
            raise DeclarationError(f"{path}: a set has no name")
        name = entry["name"]
        if name in names:
            raise DeclarationError(f"{path}: set {name} is declared twice")
        names.add(name)
        check_members(path, entry)

    for ring in rings:
        if not isinstance(ring, dict) or not is_name(ring.get("net")) or ring.get("tap") not in TAPS:
            raise DeclarationError(f"{path}: a guard ring needs a net and a tap of 'p' or 'n'")
    return declaration


def check_members(path, entry):
    name = entry["name"]
    members = entry.get("members")
    if not isinstance(members, list):
        raise DeclarationError(f"{path}: set {name} has no member list")
    seen = []
    for member in members:
        if not isinstance(member, dict) or not is_name(member.get("name")):
            raise DeclarationError(f"{path}: set {name} has a member without a name")
        if member["name"] in seen:
            raise DeclarationError(f"{path}: member {member['name']} appears twice in set {name}")
        seen.append(member["name"])
    if len(seen) < 2:
        raise DeclarationError(f"{path}: set {name} has {len(seen)} member(s), at least 2 are needed")

    kind = entry.get("kind")
    if kind not in TERMINALS:
        raise DeclarationError(f"{path}: set {name} has kind {kind!r}, not one of {', '.join(TERMINALS)}")
    told_apart_by = entry.get("told_apart_by")
    if told_apart_by not in TERMINALS[kind]:
        raise DeclarationError(f"{path}: set {name} is told apart by {told_apart_by!r}, "
                               f"which a {kind} member does not have")
    apart = {}
    for member in members:
        for terminal in TERMINALS[kind]:
            value = member.get(terminal)
            if terminal == "ends":
                valid = isinstance(value, list) and len(value) == 2 and all(is_name(net) for net in value)
            else:
                valid = is_name(value)
            if not valid:
                raise DeclarationError(f"{path}: member {member['name']} of set {name} has no {terminal} net")
            if terminal == "ends" and value[0] == value[1]:
                raise DeclarationError(f"{path}: member {member['name']} of set {name} has both ends on {value[0]}")
        # a resistor's ends are a pair without order
        value = member[told_apart_by]
        key = json.dumps(sorted(value) if told_apart_by == "ends" else value)
        if key in apart:
            raise DeclarationError(f"{path}: members {apart[key]} and {member['name']} of set {name} "
                                   f"share their {told_apart_by}, so they cannot be told apart")
        apart[key] = member["name"]


def is_name(value):
    return isinstance(value, str) and value != "" and not any(char.isspace() for char in value)
