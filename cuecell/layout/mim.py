from dataclasses import dataclass

from .cells import schematic_devices
from .kit import DEVICE_GRID, ParameterError, to_dbu
from .magic import TclScript
from .pattern import parse_pattern
from .routing import bounding_box

# routing in dbu
TRACK = 80
# metal4 near a plate wider than 3 um needs 0.4 um (met4.5a, met4.5b)
WIDE_SPACE = 80
STRIP_END = 28
TRACK_CLEARANCE = STRIP_END + WIDE_SPACE
ROW_GAP = 2 * (TRACK_CLEARANCE + TRACK) + WIDE_SPACE


@dataclass(frozen=True)
class Mim:
    model: str
    wmin: float
    wmax: float
    lmin: float
    lmax: float
    # nominal kit model terms in fF/um2 and um
    area_ff: float
    growth: float

    @property
    def gencell(self):
        return f"sky130::sky130_fd_pr__{self.model}"

    def unit_ff(self, w, l):
        return self.area_ff * (w + self.growth) * (l + self.growth)


MIMS = {
    "cap_mim_m3_1": Mim("cap_mim_m3_1", 2.0, 30.0, 2.0, 30.0, 2.0, 0.15),
}


def mim(name):
    if name not in MIMS:
        raise ParameterError("device", f"unknown MiM device '{name}'; known: {', '.join(sorted(MIMS))}")
    return MIMS[name]


def unit_shapes(half_w, half_l):
    """Extents of one generator unit around its origin in dbu, as read from saved units."""
    return {
        "cap": (-half_w - 146, -half_l, half_w - 146, half_l),
        "bottom": (-half_w - 186, -half_l - 40, half_w + 186, half_l + 40),
        # metal4 on the cap contact, one dbu larger than the contact
        "plate": (-half_w - 107, -half_l + 39, half_w - 185, half_l - 39),
        # metal4 over the bottom plate's via3 contact
        "strip": (half_w + 86, -half_l - STRIP_END, half_w + 182, half_l + STRIP_END),
    }


@dataclass(frozen=True)
class Plates:
    name: str
    top: str
    bottom: str


class MimArray:
    """Equal MiM units in rows and columns with a ring of dummies, one top net per capacitor."""

    def __init__(self, device, w, l, pattern, capacitors, bottom):
        self.mim = mim(device)
        self.w = self.size("w", w, self.mim.wmin, self.mim.wmax)
        self.l = self.size("l", l, self.mim.lmin, self.mim.lmax)

        if not isinstance(bottom, str) or not bottom:
            raise ParameterError("bottom", "the common bottom plate needs a net name")
        if not isinstance(capacitors, dict) or not 1 <= len(capacitors) <= 2:
            raise ParameterError("capacitors", "an array holds one or two capacitors")
        tops = []
        for letter, plates in capacitors.items():
            if not isinstance(plates, Plates):
                raise ParameterError("capacitors", f"capacitor {letter} needs Plates")
            if not plates.name or not plates.top:
                raise ParameterError("capacitors", f"capacitor {letter} needs a name and a top net")
            if plates.bottom != bottom:
                raise ParameterError(
                    "capacitors", f"the bottom plate of {plates.name} is on {plates.bottom}, not on {bottom}")
            if plates.top == bottom:
                raise ParameterError("capacitors", f"the top plate of {plates.name} is on the bottom net {bottom}")
            if plates.top in tops:
                raise ParameterError("capacitors", f"two capacitors share the top net {plates.top}")
            tops.append(plates.top)
        self.rows = parse_pattern(pattern, capacitors, Plates, "capacitors", "capacitor")

        self.capacitors = dict(capacitors)
        self.bottom = bottom
        self.w_um = float(w)
        self.l_um = float(l)

    @staticmethod
    def size(parameter, value, least, most):
        units = to_dbu(parameter, value, DEVICE_GRID)
        if units < to_dbu(parameter, least):
            raise ParameterError(parameter, f"{value} um is below the kit minimum of {least} um")
        if units > to_dbu(parameter, most):
            raise ParameterError(parameter, f"{value} um is above the kit maximum of {most} um")
        return units

    def units(self, letter):
        return sum(row.count(letter) for row in self.rows)

    def unit_ff(self):
        return self.mim.unit_ff(self.w_um, self.l_um)

    def matched_sets(self, name):
        if len(self.capacitors) < 2:
            return []
        return [{
            "name": name,
            "kind": "cap",
            "told_apart_by": "top",
            "members": [{"name": plates.name, "top": plates.top, "bottom": plates.bottom}
                        for _, plates in sorted(self.capacitors.items())],
        }]

    # layout
    def grid(self):
        width = len(self.rows[0]) + 2
        return ["D" * width, *[f"D{row}D" for row in self.rows], "D" * width]

    def draw(self, script):
        """Emit the array into the script's top cell and return each net's port rectangle."""
        half_w, half_l = self.w // 2, self.l // 2
        shapes = unit_shapes(half_w, half_l)
        pitch_x = shapes["bottom"][2] - shapes["bottom"][0]
        pitch_y = self.l + ROW_GAP
        rows = self.grid()
        columns = len(rows[0])
        unit = script.unit(self.mim.gencell, {"w": self.w_um, "l": self.l_um, "nx": 1, "ny": 1})
        painted = []

        def paint(layer, rect):
            script.paint(layer, rect)
            painted.append((layer, rect))

        def moved(name, x, y):
            x1, y1, x2, y2 = shapes[name]
            return x + x1, y + y1, x + x2, y + y2

        # the first capacitor taps its plates downward, the second upward
        letters = sorted(self.capacitors)
        downward = letters[0]
        taps = {letter: {} for letter in letters}

        # plates touch the painted metal4 by one dbu only, outside the cap contact
        for row_index, row in enumerate(rows):
            y = -row_index * pitch_y
            for column, letter in enumerate(row):
                x = column * pitch_x
                script.place(unit, x, y)
                px1, py1, px2, py2 = moved("plate", x, y)
                if letter == "D":
                    paint("metal4", (px2 - 1, py1 + 1, moved("strip", x, y)[0] + 1, py2 - 1))
                    continue
                if letter == downward:
                    paint("metal4", (px1, y - half_l - TRACK_CLEARANCE - TRACK, px2, py1 + 1))
                else:
                    paint("metal4", (px1, py2 - 1, px2, y + half_l + TRACK_CLEARANCE + TRACK))
                taps[letter].setdefault(row_index, []).append((px1, px2))

        # bottom plates of the rows joined through both dummy columns
        joints = []
        for row_index in range(len(rows) - 1):
            for column in (0, columns - 1):
                x1, _, x2, top = moved("bottom", column * pitch_x, -(row_index + 1) * pitch_y)
                bottom = moved("bottom", column * pitch_x, -row_index * pitch_y)[1]
                joints.append((x1, top, x2, bottom))
                paint("metal3", joints[-1])
        ports = {self.bottom: ("metal3", joints[0])}

        # top-plate tracks in the row gaps, run out to a column on the capacitor's own side
        left_column = shapes["plate"][0] - WIDE_SPACE
        right_column = (columns - 1) * pitch_x + shapes["strip"][2] + WIDE_SPACE
        for letter in letters:
            spans = []
            for row_index, row_taps in taps[letter].items():
                y = -row_index * pitch_y
                if letter == downward:
                    top = y - half_l - TRACK_CLEARANCE
                    spans.append((left_column - TRACK, top - TRACK, max(x2 for _, x2 in row_taps), top))
                else:
                    bottom = y + half_l + TRACK_CLEARANCE
                    spans.append((min(x1 for x1, _ in row_taps), bottom, right_column + TRACK, bottom + TRACK))
            for rect in spans:
                paint("metal4", rect)
            low, high = min(rect[1] for rect in spans), max(rect[3] for rect in spans)
            if letter == downward:
                column = (left_column - TRACK, low, left_column, high)
            else:
                column = (right_column, low, right_column + TRACK, high)
            paint("metal4", column)
            ports[self.capacitors[letter].top] = ("metal4", column)

        corner = moved("bottom", (columns - 1) * pitch_x, -(len(rows) - 1) * pitch_y)
        self.bbox = bounding_box([rect for _, rect in painted] + [shapes["bottom"], corner])
        self.ports = ports
        return ports

    def label(self, script, order):
        """Label each net on its port rectangle, numbered in the given order."""
        missing = [net for net in order if net not in self.ports]
        unlabelled = [net for net in self.ports if net not in order]
        if missing:
            raise ParameterError("ports", f"{', '.join(missing)} is not a plate of this array")
        if unlabelled:
            raise ParameterError("ports", f"{', '.join(unlabelled)} is not among the ports")
        for index, net in enumerate(order, start=1):
            layer, rect = self.ports[net]
            script.port(net, layer, rect, index)


def mim_array(cell, devices, ports, members, pattern, bottom, set_name, device="cap_mim_m3_1"):
    """A MiM array of schematic capacitors, sized and counted from the schematic."""
    mim(device)
    if not members:
        raise ParameterError("members", f"{cell} needs at least one capacitor")
    chosen = schematic_devices(cell, devices, members)
    first = next(iter(chosen.values()))
    for capacitor in chosen.values():
        if capacitor.model != device:
            raise ParameterError("members", f"{capacitor.name} is a {capacitor.model}, not a {device}")
        if capacitor.w is None or capacitor.l is None:
            raise ParameterError("members", f"{capacitor.name} has no W and L in the schematic")
        if (capacitor.w, capacitor.l) != (first.w, first.l):
            raise ParameterError("members", f"{capacitor.name} is not the same unit as {first.name}")
        if len(capacitor.nets) != 2:
            raise ParameterError("members", f"{capacitor.name} has {len(capacitor.nets)} terminals, not 2")

    capacitors = {letter: Plates(capacitor.name, *capacitor.nets) for letter, capacitor in chosen.items()}
    array = MimArray(device, first.w, first.l, pattern, capacitors, bottom)
    for letter, capacitor in chosen.items():
        if array.units(letter) != capacitor.m:
            raise ParameterError(
                "pattern", f"'{pattern}' has {array.units(letter)} units of {capacitor.name}, "
                f"the schematic has m={capacitor.m}")
    nets = {bottom, *(plates.top for plates in capacitors.values())}
    if set(ports) != nets or len(ports) != len(nets):
        raise ParameterError("ports", f"ports {' '.join(ports)} are not the plates {' '.join(sorted(nets))} of {cell}")

    script = TclScript(cell)
    array.draw(script)
    array.label(script, ports)
    return script, {"cell": cell, "sets": array.matched_sets(set_name), "rings": []}
