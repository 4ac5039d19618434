# ==============================================================================
# __main__.py   command line of lanbiquad
# ==============================================================================

import argparse
import sys

from lanbiquad import design, netlist


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lanbiquad")
    commands = parser.add_subparsers(dest="command", required=True)

    point = commands.add_parser("point", help="design point from the provisional sizes")
    point.add_argument("target")
    point.add_argument("-o", "--output", default="build/design/biquad.json")

    cells = commands.add_parser("netlists", help="write the cell netlists")
    cells.add_argument("point")
    cells.add_argument("-o", "--output", default="cells")

    layout = commands.add_parser("layout", help="draw the cell layouts")
    layout.add_argument("point")
    layout.add_argument("-o", "--output", default="build/gds")

    rings = commands.add_parser("check-rings", help="guard-ring check of a GDS")
    rings.add_argument("gds", nargs="+")

    args = parser.parse_args(argv)
    try:
        if args.command == "point":
            data = design.load_target(args.target)
            design.write_point(design.design_point(data), args.output)
            print(f"wrote {args.output}")
        elif args.command == "netlists":
            for path in netlist.write_cells(design.read_point(args.point), args.output):
                print(f"wrote {path}")
        elif args.command == "layout":
            from lanbiquad.layout import quad
            for path in quad.write_cells(design.read_point(args.point), args.output):
                print(f"wrote {path}")
        elif args.command == "check-rings":
            from lanbiquad.checks import guard_ring
            return guard_ring.main(args.gds)
    except (design.DesignError, RuntimeError) as error:
        print(f"lanbiquad: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
