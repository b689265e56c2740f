import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ..netlist import (
    MODEL_PREFIX, MOS_MODELS, Device, NetlistError, find_subckt, parse_assignments, parse_count, parse_size, ports,
    read_devices,
)

SCHEMATIC_DIR = Path("build/xschem")
EXTRACTED_DIR = Path("build/extracted")

# half the kit's 5 nm manufacturing grid
TOLERANCE = 0.0025

ANONYMOUS = "?"

_VALUE = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?(?:meg|[tgkmunpf])?", re.IGNORECASE)


@dataclass
class Group:
    nets: str
    instances: list[str] = field(default_factory=list)
    devices: list[str] = field(default_factory=list)
    expected: list[tuple] = field(default_factory=list)
    found: list[tuple] = field(default_factory=list)


@dataclass
class Result:
    cell: str
    matched: int = 0
    dummies: int = 0
    problems: list[str] = field(default_factory=list)


def read_extracted(spice, cell):
    """Return the kit devices of one extracted cell and the node pairs that its wire resistors join."""
    path = Path(spice)
    _, body = find_subckt(path, cell)
    devices, wires, names = [], [], {}
    for number, tokens in body:
        where = f"{path}:{number}"
        element = tokens[0]
        kind = element[0].upper()
        if kind in "XM":
            device = _extracted_device(where, tokens)
            folded = device.name.lower()
            if folded in names:
                raise NetlistError(f"{where}: device {device.name} is already defined on line {names[folded]}")
            names[folded] = number
            devices.append(device)
        elif kind in "RC":
            if len(tokens) != 4 or any("=" in token for token in tokens) or not _VALUE.fullmatch(tokens[3]):
                raise NetlistError(f"{where}: cannot read {' '.join(tokens)[:60]!r}")
            if element.lower().startswith("rw"):
                wires.append((tokens[1], tokens[2]))
        else:
            raise NetlistError(f"{where}: {element} is not a kit device, wire or capacitor")
    return devices, wires


def _extracted_device(where, tokens):
    instance = tokens[0]
    split = next((i for i, token in enumerate(tokens) if "=" in token), len(tokens))
    positional, assignments = tokens[:split], tokens[split:]
    if len(positional) < 4:
        raise NetlistError(f"{where}: cannot read device line {instance}")
    model = positional[-1]
    if not model.lower().startswith(MODEL_PREFIX):
        raise NetlistError(f"{where}: {instance}: {model} is not a kit device")
    model = model[len(MODEL_PREFIX):]

    parameters = {}
    for key, value in parse_assignments(where, instance, assignments).items():
        if key in ("w", "l"):
            parameters[key] = parse_size(where, instance, key.upper(), value)
        elif key in ("m", "mult", "mf", "nf"):
            parameters[key] = parse_count(where, instance, key, value)
        else:
            try:
                number = float(value)
            except ValueError:
                number = math.nan
            if not math.isfinite(number):
                raise NetlistError(f"{where}: {instance}: {key}={value} is not a plain number")
            parameters[key] = number

    if model.startswith(MOS_MODELS):
        for key in ("w", "l"):
            if key not in parameters:
                raise NetlistError(f"{where}: {instance}: no {key.upper()} parameter")
    m = parameters.get("m", 1)
    for key in ("mult", "mf"):
        if key in parameters and parameters[key] != m:
            raise NetlistError(f"{where}: {instance}: {key}={parameters[key]} differs from m={m}")

    return Device(
        name=instance, model=model, nets=tuple(positional[1:-1]),
        w=parameters.get("w"), l=parameters.get("l"), nf=parameters.get("nf", 1), m=m,
    )


def terminals(model, nets, where):
    """Split a device's nets into its group key and the terminals that decide a dummy."""
    nets = tuple(nets)
    model = model.lower()
    if model.startswith(MOS_MODELS):
        if len(nets) != 4:
            raise NetlistError(f"{where}: a {model} has 4 terminals, not {len(nets)}")
        drain, gate, source, body = nets
        first, second = sorted((drain, source), key=_order)
        return (first, gate, second, body), (drain, gate, source)
    if model.startswith("res"):
        if len(nets) not in (2, 3):
            raise NetlistError(f"{where}: a {model} has 2 or 3 terminals, not {len(nets)}")
        ends = tuple(sorted(nets[:2], key=_order))
        return ends + nets[2:], nets[:2]
    return nets, nets


def _order(net):
    return (net is None, net or "")


def units(w, l, nf, m):
    """A device of nf fingers and m copies as m x nf units of W/nf."""
    unit = (None if w is None else w / nf, l)
    return [unit] * (m * nf)


def check(cell, schematic, extracted):
    schematic, extracted = Path(schematic), Path(extracted)
    result = Result(cell)

    # both sides must name the same ports
    schematic_ports = ports(schematic, cell)
    extracted_ports = ports(extracted, cell)
    spelling = {port.lower(): port for port in schematic_ports}
    if sorted(spelling) != sorted(port.lower() for port in extracted_ports):
        result.problems.append(
            f"ports differ: schematic {' '.join(schematic_ports)}, extracted {' '.join(extracted_ports)}"
        )
    for port in extracted_ports:
        spelling.setdefault(port.lower(), port)

    devices = read_devices(schematic, cell)
    if not devices:
        raise NetlistError(f"{schematic}: .subckt {cell} has no kit device")
    found, wires = read_extracted(extracted, cell)

    groups = {}

    # schematic side, any net that is not a port is anonymous
    for device in devices.values():
        nets = [spelling.get(net.lower()) for net in device.nets]
        key, _ = terminals(device.model, nets, f"{schematic}: {device.name}")
        group = groups.setdefault((device.model.lower(), key), Group(_show(device.model, nets)))
        group.instances.append(device.name)
        group.expected += units(device.w, device.l, device.nf, device.m)

    # extracted side, wire pieces joined into nets named by the port they hold
    parent = {}

    def root(node):
        node = node.lower()
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for first, second in wires:
        parent[root(first)] = root(second)
    held = {}
    for port in extracted_ports:
        held.setdefault(root(port), []).append(spelling[port.lower()])
    for members in held.values():
        if len(members) > 1:
            result.problems.append(f"ports {' and '.join(members)} are one net")
    name = {node: "=".join(members) for node, members in held.items()}

    for device in found:
        where = f"{extracted}: {device.name}"
        _, decisive = terminals(device.model, device.nets, where)
        if len({root(node) for node in decisive}) == 1:
            result.dummies += 1
            continue
        nets = [name.get(root(node)) for node in device.nets]
        key, _ = terminals(device.model, nets, where)
        group = groups.setdefault((device.model.lower(), key), Group(_show(device.model, nets)))
        group.devices.append(device.name)
        group.found += units(device.w, device.l, device.nf, device.m)

    # unit sizes, group by group
    for group in groups.values():
        if not group.instances:
            result.problems.append(
                f"{' '.join(group.devices)} ({group.nets}): no schematic instance has these terminals, "
                f"found {_tally(group.found)}"
            )
            continue
        paired, missing, extra = _pair(group.expected, group.found)
        result.matched += paired
        if missing or extra:
            result.problems.append(
                f"{' '.join(group.instances)} ({group.nets}): expected {_tally(group.expected)}, "
                f"found {_tally(group.found)}"
            )
    return result


def _pair(expected, found):
    left = sorted(found, key=_size_order)
    missing = []
    for unit in sorted(expected, key=_size_order):
        index = next((i for i, other in enumerate(left) if _same(unit, other)), None)
        if index is None:
            missing.append(unit)
        else:
            del left[index]
    return len(expected) - len(missing), missing, left


def _same(unit, other):
    return all(
        (a is None and b is None) or (a is not None and b is not None and abs(a - b) <= TOLERANCE)
        for a, b in zip(unit, other)
    )


def _size_order(unit):
    return tuple(_order(value) for value in unit)


def _tally(sizes):
    if not sizes:
        return "none"
    counts = []
    for unit in sorted(sizes, key=_size_order):
        if counts and _same(counts[-1][0], unit):
            counts[-1][1] += 1
        else:
            counts.append([unit, 1])
    return " + ".join(f"{count} x {_describe(unit)}" for unit, count in counts)


def _describe(unit):
    w, l = unit
    parts = [f"{label}={value:g}" for label, value in (("W", w), ("L", l)) if value is not None]
    return " ".join(parts) or "model size"


def _counted(count, singular, plural):
    return f"{count} {singular if count == 1 else plural}"


def _show(model, nets):
    return " ".join([model] + [net or ANONYMOUS for net in nets])


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m cuecell.checks.units",
        description="compare unit W, L and counts of extracted netlists with their schematics",
    )
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--schematics", type=Path, default=SCHEMATIC_DIR, help="folder of CELL.spice from xschem")
    parser.add_argument("--extracted", type=Path, default=EXTRACTED_DIR,
                        help="folder of CELL.spice from signoff extract")
    args = parser.parse_args(argv)

    if len(set(args.cells)) != len(args.cells):
        print("cuecell.checks.units: a cell is named twice", file=sys.stderr)
        return 1

    status = 0
    for cell in args.cells:
        try:
            result = check(cell, args.schematics / f"{cell}.spice", args.extracted / f"{cell}.spice")
        except NetlistError as error:
            print(f"{cell}: not checked: {error}")
            status = 1
            continue
        matched = _counted(result.matched, "unit", "units")
        dummies = _counted(result.dummies, "dummy", "dummies")
        verdict = _counted(len(result.problems), "mismatch", "mismatches")
        print(f"{cell}: {matched} matched, {dummies}, {'FAIL (' + verdict + ')' if result.problems else 'pass'}")
        for problem in result.problems:
            print(f"  {cell}: {problem}")
        if result.problems:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
