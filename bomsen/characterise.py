"""Characterise a read stage with plain ngspice at one corner."""

import argparse
import os
import re
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

from bomsen import noise
from bomsen.kits import ROOT, BomsenError, corner_header, expand_corners, kit_facts, write_spiceinit

# Figures that each deck prints, and those that a post script prints from what the deck wrote
FIGURES = {
    "op": ["bias_error_pct", "ratio_error_pct", "supply_ma", "idac_pin_mv",
           "idac_margin_mv", "dac_compliance_mv", "dac_headroom_mv"],
    "ac": ["gain_db", "f_high_mhz", "f_low_khz"],
    "noise": ["ngspice_uv", "total_uv"],
    "psrr": ["psrr_10meg_db"],
    "startup": ["settle_us", "peak_pct"],
}
POSTS = {"noise": noise.bench_figures}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)
# A deck of the project's own states ngspice's limits by count, as the benches do
LIMITS = ".options itl1=100 itl2=50 itl4=10"


class CharacteriseError(BomsenError):
    pass


def replace_cells(text, cells, netlist):
    """Drop the deck's own copies of the cells and include another netlist of them."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CharacteriseError(f"netlist {netlist} not found")
    kept = []
    inside = None
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if inside is None and keyword == ".subckt" and len(words) > 1 and words[1].lower() in cells:
            inside = words[1].lower()
            continue
        if inside is not None:
            if keyword == ".ends":
                inside = None
            continue
        kept.append(line)
    if inside is not None:
        raise CharacteriseError(f"subcircuit {inside} has no .ends")
    if not re.search(rf"^\s*\.subckt\s+{cells[0]}\b", netlist.read_text(), re.IGNORECASE | re.MULTILINE):
        raise CharacteriseError(f"{netlist} holds no subcircuit {cells[0]}")
    return wrap_deck("\n".join(kept), f".include {netlist.resolve()}")


def foreign_deck(path):
    """A flat deck from elsewhere, its models, temperature, supply value and control block
    taken out, so that a corner header and a control block can go in."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"deck {path} not found")
    kept, control = [], False
    for line in path.read_text().splitlines():
        keyword = line.split()[0].lower() if line.split() else ""
        if keyword == ".control":
            control = True
        if control:
            control = keyword != ".endc"
            continue
        if keyword in (".lib", ".include", ".inc", ".temp", ".end"):
            continue
        if keyword == ".param":
            line = re.sub(r"\s+vdd\s*=\s*\S+", "", line, flags=re.I)
            if not line.split()[1:]:
                continue
        kept.append(line)
    if control:
        raise CharacteriseError(f"{path}: .control has no .endc")
    if len(kept) < 2:
        raise CharacteriseError(f"{path} holds no circuit")
    return "\n".join([*kept, ".control", ".endc", ".end"]) + "\n"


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


def run_deck(text, rundir, label, kit=None):
    """Run one deck in its own folder with one thread and the kit's start-up file, and
    return what ngspice printed. A deck of no kit runs with an empty start-up file."""
    rundir = Path(rundir)
    write_spiceinit(kit, rundir)
    (rundir / "deck.spice").write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=rundir, env=environment,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise CharacteriseError("ngspice not found on PATH") from None
    log = result.stdout + result.stderr
    (rundir / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise CharacteriseError(f"ngspice failed on {label} (exit {result.returncode}), see {rundir}/ngspice.log")
    return log


def replace_control(text, lines):
    """The deck with its one control block holding these lines instead."""
    block = "\n".join([".control", *lines, ".endc"])
    text, count = re.subn(r"^\.control\s*$.*?^\.endc\s*$", lambda _: block, text, flags=re.S | re.M | re.I)
    if count != 1:
        raise CharacteriseError(f"the deck has {count} control blocks, not one")
    return text


def bench_deck(kit, bench, corner, netlist=None, supply_drop=0.0, benches=None):
    """A bench deck at a corner, from the built benches or from another folder of them."""
    facts = kit_facts(kit)
    deck = Path(benches or facts["benches"]) / f"{bench}.spice"
    if not deck.is_file():
        raise CharacteriseError(f"bench deck {deck} not found: run make build first")
    text = deck.read_text()
    if netlist is not None:
        text = replace_cells(text, facts["cells"], netlist)
    return wrap_deck(text, corner_header(kit, corner, supply_drop))


def run_bench(kit, bench, corner, workdir, netlist=None, benches=None):
    if bench not in FIGURES:
        raise CharacteriseError(f"unknown bench {bench}")
    rundir = Path(workdir) / f"{bench}_{corner}"
    log = run_deck(bench_deck(kit, bench, corner, netlist, benches=benches), rundir, f"{bench} at {corner}", kit)
    try:
        figures = parse_figures(log, FIGURES[bench])
    except CharacteriseError as error:
        raise CharacteriseError(f"{bench} at {corner}: {error}, see {rundir}/ngspice.log") from None
    if bench in POSTS:
        try:
            figures = {**POSTS[bench](rundir), **figures}
        except BomsenError as error:
            raise CharacteriseError(f"{bench} at {corner}: {error}") from None
    return figures


def report(args, command, corners, table):
    source = args.netlist or "the schematic netlist"
    points = kit_facts(args.kit)["corners"]
    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = [
        f"<!-- Generated by `{command}`; do not edit. -->",
        "",
        f"# {args.kit} read stage with plain ngspice",
        "",
        f"The benches ran on {source} with one ngspice thread per run, on {stamp}.",
        "",
        "| Corner | Transistors | Resistors | Capacitors | VDD (V) | Temperature (C) |",
        "|---|---|---|---|---|---|",
    ]
    for corner in corners:
        point = points[corner]
        parts = [point.get("fet", point.get("section")), point.get("res", "nom"), point.get("cap", "nom")]
        lines.append(f"| {corner} | " + " | ".join(parts) + f" | {point['vdd']} | {point['temp']} |")
    lines += ["", "| Figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for figure, values in table.items():
        lines.append(f"| {figure} | " + " | ".join(f"{values[corner]:.4g}" for corner in corners) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--corner", action="append", help="default tt; 'crossings' runs the kit's crossings")
    parser.add_argument("--netlist", help="a netlist of the cells to use in place of the schematic's")
    parser.add_argument("--bench", action="append", choices=sorted(FIGURES))
    parser.add_argument("--workdir", default=str(ROOT / "build" / "characterise"))
    parser.add_argument("--report", help="also write the figures as a Markdown table to this file")
    args = parser.parse_args(argv)

    try:
        corners = expand_corners(args.kit, args.corner or ["tt"])
        table = {}
        for corner in corners:
            for bench in args.bench or list(FIGURES):
                figures = run_bench(args.kit, bench, corner, Path(args.workdir) / args.kit, args.netlist)
                for name, value in figures.items():
                    print(f"{args.kit} {corner} {bench}.{name} = {value:.4g}")
                    table.setdefault(f"{bench}.{name}", {})[corner] = value
        if args.report:
            command = " ".join(["python -m bomsen.characterise", *(sys.argv[1:] if argv is None else argv)])
            Path(args.report).write_text(report(args, command, corners, table))
    except BomsenError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
