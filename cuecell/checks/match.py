import math
import os
import sys
from pathlib import Path

from .declaration import DeclarationError, read_declaration

FIGURE = "systematic_mismatch_pct"
LAYOUT_DIR = Path("build/layout")


class MatchError(Exception):
    pass


def load_declaration(cell, layout_dir=LAYOUT_DIR):
    """Return the matched sets of one cell as {set name: [member names]}."""
    path = Path(layout_dir) / cell / f"{cell}.matched.json"
    try:
        declaration = read_declaration(path, cell)
    except DeclarationError as error:
        raise MatchError(str(error)) from None
    if not declaration["sets"]:
        raise MatchError(f"{path}: cell {cell} declares no matched set")
    return {entry["name"]: [member["name"] for member in entry["members"]] for entry in declaration["sets"]}


def parse_currents(text):
    """Return {(cell, set, member): current} from every 'match ' line of a run log."""
    currents = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith("match "):
            continue
        fields = line.split()
        if len(fields) != 5:
            raise MatchError(f"run.log line {number}: expected 'match CELL SET MEMBER CURRENT', got {line!r}")
        try:
            current = float(fields[4])
        except ValueError:
            raise MatchError(f"run.log line {number}: {fields[4]!r} is not a number") from None
        key = tuple(fields[1:4])
        if key in currents:
            raise MatchError(f"run.log line {number}: {' '.join(key)} is measured twice")
        currents[key] = current
    return currents


def set_mismatch(currents):
    """Relative mismatch in percent, 100 (max - min) / mean of the magnitudes."""
    if len(currents) < 2:
        raise MatchError("a matched set needs at least two currents")
    for current in currents:
        if not math.isfinite(current):
            raise MatchError(f"current {current} is not finite")
        if current == 0:
            raise MatchError("a member carries zero current")
    if len({current > 0 for current in currents}) > 1:
        raise MatchError("members carry currents of opposite sign")
    magnitudes = [abs(current) for current in currents]
    mean = sum(magnitudes) / len(magnitudes)
    return 100 * (max(magnitudes) - min(magnitudes)) / mean


def set_mismatches(declarations, currents):
    """Return [(cell, set, percent)] in declaration order, checking that log and declarations agree."""
    if not declarations:
        raise MatchError("no cell named")

    declared = {
        (cell, name, member)
        for cell, sets in declarations.items()
        for name, members in sets.items()
        for member in members
    }
    extra = sorted(set(currents) - declared)
    if extra:
        raise MatchError("measured but not declared: " + ", ".join(" ".join(key) for key in extra))
    missing = sorted(declared - set(currents))
    if missing:
        raise MatchError("declared but not measured: " + ", ".join(" ".join(key) for key in missing))

    results = []
    for cell, sets in declarations.items():
        if not sets:
            raise MatchError(f"cell {cell} declares no matched set")
        for name, members in sets.items():
            values = [currents[(cell, name, member)] for member in members]
            try:
                percent = set_mismatch(values)
            except MatchError as error:
                raise MatchError(f"{cell} {name}: {error}") from None
            results.append((cell, name, percent))
    return results


def worst_mismatch(declarations, currents):
    """Return (percent, (cell, set)) of the set with the largest mismatch."""
    worst = None
    for cell, name, percent in set_mismatches(declarations, currents):
        if worst is None or percent > worst[0]:
            worst = (percent, (cell, name))
    return worst


def main(argv=None):
    cells = sys.argv[1:] if argv is None else list(argv)
    try:
        if not cells:
            raise MatchError("no cell named; usage: python3 -m cuecell.checks.match CELL...")
        if len(set(cells)) != len(cells):
            raise MatchError("a cell is named twice")
        run_dir = os.environ.get("SIGNOFF_DIR")
        if not run_dir:
            raise MatchError("SIGNOFF_DIR is not set")
        log = Path(run_dir) / "run.log"
        try:
            text = log.read_text(errors="replace")
        except OSError as error:
            raise MatchError(f"{log}: cannot read the simulation log ({error.strerror})") from None

        declarations = {cell: load_declaration(cell) for cell in cells}
        currents = parse_currents(text)
        results = set_mismatches(declarations, currents)
        worst, _ = worst_mismatch(declarations, currents)
    except MatchError as error:
        print(f"cuecell.checks.match: {error}", file=sys.stderr)
        return 1

    for cell, name, percent in results:
        print(f"set {cell} {name} {percent:.6f} %")
    print(f"{FIGURE} = {worst:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
