import math
from dataclasses import dataclass

from .cells import schematic_devices
from .kit import MOS, ParameterError
from .magic import TclScript
from .pattern import parse_pattern
from .routing import MARGIN, STRIP, TRACK, TRACK_PITCH, VIA, VIA_PAD, via

# local interconnect bridges, in dbu
BRIDGE = 68
BRIDGE_OVERLAP = 20

# metal1 rail on the outer collector ring
RAIL_EDGE = 36
RAIL_WIDTH = 82
RAIL_CONTACT_EDGE = 60
RAIL_CONTACT = 34
RAIL_CONTACT_STOP = 150

METAL1_SPACE = 28


@dataclass(frozen=True)
class Pnp:
    model: str
    # extents in dbu from the lower left corner of the kit's cell, which is square and symmetric
    size: int
    pitch: int
    collector_inner: int
    base_outer: int
    base_inner: int
    emitter_outer: int
    pad_half: int

    @property
    def gencell(self):
        return f"sky130::sky130_fd_pr__{self.model}"

    @property
    def kit_cell(self):
        return f"sky130_fd_pr__rf_{self.model}"

    @property
    def centre(self):
        return self.size // 2

    @property
    def channel_tracks(self):
        """How many emitter tracks fit between two rows of emitter pads."""
        reach = self.pitch // 2 - self.pad_half - METAL1_SPACE - VIA_PAD // 2
        return 2 * reach // TRACK_PITCH + 1


# extents read from the kit's cells, pitch from the generator's xstep
PNP = {
    "pnp_05v5_W0p68L0p68": Pnp("pnp_05v5_W0p68L0p68", 796, 744, 127, 189, 261, 319, 83),
    "pnp_05v5_W3p40L3p40": Pnp("pnp_05v5_W3p40L3p40", 1340, 1288, 125, 189, 261, 323, 305),
}


def pnp(name):
    if name in PNP:
        return PNP[name]
    if name in MOS:
        raise ParameterError("device", f"{name} is a MOS device; the array draws {', '.join(sorted(PNP))}")
    raise ParameterError("device", f"unknown device '{name}'; known: {', '.join(sorted(PNP))}")


@dataclass(frozen=True)
class PnpTerminals:
    name: str
    emitter: str
    base: str
    collector: str


def centred_pattern(ratio, single="A", multiple="B"):
    """A square pattern of 1:ratio with the single unit in the middle."""
    if isinstance(ratio, bool) or not isinstance(ratio, int):
        raise ParameterError("ratio", f"'{ratio}' is not a whole number")
    side = math.isqrt(ratio + 1) if ratio > 0 else 0
    if side < 3 or side * side != ratio + 1 or side % 2 == 0:
        raise ParameterError(
            "ratio", f"1:{ratio} cannot be placed with one unit in the middle of a square; "
            "1 + ratio must be the square of an odd side of 3 or more (1:8, 1:24, 1:48)")
    rows = [multiple * side for _ in range(side)]
    middle = side // 2
    rows[middle] = multiple * middle + single + multiple * middle
    return "/".join(rows)


class PnpArray:
    """Kit pnp units placed from a pattern in a ring of dummies, each emitter routed to its own net."""

    def __init__(self, device, pattern, devices, rail):
        self.pnp = pnp(device)
        if not isinstance(rail, str) or not rail:
            raise ParameterError("rail", "a rail net is needed for the dummies, bases and collectors")
        self.rows = parse_pattern(pattern, devices, PnpTerminals)
        emitters = {}
        for _, terminals in sorted(devices.items()):
            for terminal in ("emitter", "base", "collector"):
                if not isinstance(getattr(terminals, terminal), str) or not getattr(terminals, terminal):
                    raise ParameterError("devices", f"{terminals.name} has no {terminal} net")
            # the collector is the substrate, and the bases are tied to it inside every unit
            if terminals.collector != rail or terminals.base != rail:
                raise ParameterError(
                    "devices", f"{terminals.name} has its base on {terminals.base} and its collector on "
                    f"{terminals.collector}; the array ties both to the rail {rail}")
            if terminals.emitter == rail:
                raise ParameterError("devices", f"the emitter of {terminals.name} is on the rail {rail}")
            if terminals.emitter in emitters:
                raise ParameterError(
                    "devices", f"{terminals.name} and {emitters[terminals.emitter]} share the emitter "
                    f"{terminals.emitter}")
            emitters[terminals.emitter] = terminals.name
        if len(devices) > self.pnp.channel_tracks:
            raise ParameterError(
                "devices", f"{len(devices)} devices need {len(devices)} emitter tracks between two rows of "
                f"{device}, where {self.pnp.channel_tracks} fit")
        self.devices = dict(devices)
        self.rail = rail

    def units(self, letter):
        return sum(row.count(letter) for row in self.rows)

    def matched_sets(self, name):
        if len(self.devices) < 2:
            return []
        return [{
            "name": name,
            "kind": "pnp",
            "told_apart_by": "emitter",
            "members": [{
                "name": terminals.name,
                "emitter": terminals.emitter,
                "base": terminals.base,
                "collector": terminals.collector,
            } for _, terminals in sorted(self.devices.items())],
        }]

    def grid(self):
        width = len(self.rows[0]) + 2
        return ["D" * width] + [f"D{row}D" for row in self.rows] + ["D" * width]

    def size(self):
        rows = self.grid()
        step, size = self.pnp.pitch, self.pnp.size
        return (len(rows[0]) - 1) * step + size, (len(rows) - 1) * step + size

    def boundary(self, index):
        """Centre line between unit row (or column) index - 1 and index, counted from the origin."""
        return index * self.pnp.pitch + (self.pnp.size - self.pnp.pitch) // 2

    def draw(self, script):
        """Place the units, tie the rails and route the emitters; return each emitter's tracks."""
        kind = self.pnp
        step, centre = kind.pitch, kind.centre
        rows = self.grid()
        width, height = self.size()

        # units go in with magic::gencell at the box, because gencell_makecell opens a new cell first,
        # where sky130::fixed_draw finds no box for its getcell and leaves the cell empty
        counters = {}
        units = []
        for row_index, row in enumerate(rows):
            y = (len(rows) - 1 - row_index) * step
            for column_index, letter in enumerate(row):
                x = column_index * step
                name = "dummy" if letter == "D" else self.devices[letter].name
                counters[name] = counters.get(name, 0) + 1
                script.add(f"box {x} {y} {x} {y}")
                script.add(f"magic::gencell {kind.gencell} {name}_{counters[name]}")
                units.append((letter, row_index, column_index, x, y))

        # base to collector in every unit, emitter to base in every dummy
        for letter, _, _, x, y in units:
            spans = [(kind.collector_inner - BRIDGE_OVERLAP, kind.base_outer + BRIDGE_OVERLAP)]
            if letter == "D":
                spans.append((kind.base_inner - BRIDGE_OVERLAP, kind.emitter_outer + BRIDGE_OVERLAP))
            for near, far in spans:
                for rect in four_sides(near, far, centre - BRIDGE // 2, centre + BRIDGE // 2, kind.size):
                    script.paint("locali", offset(rect, x, y))

        # rail on the outer collector ring
        for rect in ring(RAIL_EDGE, RAIL_EDGE + RAIL_WIDTH, width, height):
            script.paint("metal1", rect)
        for rect in ring(RAIL_CONTACT_EDGE, RAIL_CONTACT_EDGE + RAIL_CONTACT, width, height, RAIL_CONTACT_STOP):
            script.paint("viali", rect)
        self.rail_rect = (RAIL_EDGE, RAIL_EDGE + RAIL_CONTACT_STOP,
                          RAIL_EDGE + RAIL_WIDTH, height - RAIL_EDGE - RAIL_CONTACT_STOP)

        # emitter strips to the channel above (upper half) or below (lower half)
        strips = []
        channels = {}
        pattern_rows = len(self.rows)
        for letter, row_index, _, x, y in units:
            if letter == "D":
                continue
            level = len(rows) - 1 - row_index
            channel = level + 1 if row_index - 1 < pattern_rows / 2 else level
            net = self.devices[letter].emitter
            channels.setdefault(channel, set()).add(net)
            strips.append((x + centre, y + centre, channel, net))

        # one track per net in each channel, centred on the channel
        track_y = {}
        for channel, nets in channels.items():
            ordered = sorted(nets)
            for index, net in enumerate(ordered):
                shift = (2 * index - (len(ordered) - 1)) * TRACK_PITCH // 2
                track_y[(channel, net)] = self.boundary(channel) + shift

        # join columns between the last pattern column and the right-hand dummies
        by_net = {}
        for (channel, net), centre_y in track_y.items():
            by_net.setdefault(net, []).append(centre_y)
        joined = sorted(net for net, centres in by_net.items() if len(centres) > 1)
        column_x = {}
        for index, net in enumerate(joined):
            shift = (2 * index - (len(joined) - 1)) * TRACK_PITCH // 2
            column_x[net] = self.boundary(len(rows[0]) - 1) + shift

        for pad_x, pad_y, channel, net in strips:
            track = track_y[(channel, net)]
            low, high = sorted((pad_y, track))
            script.paint("metal1", (pad_x - STRIP // 2, low - VIA_PAD // 2 if low == track else low,
                                    pad_x + STRIP // 2, high + VIA_PAD // 2 if high == track else high))
            via(script.paint, pad_x, track)

        for net, x in column_x.items():
            centres = by_net[net]
            script.paint("metal1", (x - VIA // 2, min(centres) - VIA_PAD // 2,
                                    x + VIA // 2, max(centres) + VIA_PAD // 2))
            for centre_y in centres:
                via(script.paint, x, centre_y)

        # metal2 tracks
        self.tracks = {}
        for (channel, net), centre_y in sorted(track_y.items(), key=lambda item: -item[1]):
            xs = [pad_x for pad_x, _, strip_channel, strip_net in strips
                  if strip_channel == channel and strip_net == net]
            if net in column_x:
                xs.append(column_x[net])
            rect = (min(xs) - VIA // 2 - MARGIN, centre_y - TRACK // 2,
                    max(xs) + VIA // 2 + MARGIN, centre_y + TRACK // 2)
            script.paint("metal2", rect)
            self.tracks.setdefault(net, []).append(rect)

        self.bbox = (0, 0, width, height)
        return self.tracks

    def label(self, script, order):
        """Label each emitter on its top track and the rail on the left side of its ring."""
        self.check_ports(order)
        for index, net in enumerate(order, start=1):
            if net == self.rail:
                script.port(net, "metal1", self.rail_rect, index)
            else:
                script.port(net, "metal2", self.tracks[net][0], index)

    def check_ports(self, order):
        terminals = {terminals.emitter for terminals in self.devices.values()} | {self.rail}
        unknown = [net for net in order if net not in terminals]
        if unknown:
            raise ParameterError("ports", f"{', '.join(unknown)} is not a terminal of this array")
        missing = sorted(terminals - set(order))
        if missing:
            raise ParameterError("ports", f"{', '.join(missing)} of the array is not a port")
        if len(set(order)) != len(order):
            raise ParameterError("ports", "a port is named twice")


def pnp_array(cell, devices, ports, members, pattern, rail, set_name):
    """A pnp array of schematic devices, with the unit counts checked against the schematic."""
    if not isinstance(members, dict) or len(members) < 2:
        raise ParameterError("members", f"{cell} needs at least two matched devices")
    chosen = schematic_devices(cell, devices, members)
    first = next(iter(chosen.values()))
    for device in chosen.values():
        if device.model != first.model:
            raise ParameterError("members", f"{device.name} ({device.model}) is not the same unit as "
                                            f"{first.name} ({first.model})")
        if len(device.nets) != 3:
            raise ParameterError("members", f"{device.name} has {len(device.nets)} terminals, a pnp has 3")

    # the kit's pnp takes its nets as collector, base, emitter
    terminals = {letter: PnpTerminals(device.name, device.nets[2], device.nets[1], device.nets[0])
                 for letter, device in chosen.items()}
    array = PnpArray(first.model, pattern, terminals, rail)
    for letter, device in chosen.items():
        if array.units(letter) != device.m:
            raise ParameterError(
                "pattern", f"'{pattern}' has {array.units(letter)} units of {device.name}, "
                f"the schematic has m={device.m}")
    array.check_ports(ports)

    script = TclScript(cell)
    array.draw(script)
    array.label(script, ports)
    # the merged collector rings of the units are the array's guard ring
    return script, {"cell": cell, "sets": array.matched_sets(set_name), "rings": [{"net": rail, "tap": "p"}]}


def four_sides(near, far, low, high, size):
    """A rectangle reaching from near to far inwards from each side of a square cell."""
    return [
        (near, low, far, high),
        (size - far, low, size - near, high),
        (low, near, high, far),
        (low, size - far, high, size - near),
    ]


def ring(near, far, width, height, stop=0):
    """A band from near to far inside each side of a box, optionally stopped short of the corners."""
    return [
        (near, near + stop, far, height - near - stop),
        (width - far, near + stop, width - near, height - near - stop),
        (near + stop, near, width - near - stop, far),
        (near + stop, height - far, width - near - stop, height - near),
    ]


def offset(rect, x, y):
    return rect[0] + x, rect[1] + y, rect[2] + x, rect[3] + y
