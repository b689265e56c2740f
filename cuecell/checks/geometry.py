import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .declaration import TERMINALS, DeclarationError, read_declaration

LAYOUT_DIR = Path("build/layout")
TOLERANCE_NM = 5.0

# sky130 GDS layers
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RESISTOR = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
VIA4 = (71, 44)
MET5 = (72, 20)
CAPM = (89, 44)
PNP_MARKER = (82, 44)

# label purpose of each conductor that can carry a port
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}

CONNECTIONS = [
    ("nwell", "tap_n"),
    ("tap_n", "licon"), ("tap_p", "licon"), ("sd", "licon"), ("poly", "licon"),
    ("licon", "li"), ("li", "mcon"), ("mcon", "met1"), ("met1", "via1"), ("via1", "met2"),
    ("met2", "via2"), ("via2", "met3"), ("met3", "via3"), ("via3", "met4"),
    ("capm", "via3_capm"), ("via3_capm", "met4"), ("met4", "via4"), ("via4", "met5"),
]


class GeometryError(Exception):
    pass


@dataclass
class Member:
    name: str
    nets: dict
    pieces: list = field(default_factory=list)

    def centroid(self):
        """Area-weighted centroid of the member's pieces, in dbu, and their area."""
        area, x, y = (sum(values) for values in zip(*(moments(piece) for piece in self.pieces)))
        return x / area, y / area, area


@dataclass
class SetResult:
    cell: str
    name: str
    kind: str
    members: list
    centroids: dict
    worst_nm: float
    worst_pair: tuple


@dataclass
class RingResult:
    cell: str
    net: str
    tap: str
    devices: int


def moments(polygon):
    """Six times the area and the first moments of a polygon with holes, as integers.

    Both carry the same factor, so a moment over the area is the centroid.
    """
    def contour(points):
        area = moment_x = moment_y = 0
        for index, first in enumerate(points):
            second = points[(index + 1) % len(points)]
            cross = first.x * second.y - second.x * first.y
            area += cross
            moment_x += (first.x + second.x) * cross
            moment_y += (first.y + second.y) * cross
        sign = 1 if area >= 0 else -1
        return sign * area, sign * moment_x, sign * moment_y

    area, moment_x, moment_y = contour(list(polygon.each_point_hull()))
    for hole in range(polygon.holes()):
        hole_area, hole_x, hole_y = contour(list(polygon.each_point_hole(hole)))
        area, moment_x, moment_y = area - hole_area, moment_x - hole_x, moment_y - hole_y
    return 3 * area, moment_x, moment_y


def worst_offset(centroids):
    """The largest distance between two members' centroids, and the pair, in declaration order."""
    names = list(centroids)
    worst, pair = -1.0, None
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            (x1, y1), (x2, y2) = centroids[first], centroids[second]
            distance = math.hypot(x1 - x2, y1 - y2)
            if distance > worst:
                worst, pair = distance, (first, second)
    return worst, pair


class Layout:
    """A flattened cell with its conductors traced into nets named by the top cell's labels."""

    def __init__(self, gds, cell):
        self.cell = cell
        layout = db.Layout()
        try:
            layout.read(str(gds))
        except RuntimeError as error:
            raise GeometryError(f"{gds}: unreadable GDS ({error})") from None
        top = layout.cell(cell)
        if top is None:
            raise GeometryError(f"{gds}: no cell {cell}")
        self.dbu = layout.dbu

        def region(spec):
            index = layout.find_layer(*spec)
            if index is None:
                return db.Region()
            shapes = db.Region(top.begin_shapes_rec(index))
            shapes.merge()
            return shapes

        nwell, diff, tap, poly = region(NWELL), region(DIFF), region(TAP), region(POLY)
        body = poly & region(POLY_RESISTOR)
        capm, via3 = region(CAPM), region(VIA3)
        self.conductors = {
            "nwell": nwell, "tap_n": tap & nwell, "tap_p": tap - nwell,
            "sd": diff - poly, "poly": poly - body, "licon": region(LICON), "li": region(LI),
            "mcon": region(MCON), "met1": region(MET1), "via1": region(VIA1), "met2": region(MET2),
            "via2": region(VIA2), "met3": region(MET3), "via3": via3 - capm, "via3_capm": via3 & capm,
            "capm": capm, "met4": region(MET4), "via4": region(VIA4), "met5": region(MET5),
        }
        self.gates = (diff & poly) - body
        self.bodies = body
        self.emitters = diff & region(PNP_MARKER)

        netlist = db.LayoutToNetlist(cell, layout.dbu)
        for name, shapes in self.conductors.items():
            netlist.register(shapes, name)
            netlist.connect(shapes)
        for first, second in CONNECTIONS:
            netlist.connect(self.conductors[first], self.conductors[second])
        netlist.extract_netlist()
        self.netlist = netlist
        circuit = netlist.netlist().circuit_by_name(cell)
        self.nets = list(circuit.each_net()) if circuit else []

        # name nets by the labels of the top cell only, since kit cells carry labels of their own
        self.names = {}
        labels = 0
        for conductor, spec in LABELS.items():
            index = layout.find_layer(*spec)
            if index is None:
                continue
            for shape in top.shapes(index).each():
                if not shape.is_text():
                    continue
                labels += 1
                text = shape.text
                net = netlist.probe_net(self.conductors[conductor], text.trans.disp)
                if net is None:
                    raise GeometryError(f"{cell}: label {text.string} at {self.um(text.trans.disp)} "
                                        f"touches no {conductor}")
                previous = self.names.setdefault(net.cluster_id, text.string)
                if previous != text.string:
                    raise GeometryError(f"{cell}: labels {previous} and {text.string} are on one net")
        if labels == 0:
            raise GeometryError(f"{cell}: the top cell has no port labels")
        self.labelled = set(self.names.values())

    def um(self, point):
        return f"({point.x * self.dbu:.3f}, {point.y * self.dbu:.3f})"

    def net_of(self, conductor, pieces):
        """The net of each piece that lies on one conductor, as a cluster id."""
        region = db.Region(pieces)
        region.merged_semantics = False
        found = {}
        for net in self.nets:
            shapes = self.netlist.shapes_of_net(net, self.conductors[conductor], True)
            if shapes.is_empty():
                continue
            for piece in region.interacting(shapes).each():
                found[piece] = net.cluster_id
        return [found.get(piece) for piece in pieces]

    def name(self, net):
        return self.names.get(net)

    def fingers(self):
        """Each gate with its gate net and the nets of the diffusion on either side."""
        gates = list(self.gates.each())
        sides = list(self.conductors["sd"].each())
        side_nets = dict(zip(sides, self.net_of("sd", sides)))
        result = []
        for gate, gate_net in zip(gates, self.net_of("poly", gates)):
            touching = list(self.conductors["sd"].interacting(db.Region(gate)).each())
            if len(touching) != 2:
                raise GeometryError(f"{self.cell}: the gate at {self.um(gate.bbox().center())} has "
                                    f"{len(touching)} diffusion sides, so source and drain are unknown")
            result.append((gate, self.name(gate_net), {self.name(side_nets[side]) for side in touching}))
        return result

    def segments(self):
        """Each resistor body with the nets of its two poly ends."""
        ends = list(self.conductors["poly"].each())
        end_nets = self.net_of("poly", ends)
        result = []
        for body in self.bodies.each():
            touching = [net for end, net in zip(ends, end_nets) if db.Region(end).interacting(db.Region(body))]
            if len(touching) != 2:
                raise GeometryError(f"{self.cell}: the resistor body at {self.um(body.bbox().center())} "
                                    f"has {len(touching)} poly ends")
            result.append((body, touching))
        return result

    def devices(self):
        """Every gate, resistor body and emitter, the shapes a guard ring must hold."""
        return list(self.gates.each()) + list(self.bodies.each()) + list(self.emitters.each())


def assign(layout, entry):
    """The pieces of each declared member, traced from its terminals."""
    kind = entry["kind"]
    members = [Member(member["name"], member) for member in entry["members"]]
    for member in members:
        for terminal in TERMINALS[kind]:
            nets = member.nets[terminal] if terminal == "ends" else [member.nets[terminal]]
            for net in nets:
                if net not in layout.labelled:
                    raise GeometryError(f"{layout.cell}: no label {net} for the {terminal} of {member.name}")

    if kind == "mos":
        for gate, gate_net, sides in layout.fingers():
            for member in members:
                if gate_net == member.nets["gate"] and sides == {member.nets["drain"], member.nets["source"]}:
                    member.pieces.append(gate)
    elif kind == "pnp":
        emitters = list(layout.emitters.each())
        for emitter, net in zip(emitters, layout.net_of("sd", emitters)):
            for member in members:
                if layout.name(net) == member.nets["emitter"]:
                    member.pieces.append(emitter)
    elif kind == "cap":
        plates = list(layout.conductors["capm"].each())
        bottoms = list(layout.conductors["met3"].each())
        bottom_nets = layout.net_of("met3", bottoms)
        for plate, net in zip(plates, layout.net_of("capm", plates)):
            under = {layout.name(bottom_net) for bottom, bottom_net in zip(bottoms, bottom_nets)
                     if db.Region(bottom).interacting(db.Region(plate))}
            for member in members:
                if layout.name(net) == member.nets["top"] and under == {member.nets["bottom"]}:
                    member.pieces.append(plate)
    else:
        ends = {net for member in members for net in member.nets["ends"]}
        for chain, reached in chains(layout, ends):
            owners = [member for member in members if reached == set(member.nets["ends"])]
            if len(owners) > 1:
                raise GeometryError(f"{layout.cell}: the resistor chain from {' to '.join(sorted(reached))} could be "
                                    f"{listed([member.name for member in owners], 'or')} of set {entry['name']}")
            if owners:
                owners[0].pieces.extend(chain)
            elif reached & ends:
                raise GeometryError(f"{layout.cell}: a resistor chain at {layout.um(chain[0].bbox().center())} "
                                    f"reaches {listed(sorted(reached))}, which are not the ends of one member "
                                    f"of set {entry['name']}")

    for member in members:
        if not member.pieces:
            raise GeometryError(f"{layout.cell}: member {member.name} of set {entry['name']} has no devices")
    return members


def chains(layout, ends):
    """Resistor bodies joined in series, each chain with the labelled nets where it ends.

    Bodies join through every unlabelled net, and through a labelled net that is none of ends
    and on which exactly two bodies meet, the tap of one resistor.
    """
    segments = layout.segments()
    parent = list(range(len(segments)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    meeting = {}
    for index, (_, nets) in enumerate(segments):
        for net in nets:
            meeting.setdefault(net, []).append(index)

    def joint(net):
        name = layout.name(net)
        if name is None:
            return True
        bodies = meeting[net]
        return name not in ends and len(bodies) == 2 and bodies[0] != bodies[1]

    for net, bodies in meeting.items():
        if joint(net):
            for index in bodies[1:]:
                parent[root(index)] = root(bodies[0])

    groups = {}
    for index, (body, nets) in enumerate(segments):
        bodies, reached = groups.setdefault(root(index), ([], set()))
        bodies.append(body)
        reached.update(layout.name(net) for net in nets if not joint(net))
    return list(groups.values())


def listed(names, conjunction="and"):
    if len(names) < 2:
        return "".join(names)
    return f"{', '.join(names[:-1])} {conjunction} {names[-1]}"


def check_rings(layout, rings):
    """Each ring's tap must be one polygon whose holes hold every device of the cell."""
    devices = layout.devices()
    results = []
    outside = list(devices)
    for ring in rings:
        net, tap = ring["net"], ring["tap"]
        pieces = list(layout.conductors[f"tap_{tap}"].each())
        mine = [piece for piece, piece_net in zip(pieces, layout.net_of(f"tap_{tap}", pieces))
                if layout.name(piece_net) == net]
        if not mine:
            raise GeometryError(f"{layout.cell}: guard ring on {net} has no {tap} tap on {net}")
        polygon = max(mine, key=lambda piece: piece.bbox().area())
        if polygon.holes() == 0:
            box = polygon.bbox()
            raise GeometryError(f"{layout.cell}: guard ring on {net} is open: its {tap} tap from "
                                f"{layout.um(box.p1)} to {layout.um(box.p2)} has no hole")
        holes = [db.Region(db.Polygon(list(polygon.each_point_hole(index)))) for index in range(polygon.holes())]
        held = [device for device in outside if any((db.Region(device) - hole).is_empty() for hole in holes)]
        results.append(RingResult(layout.cell, net, tap, len(held)))
        outside = [device for device in outside if device not in held]
    if outside:
        where = ", ".join(layout.um(device.bbox().center()) for device in outside[:4])
        raise GeometryError(f"{layout.cell}: {len(outside)} device(s) lie in no hole of a guard ring "
                            f"({where}{', ...' if len(outside) > 4 else ''})")
    return results


def check_cell(cell, layout_dir=LAYOUT_DIR, tolerance_nm=TOLERANCE_NM):
    folder = Path(layout_dir) / cell
    try:
        declaration = read_declaration(folder / f"{cell}.matched.json", cell)
    except DeclarationError as error:
        raise GeometryError(str(error)) from None
    gds = folder / f"{cell}.gds"
    if not gds.is_file():
        raise GeometryError(f"{gds}: no GDS for {cell}")
    layout = Layout(gds, cell)

    sets = []
    for entry in declaration["sets"]:
        members = assign(layout, entry)
        nm = layout.dbu * 1000
        centroids = {}
        for member in members:
            x, y, _ = member.centroid()
            centroids[member.name] = (x * nm, y * nm)
        worst, pair = worst_offset(centroids)
        sets.append(SetResult(cell, entry["name"], entry["kind"], members, centroids, worst, pair))
    rings = check_rings(layout, declaration["rings"])

    failures = [f"{cell}: set {result.name} has centroids {result.worst_pair[0]} and {result.worst_pair[1]} "
                f"{result.worst_nm:.2f} nm apart, more than {tolerance_nm:g} nm"
                for result in sets if result.worst_nm > tolerance_nm]
    return sets, rings, failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cuecell.checks.geometry")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--layout-dir", type=Path, default=LAYOUT_DIR)
    args = parser.parse_args(argv)

    failures = []
    for cell in args.cells:
        try:
            sets, rings, failed = check_cell(cell, args.layout_dir)
        except GeometryError as error:
            failures.append(str(error))
            print(f"FAIL {error}")
            continue
        for result in sets:
            units = " ".join(f"{member.name}:{len(member.pieces)}" for member in result.members)
            print(f"{cell} set {result.name} ({result.kind}, units {units}): worst centroid offset "
                  f"{result.worst_nm:.3f} nm ({result.worst_pair[0]}, {result.worst_pair[1]})")
        for ring in rings:
            print(f"{cell} guard ring on {ring.net} ({ring.tap} tap): closed around {ring.devices} device(s)")
        for failure in failed:
            print(f"FAIL {failure}")
        failures.extend(failed)

    if failures:
        print(f"geometry: {len(failures)} failure(s) in {len(args.cells)} cell(s)")
        return 1
    print(f"geometry: {len(args.cells)} cell(s) pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
