import argparse
import sys
from pathlib import Path

from chavra import design, netlist


def main(argv=None):
    parser = argparse.ArgumentParser(prog="chavra")
    commands = parser.add_subparsers(dest="command", required=True)

    render = commands.add_parser("netlist", help="render the schematic netlist")
    render.add_argument("design", nargs="?", default="design/comparator.toml")
    render.add_argument("-o", "--output", default="build/netlist/comparator.spice")

    args = parser.parse_args(argv)
    try:
        if args.command == "netlist":
            chosen = design.load(Path(args.design))
            text = netlist.render(chosen)
            netlist.write(text, Path(args.output))
    except design.DesignError as error:
        print(f"chavra: {error}", file=sys.stderr)
        return 2
    return 0
