# suwid command line

import argparse
import sys
from pathlib import Path

from . import slicer
from .kit import KitError


def netlist_command(arguments) -> None:
    target = slicer.write_netlist(Path(arguments.sizes), Path(arguments.out))
    print(f"suwid netlist: wrote {target}")


def layout_command(arguments) -> None:
    from .layout import floorplan
    target = floorplan.write(Path(arguments.folder))
    print(f"suwid layout: wrote {target}")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="suwid", description="slicers of an OOK impulse receiver on IHP SG13G2")
    commands = parser.add_subparsers(dest="command", required=True)

    # netlist from a sizes file
    command = commands.add_parser("netlist", help="write slicer.spice from a sizes file")
    command.add_argument("sizes", help="sizes file, for example designs/slicer/sizes.toml")
    command.add_argument("--out", default="build/slicer", help="build folder (default build/slicer)")
    command.set_defaults(run=netlist_command)

    # layout of a built slicer
    command = commands.add_parser("layout", help="write slicer.gds from the sizes in a build folder")
    command.add_argument("folder", help="build folder that holds sizes.toml, for example build/slicer")
    command.set_defaults(run=layout_command)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (slicer.SizesError, KitError) as error:
        print(f"suwid {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
