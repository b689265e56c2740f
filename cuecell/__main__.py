import argparse
import importlib.util
import sys
from pathlib import Path

from . import netlist
from .layout import magic
from .layout.cells import write_declaration
from .layout.kit import ParameterError


def load_layout_script(path):
    spec = importlib.util.spec_from_file_location("layout_script", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def draw_cell(cell, script_path, spice, out):
    """Draw one cell into its folder, which a failure leaves without a GDS, cell or declaration."""
    try:
        cells = load_layout_script(script_path).CELLS
        if cell not in cells:
            raise ParameterError("cell", f"{script_path} draws no cell '{cell}'")
        devices = netlist.read_devices(spice, cell)
        ports = netlist.ports(spice, cell)
        script, declaration = cells[cell](devices, ports)
    except BaseException:
        # an earlier build's views no longer match the inputs
        for path in Path(out).glob("*"):
            if path.suffix in (".gds", ".mag") or path.name == f"{cell}.matched.json":
                path.unlink()
        raise

    gds = magic.run(script, out)
    try:
        write_declaration(declaration, Path(out) / f"{cell}.matched.json")
    except BaseException:
        magic.clear(out, keep=(f"{script.cell}.tcl", magic.LOG))
        raise
    return gds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cuecell")
    commands = parser.add_subparsers(dest="command", required=True)
    schematic = commands.add_parser("netlist", help="netlist an xschem schematic")
    schematic.add_argument("schematic", type=Path)
    schematic.add_argument("out_dir", type=Path)
    layout = commands.add_parser("layout", help="draw a cell from its layout script and netlist")
    layout.add_argument("cell")
    layout.add_argument("--script", type=Path, default=Path("design/gm_cell/layout.py"))
    layout.add_argument("--netlist", type=Path)
    layout.add_argument("--out", type=Path)
    args = parser.parse_args(argv)

    try:
        if args.command == "netlist":
            print(netlist.netlist(args.schematic, args.out_dir))
            return 0

        spice = args.netlist or Path("build/xschem") / f"{args.cell}.spice"
        out = args.out or Path("build/layout") / args.cell
        gds = draw_cell(args.cell, args.script, spice, out)
        print(gds)
        return 0
    except (ParameterError, magic.MagicError, netlist.NetlistError) as error:
        print(f"cuecell: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
