import re
from fractions import Fraction

from .kit import ParameterError


def parse_pattern(pattern, devices, kind, parameter="devices", noun="device"):
    if not isinstance(pattern, str) or not pattern:
        raise ParameterError("pattern", "an empty pattern")
    rows = pattern.split("/")
    if any(not re.fullmatch(r"[A-Z]+", row) for row in rows):
        raise ParameterError("pattern", f"'{pattern}' must be rows of capital letters joined by '/'")
    if len({len(row) for row in rows}) != 1:
        raise ParameterError("pattern", f"rows of '{pattern}' differ in length")
    if "D" in pattern:
        raise ParameterError("pattern", "'D' is the dummy, which is placed automatically")
    letters = set(pattern) - {"/"}
    unknown = sorted(letters - set(devices))
    if unknown:
        raise ParameterError("pattern", f"letter {', '.join(unknown)} of '{pattern}' has no {noun}")
    unused = sorted(set(devices) - letters)
    if unused:
        raise ParameterError(parameter, f"{noun} {', '.join(unused)} has no unit in '{pattern}'")
    for letter, terminals in devices.items():
        if not isinstance(terminals, kind):
            raise ParameterError(parameter, f"{noun} {letter} needs {kind.__name__}")

    centroids = {}
    for letter in sorted(letters):
        places = [(column, row) for row, text in enumerate(rows) for column, found in enumerate(text)
                  if found == letter]
        count = len(places)
        centroids[letter] = (Fraction(sum(p[0] for p in places), count),
                             Fraction(sum(p[1] for p in places), count))
    first = next(iter(centroids.values()))
    for letter, centroid in centroids.items():
        if centroid != first:
            raise ParameterError(
                "pattern", f"the centroid of {letter} in '{pattern}' is at "
                f"({float(centroid[0])}, {float(centroid[1])}), not at ({float(first[0])}, {float(first[1])})")
    return rows
