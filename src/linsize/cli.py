"""linsize command line."""

import argparse
import sys

from . import kit, netlist, sizing
from .layout import ota


WRITERS = {
    "netlist": (netlist.write, "schematic netlist, one instance a finger"),
    "layout": (ota.write, "Magic Tcl script that draws the OTA"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="linsize")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, (_, about) in WRITERS.items():
        command = commands.add_parser(name, help=f"write the {about} from a sizing file")
        command.add_argument("sizing")
        command.add_argument("output")
    command = commands.add_parser("models", help="write one section of the kit's combined model library")
    command.add_argument("process", choices=kit.PROCESSES)
    command.add_argument("output")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "models":
            kit.write_section(arguments.process, arguments.output)
        else:
            WRITERS[arguments.command][0](arguments.sizing, arguments.output)
    except (sizing.SizingError, kit.KitError, ota.LayoutError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
