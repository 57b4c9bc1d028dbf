import argparse
import sys

from leash import grid, netlist, sizing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m leash")
    commands = parser.add_subparsers(dest="command", required=True)
    size = commands.add_parser("size", help="first-cut sizing, writes build/CONFIG/sizes.json")
    size.add_argument("--config", default="survey", choices=["survey"])
    size.add_argument("--out", default=None)
    net = commands.add_parser("netlist", help="writes build/CONFIG/netlist/ota.spice from sizes.json")
    net.add_argument("--config", default="survey", choices=["survey"])
    args = parser.parse_args(argv)

    try:
        if args.command == "size":
            sizes = sizing.first_cut_survey()
            out = args.out or f"build/{args.config}/sizes.json"
            sizing.write_sizes(out, sizes)
            for key, value in sizes["predicted"].items():
                print(f"{key} = {value}")
        elif args.command == "netlist":
            sizes = sizing.read_sizes(f"build/{args.config}/sizes.json")
            netlist.write_netlist(f"build/{args.config}/netlist/ota.spice", sizes)
    except grid.GridError as error:
        print(f"leash: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
