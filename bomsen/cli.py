import argparse
import sys

from bomsen import batch, characterise, check, crosscheck, optimise, shares

COMMANDS = {
    "batch": (batch.main, "run many candidates of sizes through one bench, one ngspice process per corner"),
    "characterise": (characterise.main, "run the benches at one corner with plain ngspice"),
    "check": (check.main, "headroom of every transistor at a corner, its supply lowered by 30 mV"),
    "crosscheck": (crosscheck.main, "hold the thesis equations against ngspice"),
    "noise": (shares.main, "integrated input noise and each device's share of it"),
    "size": (optimise.main, "search the read stage's sizes with optuna and batch ngspice"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bomsen")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, (_, about) in COMMANDS.items():
        commands.add_parser(name, help=about, add_help=False)
    args, rest = parser.parse_known_args(argv)
    return COMMANDS[args.command][0](rest)


if __name__ == "__main__":
    sys.exit(main())
