from fractions import Fraction

from .kit import ParameterError, checked_mos
from .pair import Row, Terminals, draw_rows
from .pattern import parse_pattern
from .routing import label_tracks


class CascodeMirror:
    """A reference and its outputs in one row, each unit with its cascode in the row beside it."""

    def __init__(self, unit, cascode_unit, members, cascodes, rail, pattern=None):
        self.mos, self.w, self.l = checked_unit("unit", unit)
        self.cascode_mos, self.cascode_w, self.cascode_l = checked_unit("cascode_unit", cascode_unit)
        if self.cascode_mos.polarity != self.mos.polarity:
            raise ParameterError("cascode_unit", f"{self.cascode_mos.model} is not of the polarity of {self.mos.model}")
        if not rail:
            raise ParameterError("rail", "a rail net is needed for the dummies")

        # members in order: the reference first, then the outputs, each letter with its unit count
        if not isinstance(members, (list, tuple)) or len(members) < 2:
            raise ParameterError("members", "a mirror needs a reference and at least one output")
        letters = [letter for letter, _, _ in members]
        if len(set(letters)) != len(letters) or "D" in letters:
            raise ParameterError("members", f"letters {letters} must differ and must not be 'D', the dummy")
        for letter, terminals, count in members:
            if not isinstance(terminals, Terminals):
                raise ParameterError("members", f"member {letter} needs Terminals")
            if not isinstance(count, int) or isinstance(count, bool) or count < 1:
                raise ParameterError("members", f"member {letter} needs a whole number of units, not {count!r}")
        self.devices = {letter: terminals for letter, terminals, _ in members}
        self.counts = {letter: count for letter, _, count in members}
        self.reference = letters[0]

        gates = {terminals.gate for terminals in self.devices.values()}
        if len(gates) != 1:
            raise ParameterError("members", f"mirror members must share one gate net, not {sorted(gates)}")
        drains = [terminals.drain for terminals in self.devices.values()]
        if len(set(drains)) != len(drains) or rail in drains:
            raise ParameterError("members", f"every member needs a drain of its own off the rail, not {drains}")
        reference_count = self.counts[self.reference]
        for letter, count in self.counts.items():
            if count % reference_count:
                raise ParameterError(
                    "members", f"output {letter} has {count} units, not a whole multiple of the "
                    f"reference's {reference_count}")

        if not isinstance(cascodes, dict):
            raise ParameterError("cascodes", "cascodes map member letters to Terminals")
        for letter, terminals in cascodes.items():
            if letter not in self.devices:
                raise ParameterError("cascodes", f"cascode {letter} has no mirror member")
            if not isinstance(terminals, Terminals):
                raise ParameterError("cascodes", f"cascode {letter} needs Terminals")
            if terminals.source != self.devices[letter].drain:
                raise ParameterError(
                    "cascodes", f"the source of cascode {terminals.name} is {terminals.source}, not the drain "
                    f"{self.devices[letter].drain} of {self.devices[letter].name}")
        self.cascodes = dict(cascodes)
        if self.cascodes:
            cascode_drains = [terminals.drain for terminals in self.cascodes.values()]
            if len(set(cascode_drains)) != len(cascode_drains):
                raise ParameterError("cascodes", f"every cascode needs a drain of its own, not {cascode_drains}")
        self.rail = rail

        if pattern is None:
            pattern = interleave(self.counts)
        if "/" in str(pattern):
            raise ParameterError("pattern", f"'{pattern}' must be one row; the cascodes take the row beside it")
        self.pattern = parse_pattern(pattern, self.devices, Terminals)[0]
        for letter, count in self.counts.items():
            if self.pattern.count(letter) != count:
                raise ParameterError(
                    "pattern", f"'{pattern}' has {self.pattern.count(letter)} units of "
                    f"{self.devices[letter].name}, not {count}")

    def units(self, letter):
        return self.pattern.count(letter)

    def matched_sets(self, mirror_name, cascode_name=None):
        sets = [mos_set(mirror_name, [self.devices[letter] for letter in self.devices], self.rail)]
        if len(self.cascodes) >= 2:
            if not cascode_name:
                raise ParameterError("cascode_name", "two or more cascodes are declared as a set of their own")
            members = [self.cascodes[letter] for letter in self.devices if letter in self.cascodes]
            if len({member.gate for member in members}) != 1:
                raise ParameterError("cascodes", "cascodes of one mirror must share one gate net")
            sets.append(mos_set(cascode_name, members, self.rail))
        return sets

    def rows(self):
        dummy = Terminals("dummy", self.rail, self.rail, self.rail)
        mirror = [dummy] + [self.devices[letter] for letter in self.pattern] + [dummy]
        cascode = [dummy] + [self.cascodes.get(letter, dummy) for letter in self.pattern] + [dummy]
        return [Row(self.mos, self.w, self.l, tuple(mirror)),
                Row(self.cascode_mos, self.cascode_w, self.cascode_l, tuple(cascode))]

    def draw(self, script):
        self.tracks, self.bbox = draw_rows(script, self.rows(), self.rail)
        return self.tracks

    def label(self, script, order):
        label_tracks(script, self.tracks, order, "mirror")


def checked_unit(parameter, unit):
    try:
        device, w, l = unit
    except (TypeError, ValueError):
        raise ParameterError(parameter, f"{unit!r} is not (device, w, l)") from None
    return checked_mos(device, w, l, parameter, parameter)


def mos_set(name, members, rail):
    return {
        "name": name,
        "kind": "mos",
        "told_apart_by": "drain",
        "members": [{
            "name": member.name,
            "drain": member.drain,
            "gate": member.gate,
            "source": member.source,
            "body": rail,
        } for member in members],
    }


def interleave(counts):
    """A mirror-symmetric row with every member's centroid in the middle."""
    odd = [letter for letter, count in counts.items() if count % 2]
    if len(odd) > 1:
        raise ParameterError(
            "members", f"{', '.join(f'{letter} ({counts[letter]})' for letter in odd)} have odd unit counts, "
            "and one row can centre only one of them")
    remaining = {letter: count // 2 for letter, count in counts.items()}
    half = []
    while any(remaining.values()):
        # the member with most of its share left goes next, the larger member and then the earlier on a tie
        letter = max(remaining, key=lambda name: (
            Fraction(remaining[name], counts[name]), counts[name], -list(counts).index(name)))
        half.append(letter)
        remaining[letter] -= 1
    middle = odd[0] if odd else ""
    return "".join(half) + middle + "".join(reversed(half))
