"""Characterise a read stage with plain ngspice at one corner."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

KITS = {
    "sky130": {
        "library": "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice",
        "corners": {"tt": {"section": "tt", "vdd": 1.8, "temp": 27}},
        "benches": ROOT / "build" / "sky130" / "tb",
    },
}

FIGURES = {
    "op": ["bias_error_pct", "ratio_error_pct", "supply_ma", "idac_pin_mv",
           "idac_margin_mv", "dac_compliance_mv", "dac_headroom_mv"],
    "ac": ["gain_db", "f_high_mhz", "f_low_khz"],
    "noise": ["input_uv", "ngspice_uv", "total_uv"],
    "psrr": ["psrr_10meg_db"],
    "startup": ["settle_us", "peak_pct"],
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)
TIMEOUT_S = 600


class CharacteriseError(Exception):
    pass


def kit_facts(kit):
    if kit not in KITS:
        known = ", ".join(sorted(KITS))
        raise CharacteriseError(f"unknown kit {kit}: the kits known are {known}")
    return KITS[kit]


def corner_header(kit, corner):
    facts = kit_facts(kit)
    if corner not in facts["corners"]:
        known = ", ".join(sorted(facts["corners"]))
        raise CharacteriseError(f"unknown corner {corner} for {kit}: known are {known}")
    point = facts["corners"][corner]
    library = os.path.expandvars(facts["library"])
    if "$" in library or not Path(library).is_file():
        raise CharacteriseError(f"model library {library} not found (is PDK_ROOT set?)")
    return "\n".join([
        f".lib {library} {point['section']}",
        f".param vdd={point['vdd']}",
        f".temp {point['temp']}",
    ])


def wrap_deck(text, header):
    lines = text.splitlines()
    if not lines:
        raise CharacteriseError("empty deck")
    return "\n".join([lines[0], header, *lines[1:]]) + "\n"


def parse_figures(log, expected):
    """Take the last value printed under each expected name; anything else fails."""
    for line in log.splitlines():
        if ERROR_LINE.match(line):
            raise CharacteriseError(f"ngspice reported: {line.strip()}")
    found = {}
    for line in log.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in expected:
            continue
        name, value = match.groups()
        if not re.fullmatch(NUMBER, value):
            raise CharacteriseError(f"{name} printed as '{value}', not a number")
        found[name] = float(value)
    missing = [name for name in expected if name not in found]
    if missing:
        raise CharacteriseError(f"not printed: {', '.join(missing)}")
    return {name: found[name] for name in expected}


def run_bench(kit, bench, corner, workdir):
    facts = kit_facts(kit)
    if bench not in FIGURES:
        raise CharacteriseError(f"unknown bench {bench}")
    deck = facts["benches"] / f"{bench}.spice"
    if not deck.is_file():
        raise CharacteriseError(f"bench deck {deck} not found: run make build first")
    rundir = Path(workdir) / f"{bench}_{corner}"
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / "deck.spice").write_text(wrap_deck(deck.read_text(), corner_header(kit, corner)))

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(
            ["ngspice", "-b", "deck.spice"], cwd=rundir, env=environment,
            capture_output=True, text=True, timeout=TIMEOUT_S,
        )
    except FileNotFoundError:
        raise CharacteriseError("ngspice not found on PATH") from None
    except subprocess.TimeoutExpired:
        raise CharacteriseError(f"{bench} at {corner} ran over {TIMEOUT_S} s") from None
    log = result.stdout + result.stderr
    (rundir / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise CharacteriseError(f"ngspice failed on {bench} at {corner} (exit {result.returncode}), see {rundir}/ngspice.log")
    try:
        return parse_figures(log, FIGURES[bench])
    except CharacteriseError as error:
        raise CharacteriseError(f"{bench} at {corner}: {error}, see {rundir}/ngspice.log") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--bench", action="append", choices=sorted(FIGURES))
    parser.add_argument("--workdir", default=str(ROOT / "build" / "characterise"))
    args = parser.parse_args(argv)

    try:
        for bench in args.bench or list(FIGURES):
            figures = run_bench(args.kit, bench, args.corner, Path(args.workdir) / args.kit)
            for name, value in figures.items():
                print(f"{args.kit} {args.corner} {bench}.{name} = {value:.4g}")
    except CharacteriseError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
