import argparse
import sys

from .kits import KitError
from .sizes import SizesError
from . import compare, fit, model, netlist, size, spice, wiring


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pukra", description="Sizing tool for the read path of a dual-rail SRAM")
    commands = parser.add_subparsers(dest="command", required=True)

    write = commands.add_parser("netlist", help="write the schematic netlists of a kit from its sizes files")
    write.add_argument("kit")
    write.add_argument("--design", default="design", help="folder of the sizes files (default: design)")
    write.add_argument("--build", default="build", help="output folder (default: build)")

    extracted = commands.add_parser("wiring", help="report the wiring of the sense and dynamic nodes of an extracted els_sa")
    extracted.add_argument("netlist")
    extracted.add_argument("--write", metavar="PATH", help="also record the wiring of every net for pukra size")

    sizing = commands.add_parser("size", help="size els_sa from the specification, the kit's tables and the layout's wiring")
    sizing.add_argument("kit")
    sizing.add_argument("--design", default="design", help="folder of the sizes files (default: design)")
    sizing.add_argument("--kits", default="kits", help="folder of the fitted tables (default: kits)")
    sizing.add_argument("--signoff", default="signoff", help="folder of the locked specification (default: signoff)")

    shown = commands.add_parser("compare", help="print the predictions of a kit's sizes file against its last sign-off run")
    shown.add_argument("kit")
    shown.add_argument("--design", default="design", help="folder of the sizes files (default: design)")
    shown.add_argument("--signoff", default="signoff", help="folder of the sign-off configuration (default: signoff)")
    shown.add_argument("--build", default="build/signoff", help="folder of the sign-off runs (default: build/signoff)")

    fitting = commands.add_parser("fit", help="fit Avt and write the device tables of a kit from ngspice runs on its models")
    fitting.add_argument("kit")
    fitting.add_argument("--only", choices=["mismatch", "tables", "iv"], help="make one of the three parts")
    fitting.add_argument("-j", "--jobs", type=int, default=None, help="ngspice runs at once (default: the core count)")
    fitting.add_argument("--out", default="kits", help="output folder (default: kits)")
    fitting.add_argument("--build", default="build", help="folder of the run folders (default: build)")
    fitting.add_argument("--signoff", default="signoff", help="folder of the locked specification (default: signoff)")

    args = parser.parse_args(argv)
    try:
        if args.command == "netlist":
            for path in netlist.write_all(args.kit, args.design, args.build):
                print(f"wrote {path}")
        elif args.command == "fit":
            parts = (args.only,) if args.only else ("mismatch", "tables", "iv")
            for path in fit.fit(args.kit, args.out, args.build, args.signoff, args.jobs, parts=parts):
                print(f"wrote {path}")
        elif args.command == "wiring":
            print(wiring.report(args.netlist))
            if args.write:
                wiring.write_nets(args.netlist, args.write)
                print(f"wrote {args.write}")
        elif args.command == "size":
            size.size(args.kit, args.design, args.kits, args.signoff)
        elif args.command == "compare":
            print(compare.compare(args.kit, args.design, args.signoff, args.build).text())
    except (KitError, SizesError, wiring.WiringError, fit.FitError, spice.SpiceError, compare.CompareError,
            size.SizingError, model.ModelError) as error:
        print(f"pukra: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
