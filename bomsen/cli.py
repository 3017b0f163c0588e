import argparse
import sys

from bomsen import characterise


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bomsen")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("characterise", help="run the benches at one corner with plain ngspice",
                        add_help=False)
    args, rest = parser.parse_known_args(argv)
    if args.command == "characterise":
        return characterise.main(rest)
    return 2


if __name__ == "__main__":
    sys.exit(main())
