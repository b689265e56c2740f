import itertools
import re
from collections import Counter
from dataclasses import dataclass

from ..netlist import MODEL_PREFIX
from .cells import ring_around
from .kit import DBU_UM, DEVICE_GRID, ParameterError, to_dbu
from .magic import TclScript
from .pattern import parse_pattern
from .routing import TRACK, TRACK_PITCH, VIA, VIA_PAD, bounding_box, label_tracks, via

NAME = re.compile(r"[A-Za-z_][\w\[\]]*")

# routing in dbu (5 nm)
TRACK_END = 14
TRACK_GAP = 40
ROW_GAP = 120
# beyond the 0.48 um from a resistor to diffusion (poly.9)
RING_CLEARANCE = 100
# the generator draws the body l - 0.16 um long and puts a 2.16 um contact head on each end
BODY_SHORTFALL = 32
HEAD = 432
# the generator's own pitch for nx > 1 is the width plus res_spacing
SEGMENT_GAP = 96


@dataclass(frozen=True)
class PolyResistor:
    model: str
    width: int
    # metal1 pad of each head, read from saved segments: inset from the body's side,
    # and start and end measured from the end of the body
    pad_inset: int
    pad_start: int
    pad_end: int
    lmin: float = 0.51

    @property
    def gencell(self):
        return f"sky130::{MODEL_PREFIX}{self.model}"


RESISTORS = {
    "res_high_po_0p35": PolyResistor("res_high_po_0p35", 70, 10, 5, 426),
    "res_high_po_0p69": PolyResistor("res_high_po_0p69", 138, 10, 5, 426),
    "res_high_po_1p41": PolyResistor("res_high_po_1p41", 282, 10, 5, 426),
    "res_high_po_2p85": PolyResistor("res_high_po_2p85", 570, 4, 11, 420),
    "res_high_po_5p73": PolyResistor("res_high_po_5p73", 1146, 4, 11, 420),
}


def poly_resistor(name):
    key = name[len(MODEL_PREFIX):] if isinstance(name, str) and name.startswith(MODEL_PREFIX) else name
    if key not in RESISTORS:
        raise ParameterError("device", f"unknown resistor '{name}'; known: {', '.join(sorted(RESISTORS))}")
    return RESISTORS[key]


@dataclass(frozen=True)
class Resistor:
    """One resistor of a string, with its nets in order along the chain."""
    name: str
    nets: tuple
    # number of segments in parallel between the two nets; 0 for a series chain
    parallel: int = 0

    @property
    def segments(self):
        return self.parallel or len(self.nets) - 1

    @property
    def ends(self):
        return self.nets[0], self.nets[-1]

    @property
    def joints(self):
        return () if self.parallel else tuple(self.nets[1:-1])


class ResistorString:
    """Equal poly resistor segments in rows, joined into one or more resistors from a pattern."""

    def __init__(self, device, length, pattern, resistors, rail, taps=()):
        self.kind = poly_resistor(device)
        self.length = to_dbu("length", length, DEVICE_GRID)
        if self.length < to_dbu("length", self.kind.lmin):
            raise ParameterError(
                "length", f"{length} um is below the minimum length {self.kind.lmin} um of {self.kind.model}")
        if not isinstance(rail, str) or not NAME.fullmatch(rail):
            raise ParameterError("rail", f"{rail!r} is not a net name; a rail net is needed for the dummies")
        self.rail = rail
        self.resistors = check_resistors(resistors, rail)
        self.rows = parse_pattern(pattern, self.resistors, Resistor, "resistors", "resistor")
        for letter, resistor in self.resistors.items():
            units = self.units(letter)
            if units != resistor.segments:
                raise ParameterError(
                    "pattern", f"'{pattern}' has {units} segments of {resistor.name}, "
                    f"whose nets give {resistor.segments}")
        self.taps = check_taps(taps, self.resistors)

    def units(self, letter):
        return sum(row.count(letter) for row in self.rows)

    def nets(self):
        ends = [net for resistor in self.resistors.values() for net in resistor.ends]
        return list(dict.fromkeys(ends + list(self.taps) + [self.rail]))

    def matched_sets(self, name):
        if len(self.resistors) < 2:
            return []
        return [{
            "name": name,
            "kind": "res",
            "told_apart_by": "ends",
            "members": [{
                "name": resistor.name,
                "ends": list(resistor.ends),
                "body": self.rail,
            } for resistor in self.resistors.values()],
        }]

    # net at each end of every segment
    def ends_of_segments(self, backwards=()):
        """Return {(row, column): (top net, bottom net)}, columns counted with the left dummy.

        A series chain runs through its segments in reading order, or in reverse for letters in backwards.
        """
        ends = {}
        for letter, resistor in self.resistors.items():
            places = [(row, column + 1) for row, text in enumerate(self.rows)
                      for column, found in enumerate(text) if found == letter]
            if resistor.parallel:
                for place in places:
                    ends[place] = resistor.ends
                continue
            if letter in backwards:
                places.reverse()

            # consecutive segments in a row share the joint at one end, so the chain folds
            enter_top = True
            for index, place in enumerate(places):
                if index and place[0] != places[index - 1][0]:
                    enter_top = True
                entry, exit = resistor.nets[index], resistor.nets[index + 1]
                ends[place] = (entry, exit) if enter_top else (exit, entry)
                enter_top = not enter_top
        columns = len(self.rows[0]) + 2
        for row in range(len(self.rows)):
            for column in (0, columns - 1):
                ends[(row, column)] = (self.rail, self.rail)
        return ends

    def shortest_ends(self):
        """The ends of segments with each chain run in the direction that gives the least track length."""
        series = [letter for letter, resistor in self.resistors.items() if not resistor.parallel]
        columns = len(self.rows[0]) + 2
        best = None
        for directions in itertools.product((False, True), repeat=len(series)):
            backwards = {letter for letter, reverse in zip(series, directions) if reverse}
            ends = self.ends_of_segments(backwards)
            pads = channel_pads(ends)
            joined = {net for net, count in Counter(net for nets in pads.values() for net in nets).items()
                      if count > 1}
            length = 0
            for nets in pads.values():
                for net, places in nets.items():
                    if net != self.rail:
                        length += (columns if net in joined else max(places)) - min(places)
            if best is None or length < best[0]:
                best = (length, ends)
        return best[1]

    # layout
    def draw(self, script):
        """Emit the array into the script's top cell and return each net's track rectangles."""
        kind = self.kind
        pitch = kind.width + SEGMENT_GAP
        columns = len(self.rows[0]) + 2
        body = (self.length - BODY_SHORTFALL) // 2
        head_end = body + HEAD
        pad_start = body + kind.pad_start
        unit = script.unit(kind.gencell, {
            "l": f"{self.length * DBU_UM:.3f}", "nx": 1, "m": 1, "guard": 0})
        painted = []

        def paint(layer, rect):
            script.paint(layer, rect)
            painted.append((layer, rect))

        # pads of every net in every channel; channel (row, +1) is above the row, (row, -1) below
        pads = channel_pads(self.shortest_ends())
        channels_of = {}
        for channel, nets in pads.items():
            for net in nets:
                channels_of.setdefault(net, []).append(channel)
        joined = sorted(net for net, channels in channels_of.items() if len(channels) > 1 and net != self.rail)
        right_dummy = (columns - 1) * pitch
        column_x = {net: right_dummy + (index + 1) * pitch for index, net in enumerate(joined)}

        # tracks packed into levels, the rail alone on level 0
        levels = {}
        for channel, nets in pads.items():
            spans = []
            for net, places in nets.items():
                if net == self.rail:
                    continue
                left = min(places) * pitch - VIA // 2 - TRACK_END
                right = column_x.get(net, max(places) * pitch) + VIA // 2 + TRACK_END
                spans.append((left, right, net))
            ends_at = []
            assigned = {self.rail: 0}
            for left, right, net in sorted(spans):
                for level, end in enumerate(ends_at):
                    if end + TRACK_GAP <= left:
                        ends_at[level] = right
                        assigned[net] = level + 1
                        break
                else:
                    ends_at.append(right)
                    assigned[net] = len(ends_at)
            levels[channel] = assigned

        # rows top down, each as tall as its segments or its tracks
        def level_offset(level):
            return pad_start + TRACK // 2 + level * TRACK_PITCH

        centres = []
        y = 0
        for row in range(len(self.rows)):
            above = max(head_end, level_offset(max(levels[(row, 1)].values())) + TRACK // 2)
            below = max(head_end, level_offset(max(levels[(row, -1)].values())) + TRACK // 2)
            centres.append(y - above)
            y -= above + below + ROW_GAP
        bottom_edge = y + ROW_GAP

        for row, centre in enumerate(centres):
            for column in range(columns):
                script.place(unit, column * pitch, centre)

        # a via on each pad at its net's level, with metal1 from the head out to it
        tracks = {}
        for (row, side), nets in pads.items():
            centre = centres[row]
            for net, places in nets.items():
                level = levels[(row, side)][net]
                track_y = centre + side * level_offset(level)
                for column in places:
                    x = column * pitch
                    near, far = centre + side * pad_start, track_y + side * VIA_PAD // 2
                    paint("metal1", (x - VIA // 2, min(near, far), x + VIA // 2, max(near, far)))
                    via(paint, x, track_y)
                left = min(places) * pitch - VIA // 2 - TRACK_END
                right = column_x.get(net, max(places) * pitch) + VIA // 2 + TRACK_END
                rect = (left, track_y - TRACK // 2, right, track_y + TRACK // 2)
                paint("metal2", rect)
                tracks.setdefault(net, []).append(rect)

        # connector columns for nets in several channels
        for net, x in column_x.items():
            heights = [(rect[1] + rect[3]) // 2 for rect in tracks[net]]
            paint("metal1", (x - VIA // 2, min(heights) - VIA_PAD // 2, x + VIA // 2, max(heights) + VIA_PAD // 2))
            for height in heights:
                via(paint, x, height)

        half = kind.width // 2
        self.bbox = bounding_box([rect for _, rect in painted] + [(-half, bottom_edge, right_dummy + half, 0)])
        self.tracks = tracks
        return tracks

    def label(self, script, order):
        self.check_ports(order)
        label_tracks(script, self.tracks, order, "string")

    def check_ports(self, order):
        known = self.nets()
        unknown = [net for net in order if net not in known]
        if unknown:
            raise ParameterError("ports", f"{', '.join(unknown)} is not an end, a tap or the rail of this string")
        missing = [net for net in known if net not in order]
        if missing:
            raise ParameterError("ports", f"{', '.join(missing)} of this string has no port")
        if len(set(order)) != len(order):
            raise ParameterError("ports", "a port is named twice")


def channel_pads(ends):
    """Columns of each net's pads in each channel, (row, 1) above the row and (row, -1) below."""
    pads = {}
    for (row, column), (top, bottom) in sorted(ends.items()):
        pads.setdefault((row, 1), {}).setdefault(top, []).append(column)
        pads.setdefault((row, -1), {}).setdefault(bottom, []).append(column)
    return pads


def check_resistors(resistors, rail):
    if not isinstance(resistors, dict) or not resistors:
        raise ParameterError("resistors", "a string needs at least one resistor")
    names = set()
    joints = {}
    for letter, resistor in resistors.items():
        if not isinstance(resistor, Resistor):
            raise ParameterError("resistors", f"resistor {letter} needs a Resistor")
        if not isinstance(letter, str) or not re.fullmatch(r"[A-Z]", letter) or letter == "D":
            raise ParameterError("resistors", f"{letter!r} is not a pattern letter; 'D' is the dummy")
        if not isinstance(resistor.name, str) or not NAME.fullmatch(resistor.name):
            raise ParameterError("resistors", f"{resistor.name!r} is not a resistor name")
        if resistor.name in names:
            raise ParameterError("resistors", f"{resistor.name} is named twice")
        names.add(resistor.name)
        nets = resistor.nets
        if not isinstance(nets, tuple) or any(not isinstance(net, str) or not NAME.fullmatch(net) for net in nets):
            raise ParameterError("resistors", f"the nets of {resistor.name} must be a tuple of net names")
        if isinstance(resistor.parallel, bool) or not isinstance(resistor.parallel, int) or resistor.parallel < 0:
            raise ParameterError("resistors", f"{resistor.name}: parallel={resistor.parallel!r} is not a count")
        if resistor.parallel and len(nets) != 2:
            raise ParameterError("resistors", f"{resistor.name} has segments in parallel, so it needs two nets")
        if len(nets) < 2:
            raise ParameterError("resistors", f"{resistor.name} needs two ends")
        if len(set(nets)) != len(nets):
            raise ParameterError("resistors", f"{resistor.name} meets a net twice along its chain: {' '.join(nets)}")
        if rail in nets:
            raise ParameterError("resistors", f"{resistor.name} is tied to the rail {rail}, the dummies' net")
        for net in resistor.joints:
            joints[net] = resistor.name
    for resistor in resistors.values():
        for net in resistor.nets:
            if net in joints and joints[net] != resistor.name:
                raise ParameterError(
                    "resistors", f"{net} is a joint of {joints[net]} and also a net of {resistor.name}")
    return dict(resistors)


def check_taps(taps, resistors):
    if isinstance(taps, str):
        raise ParameterError("taps", f"'{taps}' must be given as a list of nets")
    joints = {net for resistor in resistors.values() for net in resistor.joints}
    chosen = list(taps)
    for net in chosen:
        if net not in joints:
            raise ParameterError("taps", f"{net!r} is not a joint between two segments of one resistor")
    if len(set(chosen)) != len(chosen):
        raise ParameterError("taps", "a tap is named twice")
    return tuple(chosen)


def chain(devices, name, first, last, rail, parallel=False):
    """Segments NAME or NAME_<n> of a schematic as a Resistor from first to last."""
    segments = segments_of(devices, name)
    if not segments:
        raise ParameterError("members", f"the schematic has no segment {name} or {name}_<n>")
    for device in segments:
        if len(device.nets) != 3:
            raise ParameterError("members", f"{device.name} is not a two-terminal resistor with a body")
        if device.nets[2] != rail:
            raise ParameterError("members", f"the body of {device.name} is not on the rail {rail}")
        if device.m != 1:
            raise ParameterError("members", f"{device.name} has m={device.m}; draw each segment as its own instance")
    if parallel:
        for device in segments:
            if set(device.nets[:2]) != {first, last}:
                raise ParameterError("members", f"{device.name} does not join {first} and {last}")
        return Resistor(name, (first, last), len(segments))

    nets = [first]
    left = list(segments)
    while left:
        touching = [device for device in left if nets[-1] in device.nets[:2]]
        if len(touching) != 1:
            raise ParameterError(
                "members", f"{name} does not run as one chain from {first}: {len(touching)} segments meet {nets[-1]}")
        device = touching[0]
        left.remove(device)
        a, b = device.nets[:2]
        nets.append(b if a == nets[-1] else a)
    if nets[-1] != last:
        raise ParameterError("members", f"{name} runs from {first} to {nets[-1]}, not to {last}")
    return Resistor(name, tuple(nets))


def segments_of(devices, name):
    return [device for key, device in devices.items()
            if key == name or re.fullmatch(rf"{re.escape(name)}_\d+", key)]


def string_in_ring(cell, devices, ports, members, pattern, rail, set_name, parallel=()):
    """A resistor string of schematic segments inside a p-tap ring on its rail."""
    if not members:
        raise ParameterError("members", f"{cell} needs at least one resistor")
    resistors = {}
    for letter, (name, first, last) in members.items():
        resistors[letter] = chain(devices, name, first, last, rail, name in parallel)
    segments = [device for name, _, _ in members.values() for device in segments_of(devices, name)]
    stray = sorted(set(devices) - {device.name for device in segments})
    if stray:
        raise ParameterError("members", f"{', '.join(stray)} of the schematic is in no resistor of {cell}")
    first = segments[0]
    for device in segments:
        if (device.model, device.l) != (first.model, first.l):
            raise ParameterError("members", f"{device.name} is not the same segment as {first.name}")

    # ports other than the ends and the rail are taps
    ends = {net for resistor in resistors.values() for net in resistor.ends}
    taps = [net for net in ports if net not in ends and net != rail]
    string = ResistorString(first.model, first.l, pattern, resistors, rail, taps)
    string.check_ports(ports)

    script = TclScript(cell)
    string.draw(script)
    ring = ring_around(script, string, rail, tap="p", clearance=RING_CLEARANCE)
    string.label(script, ports)
    declaration = {"cell": cell, "sets": string.matched_sets(set_name), "rings": [ring]}
    return script, declaration
