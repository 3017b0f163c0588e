"""Figures of a bench from what its deck wrote into the run folder, for signoff's post step."""

import argparse
import os
import sys

from bomsen.characterise import POSTS
from bomsen.kits import BomsenError


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(POSTS))
    parser.add_argument("--rundir", default=os.environ.get("SIGNOFF_DIR"),
                        help="the deck's run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.rundir:
        print("post: no run folder: give --rundir or set SIGNOFF_DIR", file=sys.stderr)
        return 1

    try:
        figures = POSTS[args.bench](args.rundir)
    except BomsenError as error:
        print(f"post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
