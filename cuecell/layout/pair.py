from dataclasses import dataclass

from .kit import CONTACT, DBU_UM, NWELL_ENCLOSURE, Mos, ParameterError, checked_mos
from .pattern import parse_pattern
from .routing import (CONTACT_STOP, MARGIN, MCON_PAD, STRIP, TRACK, TRACK_PITCH, VIA, VIA_PAD, bounding_box,
                      label_tracks, via)

# unit placement in dbu (5 nm)
DIFF_EXTENSION = 58
DIFF_GAP = 54
STRIP_OFFSET = 29
TAP = 82
# strips end this far inside the pad they reach
PAD_ENTRY = 10


@dataclass(frozen=True)
class Terminals:
    name: str
    drain: str
    gate: str
    source: str


@dataclass(frozen=True)
class Row:
    mos: Mos
    w: int
    l: int
    cells: tuple

    @property
    def w_um(self):
        return round(self.w * DBU_UM, 3)

    @property
    def l_um(self):
        return round(self.l * DBU_UM, 3)


class CommonCentroidPair:
    """Unit devices of one kind placed from a pattern, each routed to its own nets."""

    def __init__(self, device, w, l, pattern, devices, rail):
        self.mos, self.w, self.l = checked_mos(device, w, l)
        self.rows = parse_pattern(pattern, devices, Terminals)
        if not rail:
            raise ParameterError("rail", "a rail net is needed for the dummies")
        self.devices = dict(devices)
        self.rail = rail
        self.w_um = float(w)
        self.l_um = float(l)

    # pattern helpers
    def units(self, letter):
        return sum(row.count(letter) for row in self.rows)

    def matched_sets(self, name):
        letters = sorted(self.devices)
        if len(letters) < 2:
            return []
        members = [self.devices[letter] for letter in letters]
        if len({member.gate for member in members}) == len(members):
            told_apart_by = "gate"
        elif len({member.drain for member in members}) == len(members):
            told_apart_by = "drain"
        else:
            raise ParameterError("devices", "matched devices share both gate and drain")
        return [{
            "name": name,
            "kind": "mos",
            "told_apart_by": told_apart_by,
            "members": [{
                "name": member.name,
                "drain": member.drain,
                "gate": member.gate,
                "source": member.source,
                "body": self.rail,
            } for member in members],
        }]

    # layout
    def grid(self):
        width = len(self.rows[0]) + 2
        rows = ["D" * width] if len(self.rows) > 1 else []
        rows += [f"D{row}D" for row in self.rows]
        if len(self.rows) > 1:
            rows.append("D" * width)
        return rows

    def terminals(self, letter):
        if letter == "D":
            return Terminals("dummy", self.rail, self.rail, self.rail)
        return self.devices[letter]

    def draw(self, script):
        """Emit the array into the script's top cell and return each net's track rectangles."""
        rows = [Row(self.mos, self.w, self.l, tuple(self.terminals(letter) for letter in row))
                for row in self.grid()]
        self.tracks, self.bbox = draw_rows(script, rows, self.rail)
        return self.tracks

    def label(self, script, order):
        label_tracks(script, self.tracks, order, "array")


def draw_rows(script, rows, rail):
    """Draw rows of units of one polarity in common columns and return (tracks by net, bounding box)."""
    columns = len(rows[0].cells)
    if any(len(row.cells) != columns for row in rows):
        raise ParameterError("rows", "rows of one array must have the same number of units")
    if len({row.mos.polarity for row in rows}) != 1:
        raise ParameterError("rows", "rows of one array must be of one polarity")
    polarity = rows[0].mos.polarity
    longest = max(row.l for row in rows)
    half_l = longest // 2
    pitch = longest + 2 * DIFF_EXTENSION + DIFF_GAP
    strip_x = half_l + STRIP_OFFSET
    left_edge = -(half_l + DIFF_EXTENSION)
    right_edge = (columns - 1) * pitch + half_l + DIFF_EXTENSION
    jumper_left = left_edge - MARGIN - VIA // 2
    jumper_right = right_edge + MARGIN + VIA // 2
    painted = []

    def paint(layer, rect):
        script.paint(layer, rect)
        painted.append((layer, rect))

    def stack(nets, top):
        centres = {net: top - MARGIN - TRACK // 2 - index * TRACK_PITCH for index, net in enumerate(nets)}
        return centres, top - MARGIN - len(nets) * TRACK_PITCH + (TRACK_PITCH - TRACK)

    # vertical plan, top down
    tracks = []
    strips = []
    taps = []
    y = 0
    for index, row in enumerate(rows):
        kind = row.mos
        half_w = row.w // 2
        row_strip_x = row.l // 2 + STRIP_OFFSET
        unit = script.unit(kind.gencell, {
            "w": row.w_um, "l": row.l_um, "nf": 1, "m": 1, "guard": 0, "topc": 0, "botc": 1})
        flipped = index % 2 == 1
        cells = row.cells
        signal_sd = sorted({net for cell in cells for net in (cell.drain, cell.source)} - {rail})
        signal_gates = sorted({cell.gate for cell in cells} - {rail})

        if not flipped:
            sd, y = stack(signal_sd + [rail], y)
            channel_top = y - MARGIN
            channel_bottom = channel_top - row.w
            gates, y = stack(signal_gates + [rail], channel_bottom - kind.pad_far)
            origin = channel_bottom - kind.channel_centre + half_w
            sd_end, gate_end = channel_top, channel_bottom - kind.pad_far
        else:
            gates, y = stack([rail] + signal_gates, y)
            channel_top = y - MARGIN - kind.pad_far
            channel_bottom = channel_top - row.w
            sd, y = stack(signal_sd + [rail], channel_bottom)
            origin = channel_top + kind.channel_centre - half_w
            sd_end, gate_end = channel_bottom, channel_top + kind.pad_far

        for net, centre in list(sd.items()) + list(gates.items()):
            tracks.append((net, centre))
        for column, cell in enumerate(cells):
            x = column * pitch
            script.place(unit, x, origin, flipped)
            strips.append((x - row_strip_x, sd_end, sd[cell.source]))
            strips.append((x + row_strip_x, sd_end, sd[cell.drain]))
            strips.append((x, gate_end, gates[cell.gate]))

        # tap strip under every downward gate channel
        if not flipped:
            top = y - MARGIN
            taps.append((top - TAP, top, gates[rail]))
            y = top - TAP

    # units' source, drain and gate strips with a via at their track
    # Each strip ends just inside the edge of its pad that faces the track. A gate strip run on
    # through its pad comes within met1.2 of the source and drain pads at L under 0.35 um.
    for x, end, centre in strips:
        if centre < end:
            paint("metal1", (x - STRIP // 2, centre - VIA_PAD // 2, x + STRIP // 2, end + PAD_ENTRY))
        else:
            paint("metal1", (x - STRIP // 2, end - PAD_ENTRY, x + STRIP // 2, centre + VIA_PAD // 2))
        via(paint, x, centre)

    # connector columns for nets with several tracks
    by_net = {}
    for net, centre in tracks:
        by_net.setdefault(net, []).append(centre)
    shared = [rail] + sorted(net for net, centres in by_net.items() if len(centres) > 1 and net != rail)
    column_x = {net: jumper_right + (index + 1) * TRACK_PITCH for index, net in enumerate(shared)}
    for net, x in column_x.items():
        centres = by_net[net]
        paint("metal1", (x - VIA // 2, min(centres) - VIA_PAD // 2, x + VIA // 2, max(centres) + VIA_PAD // 2))
        for centre in centres:
            via(paint, x, centre)

    # tracks
    result = {}
    inner_left = -strip_x - VIA // 2 - MARGIN
    for net, centre in tracks:
        left = jumper_left - VIA // 2 - MARGIN if net == rail else inner_left
        if net in column_x:
            right = column_x[net] + VIA // 2 + MARGIN
        else:
            right = (columns - 1) * pitch + strip_x + VIA // 2 + MARGIN
        rect = (left, centre - TRACK // 2, right, centre + TRACK // 2)
        paint("metal2", rect)
        result.setdefault(net, []).append(rect)

    # body taps, tied to the rail tracks next to them
    tap, contact = ("psubdiff", "psubdiffcont") if polarity == "n" else ("nsubdiff", "nsubdiffcont")
    for bottom, top, rail_centre in taps:
        left, right = jumper_left - VIA // 2, jumper_right + VIA // 2
        middle = (bottom + top) // 2
        paint(tap, (left, bottom, right, top))
        paint("locali", (left, bottom, right, top))
        paint(contact, (left + CONTACT_STOP, middle - CONTACT // 2,
                        right - CONTACT_STOP, middle + CONTACT // 2))
        below = [centre for net, centre in tracks
                 if net == rail and bottom - MARGIN - TRACK < centre < bottom]
        jumper_bottom = below[0] - VIA_PAD // 2 if below else middle - MCON_PAD // 2
        for x in (jumper_left, jumper_right):
            paint("viali", (x - CONTACT // 2, middle - CONTACT // 2, x + CONTACT // 2, middle + CONTACT // 2))
            paint("metal1", (x - VIA // 2, jumper_bottom, x + VIA // 2, rail_centre + VIA_PAD // 2))
            for centre in [rail_centre] + below:
                via(paint, x, centre)

    box = bounding_box([rect for _, rect in painted])
    if polarity == "p":
        x1, y1, x2, y2 = box
        well = (x1 - NWELL_ENCLOSURE, y1 - NWELL_ENCLOSURE, x2 + NWELL_ENCLOSURE, y2 + NWELL_ENCLOSURE)
        paint("nwell", well)
    return result, bounding_box([rect for _, rect in painted] + [(left_edge, y, right_edge, 0)])
