"""Small synthetic cells for the geometry check, drawn with klayout.db at 1 nm.

Each unit is a bare device with its own labelled local-interconnect pad on every terminal, so a
net here is every piece that carries its label. Coordinates are in nm.
"""
import json

import klayout.db as db

DIFF = (65, 20)
TAP = (65, 44)
NWELL = (64, 20)
POLY = (66, 20)
POLY_RESISTOR = (66, 13)
LICON = (66, 44)
LI = (67, 20)
LI_LABEL = (67, 5)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
MET3 = (70, 20)
MET3_LABEL = (70, 5)
VIA3 = (70, 44)
MET4 = (71, 20)
MET4_LABEL = (71, 5)
CAPM = (89, 44)
PNP_MARKER = (82, 44)

PITCH = 4000


class Cell:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*layer)).insert(db.Box(x1, y1, x2, y2))

    def pad(self, x, y, net):
        """A contact and a labelled li pad at (x, y)."""
        self.box(LICON, x - 85, y - 85, x + 85, y + 85)
        self.box(LI, x - 200, y - 200, x + 200, y + 200)
        self.label(LI_LABEL, x, y, net)

    def label(self, layer, x, y, net):
        self.top.shapes(self.layout.layer(*layer)).insert(db.Text(net, db.Trans(x, y)))

    def mos(self, x, y, gate, source, drain):
        """A 3 x 2 um diffusion crossed by a 1 um gate, source on the left."""
        self.box(DIFF, x, y, x + 3000, y + 2000)
        self.box(POLY, x + 1000, y - 500, x + 2000, y + 3000)
        self.pad(x + 500, y + 1000, source)
        self.pad(x + 2500, y + 1000, drain)
        self.pad(x + 1500, y + 2650, gate)

    def resistor(self, x, y, bottom, top):
        """A poly resistor 1 um wide with a 3 um body between two contacted ends, each labelled if named."""
        self.box(POLY, x, y, x + 1000, y + 5000)
        self.box(POLY_RESISTOR, x, y + 1000, x + 1000, y + 4000)
        for end, net in ((y + 500, bottom), (y + 4500, top)):
            self.box(LICON, x + 415, end - 85, x + 585, end + 85)
            self.box(LI, x + 300, end - 200, x + 700, end + 200)
            if net:
                self.label(LI_LABEL, x + 500, end, net)

    def joint(self, points, track):
        """Unlabelled li stubs from each end to one metal1 track at height track."""
        for x, y in points:
            self.box(LI, x - 100, min(y, track), x + 100, max(y, track))
            self.box(MCON, x - 85, track - 85, x + 85, track + 85)
        xs = [x for x, _ in points]
        self.box(MET1, min(xs) - 150, track - 150, max(xs) + 150, track + 150)

    def pnp(self, x, y, emitter):
        self.box(PNP_MARKER, x - 500, y - 500, x + 2500, y + 2500)
        self.box(DIFF, x, y, x + 2000, y + 2000)
        self.pad(x + 1000, y + 1000, emitter)

    def capacitor(self, x, y, top, bottom):
        self.box(MET3, x - 500, y - 500, x + 3500, y + 3500)
        self.label(MET3_LABEL, x - 300, y - 300, bottom)
        self.box(CAPM, x, y, x + 3000, y + 3000)
        self.box(VIA3, x + 1300, y + 1300, x + 1700, y + 1700)
        self.box(MET4, x + 1000, y + 1000, x + 2000, y + 2000)
        self.label(MET4_LABEL, x + 1500, y + 1500, top)

    def ring(self, x1, y1, x2, y2, net, tap="p", width=500, skip=None):
        """A tap ring inside the box, one side of which ('left', ...) may be left out."""
        sides = {
            "left": (x1, y1 + width, x1 + width, y2 - width),
            "right": (x2 - width, y1 + width, x2, y2 - width),
            "bottom": (x1, y1, x2, y1 + width),
            "top": (x1, y2 - width, x2, y2),
        }
        if tap == "n":
            self.box(NWELL, x1 - 400, y1 - 400, x2 + 400, y2 + 400)
        for side, rect in sides.items():
            if side != skip:
                self.box(TAP, *rect)
        self.pad(x1 + width // 2, (y1 + y2) // 2 if skip != "left" else y1 + width // 2, net)

    def write(self, folder, sets, rings):
        folder = folder / self.name
        folder.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(folder / f"{self.name}.gds"))
        declaration = {"cell": self.name, "sets": sets, "rings": rings}
        (folder / f"{self.name}.matched.json").write_text(json.dumps(declaration, indent=1))
        return folder


def mos_set(name, told_apart_by, members):
    return {"name": name, "kind": "mos", "told_apart_by": told_apart_by, "members": [
        {"name": member, "gate": gate, "source": source, "drain": drain, "body": "VSS"}
        for member, (gate, source, drain) in members.items()]}


def shared_gate_row(name, pattern, shifts=None, ring=True):
    """Units of one gate G from a pattern of letters, each letter a member with its own drain."""
    cell = Cell(name)
    shifts = shifts or {}
    for slot, letter in enumerate(pattern):
        cell.mos(slot * PITCH + shifts.get(slot, 0), 0, "G", "VSS", f"D{letter}")
    if ring:
        cell.ring(-2000, -2000, len(pattern) * PITCH + 1000, 5000, "VSS")
    members = {f"M{letter}": ("G", "VSS", f"D{letter}") for letter in sorted(set(pattern))}
    return cell, [mos_set("M", "drain", members)], [{"net": "VSS", "tap": "p"}] if ring else []


def gate_row(name, pattern, shifts=None):
    """Units from a pattern, each letter a member told apart by its gate."""
    cell = Cell(name)
    shifts = shifts or {}
    for slot, letter in enumerate(pattern):
        cell.mos(slot * PITCH + shifts.get(slot, 0), 0, f"IN{letter}", "VSS", f"X{letter}")
    cell.ring(-2000, -2000, len(pattern) * PITCH + 1000, 5000, "VSS")
    members = {f"M{letter}": (f"IN{letter}", "VSS", f"X{letter}") for letter in sorted(set(pattern))}
    return cell, [mos_set("M", "gate", members)], [{"net": "VSS", "tap": "p"}]


def resistor_string(name, pattern, taps=(), spur=None, broken=None):
    """Two resistors of segments in series, A to C and C to B, placed from a pattern.

    Segments of one resistor alternate in direction, so that each joint lies at the top or at
    the bottom of the row and is wired on its own metal1 track. Joint k of resistor A is NA<k>,
    and a joint in taps is labelled on its track. The spur joint also reaches one more segment
    beside the row, and the broken joint leaves out its second segment.
    """
    cell = Cell(name)
    ends = {"A": ("A", "C"), "B": ("C", "B")}
    slots = {letter: [slot for slot, other in enumerate(pattern) if other == letter] for letter in "AB"}
    width = len(pattern) + (1 if spur else 0)
    tracks = 0
    for letter, places in slots.items():
        first, last = ends[letter]
        for index, slot in enumerate(places):
            start = first if index == 0 else None
            stop = last if index == len(places) - 1 else None
            bottom, top = (start, stop) if index % 2 == 0 else (stop, start)
            cell.resistor(slot * 2000, 0, bottom, top)
        for index in range(len(places) - 1):
            joint = f"N{letter}{index + 1}"
            at_top = index % 2 == 0
            y = 4500 if at_top else 500
            track = 6000 + 400 * tracks if at_top else -1000 - 400 * tracks
            tracks += 1
            points = [(places[index] * 2000 + 500, y), (places[index + 1] * 2000 + 500, y)]
            if joint == broken:
                points.pop()
            if joint == spur:
                cell.resistor(len(pattern) * 2000, 0, None, None)
                points.append((len(pattern) * 2000 + 500, y))
            cell.joint(points, track)
            if joint in taps:
                cell.label(MET1_LABEL, points[0][0], track, joint)
    reach = 400 * tracks + 1500
    cell.ring(-2000, -1000 - reach, width * 2000 + 1000, 6000 + reach, "VSS")
    sets = [{"name": "R", "kind": "res", "told_apart_by": "ends", "members": [
        {"name": "R1", "ends": ["A", "C"], "body": "VSS"},
        {"name": "R2", "ends": ["C", "B"], "body": "VSS"}]}]
    return cell, sets, [{"net": "VSS", "tap": "p"}]


def pnp_array(name, pattern):
    cell = Cell(name)
    for slot, letter in enumerate(pattern):
        cell.pnp(slot * PITCH, 0, f"E{letter}")
    cell.ring(-2000, -2000, len(pattern) * PITCH + 1000, 4500, "VSS")
    sets = [{"name": "Q", "kind": "pnp", "told_apart_by": "emitter", "members": [
        {"name": f"Q{letter}", "emitter": f"E{letter}", "base": "VSS", "collector": "VSS"}
        for letter in sorted(set(pattern))]}]
    return cell, sets, [{"net": "VSS", "tap": "p"}]


def capacitor_array(name, pattern):
    cell = Cell(name)
    for slot, letter in enumerate(pattern):
        cell.capacitor(slot * 5000, 0, f"TOP{letter}", "BOTTOM")
    sets = [{"name": "C", "kind": "cap", "told_apart_by": "top", "members": [
        {"name": f"C{letter}", "top": f"TOP{letter}", "bottom": "BOTTOM"}
        for letter in sorted(set(pattern))]}]
    return cell, sets, []
