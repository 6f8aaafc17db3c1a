import argparse
import sys
from pathlib import Path

from chavra import design, layout, netlist


def main(argv=None):
    parser = argparse.ArgumentParser(prog="chavra")
    commands = parser.add_subparsers(dest="command", required=True)

    render = commands.add_parser("netlist", help="render the schematic netlist")
    render.add_argument("design", nargs="?", default="design/comparator.toml")
    render.add_argument("-o", "--output", default="build/netlist/comparator.spice")

    draw = commands.add_parser("layout", help="write the Magic layout of comparator_front")
    draw.add_argument("design", nargs="?", default="design/comparator.toml")
    draw.add_argument("--netlist", default="build/netlist/comparator.spice")
    draw.add_argument("--output", default="build/layout")

    args = parser.parse_args(argv)
    try:
        if args.command == "netlist":
            chosen = design.load(Path(args.design))
            text = netlist.render(chosen)
            netlist.write(text, Path(args.output))
        elif args.command == "layout":
            print(layout.build(Path(args.design), Path(args.netlist), Path(args.output)))
    except layout.LayoutError as error:
        print(f"chavra: {error}", file=sys.stderr)
        return 1
    except design.DesignError as error:
        print(f"chavra: {error}", file=sys.stderr)
        return 2
    return 0
