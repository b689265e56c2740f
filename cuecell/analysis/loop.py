import cmath
import math
import re
from pathlib import Path

from . import spice
from ..netlist import MODEL_PREFIX, NetlistError

# written by benches/core/loop.sp into its run folder
PROBE_DATA = "loop.data"
PROBE_COLUMNS = ("frequency", "drive", "drive", "load", "load", "probe", "probe")

# node count of elements whose value or model follows the nodes
_NODES = {"b": 2, "c": 2, "f": 2, "h": 2, "i": 2, "l": 2, "r": 2, "v": 2, "w": 2, "e": 4, "g": 4, "s": 4}


class LoopError(spice.SpiceError):
    pass


def break_loop(text, cell="gm_core", gates=("XPA",), net="YA", split="YGA"):
    """Move the gates of the named devices, or the pins of the named subcells, from net to split."""
    lines = text.splitlines(keepends=True)
    statements = _statements(lines)
    head, body = _cell(statements, cell)
    if net.lower() == split.lower():
        raise NetlistError(f".subckt {cell}: the split net {split} is the net {net} itself")

    ports = _ports(head)
    for name in (net, split):
        if name.lower() in {token.lower() for _, _, _, token in ports}:
            raise NetlistError(f".subckt {cell}: {name} is already a port")
    if split.lower() in _nets(body):
        raise NetlistError(f".subckt {cell}: net {split} already exists")

    wanted = {}
    for gate in gates:
        if gate.lower() in wanted:
            raise NetlistError(f".subckt {cell}: device {gate} is named twice")
        wanted[gate.lower()] = gate
    found = {}
    for tokens in body:
        name = _device_name(tokens) or _instance_name(tokens)
        if name is None or name.lower() not in wanted:
            continue
        if name.lower() in found:
            raise NetlistError(f".subckt {cell}: device {name} is defined twice")
        found[name.lower()] = tokens

    edits = []
    for folded, gate in wanted.items():
        if folded not in found:
            raise NetlistError(f".subckt {cell}: no device {gate}")
        tokens = found[folded]
        if _device_name(tokens) is None:
            pins = [token for token in tokens[1:-1] if token[3].lower() == net.lower()]
            if len(pins) != 1:
                raise NetlistError(f".subckt {cell}: subcell {gate} has {len(pins)} pins on {net}, not one")
            edits.append((pins[0], split))
            continue
        if tokens[2][3].lower() != net.lower():
            raise NetlistError(f".subckt {cell}: {gate} has its gate on {tokens[2][3]}, not on {net}")
        edits.append((tokens[2], split))

    # the driving side must keep a connection once the gates have moved
    moved = {id(found[folded]) for folded in wanted}
    if not any(net.lower() in _statement_nets(tokens) for tokens in body if id(tokens) not in moved):
        raise NetlistError(f".subckt {cell}: nothing but {', '.join(gates)} connects to {net}")

    index, _, end, _ = ports[-1] if ports else head[1]
    edits.append(((index, end, end, ""), f" {net} {split}"))
    for (index, start, end, _), replacement in sorted(edits, key=lambda edit: edit[0][:2], reverse=True):
        lines[index] = lines[index][:start] + replacement + lines[index][end:]
    return "".join(lines)


def _statements(lines):
    """Positional tokens of each statement as (line, start, end, text), continuation lines joined."""
    statements = []
    for index, line in enumerate(lines):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        offset = 0
        if stripped.startswith("+"):
            if not statements:
                raise NetlistError(f"line {index + 1}: continuation line with nothing to continue")
            offset = line.index("+") + 1
        else:
            statements.append([])
        comment = re.search(r"\s[$;]", line[offset:])
        stop = offset + comment.start() if comment else len(line)
        for match in re.finditer(r"\S+", line[offset:stop]):
            statements[-1].append((index, offset + match.start(), offset + match.end(), match.group()))
    return statements


def _cell(statements, cell):
    starts = [number for number, tokens in enumerate(statements)
              if tokens[0][3].lower() == ".subckt" and len(tokens) > 1 and tokens[1][3].lower() == cell.lower()]
    if not starts:
        raise NetlistError(f"no .subckt {cell}")
    if len(starts) > 1:
        raise NetlistError(f".subckt {cell} is defined twice")
    body = []
    for tokens in statements[starts[0] + 1:]:
        keyword = tokens[0][3].lower()
        if keyword == ".ends":
            return statements[starts[0]], [_positional(tokens) for tokens in body]
        if keyword == ".subckt":
            raise NetlistError(f".subckt inside .subckt {cell}")
        body.append(tokens)
    raise NetlistError(f".subckt {cell} has no .ends")


def _positional(tokens):
    for number, token in enumerate(tokens):
        following = tokens[number + 1][3] if number + 1 < len(tokens) else ""
        if "=" in token[3] or following.startswith("=") or token[3].lower() == "params:":
            return tokens[:number]
    return tokens


def _ports(head):
    return _positional(head)[2:]


def _device_name(tokens):
    instance = tokens[0][3]
    kind = instance[0].lower()
    if kind == "m" and len(tokens) >= 6:
        return instance
    if kind == "x" and len(tokens) >= 6 and tokens[-1][3].lower().startswith(MODEL_PREFIX):
        return instance[1:]
    return None


def _instance_name(tokens):
    instance = tokens[0][3]
    if instance[0].lower() == "x" and len(tokens) >= 2:
        return instance
    return None


def _statement_nets(tokens):
    count = _NODES.get(tokens[0][3][0].lower())
    nodes = tokens[1:1 + count] if count else tokens[1:-1]
    return {token[3].lower() for token in nodes}


def _nets(body):
    found = set()
    for tokens in body:
        found |= _statement_nets(tokens)
    return found


def read_probe(path):
    """Frequencies and the voltage and current loop gains Tv and Ti from the probe data of loop.sp."""
    path = Path(path)
    try:
        rows = path.read_text().split("\n")
    except OSError as error:
        raise LoopError(f"cannot read probe data {path}: {error.strerror}") from None
    header = tuple(rows[0].split())
    if header != PROBE_COLUMNS:
        raise LoopError(f"{path}: columns {' '.join(header) or '(none)'}, expected {' '.join(PROBE_COLUMNS)}")

    frequency, voltage_gain, current_gain = [], [], []
    for number, row in enumerate(rows[1:], 2):
        if not row.strip():
            continue
        try:
            values = [float(value) for value in row.split()]
        except ValueError:
            raise LoopError(f"{path}:{number}: cannot read {row.strip()[:60]!r}") from None
        if len(values) != len(PROBE_COLUMNS) or not all(math.isfinite(value) for value in values):
            raise LoopError(f"{path}:{number}: expected {len(PROBE_COLUMNS)} finite numbers")
        drive, load, probe = complex(*values[1:3]), complex(*values[3:5]), complex(*values[5:7])
        if load == 0:
            raise LoopError(f"{path}:{number}: no voltage on the load side at {values[0]:g} Hz")

        # the probe current flows from the load side into the source, so i_y = -probe and i_x = 1 + probe
        frequency.append(values[0])
        voltage_gain.append(-drive / load)
        current_gain.append(math.inf if probe == 0 else -(1 + probe) / probe)
    return frequency, voltage_gain, current_gain


def return_ratio(voltage_gain, current_gain):
    """Middlebrook's double injection: T = (Tv Ti - 1) / (Tv + Ti + 2) at each frequency."""
    if len(voltage_gain) != len(current_gain):
        raise LoopError(f"{len(voltage_gain)} voltage and {len(current_gain)} current loop gains")
    gain = []
    for tv, ti in zip(voltage_gain, current_gain):
        if ti == math.inf:
            gain.append(tv)
            continue
        denominator = tv + ti + 2
        if denominator == 0:
            raise LoopError("Tv + Ti + 2 is zero, so the return ratio is undefined")
        gain.append((tv * ti - 1) / denominator)
    return gain


def margins(frequency, gain):
    """Unity-gain frequency (Hz) and phase margin (degrees) of a loop gain, at its worst unity crossing."""
    if len(frequency) != len(gain):
        raise LoopError(f"{len(frequency)} frequencies and {len(gain)} loop gains")
    if len(frequency) < 2:
        raise LoopError("fewer than two frequencies")
    if frequency[0] <= 0 or any(high <= low for low, high in zip(frequency, frequency[1:])):
        raise LoopError("frequencies are not positive and rising")
    if not all(cmath.isfinite(value) and value != 0 for value in gain):
        raise LoopError("loop gain is zero or not finite")

    # phase unwrapped from the lowest frequency, where negative feedback is near 0 degrees
    phase = [math.degrees(cmath.phase(gain[0]))]
    for before, after in zip(gain, gain[1:]):
        phase.append(phase[-1] + math.degrees(cmath.phase(after / before)))
    if abs(phase[0]) >= 90:
        raise LoopError(f"loop gain phase is {phase[0]:.1f} degrees at {frequency[0]:g} Hz, "
                        "so the loop is not negative feedback there")

    level = [math.log(abs(value)) for value in gain]
    if level[-1] >= 0:
        raise LoopError(f"loop gain is still {abs(gain[-1]):.3g} at {frequency[-1]:g} Hz, the top of the sweep")
    crossings = []
    for k in range(len(gain) - 1):
        if (level[k] > 0) == (level[k + 1] > 0):
            continue
        part = level[k] / (level[k] - level[k + 1])
        crossing = math.exp(math.log(frequency[k]) + part * math.log(frequency[k + 1] / frequency[k]))
        crossings.append((180 + phase[k] + part * (phase[k + 1] - phase[k]), crossing))
    if not crossings:
        raise LoopError(f"loop gain never crosses unity between {frequency[0]:g} and {frequency[-1]:g} Hz")
    margin, crossing = min(crossings)
    return crossing, margin


def measure(deck, folder):
    """Run loop.sp and return its figures with loop_ugf (Hz) and loop_pm (degrees)."""
    found = spice.run(deck, folder)
    frequency, voltage_gain, current_gain = read_probe(Path(folder) / PROBE_DATA)
    crossing, margin = margins(frequency, return_ratio(voltage_gain, current_gain))
    return {**found, "loop_ugf": crossing, "loop_pm": margin}
