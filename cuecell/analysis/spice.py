import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    res: str = "nom"
    cap: str = "nom"
    vdd: float = 1.8


# the signed-off corners of gm_cell
CORNERS = {
    "tt": Corner("tt", "tt", 27),
    "ss_hot": Corner("ss_hot", "ss", 85, "high", "high"),
    "ff_cold": Corner("ff_cold", "ff", -40, "low", "low"),
}
SIGNED_OFF = ("tt", "ss_hot", "ff_cold")

RESCAP = {"nom": "res_typical__cap_typical", "high": "res_high__cap_high", "low": "res_low__cap_low"}
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def models_dir():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    folder = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not (folder / "sky130.lib.spice").is_file():
        raise SpiceError(f"no sky130A combined models under {folder}")
    return folder


def header(corner, seed=1, mismatch=False, models=None):
    """Model and condition lines for one run, as signoff writes them."""
    folder = Path(models) if models else models_dir()
    lines = [
        f"* {corner.name}: {corner.process}, {corner.vdd} V, {corner.temp} C, res {corner.res}, cap {corner.cap}",
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {folder}/continuous/parameters_fet_{corner.process}.spice",
        f".include {folder}/continuous/parameters_res_{corner.res}.spice",
        f".include {folder}/continuous/parameters_cap_{corner.cap}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {folder}/continuous/models_{part}.spice")
    lines += [
        f".include {folder}/corners/{corner.process}.spice",
        f".include {folder}/corners/{corner.process}/specialized_cells.spice",
        f".include {folder}/rescap/{RESCAP[corner.cap]}.spice",
        f".include {folder}/rescap/{RESCAP[corner.cap]}__lin.spice",
        f".option seed={seed}",
        f".temp {corner.temp}",
        f".param vdd={corner.vdd}",
    ]
    for line in lines:
        if line.startswith(".include") and not Path(line.split()[1]).is_file():
            raise SpiceError(f"model file {line.split()[1]} is missing")
    return "\n".join(lines) + "\n"


def run(deck, folder):
    """Run one deck in batch in its own folder and return its printed figures."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n")
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, env=dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve())))
    output = result.stdout + result.stderr
    (folder / "run.out").write_text(output)
    errors = [line for line in output.splitlines()
              if re.search(r"\berror\b|could not find|no such|cannot open|singular matrix|timestep too small",
                           line, re.IGNORECASE) and "errors: 0" not in line.lower()]
    if result.returncode != 0 or errors:
        detail = "\n".join(errors[:10]) or "\n".join(output.splitlines()[-10:])
        raise SpiceError(f"{folder}: ngspice failed\n{detail}")
    return figures(output, folder)


def figures(output, where="output"):
    values = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            values.setdefault(match.group(1), []).append(float(match.group(2)))
    return {name: found[-1] for name, found in values.items()}


def assemble(bench, includes=(), params=None, corner=None, seed=1, mismatch=False):
    """A runnable deck: the bench's title, models and conditions, the cells, then the bench body."""
    bench = Path(bench)
    try:
        text = bench.read_text()
    except OSError as error:
        raise SpiceError(f"cannot read bench {bench}: {error.strerror}") from None
    title, _, body = text.partition("\n")
    if not title.strip() or title.lstrip().startswith("."):
        raise SpiceError(f"{bench} has no title line")
    if corner is None:
        conditions = ".temp 27\n.param vdd=1.8\n"
    else:
        conditions = header(corner, seed=seed, mismatch=mismatch)
    lines = [title, conditions.rstrip("\n")]
    for path in includes:
        path = Path(path)
        if not path.is_file():
            raise SpiceError(f"included netlist {path} is missing")
        lines.append(f".include {path.resolve()}")
    for name, value in (params or {}).items():
        lines.append(f".param {name}={value}")
        lines.append(f".csparam {name}={value}")
    return "\n".join(lines) + "\n" + body
