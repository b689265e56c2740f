from .kit import CONTACT, DBU_UM, NWELL_ENCLOSURE, ParameterError, to_dbu
from .routing import CONTACT_STOP, VIA, VIA_PAD

# narrower metal1 on the ring breaks met1.4
MIN_WIDTH = 46
# tap to the enclosed devices and wires
MIN_CLEARANCE = 60
# metal2 strap past the ring's via
STRAP_OVERHANG = 20


class GuardRing:
    """A closed tap ring with contacts and metal1 on its whole length."""

    def __init__(self, box, tap, net, width=0.41, enclose=None):
        if tap not in ("p", "n"):
            raise ParameterError("tap", f"'{tap}' must be 'p' (substrate) or 'n' (n-well)")
        if not net:
            raise ParameterError("net", "a ring is tied to a named net")
        self.width = to_dbu("width", width)
        if self.width < MIN_WIDTH:
            raise ParameterError(
                "width", f"{width} um is below {MIN_WIDTH * DBU_UM:.2f} um, where metal1 on the ring breaks met1.4")
        self.box = tuple(to_dbu("box", value) for value in box)
        x1, y1, x2, y2 = self.box
        inner = 2 * (CONTACT_STOP + self.width)
        if x2 - x1 < inner or y2 - y1 < inner:
            raise ParameterError("box", f"{box} is too small for a ring of width {width} um")
        if enclose is not None:
            ex1, ey1, ex2, ey2 = enclose
            need = (ex1 - MIN_CLEARANCE, ey1 - MIN_CLEARANCE, ex2 + MIN_CLEARANCE, ey2 + MIN_CLEARANCE)
            if x1 > need[0] or y1 > need[1] or x2 < need[2] or y2 < need[3]:
                raise ParameterError(
                    "box", f"{box} does not hold the enclosed shapes with {MIN_CLEARANCE * DBU_UM:.2f} um "
                    f"clearance; it needs at least ({', '.join(f'{v * DBU_UM:.3f}' for v in need)})")
        self.tap = tap
        self.net = net

    def sides(self):
        x1, y1, x2, y2 = self.box
        w = self.width
        return [
            (x1 - w, y1 - w, x1, y2 + w),
            (x2, y1 - w, x2 + w, y2 + w),
            (x1, y1 - w, x2, y1),
            (x1, y2, x2, y2 + w),
        ]

    def draw(self, script):
        x1, y1, x2, y2 = self.box
        w = self.width
        tap, contact = ("psubdiff", "psubdiffcont") if self.tap == "p" else ("nsubdiff", "nsubdiffcont")
        if self.tap == "n":
            e = NWELL_ENCLOSURE
            script.paint("nwell", (x1 - w - e, y1 - w - e, x2 + w + e, y2 + w + e))
        for layer in (tap, "locali", "metal1"):
            for rect in self.sides():
                script.paint(layer, rect)

        # contact strips on each side's centreline, stopped short of the corners
        half = CONTACT // 2
        left, right = x1 - w // 2, x2 + w // 2
        bottom, top = y1 - w // 2, y2 + w // 2
        stop = CONTACT_STOP
        strips = [
            (left - half, y1 - w + stop, left + half, y2 + w - stop),
            (right - half, y1 - w + stop, right + half, y2 + w - stop),
            (x1 - w + stop, bottom - half, x2 + w - stop, bottom + half),
            (x1 - w + stop, top - half, x2 + w - stop, top + half),
        ]
        for layer in (contact, "viali"):
            for rect in strips:
                script.paint(layer, rect)

    def strap(self, script, track):
        """Run a metal2 track out to the ring's left side and drop a via there."""
        x1 = self.box[0]
        centre_x = x1 - self.width // 2
        _, ty1, tx2, ty2 = track
        centre_y = (ty1 + ty2) // 2
        script.paint("metal2", (centre_x - VIA // 2 - STRAP_OVERHANG, ty1, tx2, ty2))
        script.paint("metal1", (centre_x - VIA // 2, centre_y - VIA_PAD // 2, centre_x + VIA // 2, centre_y + VIA_PAD // 2))
        script.paint("via1", (centre_x - VIA // 2, centre_y - VIA // 2, centre_x + VIA // 2, centre_y + VIA // 2))

    def label(self, script, index):
        script.port(self.net, "metal1", self.sides()[0], index)
