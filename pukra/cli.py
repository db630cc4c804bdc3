import argparse
import sys

from .kits import KitError
from .sizes import SizesError
from . import netlist, wiring


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pukra", description="Sizing tool for the read path of a dual-rail SRAM")
    commands = parser.add_subparsers(dest="command", required=True)

    write = commands.add_parser("netlist", help="write the schematic netlists of a kit from its sizes files")
    write.add_argument("kit")
    write.add_argument("--design", default="design", help="folder of the sizes files (default: design)")
    write.add_argument("--build", default="build", help="output folder (default: build)")

    extracted = commands.add_parser("wiring", help="report the wiring of the sense and dynamic nodes of an extracted els_sa")
    extracted.add_argument("netlist")

    args = parser.parse_args(argv)
    try:
        if args.command == "netlist":
            for path in netlist.write_all(args.kit, args.design, args.build):
                print(f"wrote {path}")
        elif args.command == "wiring":
            print(wiring.report(args.netlist))
    except (KitError, SizesError, wiring.WiringError) as error:
        print(f"pukra: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
