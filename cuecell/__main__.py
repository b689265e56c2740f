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
        cells = load_layout_script(args.script).CELLS
        if args.cell not in cells:
            raise ParameterError("cell", f"{args.script} draws no cell '{args.cell}'")
        devices = netlist.read_devices(spice, args.cell)
        ports = netlist.ports(spice, args.cell)
        script, declaration = cells[args.cell](devices, ports)
        gds = magic.run(script, out)
        write_declaration(declaration, out / f"{args.cell}.matched.json")
        print(gds)
        return 0
    except (ParameterError, magic.MagicError, netlist.NetlistError) as error:
        print(f"cuecell: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
