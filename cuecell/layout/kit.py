import math
from dataclasses import dataclass

# Magic's internal unit for sky130A (magscale 1 2)
DBU_UM = 0.005
MANUFACTURING_GRID = 1
DEVICE_GRID = 2

# drawn rules in dbu
CONTACT = 34
# n-well around p-diffusion and n-tap (diff/tap.8, diff/tap.10)
NWELL_ENCLOSURE = 36


class ParameterError(ValueError):
    def __init__(self, parameter, message):
        super().__init__(f"{parameter}: {message}")
        self.parameter = parameter


@dataclass(frozen=True)
class Mos:
    model: str
    polarity: str
    wmin: float
    lmin: float
    # generator offsets in dbu, read from saved unit cells drawn with topc 0 botc 1
    channel_centre: int
    pad_far: int

    @property
    def gencell(self):
        return f"sky130::sky130_fd_pr__{self.model}"


MOS = {
    "nfet_01v8": Mos("nfet_01v8", "n", 0.42, 0.15, 31, 78),
    "nfet_01v8_lvt": Mos("nfet_01v8_lvt", "n", 0.42, 0.15, 31, 78),
    "pfet_01v8": Mos("pfet_01v8", "p", 0.42, 0.15, 36, 87),
    "pfet_01v8_lvt": Mos("pfet_01v8_lvt", "p", 0.42, 0.35, 36, 87),
}


def mos(name):
    if name not in MOS:
        raise ParameterError("device", f"unknown device '{name}'; known: {', '.join(sorted(MOS))}")
    return MOS[name]


def to_dbu(parameter, value, grid=MANUFACTURING_GRID):
    """Convert um to Magic internal units, refusing values off the grid."""
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ParameterError(parameter, f"'{value}' is not a number") from None
    if not math.isfinite(value):
        raise ParameterError(parameter, f"'{value}' is not a number")
    units = round(value / DBU_UM)
    if abs(units * DBU_UM - value) > 1e-9:
        raise ParameterError(parameter, f"{value} um is off the {DBU_UM} um manufacturing grid")
    if units % grid:
        raise ParameterError(
            parameter,
            f"{value} um is not a multiple of {grid * DBU_UM:.3f} um; the kit generator rounds such a size "
            "without a warning (W = 6.915 um is drawn 6.92 um wide), so the layout would not match the schematic")
    return units


def checked_mos(device, w, l, w_name="w", l_name="l"):
    """The kit device and its unit W and L in dbu, refused off the device grid or below the kit's minimum."""
    kind = mos(device)
    w_dbu = to_dbu(w_name, w, DEVICE_GRID)
    l_dbu = to_dbu(l_name, l, DEVICE_GRID)
    if w_dbu < to_dbu(w_name, kind.wmin):
        raise ParameterError(w_name, f"w {w} um is below the minimum width {kind.wmin} um of {device}")
    if l_dbu < to_dbu(l_name, kind.lmin):
        raise ParameterError(l_name, f"l {l} um is below the minimum length {kind.lmin} um of {device}")
    return kind, w_dbu, l_dbu
