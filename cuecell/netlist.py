import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

MODEL_PREFIX = "sky130_fd_pr__"
MOS_MODELS = ("nfet", "pfet")
XSCHEM_TIMEOUT = 120

# the kit's manufacturing grid, so anything smaller was not written in µm
SMALLEST_SIZE = 0.005

_TOKEN = re.compile(r"""(?:'[^']*'|"[^"]*"|\{[^}]*\}|[^\s'"{}=]+|\s*=\s*)+""")
_COMPLAINT = re.compile(r"error|warning|not found|not set|can't|cannot|can not|unable", re.IGNORECASE)
_DECIMAL = re.compile(r"[+]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nets: tuple[str, ...]
    w: float | None
    l: float | None
    nf: int
    m: int


def netlist(schematic: Path, out_dir: Path) -> Path:
    schematic = Path(schematic).resolve()
    out_dir = Path(out_dir).resolve()
    name = schematic.stem
    rcfile = schematic.parent / "xschemrc"

    if not schematic.is_file():
        raise NetlistError(f"{schematic}: no such schematic")
    if not rcfile.is_file():
        raise NetlistError(f"{schematic}: no xschemrc next to the schematic")
    xschem = shutil.which("xschem")
    if xschem is None:
        raise NetlistError(f"{schematic}: xschem is not installed (not found on PATH)")

    home = Path(os.environ.get("HOME") or Path.home())
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    out_dir.mkdir(parents=True, exist_ok=True)
    target = out_dir / f"{name}.spice"
    target.unlink(missing_ok=True)

    # xschem 3.4 keeps only the last --tcl option, so both settings go in one
    command = [
        xschem, "-n", "-s", "-q", "-x", "-r",
        "--rcfile", str(rcfile),
        "--tcl", "set top_is_subckt 1; set undo_type memory",
        "-o", str(out_dir),
        "-N", target.name,
        str(schematic),
    ]
    try:
        run = subprocess.run(
            command, cwd=out_dir, stdin=subprocess.DEVNULL,
            capture_output=True, text=True, timeout=XSCHEM_TIMEOUT,
        )
    except subprocess.TimeoutExpired:
        raise NetlistError(f"{schematic}: xschem did not finish in {XSCHEM_TIMEOUT} s") from None
    except OSError as error:
        raise NetlistError(f"{schematic}: xschem could not be started ({error})") from None

    if run.returncode != 0:
        log = (run.stdout + run.stderr).strip().splitlines()
        complaints = [line for line in log if _COMPLAINT.search(line)]
        detail = "\n".join(complaints[:15] or log[-20:])
        raise NetlistError(f"{schematic}: xschem exited with status {run.returncode}\n{detail}")
    if not target.is_file():
        raise NetlistError(f"{schematic}: xschem wrote no netlist {target}")

    text = target.read_text(errors="replace")
    if not re.search(rf"^\.subckt\s+{re.escape(name)}(\s|$)", text, re.MULTILINE | re.IGNORECASE):
        raise NetlistError(f"{schematic}: netlist {target} has no .subckt {name} line")
    missing = re.findall(r"^\*\s*(\S+)\s+-\s+(\S+)\s+IS MISSING", text, re.MULTILINE)
    if missing:
        symbols = ", ".join(sorted({symbol for _, symbol in missing}))
        raise NetlistError(f"{schematic}: xschem found no symbol for {symbols}")
    return target


def ports(spice: Path, cell: str) -> tuple[str, ...]:
    path = Path(spice)
    (_, tokens), _ = find_subckt(path, cell)
    names = []
    for token in tokens[2:]:
        if "=" in token or token.lower() == "params:":
            break
        names.append(token)
    return tuple(names)


def read_devices(spice: Path, cell: str) -> dict[str, Device]:
    path = Path(spice)
    _, body = find_subckt(path, cell)
    devices: dict[str, Device] = {}
    # spice names are case-insensitive, so M1A and m1a are one instance
    lines: dict[str, int] = {}
    for number, tokens in body:
        device = _device(path, number, tokens)
        if device is None:
            continue
        folded = device.name.lower()
        if folded in lines:
            raise NetlistError(
                f"{path}:{number}: instance {device.name} is already defined on line {lines[folded]}"
            )
        devices[device.name] = device
        lines[folded] = number
    return devices


def _device(path: Path, number: int, tokens: list[str]) -> Device | None:
    where = f"{path}:{number}"
    instance = tokens[0]
    kind = instance[0].upper()
    if kind not in "XM":
        return None

    split = next((i for i, token in enumerate(tokens) if "=" in token), len(tokens))
    positional, assignments = tokens[:split], tokens[split:]
    model = positional[-1]
    if kind == "X" and not model.lower().startswith(MODEL_PREFIX):
        return None
    if len(positional) < 3:
        raise NetlistError(f"{where}: cannot read instance line {instance}")

    # xschem writes kit devices with spiceprefix X in front of the schematic name
    name = instance[1:] if kind == "X" else instance
    if not name:
        raise NetlistError(f"{where}: instance {instance} has no name")

    parameters = parse_assignments(where, instance, assignments)

    if model.lower().startswith(MODEL_PREFIX):
        model = model[len(MODEL_PREFIX):]

    # resistors give only L, bipolar devices neither
    required = ("w", "l", "m") if kind == "M" or model.startswith(MOS_MODELS) else ("m",)
    for key in required:
        if key not in parameters:
            raise NetlistError(f"{where}: {instance}: no {key.upper()} parameter")
    w = parse_size(where, instance, "W", parameters["w"]) if "w" in parameters else None
    l = parse_size(where, instance, "L", parameters["l"]) if "l" in parameters else None
    nf = parse_count(where, instance, "nf", parameters.get("nf", "1"))
    m = parse_count(where, instance, "m", parameters["m"])
    for key in ("mult", "mf"):
        if key in parameters and parse_count(where, instance, key, parameters[key]) != m:
            raise NetlistError(f"{where}: {instance}: {key}={parameters[key]} differs from m={m}")

    return Device(name=name, model=model, nets=tuple(positional[1:-1]), w=w, l=l, nf=nf, m=m)


def parse_assignments(where: str, instance: str, assignments: list[str]) -> dict[str, str]:
    """The key=value tokens of an instance line, keys in lower case."""
    parameters: dict[str, str] = {}
    for token in assignments:
        key, equals, value = token.partition("=")
        key, value = key.strip().lower(), value.strip()
        if not equals or not key or not value:
            raise NetlistError(f"{where}: {instance}: cannot read {token!r}")
        if key in parameters:
            raise NetlistError(f"{where}: {instance}: parameter {key} is given twice")
        parameters[key] = value
    return parameters


def _number(where: str, instance: str, key: str, text: str) -> float:
    if not _DECIMAL.fullmatch(text):
        raise NetlistError(f"{where}: {instance}: {key}={text} is not a plain number")
    value = float(text)
    if not math.isfinite(value) or value <= 0:
        raise NetlistError(f"{where}: {instance}: {key}={text} is not a positive number")
    return value


def parse_size(where: str, instance: str, key: str, text: str) -> float:
    value = _number(where, instance, key, text)
    if value < SMALLEST_SIZE:
        raise NetlistError(f"{where}: {instance}: {key}={text} is not a size in µm")
    return value


def parse_count(where: str, instance: str, key: str, text: str) -> int:
    value = _number(where, instance, key, text)
    if value != int(value):
        raise NetlistError(f"{where}: {instance}: {key}={text} is not a whole number")
    return int(value)


def find_subckt(path: Path, cell: str):
    statements = _statements(path)
    starts = [
        index for index, (_, tokens) in enumerate(statements)
        if tokens[0].lower() == ".subckt" and len(tokens) > 1 and tokens[1].lower() == cell.lower()
    ]
    if not starts:
        raise NetlistError(f"{path}: no .subckt {cell}")
    if len(starts) > 1:
        raise NetlistError(f"{path}:{statements[starts[1]][0]}: .subckt {cell} is defined twice")

    header = statements[starts[0]]
    body = []
    for number, tokens in statements[starts[0] + 1:]:
        keyword = tokens[0].lower()
        if keyword == ".ends":
            return header, body
        if keyword == ".subckt":
            raise NetlistError(f"{path}:{number}: .subckt inside .subckt {cell}")
        body.append((number, tokens))
    raise NetlistError(f"{path}:{header[0]}: .subckt {cell} has no .ends")


def _statements(path: Path) -> list[tuple[int, list[str]]]:
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise NetlistError(f"{path}: no such netlist") from None
    except OSError as error:
        raise NetlistError(f"{path}: cannot read the netlist ({error.strerror})") from None

    # join continuation lines, numbering each statement by its first line
    lines: list[tuple[int, str]] = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.sub(r"\s\$.*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation line with nothing to continue")
            first, joined = lines[-1]
            lines[-1] = (first, f"{joined} {line[1:]}")
        else:
            lines.append((number, line))

    statements = []
    for number, line in lines:
        tokens, position = [], 0
        for match in _TOKEN.finditer(line):
            if line[position:match.start()].strip():
                break
            tokens.append(match.group().strip())
            position = match.end()
        if line[position:].strip():
            raise NetlistError(f"{path}:{number}: cannot read {line[position:].strip()[:40]!r}")
        if tokens:
            statements.append((number, tokens))
    return statements
