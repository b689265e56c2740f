import os
import re
import shutil
import struct
import subprocess
from pathlib import Path


class MagicError(RuntimeError):
    pass


DONE = "cuecell-done"
LOG = "magic.out"
DRC_COUNT = "cuecell-drc-count"

# messages Magic prints on stderr in a good batch run
HARMLESS = (
    "Warning:  snap setting is also changing units.",
    "and may be removed in the future.",
    "change units before setting snap",
    "Box tool must be present",
)


class TclScript:
    """Magic Tcl for one top cell, in internal units."""

    def __init__(self, cell):
        self.cell = cell
        self.lines = [
            "drc off",
            f"load {cell} -silent",
        ]
        self.units = {}

    def add(self, line):
        self.lines.append(line)

    def unit(self, gencell, parameters):
        """Make a generator cell once and return the Tcl variable that holds its name."""
        key = (gencell, tuple(parameters.items()))
        if key not in self.units:
            variable = f"unit{len(self.units)}"
            words = " ".join(f"{name} {value}" for name, value in parameters.items())
            self.add(f"set {variable} [magic::gencell_makecell {gencell} {words}]")
            self.units[key] = variable
        return self.units[key]

    def place(self, variable, x, y, flipped=False):
        orientation = " v" if flipped else ""
        self.add(f"getcell ${variable}{orientation} child 0 0 parent {x} {y}")

    def paint(self, layer, rect):
        x1, y1, x2, y2 = rect
        if x2 <= x1 or y2 <= y1:
            raise ValueError(f"empty {layer} rectangle {rect}")
        self.add(f"box {x1} {y1} {x2} {y2}")
        self.add(f"paint {layer}")

    def port(self, net, layer, rect, index):
        x1, y1, x2, y2 = rect
        self.add(f"box {x1} {y1} {x2} {y2}")
        self.add(f"label {net} FreeSans 80 0 0 0 c {layer}")
        self.add(f"port make {index}")

    def text(self, gds_path):
        written = " ".join([self.cell, *(f"${variable}" for variable in self.units.values())])
        body = [
            *self.lines[:2],
            # generator calls change the snap setting, so make every unit first
            *[line for line in self.lines[2:] if line.startswith("set unit")],
            "snap internal",
            *[line for line in self.lines[2:] if not line.startswith("set unit")],
            # write the GDS before the DRC, because after a drc(full) check Magic 8.3 writes
            # no RPM (86/20) over res_high_po and the resistors read back as res_generic_po
            "gds datestamp 0",
            f"gds write {gds_path}",
            "select top cell",
            "drc style drc(full)",
            "drc on",
            "drc check",
            "drc catchup",
            f'puts "{DRC_COUNT} [drc list count total]"',
            'puts "cuecell-drc-why"',
            "select top cell",
            "drc why",
            'puts "cuecell-drc-why-end"',
            # write the top cell and its generated units only, never a fixed cell read from the kit,
            # because Magic opens that file read-only while another build holds its lock on it
            f"save {self.cell}",
            f"writeall force {written}",
        ]
        indented = "\n".join(f"    {line}" for line in body)
        return (
            "if {[catch {\n"
            f"{indented}\n"
            "} message]} {\n"
            '    puts "cuecell-tcl-error $message"\n'
            "} else {\n"
            f'    puts "{DONE}"\n'
            "}\n"
            "quit -noprompt\n"
        )


def magicrc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MagicError("PDK_ROOT is not set")
    rc = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rc.is_file():
        raise MagicError(f"no Magic start-up file at {rc}")
    return rc


def run(script, run_dir):
    """Run a TclScript in batch in its own folder and return the GDS path."""
    run_dir = Path(run_dir)
    if shutil.which("magic") is None:
        raise MagicError("magic is not on PATH")
    rc = magicrc()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    gds = run_dir / f"{script.cell}.gds"
    tcl = run_dir / f"{script.cell}.tcl"
    tcl.write_text(script.text(gds.name))

    # Magic writes the GDS and saves the cells before the DRC verdict is read, so a failed
    # run removes them and keeps only the script and Magic's log
    try:
        result = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), tcl.name],
            cwd=run_dir, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        (run_dir / LOG).write_text(result.stdout + result.stderr)
        check_output(result.stdout, result.stderr, script.cell)
        if result.returncode != 0:
            raise MagicError(f"{script.cell}: magic exited with {result.returncode}\n{tail(result.stderr)}")
        if not gds.is_file():
            raise MagicError(f"{script.cell}: magic wrote no GDS")
        clear_dates(gds)
    except BaseException:
        clear(run_dir, keep=(tcl.name, LOG))
        raise
    return gds


def clear(run_dir, keep=()):
    """Delete everything in a build folder except the files named in keep."""
    run_dir = Path(run_dir)
    if not run_dir.is_dir():
        return
    for path in run_dir.iterdir():
        if path.name in keep:
            continue
        if path.is_dir() and not path.is_symlink():
            shutil.rmtree(path)
        else:
            path.unlink()


def check_output(stdout, stderr, cell):
    for line in stdout.splitlines():
        if line.startswith("cuecell-tcl-error"):
            raise MagicError(f"{cell}: {line[len('cuecell-tcl-error '):]}")
    complaints = [line for line in stderr.splitlines()
                  if line.strip() and not any(line.startswith(text) for text in HARMLESS)]
    if complaints:
        raise MagicError(f"{cell}: " + "\n".join(complaints))
    if DONE not in stdout.split():
        raise MagicError(f"{cell}: the Magic script did not finish\n{tail(stdout + stderr)}")
    counts = re.findall(rf"^{DRC_COUNT} (\S+)$", stdout, re.MULTILINE)
    if len(counts) != 1 or not counts[0].isdigit():
        raise MagicError(f"{cell}: no DRC count in Magic's output")
    if int(counts[0]) != 0:
        why = re.search(r"^cuecell-drc-why$(.*?)^cuecell-drc-why-end$", stdout, re.MULTILINE | re.DOTALL)
        reasons = [line.strip() for line in (why.group(1) if why else "").splitlines()
                   if line.strip() and not re.match(r"\s*(width x height|microns|lambda|internal)", line)]
        raise MagicError(f"{cell}: {counts[0]} Magic DRC errors: " + "; ".join(reasons))


def clear_dates(gds):
    """Zero the library and structure dates, which Magic sets to the time of writing."""
    data = bytearray(Path(gds).read_bytes())
    offset = 0
    while True:
        if offset + 4 > len(data):
            raise MagicError(f"{gds}: the GDS ends before its ENDLIB record")
        length = struct.unpack(">H", data[offset:offset + 2])[0]
        if length < 4 or offset + length > len(data):
            raise MagicError(f"{gds}: broken GDS record at byte {offset}")
        kind = data[offset + 2]
        # BGNLIB and BGNSTR carry two dates of six 16-bit words
        if kind in (0x01, 0x05) and length == 28:
            data[offset + 4:offset + 28] = struct.pack(">12h", 70, 1, 1, 0, 0, 0, 70, 1, 1, 0, 0, 0)
        offset += length
        if kind == 0x04:
            break
    Path(gds).write_bytes(bytes(data))


def tail(output, lines=20):
    return "\n".join(output.splitlines()[-lines:])
